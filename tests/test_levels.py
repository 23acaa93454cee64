import pytest

from tools import levels, ngspice

SOLVE = ("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
         "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
FIGURE = "level xdut.xcore.gp: 0.926 V at gmin 1e-13, 0.925 V at gmin 1e-14\nmove_mv = 0.48\n"


def test_two_converged_solves_pass():
    levels.verify(SOLVE + SOLVE + FIGURE, "run.sp")


@pytest.mark.parametrize("order", ["first", "second"])
def test_fallback_in_either_solve_fails(order):
    fallback = open("tests/cases/fallback_op.log").read()
    log = fallback + SOLVE + FIGURE if order == "first" else SOLVE + fallback + FIGURE
    with pytest.raises(ngspice.SimulationError, match="did not converge"):
        levels.verify(log, "run.sp")


def test_single_solve_fails():
    with pytest.raises(ngspice.SimulationError, match="1 solves"):
        levels.verify(SOLVE + FIGURE, "run.sp")


def test_missing_figure_fails():
    with pytest.raises(ngspice.SimulationError, match="move_mv"):
        levels.verify(SOLVE + SOLVE, "run.sp")


def test_missing_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(OSError):
        levels.main()
