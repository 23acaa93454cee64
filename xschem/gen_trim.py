#!/usr/bin/env python3
"""Write cedrel_trim.sch, the signed capacitor trim on the gp side and its dummy on the gn side."""

import os

HERE = os.path.dirname(os.path.abspath(__file__))
OUT = os.path.join(HERE, "cedrel_trim.sch")

SERIES_SIZE = 9.15      # Cs, W = L in um
UNIT_SIZE = 2           # Cu, W = L in um
PASS_N = 1.26           # vf gate nfet_01v8_lvt, um per unit
PASS_N_LENGTH = 0.25
PASS_P = 1.26           # vf gate pfet_01v8_lvt, um per unit
PASS_P_LENGTH = 0.42
OFF_FINGER = 0.42       # vss switch, um per unit
UNITS_PER_ROW = 32
WIDE_FINGER = 13.44     # the kit bins on total W, so a finger must stay in the bin of the total (7 um and up)

# group name, unit count, trim bit (None for the 64 group and the extra unit)
GROUPS = [("64", 64, None), ("32", 32, 5), ("16", 16, 4), ("8", 8, 3),
          ("4", 4, 2), ("2", 2, 1), ("1", 1, 0), ("x", 1, None)]

PORTS = [("iopin", "gp"), ("iopin", "gn"), ("ipin", "vf"), ("ipin", "vb"), ("ipin", "vbr"),
         ("ipin", "trim_sign")] + [("ipin", f"trim_mag{i}") for i in range(5, -1, -1)] + \
        [("ipin", "settle"), ("ipin", "settle_b"), ("iopin", "vdd"), ("iopin", "vss")]

MOS_AREAS = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
             'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
             'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0}')

lines = []
label_count = 0


def fmt(value):
    return f"{value:.4g}"


def text(string, x, y, size=0.2):
    lines.append(f"T {{{string}}} {x} {y} 0 0 {size} {size} {{}}")


def label(net, x, y, flip=0):
    global label_count
    label_count += 1
    lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{label_count} lab={net}}}")


def mos(kind, name, x, y, drain, gate, source, bulk, width, length, fingers=1):
    """kind is an nfet_01v8 or pfet_01v8 flavour; for a pfet the top pin is the source."""
    lines.append(f"C {{sky130_fd_pr/{kind}.sym}} {x} {y} 0 0 {{name={name} W={fmt(width)} L={fmt(length)} "
                 f"nf={fingers} mult=1 model={kind} spiceprefix=X\n{MOS_AREAS}")
    top, bottom = (drain, source) if kind.startswith("nfet") else (source, drain)
    label(top, x + 20, y - 30, 1)
    label(gate, x - 20, y, 0)
    label(bottom, x + 20, y + 30, 1)
    label(bulk, x + 20, y, 1)


def mim(name, x, y, top, bottom, size):
    lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 "
                 f"W={fmt(size)} L={fmt(size)} MF=1 spiceprefix=X}}")
    label(top, x, y - 30, 0)
    label(bottom, x, y + 30, 0)



def inverter(tag, x, y, inp, out):
    mos("pfet_01v8", f"MP{tag}", x, y, out, inp, "vdd", "vdd", 0.84, 0.15)
    mos("nfet_01v8", f"MN{tag}", x, y + 120, out, inp, "vss", "vss", 0.42, 0.15)


def xnor(tag, x, y, a, a_b, b, b_b, out):
    """Complementary XNOR, out low when exactly one of a, b is high."""
    mid = f"xnor_p{tag}"
    mos("pfet_01v8", f"MPX{tag}a", x, y, mid, a, "vdd", "vdd", 0.84, 0.15)
    mos("pfet_01v8", f"MPX{tag}b", x + 120, y, mid, b_b, "vdd", "vdd", 0.84, 0.15)
    mos("pfet_01v8", f"MPX{tag}c", x, y + 120, out, a_b, mid, "vdd", 0.84, 0.15)
    mos("pfet_01v8", f"MPX{tag}d", x + 120, y + 120, out, b, mid, "vdd", 0.84, 0.15)
    mos("nfet_01v8", f"MNX{tag}a", x, y + 240, out, a, f"xnor_n{tag}a", "vss", 0.42, 0.15)
    mos("nfet_01v8", f"MNX{tag}b", x, y + 360, f"xnor_n{tag}a", b_b, "vss", "vss", 0.42, 0.15)
    mos("nfet_01v8", f"MNX{tag}c", x + 120, y + 240, out, a_b, f"xnor_n{tag}b", "vss", 0.42, 0.15)
    mos("nfet_01v8", f"MNX{tag}d", x + 120, y + 360, f"xnor_n{tag}b", b, "vss", "vss", 0.42, 0.15)


def fingers(width):
    """Narrow fingers on a wide device select a bin with nonphysical parameters."""
    return max(1, round(width / WIDE_FINGER))


def side(prefix, gate_net, x_net, bottom_prefix, gates, x0, y0):
    """One Cs plus 128 units and their switches; gates maps group name to (on gate, off gate)."""
    mim(f"CS{prefix}", x0, y0, gate_net, x_net, SERIES_SIZE)
    text(f"Cs: {SERIES_SIZE}x{SERIES_SIZE}, about 172 fF for a 1.09 fF step (0.026 % of 2C = 4 pF). One plate, so the step follows a large plate and not the unit edge", x0 + 40, y0 - 20)
    y = y0 + 160
    for group, count, _ in GROUPS:
        bottom = f"{bottom_prefix}{group}"
        text(f"group {group}: {count} separate 2x2 units of about 9.2 fF, each with its own mismatch draw", x0, y - 70)
        for unit in range(count):
            column, row = unit % UNITS_PER_ROW, unit // UNITS_PER_ROW
            mim(f"CU{prefix}{group}_{unit + 1}", x0 + 60 * column, y + 140 * row, x_net, bottom, UNIT_SIZE)
        xs = x0 + 60 * UNITS_PER_ROW + 100
        on_gate, off_gate = gates[group]
        n_width, p_width, off_width = PASS_N * count, PASS_P * count, OFF_FINGER * count
        mos("nfet_01v8_lvt", f"MON{prefix}{group}", xs, y, "vf", on_gate, bottom, "vss",
            n_width, PASS_N_LENGTH, fingers(n_width))
        mos("pfet_01v8_lvt", f"MOP{prefix}{group}", xs + 200, y, bottom, off_gate, "vf", "vdd",
            p_width, PASS_P_LENGTH, fingers(p_width))
        mos("nfet_01v8", f"MOFF{prefix}{group}", xs + 400, y, bottom, off_gate, "vss", "vss",
            off_width, 0.15, fingers(off_width))
        text(f"vf gate nfet, {PASS_N} um per unit at L {PASS_N_LENGTH}: stronger near mid-supply at ss_cold "
             f"than L 0.15 and a quarter of its leakage at 125 C", xs - 40, y + 50)
        text(f"vf gate pfet, {PASS_P} um per unit at L {PASS_P_LENGTH}: gate under 27 kOhm per unit at ss_cold "
             f"from 0.05 V to VDD - 0.05 V, L 0.35 leaks 4x more near VDD at 125 C", xs + 160, y + 80)
        text(f"vss switch, {OFF_FINGER} um per unit: full gate drive at 0 V", xs + 440, y + 50)
        y += 140 * ((count - 1) // UNITS_PER_ROW + 1) + 80
    return y


# PORTS
lines += ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
text("cedrel_trim: signed capacitor trim on the gp side, mid-scale dummy on the gn side", -1400, -1200, 0.3)
text("Generated by gen_trim.py, edit the script and not this file", -1400, -1160, 0.25)
for index, (kind, net) in enumerate(PORTS):
    lines.append(f"C {{devices/{kind}.sym}} -1400 {-1080 + 30 * index} 0 0 {{name=p{index + 1} lab={net}}}")

# DECODE
text("DECODE", -1400, -500, 0.3)
inverter("S1", -1400, -400, "trim_sign", "sign_b")
inverter("S2", -1280, -400, "sign_b", "sign_buf")
text("sign inverters: minimum, the load is static", -1400, -200)
text("Each group's on drives the vf gate's nfet and its off drives that gate's pfet and the vss switch", -1400, -170)
on_off = {"64": ("sign_b", "sign_buf"), "x": ("sign_buf", "sign_b")}
xd = -1100
for group, count, bit in GROUPS:
    if bit is None:
        continue
    pin = f"trim_mag{bit}"
    inverter(f"I{group}", xd, -400, pin, f"mag_b{group}")
    xnor(group, xd + 120, -400, pin, f"mag_b{group}", "sign_buf", "sign_b", f"off{group}")
    inverter(f"O{group}", xd + 360, -400, f"off{group}", f"on{group}")
    text(f"bit {bit}: on{group} = {pin} xor trim_sign, off{group} its complement, minimum static CMOS", xd, -480)
    on_off[group] = (f"on{group}", f"off{group}")
    xd += 500

# TRIM SIDE
text("TRIM SIDE", 0, -100, 0.3)
y_end = side("P", "gp", "xp", "bp", on_off, 0, 0)

# DUMMY SIDE
dummy = {group: ("vdd", "vss") if group == "64" else ("vss", "vdd") for group, _, _ in GROUPS}
y_dummy = y_end + 200
text("DUMMY SIDE, held at mid-scale so gn sees the same load and switch drift", 0, y_dummy - 100, 0.3)
text("Same three switches per group as the trim side, gates tied to the rails, so vf and the bottom plates carry the same junctions", 0, y_dummy - 60)
side("N", "gn", "xn", "bn", dummy, 0, y_dummy)

# X NODE BIAS
xb = -1400
for prefix, x_net in (("P", "xp"), ("N", "xn")):
    yb = 400 if prefix == "P" else y_dummy + 400
    text(f"BIAS {x_net.upper()}", xb, yb - 100, 0.3)
    mos("pfet_01v8", f"MPR{prefix}", xb, yb, "vb", "vbr", x_net, "vdd", 0.42, 6)
    text("pseudo-resistor: the gp device at vbr, 5 to 7 GOhm at every corner", xb + 60, yb + 40)
    mos("nfet_01v8", f"MSN{prefix}", xb + 300, yb, x_net, "settle", "vb", "vss", 0.42, 0.15)
    mos("pfet_01v8", f"MSP{prefix}", xb + 300, yb + 150, "vb", "settle_b", x_net, "vdd", 0.42, 0.15)
    text("settle gate: minimum transmission gate", xb + 360, yb + 40)


with open(OUT, "w") as handle:
    handle.write("\n".join(lines) + "\n")
