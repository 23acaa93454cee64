"""Trim array against all 127 signed codes: effective vf-to-gp capacitance at 20 kHz.

The core's vf is driven from an ideal source at its rest near half the supply, and both gates are
held, so the AC current into the gp holder gives the capacitance that vf sees into gp: 2C and the
trim array. Driving inp instead gives C, and 2C is twice that, since both are built from the
same unit. A bias cell supplies vb and vbr, so the X pseudo-resistors sit at the corner's own bias.
"""

import math
import os
import sys
from pathlib import Path

from tools import ngspice
from tools.trim_search import FULL_SCALE, PINS, levels

FREQUENCY = 20e3
CODES = [(sign, magnitude) for sign in (0, 1) for magnitude in range(FULL_SCALE + 1)]


def label(sign, magnitude):
    return f"{'m' if sign else 'p'}{magnitude}"


def deck(header, netlist, vdd):
    lines = [
        "cedrel trim array against code",
        header,
        f".include {netlist}",
        "vdd vdd 0 {vdd}",
        "ib vdd ibias 1u",
        "vsettle settle 0 0",
        "xbias ibias settle vb vbn vbp vbr vbrn settle_b vdd 0 cedrel_bias",
        "vvf vf_s 0 dc {vdd / 2} ac 0",
        "rvf vf_s vf 100",
        "vinp inp 0 dc 0.9 ac 1",
        "vinn inn 0 0.9",
        "vgp gp 0 0.9",
        "vgn gn 0 0.9",
        "vrfb rfb 0 0.9",
    ]
    for pin in PINS:
        lines.append(f"v{pin} {pin} 0 0")
    lines += [
        "xcore inp inn vf vf gp gn out1 rfb vb vbn vbp vbr vbrn settle settle_b " + " ".join(PINS)
        + " vdd 0 cedrel_core",
        ".control",
        "set num_threads=1",
        f"let w = 2 * pi * {FREQUENCY:g}",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        "let ctwo = 2 * imag(i(vgp)) / w",
        "echo \"ctwo = $&ctwo\"",
        "alter @vinp[acmag] = 0",
        "alter @vvf[acmag] = 1",
    ]
    for sign, magnitude in CODES:
        for pin, level in zip(PINS, levels(sign, magnitude)):
            lines.append(f"alter v{pin} dc = {level * vdd:g}")
        lines += [
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            "let cp = imag(i(vgp)) / w",
            f"echo \"cp_{label(sign, magnitude)} = $&cp\"",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def signed(values, prefix):
    """Map the printed figures onto signed codes; -0 and +0 stay apart as keys '-0' and '+0'."""
    table = {}
    for sign, magnitude in CODES:
        key = f"{prefix}_{label(sign, magnitude)}"
        table[("-" if sign else "+") + str(magnitude)] = values[key]
    return table


def analyse(capacitance, two_c):
    """Range for each sign as a share of 2C, monotonicity and step, from C_eff per code.

    capacitance maps '+m' and '-m' (m = 0..63) to the effective capacitance vf-gp.
    A positive code must add capacitance, so a reversed array gives a negative range.
    """
    if two_c <= 0:
        raise ValueError(f"2C reads {two_c:g} F")
    order = [f"-{m}" for m in range(FULL_SCALE, 0, -1)] + ["-0", "+0"] + [f"+{m}" for m in range(1, FULL_SCALE + 1)]
    missing = [key for key in order if key not in capacitance]
    if missing:
        raise ValueError(f"no capacitance for codes {', '.join(missing[:5])}")
    values = [capacitance[key] for key in order]
    step = (capacitance[f"+{FULL_SCALE}"] - capacitance[f"-{FULL_SCALE}"]) / (2 * FULL_SCALE)
    positive = capacitance[f"+{FULL_SCALE}"] - capacitance["+0"]
    negative = capacitance["-0"] - capacitance[f"-{FULL_SCALE}"]
    range_pct = 100 * min(positive, negative) / two_c
    steps = [b - a for a, b in zip(values, values[1:])]
    zero_step = steps.pop(FULL_SCALE)          # between -0 and +0
    monotonic = step > 0 and all(delta > 0 for delta in steps) and abs(zero_step) < 0.5 * step
    return {"range_pct": range_pct, "monotonic": 1 if monotonic else 0,
            "lsb_pct": 100 * step / two_c, "positive_pct": 100 * positive / two_c,
            "negative_pct": 100 * negative / two_c}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = ngspice.corner_header(os.environ["SIGNOFF_HEADER"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    log = ngspice.run(deck(header, os.environ["SIGNOFF_NETLIST"], vdd), folder, "trim")
    names = [f"cp_{label(sign, magnitude)}" for sign, magnitude in CODES] + ["ctwo"]
    values = ngspice.figures(log, names)
    two_c = values["ctwo"]
    result = analyse(signed(values, "cp"), two_c)
    print(f"step {result['lsb_pct']:.4f} % of 2C, positive {result['positive_pct']:.3f} %, "
          f"negative {result['negative_pct']:.3f} %, 2C {two_c * 1e12:.4f} pF", file=sys.stderr)
    print(f"range_pct = {result['range_pct']:.4f}")
    print(f"monotonic = {result['monotonic']}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, KeyError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
