"""Unit banks and device areas of the extracted core, and the kit's matching coefficients."""

import re
from pathlib import Path

from model.cedrel import Bank, Drawing

MIM = "sky130_fd_pr__cap_mim_m3_1"
GATES = {"gp": "inp", "gn": "inn"}
TAIL = "xpair_tail"
PARAMETER = re.compile(r"^\+?\s*(sw_mm_\w+)\s*=\s*\{?\s*([-+0-9.eE]+)")


class DrawingError(ValueError):
    pass


def instances(text, cell="cedrel_core"):
    """(nodes, model, parameters) of every instance line in `cell`, continuation lines joined."""
    lines, inside, found = [], False, False
    for raw in text.splitlines():
        line = raw.strip()
        if line.lower().startswith(".subckt"):
            inside = line.split()[1] == cell
            found = found or inside
            continue
        if line.lower().startswith(".ends"):
            inside = False
            continue
        if not inside or not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    if not found:
        raise DrawingError(f"the netlist has no subcircuit {cell}")
    result = []
    for line in lines:
        if not line[0] in "xX":
            continue
        words = line.split()
        positional = [word for word in words[1:] if "=" not in word]
        parameters = {}
        for word in words[1:]:
            if "=" in word:
                key, _, value = word.partition("=")
                parameters[key.lower()] = value
        result.append((positional[:-1], positional[-1], parameters))
    return result


def number(parameters, key, default=None):
    if key not in parameters:
        if default is None:
            raise DrawingError(f"instance without {key}")
        return default
    return float(parameters[key])


def bank(caps, what):
    """One Bank from a list of equal units; units of unequal size are a drawing error."""
    if not caps:
        raise DrawingError(f"no MIM units for {what}")
    sizes = {(number(p, "w"), number(p, "l")) for p in caps}
    if len(sizes) != 1:
        raise DrawingError(f"the units of {what} are not equal: {sorted(sizes)}")
    width, length = sizes.pop()
    count = sum(int(number(p, "mult", 1) * number(p, "m", 1)) for p in caps)
    return Bank(width, length, count)


def banks(items):
    """C, 2C, series capacitor and trim units for each gate, from the MIM instances."""
    caps = [(set(nodes), parameters) for nodes, model, parameters in items if model.lower() == MIM]
    result = {}
    for gate, source in GATES.items():
        result[f"c_{gate[1]}"] = bank([p for nodes, p in caps if nodes == {gate, source}], f"C on {gate}")
        result[f"c2_{gate[1]}"] = bank([p for nodes, p in caps if nodes == {gate, "vf"}], f"2C on {gate}")
        # a unit from the gate to vss is a load, not part of any bank
        others = {node for nodes, p in caps if gate in nodes for node in nodes} - {gate, source, "vf", "vss"}
        if len(others) != 1:
            raise DrawingError(f"expected one series node on {gate}, found {sorted(others) or 'none'}")
        node = others.pop()
        result[f"series_{gate[1]}"] = bank([p for nodes, p in caps if nodes == {gate, node}], f"Cs on {gate}")
        result[f"trim_unit_{gate[1]}"] = bank([p for nodes, p in caps if node in nodes and gate not in nodes],
                                             f"trim units on {node}")
    return result


def device_areas(items):
    """Gate area (um2) and model of the pair device and of the mirror device, the smaller side of each."""
    pair, load, models = {}, {}, set()
    for gate in GATES:
        side = [(nodes, model, p) for nodes, model, p in items
                if "nfet" in model and len(nodes) == 4 and nodes[1] == gate and TAIL in (nodes[0], nodes[2])]
        if not side:
            raise DrawingError(f"no pair device on {gate} with a terminal on {TAIL}")
        drains = {nodes[0] if nodes[2] == TAIL else nodes[2] for nodes, model, p in side}
        if len(drains) != 1:
            raise DrawingError(f"the pair device on {gate} has drains {sorted(drains)}")
        drain = drains.pop()
        mirror = [(nodes, model, p) for nodes, model, p in items
                  if "pfet" in model and len(nodes) == 4 and drain in (nodes[0], nodes[2])
                  and "vdd" in (nodes[0], nodes[2])]
        if not mirror:
            raise DrawingError(f"no mirror device on {drain}")
        pair[gate] = sum(number(p, "w") * number(p, "l") * number(p, "mult", 1) for nodes, model, p in side)
        load[gate] = sum(number(p, "w") * number(p, "l") * number(p, "mult", 1) for nodes, model, p in mirror)
        models.add(("pair", *{model for nodes, model, p in side}))
        models.add(("load", *{model for nodes, model, p in mirror}))
    if len(models) != 2 or any(len(entry) != 2 for entry in models):
        raise DrawingError(f"the pair and mirror devices mix models: {sorted(models)}")
    named = dict(models)
    return min(pair.values()), min(load.values()), named["pair"], named["load"]


def kit_coefficients(header):
    """sw_mm_* matching coefficients from the kit's global model file that the sign-off header includes."""
    includes = re.findall(r"(?m)^\.include\s+\"?([^\s\"]+models_global\.spice)", Path(header).read_text())
    if not includes:
        raise DrawingError(f"{header} includes no models_global.spice")
    coefficients = {}
    for line in Path(includes[0]).read_text().splitlines():
        match = PARAMETER.match(line.strip())
        if match:
            coefficients[match.group(1)] = float(match.group(2))
    return coefficients


def coefficient(coefficients, name):
    if name not in coefficients:
        raise DrawingError(f"the kit gives no {name}")
    return coefficients[name]


def read(netlist, header):
    items = instances(Path(netlist).read_text())
    coefficients = kit_coefficients(header)
    pair_area, load_area, pair_model, load_model = device_areas(items)
    return Drawing(**banks(items), pair_area=pair_area, load_area=load_area,
                   mim_coefficient=coefficient(coefficients, "sw_mm_cmim"),
                   pair_vt_coefficient=coefficient(coefficients, "sw_mm_vth0_" + pair_model),
                   load_vt_coefficient=coefficient(coefficients, "sw_mm_vth0_" + load_model))
