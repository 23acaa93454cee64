# cedrel_pair layout: tail gate via on a drain strip

The redrawn tail (four rows of ten 8 um fingers at L = 2 um) failed DRC of the pair alone (`signoff run` on a scratch analog configuration holding cedrel_pair, `--only drc,lvs`): Magic reported 16 and KLayout 4 metal1 spacing errors (met1.2, m1.2) at x = 166, one group per row.

The vbn via on each row's joined gate bar was placed 12 um from the row's origin, which falls on strip 5, a drain. The via's metal1 pad reached down to the strip's end, and a little further would have joined vbn to the tail. The via now sits halfway between strips 4 and 5 (10.875 um from the origin), 0.8 um from either strip.
