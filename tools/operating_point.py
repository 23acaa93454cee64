"""Void a deck's run when its final DC solve fell back to a transient operating point."""

import os
import sys
from pathlib import Path

from tools import ngspice


def main():
    path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    ngspice.check(path.read_text(), path)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, KeyError, OSError) as error:
        print(f"operating point: {error}", file=sys.stderr)
        sys.exit(1)
