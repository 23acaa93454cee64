# cedrel_avg: pseudo-resistor wells at vdd

With the wells of the pseudo-resistor (MPR1, MPR2) and of the settle pfet (MS2) at vdd, the operating point had ga at 1.19 V and vf at 1 mV at tt, so the driver sat in triode and the stage had no gain (`/tmp/cedrel_runs/avg/small_tt.cir`).
The p+ junctions on ga face a well at vdd, and their reverse current (here dominated by the simulator's gmin) is far larger than anything the back-to-back diode pair can carry at zero bias, so ga is set by leakage rather than by vf.
All three wells were moved to vf. The junctions on ga then sit at almost zero bias, and the remaining offset is set by the balance of the p+/nwell junctions against the n+ junction of MS1, which gives vf about 30 mV above ga at tt and ff_hot.
Note that a well at vf also turns those junctions into a diode from ga to vf, which rectifies a large tone at high temperature (see cedrel_avg-tone-drift-hot.md).

MPR1, MPR2 and MS2 have since been removed, so the p+ junctions on ga are gone (cedrel_avg-pseudo-resistor-cf.md).
