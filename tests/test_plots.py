import math

import numpy as np
import pytest

from tools import plots
from tools.plots import MissingRun, density_at, read_density, run_file


def spectrum(tmp_path, rows):
    path = tmp_path / "inoise.txt"
    path.write_text("".join(f" {f:.10e}  {v:.10e} \n" for f, v in rows))
    return path


def test_known_density(tmp_path):
    # flicker-like 1/sqrt(f) slope: 1 uV/rtHz at 1 Hz
    frequency = np.logspace(0, 6, 25)
    frequency_read, density = read_density(spectrum(tmp_path, zip(frequency, 1e-6 / np.sqrt(frequency))))
    assert np.allclose(frequency_read, frequency)
    assert density[0] == pytest.approx(1e-6)
    assert density_at(frequency_read, density, 1e5) == pytest.approx(1e-6 / math.sqrt(1e5), rel=1e-6)
    assert density_at(frequency_read, density, 2e3) == pytest.approx(1e-6 / math.sqrt(2e3), rel=1e-6)


def test_density_outside_the_sweep_fails():
    with pytest.raises(ValueError, match="outside"):
        density_at(np.array([1.0, 10.0, 100.0, 1e3]), np.ones(4), 1e5)


def test_missing_and_garbled_spectra(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        read_density(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1 2 3\n" * 5)
    with pytest.raises(ValueError, match="expected 2 fields"):
        read_density(garbled)
    with pytest.raises(ValueError, match="too few"):
        read_density(spectrum(tmp_path, [(1, 1e-7), (10, 1e-7)]))
    with pytest.raises(ValueError, match="not positive and increasing"):
        read_density(spectrum(tmp_path, [(10, 1e-7), (1, 1e-7), (100, 1e-7), (1e3, 1e-7)]))
    with pytest.raises(ValueError, match="not positive everywhere"):
        read_density(spectrum(tmp_path, [(1, 1e-7), (10, -1e-7), (100, 1e-7), (1e3, 1e-7)]))


def test_missing_run_names_its_command(tmp_path):
    with pytest.raises(MissingRun, match=r"no noise run at tt_temp_125.*signoff sim signoff/cedrel.toml "
                                         r"noise --corner tt'"):
        run_file("noise", "tt", "inoise.txt", "tt_temp_125", build=tmp_path)
    run = tmp_path / "cedrel.sim.noise" / "spec" / "noise" / "tt_temp_125"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text("* The cells of bench noise\n* cedrel_core, from its schematic\n")
    with pytest.raises(MissingRun, match="did not simulate the extracted core"):
        run_file("noise", "tt", "inoise.txt", "tt_temp_125", build=tmp_path)
    (run / "cells.spice").write_text("* The cells of bench noise\n* cedrel_core, extracted by Magic\n")
    with pytest.raises(MissingRun, match="left no inoise.txt"):
        run_file("noise", "tt", "inoise.txt", "tt_temp_125", build=tmp_path)
    (run / "inoise.txt").write_text("")
    assert run_file("noise", "tt", "inoise.txt", "tt_temp_125", build=tmp_path) == run / "inoise.txt"


def test_histogram_keeps_a_corner_whose_samples_all_failed(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "OUT", tmp_path)
    record = tmp_path / "record.csv"
    record.write_text("# test\ncorner,sample,code,untrimmed_db,trimmed_db,status\n"
                      "tt,1,3,60.5,80.0,ok\ntt,2,-4,70.5,72.0,ok\nss_hot,1,,,,failed\n")
    labels = plots.cmrr_plot(record=record)
    assert labels == ["tt, 2 samples", "ss_hot, 1 sample, 1 failed (not drawn)", "limit after trim, 66 dB"]
    assert (tmp_path / "cmrr_histogram.png").stat().st_size > 0


def test_plots_fail_without_their_runs(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(plots, "OUT", tmp_path)
    monkeypatch.setattr(plots, "BUILD", tmp_path / "build")
    monkeypatch.setattr(plots, "RECORD", tmp_path / "record.csv")
    with pytest.raises(SystemExit) as exit:
        plots.main()
    assert exit.value.code == 1
    errors = capsys.readouterr().err
    for bench in ("trim", "buffer", "noise"):
        assert f"no {bench} run" in errors
    assert "run 'make trim'" in errors
    assert "6 plots not made" in errors
