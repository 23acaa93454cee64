# cedrel_trim layout: vf transmission gates

Once the vf switches became lvt transmission gates in the schematic, LVS of cedrel_trim alone failed (`signoff run` on a scratch configuration of kind analog that holds only this cell, `--only drc,lvs`).
The drawing still had one nfet_01v8 per group on vf, so netgen counted 72 nfet_01v8 against 56, with no nfet_01v8_lvt or pfet_01v8_lvt, and found vf on nfet_01v8 junctions.

The switch row of each half was redrawn.
Every group now has its MON (nfet_01v8_lvt, L = 0.25 um), MOP (pfet_01v8_lvt, L = 0.42 um) and MOFF (nfet_01v8) side by side.
The three devices of the 64 group need about 13.5 um, more than the two columns under which each old pair stood, so the row is now packed from the outer edge of the half and ends about 12 um short of the X node devices.
A group's bus drop leaves from the first x right of its MON that keeps 0.9 um from every line of the array, so that it meets no line drop of a lower group.
The finger counts are the schematic's, so every finger stays in the bin of its total width: 13.44 um in the 64 and 32 groups and 10.08 um in the 16 and 8 groups.

The generator draws each pfet with its own n-well and n-tap guard.
On the nfets' line the guard's metal1 bar would sit on the vss rail, so the pfet stands 0.45 um higher and its guard goes to the vdd rail on metal2 at its right edge.
At 0.4 um the via pad of that tie would be 0.125 um from the vss rail, under the 0.14 um spacing of metal1.
The gn replica's pfet gates are tied like its MOFF gates (vss for the 64 group, vdd for the others).

The cell keeps its size (226.07 by 98.31 um) and its placement in the core.
LVS then matched 388 devices and 16 ports, and DRC was clean in Magic and KLayout, on the cell alone and on the core (`signoff run signoff/cedrel_core.toml --only drc`).
The trim bench on the extracted core (`signoff sim signoff/cedrel.toml trim --corner tt,ss_cold,ff_hot`) is monotonic at all three corners:

| Corner | Step, extracted | Range, extracted | Step, schematic | Range, schematic |
|---|---|---|---|---|
| tt | 0.0282 % | 1.776 % | 0.0295 % | 1.858 % |
| ss_cold | 0.0290 % | 1.826 % | 0.0301 % | 1.895 % |
| ff_hot | 0.0274 % | 1.724 % | 0.0288 % | 1.817 % |

The extracted 2C is about 4 % larger than the schematic's, which lowers both figures as a share of 2C.

## X nodes

xp and xn were also compared on the extracted core.
Their pseudo-resistors, settle switches, junction areas and coupling capacitances extract alike (each X node has 8.7 fF to its own gate, 1.24 fF to the other X node and 72.6 fF to vss).
In a copy of the offset bench at ss_cold that saves both X nodes (`xprobe2.sp`, run outside the repository), xp and xn are both within 0.01 mV of vb when settle falls, within 1 mV just after, and they creep back together, as on the schematic.
The same holds in ten mismatch samples and with the start-up bench's code of +42.
These runs used the pair and averager drawings of the same checkout, where vf rests at 0.49 V against 0.77 V on the schematic.
