"""CMRR against frequency at the code trimmed at 20 kHz, by AC analysis about the settled operating
point, for one corner and one mismatch sample. A command bench of sweeps/cedrel.toml."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from tools import ngspice
from tools.cmrr import macro_lines, production_trim
from tools.trim_search import TrimError

REPORTED = (2e3, 20e3, 200e3)


def ac_deck(header, netlist, root, code, level):
    """One macro, so that both gains come from the same mismatch draw: a common-mode AC run, then a
    differential one with the sources altered, and their ratio."""
    lines = [f"cedrel common-mode and differential gain at code {code}", header, f".include {netlist}",
             f".include {root}/spice/cedrel.spice", "vdd vdd 0 {vdd}", "vsettle settle_s 0 0",
             "ib vdd ibias 1u", f"vp inp_s 0 dc {level} ac 1", f"vn inn_s 0 dc {level} ac 1"]
    lines += macro_lines(code)
    lines += [".control", "set num_threads=1", "ac dec 20 1k 1meg", "let cm = v(out)",
              "alter @vp[acmag] = 0.5", "alter @vn[acmag] = 0.5", "alter @vn[acphase] = 180",
              "ac dec 20 1k 1meg", "let ratio = mag(v(out)) / mag(ac1.cm)",
              "wrdata band.txt ratio", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_band(path):
    """Frequencies and CMRR in dB from the deck's wrdata file."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path} is garbled: {error}") from None
    if data.shape[1] != 2 or len(data) < 10:
        raise ValueError(f"{path} holds {data.shape} values, not a sweep")
    frequency, ratio = data[:, 0], data[:, 1]
    if np.any(ratio <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path} holds a gain ratio that is not positive or frequencies out of order")
    return frequency, 20 * np.log10(ratio)


def at(frequency, cmrr, point):
    if not frequency[0] <= point <= frequency[-1]:
        raise ValueError(f"{point:g} Hz lies outside the sweep")
    return float(np.interp(math.log10(point), np.log10(frequency), cmrr))


def main(folder):
    root = Path.cwd()
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    result = production_trim(folder, netlist, root)
    header = ngspice.corner_header(os.environ["SIGNOFF_HEADER"])
    ngspice.run(ac_deck(header, netlist, root, result.code, vdd / 2), folder, "band")
    frequency, cmrr = read_band(folder / "band.txt")
    with open(folder / "band.csv", "w") as out:
        out.write(f"# code {result.code}\nfrequency_hz,cmrr_db\n")
        for point, value in zip(frequency, cmrr):
            out.write(f"{point:.6g},{value:.3f}\n")
    for point in REPORTED:
        print(f"cmrr_{point / 1e3:g}k_db = {at(frequency, cmrr, point):.3f}")


if __name__ == "__main__":
    try:
        main(Path(os.environ["SIGNOFF_DIR"]))
    except (ngspice.SimulationError, ValueError, TrimError, KeyError) as error:
        print(f"band: {error}", file=sys.stderr)
        sys.exit(1)
