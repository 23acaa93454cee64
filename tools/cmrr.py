"""CMRR after the production trim, for one corner and one mismatch sample.

Trims at 27 C and 1.8 V on the corner's process, then measures at the corner's temperature
and supply with the 0.8 Vpp common-mode tone at both ends of the input range, reached by moving
the level after settle, at 200 kHz, and after a move from one end of the range to the other.
"""

import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from tools import ngspice, tone
from tools.trim_search import PINS, TrimError, bits, search

FREQUENCY = 20e3
CM_AMPLITUDE = 0.4        # 0.8 Vpp
TRIM_AMPLITUDE = 0.04     # search tone, small enough that the probe codes keep out linear
DM_AMPLITUDE = 5e-6        # keeps out under 20 mVpp at the open-loop gain's 20 kHz peak
EDGE = 0.05               # inputs stay 50 mV inside the rails
START = 200e-6
PERIODS = 4
SOURCE_OHMS = 1e3


def macro_lines(code):
    """The one macro of a deck on its pins: inputs from inp_s and inn_s, settle from settle_s and the
    trim code, each through SOURCE_OHMS, and the 2 pF load. The deck supplies vdd, ibias and those
    source nodes."""
    lines = [f"rp inp_s inp {SOURCE_OHMS:g}", f"rn inn_s inn {SOURCE_OHMS:g}",
             f"rset settle_s settle {SOURCE_OHMS:g}"]
    for pin, level_bit in zip(PINS, bits(code)):
        lines += [f"v{pin} {pin}_s 0 {{{level_bit} * vdd}}", f"r{pin} {pin}_s {pin} {SOURCE_OHMS:g}"]
    return lines + ["xdut vdd 0 inp inn out ibias settle " + " ".join(PINS) + " cedrel", "cl out 0 2p"]


def deck(header, netlist, root, code, mode, level, amplitude=CM_AMPLITUDE):
    """One transient: a common-mode ('cm') or differential ('dm') tone around `level`.

    It starts from the operating point with settle low, which is where the part sits once the
    servo and the pseudo-resistors have settled.
    """
    cm_amplitude = amplitude if mode == "cm" else 0.0
    dm_amplitude = DM_AMPLITUDE if mode == "dm" else 0.0
    stop = START + PERIODS / FREQUENCY
    lines = [
        f"cedrel {mode} tone at code {code}",
        header,
        f".include {netlist}",
        f".include {root}/spice/cedrel.spice",
        "vdd vdd 0 {vdd}",
        "ib vdd ibias 1u",
        f"vcm cm 0 dc {level} sin({level} {cm_amplitude} {FREQUENCY:g} 0 0 0)",
        f"vdm dm 0 dc 0 sin(0 {dm_amplitude} {FREQUENCY:g} 0 0 0)",
        "ep inp_s 0 vol='v(cm) + 0.5 * v(dm)'",
        "en inn_s 0 vol='v(cm) - 0.5 * v(dm)'",
        "vset settle_s 0 0",
    ]
    lines += macro_lines(code)
    lines += [
        ".control",
        "set num_threads=1",
        f"tran 0.1u {stop:g} 0 0.2u",
        "wrdata tone.txt v(out) v(cm) v(dm)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


class Bench:
    def __init__(self, folder, header, netlist, root, amplitude=CM_AMPLITUDE):
        self.folder = Path(folder)
        self.amplitude = amplitude
        self.header = header
        self.netlist = netlist
        self.root = root
        self.count = 0

    def gain(self, code, mode, level):
        """Output phasor over input phasor at 20 kHz."""
        self.count += 1
        name = f"run{self.count:02d}_{mode}"
        ngspice.run(deck(self.header, self.netlist, self.root, code, mode, level, self.amplitude),
                    self.folder, name)
        time, (out, cm, dm) = tone.read_wrdata(self.folder / "tone.txt", 3)
        (self.folder / "tone.txt").rename(self.folder / f"{name}.txt")
        source = cm if mode == "cm" else dm
        output = tone.phasor(time, out, FREQUENCY, START, PERIODS)
        if mode == "dm":
            tone.check_linear(output, f"out in {name}")
        return output / tone.phasor(time, source, FREQUENCY, START, PERIODS)


def cmrr_db(differential, common):
    return 20 * math.log10(abs(differential) / abs(common))


# CORNER RUNS
# The part settles with settle high and both inputs at one level, and the level then moves
# after release, as a mixer's mean level wanders. Solving afresh at each level would read
# the same at every level, because the inputs are AC-coupled.
RELEASE = 20e-6
BAND_FREQUENCY = 200e3
BAND_START, BAND_WINDOW = 40e-6, (100e-6, 10)          # 200 kHz tone, read over 10 periods
MOVE_DOWN = (150e-6, 160e-6)
LOW_WINDOW = (260e-6, PERIODS)
MOVE_UP = (460e-6, 470e-6)
HIGH_WINDOW = (560e-6, PERIODS)
TONE_START = 160e-6
SWEEP_STOP = 760e-6
END_MOVE = (30e-6, 40e-6)
END_TONE_START = 40e-6
END_WINDOW = (140e-6, PERIODS)
END_STOP = 340e-6
RAIL_MARGIN = 0.2           # out nearer a rail than this is clipped, and its tones mean nothing


def corner_deck(header, netlist, root, title, level_pwl, tones, code, mode, stop):
    """One transient of one macro with its own bias source. tones are (node, frequency, start, stop)
    gated sines of 0.8 Vpp common mode (mode 'cm') or of DM_AMPLITUDE between the inputs ('dm').

    Every deck of a sample holds the same single macro, so each draws the same mismatch; a second
    copy in one deck would be another part."""
    amplitude = CM_AMPLITUDE if mode == "cm" else DM_AMPLITUDE
    lines = [title, header, f".include {netlist}", f".include {root}/spice/cedrel.spice",
             "vdd vdd 0 {vdd}", "ib vdd ibias 1u",
             f"vsettle settle_s 0 pwl(0 {{vdd}} {RELEASE:g} {{vdd}} {RELEASE + 10e-9:g} 0)",
             f"vlevel level 0 pwl({level_pwl})"]
    for node, frequency, begin, end in tones:
        gate = f"pwl(0 0 {begin:g} 0 {begin + 1e-9:g} 1)" if end is None else \
            f"pwl(0 0 {begin:g} 0 {begin + 1e-9:g} 1 {end:g} 1 {end + 1e-9:g} 0)"
        lines += [f"v{node}_gate {node}_gate 0 {gate}",
                  f"v{node}_sine {node}_sine 0 sin(0 1 {frequency:g} {begin:g} 0 0)"]
    tone_sum = " + ".join(f"v({node}_gate) * v({node}_sine)" for node, *_ in tones)
    lines.append(f"esource source 0 vol='{amplitude} * ({tone_sum})'")
    half = 1.0 if mode == "cm" else 0.5
    lines += [f"ep inp_s 0 vol='v(level) + {half} * v(source)'",
              f"en inn_s 0 vol='v(level) {'+' if mode == 'cm' else '-'} {half} * v(source)'"]
    lines += macro_lines(code)
    lines += [".control", "set num_threads=1", "save out source",
              f"tran 0.1u {stop:g} 0 0.2u", "wrdata corner.txt out source", ".endc", ".end"]
    return "\n".join(lines) + "\n"


class Reading:
    """Tone phasors out of one corner transient, with out's level checked in each window."""

    def __init__(self, path, vdd, what):
        self.time, (self.out, self.source) = tone.read_wrdata(path, 2)
        self.vdd = vdd
        self.what = what
        self.level = None

    def gain(self, frequency, window, differential=False):
        start, periods = window
        stop = start + periods / frequency
        inside = (self.time >= start) & (self.time <= stop)
        self.level = float(np.mean(self.out[inside]))
        if not RAIL_MARGIN < self.level < self.vdd - RAIL_MARGIN:
            raise ValueError(f"{self.what}: out sits at {self.level:.3f} V, within {RAIL_MARGIN} V of a rail")
        output = tone.phasor_on_ramp(self.time, self.out, frequency, start, periods)
        if differential:
            tone.check_linear(output, f"out in {self.what}")
        return output / tone.phasor_on_ramp(self.time, self.source, frequency, start, periods)


def run_copy(folder, name, deck, vdd):
    ngspice.run(deck, folder, name)
    path = Path(folder) / f"{name}.txt"
    (Path(folder) / "corner.txt").rename(path)
    return Reading(path, vdd, name)


def measure_moves(folder, header, netlist, root, vdd, code):
    """Settle at mid-range, read 200 kHz there, move to the low end and read, move to the high end
    and read. Returns CMRR at the trimmed code and at code 0 for each reading, and out's level."""
    low, mid, high = EDGE + CM_AMPLITUDE, vdd / 2, vdd - EDGE - CM_AMPLITUDE
    level = (f"0 {mid} {MOVE_DOWN[0]:g} {mid} {MOVE_DOWN[1]:g} {low} "
             f"{MOVE_UP[0]:g} {low} {MOVE_UP[1]:g} {high}")
    tones = [("band", BAND_FREQUENCY, BAND_START, MOVE_DOWN[0]), ("base", FREQUENCY, TONE_START, None)]
    readings = {}
    for name, run_code, mode in (("trimmed", code, "cm"), ("zero", 0, "cm"), ("dm", code, "dm")):
        deck = corner_deck(header, netlist, root, f"cedrel level moves, {mode} tone at code {run_code}",
                           level, tones, run_code, mode, SWEEP_STOP)
        readings[name] = run_copy(folder, f"moves_{name}", deck, vdd)
    result = {}
    for name, frequency, window in (("band", BAND_FREQUENCY, BAND_WINDOW), ("low", FREQUENCY, LOW_WINDOW),
                                    ("high", FREQUENCY, HIGH_WINDOW)):
        differential = readings["dm"].gain(frequency, window, differential=True)
        result[name] = {"trimmed": cmrr_db(differential, readings["trimmed"].gain(frequency, window)),
                        "out": readings["trimmed"].level,
                        "zero": cmrr_db(differential, readings["zero"].gain(frequency, window))}
    return result


def measure_end_to_end(folder, header, netlist, root, vdd, code):
    """Settle at one end of the input range and move to the other, both ways, at the trimmed code."""
    low, high = EDGE + CM_AMPLITUDE, vdd - EDGE - CM_AMPLITUDE
    result = {}
    for name, start, end in (("up", low, high), ("down", high, low)):
        level = f"0 {start} {END_MOVE[0]:g} {start} {END_MOVE[1]:g} {end}"
        tones = [("base", FREQUENCY, END_TONE_START, None)]
        readings = {mode: run_copy(folder, f"move_{name}_{mode}",
                                   corner_deck(header, netlist, root, f"cedrel level move {name}, {mode} tone "
                                               f"at code {code}", level, tones, code, mode, END_STOP), vdd)
                    for mode in ("cm", "dm")}
        common = readings["cm"].gain(FREQUENCY, END_WINDOW)
        result[name] = {"trimmed": cmrr_db(readings["dm"].gain(FREQUENCY, END_WINDOW, differential=True), common),
                        "out": readings["cm"].level}
    return result


def write_record(folder, **fields):
    """The sample's line of the production trim record, read by tools.trim_record."""
    (Path(folder) / "record.json").write_text(json.dumps(fields, indent=1) + "\n")


def production_trim(folder, netlist, root):
    """The production trim at 27 C and 1.8 V on the corner's process and the sample's mismatch."""
    trim_header = ngspice.corner_header(os.environ["SIGNOFF_HEADER"], temp=27, vdd=1.8)
    trim = Bench(folder / "trim", trim_header, netlist, root, amplitude=TRIM_AMPLITUDE)
    reference = trim.gain(0, "dm", 0.9)
    result = search(lambda code: trim.gain(code, "cm", 0.9), reference)
    print(f"trim code {result.code} after {len(result.readings)} readings", file=sys.stderr)
    if result.beyond_range:
        print(f"the null at code {result.null:+.1f} lies beyond the trim range; the code is held at "
              f"{result.code:+d}", file=sys.stderr)
    return result


def main(folder):
    root = Path.cwd()
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    result = production_trim(folder, netlist, root)

    # MEASURE AT THE CORNER
    corner_header = ngspice.corner_header(os.environ["SIGNOFF_HEADER"])
    moves = measure_moves(folder / "corner", corner_header, netlist, root, vdd, result.code)
    ends = measure_end_to_end(folder / "corner", corner_header, netlist, root, vdd, result.code)
    print(f"200 kHz at mid-range: trimmed {moves['band']['trimmed']:.2f} dB, code 0 "
          f"{moves['band']['zero']:.2f} dB, out at {moves['band']['out']:.3f} V", file=sys.stderr)
    for name in ("low", "high"):
        print(f"moved from mid-range to the {name} end: trimmed {moves[name]['trimmed']:.2f} dB, "
              f"code 0 {moves[name]['zero']:.2f} dB, out at {moves[name]['out']:.3f} V", file=sys.stderr)
    for name in ("up", "down"):
        print(f"moved {name} from end to end: trimmed {ends[name]['trimmed']:.2f} dB, "
              f"out at {ends[name]['out']:.3f} V", file=sys.stderr)

    trimmed = min(moves["low"]["trimmed"], moves["high"]["trimmed"])
    untrimmed = min(moves["low"]["zero"], moves["high"]["zero"])
    level_move = min(ends["up"]["trimmed"], ends["down"]["trimmed"])
    write_record(folder, status="beyond_range" if result.beyond_range else "ok", code=result.code,
                 null=round(result.null, 2), untrimmed_db=round(untrimmed, 3), trimmed_db=round(trimmed, 3),
                 band_db=round(moves["band"]["trimmed"], 3), level_move_db=round(level_move, 3))
    print(f"trimmed_db = {trimmed:.3f}")
    print(f"untrimmed_db = {untrimmed:.3f}")
    print(f"band_db = {moves['band']['trimmed']:.3f}")
    print(f"level_move_db = {level_move:.3f}")


if __name__ == "__main__":
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        main(folder)
    except (ngspice.SimulationError, ValueError, TrimError, KeyError) as error:
        write_record(folder, status="failed", reason=str(error))
        print(f"cmrr: {error}", file=sys.stderr)
        sys.exit(1)
