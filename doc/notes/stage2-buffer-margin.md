# cedrel_stage2: buffer margin read by double injection

The first buffer bench opened the loop at inn with one voltage source and read 58.9 to 80 degrees of margin.
C into the floating gate is only about ten times out's impedance near the 30 MHz crossover, so that injection overstated the loop gain's phase.
Read by double injection (`signoff sim signoff/cedrel.toml buffer`, five corners, schematic), the same circuit had 50.2 (tt), 55.0 (ss_cold), 55.8 (ss_hot), 45.2 (ff_cold) and 45.5 degrees (ff_hot), and a 10 mV step overshot by 13.9 % at tt.
A sweep of Cc (0.8, 1.15, 1.25, 1.35 and 1.57 pF) against Rz (res_high_po L=3.5 to 10) in a scratch copy of the netlist showed that a longer Rz only adds crossover, while a larger Cc buys margin for bandwidth.
Cc is now 1.25 pF with Rz unchanged at L=4.5, which gives 65.4 to 76.7 degrees at 20.0 to 35.4 MHz over the five corners.
