# cedrel_avg: driver size, gain error against the vf window

The first driver (nfet_01v8_lvt W=160 L=1 at 40 uA) gave a 20 kHz gain of 0.232 at tt, 7 % below 1/4, and a Vgs of 0.538 V at ss_cold, above the 0.5 V limit (`/tmp/cedrel_runs/avg/sweep.py`, ss_cold, tt and ff_hot).
Two things cost gain: the Cgd of a 160 um wide device (about 43 fF) adds to Cf, and the loop gain is only 77 while 1/beta is about 2.5.
A low Vgs needs a low current density, which with a fixed current means a wide device and so a large Cgd. The current was therefore cut instead.
The driver is now nfet_01v8_lvt W=30 L=3 nf=3 with a pfet_01v8 W=1 L=1 load at vbp (about 1.9 uA), which gives a Vgs of 0.491 V at ss_cold and 0.339 V at ff_hot, a loop gain near 130 and a gain error of -2.4 % to -2.9 % over the five corners.
Both margins are thin (9 mV on the vf limit, 0.15 % on the gain). nfet_01v8 reached -2.2 % but with a Vgs of 0.64 V at ss_cold, so it was not used.
