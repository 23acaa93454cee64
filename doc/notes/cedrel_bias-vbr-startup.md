# cedrel_bias: vbr start-up without settle

MNS held vbr at vss while settle was high. After release, vbr needed 50 to 300 us to reach its level (start-up bench, schematic), so the gate pseudo-resistors and vbrn were still moving when settle fell. MNS is gone, and no bias now follows settle.

A pA replica is slow by nature. Each MPR unit carries under 2 pA into about 0.7 fF of drain junction and leakage dummy. Even with the gates on a buffered line, vbr_drain therefore has about 33 fF against an incremental resistance of 0.5 to 0.6 GOhm, a time constant of 16 to 21 us (AC probe of the bias block at tt, ss_hot and ff_cold, `crd.py`, a block bench run outside the repository). The supply ramp makes it worse. MPR's drains sit in wells at VDD, so a 10 us ramp pushes some 30 fC into vbr_drain, and the sink takes about 300 us to remove it. A second slow node was vr2: MP6 alone needs about 50 us to charge the gates of MN5, MN6 and MN7 from zero.

Three ways to settle within the 20 us of settle were tried, with the decks of `sutest.py` run outside the repository:
- The buffered replica alone. The ramp left vbr_drain high, and vbr was 28 mV (ff_hot) and 60 mV (ff_cold) above its level at 21 us, coming down at the sink's rate.
- An amplifier with a gain of 2 to 5 and a resistor load between vbr_drain and vbr. Its node overshot to the side where only the sink acts and stayed there for over 40 us at ff_cold and ss_hot. A loop whose exponential device can only push one way overshoots whenever its amplifier lags, and the charge then leaves at 80 to 100 pA.
- A 1.8 pF capacitor from VDD to vr2, so that the sink grows with the ramp. vr2 then needed 13 us to recover, and vbr was 38 mV low at 21 us at ff_cold.

The block now has a ramp detector. CD feeds MDD, and `rising` is high while VDD climbs faster than about 75 mV/us. During that time MHD pulls vbr_drain low, MHU lifts vbrn through a current of about 0.1 uA, and MHV lifts vr2. Each replica therefore leaves the ramp on the side where its own devices conduct hard and approaches without overshoot. These pulls let go within a microsecond of the end of the ramp.

| Corner | vbr | at 21 us | within 2 mV from | vbrn | at 21 us | within 2 mV from |
|---|---|---|---|---|---|---|
| tt | 0.238 V | -32 mV | 64 us | 1.242 V | +19 mV | 33 us |
| ss_cold | 0.165 V | -28 mV | 61 us | 1.444 V | +14 mV | 46 us |
| ss_hot | 0.489 V | -60 mV | 83 us | 1.131 V | +44 mV | 54 us |
| ff_cold | 0.070 V | -41 mV | 82 us | 1.298 V | +11 mV | 26 us |
| ff_hot | 0.363 V | -44 mV | 68 us | 0.968 V | +34 mV | 43 us |

The figures come from one macro of the start-up deck with the supply ramped over 10 us, schematic, and are timed from the start of the ramp.

The aim of 20 us stays open after these attempts. The best figure is within 2 mV after 61 to 83 us for vbr and 26 to 54 us for vbrn. Settling faster needs loop gain, and gain brings back the overshoot. The start-up rows do not depend on it: with the gates' leakage balanced, no DC current flows through the pseudo-resistors, and out is within 10 mV of its operating point after 38 to 71 us at every corner, with mismatch too (`signoff sim signoff/cedrel.toml startup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`). Only the start-up deck's sequence is covered: VDD and ibias ramped together over 10 us, settle released at 20 us. Supply ramps between about 25 us and 300 us long do not fire the detector, yet the displacement into vbr_drain still exceeds the sink, so vbr then comes down at the sink's rate. vbrn's pull-up MHU is limited by MHC, whose gate is at vbp, so it carries current only once ibias flows: with ibias valid only after VDD or a fast supply edge it pulls nothing, and a ramp too slow to fire the detector leaves it off. vbrn is then far below its level when settle falls (the datasheet's Start-up section). No fix for that has been tried.
