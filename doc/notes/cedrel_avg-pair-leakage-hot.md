# cedrel_avg: series pseudo-resistor starved by junction leakage at 125 C

The first cut of the series pair (MNR1 and MNR2 with the replica diode MNQ on their middle node, see cedrel_avg-level-move.md) kept the two replica pfets MPQ1 and MPQ2 (pfet_01v8 W=0.42 L=6 at vbr). A DC solve with settle low (`opcheck.py`, a copy of the function deck run outside the repository, schematic) put ga at 0.10 V and vf at vdd at ff_hot, and the same at ss_hot. The driver was off.
At 125 C each MPQ passes only 0.8 pA through its channel, while every minimum n+ junction leaks about 7 pA to vss. In that cut, with MNR1 as two devices in parallel, ga had three such junctions, mid four and gr two. The pair's largest current into ga was then below ga's own leakage, so no operating point near vf's range exists.
The earlier single device never ran short, because its current grew without bound as vf rose above ga.
The replica current now comes from five pfet_01v8_hvt W=0.42 L=0.7 at vbr, copies of the gp pseudo-resistor's device. Each adds about 1.5 pA of channel current at every corner and 8 pA of drain leakage into gr at 125 C. MNQ then carries 35 pA at ff_hot and ss_hot, and vf rests 12 to 13 mV above ga there. Every corner solves with the driver in saturation.
The margin rests on junction leakage, so it must be checked again on the extracted core once the averager is redrawn.
