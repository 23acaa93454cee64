import pytest

from tools import ngspice
from tools.trim_sweep import analyse

TWO_C = 2.0e-12
STEP = 0.52e-15


def array(step=STEP, reverse=False, flaw=None):
    table = {}
    for magnitude in range(64):
        for sign in (0, 1):
            code = -magnitude if sign else magnitude
            if reverse:
                code = -code
            table[("-" if sign else "+") + str(magnitude)] = 33e-15 + code * step
    if flaw:
        table[flaw[0]] += flaw[1]
    return table


def test_known_range_and_step():
    result = analyse(array(), TWO_C)
    assert result["range_pct"] == pytest.approx(100 * 63 * STEP / TWO_C, rel=1e-9)
    assert result["lsb_pct"] == pytest.approx(0.026, rel=1e-9)
    assert result["monotonic"] == 1


def test_smaller_sign_sets_the_range():
    table = array()
    for magnitude in range(1, 64):
        table[f"-{magnitude}"] -= magnitude * 0.1 * STEP
    assert analyse(table, TWO_C)["range_pct"] == pytest.approx(100 * 63 * STEP / TWO_C, rel=1e-9)
    table = array()
    for magnitude in range(1, 64):
        table[f"+{magnitude}"] -= magnitude * 0.1 * STEP
    assert analyse(table, TWO_C)["range_pct"] == pytest.approx(100 * 63 * 0.9 * STEP / TWO_C, rel=1e-9)


def test_reversed_array_fails_both_figures():
    result = analyse(array(reverse=True), TWO_C)
    assert result["range_pct"] < 0
    assert result["monotonic"] == 0


def test_carry_glitch_breaks_monotonicity():
    assert analyse(array(flaw=("+32", -1.5 * STEP)), TWO_C)["monotonic"] == 0


def test_unequal_zero_codes_break_monotonicity():
    assert analyse(array(flaw=("-0", 0.8 * STEP)), TWO_C)["monotonic"] == 0


def test_missing_code_fails():
    table = array()
    del table["+17"]
    with pytest.raises(ValueError, match="17"):
        analyse(table, TWO_C)


def test_truncated_simulator_output_fails():
    log = open("tests/cases/truncated_trim.log").read()
    with pytest.raises(ngspice.SimulationError, match="lacks"):
        ngspice.figures(log, ["cp_p0", "cp_p1", "ctwo"])


def test_duplicate_figure_fails():
    with pytest.raises(ngspice.SimulationError, match="twice"):
        ngspice.figures("a = 1\na = 2\n", ["a"])


def test_failed_run_raises(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run("broken deck\nx1 a b nosuchcell\n.end\n", tmp_path, "broken")


def test_fallback_operating_point_fails():
    log = open("tests/cases/fallback_op.log").read()
    with pytest.raises(ngspice.SimulationError, match="did not converge"):
        ngspice.check(log, "run01_cm.sp")
