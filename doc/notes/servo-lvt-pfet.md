# Servo resistor: short lvt pfet tried and dropped

A sweep with the servo pfet's drain at vss suggested that a pfet_01v8_lvt W=0.42 L=0.35 would balance an nfet_01v8_lvt W=0.42 L=4 within 6 mV at every corner.
The same pair with the drain held at gn's level, as in the servo, read 8 to 27 mV, and the transient swing bench (settle switches tied to out in a scratch copy, deck `b_swing.sp_settle_*.sp`, run outside the repository) read 19 to 26 mV.
At pA currents the lvt pfet's current depends strongly on its drain voltage: with L=0.35 it carries 0.6 pA at Vds near zero and 8 pA at 0.93 V, and L=1 still changes by a factor of 2.4 (tt and ff_hot alike).
So a replica with its drain away from the servo's level does not copy it, and the servo carried about a tenth of the nfet's current (gds 32 pS against 278 pS at tt).
The lvt pfet also needs its gate 0.43 V above its source at ff_hot, so it cannot be diode-connected as a replica, and vbr then needs a second amplifier loop.
The pfet_01v8_hvt has no such drain dependence at L=0.7 and stays below its source, so it is used.
