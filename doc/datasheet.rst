Cedrel datasheet
================

Cedrel is an AC-coupled difference amplifier for the I/Q baseband of a sub-GHz receiver on SKY130, with 1.8 V devices, for 1.62 to 1.98 V and -40 to 125 C. It takes the two outputs of a passive mixer and rejects their wandering common mode at the gates of its input pair, by negative averaging on quasi-floating gates. A signed capacitor trim, set once at 27 C and 1.8 V, removes the ratio mismatch that limits the rejection.

Design
------

Each input reaches its pair gate through C = 2 pF. An averaging stage forms vf = -(v_inp + v_inn)/4 and drives it onto both gates through 2C = 4 pF, so the common mode cancels at the gates (C v_cm + 2C (-v_cm/2) = 0) and the pair's tail sees none of it. The averager's gain error and noise land equally on both gates. What remains is the mismatch between the two sides' C:2C ratios, which the trim removes: a series capacitor from a floating node X adds a step of 0.027 to 0.029 % of 2C per code to the gp side (``signoff run signoff/cedrel.toml``, trim bench, all five corners, extracted core), over 127 signed codes, while the gn side holds the same network at mid-scale.

The averager is a single nfet_01v8_lvt stage at about 29 uA with capacitive feedback (Ca from each input, Cf from vf). Its gate returns through a bounded pseudo-resistor to vret = V0 + G (vf - vref), the output of a small return amplifier with vref at 10/21 of the supply and G about 0.7, so vf rests near half the supply at every corner: 0.73 to 0.77 V at ss_cold and 0.76 to 0.79 V at ss_hot (1.62 V), 0.89 to 0.93 V at ff_cold and 0.93 to 0.96 V at ff_hot (1.98 V), over ten mismatch samples each (``signoff sim signoff/cedrel.toml offset``, printed at the bench's operating point, extracted core). That leaves room for half of any move of the input level plus the tone on either side. The trim array's vf switches are lvt transmission gates, so they pass vf wherever it goes. vf lags the ideal -v_cm/2 by 2.7 to 4.5 degrees at 200 kHz and 0.18 to 0.32 degrees at 20 kHz (``signoff run signoff/cedrel.toml``, averager bench, all five corners, extracted core), so a trim made at 20 kHz holds across the baseband.

The pair is an NMOS pair with a PMOS mirror and an NMOS tail, followed by a Miller-compensated common-source stage with a res_high_po nulling resistor. The gates are biased by complementary pseudo-resistors, three hvt pfets at vbr beside an lvt nfet at vbrn, set by replicas in the bias block. The one from gn to the output closes a DC loop (the servo) that holds the output at vb plus the offset, and it conducts alike in both directions, so a large swing does not pull the output's mean. There is no clocked logic: the trim pins are static and settle is a level, so the macro has no logic testbench, reset test or digital flow.

In open-loop use the macro is a difference amplifier, and its gain from the inputs is band-pass: the servo sets the lower edge near the dominant pole, and the gain peaks near 20 kHz. In the unity-gain buffer out is tied to inn, and the loop closes through the input capacitor. Users close the loop round the macro as in the buffer.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - inp, inn
     - input
     - non-inverting and inverting inputs, each through C = 2 pF; out rises when inp rises
   * - out
     - output
     - amplifier output, rated into 2 pF
   * - ibias
     - input
     - 1 uA sunk into the macro
   * - settle
     - input
     - active high; settles the amplifier as a follower and ties the floating nodes to their bias
   * - trim_sign, trim_mag5 to trim_mag0
     - input
     - static trim code t = (1 - 2 trim_sign) m, m = 0 to 63

Only the input network (``cedrel_core``: pair, C and 2C, averager and trim array) is drawn. Stage 2 and the bias block are schematic, so out and ibias have no drawn position yet, and the core's ports that join them (out1, rfb, vb, vbn, vbp, vbr, vbrn, settle_b) are internal to the macro. The core's pin positions below come from its Magic cell.

.. include:: pinout.rst

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply vdd
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 125 C
   * - Inputs, with a 0.8 Vpp common-mode tone
     - 0.05 V to VDD - 0.05 V; the mean level may move anywhere in that range after settle
   * - Bias current into ibias
     - 1 uA
   * - Load on out
     - 2 pF
   * - Source impedance of each input
     - 1 kOhm in every characterisation

Start-up
--------

The receiver raises VDD and ibias, holds settle high for 20 us after both are valid, and then releases it. While settle is high, gp is tied to vb and gn to out through two T-switches of the same build, so the amplifier settles as a follower of vb and each input capacitor stores its input's level less vb plus the sample's own offset. In each T the gate-side lvt pfet keeps its well at vb, the outer pfet has its well at vdd, so that out's swing in the buffer never forward-biases a junction next to gn, and the middle node is tied to vb while settle is low. A second Miller capacitor is switched in meanwhile, because the follower carries gn's capacitance on out. The trim X nodes are tied to vb, and the averager gate and its pseudo-resistor's gate to the feedback return. Both inputs must be held at their mean level until settle has fallen. A tone that is already running when settle falls leaves the averager off-centre by up to half its swing, and only its pseudo-resistor recovers it.

Out is within 10 mV of its operating point 31.4 us after the supply ramp starts at the slowest corner, 12.7 us in the buffer, and 62.9 us at worst over five mismatch samples at tt, ss_cold and ff_hot (``signoff run signoff/cedrel.toml``, startup bench, extracted core). The servo's biases are not yet at their level when settle falls: 1 us later vbr is 13 to 55 mV below it and vbrn 96 to 121 mV above it, and they come within 2 mV of it 47 to 82 us and 64 to 133 us after the supply ramp starts (the same runs; the startup bench prints both). These figures are for VDD and ibias ramped together over 10 us, with settle released 20 us after the ramp starts. With a faster supply ramp, a slower one, or ibias valid only after VDD, vbrn is far below its level when settle falls, and vbrn and out take several times longer to settle than stated here. Under that sequence the output is held while vbr and vbrn settle, because the servo only acts on the stored offset.

The output's level settles more slowly than the 10 mV window of the start-up rows shows. The averager pseudo-resistor's gate gr leaves settle at the feedback return and climbs to its own level on its pA replica current, in 7 to 18 ms at -40 C and under 2 ms at 125 C. vf moves by up to 36 mV meanwhile, 2C puts that on both gates as common mode, and the gates return through their pseudo-resistors with a time constant near 20 ms, while out follows by up to 3.9 mV. Out is within 0.1 mV of its settled level 28 to 108 ms after release (three mismatch samples at each corner, copies of the offset deck with gr and vf saved, run outside the repository on the extracted core). The output offset row reads the level after 160 ms, where it also matches the DC operating point.

After settle the inputs' mean level may move anywhere in the input range, up or down. The averager's pseudo-resistor is two devices in series about a middle node, each biased by a replica of the gp pseudo-resistor's device, so it carries at most about twice the replica current however far vf moves. vf therefore holds the level that the move puts it at and returns to its rest only slowly, at about 6 V/s at ss_cold, 7.8 V/s at tt and 50 V/s at ff_hot (a deck on the schematic run outside the repository, in the note on the averager's rest reference), and the 2C capacitors keep cancelling. With ten mismatch samples at their trimmed code at every corner, the rejection reads at least 77.1 dB after a move from mid-range to either end and 76.7 dB after a move from one end to the other (ff_cold, sample 6, move down), and out stays at 0.81 to 1.05 V, its operating point at each corner, after every move (``signoff run signoff/cedrel.toml``, cmrr command bench, extracted core).

Trim procedure
--------------

The trim is made once per part at 27 C and 1.8 V, with the part in open-loop use, settle low and the inputs through 1 kOhm each. ``make trim`` runs the same steps in simulation (``tools/trim_search.py``, read by ``tools/cmrr.py``), and a tester follows them as written:

1. Apply a 5 uV 20 kHz differential tone about 0.9 V at code 0, and read the output's 20 kHz phasor over four whole periods after 200 us. This gives the differential gain and its phase, the reference for every later reading. The output must swing less than 20 mVpp.
2. Apply an 80 mVpp 20 kHz common-mode tone at code -16 and at code +16, and read the output's phasor at each. Divide each by the input tone's phasor.
3. Project both readings on the reference phase. A positive code must lower the residue, so the in-phase reading must fall from -16 to +16. If it rises, the sign bit acts reversed and the part is rejected.
4. The residue is linear in the code, so the two readings give the null, t0 = -Re(r(0) s*)/|s|^2 with s the complex slope per step. If t0 lies more than half a step outside -63 to +63, the part cannot be nulled. The code is held at full scale and the part is reported as beyond range.
5. Round t0, read the rounded code and both neighbours, and step on while a neighbour reads lower, at most four times.
6. Drive the trim pins with the lowest code from the receiver's non-volatile store. A typical part needs five common-mode readings besides the reference.

CMRR before trim is the differential gain over the common-mode gain at code 0, and after trim at the stored code, each read with the full 0.8 Vpp tone after the input level has settled at mid-range and moved to each end of the input range since settle fell. The production trim record of ``make trim`` is in ``doc/trim/summary.rst`` with every sample in ``doc/trim/record.csv``.

Over 200 fixed-seed mismatch samples at tt and 50 each at ss_cold and ff_hot on the extracted core (``make trim``), every sample trimmed above 66 dB after the level moves, and none had its null beyond the trim range or failed to run. The worst sample after trim reads 76.1 dB at tt, 76.4 dB at ss_cold and 76.8 dB at ff_hot, against 62.9, 63.4 and 62.8 dB before trim. The codes found spread by 0.88 steps (sigma) at tt.

Characteristics
---------------

Unless a row says otherwise, every figure is the worst over the corners that its row names, from ``signoff run signoff/cedrel.toml`` with the core simulated from its extracted layout (capacitance only) and stage 2 and bias from their schematics. The corners are tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 125 C), with res and cap high at ss and low at ff. Rows marked "model" come from the Python model in ``model/``, built from block simulations at the same corner.

.. list-table::
   :header-rows: 1
   :widths: 30 16 18 20 16

   * - Characteristic
     - Limit
     - Worst
     - Where
     - View
   * - CMRR at 20 kHz after trim, 0.8 Vpp tone, read after the input level has moved from mid-range to each end of 0.05 V to VDD - 0.05 V, ten samples per corner
     - at least 66 dB
     - 77.1 dB
     - ff_hot, sample 10
     - extracted
   * - CMRR at 20 kHz before trim
     - reported
     - 67.0 dB
     - least of 50 samples
     - extracted
   * - CMRR after trim, stretch goal
     - at least 76 dB at tt
     - 77.4 dB
     - tt, sample 1
     - extracted
   * - CMRR at 200 kHz at the code trimmed at 20 kHz, ten samples per corner (own row)
     - at least 66 dB
     - 77.2 dB
     - ff_cold, sample 1
     - extracted
   * - Rejection after the input level has moved from one end of the range to the other since settle fell, both ways, at the trimmed code, ten samples per corner (own row)
     - at least 66 dB
     - 76.7 dB
     - ff_cold, sample 6, move down
     - extracted
   * - Rejection of the 0.8 Vpp tone in a transient of the whole circuit
     - at least 66 dB
     - 99.7 dB (104.9 dB at tt)
     - ff_hot
     - extracted
   * - DC gain from the pair's gates
     - at least 60 dB
     - 66.2 dB
     - ff_hot
     - extracted
   * - Buffer GBW into 2 pF
     - at least 8 MHz
     - 18.5 MHz
     - ff_hot
     - extracted
   * - Buffer phase margin, double injection
     - at least 55 deg
     - 63.4 deg
     - ff_hot
     - extracted
   * - Buffer lower -3 dB corner at 125 C
     - at most 2 kHz
     - 23.0 Hz
     - ff_hot
     - extracted
   * - Input-referred noise at 100 kHz, 125 C
     - at most 80 nV/rtHz
     - 74.7 nV/rtHz
     - ff_hot
     - extracted
   * - Input-referred noise, stretch goal
     - at most 50 nV/rtHz
     - 74.7 nV/rtHz, missed
     - ff_hot
     - extracted
   * - Supply current
     - at most 330 uA at tt
     - 253.2 uA
     - tt
     - extracted
   * - Supply current spread over ten mismatch samples at tt, sigma over mean (own row)
     - at most 2 %
     - 0.71 % (250.3 to 257.3 uA)
     - tt
     - extracted
   * - Supply rejection at 20 kHz, open loop (own row)
     - at least 50 dB
     - 58.9 dB
     - ss_hot
     - extracted
   * - Output swing of the buffer into 2 pF at 1 % distortion (own row)
     - at least 0.8 Vpp
     - 0.345 Vpp, missed
     - ff_cold
     - extracted
   * - Slew rate of the buffer into 2 pF, slower edge (own row)
     - at least 8 V/us
     - 13.5 V/us
     - ss_hot
     - extracted
   * - Output offset from vb, settled (160 ms after the ramp, checked against the DC operating point), ten samples per corner (own row)
     - within 10 mV
     - +1.90 mV (range -1.64 to +1.90 mV)
     - ss_hot, sample 1
     - extracted
   * - Averager phase margin
     - at least 45 deg
     - 93.8 deg
     - ss_hot
     - extracted
   * - Averager lag at 200 kHz, vf against -v_cm/2
     - under 5 deg (plan's budget)
     - 4.5 deg
     - ss_hot
     - extracted
   * - Servo phase margin, open loop
     - at least 45 deg
     - 111.2 deg
     - ff_cold
     - extracted
   * - Settle follower phase margin (own row)
     - at least 45 deg
     - 48.6 deg
     - ff_hot
     - extracted
   * - Start-up, open loop and in the buffer
     - at most 500 us
     - 31.4 us and 12.7 us
     - ss_hot
     - extracted
   * - Start-up with five mismatch samples at tt, ss_cold and ff_hot, open loop and in the buffer (own rows)
     - at most 500 us
     - 62.9 us and 11.4 us
     - ss_cold sample 3, ff_hot sample 2
     - extracted
   * - Buffer output mean with a 0.8 Vpp tone, against its mean without (own row)
     - within 20 mV
     - 14.6 mV
     - ff_cold
     - extracted
   * - Largest move of a floating node's level between gmin 1e-13 and 1e-14 (own row)
     - at most 10 mV
     - 2.5 mV
     - ff_cold
     - extracted
   * - Trim range, smaller sign, share of 2C
     - at least 1.575 %
     - 1.69 %
     - ff_cold
     - extracted
   * - Trim step, share of 2C
     - none
     - 0.027 to 0.029 %
     - over the corners
     - extracted
   * - Trim monotonic over all 127 codes
     - yes
     - yes
     - every corner
     - extracted
   * - Trim range over the null's sigma
     - at least 4
     - 64.3
     - ff_cold
     - model
   * - Model against transistors, in-phase common-mode gain at three codes 16 or more steps from the null
     - at most 2 dB at tt
     - 1.02 dB
     - tt
     - model and extracted

The start-up and offset figures with mismatch, the level-move and 200 kHz figures and the supply spread come from the same run, whose rows draw their own fixed-seed samples. The averager's lag is printed by its bench in that run; it is the plan's budget, not a row of the sign-off. Across the baseband, ten samples each at tt and ff_hot trimmed at 20 kHz read at least 76.6 dB from 2 to 200 kHz by AC analysis about the settled operating point (``make band``, extracted core; ``doc/band.rst``). The core alone passes DRC in Magic and KLayout and matches its schematic in LVS (``signoff run signoff/cedrel_core.toml``). The ratio of one gate's C to its 2C against the other gate's, on the extracted core, differs by at most 3e-5 % of 2C at tt, ss_cold and ff_hot.

Model
-----

The model in ``model/`` writes each gate's residue charge per volt of common mode, C - (1 + eps)(C2 + t LSB)/2 on gp and C - (1 + eps) C2/2 on gn, and solves both gates' voltages through the gates' 2 x 2 capacitance matrix, because gn couples to out through the servo and the settle switch. The pair and mirror then turn the gates' difference and common mode into out. The parameters come from two block decks on the extracted core at the corner (``tools/model.py``). One reads the averager's gain with the gates held, the gain from each gate to out with the gates' capacitance matrix, and the amplifier's noise at the gates. The other holds vf and reads C, C2 and the trim step, and the gates' capacitance with out1 held. The MIM sigma is the kit's coefficient (0.47 % for a 1 um2 unit, falling as one over the square root of the area) over the drawn areas, and the pair's conversion uses the kit's threshold coefficients with gm/Id at its weak-inversion bound, so its term is an upper bound.

The model figures below come from the model bench of ``signoff run signoff/cedrel.toml`` at each corner (model view), and the transistor figures beside them from the same run on the extracted core. The model's null sigma at tt is 1.11 fF of 2C, 0.94 steps of 1.18 fF; the production trim record (``make trim``, extracted core) shows a spread of 0.88 steps over 200 samples at tt. The coverage reads 64.3 (ff_cold) to 69.9 (ss_hot), against at least 4.

At tt the model reads the in-phase common-mode gain at codes -32, +32 and +48 as +1.87, -1.88 and -2.81 V/V, and the transistors (the cmrr bench's tone and read-out on the whole macro) as +2.11, -2.11 and -3.16 V/V, within 1.02 dB. The model's noise sum at 100 kHz, the amplifier's noise at the gates referred through the gates' capacitance with out1 held plus the two 1 kOhm sources, reads 73.3 nV/rtHz at ss_hot and 74.9 nV/rtHz at ff_hot, where the noise bench reads 73.2 and 74.7 nV/rtHz on the transistors.

A planted fault puts one unit of the gn side's 2C on vss instead of vf (``tests/faults/gn_two_c_unit_on_vss.patch``, in the schematic and the drawing alike, so LVS still matches). The model then puts the null hundreds of steps outside the range, and the coverage reads -549 to -785, so the sign-off's fault check catches it at every corner.

Curves
------

Each curve names its run in its footer. ``make plots`` draws them from ``signoff sim`` runs of the named benches at tt and from the trim record.

.. figure:: plots/buffer_tt.png

   Loop gain of the unity-gain buffer by double injection at the break between out and inn, and its closed-loop response, at tt (buffer bench, extracted core). Double injection reads 69.0 degrees of phase margin at tt here and 63.4 degrees at ff_hot, the worst corner, in ``signoff run signoff/cedrel.toml``.

.. figure:: plots/openloop_tt.png

   Gain from inp to out with inn held, open loop, at tt and 125 C (noise bench, extracted core).

.. figure:: plots/trim_tt.png

   Capacitance that the trim array adds from vf to gp against the signed code, at tt (trim bench, extracted core).

.. figure:: plots/cmrr_histogram.png

   CMRR at 20 kHz before and after trim over the production trim record (``make trim``, extracted core).

.. figure:: plots/cmrr_band.png

   CMRR from 1 kHz to 1 MHz at the code trimmed at 20 kHz, ten mismatch samples each at tt and ff_hot, by AC analysis with the input settled at mid-range (``make band``, extracted core); ``doc/band.rst`` holds the figures.

.. figure:: plots/noise_tt.png

   Input-referred noise density in open-loop use at tt and 125 C (noise bench, extracted core).

Layout and area
---------------

The core is drawn by ``layout/cedrel_core.tcl`` with the kit's device generators and occupies 102,790 um2 (348.3 um by 295.1 um). C and 2C of both sides are 1 pF units of 22.2 um in one common-centroid array with a dummy ring, the pair and mirror are interdigitated ABBA, and the trim array and its gn replica mirror each other about the centre line. The area of the whole macro is not known yet, because stage 2 and the bias block are not drawn.

.. figure:: plots/layout_core.png

   The drawn core: the averager at the upper left, the C and 2C array with the pair below it at the upper right, the trim array and its decode at the bottom, and the bundle of shared nets between them (``make layout``, rendered by ``make plots``).

Known limits
------------

- In the unity-gain buffer the servo resistor lies across C, and its fixed-gate devices bend the output at large swings: harmonics reach 1 % at 0.345 Vpp (ff_cold) to 0.60 Vpp (ss_hot) (``signoff run signoff/cedrel.toml``, distortion bench, extracted core). The own row output_swing (0.8 Vpp) is open. The buffer_swing_mean row drives the buffer at 0.8 Vpp, so it judges the output's mean with a tone that is already distorted.
- The servo's biases vbr and vbrn are not at their level when settle falls, as noted under Start-up.
- After release the output's level keeps moving by up to a few mV for up to about 0.1 s while the averager's pseudo-resistor gate and then the gates' common mode settle, as noted under Start-up.
