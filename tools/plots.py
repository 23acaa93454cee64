"""Datasheet plots from single-bench sign-off runs on the extracted core, and the trim record's histogram."""

import math
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.ticker
import matplotlib.pyplot as plt
import numpy as np

from tools import ngspice, tone
from tools.loop import loop_gain, phase_deg, read_complex
from tools.trim_record import by_corner, legend_label, read_record
from tools.trim_sweep import CODES, label

BUILD = Path("build/signoff")
CONFIG = "signoff/cedrel.toml"
LAYER_PROPERTIES = Path("/opt/pdk/sky130A/libs.tech/klayout/tech/sky130A.lyp")
OUT = Path("doc/plots")
RECORD = Path("doc/trim/record.csv")
EXTRACTED = "* cedrel_core, extracted by Magic"
NOISE_LIMIT_NV = 80
CMRR_LIMIT_DB = 66


class MissingRun(ValueError):
    pass


def run_file(bench, corner, name, folder=None, build=None):
    """Path of `name` in the run folder of `signoff sim CONFIG bench --corner corner`.

    The folder is the corner's own unless `folder` names another (tt_temp_125 for a row held
    at 125 C). The run must have simulated the core as extracted from its layout.
    """
    command = f"signoff sim {CONFIG} {bench} --corner {corner}"
    run = Path(build or BUILD) / f"cedrel.sim.{bench}" / "spec" / bench / (folder or corner)
    if not run.is_dir():
        raise MissingRun(f"no {bench} run at {folder or corner}: {run} is missing; run '{command}'")
    cells = run / "cells.spice"
    if not cells.exists() or EXTRACTED not in cells.read_text():
        raise MissingRun(f"the {bench} run in {run} did not simulate the extracted core; run 'make layout' "
                         f"and '{command}'")
    path = run / name
    if not path.exists():
        raise MissingRun(f"the {bench} run in {run} left no {name}; run '{command}' again")
    return path


def footer(bench, corner, note=""):
    return f"signoff sim {CONFIG} {bench} --corner {corner}{note}, extracted core"


def finish(figure, name, source):
    figure.text(0.01, 0.01, source, fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(OUT / name)
    plt.close(figure)


def read_density(path):
    """Frequency and input-referred noise density in V/rtHz from a wrdata file of one real vector."""
    data = tone.read_rows(path, 2)
    if len(data) < 4:
        raise ValueError(f"{path} holds {len(data)} points, too few for a spectrum")
    frequency, density = data[:, 0], data[:, 1]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequency is not positive and increasing")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise ValueError(f"{path}: the density is not positive everywhere")
    return frequency, density


def density_at(frequency, density, at):
    """Density at `at`, interpolated on log scales."""
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:g} Hz lies outside the spectrum's {frequency[0]:g} to {frequency[-1]:g} Hz")
    return math.exp(float(np.interp(math.log(at), np.log(frequency), np.log(density))))


def trim_plot():
    path = run_file("trim", "tt", "trim.log")
    names = [f"cp_{label(s, m)}" for s, m in CODES] + ["ctwo"]
    values = ngspice.figures(path.read_text(), names)
    codes = [-m if s else m for s, m in CODES]
    shares = [100 * (values[f"cp_{label(s, m)}"] - values["cp_p0"]) / values["ctwo"] for s, m in CODES]
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot(codes, shares, ".", markersize=3)
    axis.set_xlabel("signed code t")
    axis.set_ylabel("added capacitance, % of 2C")
    axis.set_title("Trim array at 20 kHz", fontsize=10)
    axis.grid(True, linewidth=0.3)
    finish(figure, "trim_tt.png", footer("trim", "tt"))


def buffer_plot():
    frequency, (vx, vy, iy) = read_complex(run_file("buffer", "tt", "loop.txt"), 3)
    loop = loop_gain(vx, vy, iy)
    closed_frequency, (closed,) = read_complex(run_file("buffer", "tt", "closed.txt"), 1)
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
    finish(figure, "buffer_tt.png", footer("buffer", "tt"))


def open_loop_plot():
    # the noise bench runs at 125 C only, where its row is set
    path = run_file("noise", "tt", "openloop.txt", "tt_temp_125")
    frequency, (response,) = read_complex(path, 1)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.semilogx(frequency, 20 * np.log10(np.abs(response)))
    axis.set_xlabel("frequency, Hz")
    axis.set_ylabel("out / inp, dB")
    axis.set_title("Open-loop response: band-pass, the servo sets the lower edge", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    finish(figure, "openloop_tt.png", footer("noise", "tt", ", run at 125 C"))


def noise_plot():
    path = run_file("noise", "tt", "inoise.txt", "tt_temp_125")
    frequency, density = read_density(path)

    # The spectrum must hold the figure that the same run printed
    printed = ngspice.figures((path.parent / "run.log").read_text(), ["vn_100k_nv"])["vn_100k_nv"]
    at_100k = density_at(frequency, density, 100e3) * 1e9
    if abs(at_100k / printed - 1) > 0.01:
        raise ValueError(f"{path} reads {at_100k:.2f} nV/rtHz at 100 kHz, the run printed {printed:.2f}")

    keep = frequency >= 100
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.loglog(frequency[keep], density[keep] * 1e9, label="input-referred noise")
    axis.plot([100e3], [printed], "o", markersize=4, label=f"{printed:.1f} nV/rtHz at 100 kHz")
    axis.hlines(NOISE_LIMIT_NV, 30e3, 300e3, color="tab:red", linewidth=1.5,
                label=f"limit at 100 kHz, {NOISE_LIMIT_NV} nV/rtHz")
    axis.set_xlabel("frequency, Hz")
    axis.set_ylabel("nV/rtHz")
    axis.set_title("Input-referred noise at 125 C, open loop, 1 kOhm sources", fontsize=10)
    axis.legend(fontsize=7)
    axis.grid(True, which="both", linewidth=0.3)
    finish(figure, "noise_tt.png", footer("noise", "tt", ", run at 125 C"))


def cmrr_plot(record=None):
    record = record or RECORD
    if not record.exists():
        raise MissingRun(f"{record} is missing; run 'make trim'")
    comment, samples = read_record(record)
    source = f"{record}: {comment}"

    groups = by_corner(samples)
    figure, axes = plt.subplots(1, 2, figsize=(5, 3.2), dpi=100, sharey=True)
    axes[0].yaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    for axis, field, title in zip(axes, ("untrimmed_db", "trimmed_db"), ("before trim", "after trim")):
        values = [[getattr(sample, field) for sample in group if sample.status != "failed"]
                  for group in groups.values()]
        drawn = [value for corner in values for value in corner]
        low = math.floor(min(drawn + [CMRR_LIMIT_DB]) / 2) * 2 - 2 if drawn else CMRR_LIMIT_DB - 10
        high = math.ceil(max(drawn + [CMRR_LIMIT_DB]) / 2) * 2 + 2 if drawn else CMRR_LIMIT_DB + 10
        bins = np.arange(low, high + 1, 2)
        labels = [legend_label(corner, group) for corner, group in groups.items()]
        axis.hist(values, bins=bins, stacked=True, label=labels)
        axis.axvline(CMRR_LIMIT_DB, color="tab:red", linestyle="--", linewidth=0.8,
                     label=f"limit after trim, {CMRR_LIMIT_DB} dB")
        axis.set_title(f"CMRR at 20 kHz, {title}", fontsize=9)
        axis.set_xlabel("dB")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("samples")
    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=2, fontsize=6, bbox_to_anchor=(0.5, 0.04))
    figure.text(0.01, 0.01, source, fontsize=6)
    figure.tight_layout(rect=(0, 0.04 + 0.045 * math.ceil(len(labels) / 2), 1, 1))
    figure.savefig(OUT / "cmrr_histogram.png")
    plt.close(figure)
    return labels


def layout_plot():
    import klayout.lay
    gds = run_file("trim", "tt", "trim.log").parents[3] / "cells" / "cedrel_core" / "layout.gds"
    if not gds.exists():
        raise MissingRun(f"{gds} is missing; run 'signoff sim {CONFIG} trim --corner tt'")
    view = klayout.lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(OUT / "layout_core.png"), 800, 640)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    failed = 0
    for plot in (trim_plot, buffer_plot, open_loop_plot, noise_plot, cmrr_plot, layout_plot):
        try:
            plot()
        except (OSError, ValueError, ngspice.SimulationError) as error:
            print(f"plots: {plot.__name__}: {error}", file=sys.stderr)
            failed += 1
    if failed:
        print(f"plots: {failed} plots not made", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
