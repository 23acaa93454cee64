"""Write the drawn core's pinout from its port labels in Magic's .mag file."""

import argparse
import os
import re
import sys
from collections import namedtuple
from pathlib import Path

Label = namedtuple("Label", "text layer x1 y1 x2 y2 port")
Cell = namedtuple("Cell", "tech scale labels box")

UNITS_UM = {"nanometers": 1e-3, "angstroms": 1e-4}
CENTIMICRON_UM = 1e-2


def lambda_um(tech_path):
    """Size of one lambda in um, from the scalefactor of the tech file's first cifoutput style."""
    path = Path(tech_path)
    if not path.exists():
        raise ValueError(f"Magic tech file {path} is missing")
    in_output = False
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] == "cifoutput":
            in_output = True
        elif in_output and fields[0] == "scalefactor":
            try:
                value = float(fields[1])
            except (IndexError, ValueError):
                raise ValueError(f"{path}: unreadable line '{line.strip()}'") from None
            unit = fields[2] if len(fields) > 2 and not fields[2][0].isdigit() else None
            # Magic reads a bare scalefactor in centimicrons
            return value * UNITS_UM.get(unit, CENTIMICRON_UM)
        elif in_output and fields[0] == "end":
            break
    raise ValueError(f"{path} has no scalefactor in its cifoutput section")


def _integers(fields, where):
    try:
        return [int(field) for field in fields]
    except ValueError:
        raise ValueError(f"{where}: expected whole numbers in '{' '.join(fields)}'") from None


def _grow(box, x1, y1, x2, y2):
    if box is None:
        return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    return (min(box[0], x1, x2), min(box[1], y1, y2), max(box[2], x1, x2), max(box[3], y1, y2))


def _place(box, transform, array):
    """A subcell's box in the parent, grown by its array and moved by its transform."""
    x1, y1, x2, y2 = box
    if array:
        xlo, xhi, xsep, ylo, yhi, ysep = array
        across, up = (xhi - xlo) * xsep, (yhi - ylo) * ysep
        x1, x2 = (x1, x2 + across) if across >= 0 else (x1 + across, x2)
        y1, y2 = (y1, y2 + up) if up >= 0 else (y1 + up, y2)
    a, b, c, d, e, f = transform
    xs = [a * x + b * y + c for x, y in ((x1, y1), (x1, y2), (x2, y1), (x2, y2))]
    ys = [d * x + e * y + f for x, y in ((x1, y1), (x1, y2), (x2, y1), (x2, y2))]
    return min(xs), min(ys), max(xs), max(ys)


def parse_mag(text, name="cell"):
    """Tech, internal units per lambda, labels and bounding box of one .mag file, in internal units.

    The box spans the cell's own paint, its labels and its subcells' boxes, or the FIXED_BBOX
    property where the cell has one.
    """
    lines = text.splitlines()
    if not lines or lines[0].strip() != "magic":
        raise ValueError(f"{name} is not a Magic cell: its first line is not 'magic'")
    tech = None
    scale = (1, 1)
    section = None
    box = None
    fixed = None
    labels = []
    use = None
    ended = False

    def close_use():
        nonlocal box
        if use is None:
            return
        if "transform" not in use or "box" not in use:
            raise ValueError(f"{name}: subcell {use['name']} lacks its transform or box line")
        placed = _place(use["box"], use["transform"], use.get("array"))
        box = _grow(box, *placed)

    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        where = f"{name}:{number}"
        keyword = fields[0]
        if keyword == "<<":
            close_use()
            use = None
            if len(fields) != 3 or fields[2] != ">>":
                raise ValueError(f"{where}: garbled section line '{line.strip()}'")
            section = fields[1]
            ended = section == "end"
            continue
        if ended:
            raise ValueError(f"{where}: text after '<< end >>'")

        if keyword == "tech":
            tech = fields[1] if len(fields) > 1 else None
        elif keyword == "magscale":
            numerator, denominator = _integers(fields[1:3], where) if len(fields) == 3 else (0, 0)
            if numerator <= 0 or denominator <= 0:
                raise ValueError(f"{where}: garbled magscale line '{line.strip()}'")
            scale = (numerator, denominator)
        elif keyword == "use":
            close_use()
            if len(fields) < 2:
                raise ValueError(f"{where}: use line names no cell")
            use = {"name": fields[1]}
        elif use is not None and keyword == "transform":
            use["transform"] = _integers(fields[1:7], where) if len(fields) == 7 else None
            if use["transform"] is None:
                raise ValueError(f"{where}: a transform takes six numbers")
        elif use is not None and keyword == "box":
            if len(fields) != 5:
                raise ValueError(f"{where}: a box takes four numbers")
            use["box"] = _integers(fields[1:5], where)
        elif use is not None and keyword == "array":
            if len(fields) != 7:
                raise ValueError(f"{where}: an array takes six numbers")
            use["array"] = _integers(fields[1:7], where)
        elif keyword == "rect" and section not in ("checkpaint", "labels", "properties", None):
            if len(fields) != 5:
                raise ValueError(f"{where}: a rect takes four numbers")
            box = _grow(box, *_integers(fields[1:5], where))
        elif keyword in ("rlabel", "flabel"):
            labels.append(_label(fields, where))
            box = _grow(box, labels[-1].x1, labels[-1].y1, labels[-1].x2, labels[-1].y2)
        elif keyword == "port":
            if not labels or labels[-1].port is not None:
                raise ValueError(f"{where}: a port line must follow its label")
            index = _integers(fields[1:2], where) if len(fields) > 1 else None
            if not index:
                raise ValueError(f"{where}: a port line takes its number")
            labels[-1] = labels[-1]._replace(port=index[0])
        elif keyword == "string" and section == "properties" and len(fields) == 6 and fields[1] == "FIXED_BBOX":
            fixed = tuple(_integers(fields[2:6], where))

    if not ended:
        raise ValueError(f"{name} ends before its '<< end >>' line; the file is truncated")
    if tech is None:
        raise ValueError(f"{name} has no tech line")
    box = fixed or box
    if box is None or box[2] <= box[0] or box[3] <= box[1]:
        raise ValueError(f"{name} holds no geometry")
    return Cell(tech, scale, labels, box)


def _label(fields, where):
    """rlabel LAYER [s] x1 y1 x2 y2 POS TEXT, or flabel LAYER [s] x1 y1 x2 y2 POS FONT SIZE ROT DX DY TEXT."""
    rest = fields[2:]
    if rest and rest[0] == "s":
        rest = rest[1:]
    least = 6 if fields[0] == "rlabel" else 11
    if len(rest) < least:
        raise ValueError(f"{where}: {fields[0]} has too few fields")
    x1, y1, x2, y2 = _integers(rest[:4], where)
    return Label(" ".join(rest[least - 1:]), fields[1], x1, y1, x2, y2, None)


def subcircuit_ports(text, cell, name="netlist"):
    """Port names of .subckt `cell`, joining continuation lines and leaving parameters out."""
    joined = re.sub(r"\n\s*\+", " ", text)
    for line in joined.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == cell.lower():
            ports = [field for field in fields[2:] if "=" not in field]
            if not ports:
                raise ValueError(f"{name}: .subckt {cell} has no ports")
            return ports
    raise ValueError(f"{name} has no .subckt {cell}")


def pinout(cell, ports, unit_um):
    """Rows (pin, layer, x um, y um) in the order of `ports`, centres from the box's lower left corner.

    Every port must have a port label, and every port label must be one of `ports`.
    """
    labelled = [label for label in cell.labels if label.port is not None]
    names = {label.text for label in labelled}
    missing = [port for port in ports if port not in names]
    if missing:
        raise ValueError(f"no port label for {', '.join(missing)}")
    extra = sorted(names - set(ports))
    if extra:
        raise ValueError(f"port labels {', '.join(extra)} are not ports of the subcircuit")
    left, bottom = cell.box[0], cell.box[1]
    rows = []
    for port in ports:
        for label in labelled:
            if label.text == port:
                x = ((label.x1 + label.x2) / 2 - left) * unit_um
                y = ((label.y1 + label.y2) / 2 - bottom) * unit_um
                rows.append((port, label.layer, x, y))
    return rows


def unit_um(cell, tech_path):
    """Size of one internal unit in um: lambda scaled by magscale."""
    numerator, denominator = cell.scale
    return lambda_um(tech_path) * numerator / denominator


def table(rows, headings):
    widths = [max(len(str(cell)) for cell in column) for column in zip(headings, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(f"{text:<{width}}" for text, width in zip(headings, widths)).rstrip(), rule]
    for row in rows:
        lines.append("  ".join(f"{text:<{width}}" for text, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return lines


def document(cell_name, cell, rows, unit, command, source):
    width = (cell.box[2] - cell.box[0]) * unit
    height = (cell.box[3] - cell.box[1]) * unit
    origin = (-cell.box[0] * unit, -cell.box[1] * unit)
    lines = [
        f".. Generated by tools/pinout.py ({command}) from {source}; edit the layout, not this file.",
        "",
        "Core pinout",
        "-----------",
        "",
        f"The drawn core ``{cell_name}`` is {width:.3f} um wide and {height:.3f} um high, "
        f"{width * height:,.0f} um2 by its bounding box. Each pin is a port label in the layout, "
        "and its position is the label's centre in um from the lower left corner of that box, "
        f"where the cell's own origin lies at ({origin[0]:.3f}, {origin[1]:.3f}).",
        "",
    ]
    lines += table([(pin, layer, f"{x:.3f}", f"{y:.3f}") for pin, layer, x, y in rows],
                   ["Pin", "Layer", "x (um)", "y (um)"])
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cell", default="cedrel_core")
    parser.add_argument("--mag", default="build/layout/cedrel_core.mag")
    parser.add_argument("--netlist", default="spice/cedrel_core.spice")
    parser.add_argument("--output", default="doc/pinout.rst")
    arguments = parser.parse_args()

    mag = Path(arguments.mag)
    if not mag.exists():
        raise ValueError(f"{mag} is missing; run 'make layout' first")
    cell = parse_mag(mag.read_text(), str(mag))
    tech_path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / cell.tech / "libs.tech" / "magic" / f"{cell.tech}.tech"
    unit = unit_um(cell, tech_path)
    netlist = Path(arguments.netlist)
    if not netlist.exists():
        raise ValueError(f"netlist {netlist} is missing")
    ports = subcircuit_ports(netlist.read_text(), arguments.cell, str(netlist))
    rows = pinout(cell, ports, unit)
    text = document(arguments.cell, cell, rows, unit, "make pinout", mag)
    Path(arguments.output).write_text(text)
    print(f"pinout: {len(rows)} pins of {arguments.cell} written to {arguments.output}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"pinout: {error}", file=sys.stderr)
        sys.exit(1)
