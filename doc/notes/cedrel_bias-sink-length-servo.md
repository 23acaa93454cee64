# cedrel_bias: a long stage-2 sink costs servo margin

The first cut of the vbn family put MN2, MN3, the tail and the stage-2 sink at L=4 (W=32, 320 and 400 um), which held each copy within about 0.7 % (one sigma) at tt.
The servo bench then read 42.9 degrees at ss_cold and 70.8 degrees at tt, against 48.3 and 75.3 degrees before (`signoff sim signoff/cedrel.toml servo --corner tt,ss_cold --schematic`, schematic).
The sink's output resistance at L=4 raised the gain from the gates by 1.3 dB at tt, and with it the servo loop gain. With the stage-2 sink alone put back at L=1 the margin returned to 47.9 degrees at ss_cold.
The whole vbn family is now L=2, with the L=4 widths (W=32, 320 and 400 um), so the diode keeps its area. The servo bench reads 53.3 degrees at ss_cold and 77.6 degrees at tt, the gain from the gates 66.2 to 70.2 dB over the corners (schematic), and each copy is held within about 1.1 % (one sigma) at tt.
