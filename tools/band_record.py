"""CMRR against frequency at the trimmed code, from the runs of `make band`: doc/band.rst and its plot.

Usage: python3 -m tools.band_record RUNS CORNER:SAMPLES [CORNER:SAMPLES ...]
"""

import sys
from pathlib import Path

import numpy as np

from tools.band import at

POINTS = (2e3, 20e3, 50e3, 100e3, 200e3)
LIMIT_DB = 66.0
COMMAND = "make band"
OUT = Path("doc")


def read_csv(path):
    """Code, frequencies and CMRR of one sample's band.csv; a missing or garbled file raises ValueError."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 12 or not lines[0].startswith("# code ") or lines[1] != "frequency_hz,cmrr_db":
        raise ValueError(f"{path} is not a band record")
    code = int(lines[0].split()[2])
    try:
        values = np.array([[float(field) for field in line.split(",")] for line in lines[2:]])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if values.shape[1] != 2:
        raise ValueError(f"{path}: expected two columns")
    return code, values[:, 0], values[:, 1]


def collect(runs, plan):
    rows = []
    for corner, count in plan:
        for sample in range(1, count + 1):
            path = Path(runs) / corner / "spec" / "band" / f"{corner}_sample_{sample}" / "band.csv"
            try:
                code, frequency, cmrr = read_csv(path)
                rows.append({"corner": corner, "sample": sample, "code": code, "frequency": frequency,
                             "cmrr": cmrr, "points": [at(frequency, cmrr, point) for point in POINTS]})
            except ValueError as error:
                rows.append({"corner": corner, "sample": sample, "failed": str(error)})
    return rows


def table(rows):
    header = ["Corner", "Sample", "Code"] + [f"{point / 1e3:g} kHz" for point in POINTS]
    lines = [".. list-table::", "   :header-rows: 1", ""]
    lines.append("   * - " + "\n     - ".join(header))
    for row in rows:
        if "failed" in row:
            cells = [row["corner"], str(row["sample"]), "failed"] + ["" for _ in POINTS]
        else:
            cells = [row["corner"], str(row["sample"]), f"{row['code']:+d}"] + \
                    [f"{value:.1f}" for value in row["points"]]
        lines.append("   * - " + "\n     - ".join(cells))
    return "\n".join(lines)


def worst(rows, corner, index):
    values = [row["points"][index] for row in rows if row["corner"] == corner and "failed" not in row]
    return min(values) if values else None


def write(rows, plan, out=OUT):
    failed = [row for row in rows if "failed" in row]
    text = ["CMRR across the band", "====================", "",
            f"This file is written by ``{COMMAND}`` (``python3 -m tools.band_record``) and is not edited by hand.",
            "Each mismatch sample is trimmed at 20 kHz, 27 C and 1.8 V as in production, and its CMRR is then",
            "read by AC analysis about its settled operating point, with the input at mid-supply, at the corner",
            "(``signoff sim sweeps/cedrel.toml band``, extracted core, stage 2 and bias on the schematic).",
            "Figures are in dB.", ""]
    for corner, count in plan:
        figures = ", ".join(f"{POINTS[index] / 1e3:g} kHz {value:.1f} dB" for index in range(len(POINTS))
                            if (value := worst(rows, corner, index)) is not None)
        text.append(f"- {corner}, {count} samples, least: {figures or 'no sample read'}")
    text += ["", f"Failed samples: {len(failed)}."] + [f"- {row['corner']} sample {row['sample']}: {row['failed']}"
                                                      for row in failed]
    text += ["", table(rows), ""]
    (Path(out) / "band.rst").write_text("\n".join(text))


def plot(rows, out=Path("doc/plots")):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 3.6))
    colours = {}
    for row in rows:
        if "failed" in row:
            continue
        colour = colours.setdefault(row["corner"], f"C{len(colours)}")
        axes.semilogx(row["frequency"], row["cmrr"], color=colour, linewidth=0.7,
                      label=row["corner"] if row["sample"] == 1 else None)
    axes.axhline(LIMIT_DB, color="k", linestyle="--", linewidth=0.8)
    axes.axvspan(2e3, 200e3, color="0.9", zorder=0)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("CMRR (dB)")
    axes.set_title("CMRR at the code trimmed at 20 kHz")
    axes.legend(fontsize=7)
    axes.grid(True, which="both", linewidth=0.3)
    figure.text(0.01, 0.01, f"{COMMAND}: signoff sim sweeps/cedrel.toml band, extracted core", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(Path(out) / "cmrr_band.png", dpi=100)
    plt.close(figure)


def main(argv):
    if len(argv) < 2:
        raise ValueError("usage: python3 -m tools.band_record RUNS CORNER:SAMPLES ...")
    plan = [(entry.split(":")[0], int(entry.split(":")[1])) for entry in argv[1:]]
    rows = collect(argv[0], plan)
    write(rows, plan)
    plot(rows)
    if all("failed" in row for row in rows):
        raise ValueError("no sample was read")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ValueError as error:
        print(f"band_record: {error}", file=sys.stderr)
        sys.exit(1)
