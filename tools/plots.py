"""Datasheet plots from the sign-off's tt runs on the schematic.

Reads build/signoff/cedrel/spec/{trim,buffer}/tt after `signoff run signoff/cedrel.toml`.
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from tools import ngspice
from tools.trim_sweep import CODES, label

RUNS = Path("build/signoff/cedrel/spec")
OUT = Path("doc/plots")
SOURCE = "signoff run signoff/cedrel.toml, tt, schematic"


def trim_plot():
    log = (RUNS / "trim" / "tt" / "trim.log").read_text()
    names = [f"cp_{label(s, m)}" for s, m in CODES] + ["ctwo"]
    values = ngspice.figures(log, names)
    codes, shares = [], []
    for sign, magnitude in CODES:
        code = -magnitude if sign else magnitude
        codes.append(code)
        shares.append(100 * (values[f"cp_{label(sign, magnitude)}"] - values["cp_p0"]) / values["ctwo"])
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot(codes, shares, ".", markersize=3)
    axis.set_xlabel("signed code t")
    axis.set_ylabel("added capacitance, % of 2C")
    axis.set_title("Trim array at 20 kHz", fontsize=10)
    axis.grid(True, linewidth=0.3)
    figure.text(0.01, 0.01, SOURCE, fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(OUT / "trim_tt.png")


def buffer_plot():
    data = np.loadtxt(RUNS / "buffer" / "tt" / "buffer_curves.txt")
    frequency, loop_db, loop_deg, closed_db = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    keep = frequency >= 10
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=100, sharex=True)
    gain.semilogx(frequency[keep], loop_db[keep], label="loop gain")
    gain.semilogx(frequency[keep], closed_db[keep], label="closed loop")
    gain.set_ylabel("dB")
    gain.legend(fontsize=7)
    gain.grid(True, which="both", linewidth=0.3)
    gain.set_title("Unity-gain buffer into 2 pF", fontsize=10)
    phase.semilogx(frequency[keep], loop_deg[keep])
    phase.set_ylabel("loop phase, deg")
    phase.set_xlabel("frequency, Hz")
    phase.grid(True, which="both", linewidth=0.3)
    figure.text(0.01, 0.01, SOURCE, fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(OUT / "buffer_tt.png")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    trim_plot()
    buffer_plot()


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, ngspice.SimulationError) as error:
        print(f"plots: {error}; run 'make signoff' first", file=sys.stderr)
        sys.exit(1)
