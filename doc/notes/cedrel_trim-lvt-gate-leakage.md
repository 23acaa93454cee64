# cedrel_trim: lvt gate leakage from vf at 125 C

The first transmission gates used the shortest lvt devices, nfet_01v8_lvt at 0.84 um per unit and L = 0.15 um and pfet_01v8_lvt at 1.26 um per unit and L = 0.35 um, which met 24.9 kOhm per unit at ss_cold.
At ff_hot the whole array then drew 0.2 to 0.3 uA from vf at rest (0.99 V) and 1.1 to 3.3 uA at 1.77 V, the top of vf's swing after a level move, against 5 to 8 nA with the nfet_01v8 switches.
These are schematic figures from a DC sweep of vf into cedrel_trim alone at codes +0, +63 and -63 (`/tmp/trim/scratch/vfleak.py ff_hot`), a block bench run outside the repository.
Every off gate leaks from vf into its group's vss switch: the short nfet through drain-induced barrier lowering at any level, and the pfet in weak inversion once vf comes within a few hundred mV of VDD.

Both devices were lengthened.
The nfet at L = 0.25 um leaks a quarter of the L = 0.15 um device at 125 C and is also stronger near mid-supply at ss_cold (27.9 against 48.0 kOhm at 0.84 um), so it went to 1.26 um per unit.
The pfet at L = 0.42 um leaks 3.7 times less than at 0.35 um near VDD.
The array now draws 17 to 39 nA at rest and 0.17 to 0.44 uA at 1.77 V at ff_hot, and 7 to 20 nA up to 1.43 V at ss_hot, with the LSB at 26.1 kOhm per unit at ss_cold.
At VDD - 0.05 V (1.93 V) it still draws 6 to 17 uA, so vf must not be parked near VDD at 125 C, in power-down either.

The longer channels load vf.
The array's capacitance at vf (0.9 V, code 0, 20 kHz) rose from 1.08 pF at ss_cold and 0.86 pF at ff_hot with the nfet switches to 1.75 and 1.84 pF.
On the schematic, the averager bench's crossover falls from 684 to 633 kHz at ss_cold and from 677 to 601 kHz at ff_hot, with its phase margin unchanged near 91 degrees (`signoff sim signoff/cedrel.toml averager --corner ss_cold --schematic`).
A pfet at L = 0.5 um and 2.1 um per unit would have drawn at most 0.23 uA at 1.77 V but added 2.49 pF at ff_hot.
