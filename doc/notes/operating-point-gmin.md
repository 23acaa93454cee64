# Benches: operating point with floating gates

With ngspice's default gmin (1e-12 S across every junction) the averager gate settles at a gmin divider rather than at vf, and the vbr replica reads a string of 330 GOhm.
Lowering gmin to 1e-18 with abstol 1e-18 made every bench's DC solve fail; ngspice then fell back to a transient operating point without an error, and the averager bench read a loop gain of -30 dB around a vf of 1.8 V (`signoff sim signoff/cedrel.toml averager --corner tt`).
With gmin 1e-16 and the default abstol the solve converged at tt but failed at ff_cold, where the diode-connected pseudo-resistors exceed 1e16 Ohm.
The first setting was `gmin=1e-14` in `[spice]`. After nfets were added beside the gate resistors (since withdrawn), the macro decks at ff_cold failed again: the cmrr bench read 70 dB at one input level and 64 dB at the other, which cannot differ through linear capacitors.
The benches now use `gmin=1e-13`, which converges on every bench at all five corners; the gmin current into the vbr replica is then about 5 % of its 150 pA.
The command benches now stop with an error when ngspice falls back to a transient operating point, and the deck benches' logs were checked for 'source stepping failed' after the runs.
The start-up bench takes its reference from a DC solve after the transient and voids the run if that solve falls back; see the start-up reference note.

The levels bench (`signoff sim signoff/cedrel.toml levels`) now holds every floating node to a move under 10 mV between gmin 1e-13 and 1e-14. Since the X nodes and the averager gate got replica-biased pseudo-resistors, the largest move is vbr at ff_cold (2.2 mV).
A plain `op` of one macro at ff_cold (`opconv.py`, run outside the repository) still needs source stepping at gmin 1e-14 and at the default 1e-12, because dynamic and true gmin stepping fail there. It did so before the change as well, and neither solve falls back to a transient operating point. The bias block alone converges directly at ff_cold, so the hard node is elsewhere in the macro.
The sign-off keeps `gmin=1e-13`.

The fallback at ff_cold came from the vbrn loop of the bias block (see the note on the vbrn loop and the DC solve). Since its replacement, the levels bench converges at all five corners at both gmin values, and no bench falls back to a transient operating point. At ff_cold they all still go through source stepping.
