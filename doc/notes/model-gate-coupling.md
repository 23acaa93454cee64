# Model: the gates are not independent

The first model gave each gate its own total capacitance Ct, read by driving both gates apart with out free, and divided each gate's residue charge by it.
It put the null at code +48 where the transistors null at 0, and its common-mode gains at codes -32, +32 and -48 were 17 to 22 dB off (`signoff sim signoff/cedrel.toml model --corner tt`, extracted core).
The cause is gn's coupling to out: the servo devices and the settle switch tie gn to out, which follows gp - gn with the full gain, so gn looked like 49 pF with a large real part while gp looked like 10 pF.
A diagonal Ct then weighs the two residues very differently, but the coupling depends on the difference of the gates, not on gn alone.

The model now reads a 2 x 2 capacitance matrix (each gate driven alone, out free) and the gain from each gate to out, and solves the gates' voltages from their residue charges.
The same run then reads the common-mode gain at -32, +32 and +48 within 0.87 dB of the transistors, and the null at code -0.02 against about 0 on the transistors.
