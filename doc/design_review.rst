Design review
=============

Before design work the plan was checked against concrete cases worked through on paper: headroom, range, stability and start-up at the worst corner, with the budgets recomputed. The table keeps the faults that held, the fix taken and the run that covers each. A second reading of the plan added four cases, of which three held; they follow the first eight. Figures are from ``signoff run signoff/cedrel.toml`` with the core extracted from its layout, unless a row says otherwise.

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
     - trim bench, trim_range: 1.72 % worst (ff_hot) on the extracted core, with a step of 0.027 to 0.029 % of 2C; the drawn X node carries 72.5 fF to vss, more than the 10 to 40 fF assumed here.
   * - 2
     - The model put the code term outside the factor (1 + eps)/2, which reads 6 dB high far from the null and puts the null on the wrong side of zero.
     - blocks model_agreement
     - The gp residue is (C - (1 + eps)(C2 + t LSB)/2)/Ct, compared as signed in-phase values.
     - pytest ``test_known_residue_at_plus_32_on_a_matched_pair`` in ``tests/test_trim_search.py`` and ``tests/test_model.py``, and ``test_null_lands_on_the_side_that_the_ratio_error_asks`` and ``test_reversed_sign_bit_is_flagged`` there. model_agreement (model bench, ``tools/model.py``): 0.52 dB at tt, met; the model reads the common-mode gain at codes -32, +32 and +48 with the same sign as the transistors.
   * - 3
     - An 80 MOhm servo resistor at 125 C lets the servo loop cross at 126 kHz with 12 degrees of margin and shunts gn through the Miller effect.
     - blocks servo_stability
     - The servo resistor is a pfet held in weak inversion by the replica bias vbr.
     - servo bench, servo_stability: 101.7 degrees worst (ff_cold), met at all five corners. The resistor is now the complementary pair of finding 13.
   * - 4
     - Settle once pulled the pseudo-resistor gates low, which dropped gn's resistor to out into the kOhm range and put a pole inside the amplifier's loop.
     - blocks startup
     - Settle ties gp, gn and both X nodes to vb and the averager gate to vf, and never closes a loop around the amplifier.
     - startup bench, 44.2 us worst (ss_hot), met at all five corners. Settle now ties gn to out (finding 14).
   * - 5
     - A 200 us start-up limit closes the servo window near A0 = 4,500 and leaves it only 1.5 times wide at A0 = 3,000.
     - blocks startup or servo_stability
     - DC gain is aimed at 64 to 75 dB and the start-up limit is 500 us.
     - gain bench 66.8 to 71.2 dB, servo and startup benches, all met at five corners.
   * - 6
     - The averager's driver rests vf at its Vgs, 0.63 V at ss_cold, so the trim switches barely conduct at the tone's peak and the 64 mid-scale units lag.
     - degrades CMRR margin at ss_cold
     - An nfet_01v8_lvt driver at low current density keeps vf at 0.49 V at ss_cold. The vf switches scale at 0.84 um per unit, under 30 kOhm per unit at vf = 0.7 V there, and the gn replica uses the same switches.
     - cmrr at ss_cold, 77.2 dB worst of ten samples; the crossing runs are in ``doc/crossings.rst``.
   * - 7
     - Faults aimed at the cmrr bench would rerun 50 long runs each and push CI past 30 minutes.
     - degrades CI margin
     - Faults aim at five-run benches. The reversed sign bit aims at the trim bench, the vbr sink slip at the buffer's lower corner and the gn side's 2C unit on vss at the model bench's trim coverage; the layout slip is caught by LVS in the core's own configuration.
     - ``signoff run signoff/cedrel.toml`` faults check, 87 s for the three faults in the clean-clone CI run. The CI wall time is recorded in the README.
   * - 8
     - An 80 MOhm gate resistor adds about 37 nV/rtHz at 100 kHz, half the noise budget.
     - degrades noise margin
     - Both gate resistors are GOhm-class pfets biased by vbr.
     - noise bench at 125 C, 74.6 nV/rtHz worst (ff_hot), met. The flicker noise that the plan left out is in the notes.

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
     - function bench, which starts the full tone 20 us after settle falls: 96.4 dB worst (ff_hot), met.
   * - B
     - A pair offset rails the output while settle holds both gates at vb. From the low rail the fixed-gate servo pfet carries only its weak-inversion current, so gn moves by millivolts per millisecond.
     - blocks start-up with mismatch
     - Fixed by finding 14: settle ties gn to out, so no offset rails the output. The earlier tries (gn tied low, an nfet beside the servo pfet) are in the notes.
     - own rows startup_mismatch and startup_buffer_mismatch, five samples at tt, ss_cold and ff_hot: 58.4 us and 9.9 us worst.
   * - C
     - With out swinging 0.8 Vpp in the buffer, the fixed-gate servo pfet conducts exponentially while out is above gn and saturates below it, so the output's mean falls until the average current is zero.
     - blocks large swings in the buffer
     - Fixed by finding 13: an nfet beside the pfets, its gate at vbrn from a replica string, balances the conduction.
     - own row buffer_swing_mean, swing bench: -4.3 to 14.4 mV over the five corners.

The fourth case claimed that no averager Vgs fits both the trim switches at ss_cold and the swing at ff_hot. In a copy of the supply bench with vf probed, run once at ss_cold and ff_hot on the schematic outside the repository, vf rests 40 us after settle falls at 0.49 V at ss_cold and 0.34 V at ff_hot, not 0.23 V, because the lvt driver runs at about 2 uA. The averager's own block bench on the schematic, run once outside CI with the first pair's loads, left the driver 0.11 V above its saturation voltage at the trough of a 0.8 Vpp tone at ff_hot. The case did not hold and is not in the table. That bench also showed vf's mean creeping up by about 0.14 V over 10 ms under the tone at 125 C, which is in the notes.

Findings of the first cut's review
-----------------------------------

The first transistor-level cut was reviewed from its netlists, benches and waveforms, and the findings below were shown by runs. Figures in the last column are from ``signoff run signoff/cedrel.toml`` with the core extracted from its layout, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - The buffer and function benches hung two copies of the macro on one 1 uA source, so each ran at half bias and read 14.8 MHz and 65.8 degrees where full bias gives 28.5 MHz and 69.1 degrees.
     - figures untrue
     - Every copy of the macro in a bench has its own bias source, and the benches are shared through one include for the settle and trim pins.
     - buffer, function and startup benches; function reads 96.4 dB worst (ff_hot).
   * - 10
     - A single voltage injection at inn overstated the buffer's margin: double injection read 45.2 to 55.8 degrees against 58.9 to 80.4.
     - blocks buffer_pm
     - Loop gains are read by double injection (``tools/loop.py``, with a known-answer ngspice case in the tests) with a 10 mV step as cross-check. Cc went from 0.8 to 1.25 pF.
     - buffer_pm, 62.8 degrees worst (ff_hot), step overshoot 4.2 % there; the averager, servo and settle-follower benches use the same read-out.
   * - 11
     - The lower-corner read-out looked only below 1 kHz, so it could not fail against 2 kHz.
     - row cannot fail
     - The corner is the highest rising crossing of the mid-band level less 3 dB below 100 kHz; a sweep with no crossing fails.
     - buffer_low_corner, 23.2 Hz worst (ff_hot); the planted fault ``vbr_sink_gate.patch`` moves it to 15.5 kHz at ff_hot and is caught.
   * - 12
     - The swing bench subtracted the input's mean from an output that rests at vb plus the offset, and read before out had settled.
     - row untrue
     - The reference is out's own mean over whole periods just before the tone, taken only when out is flat; the run must show a settled mean, or it prints no figure.
     - buffer_swing_mean.
   * - 13
     - The fixed-gate servo pfet rectifies the output swing and pulled the buffer's mean down by 99 to 336 mV.
     - blocks buffer_swing_mean
     - Both gate resistors are three hvt pfets at vbr beside an lvt nfet at vbrn, with junction dummies so that the leakage at 125 C balances; vbrn comes from an nfet diode string fed from the vbr replica. A replica loop through a pA node was tried first and broke the DC solve at ff_cold.
     - buffer_swing_mean, -4.3 to 14.4 mV over the five corners.
   * - 14
     - Settle held both gates at vb with the amplifier open loop, so any offset railed the output and the servo needed milliseconds.
     - blocks start-up
     - Settle ties gn to out, so the amplifier settles as a follower and C stores the offset; no bias changes with settle.
     - startup 44.2 us, startup_buffer 10.6 us at every corner; with five mismatch samples at tt, ss_cold and ff_hot, 58.4 us and 9.9 us worst.
   * - 15
     - A minimum gn-out switch put a pole near 0.3 MHz inside the follower's loop at ss_cold.
     - blocks start-up
     - A pfet_01v8_lvt switch of W=40 with its well at vb, the same device on gp and gn (an nfet half leaked 62 pA into the gates at ss_hot and was dropped), and a 3.2 pF Miller capacitor switched in while settle is high.
     - own row settle_follower, 54.8 degrees worst (ff_hot).
   * - 16
     - The trim X nodes and the averager gate took their level from gmin.
     - figures depended on the simulator
     - The X nodes have a vbr-biased pfet to vb; the averager gate an nfet pseudo-resistor whose gate follows vf through a capacitive divider and is set by a replica. The cmrr decks' first failed solve and the start-up bench's end-of-run reference were removed.
     - own row floating_levels, 2.6 mV worst (ff_cold) between gmin 1e-13 and 1e-14.
   * - 17
     - No bench moved the input level after settle; at ff_cold a full move left vf at 6 mV.
     - degrades CMRR
     - A row of the function bench with the level moved over the whole range after release, both ways. The averager's pseudo-resistor first returned vf to rest within microseconds after a fall, so the gates carried the move (42.1 dB at ff_hot on the extracted core). It is now two devices in series about a middle node, with a replica diode to that node, so it carries at most about twice the replica current however far vf moves, and settle ties its gate to the feedback return.
     - own row function_level_move: 78.2 dB worst (ff_cold, move up) on the extracted core, met at all five corners and at every crossing of ``make crossings``.
   * - 18
     - In open-loop use the gain is band-pass, and the cmrr bench's differential reference swung out by 0.15 V.
     - degrades the measurement
     - The differential reference is 5 uV and the read-out fails when out swings more than 20 mVpp. The datasheet shows the open-loop response.
     - cmrr and function benches; ``tests/test_rejection.py`` has the failing case.

Of the smaller findings, the vbr replica now uses the same devices as the gate resistors, the vb replica runs at the pair's density, MN3 sits in the vbn diode's bin (vb within 6 mV of its replica over the corners, schematic) and the averager's settle switch is an nfet.

Changes since the plan
----------------------

These changes were made during design and have not been through a separate review.

- The core is drawn, and C and 2C are built from 1 pF units of 22.2 um, because the kit's MIM generator draws at most 30 um.
- The start of vbr and vbrn is triggered by the supply ramp, not by settle.
- The averager's pseudo-resistor is a series pair bounded by a replica of five gp pseudo-resistor devices, and its precharge devices are gone (finding 17).

- C is 2 pF and 2C is 4 pF, and the pair devices are W=100 L=2 at 40 uA each, so that flicker noise at 100 kHz fits the noise row.
- The averager returns its feedback network on a pin of its own (vfb), tied to vf in ``cedrel_core``, so that its bench can open the loop.
- The averager runs at about 2 uA instead of 40 uA, which kept vf near 0.34 to 0.49 V over the corners in the first cut (a copy of the supply bench, schematic).
