# cedrel_bias: a large input diode slows the bias at start-up

With MN0, the eight units of MN1 and the ten stack units at W=8 L=16, ibias carried about 2,400 um2 of gate, some 20 pF.
The bench current ramps with the supply over 10 us, so the bias was not up when settle fell at 20 us, and the buffer copy of the start-up bench stayed outside its 10 mV window until the end of the run at ss_hot and ff_hot (buffer_settle_us = 800, `signoff sim signoff/cedrel.toml startup --corner ss_hot,ff_hot --schematic`, schematic).
In strong inversion a mirror's current error depends on L and hardly on W, so the units are now W=2 L=16, with a quarter of the gate for 0.47 % instead of 0.41 % per copy at tt.
The start-up rows read 10.3 to 12.6 us in the buffer and 36.2 to 54.4 us in open loop over the five corners, and with five samples at tt, ss_cold and ff_hot 10.8 to 11.4 us and 34.5 to 48.5 us (schematic).
Ten stack units of W=1 L=8, a quarter of the gate again, were also tried. ibias then settled at 10.1 to 10.3 us, but that stack carried 12 % less than the MN0 units, and vbr needed 99 us instead of 83 us to come within 2 mV at ss_hot (`su.py`, a block bench run outside the repository). The stack therefore stays made of MN0 units.
