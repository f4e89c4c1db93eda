"""Capacitors of a simulated SPICE netlist, flattened, for the drawn capacitor ratio."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from chequer import record

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
GROUND = {"0", "gnd"}


class NetlistError(ValueError):
    pass


def value(text, parameters=None):
    """A number with a SPICE scale, or a product of numbers and .param names in braces ({25f*lines})."""
    text = text.strip().lower()
    if text.startswith("{") and text.endswith("}"):
        product = 1.0
        for factor in text[1:-1].split("*"):
            factor = factor.strip()
            if re.fullmatch(r"[a-z_]\w*", factor):
                if parameters is None or factor not in parameters:
                    raise NetlistError(f"{text!r}: no .param {factor}")
                product *= value(parameters[factor])
            else:
                product *= value(factor)
        return product
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkg])?[a-z]*", text)
    if not match:
        raise NetlistError(f"{text!r} is no number")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


@dataclass
class Capacitor:
    path: str       # instance path, as x1.xar.x66
    kind: str       # cap_cmim, cparasitic or C
    nodes: tuple
    farad: float
    width_um: float = 0.0
    length_um: float = 0.0


def _lines(path, seen, title=False):
    path = Path(path)
    if path in seen:
        return []
    seen.add(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from None
    lines = []
    # a deck's first line is its title
    for raw in text.splitlines()[1 if title else 0:]:
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = line.split(";")[0].split(" $ ")[0].rstrip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: continuation without a line")
            lines[-1] += " " + line[1:]
        elif line.lower().startswith(".include"):
            name = line.split(None, 1)[1].strip().strip("'\"")
            lines += _lines(path.parent / name, seen)
        else:
            lines.append(line)
    return lines


def _parameters(fields):
    return {key.lower(): text for key, text in (field.split("=", 1) for field in fields if "=" in field)}


def read(path):
    """Top-level lines and subcircuits (ports, lines) of a deck and its includes."""
    top, subcircuits, current = [], {}, None
    in_control = False
    for line in _lines(path, set(), title=True):
        fields = line.replace("(", " ").replace(")", " ").split()
        word = fields[0].lower()
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        elif in_control:
            continue
        elif word == ".subckt":
            current = fields[1].lower()
            subcircuits[current] = ([f.lower() for f in fields[2:] if "=" not in f], [])
        elif word == ".ends":
            current = None
        elif current is not None:
            subcircuits[current][1].append(fields)
        else:
            top.append(fields)
    return top, subcircuits


def _top_parameters(top):
    # the last definition stands, as in ngspice
    params = {}
    for fields in top:
        if fields[0].lower() == ".param":
            params.update(_parameters(fields[1:]))
    return params


def parameters(path, names):
    """Values of the named top-level .params of a deck or include file; a missing one fails."""
    top, _ = read(path)
    params = _top_parameters(top)
    missing = [name for name in names if name.lower() not in params]
    if missing:
        raise NetlistError(f"{path}: no .param {', '.join(missing)}")
    return {name: value(params[name.lower()], params) for name in names}


def capacitors(path):
    """Every capacitor of the deck at path, with its nodes named from the top level."""
    top, subcircuits = read(path)
    found = []
    params = _top_parameters(top)

    def walk(lines, nets, prefix, depth):
        if depth > 20:
            raise NetlistError("subcircuits nest too deep")
        for fields in lines:
            name = fields[0].lower()

            def net(node):
                node = node.lower()
                return node if node in GROUND else nets.get(node, prefix + node)

            if name.startswith("c"):
                nodes = [f for f in fields[1:] if "=" not in f]
                if len(nodes) < 3:
                    raise NetlistError(f"{fields[0]}: a capacitor needs two nodes and a value")
                found.append(Capacitor(prefix + name, "C", (net(nodes[0]), net(nodes[1])), value(nodes[2], params)))
            elif name.startswith("x"):
                nodes = [f for f in fields[1:] if "=" not in f]
                model, nodes = nodes[-1].lower(), nodes[:-1]
                parameters = _parameters(fields[1:])
                if model == "cap_cmim":
                    width, length = value(parameters["w"], params) * 1e6, value(parameters["l"], params) * 1e6
                    found.append(Capacitor(prefix + name, model, (net(nodes[0]), net(nodes[1])),
                                           record.mim(width, length), width, length))
                elif model == "cparasitic":
                    found.append(Capacitor(prefix + name, model, (net(nodes[0]), net(nodes[1])),
                                           value(parameters["c"], params)))
                elif model in subcircuits:
                    ports, body = subcircuits[model]
                    if len(ports) != len(nodes):
                        raise NetlistError(f"{fields[0]}: {len(nodes)} nodes for {model} of {len(ports)} ports")
                    walk(body, {port: net(node) for port, node in zip(ports, nodes)}, prefix + name + ".", depth + 1)

    walk(top, {}, "", 0)
    return found


@dataclass
class Ratio:
    ci: float
    cout: float
    units: int
    load: float
    between: float
    to_others: float


def drawn_ratio(path, array_path="xmix.xar.", outp="outp", outn="outn"):
    """Ci from the array's MIM units, and Cout as the equation takes it: capacitance between the
    outputs counts whole, and each output's capacitance to any other node counts a quarter of the
    sum of both sides, as half of one side's."""
    every = capacitors(path)
    units = [c for c in every if c.kind == "cap_cmim" and c.path.startswith(array_path)]
    if not units:
        raise NetlistError(f"{path}: no cap_cmim inside {array_path.rstrip('.')}")
    sizes = {(round(c.width_um, 4), round(c.length_um, 4)) for c in units}
    if len(sizes) != 1:
        raise NetlistError(f"{path}: the array's units differ in size: {sorted(sizes)}")
    ci = units[0].farad

    outputs = {outp, outn}
    between = sum(c.farad for c in every if set(c.nodes) == outputs)
    others = sum(c.farad for c in every
                 if len(outputs & set(c.nodes)) == 1 and c not in units)
    load = sum(c.farad for c in every if set(c.nodes) == outputs and c.kind == "cap_cmim")
    if load == 0:
        raise NetlistError(f"{path}: no load capacitor between {outp} and {outn}")
    cout = between + others / 4
    if not (math.isfinite(ci) and math.isfinite(cout)):
        raise NetlistError(f"{path}: capacitances are not finite")
    return Ratio(ci, cout, len(units), load, between, others)
