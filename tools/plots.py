"""Datasheet plots from the last sign-off runs at tt, on the extracted core.

Reads the trim and buffer runs at tt and the noise run at tt and 125 C in build/signoff/cedrel/spec, and the core's drawing in
build/signoff/cedrel_core after `make signoff`.
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from tools import ngspice
from tools.loop import loop_gain, phase_deg, read_complex
from tools.trim_sweep import CODES, label

RUNS = Path("build/signoff/cedrel/spec")
CORE_GDS = Path("build/signoff/cedrel_core/cells/cedrel_core/layout.gds")
LAYER_PROPERTIES = Path("/opt/pdk/sky130A/libs.tech/klayout/tech/sky130A.lyp")
OUT = Path("doc/plots")
SOURCE = "signoff run signoff/cedrel.toml, tt, extracted core"


def finish(figure, name, source=SOURCE):
    figure.text(0.01, 0.01, source, fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(OUT / name)
    plt.close(figure)


def trim_plot():
    log = (RUNS / "trim" / "tt" / "trim.log").read_text()
    names = [f"cp_{label(s, m)}" for s, m in CODES] + ["ctwo"]
    values = ngspice.figures(log, names)
    codes = [-m if s else m for s, m in CODES]
    shares = [100 * (values[f"cp_{label(s, m)}"] - values["cp_p0"]) / values["ctwo"] for s, m in CODES]
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot(codes, shares, ".", markersize=3)
    axis.set_xlabel("signed code t")
    axis.set_ylabel("added capacitance, % of 2C")
    axis.set_title("Trim array at 20 kHz", fontsize=10)
    axis.grid(True, linewidth=0.3)
    finish(figure, "trim_tt.png")


def buffer_plot():
    folder = RUNS / "buffer" / "tt"
    frequency, (vx, vy, iy) = read_complex(folder / "loop.txt", 3)
    loop = loop_gain(vx, vy, iy)
    closed_frequency, (closed,) = read_complex(folder / "closed.txt", 1)
    keep = frequency >= 1
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=100, sharex=True)
    gain.semilogx(frequency[keep], 20 * np.log10(np.abs(loop[keep])), label="loop gain")
    shown = closed_frequency >= 1
    gain.semilogx(closed_frequency[shown], 20 * np.log10(np.abs(closed[shown])), label="closed loop")
    gain.set_ylabel("dB")
    gain.legend(fontsize=7)
    gain.grid(True, which="both", linewidth=0.3)
    gain.set_title("Unity-gain buffer into 2 pF, loop gain by double injection", fontsize=10)
    phase.semilogx(frequency[keep], phase_deg(loop)[keep])
    phase.set_ylabel("loop phase, deg")
    phase.set_xlabel("frequency, Hz")
    phase.grid(True, which="both", linewidth=0.3)
    finish(figure, "buffer_tt.png")


def open_loop_plot():
    # the noise bench runs at 125 C only, where its row is set
    frequency, (response,) = read_complex(RUNS / "noise" / "tt_temp_125" / "openloop.txt", 1)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.semilogx(frequency, 20 * np.log10(np.abs(response)))
    axis.set_xlabel("frequency, Hz")
    axis.set_ylabel("out / inp, dB")
    axis.set_title("Open-loop response: band-pass, the servo sets the lower edge", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    finish(figure, "openloop_tt.png", SOURCE.replace(", tt,", ", tt at 125 C, noise bench,"))


def layout_plot():
    import klayout.lay
    view = klayout.lay.LayoutView()
    view.load_layout(str(CORE_GDS))
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(OUT / "layout_core.png"), 800, 640)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    trim_plot()
    buffer_plot()
    open_loop_plot()
    layout_plot()


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, ngspice.SimulationError) as error:
        print(f"plots: {error}; run 'make signoff' first", file=sys.stderr)
        sys.exit(1)
