# cedrel_pair layout: settle_b riser on the dummy drop

The first drawing of the T-shaped settle switches failed LVS of the pair alone (`signoff run` on a scratch analog configuration holding cedrel_pair, `--only drc,lvs`): the ports settle_b and vss were shorted.

The outer pfet's settle_b riser on gp's side landed at x = 12.025. The ring of dummy capacitors reaches the vss bus through a metal4 line at x = 12.03 (see the core's note on floating dummies), and the riser ran along it from the vss bus up to the settle_b bus. Removing the riser in a scratch copy of the script separated the nets and located the overlap.

The outer pfet and the hold nfet now sit 1.2 um further left, so that the riser lies at x = 10.825 and every riser of the switch clears that line by more than the metal4 spacing. gn's side is the mirror image and has no such line, but it moves with gp's side so that both gates keep the same surroundings.
