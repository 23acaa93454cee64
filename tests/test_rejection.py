import math

import numpy as np
import pytest

from tools.rejection import rejection_db


def write(path, cm_gain, dm_gain, cm_phase=0.3):
    time = np.arange(0, 441e-6, 0.2e-6)
    turn = 2 * math.pi * 20e3 * time
    cm = 0.9 + 0.4 * np.sin(turn)
    dm = 5e-6 * np.sin(turn)
    out_cm = 0.9 + cm_gain * 0.4 * np.sin(turn + cm_phase)
    out_dm = 0.9 + dm_gain * 5e-6 * np.sin(turn - 1.0)
    with open(path, "w") as handle:
        for row in zip(time, out_cm, time, cm, time, out_dm, time, dm):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_known_rejection(tmp_path):
    write(tmp_path / "tones.txt", cm_gain=0.35, dm_gain=700)
    assert rejection_db(tmp_path / "tones.txt") == pytest.approx(20 * math.log10(2000), abs=0.01)


def test_swapped_copies_read_negative(tmp_path):
    write(tmp_path / "tones.txt", cm_gain=700, dm_gain=0.35)
    assert rejection_db(tmp_path / "tones.txt") == pytest.approx(-20 * math.log10(2000), abs=0.01)


def test_missing_tones_fail(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        rejection_db(tmp_path / "tones.txt")


def test_large_differential_swing_fails(tmp_path):
    write(tmp_path / "tones.txt", cm_gain=0.35, dm_gain=2100)
    with pytest.raises(ValueError, match="21.0 mVpp"):
        rejection_db(tmp_path / "tones.txt")
