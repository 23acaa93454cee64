# cedrel_avg: vf drifts up under a large tone at high temperature

With the 0.8 Vpp common-mode tone running, the mean of vf rises at 125 C: at ff_hot from 0.340 V to 0.482 V after 10 ms, and at ss_hot from 0.375 V to 0.513 V, still rising slowly (`/tmp/cedrel_runs/avg/tran_tonelong_ff_hot.cir` and `tran_tonelong_ss_hot.cir`).
The p+ junctions on ga (MPR2 and MS2, wells at vf) are forward biased whenever vf swings below ga, so charge leaves ga on every trough and the trough of vf is pulled up towards ga. At 27 C and below the junction currents are too small for any drift within a few ms.
Wells at vdd drift the other way (vf mean 0.23 V after 10 ms at ff_hot, the driver leaves saturation and the amplitude error grows to -8 %), and wells at the middle node pr drift down by 15 mV in 10 ms, so neither is a fix.
The upward drift keeps the driver saturated but raises the peak of vf to about 0.71 V at ss_hot, which the trim array's nfet switches must still pass. This is open.

Since the pseudo-resistor became an nfet and the settle pfet was removed, only nfet junctions touch ga and none is forward biased on a trough.
After 3 ms of the 0.8 Vpp tone the mean of vf less ga is within 3.3 mV of its level without a tone at ss_hot and ff_hot, where that level is 10 mV (`drift2.py`, run outside the repository).
