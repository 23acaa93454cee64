# Cedrel

Cedrel is a hard macro on SKY130 for the I/Q baseband of a sub-GHz receiver. It is an AC-coupled difference amplifier that takes a passive mixer's two outputs and rejects their wandering common mode at the pair's gates by negative averaging on quasi-floating gates. A signed capacitor trim, set once at 27 C, removes the ratio mismatch that limits the rejection. The circuit uses 1.8 V devices and runs from 1.62 to 1.98 V over -40 to 125 C.

Each input reaches its pair gate through C = 2 pF. An averaging stage forms vf = -(v_inp + v_inn)/4 and drives it onto both gates through 2C, so the common mode cancels at the gates and the tail current stays constant. A resistor from the inverting gate back to the output (the servo) holds the output at vb plus the offset.

```
 inp ──C──┬───────────────── gp ─┐                 ┌──────────────┐
          │        ┌──2C─────────┤  QFG pair  out1 │ Miller CS    │── out
 inn ──C──┼────────┤             │  (NMOS, PMOS ───┤ stage, Rz+Cc │
          │        │   ┌──2C── gn ─┘  mirror)      └──────┬───────┘
          │        │   │        └──── servo pfet ─────────┘
          └─ averager ─┴─ vf = -(inp+inn)/4 ── trim array (gp side), mid-scale replica (gn side)
 ibias (1 uA) ── bias: vbn, vbp, vb, vbr, settle_b
```

## Results

All figures come from `signoff run signoff/cedrel.toml` on the schematic (no layout is drawn yet), at the worst of the corners that each row names: tt, ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 125 C). CMRR uses ten fixed-seed mismatch samples at every corner.

| Row | Limit | Worst | Where |
|---|---|---|---|
| CMRR at 20 kHz after trim | at least 66 dB | 77.7 dB | ss_hot, sample 2 |
| CMRR before trim (reported) | none | 68.0 dB | least of 50 samples |
| CMRR after trim, stretch | at least 76 dB at tt | 78.9 dB | tt, sample 2 |
| Rejection in a transient, typical | at least 66 dB | 85.5 dB | tt |
| Rejection in a transient | at least 66 dB | 76.0 dB | ff_hot |
| DC gain from the gates | at least 60 dB | 66.8 dB | ff_hot |
| Buffer GBW into 2 pF | at least 8 MHz | 11.4 MHz | ss_hot |
| Buffer phase margin | at least 55 deg | 58.9 deg | ff_hot |
| Buffer lower corner at 125 C | at most 2 kHz | 9.4 Hz | ff_hot |
| Input noise at 100 kHz, 125 C | at most 80 nV/rtHz | 73.9 nV/rtHz | ff_hot |
| Input noise, stretch | at most 50 nV/rtHz | 73.9 nV/rtHz | ff_hot, missed |
| Supply current | at most 330 uA at tt | 206 uA | tt |
| Averager phase margin | at least 45 deg | 90.8 deg | tt |
| Servo phase margin | at least 45 deg | 53.3 deg | tt |
| Start-up | at most 500 us | 47.0 us | ff_hot |
| Trim range | at least 1.575 % | 1.78 % | ff_hot |
| Trim monotonic | yes | yes | all corners |
| Trim coverage, model agreement | | not measured | model not built |
| Start-up with mismatch (own row) | at most 500 us | 800 us | tt, 3 of 5 samples missed |
| Start-up in the buffer with mismatch (own row) | at most 500 us | 800 us | tt, 4 of 5 samples missed |
| Buffer output mean at 0.8 Vpp (own row) | within 20 mV | -336 mV | ff_hot, missed |

Every figure not met, and every part not built yet, is listed in `signoff/pending`.

## Commands

On a fresh machine, from the checkout:

| Job | Command |
|---|---|
| Main job: netlist the schematics and run the sign-off | `make signoff` |
| Tests | `make test` |

On this eight-core machine `.ci/run` took 3 min 51 s of wall time on a clean clone (about 27 CPU-minutes), most of it in the 50 cmrr runs.

`make trim` runs the production trim on ten mismatch samples at tt and prints CMRR before and after trim for each. `.ci/run` installs what it needs, runs the tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

The sign-off tool `signoff` is required, with ngspice, xschem and the sky130A kit under `$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells (pair, averager, trim, second stage, bias); the trim and bias schematics are written by `gen_trim.py` and `gen_bias.py` |
| `spice/` | hand-written levels above the leaf cells: `cedrel_core.spice` and `cedrel.spice` |
| `benches/` | ngspice decks, one per sign-off bench |
| `tools/` | production trim search, tone read-out and the command benches (cmrr, trim) |
| `tests/` | pytest cases, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, the locked rows and the pending list |
| `doc/` | datasheet, design review table and notes on design failures |
