# cedrel_stage2: nulling resistor after the pair change

After the pair grew to W=100 L=2 and the tail to 80 uA, the buffer bench read 53.8 degrees of phase margin at tt with Rz near 2.2 kOhm (res_high_po W=0.35 L=1.5).
A sweep of Rz and Cc in a scratch copy gave 60 degrees at L=3 and 66 degrees at L=4.5 with Cc unchanged, at 14.8 MHz of loop crossover.
A smaller Cc raised the crossover but cost margin, so Cc stays at 0.8 pF and Rz is now L=4.5, about 4.5 kOhm.
