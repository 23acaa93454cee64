"""Run ngspice decks and read the figures that they print."""

import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FATAL = re.compile(r"(?i)(^error|^fatal|singular matrix|timestep too small|"
                   r"no such vector|simulation interrupted|doanalyses)")

SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"


class SimulationError(RuntimeError):
    pass


def run(deck, folder, name):
    """Write deck as folder/name.sp, run ngspice in batch mode and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    # One stream, so that warnings stay in order with what the deck echoes
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    log = result.stdout
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {path}; see {name}.log")
    check(log, path)
    return log


def check(log, path):
    """Raise on an error line, or on an operating point that fell back to a transient one."""
    for line in log.splitlines():
        if FATAL.search(line.strip()):
            raise SimulationError(f"ngspice reported '{line.strip()}' on {path}")

    # A failed DC solve falls back to a transient operating point without an error
    if "source stepping failed" in log and "Transient op" in log:
        raise SimulationError(f"the operating point of {path} did not converge; ngspice fell back to a transient one")


def figures(log, names):
    """Pick 'name = value' lines out of a log; every name asked for must be there once."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1).lower() in names:
            key = match.group(1).lower()
            if key in found:
                raise SimulationError(f"figure '{key}' printed twice")
            found[key] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"simulator output lacks {', '.join(missing)}")
    return found


def corner_header(path, temp=None, vdd=None):
    """The sign-off header, optionally moved to another temperature and supply."""
    text = Path(path).read_text()
    if temp is not None:
        text, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp}", text)
        if count == 0:
            raise SimulationError(f"header {path} has no .temp line")
    if vdd is not None:
        text, count = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd}", text)
        if count == 0:
            raise SimulationError(f"header {path} has no .param vdd line")
    return text
