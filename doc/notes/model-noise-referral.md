# Model: the noise sum reads high

The model adds the amplifier's noise at the gates (both gates held through 1 F, 17.3 nV/rtHz at 100 kHz at tt) and each gate network's own noise (gp free with out held, 11.0 nV/rtHz), and refers the sum to the input through the gates' capacitance with out held.
At tt and 27 C that gives 112 nV/rtHz, where the transistors read 63.3 nV/rtHz (`signoff sim signoff/cedrel.toml model --corner tt` against `signoff sim signoff/cedrel.toml noise --corner tt --at temp=27`, extracted core).
The amplifier's term alone, referred the same way, is already above the transistors' total, so the referral and not the network term is wrong.
We tried the referral through gp's own capacitance with out free (105 nV/rtHz) and with out held (111 nV/rtHz), and the full 2 x 2 matrix with out held (112 nV/rtHz).
The in-circuit output noise at 100 kHz is 7.6 uV/rtHz against 14.2 uV/rtHz with both gates held, at the same gain from the gates to out, so the circuit suppresses the amplifier's own noise in a way that the held-gate reading does not see.
The cause is not found. The noise row is judged on the transistors by the noise bench, and the datasheet gives the model's sum only beside that figure.
