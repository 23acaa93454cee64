# cedrel_trim: X nodes do not sit at vb

The operating point places xp and xn at 1.08 V (ss_cold), 1.2 to 1.35 V (tt) and 1.66 V (ff_hot) instead of vb = 0.9 V (`/tmp/cedrel_runs/trim/op_x.cir`).
With both wells at vdd, the middle node of the back-to-back pseudo-resistor is pulled to vdd by its own drain junctions, so each pfet sits at Vsg = 0 and the string conducts only its off current.
The X level is then set by the balance of junction leakage on the node, and at tt it still moves with gmin (1e-12 against 1e-15), which means the string is above 1 TOhm there.
The capacitors are linear, so the AC figures do not depend on this level, and xp and xn drift together.
After settle is released at ff_hot the drift is 25 mV in 3 ms, identical on both sides (`tran_drift.cir`), which reaches the gates as common mode through Cs.
We kept the topology for the first cut. A string with its wells on the middle node, or a vbr-biased string, would hold X at vb if the drift turns out to matter at the top level.
The decks under `/tmp/cedrel_runs/trim/` were block benches run outside the repository.
