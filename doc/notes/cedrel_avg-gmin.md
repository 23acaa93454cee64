# cedrel_avg: default gmin sets the floating gate

ngspice puts gmin (1e-12 S by default) across every junction. On ga this forms a divider of about 1e12 Ohm to vss and to the well, while the pseudo-resistor is 6e13 Ohm at tt and 1e17 Ohm at ss_cold, so the default gmin alone placed ga at two thirds of vf (`/tmp/cedrel_runs/avg/small_tt.cir` without the options below, tt).
No self-biased pseudo-resistor can beat 1e-12 S at ss_cold without falling to a few MOhm at ff_hot, so this cannot be fixed in the block.
Every deck for this block runs with `.option gmin=1e-18 abstol=1e-18`, and the default abstol of 1e-12 A also had to go because it hides the fA currents that set ga.
The sign-off benches that contain cedrel_avg (and any other floating gate) need the same options, or ga will sit wherever gmin puts it.
Those options made every DC solve of the whole macro fail, so the sign-off configuration settled on `gmin=1e-13` (see operating-point-gmin.md); the decks under `/tmp/cedrel_runs/avg/` were block benches run outside the repository.

The gate now has a pseudo-resistor biased from a replica (cedrel_avg-pseudo-resistor-cf.md), 0.6 GOhm at 125 C to 4 GOhm at -40 C.
Before that change the driver pinned ga at its Vgs and the divider showed up at vf instead: `signoff sim signoff/cedrel.toml levels` read vf at 0.629 V against ga at 0.421 V at tt, and 0.732 V against 0.488 V at ss_cold, so vf sat above its 0.5 V budget.
vf now sits within 0.4 mV of ga at 27 C and below and 10 mV above it at 125 C, where junction leakage flows through the resistor, and it moves by 0.4 mV at most between gmin 1e-13 and 1e-14.
