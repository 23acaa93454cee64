import math

import numpy as np
import pytest

from tools import tone


def waveform(amplitude, phase, frequency=20e3, stop=400e-6, step=0.2e-6, offset=0.9):
    time = np.arange(0, stop + step / 2, step)
    return time, offset + amplitude * np.cos(2 * math.pi * frequency * time + phase)


def test_known_tone():
    time, value = waveform(0.123, 0.4)
    result = tone.phasor(time, value, 20e3, 200e-6, 4)
    assert abs(result) == pytest.approx(0.123, rel=1e-4)
    assert np.angle(result) == pytest.approx(0.4, abs=1e-3)


def test_sign_and_factor_two_are_seen():
    time, value = waveform(0.2, 0.0)
    _, inverted = waveform(-0.1, 0.0)
    ratio = tone.phasor(time, inverted, 20e3, 200e-6, 4) / tone.phasor(time, value, 20e3, 200e-6, 4)
    assert ratio.real == pytest.approx(-0.5, rel=1e-4)


def test_other_tone_is_rejected():
    time, value = waveform(0.1, 0.0, frequency=25e3)
    assert abs(tone.phasor(time, value, 20e3, 200e-6, 4)) < 0.002


def test_window_outside_waveform_fails():
    time, value = waveform(0.1, 0.0, stop=250e-6)
    with pytest.raises(ValueError, match="window"):
        tone.phasor(time, value, 20e3, 200e-6, 4)


def test_part_period_fails():
    time, value = waveform(0.1, 0.0)
    with pytest.raises(ValueError, match="whole"):
        tone.phasor(time, value, 20e3, 200e-6, 2.5)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        tone.read_wrdata(tmp_path / "tone.txt", 2)


def test_garbled_file_fails():
    with pytest.raises(ValueError, match="not a number"):
        tone.read_wrdata("tests/cases/garbled_tone.txt", 2)


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "tone.txt"
    path.write_text("0 1 0 2\n" * 20)
    with pytest.raises(ValueError, match="expected 6 fields"):
        tone.read_wrdata(path, 3)


def test_tone_on_a_ramp():
    time, value = waveform(0.05, -0.7)
    drift = 0.3 * time / time[-1]
    plain = tone.phasor(time, value + drift, 20e3, 200e-6, 4)
    fitted = tone.phasor_on_ramp(time, value + drift, 20e3, 200e-6, 4)
    assert abs(fitted - 0.05 * np.exp(-0.7j)) < 1e-4
    assert abs(plain - 0.05 * np.exp(-0.7j)) > 1e-3


def test_ramp_fit_keeps_sign_and_size():
    time, value = waveform(0.2, 0.0)
    _, inverted = waveform(-0.1, 0.0)
    ratio = tone.phasor_on_ramp(time, inverted, 20e3, 200e-6, 4) / tone.phasor_on_ramp(time, value, 20e3, 200e-6, 4)
    assert ratio.real == pytest.approx(-0.5, rel=1e-4)


def test_ramp_fit_window_outside_waveform_fails():
    time, value = waveform(0.1, 0.0, stop=250e-6)
    with pytest.raises(ValueError, match="window"):
        tone.phasor_on_ramp(time, value, 20e3, 200e-6, 4)
