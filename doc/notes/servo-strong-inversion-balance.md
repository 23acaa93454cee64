# Servo resistor: nfet and pfet balanced in weak inversion still rectify

An nfet_01v8 W=0.42 L=6 was put beside the pfet_01v8 W=0.42 L=6 servo resistor, its gate set so that both carry the same saturated current with a terminal at vb (about 4 pA at tt).
In the buffer with the 0.8 Vpp tone the output mean still rose by 45 mV at tt (scratch copy of the netlists, deck `sw_tt_6.0_0.42.sp`, a block bench run outside the repository).
Out swings 0.4 V against gn, which takes both devices four decades above their resting current and into moderate inversion at the peaks.
There the nfet's current keeps growing almost exponentially while the pfet's bends over, so the mean settles where the nfet's peak is weaker, above vb.
A DC sweep of both devices with gn held at vb, averaged over a sine, reproduced the transient figures within 2 mV, and it was used to compare device choices.
It showed that the nfet must be weak in strong inversion (long L) or the pfet strong (short L, several in parallel); a matched threshold flavour alone does not do it.
An nfet_01v8_lvt W=0.42 L=20 beside one pfet_01v8_hvt W=0.42 L=0.7 gave 5, 4, 7, 13 and 1 mV over tt, ss_cold, ss_hot, ff_cold and ff_hot, but see the note on the servo's feedthrough.
The servo now uses three pfet_01v8_hvt W=0.42 L=0.7 in parallel and one nfet_01v8_lvt W=0.42 L=4 on each gate.
