import math
import subprocess
import sys

import numpy as np
import pytest

from tools import distortion

PERIOD = 1 / distortion.FREQUENCY
STEP = 0.05


def staircase(distortions, mean=0.93, step=STEP, time_step=0.2e-6):
    """Out and source of the bench, with each step's third harmonic set to give `distortions`."""
    stop = distortion.FIRST_STEP + len(distortions) * distortion.STEP_PERIODS * PERIOD
    time = np.arange(0, stop + time_step / 2, time_step)
    turn = 2 * math.pi * distortion.FREQUENCY * (time - distortion.FIRST_STEP)
    index = np.floor((time - distortion.FIRST_STEP) / (distortion.STEP_PERIODS * PERIOD)).astype(int)
    index = np.clip(index, -1, len(distortions) - 1)
    amplitude = np.where(index < 0, 0.0, (index + 1) * step)
    ratio = np.where(index < 0, 0.0, np.array(distortions)[np.maximum(index, 0)])
    source = 0.9 + amplitude * np.sin(turn)
    out = mean + amplitude * np.sin(turn) + ratio * amplitude * np.sin(3 * turn)
    return time, out, source


def power_law(exponent, crossing):
    """Distortion of every step growing as amplitude**exponent, 1 % at `crossing` peak."""
    return [distortion.LIMIT * ((k + 1) * STEP / crossing) ** exponent for k in range(distortion.STEPS)]


def read(distortions, **options):
    time, out, source = staircase(distortions, **options)
    found = distortion.steps(time, out, source)
    distortion.check_staircase(found)
    return found


def test_known_crossing_on_a_power_law():
    found = read(power_law(3.0, 0.27))
    assert distortion.swing_vpp(found) == pytest.approx(0.54, rel=2e-3)


def test_step_readings():
    found = read(power_law(2.0, 0.33))
    drive, amplitude, mean, ratio = found[3]
    assert 2 * drive == pytest.approx(0.4, rel=1e-3)
    assert 2 * amplitude == pytest.approx(0.4, rel=1e-3)
    assert mean == pytest.approx(0.93, abs=1e-4)
    assert ratio == pytest.approx(0.01 * (0.2 / 0.33) ** 2, rel=1e-3)


def test_output_mean_does_not_move_the_swing():
    low = read(power_law(3.0, 0.27), mean=0.7)
    high = read(power_law(3.0, 0.27), mean=1.1)
    assert distortion.swing_vpp(low) == pytest.approx(distortion.swing_vpp(high), rel=1e-6)


def test_first_crossing_is_taken_in_either_order():
    early = [0.001, 0.002, 0.02, 0.005] + [0.05] * (distortion.STEPS - 4)
    late = [0.001, 0.002, 0.005, 0.02] + [0.05] * (distortion.STEPS - 4)
    swing_early = distortion.swing_vpp(read(early))
    swing_late = distortion.swing_vpp(read(late))
    assert 2 * 2 * STEP < swing_early < 2 * 3 * STEP
    assert 2 * 3 * STEP < swing_late < 2 * 4 * STEP


def test_no_crossing_fails():
    with pytest.raises(ValueError, match="not bounded"):
        distortion.swing_vpp(read([0.001] * distortion.STEPS))


def test_distorted_first_step_fails():
    with pytest.raises(ValueError, match="first step"):
        distortion.swing_vpp(read([0.02] * distortion.STEPS))


def test_missing_staircase_fails():
    time, out, _ = staircase(power_law(3.0, 0.27))
    flat = 0.9 + 0.05 * np.sin(2 * math.pi * distortion.FREQUENCY * time)
    found = distortion.steps(time, out, flat)
    with pytest.raises(ValueError, match="rises by"):
        distortion.check_staircase(found)


def test_short_waveform_fails():
    time, out, source = staircase(power_law(3.0, 0.27)[:distortion.STEPS - 1])
    with pytest.raises(ValueError, match="window"):
        distortion.steps(time, out, source)


def run_post(folder):
    return subprocess.run([sys.executable, "-m", "tools.distortion"], text=True,
                          capture_output=True, env={"SIGNOFF_DIR": str(folder)})


def test_post_prints_the_swing(tmp_path):
    time, out, source = staircase(power_law(3.0, 0.27))
    with open(tmp_path / "distortion.txt", "w") as handle:
        for row in zip(time, out, time, source):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    (tmp_path / "run.log").write_text("Note: Dynamic gmin stepping completed\n")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "swing_vpp = 0.54" in result.stdout


def test_post_without_waveform_fails(tmp_path):
    (tmp_path / "run.log").write_text("Note: Dynamic gmin stepping completed\n")
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert "missing" in result.stderr


def test_post_with_garbled_waveform_fails(tmp_path):
    (tmp_path / "run.log").write_text("Note: Dynamic gmin stepping completed\n")
    (tmp_path / "distortion.txt").write_text("0 0.9 0 0.9\n0 oops 0 0.9\n" * 20)
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert "not a number" in result.stderr
