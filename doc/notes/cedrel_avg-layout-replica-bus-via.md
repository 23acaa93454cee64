# cedrel_avg layout: the via from the replicas' gr bus

The gr bus above the replica pfets (MPQ1 to MPQ3) is taken up to Cg2's top plate through a via stack.
Placed first at x = 44.5 um, the stack's metal2 pad stood 0.06 um from MPQ2's drain riser, which reaches the same bus.
Both shapes are gr, but the notch between them is narrower than the metal2 spacing, and Magic (met2.2) and KLayout (m2.2) both reported it (`signoff run build/check_avg.toml --only drc,lvs`, a scratch analog configuration of cedrel_avg alone).

The stack now sits at x = 46.0 um, midway between the MPQ2 and MPQ3 risers.
