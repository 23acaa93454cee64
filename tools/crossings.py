"""Write doc/crossings.rst from the tables that `make crossings` keeps in build/crossings."""

import sys
from pathlib import Path

CORNERS = {
    "ff_lowv_hot": "ff, 1.62 V, 125 C, res and cap low",
    "ss_rclow_cold": "ss, 1.62 V, -40 C, res and cap low",
    "ff_rchigh_hot": "ff, 1.98 V, 125 C, res and cap high",
    "sf_cold": "sf, 1.8 V, -40 C",
    "sf_hot": "sf, 1.8 V, 125 C",
    "fs_cold": "fs, 1.8 V, -40 C",
    "fs_hot": "fs, 1.8 V, 125 C",
}

INTRO = """Crossings
=========

This file is written by ``make crossings`` (``python3 -m tools.crossings``) and is not edited by hand.
Each block's shortest bench runs once at the crossings of the specification's ranges, outside CI:
fast and hot at low supply, passives against transistors, and pair against mirror. The corners are
defined in ``crossings/cedrel.toml``; the benches simulate the extracted core with stage 2 and bias on the
schematic. Rows with mismatch samples run five samples here. A bench that left no table is listed as such.
Every table below is the one that ``signoff sim crossings/cedrel.toml BENCH --corner CORNER`` printed.
"""


def main(folder):
    folder = Path(folder)
    runs = sorted(folder.glob("*.log"))
    if not runs:
        raise ValueError(f"{folder} holds no crossing runs")
    lines = [INTRO]
    for corner, title in CORNERS.items():
        lines += [corner, "-" * len(corner), "", title + ".", ""]
        for log in sorted(folder.glob(f"*.{corner}.log")):
            bench = log.name.split(".")[0]
            table = folder / f"{bench}.{corner}.md"
            lines.append(f"Bench {bench}:")
            lines.append("")
            if table.exists():
                lines.append(".. code-block:: text")
                lines.append("")
                lines += ["   " + row for row in table.read_text().splitlines()]
            else:
                lines.append(f"   left no table (see the run's log, {log.name}).")
            lines.append("")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (OSError, ValueError, IndexError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
