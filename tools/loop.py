"""Loop gain by Middlebrook's double injection, its margin, and the lower corner of a closed loop.

A deck breaks the loop between the driving side Y and the loop-input side X with

    vinject X Y dc 0 ac 1
    iinject 0 X dc 0 ac 0

runs one AC sweep with the voltage injection and one with the current injection, and writes
`wrdata loop.txt ac1.vx ac1.vy iy` with vx = v(X), vy = v(Y) from the first sweep and
iy = -i(vinject), the current that Y delivers into X, from the second.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from tools import ngspice, tone


def read_complex(path, columns):
    """Read a wrdata file of `columns` complex vectors: (scale, real, imaginary) for each."""
    data = tone.read_rows(path, 3 * columns)
    if len(data) < 4:
        raise ValueError(f"{path} holds {len(data)} points, too few for a sweep")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError(f"{path}: frequency is not positive and increasing")
    for k in range(1, columns):
        if not np.allclose(data[:, 3 * k], frequency, rtol=1e-9):
            raise ValueError(f"{path}: the vectors are on different frequency scales")
    return frequency, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(columns)]


def loop_gain(vx, vy, iy):
    """T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -vy/vx and Ti = -iy/ix for a unit injected current."""
    voltage_ratio = -vy / vx
    current_ratio = -iy / (iy + 1)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_deg(loop):
    """Unwrapped phase, a whole number of turns moved so that the first point lies within +-180."""
    phase = np.degrees(np.unwrap(np.angle(loop)))
    return phase - 360 * math.floor(phase[0] / 360 + 0.5)


def _crossing(frequency, level, index, target):
    """Frequency where `level` passes `target` between points index and index + 1, on a log scale."""
    low, high = level[index], level[index + 1]
    share = (target - low) / (high - low)
    return math.exp(math.log(frequency[index]) + share * math.log(frequency[index + 1] / frequency[index]))


def margins(frequency, loop):
    """Unity crossings of |T| as (frequency, margin in degrees, falling), margin = 180 - |phase|."""
    magnitude = 20 * np.log10(np.abs(loop))
    phase = phase_deg(loop)
    found = []
    for index in range(len(frequency) - 1):
        a, b = magnitude[index], magnitude[index + 1]
        if (a > 0) == (b > 0):
            continue
        at = _crossing(frequency, magnitude, index, 0.0)
        share = math.log(at / frequency[index]) / math.log(frequency[index + 1] / frequency[index])
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        found.append((at, 180 - abs(angle), a > 0))
    return found


def lower_corner(frequency, response_db, reference):
    """Highest rising crossing of (response at `reference` - 3 dB) below `reference`."""
    if not frequency[0] < reference <= frequency[-1]:
        raise ValueError(f"reference {reference:g} Hz lies outside the sweep")
    level = float(np.interp(math.log(reference), np.log(frequency), response_db)) - 3
    rising = [index for index in range(len(frequency) - 1)
              if frequency[index + 1] <= reference
              and response_db[index] < level <= response_db[index + 1]]
    if not rising:
        raise ValueError(f"the response never rises through {level:.2f} dB below {reference:g} Hz, "
                         "so the sweep does not reach the lower corner")
    return _crossing(frequency, response_db, rising[-1], level)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", default="loop.txt", help="double-injection data in the run folder")
    parser.add_argument("--crossover", metavar="NAME", help="also print the last falling crossover in MHz as NAME")
    parser.add_argument("--closed", metavar="FILE", help="closed-loop response in the run folder: print f_low_hz")
    parser.add_argument("--reference", type=float, default=100e3, help="mid-band frequency of the closed loop")
    arguments = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    ngspice.check((folder / "run.log").read_text(), folder / "run.log")

    frequency, (vx, vy, iy) = read_complex(folder / arguments.file, 3)
    crossings = margins(frequency, loop_gain(vx, vy, iy))
    if not crossings:
        raise ValueError("the loop gain never crosses 0 dB in the sweep")
    for at, margin, falling in crossings:
        print(f"loop: {'falling' if falling else 'rising'} crossing at {at:.4g} Hz, margin {margin:.2f} deg",
              file=sys.stderr)
    print(f"pm_deg = {min(margin for _, margin, _ in crossings):.3f}")
    if arguments.crossover:
        falling = [at for at, _, down in crossings if down]
        if not falling:
            raise ValueError("the loop gain has no falling crossing")
        print(f"{arguments.crossover} = {falling[-1] / 1e6:.4f}")

    if arguments.closed:
        frequency, (response,) = read_complex(folder / arguments.closed, 1)
        corner = lower_corner(frequency, 20 * np.log10(np.abs(response)), arguments.reference)
        print(f"f_low_hz = {corner:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, ZeroDivisionError, OSError, ngspice.SimulationError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
