# Servo resistor: the buffer distorts above 0.35 Vpp

The distortion bench drives the unity-gain buffer with a 20 kHz tone that grows in sixteen steps and finds the output swing at which the harmonics reach 1 % of the fundamental.
On the extracted core (`signoff sim signoff/cedrel.toml distortion --corner C`) it read 0.441 (tt), 0.378 (ss_cold), 0.602 (ss_hot), 0.349 (ff_cold) and 0.555 Vpp (ff_hot), against 0.8 Vpp for the output_swing row.
The distortion is almost all third harmonic, and the output compresses. At tt a 0.90 Vpp input gives 0.71 Vpp out with 10 % distortion.

With out tied to inn, the servo resistor from gn to out lies across the feedback capacitor C.
Its gates are fixed at vbr and vbrn while out swings against a still gn, so at each peak one of its devices conducts decades above its resting current, and the charge that it moves onto gn within a half-period bends the output.
The four servo devices were removed from a copy of the extracted netlist as a diagnostic (`attempt0_*`, outside the repository), so gn floats once settle has fallen. The same staircase then reached 1 % only at 1.54 Vpp (tt) and 1.68 Vpp (ff_cold). The averager, the trim nodes and stage 2 are therefore not the limit.

Three changes to the servo were tried in copies of the extracted netlist (the distortion deck with the edited core in `attempt2_*`, `attempt3_*` and `attemptc_*`, block bench runs outside the repository), at tt and ff_cold:

| Attempt | tt | ff_cold |
|---|---|---|
| As drawn | 0.441 Vpp | 0.349 Vpp |
| Two servo sections in series, each the three pfets and the nfet, one shared middle node | 0.508 Vpp | 0.406 Vpp |
| Three sections in series | 0.560 Vpp | 0.455 Vpp |
| Servo gates split from vbr and vbrn through 1e13 Ohm, each coupled by 100 fF to out and 100 fF to gn | 0.811 Vpp | 0.651 Vpp |

The strings help little, because the middle node's junction capacitance holds it still at 20 kHz (the pole of the note on the servo string), so the device next to out still sees most of the swing.
Gates that follow the midpoint of gn and out halve each device's excursion and nearly double the swing, but ff_cold still misses. That attempt also used an ideal bias resistor, and a real bias path for such gates has not been worked out.

The row stays open in signoff/pending with its best figure, 0.349 Vpp at ff_cold. Meeting it needs a servo whose current stays bounded over the whole swing, which is a change to cedrel_pair and the bias block and was not made here.
