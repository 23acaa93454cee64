# cedrel_avg: pseudo-resistor rectifies the tone

With the replica's gate node gr following vf, the pseudo-resistor conducts more when vf is above ga than below it, and the 0.8 Vpp tone (0.4 Vpp at vf) pumps charge onto ga.
In the function bench's common-mode copy held for several ms (`drift.py`, run outside the repository), the mean of vf moved by -36 mV at ff_hot after 4 ms, where gr followed 0.79 of vf's swing, and by +53 mV at tt after 10 ms, still rising, where gr followed only 0.38 of it because the replica is slow there.
The conduction is odd in vf - ga when the gate moves by about n/2 of vf's swing, so a divider of two MIM capacitors now sets that share: Cg1 (7x7 um) from gr to vf and Cg2 (6x6 um) from gr to vss give 0.53 to 0.55 at every corner.
After 3 ms of the tone the mean of vf less ga is now within 3.3 mV of its level without a tone at all five corners (`drift2.py`). The release of settle leaves an offset of about 9 mV, which decays over the first 2 ms.

The same divider now drives the gate of the series pair (cedrel_avg-level-move.md). Starting from the operating point, 3 ms of the tone move the mean of vf less ga by at most 1.0 mV at all five corners. Without the divider the pair moved it by +21 mV (tt) to +61 mV (ff_hot).
