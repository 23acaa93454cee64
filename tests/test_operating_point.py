import subprocess
import sys

CLEAN = ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
         "startup: out operating point 0.925419, at the end 0.92543\n")


def run_check(folder, log):
    if log is not None:
        (folder / "run.log").write_text(log)
    return subprocess.run([sys.executable, "-m", "tools.operating_point"], text=True,
                          capture_output=True, env={"SIGNOFF_DIR": str(folder)})


def test_converged_solve_passes(tmp_path):
    result = run_check(tmp_path, CLEAN)
    assert result.returncode == 0


def test_fallback_fails(tmp_path):
    fallback = open("tests/cases/fallback_op.log").read()
    result = run_check(tmp_path, CLEAN + fallback)
    assert result.returncode == 1
    assert "did not converge" in result.stderr


def test_missing_log_fails(tmp_path):
    result = run_check(tmp_path, None)
    assert result.returncode == 1
