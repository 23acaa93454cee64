Design review
=============

The plan was reviewed before design work by reviewers who had not written it and who worked concrete cases through it by hand. The table keeps the faults that held, the fix taken and the run that covers each. A second reading of the plan added four cases, of which three held; they follow the first eight. Figures are from ``signoff run signoff/cedrel.toml`` on the schematic unless a row says otherwise.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A trim range of exactly 63 steps of 0.025 % sits on the row's minimum. At cap low the MIM edge term shrinks the small units, and the X node's parasitic divides the step, so the range falls to about 1.52 %.
     - blocks trim_range
     - The step is sized for at least 0.025 % of 2C at every corner with X's parasitic included. With 2C = 4 pF the series capacitor is about 172 fF for a step near 0.029 % at tt.
     - trim bench, trim_range: 1.78 % worst (ff_hot) on the schematic. The extracted core is not drawn yet, so the rerun after extraction is open.
   * - 2
     - The model put the code term outside the factor (1 + eps)/2, which reads 6 dB high far from the null and puts the null on the wrong side of zero.
     - blocks model_agreement
     - The gp residue is (C - (1 + eps)(C2 + t LSB)/2)/Ct, compared as signed in-phase values.
     - pytest ``test_known_residue_at_plus_32_on_a_matched_pair`` (met). model_agreement is open: the model is not built.
   * - 3
     - An 80 MOhm servo resistor at 125 C lets the servo loop cross at 126 kHz with 12 degrees of margin and shunts gn through the Miller effect.
     - blocks servo_stability
     - The servo resistor is a pfet held in weak inversion by the replica bias vbr.
     - servo bench, servo_stability: 53.3 degrees worst (tt), met at all five corners.
   * - 4
     - Settle once pulled the pseudo-resistor gates low, which dropped gn's resistor to out into the kOhm range and put a pole inside the amplifier's loop.
     - blocks startup
     - Settle ties gp, gn and both X nodes to vb and the averager gate to vf, and never closes a loop around the amplifier.
     - startup bench, 47.0 us worst (ff_hot), met at all five corners. With mismatch it misses, see case B below.
   * - 5
     - A 200 us start-up limit closes the servo window near A0 = 4,500 and leaves it only 1.5 times wide at A0 = 3,000.
     - blocks startup or servo_stability
     - DC gain is aimed at 64 to 75 dB and the start-up limit is 500 us.
     - gain bench 66.8 to 71.2 dB, servo and startup benches, all met at five corners.
   * - 6
     - The averager's driver rests vf at its Vgs, 0.63 V at ss_cold, so the trim switches barely conduct at the tone's peak and the 64 mid-scale units lag.
     - degrades CMRR margin at ss_cold
     - An nfet_01v8_lvt driver at low current density keeps vf at 0.49 V at ss_cold. The vf switches scale at 0.84 um per unit, under 30 kOhm per unit at vf = 0.7 V there, and the gn replica uses the same switches.
     - cmrr at ss_cold, 78.9 dB worst of ten samples. The crossing run that reports the switch overdrive is open.
   * - 7
     - Faults aimed at the cmrr bench would rerun 50 long runs each and push CI past 30 minutes.
     - degrades CI margin
     - Faults aim at five-run benches. The reversed sign bit aims at the trim bench.
     - ``signoff run`` faults check, about 30 s. The CI wall time is recorded in the README.
   * - 8
     - An 80 MOhm gate resistor adds about 37 nV/rtHz at 100 kHz, half the noise budget.
     - degrades noise margin
     - Both gate resistors are GOhm-class pfets biased by vbr.
     - noise bench at 125 C, 73.9 nV/rtHz worst (ff_hot), met. The flicker noise that the plan left out is in the notes.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A
     - Settle released at the trough of the 0.8 Vpp tone leaves vf about 0.19 V below its rest level (averager block bench on the schematic at tt, outside CI), and only the averager's pseudo-resistor brings it back, over seconds.
     - degrades CMRR after start-up
     - The receiver holds both inputs at their mean level until settle has fallen. The datasheet states the rule.
     - function bench, which starts the full tone 20 us after settle falls: 76.0 dB worst (ff_hot), met.
   * - B
     - A pair offset rails the output while settle holds both gates at vb. From the low rail the fixed-gate servo pfet carries only its weak-inversion current, so gn moves by millivolts per millisecond.
     - blocks start-up with mismatch
     - Not fixed. Tying gn low during settle made gn overshoot. An nfet beside the servo pfet, with stage 2 held off during settle, fixed both configurations but made the servo oscillate at ff_cold, and was withdrawn (see the notes).
     - own rows startup_mismatch and startup_buffer, five samples at tt each: 3 of 5 open-loop samples and 4 of 5 buffer samples over the 500 us limit. Listed in ``signoff/pending``.
   * - C
     - With out swinging 0.8 Vpp in the buffer, the fixed-gate servo pfet conducts exponentially while out is above gn and saturates below it, so the output's mean falls until the average current is zero.
     - blocks large swings in the buffer
     - Not fixed. An nfet beside the servo pfet with its gate balanced against the pfet removed the shift with an ideal bias source, but its pA replica failed at ff_hot (see the notes).
     - own row buffer_swing_mean, swing bench: -99 mV (ss_cold) to -336 mV (ff_hot). Listed in ``signoff/pending``.

The fourth case claimed that no averager Vgs fits both the trim switches at ss_cold and the swing at ff_hot. In a copy of the supply bench with vf probed, run by hand at ss_cold and ff_hot on the schematic, vf rests 40 us after settle falls at 0.49 V at ss_cold and 0.34 V at ff_hot, not 0.23 V, because the lvt driver runs at about 2 uA. The averager's own block bench on the schematic, run once outside CI with the first pair's loads, left the driver 0.11 V above its saturation voltage at the trough of a 0.8 Vpp tone at ff_hot. The case did not hold and is not in the table. That bench also showed vf's mean creeping up by about 0.14 V over 10 ms under the tone at 125 C, which is in the notes.

Changes since the plan
----------------------

These changes were made during design and have not been through a separate review.

- C is 2 pF and 2C is 4 pF, and the pair devices are W=100 L=2 at 40 uA each, so that flicker noise at 100 kHz fits the noise row.
- The gp pseudo-resistor and the servo resistor are one pfet each (W=0.42 L=6) instead of two in series, because the string's middle node put a pole near the servo crossover.
- The averager returns its feedback network on a pin of its own (vfb), tied to vf in ``cedrel_core``, so that its bench can open the loop.
- The averager runs at about 2 uA instead of 40 uA, which keeps vf near 0.34 to 0.49 V.
