# cedrel_avg: default gmin sets the floating gate

ngspice puts gmin (1e-12 S by default) across every junction. On ga this forms a divider of about 1e12 Ohm to vss and to the well, while the pseudo-resistor is 6e13 Ohm at tt and 1e17 Ohm at ss_cold, so the default gmin alone placed ga at two thirds of vf (`/tmp/cedrel_runs/avg/small_tt.cir` without the options below, tt).
No self-biased pseudo-resistor can beat 1e-12 S at ss_cold without falling to a few MOhm at ff_hot, so this cannot be fixed in the block.
Every deck for this block runs with `.option gmin=1e-18 abstol=1e-18`, and the default abstol of 1e-12 A also had to go because it hides the fA currents that set ga.
The sign-off benches that contain cedrel_avg (and any other floating gate) need the same options, or ga will sit wherever gmin puts it.
Those options made every DC solve of the whole macro fail, so the sign-off configuration settled on `gmin=1e-13` (see operating-point-gmin.md); the decks under `/tmp/cedrel_runs/avg/` were block benches run outside the repository.
