# cedrel_avg: the pseudo-resistor's gate released far from its level

While settle is high, MS2 ties gr, the gate of the averager's bounded pseudo-resistor, to the feedback return vret. gr's own level is vret plus the Vgs of the replica diode MNQ at the current of five gp pseudo-resistor devices, 0.17 to 0.36 V higher. After release gr climbs there on that pA current into Cg1 and Cg2: within 10 mV after 7 to 18 ms at -40 C and under 2 ms at 125 C. While it climbs the pseudo-resistor's conduction changes, ga's level shifts by about 0.5 mV, and the driver turns that into a move of vf of up to 36 mV. 2C puts the move on both gates as common mode, the gates return through their own pseudo-resistors with a time constant near 20 ms, and out follows by up to 3.9 mV until they have. Out is within 0.1 mV of its settled level 28 to 108 ms after release (copies of the offset deck with gr, vf and the gates saved, three mismatch samples at each corner, run outside the repository on the extracted core; the note on bench read-outs has the chain at ss_cold).

Cause: settle ties gr to a level that is not its operating point. A replica at MNQ's current density cannot settle in the 20 us of settle at -40 C, because its gate capacitance over its pA current gives a time constant near 90 us per unit, so no tie during settle reaches the level either.

Not fixed: the settled offset is -1.64 to +1.90 mV over fifty samples, well inside its 10 mV row, and the start-up rows count out within 10 mV. The offset bench reads the level at 160 ms and checks it against the DC operating point, and the datasheet states the settling under Start-up. A tie nearer gr's level (vb, about 0.12 V above it at ss_cold, through a device that passes vb) would shorten the climb to about a ms at -40 C, at the cost of a faster vf return during that time; it has not been tried.
