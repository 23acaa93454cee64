# cedrel_trim: nfet vf switches over a VDD/2 rest

The vf switches were single nfet_01v8 devices, sized for vf resting near 0.4 V.
With vf resting near VDD/2 and swinging to either rail after a level move, they stop passing vf in the upper half of its range.
With vf held at 1.0 V at ss_cold, the code sweep of the trim bench reads a non-monotonic line (negative range 1.840 % of 2C against a positive 1.871 %), and at 1.42 V the array has no range at all, because every vf switch is off.
The LSB switch reads 420 kOhm at vf = 0.81 V and 8.6 GOhm at its worst (1.15 V) there.
These are schematic figures from the trim bench's own deck with vf's source moved to the level (`/tmp/trim/scratch/trimvf.py ss_cold old 1.0`) and from an on-resistance deck (`rontable.py`), both block benches run outside the repository.
The trim bench of the sign-off holds vf at 0.5 V, so it cannot see this.

Every vf switch, on the gp array and on the gn replica, is now a transmission gate of nfet_01v8_lvt (1.26 um per unit, L = 0.25 um) and pfet_01v8_lvt (1.26 um per unit, L = 0.42 um), and the decode's off output drives the pfet.
The gate conducts worst just above mid-supply at ss_cold, which sets its size.
The table gives the schematic on-resistance in kOhm with 1 mV across the gate (`rontable.py`).

| Group | Corner | 0.05 V | 0.4 V | VDD/2 | VDD - 0.4 V | VDD - 0.05 V | Worst |
|---|---|---|---|---|---|---|---|
| LSB | ss_cold | 0.87 | 1.38 | 14.0 | 8.2 | 4.85 | 26.1 at 0.89 V |
| 64 | ss_cold | 0.012 | 0.018 | 0.144 | 0.111 | 0.066 | 0.355 at 0.91 V (22.7 per unit) |
| LSB | ff_hot | 1.03 | 1.26 | 2.39 | 5.03 | 4.00 | 5.73 at 1.38 V |
| 64 | ff_hot | 0.016 | 0.020 | 0.036 | 0.075 | 0.060 | 0.084 at 1.39 V (5.4 per unit) |

With a 9.2 fF unit, the worst RC is 0.24 ns, a pole near 660 MHz.
The same sweep with the gates holds its step and range from 0.05 V to 1.57 V at ss_cold (range 1.862 to 1.895 %, monotonic) and from 0.05 V to 1.78 V at ff_hot (1.793 to 1.821 %), and reads the same at 200 kHz as at 20 kHz.
