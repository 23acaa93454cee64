"""Common-mode rejection of the function bench, from the tones that its deck wrote.

The deck runs a common-mode copy and a differential copy of the macro side by side and
writes both outputs and both stimuli to function_tones.txt in its run folder.
"""

import math
import os
import sys
from pathlib import Path

from tools import ngspice, tone

FREQUENCY = 20e3
START = 240e-6
PERIODS = 4


def rejection_db(path):
    time, (out_cm, cm, out_dm, dm) = tone.read_wrdata(path, 4)

    def phasor(value):
        return tone.phasor(time, value, FREQUENCY, START, PERIODS)

    tone.check_linear(phasor(out_dm), "the differential copy's output")
    return 20 * math.log10(abs(phasor(out_dm) / phasor(dm)) / abs(phasor(out_cm) / phasor(cm)))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    ngspice.check((folder / "run.log").read_text(), folder / "run.log")
    path = folder / "function_tones.txt"
    print(f"rejection_db = {rejection_db(path):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, ZeroDivisionError, OSError, ngspice.SimulationError) as error:
        print(f"rejection: {error}", file=sys.stderr)
        sys.exit(1)
