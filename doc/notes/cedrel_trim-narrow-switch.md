# cedrel_trim: minimum-width vf switch at ss_cold

The first plan was 0.42 um of switch width per unit, which puts a minimum device on the single-unit groups.
At ss_cold with the source at 0.7 V this device measures 233 kOhm, above the 150 kOhm limit per unit (`/tmp/cedrel_runs/trim/ron2.cir`).
The threshold rise of the 0.42 um bin and the body effect leave only about 0.2 V of overdrive from a 1.62 V gate.
Doubling the width to 0.84 um lowers it to 30 kOhm at 0.7 V and 87 kOhm at 0.75 V, so the vf switches then scaled at 0.84 um per unit. They have since become lvt transmission gates (notes on the vf switch range and on lvt gate leakage).
The vss switches see the full gate drive and keep 0.42 um per unit.
The decks under `/tmp/cedrel_runs/trim/` were block benches run outside the repository.
