# cedrel_trim: narrow fingers on wide switches

The first netlist gave every trim switch one 0.84 um finger per unit (for example W=6.72 nf=8), so that every group would have the same RC.
The AC bench stopped in BSIM4 parameter checking at tt with a negative u0 on the 8-unit switch (`/tmp/cedrel_runs/trim/ac_sweep_tt.cir`).
The kit selects the model bin on total W, not on W/nf, and the 5 to 7 um bin extrapolates to nonphysical parameters for a 0.84 um finger.
Each finger now stays in the bin of its total width: devices up to 13.44 um have one finger, and wider ones are split into 13.44 um fingers (W=53.76 nf=4, W=26.88 nf=2).
The generator applies this rule in `fingers()`, so a later size change stays legal.
The decks under `/tmp/cedrel_runs/trim/` were block benches run outside the repository.
