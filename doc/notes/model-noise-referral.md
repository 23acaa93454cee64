# Model: the noise sum read high

The first noise sum added the amplifier's noise at the gates (both gates held through 1 F, 17.3 nV/rtHz at 100 kHz at tt) and each gate network's own noise (gp free, 11.0 nV/rtHz), and referred the sum to the input through the gates' capacitance with out held.
At tt and 27 C that gave 112 nV/rtHz, where the transistors read 63.3 nV/rtHz (`signoff sim signoff/cedrel.toml model --corner tt` against `signoff sim signoff/cedrel.toml noise --corner tt --at temp=27`, extracted core).

Two things were wrong:
- Holding out leaves out1 free, and with stage 2's Miller capacitor tied to a held out, out1 swings far more than in the circuit, where that capacitor holds it. gn's Cgd then looked several picofarads larger, and the gates' share of an input difference read 0.207 instead of 0.274.
- With the gate free, gp picks up the pair's own channel noise through Cgs, which the amplifier's term already holds, so the network term counted it twice. The pseudo-resistors' and switches' own noise is far below the amplifier's at 100 kHz.

The model now refers the amplifier's noise through the gates' capacitance matrix with out1 held, and adds the two 1 kOhm sources' thermal noise. It reads 63.3 nV/rtHz at tt and 27 C, the same as the noise bench.
