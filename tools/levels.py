"""Void a run of the levels bench whose DC solves did not both converge."""

import os
import sys
from pathlib import Path

from tools import ngspice

SOLVES = 2


def verify(log, path):
    """Raise unless both solves converged and the deck printed its figure."""
    ngspice.check(log, path)
    solves = log.count("Doing analysis at TEMP")
    if solves != SOLVES:
        raise ngspice.SimulationError(f"{path} holds {solves} solves, not {SOLVES}")
    ngspice.figures(log, ["move_mv"])


def main():
    path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    verify(path.read_text(), path)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, OSError, KeyError) as error:
        print(f"levels: {error}", file=sys.stderr)
        sys.exit(1)
