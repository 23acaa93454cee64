"""Read a tone's phasor out of a transient waveform over whole periods."""

import math
from pathlib import Path

import numpy as np

# The servo rectifies larger swings and bends a differential reference
LINEAR_SWING = 20e-3


def read_rows(path, width):
    """Rows of `width` numbers from an ngspice wrdata file."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"waveform file {path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != width:
            raise ValueError(f"{path}:{number}: expected {width} fields, got {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    return np.array(rows).reshape(len(rows), width)


def read_wrdata(path, columns):
    """Read an ngspice wrdata file holding `columns` vectors as (time, value) pairs."""
    data = read_rows(path, 2 * columns)
    if len(data) < 16:
        raise ValueError(f"{path} holds {len(data)} samples, too few for a tone")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time is not increasing")
    return time, [data[:, 2 * k + 1] for k in range(columns)]


def phasor(time, value, frequency, start, periods):
    """Complex amplitude of the component at `frequency`, from `start` over whole periods.

    value(t) = A cos(2 pi f t + phi) gives A exp(j phi).
    """
    if periods < 1 or int(periods) != periods:
        raise ValueError("the window must hold a whole number of periods")
    stop = start + periods / frequency
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise ValueError(f"waveform spans {time[0]:.3g} to {time[-1]:.3g} s, "
                         f"window {start:.3g} to {stop:.3g} s")

    # Uniform grid, 64 points a period, so the sum is exact for a pure tone
    count = int(64 * periods)
    grid = start + (np.arange(count) + 0.5) * (stop - start) / count
    sample = np.interp(grid, time, value)
    turn = np.exp(-2j * math.pi * frequency * grid)
    return 2.0 * np.mean(sample * turn)


def phasor_on_ramp(time, value, frequency, start, periods):
    """As phasor, but fitted jointly with a straight line, so that a slow drift of the level
    across the window (out recovering after a move) does not leak into the tone."""
    if periods < 1 or int(periods) != periods:
        raise ValueError("the window must hold a whole number of periods")
    stop = start + periods / frequency
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise ValueError(f"waveform spans {time[0]:.3g} to {time[-1]:.3g} s, "
                         f"window {start:.3g} to {stop:.3g} s")
    count = int(64 * periods)
    grid = start + (np.arange(count) + 0.5) * (stop - start) / count
    sample = np.interp(grid, time, value)
    angle = 2 * math.pi * frequency * grid
    basis = np.column_stack([np.ones(count), (grid - start) / (stop - start), np.cos(angle), np.sin(angle)])
    (_, _, real, imaginary), *_ = np.linalg.lstsq(basis, sample, rcond=None)
    return complex(real, -imaginary)


def check_linear(amplitude, what):
    """Raise when a tone of complex `amplitude` swings more than LINEAR_SWING peak to peak."""
    swing = 2 * abs(amplitude)
    if swing > LINEAR_SWING:
        raise ValueError(f"{what} swings {swing * 1e3:.1f} mVpp, above {LINEAR_SWING * 1e3:.0f} mVpp")
