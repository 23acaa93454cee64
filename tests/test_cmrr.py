import math

import numpy as np
import pytest

from tools import cmrr

FREQUENCY = 20e3
WINDOW = (200e-6, 4)


def write(path, columns):
    time = np.arange(0, 400e-6 + 1e-9, 0.2e-6)
    rows = []
    for index, moment in enumerate(time):
        row = []
        for values in columns:
            row += [moment, values(moment)]
        rows.append(" ".join(f"{value:.9e}" for value in row))
    path.write_text("\n".join(rows) + "\n")


def sine(amplitude, offset=0.0, phase=0.0):
    return lambda t: offset + amplitude * math.sin(2 * math.pi * FREQUENCY * t + phase)


def test_known_rejection(tmp_path):
    path = tmp_path / "corner.txt"
    write(path, [sine(1e-3, 0.9), sine(5e-3, 0.9, 0.3), sine(0.4), sine(5e-6)])
    reading = cmrr.Reading(path, ["out_cm", "out_dm", "cm", "dm"], 1.8, "test")
    common = reading.gain("out_cm", "cm", FREQUENCY, WINDOW)
    differential = reading.gain("out_dm", "dm", FREQUENCY, WINDOW)
    assert abs(common) == pytest.approx(2.5e-3, rel=1e-3)
    assert abs(differential) == pytest.approx(1000, rel=1e-3)
    assert cmrr.cmrr_db(differential, common) == pytest.approx(20 * math.log10(1000 / 2.5e-3), abs=0.01)
    assert reading.levels["out_cm"] == pytest.approx(0.9, abs=1e-3)


def test_drifting_output_is_read_on_its_ramp(tmp_path):
    path = tmp_path / "corner.txt"
    write(path, [lambda t: 0.9 + 100 * t + 1e-3 * math.sin(2 * math.pi * FREQUENCY * t), sine(0.4)])
    reading = cmrr.Reading(path, ["out_cm", "cm"], 1.8, "test")
    assert abs(reading.gain("out_cm", "cm", FREQUENCY, WINDOW)) == pytest.approx(2.5e-3, rel=1e-3)


@pytest.mark.parametrize("level", [0.1, 1.7])
def test_clipped_output_fails(tmp_path, level):
    path = tmp_path / "corner.txt"
    write(path, [sine(1e-3, level), sine(0.4)])
    reading = cmrr.Reading(path, ["out_cm", "cm"], 1.8, "test")
    with pytest.raises(ValueError, match="rail"):
        reading.gain("out_cm", "cm", FREQUENCY, WINDOW)


def test_large_differential_swing_fails(tmp_path):
    path = tmp_path / "corner.txt"
    write(path, [sine(20e-3, 0.9), sine(5e-6)])
    reading = cmrr.Reading(path, ["out_dm", "dm"], 1.8, "test")
    with pytest.raises(ValueError, match="mVpp"):
        reading.gain("out_dm", "dm", FREQUENCY, WINDOW)


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "corner.txt"
    path.write_text("0 0.9 0\n1e-6 nan-ish 0\n")
    with pytest.raises(ValueError):
        cmrr.Reading(path, ["out_cm"], 1.8, "test")


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        cmrr.Reading(tmp_path / "corner.txt", ["out_cm"], 1.8, "test")


def test_every_copy_has_its_own_bias():
    deck = cmrr.corner_deck("* header", "core.spice", "/root", "title", "0 0.9", [("base", 20e3, 40e-6, None)],
                            [("one", 5, "cm"), ("two", 0, "cm"), ("three", 5, "dm")], 1e-3, ["out_one"])
    lines = deck.splitlines()
    copies = [line for line in lines if line.startswith("x_")]
    sources = {line.split()[2] for line in lines if line.startswith("ib_")}
    assert len(copies) == 3
    assert {line.split()[6] for line in copies} == sources
    assert len(sources) == 3
