import numpy as np
import pytest

from tools import band, band_record


def write_band(path, frequency, ratio):
    path.write_text("".join(f"{f:.8e} {r:.8e}\n" for f, r in zip(frequency, ratio)))


def test_known_sweep(tmp_path):
    frequency = np.logspace(3, 6, 61)
    write_band(tmp_path / "band.txt", frequency, 1e5 * 1e3 / frequency)
    points, cmrr = band.read_band(tmp_path / "band.txt")
    assert band.at(points, cmrr, 1e3) == pytest.approx(100, abs=1e-6)
    assert band.at(points, cmrr, 200e3) == pytest.approx(100 - 20 * np.log10(200), abs=1e-3)


def test_point_outside_sweep_fails(tmp_path):
    frequency = np.logspace(3, 6, 61)
    write_band(tmp_path / "band.txt", frequency, np.ones(61))
    points, cmrr = band.read_band(tmp_path / "band.txt")
    with pytest.raises(ValueError, match="outside"):
        band.at(points, cmrr, 500)


def test_missing_and_garbled_sweeps_fail(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        band.read_band(tmp_path / "band.txt")
    (tmp_path / "band.txt").write_text("1e3 abc\n")
    with pytest.raises(ValueError):
        band.read_band(tmp_path / "band.txt")
    write_band(tmp_path / "band.txt", np.logspace(3, 6, 20), -np.ones(20))
    with pytest.raises(ValueError, match="positive"):
        band.read_band(tmp_path / "band.txt")


def sample_folder(runs, corner, sample):
    folder = runs / corner / "spec" / "band" / f"{corner}_sample_{sample}"
    folder.mkdir(parents=True)
    return folder


def test_record_takes_the_least_and_lists_failures(tmp_path):
    runs = tmp_path / "runs"
    frequency = np.logspace(3, 6, 31)
    for sample, top in ((1, 90.0), (2, 80.0)):
        lines = ["# code -3", "frequency_hz,cmrr_db"] + [f"{f:.6g},{top - 10 * np.log10(f / 1e3):.3f}" for f in frequency]
        (sample_folder(runs, "tt", sample) / "band.csv").write_text("\n".join(lines) + "\n")
    sample_folder(runs, "tt", 3)
    rows = band_record.collect(runs, [("tt", 3)])
    assert band_record.worst(rows, "tt", 0) == pytest.approx(80 - 10 * np.log10(2), abs=0.05)
    assert "failed" in rows[2]
    (tmp_path / "doc").mkdir()
    band_record.write(rows, [("tt", 3)], out=tmp_path / "doc")
    text = (tmp_path / "doc" / "band.rst").read_text()
    assert "Failed samples: 1." in text and "-3" in text
