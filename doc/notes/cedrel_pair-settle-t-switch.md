# cedrel_pair: settle switch junction at out

The gn-out settle switch was one lvt pfet (W=40 L=0.35 nf=4) with its well at vb. In the buffer out swings 0.4 V above vb, so the p+ diffusion at out forward-biases into that well at every peak, and gn's p+ 0.35 um away can collect part of it as a lateral pnp, which no simulation models.

The switch was measured alone in a scratch deck at ff and 125 C, with vb at 0.95 V, out at vb + 0.4 V and the gate at vdd (schematic devices, run outside the repository):

| Case | Old switch | T-switch |
|---|---|---|
| gn at vb + 0.13 V: current from out into the well at vb | 14.2 nA | none (the outer well is at vdd and takes 38 pA of reverse leakage into the middle node) |
| gn at vb + 0.13 V: net current into gn | +0.20 nA | -0.043 nA (gn's own p+ into its well at vb) |
| gn at vb: net current into gn | +0.89 nA | below 1 fA |

The fix is a T on each gate. The gate-side pfet (W=40 nf=4) keeps its well at vb and has the gate on its drain, which has the smaller diffusion for an even finger count. The outer pfet (W=80 nf=8, wider against its body effect) has its well at vdd, so its junction at out is never forward biased. An nfet_01v8_lvt (W=0.42 L=0.15) holds the middle node at vb while settle is low and takes the outer well's leakage. gp-vb is built the same way, so that the injected charges of the two gate-side devices still match.

On the schematic (`signoff sim signoff/cedrel.toml BENCH --corner ... --schematic`):
- settle_follower reads 53.5 deg at ff_hot (54.6 deg with the single switch, same command), 58.9 to 73.8 deg at the other corners.
- The start-up rows read at most 32.6 us (ss_cold), and 45.1 us with five mismatch samples at tt, ss_cold and ff_hot (tt, sample 4); in the buffer 9.9 and 10.1 us.
- output_swing reads 0.345 Vpp at ff_cold against 0.347 Vpp with the single switch, because the servo, not the switch, bends the output.

On the extracted core with both T-switches drawn (`signoff run signoff/cedrel.toml`), output_swing reads 0.345 Vpp at ff_cold (0.373 to 0.604 Vpp at the other corners) against 0.349 Vpp with the single switch drawn, settle_follower 48.6 deg at ff_hot, and the start-up rows 31.4 us and 12.7 us (62.9 us and 11.4 us with mismatch).
