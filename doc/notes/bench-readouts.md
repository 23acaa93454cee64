# Bench read-outs that failed

- The noise bench first read the spectrum with `meas`, which ngspice does not allow on a noise analysis, so the run gave no figure. It now runs `.noise` at the single frequency of 100 kHz and prints that point.
- The buffer bench's lower-corner measure found no crossing at ff_cold (`signoff sim signoff/cedrel.toml buffer --corner ff_cold`), where the cold pseudo-resistors put the corner below the sweep, and the failed measure voided the GBW and margin of that run too. The bench now takes the highest frequency under 1 kHz that is 3 dB down, one sweep step higher so the figure bounds the corner from above, and prints the sweep's first frequency when no point is that low.
- When the two start-up decks were merged into one with an open-loop and a buffer copy, both copies first hung on one 1 uA bias source, so each got half. Out ended 0.14 V lower at tt and the figure looked plausible. Each copy now has its own ibias source.
- The command benches first kept ngspice's warnings and echoed lines in two separate streams. A marker echoed before the final solve then appeared ahead of the warnings it should follow. ngspice's output is now read as one stream.
- The start-up bench first moved its pwl sources to flat values with `alter` before its final operating point. At ff_cold (`signoff sim signoff/cedrel.toml startup --corner ff_cold`) source stepping then failed and ngspice fell back to a transient operating point with out near 0 V, while the same circuit with plain dc sources converged at 0.938 V. The sources now carry their final values as dc values beside the ramp.
- When the noise bench gained a second, swept `.noise` run for the datasheet's spectrum, it first wrote the density from plot noise3 and ngspice stopped with "no such vector inoise_spectrum" (`signoff sim signoff/cedrel.toml noise --corner tt`, at 125 C). The one-point run at 100 kHz makes no integrated-noise plot, so the sweep's density lands in noise2. The deck now writes from noise2, and the plot script checks that the spectrum reads the printed 100 kHz figure within 1 %.
- The offset bench first read out less vb over 200 to 300 us. At ff_hot (`signoff sim signoff/cedrel.toml offset --corner ff_hot --samples 10`) samples 5 and 10 still moved by 0.36 and 0.20 mV between its two windows, so they printed no figure. A 5 ms run of sample 5 (`offlong/run.sp`, a block bench run outside the repository) showed out coming down from 2.74 mV at 300 us to 2.47 mV by 450 us, and then holding within 0.03 mV up to 5 ms. The bench now runs to 500 us and reads its windows over 400 to 500 us.
- The slew bench first stepped the buffer's input from 0.4 V to 1.2 V at 1.62 V, scaled with the supply. At tt (`signoff sim signoff/cedrel.toml slew --corner tt`) out then moved by only 0.51 V for the 0.89 V step and drifted by 10 mV within the microsecond before an edge, because the step takes out beyond its linear swing, where the servo conducts hard (see the note on the buffer's distortion). At tt the falling edge read 13.0 V/us for a 0.2 V step and 15.3 V/us for a 0.6 V step (`slew_step_*.sp`, block bench runs outside the repository), and 16.3 V/us for 0.4 V in the bench itself, while the rising edge grew with the step (20.9, 43.5 and 61.3 V/us) and never slewed. The bench now steps by 0.22 VDD (0.4 V at 1.8 V), and prints no figure if out follows less than 80 % of the input's step.
- With the redrawn averager, the start-up bench's five mismatch samples at tt all read 9.7 us (`signoff run signoff/cedrel.toml`, clean-clone CI run), because out enters its 10 mV window during the supply ramp and stays there, so the settle time only shows the time step. The sign-off then voided startup_mismatch and startup_buffer_mismatch, since nothing showed that mismatch acted. The deck now also prints the largest distance of each output from its operating point after release (release_mv and buffer_release_mv), which reads 2.1 to 6.8 mV and 1.47 to 1.55 mV over the same samples (`signoff sim signoff/cedrel.toml startup --corner tt --samples 5`).
- The model bench's first amplifier deck ran `setplot noise1` after its `.noise` run and stopped with "no such plot named noise1" (`signoff sim signoff/cedrel.toml model --corner tt`), because earlier analyses in the same deck had taken the plot numbers. A one-point noise run leaves its spectrum as the current plot, so the deck now reads it there.
- With the planted fault of one gn 2C unit on vss, the model's drawing reader first stopped with "expected one series node on gn, found vss and xtrim_xn" (the same command on a patched copy), since it took every capacitor from a gate to another net as the trim's series capacitor. A unit from a gate to vss is a load and belongs to no bank, so the reader now leaves vss out; the model then reads the fault's coverage as negative, as it must.
- The output_offset row first had samples = 10 and no corners, so the sign-off drew its mismatch at tt alone (-2.76 to +1.27 mV, `signoff run signoff/cedrel.toml`) while the datasheet spoke of every corner. The row now names all five corners. ss_cold has the widest spread, -6.70 to +1.25 mV with a sigma of 2.4 mV (`signoff sim signoff/cedrel.toml offset`, extracted core).
- The cmrr bench's first level-move decks held three macros in one transient: a common-mode copy at the trimmed code, one at code 0 and a differential copy. With mismatch each copy draws its own devices, so the three were different parts. At tt (`signoff sim signoff/cedrel.toml cmrr --corner tt --samples 3 --schematic`) sample 2 trimmed to code 0 but read 104.4 dB on its trimmed copy and 73.7 dB on its code-0 copy. Each reading now runs a deck of its own with the single macro, as the trim search does, so every deck of a sample draws the same mismatch, and the two copies of code 0 read alike.
- The output offset was read 0.5 ms after the ramp, and the worst sample at ss_cold (sample 7, extracted core) moved from -6.78 mV there to +1.07 mV after 40 ms (`offset_long.sp`, a copy of the offset deck run to 40 ms outside the repository). Its gn-side trim X node left settle 24 mV short of vb and crept back over about 5 ms through its pseudo-resistor, and the averager's gr took several ms more, so out followed the current that xn's drift pushed through Cs into gn and the servo resistor. The bench now runs 40 ms (about 3.5 s a sample, since nothing moves fast after release) and prints a figure only if out moved by less than 0.1 mV over the last ms.
- The start-up bench's first print of vbr and vbrn at release used `meas ... at=21u`, whose result ngspice prints as a figure of its own, twice under one name. It now reads the value off the linearized grid.
- The offset bench's 40 ms run still gave no figure for two samples of fifty on the extracted core (ss_cold and ff_cold, sample 3, `signoff run signoff/cedrel.toml`): out was still moving by 0.10 mV per ms at 40 ms. A copy of the ss_cold deck run to 300 ms with gp, gn, both X nodes, the averager's gate nodes and vf saved (outside the repository) showed the chain: the averager's pseudo-resistor gate gr leaves settle at the feedback return (553 mV) and climbs on its pA replica current to its level of 915 mV over about 16 ms; vf then falls by 36 mV, which 2C puts on both gates as about -10 mV of common mode; the gates return to vb through their pseudo-resistors with a time constant near 20 ms, and out moves by up to 3.7 mV while they do, because gn can only follow gp through the servo resistor. Out was within 0.1 mV of its DC operating point only after 108 ms. The same copies at all five corners (three samples each) settle within 0.1 mV after 28 to 108 ms; at the hot corners gr settles within 2 ms and the move comes from vf's own 4 to 13 mV relaxation. The bench now runs 160 ms with a 50 us step limit (about 10 s a sample), takes the level over the last ms, and prints a figure only if out moved by less than 0.1 mV there and lies within 0.5 mV of the DC operating point with settle low. Rerunning a deck from a sign-off folder by hand first gave other figures (0.13 mV instead of 3.32 mV at 40 ms), because the kit's ngspice init (`ngbehavior=hsa`) was missing; a `.spiceinit` with the kit's two lines beside the deck gives the sign-off's figures.
- The first AC deck of `make band` held a common-mode copy and a differential copy of the macro, the fault that the cmrr decks had shown: with mismatch the two copies draw different devices. It was found on reading the deck before its first run, so no figure came from it. The deck now holds one macro and runs the common-mode and the differential AC analyses one after the other, with the sources altered between them.
