# cedrel_pair: junction dummies and the operating point at ff_cold

The gate pseudo-resistors put three p+ junctions (M6, M8) and one n+ junction (M7, M9) on each gate, so off nfets were first added to make it three of each.
With two such junctions per gate, the DC solve of the servo and noise decks at ff_cold, and of one cmrr sample (seed 3), fell back to a transient operating point.
In that cmrr sample out started at 0.51 V instead of 0.93 V and was still slewing in the read-out window, so the differential reference swung 54.8 mVpp and was refused (`signoff sim signoff/cedrel.toml cmrr --corner ff_cold --samples 3`).
Which build converges follows no pattern that was found: the same failures came and went with the dummies' count and wiring, and the netlists before the balanced servo fall back on one seed too.
Over 68 DC solves (servo and noise decks at every corner, the cmrr deck at both input levels with ten seeds at ff_cold and ss_cold and three elsewhere, decks written by `convsweep.py`, run outside the repository) two dummies per gate fell back four times, one dummy never, and the netlists before the balanced servo twice.
One dummy per gate is kept. Each gate then takes the leakage of one p+ junction at 125 C and sits 50 to 52 mV above vb (noise deck operating point at tt, ss_hot and ff_hot at 125 C), at the edge of the 50 mV that the gate shift is allowed.

The failures that seemed to follow the dummies came from the vbrn loop (see the note on the vbrn loop and the DC solve), so the dummies are now sized for leakage alone. M14 and M15 are nfet_01v8_lvt W=1.34. Together with M7 (or M9), their n+ drains leak 24.5 pA at 125 C, which matches the three p+ drains of M6 (or M8). At 125 C the gates now sit within 0.5 mV of vb (operating point of one macro at tt, ss_hot and ff_hot, schematic), where they used to sit 50 to 52 mV above it.
Because of that, the gates no longer drift from vb to their leakage level over milliseconds after settle has released them. startup_mismatch at ff_hot dropped from 525 us (sample 4) to at most 47 us (`signoff sim signoff/cedrel.toml startup --corner ff_hot`, five samples).
The balance depends on the model's ratio of hvt p+ to lvt n+ leakage, which is the same at ss and ff.
