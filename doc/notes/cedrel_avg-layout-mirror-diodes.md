# cedrel_avg layout: the tail mirror's diode strips

The return amplifier's tail mirror (MNT and MT, A B B A in one nfet_01v8 device) has its four gates joined by a metal1 bar over the upper pads, and MNT's two drain strips are drawn up on to that bar.
The generator starts each gate pad 0.05 um past the strip beside it, so a bar that spanned only the pads left both raised strips 0.05 um short of its ends.

`signoff run build/check_avg.toml --only drc,lvs`, a scratch analog configuration of cedrel_avg alone under build/, reported met1.2 in Magic and m1.2 in KLayout at both ends of the bar.
LVS failed in the same run: tail_ref was open, with MNT's drains on nets of their own.

The bar now runs from the outer edge of the first strip to that of the last, which joins both diodes and clears the rule.
