# cedrel_bias: supply current spread from the bias mirrors

Over ten fixed-seed mismatch samples the supply current spread from 204.4 to 268.0 uA at tt, a sigma over mean of 8.7 %, with 190.7 to 260.8 uA at ss_cold (10.1 %) and 217.3 to 274.4 uA at ff_hot (7.5 %) (`signoff sim signoff/cedrel.toml supply --corner tt --samples 10 --schematic`, schematic). The tail and the stage-2 sink moved with it.

The current of every mirror branch was read in each sample from a transient of the supply deck (`probe.py`, a block bench run outside the repository, at tt). Three mirrors in series made the spread:

| Mirror | Devices | Sigma of the ratio, before | Now |
|---|---|---|---|
| ibias to vbp | MN0 to MN1 | 8.2 % | 0.55 % |
| vbp to vbn | MP1 to MP2 | 3.3 % | 0.52 % |
| vbn to tail and sink | MN2 to M5 of the pair and M2 of stage 2 | 2.7 % and 2.8 % | 1.1 % and 1.1 % |

All of them ran in moderate inversion (gm/Id 11 to 17 at tt) on 1 to 8 um2 of gate, and MN0 had a single square micron. The kit draws threshold mismatch alone (3.36 mV·um for nfet_01v8, 5.86 mV·um for pfet_01v8), so a mirror's current error is gm/Id times that. At a fixed current and inversion level it falls as 1/L, and in strong inversion it depends on L alone, which is why the input diode is now long and narrow.

## Sizes

| Device | Before | Now | Reason |
|---|---|---|---|
| MN0, MN1 (8 units), MN10 to MN19 | W=1 L=1 | W=2 L=16 | strong inversion, 0.5 % per copy with 32 um2 of gate per unit |
| MP1, MP2, MP4 | W=8 L=1 | W=72 L=6 nf=8 | 0.35 % per copy, the Vsg of the former diode within 2 mV at equal current at every corner |
| MP3 | W=12 L=1 | W=105.5 L=6 nf=12 | MR keeps its 3.95 uA beside MN3 |
| MBT | W=2 L=1 | W=27 L=6 nf=3 | three fingers of MP1, 3.0 uA |
| MN2, MN3 | W=8 L=1 | W=32 L=2 nf=4 | 8 um fingers like their copies |
| M5 of the pair | W=80 L=1 nf=8 | W=320 L=2 nf=40 | ten copies of MN2 |
| M2 of stage 2 | W=100 L=1 nf=10 | W=400 L=2 nf=50 | 12.5 copies of MN2 |

vbp stays within 11 mV of its former level at every corner. The averager's load pfet on vbp carries within 3 % of its former current at tt and at the cold corners, and 6 to 7 % less at the hot ones, where the chain no longer gains current. The stack of MN10 to MN19 is still made of MN0 units and carries 89 nA at tt.

## Results

Ten samples at each corner (`signoff sim signoff/cedrel.toml supply --corner CORNER --samples 10 --schematic`, schematic):

| Corner | Nominal (uA) | Mean (uA) | Sigma over mean | Range of the samples (uA) | From nominal |
|---|---|---|---|---|---|
| tt | 220.3 | 221.1 | 1.04 % | 218.8 to 225.4 | -0.7 to +2.3 % |
| ss_cold | 217.0 | 217.8 | 1.24 % | 215.2 to 222.9 | -0.8 to +2.7 % |
| ss_hot | 221.1 | 221.8 | 0.84 % | 220.0 to 225.4 | -0.5 to +1.9 % |
| ff_cold | 219.8 | 220.7 | 1.24 % | 218.0 to 225.8 | -0.8 to +2.7 % |
| ff_hot | 223.9 | 224.6 | 0.84 % | 222.9 to 228.3 | -0.5 to +2.0 % |

The nominal supply current over the corners now spans 217.0 to 223.9 uA, against 205.9 to 230.6 uA before. At L=1, MN1 lost 6 % at ss_cold, where vbp is only 0.35 V, and gained 4 % at ff_hot. The vb replica had followed that loss and gain, since MR carries the difference of MP3 and MN3. With a steady chain it now sets vb at 1.029 V at ss_cold (1.007 V before) and 0.820 V at ff_hot (0.839 V before), and within 6 mV of before at tt, ss_hot and ff_cold. vbr and vbrn follow vb, and their offsets from vb, which bias the pseudo-resistors, are within 4 mV of before at every corner. The tail keeps 0.135 V of drain margin at ff_hot (Vds 0.232 V, Vdsat 0.097 V, operating point, schematic).

## Start-up

The input devices put about 600 um2 of gate on ibias. In one macro of the start-up deck (supply ramped over 10 us, `su.py`, a block bench run outside the repository, schematic), ibias, vbp and vbn come within 2 mV of their levels 10.2 to 12.5 us after the ramp starts, against 9.6 to 9.9 us before. A 128 um2 unit (W=8 L=16) put four times that on ibias and left the buffer copy of the start-up bench unsettled at ss_hot and ff_hot (see cedrel_bias-input-diode-startup). The replicas release as before:

| Corner | vbr within 2 mV, before | Now | vbrn within 2 mV, before | Now |
|---|---|---|---|---|
| tt | 64 us | 63 us | 34 us | 34 us |
| ss_cold | 61 us | 56 us | 29 us | 29 us |
| ss_hot | 83 us | 83 us | 53 us | 53 us |
| ff_cold | 82 us | 76 us | 39 us | 39 us |
| ff_hot | 68 us | 70 us | 44 us | 45 us |

## Drawn core

The drawn core still holds M5 at W=80 L=1, which carries only about a third of its current from the new vbn. With the extracted core the macro reads 168 uA at tt (`signoff sim signoff/cedrel.toml supply --corner tt`), so the tail in the core's drawing must become W=320 L=2 nf=40 before the sign-off runs on the extracted core again.
