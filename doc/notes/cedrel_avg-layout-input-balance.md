# Averager layout: inp and inn couple unequally onto the gate

Extraction of the drawn averager shows 0.27 fF more coupling from inp than from inn onto its gate, about 0.1 % of an input unit (`signoff run signoff/cedrel_core.toml`, tt, extracted core).
The sum of the two, which sets the averager's common-mode gain and so the gates' common mode, is not affected. The difference lets vf follow an input difference by -1.26e-4 of it at tt (model bench, `signoff sim signoff/cedrel.toml model --corner tt`, extracted core), which changes the differential gain by about 1e-4 of itself and moves no trim null.
Mirroring the array's right column would remove it. It is left as drawn, because no figure moves by more than that 1e-4.
