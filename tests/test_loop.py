import math
import shutil
import subprocess

import numpy as np
import pytest

from tools.loop import loop_gain, lower_corner, margins, read_complex

CASES = "tests/cases"


def injections(gain, z_x, z_y):
    """vx, vy and iy of a break between -gain*vx behind z_y and a loop input z_x."""
    vx = 1 / (1 + gain + z_y / z_x)
    vy = vx - 1
    v = 1 / (1 / z_x + (1 + gain) / z_y)
    iy = -(1 + gain) * v / z_y
    return vx, vy, iy


def two_pole(frequency, dc, first, second):
    s = 1j * frequency
    return dc / ((1 + s / first) * (1 + s / second))


def test_double_injection_recovers_the_loaded_loop_gain():
    frequency = np.logspace(3, 8, 51)
    z_x = 1 / (1 / 10e3 + 2j * np.pi * frequency * 1e-9)
    z_y = 1e3 + 0 * frequency
    vx, vy, iy = injections(100.0, z_x, z_y)
    expected = 100 * z_x / (z_x + z_y)
    assert np.allclose(loop_gain(vx, vy, iy), expected, rtol=1e-9)
    # a voltage injection alone would read 10 % high here
    assert abs(-vy[0] / vx[0] / expected[0] - 1) > 0.09


def test_margin_of_a_two_pole_loop():
    frequency = np.logspace(0, 9, 2001)
    loop = two_pole(frequency, 1e4, 1e3, 20e6)
    (at, margin, falling), = margins(frequency, loop)
    # |T| = 1 solved by bisection on a log scale
    low, high = 1e3, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(middle, 1e4, 1e3, 20e6)) > 1:
            low = middle
        else:
            high = middle
    exact = math.sqrt(low * high)
    expected = 180 - math.degrees(math.atan(exact / 1e3) + math.atan(exact / 20e6))
    assert falling
    assert at == pytest.approx(exact, rel=2e-3)
    assert margin == pytest.approx(expected, abs=0.2)


def test_least_margin_in_either_order():
    frequency = np.logspace(-3, 9, 4001)
    s = 1j * frequency
    # band-pass loops with a rising and a falling crossing; the low one leads, the high one lags
    high_is_worse = 100 * (s / 100) / (1 + s / 100) / ((1 + s / 1e3) * (1 + s / 1e5))
    low_is_worse = 100 * (s / 100) ** 2 / (1 + s / 100) ** 2 / (1 + s / 1e3)
    first = [margin for _, margin, _ in margins(frequency, high_is_worse)]
    second = [margin for _, margin, _ in margins(frequency, low_is_worse)]
    assert len(first) == 2 and len(second) == 2
    assert first[1] < first[0] and second[0] < second[1]
    assert first[0] == pytest.approx(90, abs=2) and 45 < first[1] < 60
    assert second[0] < 20 and second[1] == pytest.approx(90, abs=7)


def test_lower_corner_of_a_high_pass():
    frequency = np.logspace(-2, 7, 901)
    s = 1j * frequency
    response = 20 * np.log10(np.abs((s / 40) / (1 + s / 40) / (1 + s / 50e6)))
    assert lower_corner(frequency, response, 100e3) == pytest.approx(40, rel=0.01)
    assert lower_corner(frequency, response + 6, 100e3) == pytest.approx(40, rel=0.01)


def test_lower_corner_takes_the_highest_rising_crossing():
    frequency = np.logspace(-2, 7, 901)
    s = 1j * frequency
    notch = (1 + s / 3e3) ** 2 / ((1 + s / 1e3) * (1 + s / 9e3)) * (s / 40) / (1 + s / 40)
    corner = lower_corner(frequency, 20 * np.log10(np.abs(notch)), 100e3)
    assert 2e3 < corner < 9e3


def test_lower_corner_below_the_sweep_fails():
    frequency = np.logspace(2, 7, 501)
    s = 1j * frequency
    response = 20 * np.log10(np.abs((s / 40) / (1 + s / 40)))
    with pytest.raises(ValueError, match="never rises"):
        lower_corner(frequency, response, 100e3)


def test_missing_and_garbled_files(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        read_complex(tmp_path / "loop.txt", 3)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1 2 3 1 2 3 1 2\n" * 8)
    with pytest.raises(ValueError, match="expected 9 fields"):
        read_complex(garbled, 3)
    words = tmp_path / "words.txt"
    words.write_text("1 0 0 1 0 0 1 0 nan\n" * 3 + "1 a 0 1 0 0 1 0 0\n")
    with pytest.raises(ValueError):
        read_complex(words, 3)


def test_ngspice_conventions_on_a_known_loop(tmp_path):
    assert shutil.which("ngspice"), "ngspice is required for this test"
    shutil.copy(f"{CASES}/double_injection.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "double_injection.sp"], cwd=tmp_path, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    frequency, (vx, vy, iy) = read_complex(tmp_path / "loop.txt", 3)
    z_x = 1 / (1 / 10e3 + 2j * np.pi * frequency * 1e-9)
    assert np.allclose(loop_gain(vx, vy, iy), 100 * z_x / (z_x + 1e3), rtol=1e-6)
