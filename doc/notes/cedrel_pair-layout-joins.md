# cedrel_pair layout: halves and risers not joined

The first drawn pair cell passed DRC but failed LVS alone (`signoff run` on a scratch analog configuration holding cedrel_pair, `--only drc,lvs`).
The four ABBA halves of the input pair each had their own metal2 tracks, which met only where the metal3 jumpers to the mirror happened to land, so most fingers of M2 floated.
The tail, out1 and dn tracks now run over all four halves.
Earlier the mirror's vdd risers ran on metal3 through the metal3 buses below the devices and shorted vdd to vb and vbr; every riser that crosses the buses now runs on metal4.
