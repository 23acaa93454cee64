# cedrel_avg: pseudo-resistor gate charges for milliseconds

The gate divider (cedrel_avg-pseudo-resistor-rectification.md) puts about 180 fF on gr, which the replica charges with a few pA.
In the start-up deck at tt (`gr_recovery.py`, run outside the repository) gr was at 0.31 V when settle fell and at 0.43 V after 2 ms, against 0.63 V at the operating point, so the pseudo-resistor stayed off and ga floated for milliseconds. The charge at ss_cold was as slow.
While settle is high, a pfet switch (W=0.42 L=1, gate settle_b) and a pfet at vbp (W=0.42 L=8, about 130 nA) now lift gr above its level. gr then falls back through the replica and is within 5 mV of its level after about 1 ms, while the pseudo-resistor only conducts more on the way.
vf steps by -5 mV when settle falls, as the precharge current leaves, and ga follows it through the pseudo-resistor. The settle nfet holds ga within 1 mV of vf from 9.4 us at ss_cold.
A minimum-length switch (L=0.15) leaked 3.5 nA into gr at ff_hot once settle had fallen, which lowered the pseudo-resistor about 80 times, so the switch is L=1. The 15 pA that still reaches gr through the precharge path at 125 C is junction leakage from the vdd well, since L=4 gives the same.

The precharge has since been removed. With the series pair of cedrel_avg-level-move.md, a gr lifted above its level at release let the pair lose a level move that came 5 us later. gr is now tied to vf while settle is high and rises to its level after release, and ga holds the level that MS1 left in the meantime.
