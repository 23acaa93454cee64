# cedrel_stage2: nulling resistor after the pair change

After the pair grew to W=100 L=2 and the tail to 80 uA, the buffer bench of the first cut (`signoff sim signoff/cedrel.toml buffer --corner tt`, schematic, loop opened by one voltage injection) read 53.8 degrees of phase margin at tt with Rz near 2.2 kOhm (res_high_po W=0.35 L=1.5).
A sweep of Rz and Cc in a scratch copy of the netlist gave 60 degrees at L=3 and 66 degrees at L=4.5 with Cc unchanged, at 14.8 MHz of loop crossover.
A smaller Cc raised the crossover but cost margin, so Rz became L=4.5, about 4.5 kOhm.
Those single-injection figures were high; read by double injection the margin fell to 45 degrees, and Cc is now 1.25 pF (see stage2-buffer-margin.md).
