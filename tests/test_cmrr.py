import math

import numpy as np
import pytest

from tools import cmrr

FREQUENCY = 20e3
WINDOW = (200e-6, 4)


def write(path, out, source):
    time = np.arange(0, 400e-6 + 1e-9, 0.2e-6)
    path.write_text("".join(f"{t:.9e} {out(t):.9e} {t:.9e} {source(t):.9e}\n" for t in time))


def sine(amplitude, offset=0.0, phase=0.0):
    return lambda t: offset + amplitude * math.sin(2 * math.pi * FREQUENCY * t + phase)


def test_known_rejection(tmp_path):
    write(tmp_path / "cm.txt", sine(1e-3, 0.9), sine(0.4))
    write(tmp_path / "dm.txt", sine(5e-3, 0.9, 0.3), sine(5e-6))
    common = cmrr.Reading(tmp_path / "cm.txt", 1.8, "cm").gain(FREQUENCY, WINDOW)
    differential = cmrr.Reading(tmp_path / "dm.txt", 1.8, "dm").gain(FREQUENCY, WINDOW, differential=True)
    assert abs(common) == pytest.approx(2.5e-3, rel=1e-3)
    assert abs(differential) == pytest.approx(1000, rel=1e-3)
    assert cmrr.cmrr_db(differential, common) == pytest.approx(20 * math.log10(1000 / 2.5e-3), abs=0.01)


def test_level_is_the_window_mean(tmp_path):
    write(tmp_path / "cm.txt", lambda t: (0.9 if t < 200e-6 else 0.7) + 1e-3 * math.sin(2 * math.pi * FREQUENCY * t),
          sine(0.4))
    reading = cmrr.Reading(tmp_path / "cm.txt", 1.8, "cm")
    reading.gain(FREQUENCY, WINDOW)
    assert reading.level == pytest.approx(0.7, abs=1e-3)


def test_drifting_output_is_read_on_its_ramp(tmp_path):
    write(tmp_path / "cm.txt", lambda t: 0.9 + 100 * t + 1e-3 * math.sin(2 * math.pi * FREQUENCY * t), sine(0.4))
    reading = cmrr.Reading(tmp_path / "cm.txt", 1.8, "cm")
    assert abs(reading.gain(FREQUENCY, WINDOW)) == pytest.approx(2.5e-3, rel=1e-3)


@pytest.mark.parametrize("level", [0.1, 1.7])
def test_clipped_output_fails(tmp_path, level):
    write(tmp_path / "cm.txt", sine(1e-3, level), sine(0.4))
    with pytest.raises(ValueError, match="rail"):
        cmrr.Reading(tmp_path / "cm.txt", 1.8, "cm").gain(FREQUENCY, WINDOW)


def test_large_differential_swing_fails(tmp_path):
    write(tmp_path / "dm.txt", sine(20e-3, 0.9), sine(5e-6))
    with pytest.raises(ValueError, match="mVpp"):
        cmrr.Reading(tmp_path / "dm.txt", 1.8, "dm").gain(FREQUENCY, WINDOW, differential=True)


def test_garbled_waveform_fails(tmp_path):
    (tmp_path / "cm.txt").write_text("0 0.9 0\n1e-6 nan-ish 0\n")
    with pytest.raises(ValueError):
        cmrr.Reading(tmp_path / "cm.txt", 1.8, "cm")


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        cmrr.Reading(tmp_path / "cm.txt", 1.8, "cm")


@pytest.mark.parametrize("mode, sign, half", [("cm", "+", "1.0"), ("dm", "-", "0.5")])
def test_one_macro_with_its_own_bias(mode, sign, half):
    deck = cmrr.corner_deck("* header", "core.spice", "/root", "title", "0 0.9",
                            [("base", 20e3, 40e-6, None)], 5, mode, 1e-3)
    lines = deck.splitlines()
    assert len([line for line in lines if line.startswith("x")]) == 1
    assert [line.split()[1:3] for line in lines if line.startswith("ib")] == [["vdd", "ibias"]]
    assert f"en inn_s 0 vol='v(level) {sign} {half} * v(source)'" in lines
