# cedrel_trim: X nodes do not sit at vb

The operating point places xp and xn at 1.08 V (ss_cold), 1.2 to 1.35 V (tt) and 1.66 V (ff_hot) instead of vb = 0.9 V (`/tmp/cedrel_runs/trim/op_x.cir`).
With both wells at vdd, the middle node of the back-to-back pseudo-resistor is pulled to vdd by its own drain junctions, so each pfet sits at Vsg = 0 and the string conducts only its off current.
The X level is then set by the balance of junction leakage on the node, and at tt it still moves with gmin (1e-12 against 1e-15), which means the string is above 1 TOhm there.
The capacitors are linear, so the AC figures do not depend on this level, and xp and xn drift together.
After settle is released at ff_hot the drift is 25 mV in 3 ms, identical on both sides (`tran_drift.cir`), which reaches the gates as common mode through Cs.
The topology was kept for the first cut. A string with its wells on the middle node, or a vbr-biased string, would hold X at vb if the drift turns out to matter at the top level.
The decks under `/tmp/cedrel_runs/trim/` were block benches run outside the repository.

The X nodes now have a pseudo-resistor of their own, the gp device (pfet_01v8 W=0.42 L=6) with its gate at vbr and its well at vdd, replacing the diode strings.
It reads 5.2 to 6.6 GOhm at the five corners in a block bench run outside the repository (`xr.sp`, X held at vb ± 1 mV).
`signoff sim signoff/cedrel.toml levels` on the schematic then puts xp and xn at the same level as gp (0.926 V at tt, 1.039 V at ss_cold, 0.826 V at ff_hot), and they move by 0.8 mV at most when gmin goes from 1e-13 to 1e-14.
Note that the old levels at ss_cold and ff_cold (1.080 V and 1.320 V, two thirds of vdd) were a pure gmin divider across the junctions on X. Such a divider does not move when every gmin scales together, so the levels bench flagged the old X nodes at tt only (14.0 mV).
At ss_cold the minimum settle gates follow vb with about 2 us of lag, since vb (1.03 V) leaves the nfet off and the pfet near its threshold. In the start-up deck at ss_cold xp and xn are within 1 mV of vb from 14.6 us, inside the 20 us of settle, with and without the bias block's pull-down of vbr (`settle_check.py`, run outside the repository).
