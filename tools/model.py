"""Model bench: block simulations at the corner, the model built from them, and its check on the transistors.

Prints range_over_sigma (trim range left beside the model's null over the null's sigma) and
cm_gain_error_db (model against the whole macro, signed in-phase common-mode gain at three codes
at least 16 steps from the null).
"""

import json
import math
import os
import sys
from pathlib import Path

from model import drawing as drawn
from model import equations as eq
from model.cedrel import Model, Parameters
from tools import cmrr, ngspice
from tools.trim_search import PINS, bits

FREQUENCY = 20e3
NOISE_FREQUENCY = 100e3
PROBES = (-32, 32)
PREFERENCE = (-32, 32, 48, -48, 24, -24, 40, -40, 56, -56, 16, -16, 63, -63)
DISTANCE = 16
OUT_SWING = 8e-3           # predicted out amplitude of each common-mode reading, inside tone.LINEAR_SWING
LARGEST_TONE = 0.04


class ModelError(RuntimeError):
    pass


def circuit(title, header, netlist, vf=None):
    """Core, stage 2 and bias with both gates reached through 1 F from drive sources, DC through 1 GH.

    gp rests at vb and gn at out, as the pseudo-resistors hold them; vf is the averager's own unless
    `vf` forces it through 1 Ohm at that DC level.
    """
    lines = [
        title,
        header,
        f".include {netlist}",
        "vdd vdd 0 {vdd}",
        "ib vdd ibias 1u",
        "vsettle settle 0 0",
        "vinp inp_s 0 dc 0.9 ac 0",
        "rinp inp_s inp 1k",
        "vinn inn_s 0 dc 0.9 ac 0",
        "rinn inn_s inn 1k",
    ]
    lines += [f"v{pin} {pin} 0 0" for pin in PINS]
    lines += [
        "xbias ibias settle vb vbn vbp vbr vbrn settle_b vdd 0 cedrel_bias",
        "lgp vb gp 1e9",
        "lgn out gn 1e9",
        "cgp gp drive_p 1",
        "cgn gn drive_n 1",
        "vdp drive_p 0 dc 0 ac 0",
        "vdn drive_n 0 dc 0 ac 0",
    ]
    if vf is not None:
        lines += [f"vvf vf_s 0 dc {vf:.6g} ac 0", "rvf vf_s vf 1"]
    lines += [
        "xcore inp inn vf vf gp gn out1 out vb vbn vbp vbr vbrn settle settle_b " + " ".join(PINS)
        + " vdd 0 cedrel_core",
        "xstage2 out1 out vbn settle_b vdd 0 cedrel_stage2",
        "cl out 0 2p",
        "cout1 out1 0 1e-18",
    ]
    return lines


def echo_complex(name, expression):
    return [f"let {name}_re = real({expression})", f"let {name}_im = imag({expression})",
            f"echo \"{name}_re = $&{name}_re\"", f"echo \"{name}_im = $&{name}_im\""]


def amplifier_deck(header, netlist):
    ac = f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"
    noise = f"lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g}"
    lines = circuit("cedrel model: averager, gates and amplifier noise", header, netlist)
    lines += [".control", "set num_threads=1", "op", "let vf_dc = v(vf)", "echo \"vf_dc = $&vf_dc\""]

    # AVERAGER, COMMON AND DIFFERENTIAL AT THE INPUTS
    lines += ["alter @vinp[acmag] = 1", "alter @vinn[acmag] = 1", ac]
    lines += echo_complex("averager", "v(vf)")
    lines += ["alter @vinp[acmag] = 0.5", "alter @vinn[acmag] = 0.5", "alter @vinn[acphase] = 180", ac]
    lines += echo_complex("averager_dm", "v(vf)")

    # EACH GATE DRIVEN ALONE
    lines += ["alter @vinp[acmag] = 0", "alter @vinn[acmag] = 0"]
    for gate, (driven, held) in {"p": ("vdp", "vdn"), "n": ("vdn", "vdp")}.items():
        lines += [f"alter @{driven}[acmag] = 1", f"alter @{held}[acmag] = 0", ac]
        for name, expression in (("out", "v(out)"), ("diode", "v(xcore.xpair_dn)"), ("vp", "v(gp)"),
                                 ("vn", "v(gn)"), ("ip", "i(vdp)"), ("in", "i(vdn)")):
            lines += echo_complex(f"{gate}_{name}", expression)

    # AMPLIFIER NOISE AT THE GATES
    # A one-point noise run leaves its spectrum as the current plot and makes no integrated one
    lines += ["alter @vdp[acmag] = 1", "alter @vdn[acmag] = 0", f"noise v(out) vdp {noise}",
              "let amplifier_noise = inoise_spectrum", "echo \"amplifier_noise = $&amplifier_noise\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitor_deck(header, netlist, vdd, vf):
    ac = f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"
    lines = circuit("cedrel model: input network capacitances", header, netlist, vf=vf)
    lines += [".control", "set num_threads=1", f"let w = 2 * pi * {FREQUENCY:g}"]
    lines += ["alter @vinp[acmag] = 1", ac, "let c_p = imag(i(vdp)) / w", "echo \"c_p = $&c_p\""]
    lines += ["alter @vinp[acmag] = 0", "alter @vinn[acmag] = 1", ac,
              "let c_n = imag(i(vdn)) / w", "echo \"c_n = $&c_n\""]
    lines += ["alter @vinn[acmag] = 0", "alter @vvf[acmag] = 1"]
    for code in (-63, 0, 63):
        for pin, level in zip(PINS, bits(code)):
            lines.append(f"alter v{pin} dc = {level * vdd:g}")
        name = f"m{-code}" if code < 0 else f"p{code}"
        lines += [ac, f"let c2p_{name} = imag(i(vdp)) / w", f"let c2n_{name} = imag(i(vdn)) / w",
                  f"echo \"c2p_{name} = $&c2p_{name}\"", f"echo \"c2n_{name} = $&c2n_{name}\""]

    # EACH GATE ALONE WITH OUT1 HELD, CODE 0
    # out1 barely moves in the circuit, since stage 2's Miller capacitor holds it, so holding it here
    # leaves the gates' coupling to out and out1 out of their own capacitance
    lines += [f"alter v{pin} dc = 0" for pin in PINS]
    lines += ["alter cout1 = 1", "alter @vvf[acmag] = 0"]
    for gate, (driven, held) in {"p": ("vdp", "vdn"), "n": ("vdn", "vdp")}.items():
        lines += [f"alter @{driven}[acmag] = 1", f"alter @{held}[acmag] = 0", ac]
        for name, expression in (("vp", "v(gp)"), ("vn", "v(gn)"), ("ip", "i(vdp)"), ("in", "i(vdn)")):
            lines += echo_complex(f"held_{gate}_{name}", expression)

    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


AMPLIFIER_FIGURES = ["vf_dc", "amplifier_noise"] + [
    f"{name}_{part}" for name in ["averager", "averager_dm"] + [
        f"{gate}_{probe}" for gate in "pn" for probe in ("out", "diode", "vp", "vn", "ip", "in")]
    for part in ("re", "im")]
CAPACITOR_FIGURES = ["c_p", "c_n"] + [
    f"c2{side}_{code}" for side in "pn" for code in ("m63", "p0", "p63")] + [
    f"held_{gate}_{probe}_{part}" for gate in "pn" for probe in ("vp", "vn", "ip", "in") for part in ("re", "im")]


def complex_figure(values, name):
    return complex(values[f"{name}_re"], values[f"{name}_im"])


def matrix(value, prefix):
    """Gate capacitance matrix: column g is the current into both gates per volt on gate g alone, over j w."""
    w = 2 * math.pi * FREQUENCY
    columns = {}
    for gate in "pn":
        driven = value(f"{prefix}{gate}_v{gate}")
        columns[gate] = [-value(f"{prefix}{gate}_i{side}") / (1j * w * driven) for side in "pn"]
    return ((columns["p"][0], columns["n"][0]), (columns["p"][1], columns["n"][1]))


def parameters(amplifier, capacitors, temperature):
    """Parameters from the two block runs' figures; a gate capacitance that is not positive is an error."""
    value = lambda name: complex_figure(amplifier, name)

    ct = matrix(lambda name: complex_figure(amplifier, name), "")
    ct_held = matrix(lambda name: complex_figure(capacitors, name), "held_")
    for what, values in (("out free", ct), ("out held", ct_held)):
        if values[0][0].real <= 0 or values[1][1].real <= 0:
            raise ModelError(f"gate capacitances with {what} read {values[0][0]:.3g} and {values[1][1]:.3g} F")
    for name in ("c_p", "c_n", "c2p_p0", "c2n_p0"):
        if capacitors[name] <= 0:
            raise ModelError(f"{name} reads {capacitors[name]:g} F")
    return Parameters(
        c_p=capacitors["c_p"], c_n=capacitors["c_n"],
        c2_p=capacitors["c2p_p0"], c2_n=capacitors["c2n_p0"],
        lsb=(capacitors["c2p_p63"] - capacitors["c2p_m63"]) / 126, ct=ct,
        averager_gain=value("averager"), averager_difference=value("averager_dm"),
        gain_p=value("p_out") / value("p_vp"), gain_n=value("n_out") / value("n_vn"),
        diode_alone=value("p_diode") / value("p_vp"),
        diode_together=value("p_diode") / value("p_vp") + value("n_diode") / value("n_vn"),
        temperature=temperature,
        ct_held=ct_held,
        amplifier_noise=amplifier["amplifier_noise"], source_ohms=cmrr.SOURCE_OHMS)


def choose_codes(nulls):
    """The first three codes of PREFERENCE at least DISTANCE steps from every null given."""
    codes = [code for code in PREFERENCE if all(abs(code - null) >= DISTANCE for null in nulls)]
    if len(codes) < 3:
        raise ModelError(f"fewer than three codes lie {DISTANCE} steps from the nulls {nulls}")
    return codes[:3]


def transistor_null(readings):
    low, high = readings[PROBES[0]], readings[PROBES[1]]
    if low == high:
        raise ModelError("the common-mode gain does not move with the code on the transistors")
    slope = (high - low) / (PROBES[1] - PROBES[0])
    return eq.null_code(low - PROBES[0] * slope, slope)


def compare(model, read):
    """Worst agreement over three codes; read(code, amplitude) gives the in-phase gain on the transistors."""
    tone = lambda code: min(LARGEST_TONE, OUT_SWING / max(abs(model.common_mode_gain(code)), 1e-12))
    transistors = {code: read(code, tone(code)) for code in PROBES}
    codes = choose_codes([model.null(), transistor_null(transistors)])
    for code in codes:
        if code not in transistors:
            transistors[code] = read(code, tone(code))
    errors = {code: eq.agreement_db(model.in_phase_common_mode(code), transistors[code]) for code in codes}
    return max(errors.values()), codes, transistors, errors


def main(folder):
    header_path = os.environ["SIGNOFF_HEADER"]
    header = Path(header_path).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])

    # BLOCKS
    amplifier = ngspice.figures(ngspice.run(amplifier_deck(header, netlist), folder, "amplifier"),
                                [name.lower() for name in AMPLIFIER_FIGURES])
    capacitors = ngspice.figures(
        ngspice.run(capacitor_deck(header, netlist, vdd, amplifier["vf_dc"]), folder, "capacitors"),
        CAPACITOR_FIGURES)
    model = Model(parameters(amplifier, capacitors, temperature), drawn.read(netlist, header_path))
    coverage = model.range_over_sigma()
    print(f"model: eps {model.eps:.4f}, null at code {model.null():+.2f}, null sigma "
          f"{model.null_sigma() * 1e15:.3f} fF, step {model.p.lsb * 1e15:.4f} fF, "
          f"input noise {model.input_noise() * 1e9:.1f} nV/rtHz at 100 kHz", file=sys.stderr)

    # TRANSISTORS
    bench = cmrr.Bench(folder / "transistors", header, netlist, Path.cwd())
    reference = bench.gain(0, "dm", 0.9)

    def read(code, amplitude):
        bench.amplitude = amplitude
        return eq.in_phase(bench.gain(code, "cm", 0.9), reference)

    error, codes, transistors, errors = compare(model, read)
    for code in codes:
        print(f"code {code:+d}: model {model.in_phase_common_mode(code):+.4e}, transistors "
              f"{transistors[code]:+.4e}, {errors[code]:.2f} dB", file=sys.stderr)

    record = {"eps": [model.eps.real, model.eps.imag], "null": model.null(),
              "null_sigma_f": model.null_sigma(), "lsb_f": model.p.lsb,
              "input_noise": model.input_noise(), "codes": codes,
              "model": {str(code): model.in_phase_common_mode(code) for code in codes},
              "transistors": {str(code): transistors[code] for code in codes}}
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"range_over_sigma = {coverage:.3f}")
    print(f"cm_gain_error_db = {error:.3f}")


if __name__ == "__main__":
    try:
        main(Path(os.environ["SIGNOFF_DIR"]))
    except (ngspice.SimulationError, ValueError, KeyError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
