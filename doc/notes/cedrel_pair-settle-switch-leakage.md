# cedrel_pair: settle switch junctions on the gates at 125 C

The settle switches that tie gp to vb and gn to rfb must be wide, so that their pole with the gate lies well above the follower's crossover. Each was first drawn as an lvt transmission gate, nfet_01v8_lvt W=20 L=0.15 and pfet_01v8_lvt W=40 L=0.35, with the bodies at vss and vdd.
The start-up bench then found out's operating point far from where the transient ended: 0.758 V against 0.910 V at ss_hot and 0.739 V against 0.801 V at ff_hot (`signoff sim signoff/cedrel.toml startup --corner ss_hot,ff_hot`, schematic).
An operating point of the same deck at ss_hot (`run.sp`, run outside the repository) showed the cause. The nfet's drain on gp leaked 62 pA into the substrate, while the gp pseudo-resistor carries about 6 pA, so both gates sat at 0.19 V with vb at 0.91 V.

Both bodies were then tied to vb, which leaves the gate junctions unbiased. At ss_cold a pair offset took out to the lower rail after release, the nfet's drain on out conducted into its body, and vb fell from 1.04 V to 0.85 V (`long.sp`, a copy of the start-up deck run outside the repository).

The switch is now a pfet_01v8_lvt alone, W=40 L=0.35 nf=4, in a well tied to vb, with its drain on the gate.
- vb is at least 0.8 V at every corner, so the pfet conducts without an nfet beside it. It measures 240 Ohm at ss_cold (an operating point of the follower deck, `run.sp`, run outside the repository), which puts the pole with gn near 100 MHz against a crossover of 17 MHz.
- At ss_hot and ff_hot the gates still sit 21 mV above vb, pushed there by leakage from elsewhere, and the switch's gate-side junction then carries 1.5 pA back to vb, beside 5.8 pA in the gate resistor. This is a clamp towards vb rather than a leakage into the gate.
- The junction on out conducts into vb only when out rises more than about 0.4 V above vb. The swing bench read the same before and after (-206 mV at tt, -334 mV at ff_hot, `signoff sim signoff/cedrel.toml swing --corner tt,ff_hot`).
