"""Output swing of the distortion bench: the output's amplitude where its distortion passes 1 %.

The deck drives the buffer with a 20 kHz tone whose amplitude rises in equal steps and writes
out and the source to distortion.txt in its run folder.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from tools import ngspice, tone

FREQUENCY = 20e3
FIRST_STEP = 100e-6
STEPS = 16
STEP_PERIODS = 3
READ_PERIODS = 2
HARMONICS = 10
LIMIT = 0.01


def steps(time, out, source):
    """Source amplitude, output amplitude, output mean and distortion of every step."""
    period = 1 / FREQUENCY
    found = []
    for index in range(STEPS):
        start = FIRST_STEP + (index * STEP_PERIODS + STEP_PERIODS - READ_PERIODS) * period
        harmonic = [tone.phasor(time, out, n * FREQUENCY, start, n * READ_PERIODS)
                    for n in range(1, HARMONICS + 1)]
        drive = abs(tone.phasor(time, source, FREQUENCY, start, READ_PERIODS))
        fundamental = abs(harmonic[0])
        if fundamental == 0:
            raise ValueError(f"step {index + 1}: out carries no 20 kHz tone")
        rest = math.sqrt(sum(abs(value) ** 2 for value in harmonic[1:]))

        # the mean over the same whole periods, on a uniform grid
        grid = np.linspace(start, start + READ_PERIODS * period, 64 * READ_PERIODS, endpoint=False)
        mean = float(np.mean(np.interp(grid, time, out)))
        found.append((drive, fundamental, mean, rest / fundamental))
    return found


def check_staircase(found):
    """Raise unless the source's amplitude rises by a similar amount at every step."""
    first = found[0][0]
    if first <= 0:
        raise ValueError("the source carries no tone in the first step")
    for index in range(1, len(found)):
        rise = found[index][0] - found[index - 1][0]
        if abs(rise - first) > 0.1 * first:
            raise ValueError(f"the source rises by {rise * 1e3:.1f} mV at step {index + 1}, "
                             f"not by its first step's {first * 1e3:.1f} mV")


def swing_vpp(found):
    """Output peak-to-peak amplitude where the distortion first passes LIMIT.

    Distortion grows as a power of the amplitude, so the crossing is interpolated between the
    two steps around it on log scales.
    """
    if found[0][3] > LIMIT:
        raise ValueError(f"the first step already distorts by {found[0][3] * 100:.2f} %")
    for index in range(1, len(found)):
        _, amplitude, _, distortion = found[index]
        if distortion > LIMIT:
            _, below, _, under = found[index - 1]
            share = math.log(LIMIT / under) / math.log(distortion / under)
            return 2 * below * (amplitude / below) ** share
    raise ValueError(f"the distortion stays under {LIMIT * 100:g} % up to the last step, so the swing is not bounded")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    ngspice.check((folder / "run.log").read_text(), folder / "run.log")
    time, (out, source) = tone.read_wrdata(folder / "distortion.txt", 2)
    found = steps(time, out, source)
    check_staircase(found)
    for index, (drive, amplitude, mean, distortion) in enumerate(found, 1):
        print(f"distortion: step {index}, in {2 * drive:.3f} Vpp, out {2 * amplitude:.3f} Vpp "
              f"about its mean {mean:.4f} V, {distortion * 100:.3f} %")
    print(f"swing_vpp = {swing_vpp(found):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError, ngspice.SimulationError) as error:
        print(f"distortion: {error}", file=sys.stderr)
        sys.exit(1)
