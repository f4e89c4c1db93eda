"""Draws the multiplier array of spice/array.spice as a 4 x 4 common centroid into build/layout/array.gds."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path[:0] = [str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api" / "source" / "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# layers (layer, datatype)
ACTIV = (1, 0)
POLY = (5, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
NWELL = (31, 0)
PIN = {METAL3: (30, 2), METAL4: (50, 2)}
TEXT = {METAL3: (30, 25), METAL4: (50, 25)}

# routing pitches, um
TRACK = 0.6          # Metal3 tracks and Metal4 spines
TRACK_WIDTH = 0.3
DROP_WIDTH = 0.29    # Metal2, as wide as the via pads
BUS = 1.2
BUS_WIDTH = 0.6
STRAP = 1.64         # TopMetal1 may never be narrower (TM1.a)

# Column lines of every cell position, left to right. Inputs and outputs sit as mirror images
# about vcm, with supply lines between them and between the outputs and the cross lines.
# Empty positions between the phase lines, and around inputs and outputs, cut their coupling.
COLUMN = ["vss", "ph2b", "", "ph2", "", "ph1b", "", "ph1", "", "slot0", "slot1", "slot2", "slot3",
          "vdd", "", "inp", "", "vss", "", "outp", "", "vcm", "", "outn", "", "vss", "", "inn", "", "vdd"]
# Buses below the array, top to bottom, with the same shields
BUSES = ["vcm", "vss", "outp", "outn", "vdd", "inp", "inn", "vss", "ph1", "ph1b", "ph2", "ph2b"]
CELL_PORTS = ["inp", "inn", "outp", "outn", "ph1", "ph1b", "ph2", "ph2b", "cross", "rep", "vdd", "vss"]
PHASES = ["ph1", "ph1b", "ph2", "ph2b"]

# Thermometer order: (column, row) of cell k, and of the dummy. An exhaustive search at the
# drawn pitch (55.35 x 51.50 um) found no order whose first moment of cells 1 to n about the
# centre stays within 61 um for every n. This one keeps it within 75.6 um, one pitch diagonally,
# and every odd n at the least possible, half a pitch diagonally.
PLACE = {1: (1, 2), 2: (1, 0), 3: (2, 2), 4: (1, 3), 5: (2, 0), 6: (2, 1), 7: (2, 3), 8: (0, 0),
         9: (3, 2), 10: (0, 1), 11: (3, 3), 12: (0, 2), 13: (3, 0), 14: (0, 3), 15: (3, 1), 0: (1, 1)}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is no number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read_subckt(path, name):
    """Ports and instances of one subcircuit: (name, nodes, model, parameters)."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, devices, inside = None, [], False
    for line in lines:
        fields = line.split()
        if fields[0].lower() == ".subckt" and fields[1] == name:
            ports, inside = fields[2:], True
        elif fields[0].lower() == ".ends" and inside:
            break
        elif inside and fields[0][0].upper() == "X":
            nodes = [field for field in fields[1:] if "=" not in field]
            parameters = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
            devices.append((fields[0], nodes[:-1], nodes[-1], parameters))
    if ports is None:
        raise ValueError(f"{path}: no subcircuit {name}")
    return ports, devices


class Mos:
    def __init__(self, name, nodes, model, parameters):
        if len(nodes) != 4:
            raise ValueError(f"{name}: a MOS has four nodes, got {nodes}")
        self.name = name
        self.drain, self.gate, self.source, self.body = nodes
        self.kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}[model]
        self.w = number(parameters["w"]) * 1e6
        self.l = number(parameters["l"]) * 1e6
        self.ng = int(parameters.get("ng", "1"))

    def params(self):
        return {"w": f"{self.w:.4g}u", "l": f"{self.l:.4g}u", "ng": self.ng}


def read_cell(path=ROOT / "spice" / "cell.spice"):
    _, devices = read_subckt(path, "cell")
    mos = [Mos(*device) for device in devices if device[2].startswith("sg13_lv_")]
    capacitors = [device for device in devices if device[2] == "cap_cmim"]
    if len(capacitors) != 1:
        raise ValueError("the cell must hold exactly one cap_cmim")
    name, nodes, _, parameters = capacitors[0]
    unit = {"top": nodes[0], "bottom": nodes[1],
            "w": number(parameters["w"]) * 1e6, "l": number(parameters["l"]) * 1e6}
    return mos, unit


def read_array(path=ROOT / "spice" / "array.spice"):
    ports, devices = read_subckt(path, "array")
    cells = {}
    for name, nodes, model, _ in devices:
        if model == "cell":
            cells[int(name[1:])] = dict(zip(CELL_PORTS, nodes))
    dummies = [Mos(*device) for device in devices if device[2].startswith("sg13_lv_")]
    if sorted(cells) != list(range(16)):
        raise ValueError("the array must hold cells X0 to X15")
    return ports, cells, dummies


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.cache = {}

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, cell, spec, x1, y1, x2, y2):
        cell.shapes(self.layer(spec)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            self.cache[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cache[key]

    def without_buried_layer(self, pcell):
        """A static copy of the PCell without its nBuLay box, which leaves slivers narrower than
        NBL.a beside the buried layer that the deck derives from the wide NWell."""
        name = "ntap1_plain"
        if name not in self.cache:
            plain = self.layout.create_cell(name)
            for index in self.layout.layer_indexes():
                if self.layout.get_info(index).layer != 32:
                    plain.shapes(index).insert(pcell.shapes(index))
            self.cache[name] = plain
        return self.cache[name]

    def place(self, cell, child, x, y, mirror=False):
        cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(pya.DTrans.M0 if mirror else pya.DTrans.R0, pya.DVector(x, y))))

    def via(self, cell, bottom, top, x, y):
        one = {"vn_columns": 1, "vn_rows": 1, "vt1_columns": 1, "vt1_rows": 1, "vt2_columns": 1, "vt2_rows": 1}
        self.place(cell, self.pcell("via_stack", dict(one, b_layer=bottom, t_layer=top)), x, y)

    def label(self, cell, spec, text, x1, y1, x2, y2):
        self.box(cell, PIN[spec], x1, y1, x2, y2)
        cell.shapes(self.layer(TEXT[spec])).insert(pya.DText(text, pya.DTrans(pya.DVector((x1 + x2) / 2, (y1 + y2) / 2))))


def stripes(drawing, device_cell, spec):
    shapes = device_cell.shapes(drawing.layer(spec))
    return sorted({(round(s.dbox.left, 3), round(s.dbox.right, 3)) for s in shapes.each()})


def draw_device(drawing, cell, device, x, y, flip):
    """One transistor with its gate strap; returns its pins as (x, y, net) in cell coordinates.

    In the device's own frame the routing channel lies below (flip puts it above). The gate
    fingers are joined by a poly bar on the channel side, contacted left of the active.
    """
    child = drawing.pcell(device.kind, device.params())
    sign = -1 if flip else 1
    drawing.place(cell, child, x, y, mirror=flip)
    metal = stripes(drawing, child, METAL1)
    poly = stripes(drawing, child, POLY)
    if len(metal) != device.ng + 1 or len(poly) != device.ng:
        raise RuntimeError(f"{device.name}: unexpected PCell ({len(metal)} stripes, {len(poly)} fingers)")

    pins = []
    for index, (left, right) in enumerate(metal):
        centre = x + (left + right) / 2
        drawing.via(cell, "Metal1", "Metal2", centre, y + sign * 0.15)
        pins.append((centre, y + sign * 0.15, device.source if index % 2 == 0 else device.drain))

    # gate bar and contact
    drawing.box(cell, POLY, x - 0.6, y - sign * 0.48, x + poly[-1][1], y - sign * 0.15)
    drawing.via(cell, "GatPoly", "Metal2", x - 0.45, y - sign * 0.33)
    # the contact's own Metal1 is below the minimum area (M1.d)
    drawing.box(cell, METAL1, x - 0.595, y - sign * 0.13, x - 0.305, y - sign * 0.53)
    pins.append((x - 0.45, y - sign * 0.33, device.gate))
    width = child.dbbox().right if device.kind == "nmos" else child.dbbox().right - 0.31
    height = device.w / device.ng
    return pins, width, height


def draw_tap(drawing, cell, kind, net, x, y, flip):
    size = 0.78 if kind == "ptap1" else 1.0
    child = drawing.pcell(kind, {"w": f"{size}u", "l": f"{size}u"})
    if kind == "ntap1":
        child = drawing.without_buried_layer(child)
    drawing.place(cell, child, x, y, mirror=flip)
    centre_y = y + (-1 if flip else 1) * size / 2
    drawing.via(cell, "Metal1", "Metal2", x + size / 2, centre_y)
    return [(x + size / 2, centre_y, net)], size, size


def place_row(drawing, cell, entries, x, y, flip):
    """Devices and taps left to right from x; returns pins, right edge, tallest finger."""
    pins, tallest = [], 0.0
    for entry in entries:
        if isinstance(entry, Mos):
            x += 0.6
            found, width, height = draw_device(drawing, cell, entry, x, y, flip)
        else:
            found, width, height = draw_tap(drawing, cell, entry[0], entry[1], x, y, flip)
        pins += found
        tallest = max(tallest, height)
        x += width + 0.5
    return pins, x, tallest


def drop(drawing, cell, pin, track_y):
    x, y, _ = pin
    drawing.box(cell, METAL2, x - DROP_WIDTH / 2, y, x + DROP_WIDTH / 2, track_y)
    drawing.via(cell, "Metal2", "Metal3", x, track_y)


def channel_order(nets, supply, plates):
    """Tracks from the devices outwards: the plates, other local nets, phases, then inputs and
    outputs behind supply shields. Empty tracks between the phases, around inputs and outputs and
    between the two nets of each pair cut their coupling."""
    ends = ["A", "B", "C", "D", "cross"]
    local = [net for net in nets if net not in PHASES + ends + ["vdd", "vss"] + plates]
    phases = ["gap_l"]
    for net in PHASES:
        if net in nets:
            phases += [net, f"gap{len(phases)}"]
    return (plates + local + phases + ["cross", supply, "gap_a", "A", "gap_ab", "B", "gap_b", supply + "_", "gap_c",
                                       "C", "gap_cd", "D", "gap_d", supply + "__"])


def draw_unit(drawing, mos, unit):
    """The unit cell with its local routing. Nets A, B, C and D are its inp, inn, outp and outn,
    which the array joins to its lines. Returns the cell, its size and its track heights."""
    cell = drawing.layout.create_cell("unit")
    rename = {"inp": "A", "inn": "B", "outp": "C", "outn": "D"}
    for device in mos:
        device.drain, device.gate, device.source = (rename.get(n, n) for n in (device.drain, device.gate, device.source))
    plates = {unit["top"], unit["bottom"]}

    # Gating logic next to the column lines, then the switches and the plate dummies towards Ci,
    # so the plate tracks stay short and the lines reach the switches past the logic only.
    def order(device):
        nets = {device.drain, device.source}
        if not nets & plates:
            return 0
        return 1 if nets & {"C", "D"} else 2 if nets & {"A", "B"} else 3

    nmos = sorted((device for device in mos if device.kind == "nmos"), key=order)
    pmos = sorted((device for device in mos if device.kind == "pmos"), key=order)
    n_nets = sorted({n for d in nmos for n in (d.drain, d.gate, d.source)} | {"vss"}, key=str)
    p_nets = sorted({n for d in pmos for n in (d.drain, d.gate, d.source)} | {"vdd"}, key=str)
    # Each plate is the innermost track of one channel and the next of the other, so both plates
    # see the same neighbours and their straps to Ci cross no other track.
    n_tracks = channel_order(n_nets, "vss", [unit["bottom"], unit["top"]])
    p_tracks = channel_order(p_nets, "vdd", [unit["top"], unit["bottom"]])
    columns = set(PHASES) | {"cross", "A", "B", "C", "D", "vss", "vdd"}
    shared = [net for net in n_tracks if net in p_tracks and net.rstrip("_") not in columns
              and not net.startswith("gap")]

    # The column lines run on Metal4 over the gating logic at the left of the rows.
    strip = len(COLUMN) * TRACK + 0.3
    start = 0.9

    # NMOS: channel at the bottom, devices above it
    track_y = {}
    for index, net in enumerate(reversed(n_tracks)):
        track_y[("n", net)] = 0.45 + index * TRACK
    n_base = 0.45 + len(n_tracks) * TRACK + 0.6
    n_row = [("ptap1", "vss")] + nmos[: len(nmos) // 2] + [("ptap1", "vss")] + nmos[len(nmos) // 2:] + [("ptap1", "vss")]
    # PMOS: devices hang from p_base, channel above
    p_row = [("ntap1", "vdd")] + pmos[: len(pmos) // 2] + [("ntap1", "vdd")] + pmos[len(pmos) // 2:] + [("ntap1", "vdd")]
    n_height = max(device.w / device.ng for device in nmos)
    p_height = max(max(device.w / device.ng for device in pmos), 1.0)
    cap_height = unit["l"] + 1.2
    rows = max(n_height + 1.5 + p_height + 0.31, cap_height + 2.0)
    p_base = n_base + rows
    for index, net in enumerate(p_tracks):
        track_y[("p", net)] = p_base + 1.1 + index * TRACK
    height = p_base + 1.1 + len(p_tracks) * TRACK + 0.15

    n_pins, n_end, _ = place_row(drawing, cell, n_row, start, n_base, False)
    p_pins, p_end, _ = place_row(drawing, cell, p_row, start, p_base, True)
    drawing.box(cell, NWELL, start - 0.4, p_base - p_height - 0.31, p_end, p_base + 0.31)

    # plates: capacitor right of the devices
    cap_x = max(n_end, p_end) + 1.5 + 0.6
    cap_y = n_base + (rows - unit["l"]) / 2
    drawing.place(cell, drawing.pcell("cmim", {"w": f"{unit['w']:.4g}u", "l": f"{unit['l']:.4g}u"}), cap_x, cap_y)
    width = cap_x + unit["w"] + 0.6 + 0.6

    bottom_x = cap_x + 1.0
    bottom_y = track_y[("n", unit["bottom"])]
    drawing.box(cell, METAL5, bottom_x - 0.5, bottom_y - 0.3, bottom_x + 0.5, cap_y)
    drawing.via(cell, "Metal3", "Metal5", bottom_x, bottom_y)
    # a lone via pad on Metal4 is below the minimum area (M4.d)
    drawing.box(cell, METAL4, bottom_x - 0.25, bottom_y - 0.25, bottom_x + 0.25, bottom_y + 0.25)
    top_x = cap_x + unit["w"] - 1.0
    top_y = track_y[("p", unit["top"])]
    if top_y - 0.82 < cap_y + unit["l"] + 0.6 + 1.0:
        raise RuntimeError("the top plate's landing is too close to the bottom plate")
    drawing.box(cell, TOPMETAL1, top_x - STRAP / 2, cap_y + unit["l"] - 1.0, top_x + STRAP / 2, top_y)
    drawing.via(cell, "Metal5", "TopMetal1", top_x, top_y)
    drawing.via(cell, "Metal3", "Metal5", top_x, top_y)
    drawing.box(cell, METAL4, top_x - 0.25, top_y - 0.25, top_x + 0.25, top_y + 0.25)
    drawing.box(cell, METAL5, top_x - 0.31, top_y - 0.31, top_x + 0.31, top_y + 0.31)

    # drops, and the span of every track between its vias
    low, high = {}, {}

    def reach(key, x):
        low[key] = min(low.get(key, x), x - 0.3)
        high[key] = max(high.get(key, x), x + 0.3)

    reach(("n", unit["bottom"]), bottom_x)
    reach(("p", unit["top"]), top_x)
    for side, pins in (("n", n_pins), ("p", p_pins)):
        for pin in pins:
            drop(drawing, cell, pin, track_y[(side, pin[2])])
            reach((side, pin[2]), pin[0])

    # Each local spine sits inside both of its tracks' spans where it can, on the grid of the
    # column lines and right of them, since one in a gap between them would load its neighbours.
    taken = set(range(len(COLUMN)))
    spine_x = {}
    for net in sorted(shared, key=lambda net: low[("n", net)] + low[("p", net)]):
        first = max(low[("n", net)], low[("p", net)]) + 0.3
        last = min(high[("n", net)], high[("p", net)]) - 0.3
        index = max(0, round(((first + last) / 2 - 0.45) / TRACK))
        step = 0
        while index in taken or index < 0:
            step += 1
            index += step if step % 2 else -step
        taken.add(index)
        x = 0.45 + index * TRACK
        spine_x[net] = x
        reach(("n", net), x)
        reach(("p", net), x)

    # lines leave the cell at the left and cross the whole strip, so every cell reaches any of
    # its column lines; supply shields run as far as the inputs and outputs
    for key in list(low):
        if key[1].rstrip("_") in columns | {"rep"}:
            low[key] = 0.15
            high[key] = max(high[key], strip)
    for side, supply in (("n", "vss"), ("p", "vdd")):
        shielded = max(high[(side, net)] for net in "ABCD" if (side, net) in high)
        for suffix in ("", "_", "__"):
            low[(side, supply + suffix)] = 0.15
            high[(side, supply + suffix)] = max(high.get((side, supply + suffix), 0), shielded)
    for (side, net), y in track_y.items():
        if net.startswith("gap"):
            continue
        drawing.box(cell, METAL3, low[(side, net)], y - TRACK_WIDTH / 2, high[(side, net)], y + TRACK_WIDTH / 2)

    # local spines join the two channels
    for net, x in spine_x.items():
        bottom, top = track_y[("n", net)], track_y[("p", net)]
        drawing.box(cell, METAL4, x - TRACK_WIDTH / 2, bottom - 0.15, x + TRACK_WIDTH / 2, top + 0.15)
        drawing.via(cell, "Metal3", "Metal4", x, bottom)
        drawing.via(cell, "Metal3", "Metal4", x, top)
    return cell, width, height, track_y


def column_x(name):
    return 0.45 + COLUMN.index(name) * TRACK


def connections(nets, row):
    """Column line of every track that leaves the cell, and the ports its slot lines carry."""
    lines = {"A": nets["inp"], "B": nets["inn"], "C": nets["outp"], "D": nets["outn"]}
    lines.update({phase: phase for phase in PHASES})
    for suffix in ("", "_", "__"):
        lines["vss" + suffix] = "vss"
        lines["vdd" + suffix] = "vdd"
    slots = {}
    if nets["cross"] == "vss":
        lines["cross"] = "vss"
    else:
        lines["cross"] = f"slot{row}"
        slots[f"slot{row}"] = nets["cross"]
    if nets["rep"] == "rep":
        free = row if nets["cross"] == "vss" else (row + 1) % 4
        lines["rep"] = f"slot{free}"
        slots[f"slot{free}"] = nets["rep"]
    return lines, slots


def centroid_moments(pitch_x, pitch_y):
    moments = []
    x = y = 0.0
    for k in range(1, 16):
        column, row = PLACE[k]
        x += (column - 1.5) * pitch_x
        y += (row - 1.5) * pitch_y
        moments.append((k, x, y))
    return moments


def draw_output_dummies(drawing, top, dummies, bus_y, y, middle):
    """Output-side dummy lines below the buses, their drops going up to the buses."""
    nmos = [device for device in dummies if device.kind == "nmos"]
    pmos = [device for device in dummies if device.kind == "pmos"]
    estimate = sum(device.ng * (device.l + 0.38) + 1.1 for device in dummies) + 8
    x = middle - estimate / 2
    pins = []
    found, x, _ = place_row(drawing, top, [("ptap1", "vss"), nmos[0], ("ptap1", "vss")], x, y, True)
    pins += found
    well = x
    found, x, _ = place_row(drawing, top, [("ntap1", "vdd")] + pmos + [("ntap1", "vdd")], x + 0.5, y, True)
    pins += found
    tallest = max(max(device.w / device.ng for device in pmos), 1.0)
    drawing.box(top, NWELL, well + 0.1, y - tallest - 0.31, x, y + 0.31)
    found, x, _ = place_row(drawing, top, [("ptap1", "vss")] + nmos[1:] + [("ptap1", "vss")], x + 0.5, y, True)
    pins += found
    for pin in pins:
        drop(drawing, top, pin, bus_y[pin[2]])


def build(single=False, cell_netlist=ROOT / "spice" / "cell.spice", array_netlist=ROOT / "spice" / "array.spice"):
    drawing = Drawing()
    mos, unit = read_cell(cell_netlist)
    ports, cells, dummies = read_array(array_netlist)
    if single:
        ports = CELL_PORTS
        cells = {1: {port: port for port in CELL_PORTS}}
        place = {1: (0, 0)}
    else:
        place = PLACE
    unit_cell, width, height, track_y = draw_unit(drawing, mos, unit)
    top = drawing.layout.create_cell("cell" if single else "array")
    columns = 1 + max(column for column, _ in place.values())
    rows = 1 + max(row for _, row in place.values())

    # cells and their vias onto the column lines
    slot_ports = {}
    for k, (column, row) in place.items():
        x0, y0 = column * width, row * height
        drawing.place(top, unit_cell, x0, y0)
        lines, slots = connections(cells[k], row)
        for slot, port in slots.items():
            slot_ports[(column, slot)] = port
        for (side, net), y in track_y.items():
            if net in lines:
                drawing.via(top, "Metal3", "Metal4", x0 + column_x(lines[net]), y0 + y)

    # column lines and buses
    buses = [(net, -1.0 - index * BUS) for index, net in enumerate(BUSES) if net in ports]
    bus_y = {}
    for net, y in buses:
        bus_y.setdefault(net, y)
    lowest = min(y for _, y in buses) - BUS
    array_top = rows * height
    for column in range(columns):
        for index, line in enumerate(COLUMN):
            x = column * width + 0.45 + index * TRACK
            if line in bus_y:
                low = min(y for net, y in buses if net == line)
                drawing.box(top, METAL4, x - 0.15, low - 0.3, x + 0.15, array_top - 0.15)
                for net, y in buses:
                    if net == line:
                        drawing.via(top, "Metal3", "Metal4", x, y)
            elif (column, line) in slot_ports:
                drawing.box(top, METAL4, x - 0.15, lowest, x + 0.15, array_top - 0.15)
                drawing.label(top, METAL4, slot_ports[(column, line)], x - 0.15, lowest, x + 0.15, lowest + 0.6)
    # The plates of the last column face a set of column lines as every other plate does. Here
    # they are all vss.
    edge = columns * width
    strip = edge + len(COLUMN) * TRACK + 0.3
    for index, line in enumerate(COLUMN):
        if not line:
            continue
        x = edge + 0.45 + index * TRACK
        drawing.box(top, METAL4, x - 0.15, bus_y["vss"] - 0.3, x + 0.15, array_top - 0.15)
        drawing.via(top, "Metal3", "Metal4", x, bus_y["vss"])
    for net, y in buses:
        drawing.box(top, METAL3, 0.15, y - BUS_WIDTH / 2, strip - 0.15, y + BUS_WIDTH / 2)
    for net, y in bus_y.items():
        drawing.label(top, METAL3, net, 0.15, y - BUS_WIDTH / 2, 1.15, y + BUS_WIDTH / 2)

    if not single:
        draw_output_dummies(drawing, top, dummies, bus_y, lowest - 1.5, columns * width / 2)
    missing = set(ports) - set(bus_y) - set(slot_ports.values())
    if missing:
        raise RuntimeError(f"ports without a line: {sorted(missing)}")
    return drawing, top, width, height


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--single", action="store_true", help="one cell alone, for trials")
    parser.add_argument("-o", "--output", default=str(ROOT / "build" / "layout" / "array.gds"))
    arguments = parser.parse_args()
    drawing, top, width, height = build(arguments.single)
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(arguments.output)
    print(f"cell pitch {width:.2f} x {height:.2f} um, {top.name} {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
    if not arguments.single:
        print("first moment of cells 1 to n about the centre, um")
        for k, x, y in centroid_moments(width, height):
            print(f"  n = {k:2d}  x = {x:7.2f}  y = {y:7.2f}  |M| = {math.hypot(x, y):6.2f}")


if __name__ == "__main__":
    main()
