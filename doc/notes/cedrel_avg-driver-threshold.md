# cedrel_avg: a standard-threshold driver starves the pseudo-resistor's replica

The first cut of the half-supply rest (cedrel_avg-rest-reference.md) used nfet_01v8 W=56 L=1 for the driver, for its output resistance (gain of about 140 against 75 for the lvt device).
Its Vgs put ga at 0.65 V at ss_cold, and gr, one replica Vgs above mid, at 0.98 to 1.03 V against vb at 0.98 to 1.05 V over five mismatch samples (DC solve of the whole macro, a scratch deck run outside the repository, schematic, ss_cold).
MPQ1 to MPQ5 then had 1 to 21 mV across them, so the replica current and the pair's bound depended on vb's spread.
The driver is now nfet_01v8_lvt W=60 L=1. ga sits at 0.557 V at ss_cold and gr at 0.91 to 0.93 V, 80 mV or more below vb over the same samples.
