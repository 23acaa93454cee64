"""CMRR after the production trim, for one corner and one mismatch sample.

Trims at 27 C and 1.8 V on the corner's process, then measures at the corner's temperature
and supply with the 0.8 Vpp common-mode tone at both ends of the input range.
"""

import json
import math
import os
import sys
from pathlib import Path

from tools import ngspice, tone
from tools.trim_search import PINS, TrimError, bits, search

FREQUENCY = 20e3
CM_AMPLITUDE = 0.4        # 0.8 Vpp
TRIM_AMPLITUDE = 0.04     # search tone, small enough that the probe codes keep out linear
DM_AMPLITUDE = 5e-6        # keeps out under 20 mVpp at the open-loop gain's 20 kHz peak
EDGE = 0.05               # inputs stay 50 mV inside the rails
START = 200e-6
PERIODS = 4
SOURCE_OHMS = 1e3


def deck(header, netlist, root, code, mode, level, amplitude=CM_AMPLITUDE):
    """One transient: a common-mode ('cm') or differential ('dm') tone around `level`.

    It starts from the operating point with settle low, which is where the part sits once the
    servo and the pseudo-resistors have settled.
    """
    cm_amplitude = amplitude if mode == "cm" else 0.0
    dm_amplitude = DM_AMPLITUDE if mode == "dm" else 0.0
    stop = START + PERIODS / FREQUENCY
    lines = [
        f"cedrel {mode} tone at code {code}",
        header,
        f".include {netlist}",
        f".include {root}/spice/cedrel.spice",
        "vdd vdd 0 {vdd}",
        "ib vdd ibias 1u",
        f"vcm cm 0 dc {level} sin({level} {cm_amplitude} {FREQUENCY:g} 0 0 0)",
        f"vdm dm 0 dc 0 sin(0 {dm_amplitude} {FREQUENCY:g} 0 0 0)",
        "ep inp_s 0 vol='v(cm) + 0.5 * v(dm)'",
        "en inn_s 0 vol='v(cm) - 0.5 * v(dm)'",
        f"rp inp_s inp {SOURCE_OHMS:g}",
        f"rn inn_s inn {SOURCE_OHMS:g}",
        "vset settle_s 0 0",
        f"rset settle_s settle {SOURCE_OHMS:g}",
    ]
    for pin, level_bit in zip(PINS, bits(code)):
        lines.append(f"v{pin} {pin}_s 0 {{{level_bit} * vdd}}")
        lines.append(f"r{pin} {pin}_s {pin} {SOURCE_OHMS:g}")
    lines += [
        "xdut vdd 0 inp inn out ibias settle " + " ".join(PINS) + " cedrel",
        "cl out 0 2p",
        ".control",
        "set num_threads=1",
        f"tran 0.1u {stop:g} 0 0.2u",
        "wrdata tone.txt v(out) v(cm) v(dm)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


class Bench:
    def __init__(self, folder, header, netlist, root, amplitude=CM_AMPLITUDE):
        self.folder = Path(folder)
        self.amplitude = amplitude
        self.header = header
        self.netlist = netlist
        self.root = root
        self.count = 0

    def gain(self, code, mode, level):
        """Output phasor over input phasor at 20 kHz."""
        self.count += 1
        name = f"run{self.count:02d}_{mode}"
        ngspice.run(deck(self.header, self.netlist, self.root, code, mode, level, self.amplitude),
                    self.folder, name)
        time, (out, cm, dm) = tone.read_wrdata(self.folder / "tone.txt", 3)
        (self.folder / "tone.txt").rename(self.folder / f"{name}.txt")
        source = cm if mode == "cm" else dm
        output = tone.phasor(time, out, FREQUENCY, START, PERIODS)
        if mode == "dm":
            tone.check_linear(output, f"out in {name}")
        return output / tone.phasor(time, source, FREQUENCY, START, PERIODS)


def cmrr_db(differential, common):
    return 20 * math.log10(abs(differential) / abs(common))


def write_record(folder, **fields):
    """The sample's line of the production trim record, read by tools.trim_record."""
    (Path(folder) / "record.json").write_text(json.dumps(fields, indent=1) + "\n")


def main(folder):
    root = Path.cwd()
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # TRIM AT 27 C AND 1.8 V
    trim_header = ngspice.corner_header(os.environ["SIGNOFF_HEADER"], temp=27, vdd=1.8)
    trim = Bench(folder / "trim", trim_header, netlist, root, amplitude=TRIM_AMPLITUDE)
    reference = trim.gain(0, "dm", 0.9)
    result = search(lambda code: trim.gain(code, "cm", 0.9), reference)
    print(f"trim code {result.code} after {len(result.readings)} readings", file=sys.stderr)
    if result.beyond_range:
        print(f"the null at code {result.null:+.1f} lies beyond the trim range; the code is held at "
              f"{result.code:+d}", file=sys.stderr)

    # MEASURE AT THE CORNER
    corner_header = ngspice.corner_header(os.environ["SIGNOFF_HEADER"])
    measure = Bench(folder / "corner", corner_header, netlist, root)
    trimmed, untrimmed = [], []
    for level in (EDGE + CM_AMPLITUDE, vdd - EDGE - CM_AMPLITUDE):
        differential = measure.gain(result.code, "dm", level)
        trimmed.append(cmrr_db(differential, measure.gain(result.code, "cm", level)))
        untrimmed.append(cmrr_db(differential, measure.gain(0, "cm", level)))
        print(f"input at {level:.3f} V: trimmed {trimmed[-1]:.2f} dB, untrimmed {untrimmed[-1]:.2f} dB",
              file=sys.stderr)

    write_record(folder, status="beyond_range" if result.beyond_range else "ok", code=result.code,
                 null=round(result.null, 2), untrimmed_db=round(min(untrimmed), 3),
                 trimmed_db=round(min(trimmed), 3))
    print(f"trimmed_db = {min(trimmed):.3f}")
    print(f"untrimmed_db = {min(untrimmed):.3f}")


if __name__ == "__main__":
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        main(folder)
    except (ngspice.SimulationError, ValueError, TrimError, KeyError) as error:
        write_record(folder, status="failed", reason=str(error))
        print(f"cmrr: {error}", file=sys.stderr)
        sys.exit(1)
