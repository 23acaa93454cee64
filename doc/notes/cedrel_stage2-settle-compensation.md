# cedrel_stage2: compensation of the settle follower

With gn tied to out, the amplifier has a feedback factor near 1 and gn's capacitance of about 6.4 pF behind the switch on out. With Cc alone (then 0.8 pF) the follower read 28.8 degrees at 35.5 MHz at tt (`signoff sim signoff/cedrel.toml follower --corner tt`, schematic, loop read by a scratch script before the loop read-out was in the repository).

- A settle capacitor of 1.57 pF beside Cc, behind Rz, gave 48.7 to 62.8 degrees over the five corners but left the crossover at 25 to 45 MHz. Above the zero of Rz with the larger capacitance the loop gain stays flat near gm1·Rz, about 9 dB, so the crossover moves out to the high poles. At ss_cold the switch pole would then sit only 1.9 times above it.
- Switched onto out1 with no resistor, 3.2 pF read 23 to 32 degrees at tt and the ff corners, because no zero was left.
- With its own res_high_po of about 3 kOhm, 3.2 pF gives 57.7 (ff_hot) to 79.2 degrees (ss_cold) at 10 to 17 MHz over the five corners, with Cc at 1.25 pF.

The capacitor's free plate is held at out through a weak pfet while settle is low, so it adds no load and no floating node in normal use. The buffer read 25.8 MHz and 70.7 degrees at tt afterwards, against 26.1 MHz and 71.1 degrees before (`signoff sim signoff/cedrel.toml buffer --corner tt`).
