# cedrel_avg: replica pseudo-resistor adds to Cf

In the first cut the averager gate rested near vf (0.34 to 0.49 V), where a pfet biased from vbr does not conduct, so the first replica was referred to vf: four pfets W=0.42 L=8 in series at vbp (about 30 nA) into a diode-connected nfet_01v8 W=64 L=1 with its source at vf, and an nfet_01v8 W=0.42 L=16 from ga to vf at the replica's gate.
It held ga at vf, but the 20 kHz gain error grew to -3.54 % at ff_cold and -3.24 % at ff_hot (`avg_gain.py`, a macro deck run outside the repository, AC from both inputs to vf).
The long device has about 18 fF of Cgd from ga to its gate, and the gate follows vf, so it adds almost 2 % to Cf. A shorter device needs a replica current far below what vbp gives without tens of stacked devices.
The replica now takes its current from two copies of the gp pseudo-resistor's device (pfet_01v8 W=0.42 L=6 at vbr, from vb), 7 to 8 pA at -40 C and 27 C and 42 pA at 125 C. The diode and the resistor are both nfet_01v8_lvt W=0.42 L=1, so the resistor reads about n·UT over the replica current (3.5 to 4.1 GOhm at 27 C and below, 0.6 GOhm at 125 C).
The gain error is now -2.38 % (ss_cold) to -2.86 % (ff_hot), against -2.36 % to -2.85 % before any pseudo-resistor change, and the averager bench reads 90.9 to 91.0 degrees at every corner.
