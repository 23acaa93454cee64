# cedrel_trim: metal3 beside the unit MIMs

The first draw of the trim array set the 2x2 um units at a 2.9 um row pitch, with each column's bus lines 0.3 um from the next column's plate.
Magic's DRC in its full style, as the drc check of `signoff run` applies it to cedrel_trim alone, then reported 6346 markers of capm.11.
Metal3 that is not a MIM's own plate must keep 1.34 um from its capm, and the next row's plate, the via pads of the lines and the group buses under the array were all closer.
Metal3 joined to the plate does not count, so each unit's own tab may run out to its line.
Rows are now placed at 3.54 um, keep 1.14 um of clear metal3 between a column's last pad and the next plate, and start the buses 1.4 um below the bottom row.
Every unit still has the same surroundings, so the groups scale alike, but each half's array grew to about 111 by 34 um.
The C and 2C arrays of the core must meet the same rule.
