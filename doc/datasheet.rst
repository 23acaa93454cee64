Cedrel datasheet
================

Cedrel is an AC-coupled difference amplifier for the I/Q baseband of a sub-GHz receiver on SKY130. It rejects the common mode of a passive mixer's outputs at the gates of its input pair, by negative averaging on quasi-floating gates, and a signed capacitor trim set once at 27 C removes the ratio mismatch that limits the rejection. In open-loop use the output follows the input difference and rests at vb plus the offset. In the unity-gain buffer the output is tied to inn and the loop closes through the input capacitor.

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
     - active high; ties the floating nodes to their bias
   * - trim_sign, trim_mag5 to trim_mag0
     - input
     - static trim code t = (1 - 2 trim_sign) m, m = 0 to 63

Operating conditions
--------------------

The supply is 1.62 to 1.98 V and the junction temperature -40 to 125 C, with 1.8 V devices. The inputs, including a 0.8 Vpp common-mode tone, may lie anywhere from 0.05 V to VDD - 0.05 V. The output is loaded with 2 pF.

Start-up
--------

The receiver raises VDD and ibias, holds settle high for 20 us after both are valid, and then releases it. While settle is high, gp, gn and both trim X nodes are tied to vb and the averager gate to vf. Both inputs must be held at their mean level until settle has fallen. A tone that is already running when settle falls leaves the averager off-centre by up to half its swing, and only its pseudo-resistor recovers it, over seconds.

See the results table in the README for the start-up times. Without mismatch the output settles within 50 us in open-loop use at every corner (``signoff run signoff/cedrel.toml``, startup bench, schematic). With pair mismatch the output can stay at the lower rail for milliseconds after settle falls, in open-loop use and in the buffer (own rows startup_mismatch and startup_buffer, open).

Trim procedure
--------------

The trim is made once at 27 C and 1.8 V with ``make trim`` on the schematic, or with the same search against a tester:

1. Apply a 20 kHz differential tone and read the output's 20 kHz phasor over whole periods; this gives the reference phase.
2. Apply an 80 mVpp common-mode tone at codes -16 and +16 and read the output's phasor at each.
3. The residue is linear in the code, so the two readings give the null. Read the rounded null and both neighbours, and step on while a neighbour reads lower.
4. Store the lowest code. A residue that grows with a positive code means the sign bit acts reversed, and the search stops with an error.

A positive code adds capacitance to the gp side's 2C and lowers the gp residue. The step is about 0.029 % of 2C at tt and the range at least 1.78 % for each sign at every corner (``signoff run signoff/cedrel.toml``, trim bench, schematic).

.. figure:: plots/trim_tt.png

   Capacitance that the trim array adds from vf to gp against the signed code, at tt (``signoff run signoff/cedrel.toml``, trim bench, schematic).

Characteristics
---------------

The characteristics are in the results table of the README, from ``signoff run signoff/cedrel.toml`` on the schematic. The layout is not drawn yet, so the area and the extracted figures are not given.

.. figure:: plots/buffer_tt.png

   Loop gain of the unity-gain buffer, opened at inn, and its closed-loop response, at tt (``signoff run signoff/cedrel.toml``, buffer bench, schematic). Below about 10 kHz the servo's own loop takes over the gain.

The plots are made by ``make plots`` from the last sign-off run.

Known limits
------------

- In the buffer with a large swing, the output's mean falls below the input's, by 99 to 336 mV at 0.8 Vpp (``signoff run signoff/cedrel.toml``, swing bench, five corners, schematic), because the servo pfet conducts more strongly with out above gn than below it.
