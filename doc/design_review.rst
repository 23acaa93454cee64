Design review
=============

Before design work the plan was checked against concrete cases worked through on paper: headroom, range, stability and start-up at the worst corner, with the budgets recomputed. The table keeps the faults that held, the fix taken and the run that covers each. A second reading of the plan added four cases, of which three held; they follow the first eight. Figures are from ``signoff run signoff/cedrel.toml`` on the final circuit with the core extracted from its layout, unless a row says otherwise.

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
     - trim bench, trim_range: 1.69 % worst (ff_cold) on the extracted core, with a step of 0.027 to 0.029 % of 2C; the drawn X node carries more than the 10 to 40 fF assumed here (listed in ``signoff/pending``).
   * - 2
     - The model put the code term outside the factor (1 + eps)/2, which reads 6 dB high far from the null and puts the null on the wrong side of zero.
     - blocks model_agreement
     - The gp residue is (C - (1 + eps)(C2 + t LSB)/2)/Ct, compared as signed in-phase values.
     - pytest ``test_known_residue_at_plus_32_on_a_matched_pair`` in ``tests/test_trim_search.py`` and ``tests/test_model.py``, and ``test_null_lands_on_the_side_that_the_ratio_error_asks`` and ``test_reversed_sign_bit_is_flagged`` there. model_agreement (model bench, ``tools/model.py``): 1.02 dB at tt, met; the model reads the common-mode gain at codes -32, +32 and +48 with the same sign as the transistors.
   * - 3
     - An 80 MOhm servo resistor at 125 C lets the servo loop cross at 126 kHz with 12 degrees of margin and shunts gn through the Miller effect.
     - blocks servo_stability
     - The servo resistor is a pfet held in weak inversion by the replica bias vbr.
     - servo bench, servo_stability: 111.2 degrees worst (ff_cold), met at all five corners. The resistor is now the complementary pair of finding 13.
   * - 4
     - Settle once pulled the pseudo-resistor gates low, which dropped gn's resistor to out into the kOhm range and put a pole inside the amplifier's loop.
     - blocks startup
     - Settle ties gp, gn and both X nodes to vb and the averager gate to vf, and never closes a loop around the amplifier.
     - startup bench, 31.4 us worst (ss_hot), met at all five corners. Settle now ties gn to out (finding 14).
   * - 5
     - A 200 us start-up limit closes the servo window near A0 = 4,500 and leaves it only 1.5 times wide at A0 = 3,000.
     - blocks startup or servo_stability
     - DC gain is aimed at 64 to 75 dB and the start-up limit is 500 us.
     - gain bench 66.2 to 70.3 dB, servo and startup benches, all met at five corners.
   * - 6
     - The averager's driver rests vf at its Vgs, 0.63 V at ss_cold, so the trim switches barely conduct at the tone's peak and the 64 mid-scale units lag.
     - degrades CMRR margin at ss_cold
     - First an nfet_01v8_lvt driver at low current density, which kept vf at 0.49 V at ss_cold. Finding 26 replaced it: vf now rests near half the supply, and the vf switches are lvt transmission gates on the gp array and the gn replica alike.
     - cmrr with its level moves, 77.1 dB worst of fifty samples (ff_hot, sample 10); the crossing runs are in ``doc/crossings.rst``.
   * - 7
     - Faults aimed at the cmrr bench would rerun 50 long runs each and push CI past 30 minutes.
     - degrades CI margin
     - Faults aim at five-run benches. The reversed sign bit aims at the trim bench, the vbr sink slip at the buffer's lower corner and the gn side's 2C unit on vss at the model bench's trim coverage; the layout slip is caught by LVS in the core's own configuration.
     - ``signoff run signoff/cedrel.toml`` faults check, 117 s for the three faults. The CI wall time is recorded in the README.
   * - 8
     - An 80 MOhm gate resistor adds about 37 nV/rtHz at 100 kHz, half the noise budget.
     - degrades noise margin
     - Both gate resistors are GOhm-class pfets biased by vbr.
     - noise bench at 125 C, 74.7 nV/rtHz worst (ff_hot), met. The flicker noise that the plan left out is in the notes.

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
     - function bench, which starts the full tone 20 us after settle falls: 99.7 dB worst (ff_hot), met.
   * - B
     - A pair offset rails the output while settle holds both gates at vb. From the low rail the fixed-gate servo pfet carries only its weak-inversion current, so gn moves by millivolts per millisecond.
     - blocks start-up with mismatch
     - Fixed by finding 14: settle ties gn to out, so no offset rails the output. The earlier tries (gn tied low, an nfet beside the servo pfet) are in the notes.
     - own rows startup_mismatch and startup_buffer_mismatch, five samples at tt, ss_cold and ff_hot: 62.9 us and 11.4 us worst.
   * - C
     - With out swinging 0.8 Vpp in the buffer, the fixed-gate servo pfet conducts exponentially while out is above gn and saturates below it, so the output's mean falls until the average current is zero.
     - blocks large swings in the buffer
     - Fixed by finding 13: an nfet beside the pfets, its gate at vbrn from a replica string, balances the conduction.
     - own row buffer_swing_mean, swing bench: -3.5 to 14.6 mV over the five corners.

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
     - buffer, function and startup benches; function reads 99.7 dB worst (ff_hot).
   * - 10
     - A single voltage injection at inn overstated the buffer's margin: double injection read 45.2 to 55.8 degrees against 58.9 to 80.4.
     - blocks buffer_pm
     - Loop gains are read by double injection (``tools/loop.py``, with a known-answer ngspice case in the tests) with a 10 mV step as cross-check. Cc went from 0.8 to 1.25 pF.
     - buffer_pm, 63.4 degrees worst (ff_hot); the averager, servo and settle-follower benches use the same read-out.
   * - 11
     - The lower-corner read-out looked only below 1 kHz, so it could not fail against 2 kHz.
     - row cannot fail
     - The corner is the highest rising crossing of the mid-band level less 3 dB below 100 kHz; a sweep with no crossing fails.
     - buffer_low_corner, 23.0 Hz worst (ff_hot); the planted fault ``vbr_sink_gate.patch`` moves it to 10.5 to 44.1 kHz at the hot corners and is caught.
   * - 12
     - The swing bench subtracted the input's mean from an output that rests at vb plus the offset, and read before out had settled.
     - row untrue
     - The reference is out's own mean over whole periods just before the tone, taken only when out is flat; the run must show a settled mean, or it prints no figure.
     - buffer_swing_mean.
   * - 13
     - The fixed-gate servo pfet rectifies the output swing and pulled the buffer's mean down by 99 to 336 mV.
     - blocks buffer_swing_mean
     - Both gate resistors are three hvt pfets at vbr beside an lvt nfet at vbrn, with junction dummies so that the leakage at 125 C balances; vbrn comes from an nfet diode string fed from the vbr replica. A replica loop through a pA node was tried first and broke the DC solve at ff_cold.
     - buffer_swing_mean, -3.5 to 14.6 mV over the five corners.
   * - 14
     - Settle held both gates at vb with the amplifier open loop, so any offset railed the output and the servo needed milliseconds.
     - blocks start-up
     - Settle ties gn to out, so the amplifier settles as a follower and C stores the offset; no bias changes with settle.
     - startup 31.4 us, startup_buffer 12.7 us at every corner; with five mismatch samples at tt, ss_cold and ff_hot, 62.9 us and 11.4 us worst.
   * - 15
     - A minimum gn-out switch put a pole near 0.3 MHz inside the follower's loop at ss_cold.
     - blocks start-up
     - A pfet_01v8_lvt switch of W=40 with its well at vb, the same device on gp and gn (an nfet half leaked 62 pA into the gates at ss_hot and was dropped), and a 3.2 pF Miller capacitor switched in while settle is high. Finding 28 made each switch a T.
     - own row settle_follower, 48.6 degrees worst (ff_hot).
   * - 16
     - The trim X nodes and the averager gate took their level from gmin.
     - figures depended on the simulator
     - The X nodes have a vbr-biased pfet to vb; the averager gate an nfet pseudo-resistor whose gate follows vf through a capacitive divider and is set by a replica. The cmrr decks' first failed solve and the start-up bench's end-of-run reference were removed.
     - own row floating_levels, 2.5 mV worst (ff_cold) between gmin 1e-13 and 1e-14.
   * - 17
     - No bench moved the input level after settle; at ff_cold a full move left vf at 6 mV.
     - degrades CMRR
     - A row of the function bench with the level moved over the whole range after release, both ways. The averager's pseudo-resistor first returned vf to rest within microseconds after a fall, so the gates carried the move (42.1 dB at ff_hot on the extracted core). It is now two devices in series about a middle node, with a replica diode to that node, so it carries at most about twice the replica current however far vf moves, and settle ties its gate to the feedback return.
     - own row function_level_move, now read with ten mismatch samples at each sample's trimmed code (finding 19): 76.7 dB worst (ff_cold, sample 6, move down).
   * - 18
     - In open-loop use the gain is band-pass, and the cmrr bench's differential reference swung out by 0.15 V.
     - degrades the measurement
     - The differential reference is 5 uV and the read-out fails when out swings more than 20 mVpp. The datasheet shows the open-loop response.
     - cmrr and function benches; ``tests/test_rejection.py`` has the failing case.

Of the smaller findings, the vbr replica now uses the same devices as the gate resistors, the vb replica runs at the pair's density, MN3 sits in the vbn diode's bin (vb within 6 mV of its replica over the corners, schematic) and the averager's settle switch is an nfet.

Findings of the landed macro's review
-------------------------------------

With every row met, the landed macro was measured through its pins by methods other than its benches': a level move with mismatch at the trimmed code, AC CMRR of the benches' own mismatch samples from 1 kHz to 1 MHz, the offset over a long run, the supply current over ten samples, and the settle switch alone at 125 C. The failing cases' figures come from those decks, run outside the repository on the landed macro with its core extracted; the fix column says what was built. Figures in the last column are from ``signoff run signoff/cedrel.toml`` on the final circuit with the core extracted, with ten fixed-seed mismatch samples at each of the five corners where a row has samples.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - Settle at 0.45 V, release, move the level to VDD - 0.45 V with the 0.8 Vpp tone at ff_cold, one mismatch sample at its best code: vf sat at 5 to 126 mV, the gates carried 160 to 176 mVpp of the tone, and rejection read 61.5 dB. The level-move row ran without mismatch, where both sides clip alike, and read 78 dB.
     - blocks the cmrr row for a wandering mixer level
     - vf rests near half the supply (finding 26), so the whole move and the tone fit on either side; the vf switches are lvt transmission gates. The level move from end to end, both ways, is a figure of the cmrr command bench at each sample's trimmed code, with out's level printed after each move.
     - function_level_move, ten samples at every corner: 76.7 dB worst (ff_cold, sample 6, move down); out reads 0.81 to 1.05 V after every move of every sample, its operating point at each corner.
   * - 20
     - The cmrr bench solved each input level afresh, and an AC-coupled circuit solved afresh reads the same at every level (90.23 dB at 0.45 V and at 1.17 V for one sample), so the row's input range was never tested.
     - row cannot fail on its input range
     - Each reading is a transient of its own: settle at mid-range, release, read the 200 kHz tone, move to the low end, read the 20 kHz tone, move to the high end and read again, at the trimmed code and at code 0. One macro per deck, so every deck of a sample draws the same mismatch.
     - cmrr: 77.1 dB worst (ff_hot, sample 10); ``tests/test_cmrr.py`` holds the read-out's failing cases.
   * - 21
     - A trim made at 20 kHz held only near 20 kHz: ten samples at ff_hot read 62.7 dB worst at 200 kHz, because the averager lagged 41 degrees there and turned the trim step.
     - degrades rejection across the baseband
     - The averager's driver runs at about 29 uA (MN1 in 20 fingers, MP1 ten 7 um fingers); its lag at 200 kHz is printed by the averager bench. Ten 5 um fingers read 5.66 degrees at ss_hot on the extracted core (averager bench, ``signoff sim signoff/cedrel.toml averager``) and were widened (note on the averager's bandwidth current).
     - own row cmrr_band: 77.2 dB worst at 200 kHz (ff_cold, sample 1). Averager bench: 2.7 to 4.5 degrees of lag at 200 kHz (ss_hot worst), 0.18 to 0.32 degrees at 20 kHz. ``make band`` sweeps 1 kHz to 1 MHz at tt and ff_hot (``doc/band.rst``).
   * - 22
     - The offset's worst sample (ss_cold, sample 7) read -6.70 mV at 0.5 ms while still drifting toward its settled -1.41 mV with a time constant near 5.6 ms.
     - figure untrue
     - The bench runs 160 ms and prints a figure only if out moved by less than 0.1 mV over the last ms and lies within 0.5 mV of its DC operating point with settle low. The slow chain: the averager pseudo-resistor's gate gr leaves settle at the feedback return and climbs to its level on its pA replica current (7 to 18 ms at -40 C, under 2 ms at 125 C); vf then moves by up to 36 mV, 2C puts that on both gates as common mode, and the gates return through their pseudo-resistors with a time constant near 20 ms while out follows by up to 3.9 mV. Tying gr nearer its level during settle was not tried: no replica at gr's current density settles within 20 us at -40 C, and the settled offset is well inside its row.
     - output_offset: -1.64 to +1.90 mV over fifty samples; out is within 0.1 mV of its settled level 28 to 108 ms after release (three samples at each corner, copies of the offset deck run outside the repository on the extracted core, in the note on bench read-outs).
   * - 23
     - Ten samples at tt spread the supply current from 176 to 222 uA, because the bias mirrors were far too small for their matching.
     - degrades every current-set figure
     - The bias chain's mirrors are long devices in strong inversion (note on the supply current spread).
     - own row supply_spread: sigma over mean 0.71 % at tt, ten samples from 250.3 to 257.3 uA (253.2 uA without mismatch).
   * - 26
     - An end-to-end move needs 0.56 V (1.62 V) to 0.74 V (1.98 V) of travel on each side of vf's rest, but the plan capped the rest at 0.5 V, and a rest at the driver's own Vgs moves the wrong way with process.
     - blocks the level-move rows
     - The averager's gate returns to vret = V0 + G (vf - vref) from a small return amplifier, with vref at 10/21 of the supply and V0 the driver's Vgs copied by one more finger. The vf switches are lvt transmission gates that pass vf from 0.05 V to VDD - 0.05 V at ss_cold, on the gp array and the gn replica alike.
     - vf's rest, printed by the offset bench at its operating point with ten samples: 0.727 to 0.765 V at ss_cold and 0.763 to 0.794 V at ss_hot (window 0.64 to 0.86 V), 0.892 to 0.929 V at ff_cold and 0.926 to 0.956 V at ff_hot (window 0.82 to 1.04 V). function_level_move and cmrr as above.
   * - 27
     - Any return of vf hands the level move to the gates; a restore that grows strong beyond a few hundred mV would leave 0.15 to 0.28 V of common mode on the gates at ff_hot.
     - blocks the bounded servo
     - No restore: vf returns only through the averager's bounded pseudo-resistor (about 60 ms for a whole move at tt, averager block bench on the schematic, in the note on the rest reference). The matched common-mode returns that a bounded servo needs belong to that servo, which is not built (``signoff/pending``, output_swing).
     - out's level printed beside every level-move reading: 0.81 to 1.05 V, no railed output.
   * - 28
     - The settle switch at out had its p+ junction at out and its well at vb, so every output peak in the buffer forward-biased it: alone at ff and 125 C with out 0.4 V above the well, it passed 156 nA into the well and 0.35 nA into gn.
     - blocks servo symmetry in silicon
     - Each settle switch is a T: the gate-side lvt pfet keeps its well at vb, the outer pfet (W=80) has its well at vdd, and an lvt nfet ties the middle node to vb while settle is low; gp-vb is built alike. With gn at vb the current into gn fell from 0.89 nA to below 1 fA (switch alone at ff, 125 C, schematic devices, note on the T-switch).
     - settle_follower 48.6 degrees worst (ff_hot); startup 31.4 us, startup_buffer 12.7 us, with mismatch 62.9 us and 11.4 us; floating_levels 2.5 mV. output_swing 0.345 Vpp at ff_cold against 0.349 Vpp before (still listed in ``signoff/pending``).
   * - 31
     - A faster or slower supply ramp, or late ibias, leaves vbrn far below its level at release: its pull-up is biased from vbp.
     - misleads start-up figures
     - Datasheet and servo_bias_release state the sequence.
     - none; the startup bench runs one sequence.

Findings 24 (a servo whose current stays bounded), 25 (the whole macro drawn), 29 and 30 (the bounded servo's matching and start-up) are not fixed yet: the output_swing row stays in ``signoff/pending`` with its best figure, and the rest is planned work with no row of its own yet.

Changes since the plan
----------------------

These changes were made during design and have not been through a separate review.

- The core is drawn, and C and 2C are built from 1 pF units of 22.2 um, because the kit's MIM generator draws at most 30 um.
- The start of vbr and vbrn is triggered by the supply ramp, not by settle.
- The averager's pseudo-resistor is a series pair bounded by a replica of five gp pseudo-resistor devices, and its precharge devices are gone (finding 17).

- C is 2 pF and 2C is 4 pF, and the pair devices are W=100 L=2 at 40 uA each, so that flicker noise at 100 kHz fits the noise row.
- The averager returns its feedback network on a pin of its own (vfb), tied to vf in ``cedrel_core``, so that its bench can open the loop.
- The averager's driver ran at about 2 uA in the first cut, which kept vf near 0.34 to 0.49 V over the corners (a copy of the supply bench, schematic). It now runs at about 29 uA for its bandwidth, and vf rests near half the supply (findings 21 and 26).
