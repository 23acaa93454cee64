# cedrel_avg: input level moved after settle

The own row function_level_move settles with both inputs at one end of the range (0.45 V or VDD - 0.45 V), moves them to the other end over 10 us after release and then measures rejection as the function row does.
At ff_hot a move down by 1.08 V read 59.6 dB (`signoff sim signoff/cedrel.toml function --corner ff_hot`, schematic); the other nine cases read 80 to 97 dB.
A probe of the same run showed why. The averager must lift vf by half the move, 0.54 V, but its pseudo-resistor's gate follows vf through the capacitive divider, so it conducts hard once vf leaves its rest and hands the feedback charge back within microseconds.
vf is then back at rest, the 2C capacitors no longer cancel the move, and both gates fall by about 0.26 V to 0.58 V. The tail node drops to 60 mV, the tail leaves saturation, and the pair converts the common mode.
The gates return only through their own pseudo-resistors, over milliseconds.
A move up is not affected, because the pseudo-resistor then stays in its high-resistance direction.
Copies of the ff_hot run with smaller downward moves from VDD - 0.45 V read 81.4 dB (0.3 V), 71.4 dB (0.5 V), 63.2 dB (0.7 V) and 60.5 dB (0.9 V).
With the core drawn and the bias block's later replicas, the full move down reads 42.1 dB at ff_hot (`signoff run signoff/cedrel.toml`, extracted core), and copies of that run read 89.4 dB (0.2 V), 83.5 dB (0.3 V), 75.2 dB (0.4 V) and 60.5 dB (0.5 V). The other four corners hold 66 dB for the full move in both directions. The crossing runs (`make crossings`) miss the same way at ff, 1.62 V, 125 C (57.6 dB) and at fs, 125 C (53.8 dB), where a copy with a 0.4 V fall reads 70.5 dB.
The averager's output range is the root cause: vf rests at 0.34 to 0.49 V so that the nfet trim switches pass it, and half of a full-range move does not fit around that level on either side.
Holding a full-range move needs vf near mid-supply with transmission-gate trim switches, or a smaller averager gain with larger 2C, both changes of the architecture.
The row was kept and listed in signoff/pending, and the datasheet bounded a downward move after settle to 0.4 V.

## Attempt 1: a series pair referred to its middle node

The single pseudo-resistor MNR is replaced by two nfet_01v8_lvt devices in series, MNR1 from ga to a middle node mid and MNR2 from mid to vf, with one gate gr. The replica diode MNQ now runs from gr to mid, so gr sits one replica Vgs above mid.
Whichever end lies below mid becomes the source of a device biased exactly as MNQ, so the pair carries at most about twice the replica current (its own and MNQ's) in either direction, whatever the excursion.
The old device saturated only when vf fell below ga. When vf rose, its source stayed at ga while gr climbed with the divider, which is the failure above.
The divider Cg1 and Cg2 is kept on gr at 0.54 of vf.

Two other changes were needed to make the pair work:
- The replica current now comes from five copies of the gp pseudo-resistor's device (pfet_01v8_hvt W=0.42 L=0.7 at vbr), not two pfet_01v8 W=0.42 L=6. At 125 C the channel currents are only about 1.5 pA per device, and the pair is fed by the drain leakage of these copies, about 8 pA each. Meanwhile mid and ga lose about 7 pA through each n+ junction on them. With two copies the operating point at ff_hot and ss_hot had vf at vdd and ga at 0.10 V (see cedrel_avg-pair-leakage-hot.md). With five, MNQ carries 35 pA at 125 C and 7.2 to 8.4 pA at 27 C and below.
- The precharge (MPP1, MPP2) is replaced by MS2, an nfet_01v8 W=0.42 L=1 that ties gr to vf while settle is high. gr then leaves settle below its level and MPQ lifts it, in about 140 us at 125 C and several ms at -40 C, while ga holds the level that MS1 left. With the old precharge, gr was still 0.25 V above its level when the move started at 25 us, because MNQ discharges the divider only logarithmically. The pair then conducted hard during the move, and a copy of the ff_hot move-down run (`exp.py`, run outside the repository, schematic) read 78.3 dB with only 0.38 V of vf's 0.53 V shift held.

The function bench on the schematic (`signoff sim signoff/cedrel.toml function --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic`) now reads:

| Corner | Plain tone | Move up (move = 1) | Move down (move = -1) |
|---|---|---|---|
| tt | 92.9 dB (96.2 before) | 77.8 dB (81.0) | 94.8 dB (83.1) |
| ss_cold | 97.0 dB (99.0) | 88.9 dB (96.9) | 98.4 dB (91.3) |
| ss_hot | 90.1 dB (91.3) | 78.3 dB (82.6) | 91.1 dB (75.9) |
| ff_cold | 95.2 dB (98.1) | 78.4 dB (80.9) | 97.1 dB (88.6) |
| ff_hot | 87.6 dB (88.3) | 69.8 dB (70.5) | 84.3 dB (64.8) |

In a copy of the ff_hot move-down run with probes (`exp.py`, below), vf holds 0.44 V of its shift over the measured window, and gp falls by 0.055 V instead of 0.19 V.
The move up now reads lower, because vf now stays where the move puts it. At ss_cold vf sits at 0.14 V after the move, against 0.16 to 0.19 V for the old device, which let it creep back, and the driver's gain is lower there. The least case of the row is now the move up at ff_hot, 69.8 dB, where vf clips near 0 V as before.

Copies of the function deck with probes on ga, vf, mid and gr (`exp.py`, run outside the repository on the schematic netlists) checked the settled circuit as well. They start from the operating point with settle low, so that gr is at its level:
- A 3 ms run of the 0.8 Vpp tone moves the mean of vf less ga by at most 1.0 mV from its level without a tone, at all five corners. That level is -18 mV at tt, -15 mV at both cold corners (MNQ's current leaves through MNR2) and +12 to +13 mV at 125 C (the pair feeds ga's junction leakage).
- The same pair without Cg1 and Cg2 moved vf's mean up by 21 mV at tt and 61 mV at ff_hot in 3 ms, still rising. So the divider stays.
- A move down started 100 us into the run reads 82.6 dB at ff_hot, 90.1 dB at ss_hot, 92.9 dB at tt, 94.1 dB at ff_cold and 96.9 dB at ss_cold, with gp falling by 0.04 to 0.07 V. The old device read 72.6 dB at ff_hot and 85.7 dB at tt there, with gp falling by 0.21 and 0.16 V.

The other benches on the schematic, where they are likeliest to break:

| Bench and command | Figure | Before the change |
|---|---|---|
| averager, `--corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic` | 90.9 to 91.1 deg | 91.1 deg at worst (README, extracted) |
| startup, same five corners, `--schematic` (rows with mismatch run their five samples at tt, ss_cold and ff_hot) | 56.0 us at worst (ss_cold); with mismatch 70.5 us (ss_hot, sample 1); buffer 10.5 us, with mismatch 12.5 us | 55.4 us (ss_hot); 70.7 us; 10.3 us; 12.6 us (same command) |
| swing, `--corner ff_cold,ss_cold,ff_hot --schematic` | +12.4 mV (ff_cold), +5.9 mV (ss_cold), -9.4 mV (ff_hot) | 14.3 mV at worst (README, extracted) |
| cmrr, `--corner tt,ss_cold --samples 3 --schematic` | trimmed 80.4 dB at worst (tt, sample 3) | 80.6 dB (same command) |

At the hot crossings on the schematic (`signoff sim crossings/cedrel.toml function --corner ff_lowv_hot,fs_hot,sf_hot,ff_rchigh_hot --schematic`), the move down reads 84.6 dB (ff_lowv_hot), 84.3 dB (fs_hot), 91.0 dB (sf_hot) and 88.7 dB (ff_rchigh_hot). The move up reads 69.3 dB at worst (fs_hot).

The levels bench names the drawn core's labels and cannot run on the schematic. A copy of its two solves (`levels.py`, run outside the repository, schematic) moves ga, vf, mid, gr, gp and gn by at most 0.64 mV between gmin 1e-13 and 1e-14 at all five corners, the same as before the change.

The change still loses about 80 mV of vf's 0.44 V shift at tt in the move started at 100 us. Most of it comes from the charge of Cg1 and Cg2, which MNQ hands to mid, and on to ga, as it pulls gr back down after the move. After settle falls, gr needs several ms at -40 C to reach its level, and vf then settles 15 to 19 mV lower over 10 ms or more. This is a common-mode step at the gates, and out does not move by 0.1 mV in that run.
The averager's ports are unchanged, but settle_b no longer has a connection inside the cell.
The averager was then redrawn with MNR1 and MNR2 as one two-finger device about mid, MNQ, MPQ1 to MPQ5 and MS2. On the extracted core (`signoff run signoff/cedrel.toml`, clean-clone CI run) the row reads 81.6 and 100.3 dB at tt, 88.9 and 97.6 dB at ss_cold, 87.8 and 103.8 dB at ss_hot, 78.2 and 99.3 dB at ff_cold and 95.4 and 87.7 dB at ff_hot (move up and move down), so it is met at every corner, and the crossing runs (`make crossings`) meet it at all seven crossings. The floating_levels row, which now also watches gr and mid, reads 2.6 mV at worst (ff_cold), so the drawn junctions keep the hot leakage balance.

## Later: a rest near half the supply

Those figures were read without mismatch, where both sides clip alike. Read at each sample's trimmed code, an end-to-end move up at ff_cold left vf at 5 to 126 mV and read 61.5 dB, so the root cause named above still stood. vf now rests near half the supply from a reference (note on the averager's rest reference), the vf switches are lvt transmission gates (note on the vf switch range), and the row reads the move from the cmrr command bench at each sample's trimmed code: 76.7 dB worst over ten samples at each of the five corners (ff_cold, sample 6, move down; `signoff run signoff/cedrel.toml`, extracted core).
