Cedrel datasheet
================

Cedrel is an AC-coupled difference amplifier for the I/Q baseband of a sub-GHz receiver on SKY130. It rejects the common mode of a passive mixer's outputs at the gates of its input pair, by negative averaging on quasi-floating gates, and a signed capacitor trim set once at 27 C removes the ratio mismatch that limits the rejection. In open-loop use the output follows the input difference and rests at vb plus the offset. In the unity-gain buffer the output is tied to inn and the loop closes through the input capacitor.

The gates are biased by complementary pseudo-resistors: a group of three hvt pfets at vbr beside an lvt nfet at vbrn, both gates set by replicas of the same devices in the bias block. Such a pseudo-resistor conducts alike in both directions, so a large output swing does not pull the output's mean. The one from gn to out closes a DC loop (the servo) that holds the output at vb plus the offset. The input network is drawn as one cell of 102,790 um2 (``signoff run signoff/cedrel_core.toml``, LVS area); stage 2 and the bias block are not drawn yet.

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

Operating conditions
--------------------

The supply is 1.62 to 1.98 V and the junction temperature -40 to 125 C, with 1.8 V devices. The inputs, including a 0.8 Vpp common-mode tone, may lie anywhere from 0.05 V to VDD - 0.05 V, with the bound on a fall of the mean level after settle given under Start-up. The output is loaded with 2 pF.

Start-up
--------

The receiver raises VDD and ibias, holds settle high for 20 us after both are valid, and then releases it. While settle is high, gp is tied to vb and gn to out through the same wide pfet switch, so the amplifier settles as a follower of vb and each input capacitor stores its input's level less vb plus the sample's own offset. A second Miller capacitor is switched in meanwhile, because the follower carries gn's capacitance on out. The trim X nodes are tied to vb and the averager gate to its feedback return. Both inputs must be held at their mean level until settle has fallen. A tone that is already running when settle falls leaves the averager off-centre by up to half its swing, and only its pseudo-resistor recovers it.

Out is within 10 mV of its operating point 33 us after the supply ramp starts at the slowest corner, 10.3 us in the buffer, and 72.8 us at worst over five mismatch samples at tt, ss_cold and ff_hot (``signoff run signoff/cedrel.toml``, startup bench, extracted core). The servo's bias vbr is still 28 to 60 mV from its level when settle falls and settles over the next 60 to 80 us; the output is held meanwhile, because the servo only acts on the stored offset.

After settle the inputs' mean level may rise anywhere in the input range, but may fall by at most 0.4 V. A larger fall makes the averager's pseudo-resistor return vf to rest within microseconds, the 2C capacitors then no longer cancel the move, and both gates sink until their own pseudo-resistors restore them over milliseconds. At ff_hot a fall of 1.08 V leaves 42.1 dB of rejection and a fall of 0.4 V 75.2 dB (function bench with the move of its level-move row, extracted core); at fs and 125 C, a crossing of the ranges, a fall of 0.4 V leaves 70.5 dB (``make crossings`` and a copy of its run).

Open-loop use
-------------

Without feedback the gain from the inputs is band-pass: the servo sets its lower edge near the dominant pole, and the gain peaks near 20 kHz. Users close the loop, as in the unity-gain buffer below, whose lower corner is set by the gp pseudo-resistor and C, 18 to 23 Hz at 125 C.

.. figure:: plots/openloop_tt.png

   Gain from inp to out with inn held, open loop, at tt and 125 C (``signoff run signoff/cedrel.toml``, noise bench, extracted core).

.. figure:: plots/buffer_tt.png

   Loop gain of the unity-gain buffer by double injection at the break between out and inn, and its closed-loop response, at tt (``signoff run signoff/cedrel.toml``, buffer bench, extracted core). As a cross-check, a 10 mV step overshoots by 0.02 % at tt and by 4.2 % at ff_hot, where double injection reads 68.6 and 62.8 degrees.

Trim procedure
--------------

The trim is made once at 27 C and 1.8 V with ``make trim``, or with the same search against a tester:

1. Apply a 20 kHz differential tone and read the output's 20 kHz phasor over whole periods; this gives the reference phase.
2. Apply an 80 mVpp common-mode tone at codes -16 and +16 and read the output's phasor at each.
3. The residue is linear in the code, so the two readings give the null. Read the rounded null and both neighbours, and step on while a neighbour reads lower.
4. Store the lowest code. A residue that grows with a positive code means the sign bit acts reversed, and the search stops with an error.

A positive code adds capacitance to the gp side's 2C and lowers the gp residue. The step is 0.027 to 0.029 % of 2C and the range at least 1.72 % for each sign at every corner (``signoff run signoff/cedrel.toml``, trim bench, extracted core).

.. figure:: plots/trim_tt.png

   Capacitance that the trim array adds from vf to gp against the signed code, at tt (``signoff run signoff/cedrel.toml``, trim bench, extracted core).

Characteristics
---------------

The characteristics are in the results table of the README, from ``signoff run signoff/cedrel.toml`` with the core extracted from its layout (capacitance only) and stage 2 and bias on the schematic. The core alone passes DRC and LVS in ``signoff run signoff/cedrel_core.toml``.

.. figure:: plots/layout_core.png

   The drawn core, 102,790 um2: the averager at the upper left, the C and 2C array with the pair below it at the upper right, the trim array and its decode at the bottom, and the bundle of shared nets between them (``make layout``, rendered by ``make plots``).

The plots are made by ``make plots`` from the last sign-off run.

Known limits
------------

- A fall of the inputs' mean level by more than 0.4 V after settle costs rejection at 125 C and fast process until the gates recover (see Start-up). The own row function_level_move is open for that reason.
- The servo's bias vbr is not at its level when settle falls, as noted under Start-up.
- The model of the trim range and its agreement with the transistors are not built yet.
