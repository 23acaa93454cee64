import subprocess
import sys

from tools import ngspice

CLEAN = ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
         "startup: out operating point 0.925419, at the end 0.92543\n")


def run_check(folder, log):
    if log is not None:
        (folder / "run.log").write_text(log)
    return subprocess.run([sys.executable, "-m", "tools.operating_point"], text=True,
                          capture_output=True, env={"SIGNOFF_DIR": str(folder)})


def test_converged_solve_passes(tmp_path):
    result = run_check(tmp_path, ngspice.FINAL_MARK + "\n" + CLEAN)
    assert result.returncode == 0


def test_fallback_after_the_mark_fails(tmp_path):
    fallback = open("tests/cases/fallback_op.log").read()
    result = run_check(tmp_path, CLEAN + ngspice.FINAL_MARK + "\n" + fallback)
    assert result.returncode == 1
    assert "did not converge" in result.stderr


def test_fallback_before_the_mark_passes(tmp_path):
    fallback = open("tests/cases/fallback_op.log").read()
    result = run_check(tmp_path, fallback + ngspice.FINAL_MARK + "\n" + CLEAN)
    assert result.returncode == 0


def test_missing_log_fails(tmp_path):
    result = run_check(tmp_path, None)
    assert result.returncode == 1
