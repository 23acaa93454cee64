# cedrel_pair: flicker noise of the first pair

The first pair (nfet_01v8 W=20 L=1 per side at 20 uA, C = 1 pF) gave 155 nV/rtHz at 100 kHz and 125 C (`signoff sim signoff/cedrel.toml noise --corner tt`).
A per-device breakdown of the same `.noise` run put 93 % of the output noise in the two pair devices, 85 % of it flicker.
The plan's noise budget counted thermal noise only, and the kit's nfet flicker corner sits above 100 kHz for a 20 um2 gate.
Flicker noise at the gate falls with gate area, but the gate capacitance then adds to Ct and the input attenuation Ct/C grows.
The pair now uses W=100 L=2 per side at 40 uA (tail 80 uA) and C = 2 pF, 2C = 4 pF, so the larger gate costs little attenuation.
The same bench reads 73 nV/rtHz at tt, 72 to 74 at the three hot corners.
The trim's series capacitor was scaled with 2C to keep its step near 0.026 % of 2C.
