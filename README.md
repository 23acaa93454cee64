# Cedrel

Cedrel is a hard macro on SKY130 for the I/Q baseband of a sub-GHz receiver. It is an AC-coupled difference amplifier that takes a passive mixer's two outputs and rejects their wandering common mode at the pair's gates by negative averaging on quasi-floating gates. A signed capacitor trim, set once at 27 C, removes the ratio mismatch that limits the rejection. The circuit uses 1.8 V devices and runs from 1.62 to 1.98 V over -40 to 125 C.

Each input reaches its pair gate through C = 2 pF. An averaging stage forms vf = -(v_inp + v_inn)/4 and drives it onto both gates through 2C, so the common mode cancels at the gates and the tail current stays constant. A complementary pseudo-resistor from the inverting gate back to the output (the servo) holds the output at vb plus the offset and conducts alike in both directions, so a large swing does not move the output's mean. While settle is high the amplifier runs as a follower, so each input capacitor stores its own offset.

```
 inp ──C──┬───────────────── gp ─┐                 ┌──────────────┐
          │        ┌──2C─────────┤  QFG pair  out1 │ Miller CS    │── out
 inn ──C──┼────────┤             │  (NMOS, PMOS ───┤ stage, Rz+Cc │
          │        │   ┌──2C── gn ─┘  mirror)      └──────┬───────┘
          │        │   │        └── servo (pfet + nfet) ──┘
          └─ averager ─┴─ vf = -(inp+inn)/4 ── trim array (gp side), mid-scale replica (gn side)
 ibias (1 uA) ── bias: vbn, vbp, vb, vbr, vbrn, settle_b
```

The input network (`cedrel_core`: pair, C and 2C, averager, trim array) is drawn in Magic by `layout/cedrel_core.tcl` and occupies 102,790 um2 (the LVS figure of `signoff run signoff/cedrel_core.toml`). Stage 2 and the bias block are schematic only.

## Results

All figures come from `signoff run signoff/cedrel.toml`, with the core simulated from its extracted layout (capacitance only) and stage 2 and bias from their schematics, except the two model rows, whose figures come from the Python model built from block simulations of that same netlist. Each is the worst over the corners that the row names: tt, ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 125 C). CMRR, the level move, the 200 kHz rejection and the output offset use ten fixed-seed mismatch samples at every corner, the supply spread ten at tt, and the start-up rows with mismatch five samples at tt, ss_cold and ff_hot. The sign-off's table labels every row "on the schematic", because stage 2 and bias are schematic; the core in those runs is the extracted one.

| Row | Limit | Worst | Where |
|---|---|---|---|
| CMRR at 20 kHz after trim, read after moves from mid-range to each end | at least 66 dB | 77.1 dB | ff_hot, sample 10 |
| CMRR before trim (reported) | none | 67.0 dB | least of 50 samples |
| CMRR after trim, stretch | at least 76 dB at tt | 77.4 dB | tt, sample 1 |
| Rejection in a transient, typical | at least 66 dB | 104.9 dB | tt |
| Rejection in a transient | at least 66 dB | 99.7 dB | ff_hot |
| DC gain from the gates | at least 60 dB | 66.2 dB | ff_hot |
| Buffer GBW into 2 pF | at least 8 MHz | 18.5 MHz | ff_hot |
| Buffer phase margin, double injection | at least 55 deg | 63.4 deg | ff_hot |
| Buffer lower corner at 125 C | at most 2 kHz | 23.0 Hz | ff_hot |
| Input noise at 100 kHz, 125 C | at most 80 nV/rtHz | 74.7 nV/rtHz | ff_hot |
| Input noise, stretch | at most 50 nV/rtHz | 74.7 nV/rtHz | ff_hot, missed |
| Supply current | at most 330 uA at tt | 253.2 uA | tt |
| Averager phase margin | at least 45 deg | 93.8 deg | ss_hot |
| Servo phase margin | at least 45 deg | 111.2 deg | ff_cold |
| Start-up | at most 500 us | 31.4 us | ss_hot |
| Trim range | at least 1.575 % | 1.69 % | ff_cold |
| Trim monotonic | yes | yes | all corners |
| Trim coverage (model) | at least 4 sigma | 64.3 sigma | ff_cold |
| Model agreement (model against transistors) | at most 2 dB at tt | 1.02 dB | tt |
| Start-up in the buffer (own row) | at most 500 us | 12.7 us | ss_hot |
| Start-up with mismatch (own row) | at most 500 us | 62.9 us | ss_cold, sample 3 |
| Start-up in the buffer with mismatch (own row) | at most 500 us | 11.4 us | ff_hot, sample 2 |
| Settle follower phase margin (own row) | at least 45 deg | 48.6 deg | ff_hot |
| Buffer output mean at 0.8 Vpp (own row) | within 20 mV | 14.6 mV | ff_cold |
| Rejection after a level move from end to end, both ways, at the trimmed code (own row) | at least 66 dB | 76.7 dB | ff_cold, sample 6, move down |
| CMRR at 200 kHz at the code trimmed at 20 kHz (own row) | at least 66 dB | 77.2 dB | ff_cold, sample 1 |
| Supply current spread, sigma over mean of ten samples at tt (own row) | at most 2 % | 0.71 % | tt |
| Floating-node level against gmin (own row) | at most 10 mV | 2.5 mV | ff_cold |
| Supply rejection at 20 kHz (own row) | at least 50 dB | 58.9 dB | ss_hot |
| Buffer output swing at 1 % distortion (own row) | at least 0.8 Vpp | 0.345 Vpp | ff_cold, missed |
| Buffer slew rate (own row) | at least 8 V/us | 13.5 V/us | ss_hot |
| Output offset, settled, with mismatch (own row) | within 10 mV | +1.90 mV (range -1.64 to +1.90 mV) | ss_hot, sample 1 |

The core alone (`signoff run signoff/cedrel_core.toml`) passes DRC in Magic and KLayout with no error and matches its schematic in LVS. Its own row, the C:2C ratio of one gate's side against the other's on the extracted core, reads at most 3e-5 % of 2C against a limit of 0.5 % at tt, ss_cold and ff_hot.

The production trim (`make trim`, on the final circuit) was run over 300 fixed-seed mismatch samples on the extracted core: 200 at tt and 50 each at ss_cold and ff_hot, each read after moves of the input level from mid-range to each end. Every sample trimmed above 66 dB (worst 76.1 dB at tt, 76.4 dB at ss_cold, 76.8 dB at ff_hot), none had its null beyond the range, and none failed. The record is `doc/trim/summary.rst`, with every sample in `doc/trim/record.csv`; it took 79 min on seven cores.

Each block's shortest bench was also run once at the crossings of the ranges (`make crossings`, on the final circuit): gain, buffer, averager, servo, trim, supply, startup and function. The record is `doc/crossings.rst`, and every row that those benches judge holds at every crossing. The cmrr command bench, and with it the cmrr, level-move and 200 kHz rows, is not run at the crossings.

The macro has no clocked or synthesised logic: the trim pins are static and settle is a level. A logic testbench, a reset test in Icarus and the OpenROAD flow therefore do not apply, and no configuration runs them.

Every figure not met is listed in `signoff/pending` with its best figure and the attempts made, together with findings in files outside the project.

## Commands

On a fresh machine, from the checkout:

| Job | Command |
|---|---|
| Main job: netlist the schematics, draw the core and run the sign-off | `make signoff` |
| Tests | `make test` |

`.ci/run` installs what it needs, netlists and draws the core, runs the tests, then runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`. On this eight-core machine `.ci/run` took 17 min 48 s of wall time on a clean clone with an empty HOME, most of it in the 50 cmrr runs on the extracted core. One cmrr sample (the trim search, then one deck for each reading: the 200 kHz tone at mid-range, the moves from mid-range to each end at the trimmed code and at code 0, the differential reference and the two moves from end to end) takes about 94 s on one core at tt, against about 51 s for the bench before the level moves and the 200 kHz tone were added (`signoff sim signoff/cedrel.toml cmrr --corner tt --samples 2 -j 1`, extracted core, 187 s and 103 s for two samples, on this circuit and on the one before).

Other targets:

| Target | What it does |
|---|---|
| `make trim` | production trim on the extracted core over 200 fixed-seed mismatch samples at tt and 50 each at ss_cold and ff_hot, outside CI; writes `doc/trim/record.csv` and `doc/trim/summary.rst` (about 80 min on seven cores with `TRIM_JOBS=7`) |
| `make crossings` | each block's shortest bench at the crossings of the ranges, outside CI; writes `doc/crossings.rst` |
| `make band` | CMRR from 1 kHz to 1 MHz at the code trimmed at 20 kHz by AC analysis, ten fixed-seed mismatch samples each at tt and ff_hot on the extracted core, outside CI; writes `doc/band.rst` and `doc/plots/cmrr_band.png` |
| `make plots` | the datasheet's curves from `signoff sim` runs of the buffer, trim and noise benches at tt and from the trim record; installs matplotlib and the klayout module with pip first |
| `make pinout` | the drawn core's pin positions, `doc/pinout.rst` |

The sign-off tool `signoff` is required, with ngspice, xschem, Magic, Netgen, KLayout and the sky130A kit under `$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells (pair, averager, trim, second stage, bias); the trim and bias schematics are written by `gen_trim.py` and `gen_bias.py` |
| `spice/` | hand-written levels above the leaf cells: `cedrel_core.spice` and `cedrel.spice` |
| `layout/` | the Magic Tcl script that draws `cedrel_core` with the kit's device generators |
| `crossings/` | the crossing corners, a configuration outside `signoff/` so that CI does not run it |
| `sweeps/` | the band sweep's configuration, outside `signoff/` so that CI does not run it |
| `benches/` | ngspice decks, one per sign-off bench |
| `model/` | the Python model of cancellation, trim, mismatch and noise, and the reader of the drawn core's unit banks |
| `tools/` | production trim search and record, tone, loop-gain and distortion read-outs, the command benches (cmrr, trim, model, band) and the plot, pinout, band and crossing writers |
| `tests/` | pytest cases, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations (the macro, and the drawn core alone), the locked rows and the pending list |
| `doc/` | datasheet, pinout, design review tables, production trim record, crossing record and notes on design failures |
