# cedrel_avg: output rest near half the supply

The averager's output used to rest at the driver's own Vgs (0.35 to 0.49 V), because the gate's pseudo-resistor returned to vf. Half of an end-to-end level move plus the tone did not fit around that level. vf must now rest at 0.64 to 0.86 V at 1.62 V and at 0.82 to 1.04 V at 1.98 V, and follow the inputs 0.56 V (1.62 V) or 0.74 V (1.98 V) either way from there.

## Design

The pseudo-resistor (MNR1, MNR2, MNQ, MPQ1 to MPQ5, Cg1, Cg2) is unchanged, but it now returns ga to vret instead of vf. vret comes from a small return amplifier:

- vref is 10/21 of the supply from 21 equal res_high_po units (about 1 uA).
- An lvt pair (MA at vfb, MB at vref) with a 2 uA tail steers current, and MPO copies MA's share into MNG.
- MNG is one finger of the driver MN1 at 1/20 of its current, so its Vgs (V0) is the driver's own.

So vret = V0 + G (vf - vref), with G about 0.7. At DC ga sits at vret, and vf settles where MN1's Vgs equals vret, which is vf = vref + (Vgs(MN1) - V0)/G. Offsets reach vf divided by G.

Returning ga to the gate of a replica stage held at vref by a slow loop was also weighed. The main stage then has no DC feedback of its own, so its rest moves by its DC gain (about 75) times the main-to-replica offset. With a few mV of offset per device that is a few hundred mV, well outside the window.

While settle is high, MS1 ties ga to vret and MS2 ties gr to vret. The return amplifier then closes a fast DC loop round the driver. It needs no compensation, because G is below one and the capacitive feedback already sets the loop's crossover.

The driver and load were resized for the bandwidth. MN1 is nfet_01v8_lvt W=60 L=1 in 20 fingers at about 21 uA from MP1 (pfet_01v8 W=50 L=2 in 10 fingers at vbp). Each Ca is 11.25 um square against Cf's 11 um units (4.5 % above a quarter of Cf), which offsets the loop's finite gain and MN1's overlap capacitance.

## Results

All figures are schematic figures. The scratch decks were run outside the repository on the netlists of `make netlist` with the run header of `signoff sim`.

Rest of vf with settle low (DC solve of the whole macro, scratch deck):

| Corner | vref | vf at rest | Window |
|---|---|---|---|
| tt, ten samples | 0.857 V | 0.814 to 0.838 V | |
| ss_cold, nominal and five samples | 0.771 V | 0.735 to 0.761 V | 0.64 to 0.86 V |
| ss_hot | 0.771 V | 0.791 V | 0.64 to 0.86 V |
| ff_cold | 0.943 V | 0.912 V | 0.82 to 1.04 V |
| ff_hot, nominal and five samples | 0.943 V | 0.940 to 0.964 V | 0.82 to 1.04 V |

vf rests 20 to 35 mV below vref at 27 C and colder, where MNQ's current leaves through MNR2 and holds ga about 18 mV above vret, and 13 to 21 mV above it at 125 C, where junction leakage reverses that drop.

Closed-loop gain from the input common mode to vf (AC, scratch deck, nominal):

| Corner | Gain error at 20 kHz | Lag at 200 kHz |
|---|---|---|
| tt | +0.24 % | 3.40 deg |
| ss_cold | +0.27 % | 3.45 deg |
| ss_hot | +0.46 % | 4.41 deg (4.20 to 4.55 deg over ten samples) |
| ff_cold | -0.13 % | 2.72 deg |
| ff_hot | +0.04 % | 3.49 deg |

Gain error near the ends of the range (transient, scratch deck, settle at one end, move to the other end plus the tone's peak, then a 40 mV tone at 20 kHz):

| Corner | Bottom | Top |
|---|---|---|
| ss_cold | -1.12 % at vf = 0.210 V | +0.09 % at vf = 1.331 V |
| ff_hot | -3.32 % at vf = 0.218 V | -0.98 % at vf = 1.677 V |

After a level move vf returns at the rate of the old design, because the bounded pair sets it: about 7.8 V/s at tt, 6 V/s at ss_cold and 50 V/s at ff_hot (scratch deck, settle at 0.45 V, move to VDD - 0.45 V, 200 ms). A full move at tt takes about 60 ms to return.

The floating nodes (ga, gr, mid, vret, vf, gp, gn) move by at most 1.1 mV between gmin 1e-13 and 1e-14 at all five corners (scratch copy of the levels bench on the schematic).

The sign-off benches on the schematic:

| Bench and command | Figure | Before |
|---|---|---|
| averager, `--corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic` | 94.2 to 94.9 deg | 90.9 to 91.1 deg |
| function, same corners, `--schematic` | 98.2 to 107.0 dB | 87.6 to 97.0 dB |
| function_level_move (move = 1 and -1) | 100.2 to 112.8 dB, least at ff_hot, move down | 69.8 to 98.4 dB |
| supply, `--corner tt --schematic` | 244.8 uA; 228.7 to 264.6 uA over ten samples | 218.7 uA |
| startup, five corners | 55.9 us at worst (ss_cold); with mismatch 71.4 us (ss_hot, sample 5) | 56.0 us; 70.5 us |
| gain, five corners | 66.8 dB at worst (ff_hot) | |
| buffer, five corners | 19.7 MHz and 65.7 deg at worst | |
| trim, five corners | range 1.82 % at worst, monotonic | |
| cmrr, `--corner tt,ss_cold,ff_cold,ff_hot --samples 2 --schematic` | trimmed 87.2 dB at worst (ss_cold, sample 1) | |

## Open points

vf leaves settle at vret's level with ga tied to it, not at the settled rest, and drifts by the pair's own offset over its return time: 29 mV down at tt, 25 mV down at ss_cold and about 20 mV up at 125 C. This is a slow common-mode step at the gates.

The trim array's nfet switches now pass vf at 0.74 to 0.96 V. Without mismatch the function rows do not show it, since both sides clip alike. The cmrr bench in this checkout solves each input level afresh, so a level move with mismatch at the trimmed code, where a switch that stops conducting at a high vf would show, has not been run.

The supply spread over ten samples comes mainly from vbp, which sets MP1's current, so the averager's current follows the bias block's mirror matching.
