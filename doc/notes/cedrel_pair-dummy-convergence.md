# cedrel_pair: junction dummies and the operating point at ff_cold

The gate pseudo-resistors put three p+ junctions (M6, M8) and one n+ junction (M7, M9) on each gate, so we first added off nfets to make it three of each.
With two such junctions per gate, the DC solve of the servo and noise decks at ff_cold, and of one cmrr sample (seed 3), fell back to a transient operating point.
In that cmrr sample out started at 0.51 V instead of 0.93 V and was still slewing in the read-out window, so the differential reference swung 54.8 mVpp and was refused (`signoff sim signoff/cedrel.toml cmrr --corner ff_cold --samples 3`).
Which build converges follows no pattern we could find: the same failures came and went with the dummies' count and wiring, and the netlists before the balanced servo fall back on one seed too.
Over 68 DC solves (servo and noise decks at every corner, the cmrr deck at both input levels with ten seeds at ff_cold and ss_cold and three elsewhere, decks written by `convsweep.py`, run outside the repository) two dummies per gate fell back four times, one dummy never, and the netlists before the balanced servo twice.
We keep one dummy per gate. Each gate then takes the leakage of one p+ junction at 125 C and sits 50 to 52 mV above vb (noise deck operating point at tt, ss_hot and ff_hot at 125 C), at the edge of the 50 mV that the gate shift is allowed.
