# Averager: a high-impedance node between the precharge devices

The node between the averager's precharge devices MPP1 and MPP2 sits near 2e11 Ohm once settle has fallen.
At ff_cold it keeps the macro's DC solve on source stepping in every deck that solves the operating point (`signoff run signoff/cedrel.toml`, ff_cold, extracted core). Every such solve converges, and a solve that fell back to a transient operating point would void its run (tools/ngspice.py), so no figure rests on it.
A biased pseudo-resistor on the node would give the solver a path. It is left as drawn, since no run fails and the floating_levels row holds every floating node of the signal path within 2.6 mV between gmin 1e-13 and 1e-14.
