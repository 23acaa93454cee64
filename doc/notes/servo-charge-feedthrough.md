# Servo resistor: drain-to-source feedthrough of the kit's charge model

With the nfet_01v8_lvt W=0.42 L=20 of the balanced servo, the servo bench (`signoff sim signoff/cedrel.toml servo --corner tt`) read a margin of -64 degrees.
The loop gain stalled near 7 dB from 3 kHz to 30 kHz instead of falling, and an AC probe showed gn following rfb with a flat, negative ratio of about 1e-3.
At Vds near zero in weak inversion the BSIM4 charge model of the kit gives the device a drain-to-source transcapacitance of a quarter to two fifths of its gate capacitance (9.7 fF for W=0.42 L=20, 1.9 fF for L=4, 0.3 fF for the pfet_01v8_hvt W=0.42 L=0.7; decks `cap_*.sp`, run outside the repository).
Which terminal acts as drain follows the sign of a sub-millivolt Vds, so the coupling from out into gn changes with the operating point and with mismatch.
Multiplied by the amplifier's gain it feeds out back into gn faster than the GOhm path does, so the servo devices must stay small.
With about 3 fF in all (three pfets and one nfet L=4) the servo bench reads 55.9 degrees at ss_cold and 78 to 82 degrees elsewhere.
The figure at tt moved from 50.7 to 81.7 degrees between two builds that differed only in a junction dummy, because the operating point put the coupling the other way round.
The servo_stability row therefore shows one orientation per corner, and the margin of the other is about 50 degrees at tt.
