"""Draws the multiplier array of spice/array.spice as a 4 x 4 common centroid into build/layout/array.gds."""

import argparse
import itertools
import math
import os
import re
import sys
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path[:0] = [str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api" / "source" / "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# layers (layer, datatype)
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

# routing, um
TRACK = 0.6          # Metal3 tracks and Metal4 spines
TRACK_WIDTH = 0.3
DROP_WIDTH = 0.29    # as wide as the via pads
ROW_GAP = 1.2        # from a row's base to its nearest track
GAP = 0.3            # between neighbouring devices of a row
STRAP = 1.64         # TopMetal1 may never be narrower (TM1.a)
M4_SPACE = 0.21
M5_SPACE = 0.21
CAP_METAL5 = 0.6     # Ci's Metal5 past its MIM
STRAP_METAL5 = 0.3
PLATE_DEPTH = 1.0    # plate stripes are joined this far inside their row

CELL_PORTS = ["inp", "inn", "outp", "outn", "ph1", "ph1b", "ph2", "ph2b", "cross", "rep", "vdd", "vss"]

# Upper channel tracks, bottom to top, each with its pitch from the one below, between the NMOS row
# below and the PMOS row above. Positions p0 to p3 carry the cross line of the cell in that column
# and p4 the dummy's rep. Lines through a whole row of cells sit at twice the pitch, each pair
# mirrored about a vcm track behind supply shields. ph2b drives NMOS gates only.
UPPER = ([(net, 0.6) for net in ("p0", "p1", "p2", "p3", "p4", "rep", "crs", "na1", "nc1", "rep_b", "crs_b")]
         + [("ph2b", 0.9)]
         + [(net, 1.2) for net in ("vss_a", "outp", "vcm_o", "outn", "vdd_a", "inp", "vcm_i", "inn", "vss_b",
                                   "ph2", "ph1b", "ph1", "vdd_b")])
# lower channel, gating logic only
LOWER = ["vdd", "cross", "crossb", "rep_b", "crs_b", "rep", "crs", "na1", "nc1", "vss"]
# upper tracks through a whole row of cells
ROW_TRACKS = {"outp": ["outp"], "outn": ["outn"], "inp": ["inp"], "inn": ["inn"], "vcm": ["vcm_o", "vcm_i"],
              "vss": ["vss_a", "vss_b"], "vdd": ["vdd_a", "vdd_b"],
              "ph1": ["ph1"], "ph1b": ["ph1b"], "ph2": ["ph2"], "ph2b": ["ph2b"]}
# The plate swap is a choice of via. Every drop of the cell's own inp, inn, outp or outn crosses
# all three tracks of its group, and the array puts the via on one of them.
GROUPS = dict.fromkeys("AB", ("inp", "vcm_i", "inn")) | dict.fromkeys("CD", ("outp", "vcm_o", "outn"))
# Row spines beside the array, from its edge outwards, as mirror images. Every row track reaches
# past the far edge as far as its spine stands off the near one. The two empty places on the right
# hold the short ph2b and ph2 spines of the right output dummies.
SPINES = {"left": ["vss", "outp", "vdd", "inp", "ph2b", "ph2", "vcm"],
          "right": ["vss", "outn", "vdd", "inn", "", "", "ph1b", "ph1"]}
SPINE_PITCH = 1.2
# channel of the output dummies below the array
DUMMY_TRACKS = ["out", "vss", "vdd", "ph2b", "ph2"]
# via from a drop's metal up to its track
DROP_VIA = {"Metal2": ("Metal2", "Metal3"), "Metal4": ("Metal3", "Metal4")}

# Thermometer order: (column, row) of cell k, and of the dummy. At the drawn pitch (30.10 x 49.51 um)
# no order keeps the first moment of cells 1 to n about the centre below 51.49 um (one and a half
# columns by half a row) for every n. This one reaches that bound, puts codes 7 and 8, between
# which the calibration alternates, at the least possible (half a pitch diagonally, and zero),
# keeps the dummy at the centre, and has the least sum of moments of such orders.
PLACE = {1: (2, 1), 2: (1, 3), 3: (0, 0), 4: (3, 3), 5: (1, 0), 6: (2, 3), 7: (2, 0), 8: (1, 2),
         9: (3, 1), 10: (0, 3), 11: (3, 0), 12: (0, 2), 13: (3, 2), 14: (0, 1), 15: (2, 2), 0: (1, 1)}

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
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    ports, devices, inside = None, [], False
    for fields in map(str.split, lines):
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
    _, nodes, _, parameters = capacitors[0]
    size = {key: number(parameters[key]) * 1e6 for key in ("w", "l")}
    return mos, {"top": nodes[0], "bottom": nodes[1], **size}


def read_array(path=ROOT / "spice" / "array.spice"):
    ports, devices = read_subckt(path, "array")
    cells = {int(name[1:]): dict(zip(CELL_PORTS, nodes)) for name, nodes, model, _ in devices if model == "cell"}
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

    def line(self, cell, x1, x2, y):
        self.box(cell, METAL3, x1, y - TRACK_WIDTH / 2, x2, y + TRACK_WIDTH / 2)

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            self.cache[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cache[key]

    def without_buried_layer(self, pcell):
        # The PCell's own nBuLay box leaves slivers narrower than NBL.a beside the buried layer
        # that the deck derives from the wide NWell, so a static copy without it is placed.
        if "ntap1_plain" not in self.cache:
            plain = self.layout.create_cell("ntap1_plain")
            for index in self.layout.layer_indexes():
                if self.layout.get_info(index).layer != 32:
                    plain.shapes(index).insert(pcell.shapes(index))
            self.cache["ntap1_plain"] = plain
        return self.cache["ntap1_plain"]

    def place(self, cell, child, x, y, mirror=False):
        transform = pya.DTrans(pya.DTrans.M0 if mirror else pya.DTrans.R0, pya.DVector(x, y))
        cell.insert(pya.DCellInstArray(child.cell_index(), transform))

    def via(self, cell, bottom, top, x, y):
        one = {"vn_columns": 1, "vn_rows": 1, "vt1_columns": 1, "vt1_rows": 1, "vt2_columns": 1, "vt2_rows": 1}
        self.place(cell, self.pcell("via_stack", dict(one, b_layer=bottom, t_layer=top)), x, y)

    def label(self, cell, spec, text, x1, y1, x2, y2):
        self.box(cell, PIN[spec], x1, y1, x2, y2)
        cell.shapes(self.layer(TEXT[spec])).insert(pya.DText(text, pya.DTrans(pya.DVector((x1 + x2) / 2, (y1 + y2) / 2))))


class Metal4:
    """Metal4 drawn so far in one cell, so that spines and straps can find a free place."""

    def __init__(self):
        self.boxes = []

    def add(self, x1, y1, x2, y2):
        self.boxes.append((min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def free(self, x1, y1, x2, y2):
        return all(x2 + M4_SPACE <= a or b + M4_SPACE <= x1 or y2 + M4_SPACE <= c or d + M4_SPACE <= y1
                   for a, c, b, d in self.boxes)


def pin_via(drawing, cell, metal, x, y, bottom, m4):
    drawing.via(cell, bottom, metal, x, y)
    if metal == "Metal4":
        # the via stack's own Metal2 and Metal3 pads are below the minimum area (M2.d, M3.d)
        for spec in (METAL2, METAL3):
            drawing.box(cell, spec, x - 0.145, y - 0.25, x + 0.145, y + 0.25)
        m4.add(x - 0.145, y - 0.1, x + 0.145, y + 0.1)


def draw_device(drawing, cell, device, x, y, flip, metal, m4, inner=()):
    """One transistor with its gate bar on the channel side, below the device unless flipped;
    returns its pins as (x, y, net) and its width. PMOS pins rise to Metal4, so that their drops
    pass the NMOS drops of the same channel."""
    child = drawing.pcell(device.kind, device.params())
    sign = -1 if flip else 1
    drawing.place(cell, child, x, y, mirror=flip)
    metal1, poly = ([s.dbox for s in child.shapes(drawing.layer(spec)).each()] for spec in (METAL1, POLY))
    stripes = sorted({(round(box.left, 3), round(box.right, 3)) for box in metal1})
    fingers = sorted({(round(box.left, 3), round(box.right, 3)) for box in poly})
    if len(stripes) != device.ng + 1 or len(fingers) != device.ng:
        raise RuntimeError(f"{device.name}: unexpected PCell ({len(stripes)} stripes, {len(fingers)} fingers)")

    length = device.w / device.ng
    pins = []
    for index, (left, right) in enumerate(stripes):
        centre = x + (left + right) / 2
        net = device.source if index % 2 == 0 else device.drain
        if joined(device) and index % 2 == 0 and index < device.ng:
            continue
        if net in inner:
            # a stripe shorter than the depth reaches the bar by a Metal2 jog
            depth = y + sign * PLATE_DEPTH
            contact = y + sign * min(PLATE_DEPTH, length - 0.15)
            drawing.via(cell, "Metal1", "Metal2", centre, contact)
            drawing.via(cell, "Metal2", "Metal3", centre, depth)
            drawing.box(cell, METAL2, centre - 0.145, min(contact, depth) - 0.25, centre + 0.145, max(contact, depth) + 0.25)
            pins.append((centre, depth, net, "Metal3"))
        else:
            pin_via(drawing, cell, metal, centre, y + sign * 0.15, "Metal1", m4)
            pins.append((centre, y + sign * 0.15, net))

    # Outer stripes of an even finger count meet on Metal2 at the far end and only the last one
    # drops, so the channel sees one drop of that net.
    if joined(device):
        far = y + sign * (max(box.top for box in metal1) - 0.15)
        outer = [x + (left + right) / 2 for left, right in stripes[::2]]
        for centre in outer:
            drawing.via(cell, "Metal1", "Metal2", centre, far)
        drawing.box(cell, METAL2, outer[0] - 0.145, far - 0.145, outer[-1] + 0.145, far + 0.145)

    # gate bar and contact
    drawing.box(cell, POLY, x - 0.6, y - sign * 0.48, x + fingers[-1][1], y - sign * 0.15)
    pin_via(drawing, cell, metal, x - 0.45, y - sign * 0.33, "GatPoly", m4)
    # the contact's own Metal1 is below the minimum area (M1.d)
    drawing.box(cell, METAL1, x - 0.595, y - sign * 0.13, x - 0.305, y - sign * 0.53)
    pins.append((x - 0.45, y - sign * 0.33, device.gate))
    return pins, device_width(drawing, device)


def device_width(drawing, device):
    child = drawing.pcell(device.kind, device.params())
    return child.dbbox().right if device.kind == "nmos" else child.dbbox().right - 0.31


def place_row(drawing, cell, entries, x, y, flip, m4, pins, inner=()):
    """Devices and taps left to right from x; adds their pins and returns the next free x. Stripes
    of the inner nets are joined inside the row on Metal3 instead of dropping to the channel."""
    for entry in entries:
        if isinstance(entry, Mos):
            metal = "Metal4" if entry.kind == "pmos" else "Metal2"
            x += 0.6
            found, width = draw_device(drawing, cell, entry, x, y, flip, metal, m4, inner)
        elif entry[0] == "space":
            x += entry[1]
            continue
        else:
            kind, net = entry
            # the n-tap's own well reaches 0.24 um past its diffusion
            well, metal, size = (0.24, "Metal4", 1.0) if kind == "ntap1" else (0.0, "Metal2", 0.78)
            child = drawing.pcell(kind, {"w": f"{size}u", "l": f"{size}u"})
            if kind == "ntap1":
                child = drawing.without_buried_layer(child)
            drawing.place(cell, child, x + well, y, mirror=flip)
            centre = (x + well + size / 2, y + (-1 if flip else 1) * size / 2)
            pin_via(drawing, cell, metal, *centre, "Metal1", m4)
            found, width = [(*centre, net)], size + 2 * well
        pins += [pin if len(pin) == 4 else (*pin, metal) for pin in found]
        x += width + GAP
    return x


def drop(drawing, cell, pin, track_y, m4, via=True):
    """A pin's drop to a track: Metal2 for NMOS pins, Metal4 for PMOS pins."""
    x, y, _, metal = pin
    drawing.box(cell, METAL2 if metal == "Metal2" else METAL4, x - DROP_WIDTH / 2, y, x + DROP_WIDTH / 2, track_y)
    if metal == "Metal4":
        m4.add(x - DROP_WIDTH / 2, min(y, track_y) - 0.1, x + DROP_WIDTH / 2, max(y, track_y) + 0.1)
    if via:
        drawing.via(cell, *DROP_VIA[metal], x, track_y)


def row_height(devices):
    return max([device.w / device.ng for device in devices] + [1.0])


def role(device):
    """A device's part in its group: input switch, dummies, share switches, gating logic."""
    nets = {device.drain, device.source}
    if nets & {"A", "B"}:
        return 0
    if device.drain == device.source:
        return 1 if device.gate in ("ph1", "ph1b") else 2
    if device.gate in ("rep", "rep_b"):
        return 3
    if device.gate in ("crs", "crs_b"):
        return 4
    return 5 if nets & {"rep_b", "na1"} else 6


def joined(device):
    return device.ng % 2 == 0 and device.drain != device.source


def stripe_nets(device, turn):
    """Nets dropped from a device's stripes, left to right; a joined outer stripe drops nothing."""
    first, second = (device.drain, device.source) if turn else (device.source, device.drain)
    nets = [first if index % 2 == 0 else second for index in range(device.ng + 1)]
    if joined(device):
        nets = ["tap" if index % 2 == 0 and index < device.ng else net for index, net in enumerate(nets)]
    return nets


def allowed(device, turn):
    """A device of an even number of fingers keeps its plate on the inner stripes, which halves
    the plate's diffusion and Metal1."""
    if device.ng % 2 or device.drain == device.source:
        return True
    return (device.source if turn else device.drain) not in GROUPS


def arrange(devices, length):
    """Order and source-drain sense of a row group that keep long drops from running side by
    side: the cost is the shorter drop of every neighbouring pair of different nets, and 0.3
    of it for the pair beyond. The group never ends on a drop of the cell's own inp, inn, outp or
    outn, because the two plate groups are followed by different gates."""
    best = None
    for order in itertools.permutations(devices):
        for turns in itertools.product((False, True), repeat=len(order)):
            if any(not allowed(device, turn) for device, turn in zip(order, turns)):
                continue
            nets = ["tap"]
            for device, turn in zip(order, turns):
                nets += [device.gate] + stripe_nets(device, turn)
            if nets[-1] in GROUPS:
                continue
            nets.append("tap")
            drops = [0.0 if net == "tap" else length(net) for net in nets]
            cost = sum(min(drops[i], drops[i + step]) * (1.0 if step == 1 else 0.3)
                       for step in (1, 2) for i in range(len(nets) - step) if nets[i] != nets[i + step])
            if best is None or cost < best[0]:
                best = (cost, [role(device) for device in order], turns)
    return best[1], best[2]


def apply(devices, roles, turns):
    by_role = {role(device): device for device in devices}
    if sorted(by_role) != sorted(roles) or len(by_role) != len(devices):
        raise RuntimeError("the plate groups must hold one device of every role")
    for index, turn in zip(roles, turns):
        device = by_role[index]
        if turn:
            device.drain, device.source = device.source, device.drain
    return [by_role[index] for index in roles]


# The drawn unit cell: y of every upper track, (x, metal, letter) of every drop that ends in a via
# choice, and x of the cross and rep spines.
Unit = namedtuple("Unit", "cell width height upper choices spines")


def draw_unit(drawing, mos, unit):
    """The unit cell with its local routing. Nets A, B, C and D are its inp, inn, outp and outn,
    which the array joins to its row tracks."""
    cell = drawing.layout.create_cell("unit")
    m4 = Metal4()
    rename = {"inp": "A", "inn": "B", "outp": "C", "outn": "D"}
    for device in mos:
        device.drain, device.gate, device.source = (rename.get(n, n) for n in (device.drain, device.gate, device.source))
    top, bottom = unit["top"], unit["bottom"]

    # Upper row groups: top plate, bottom plate, then the logic that ph2 drives. The rest of the
    # logic has rows of its own beside Ci.
    def group(device):
        nets = {device.drain, device.source}
        return 0 if top in nets else 1 if bottom in nets else 2 if device.gate == "ph2" else 3

    rows = {(kind, index): sorted((d for d in mos if d.kind == kind and group(d) == index),
                                  key=lambda d: (role(d), d.name))
            for kind in ("nmos", "pmos") for index in range(4)}
    lower_n, lower_p = rows[("nmos", 3)], rows[("pmos", 3)]

    # heights, bottom to top: lower PMOS row, lower channel, lower NMOS row beside Ci, upper NMOS
    # row, upper channel, upper PMOS row
    lower_p_base = row_height(lower_p) + 0.7
    lower = {net: lower_p_base + ROW_GAP + index * TRACK for index, net in enumerate(LOWER)}
    lower_n_base = lower[LOWER[-1]] + ROW_GAP
    cap_x, cap_y = 1.2, 0.9
    tier = max(lower_n_base + row_height(lower_n), cap_y + unit["l"] + 0.6)
    upper_n_base = tier + 0.6 + row_height(rows[("nmos", 0)] + rows[("nmos", 2)])
    upper, y = {}, upper_n_base + ROW_GAP - UPPER[0][1]
    for net, pitch in UPPER:
        y += pitch
        upper[net] = y
    upper_p_base = y + ROW_GAP
    height = upper_p_base + row_height(rows[("pmos", 0)] + rows[("pmos", 2)]) + 0.31

    def track(net, metal):
        if net in GROUPS:
            return GROUPS[net][-1] if metal == "Metal2" else GROUPS[net][0]
        return {"vss": "vss_a", "vdd": "vdd_b"}.get(net, net)

    # order and sense of the upper groups, the same for both plates
    for kind, metal, base in (("nmos", "Metal2", upper_n_base), ("pmos", "Metal4", upper_p_base)):
        def length(net):
            return 0.0 if net in (top, bottom) else abs(upper[track(net, metal)] - base)
        for groups in ((0, 1), (2,)):
            roles, turns = arrange(rows[(kind, groups[0])], length)
            for index in groups:
                rows[(kind, index)] = apply(rows[(kind, index)], roles, turns)

    # A tap before and after each plate group gives the drops of inp, inn, outp and outn the same
    # neighbours in both groups. Both groups start at the same x in both upper rows.
    def span(entries):
        return sum(0.6 + device_width(drawing, d) + GAP for d in entries)

    tap = 1.48 + GAP
    first = 0.4 + tap
    pitch = max(span(rows[("nmos", 0)]), span(rows[("pmos", 0)])) + tap
    upper_pins, lower_pins, ends = [], [], []
    for kind, name, base, flip in (("nmos", "ptap1", upper_n_base, True), ("pmos", "ntap1", upper_p_base, False)):
        net = "vss" if kind == "nmos" else "vdd"
        for index in range(3):
            x = first + index * pitch
            place_row(drawing, cell, [(name, net)], x - tap, base, flip, m4, upper_pins)
            end = place_row(drawing, cell, rows[(kind, index)], x, base, flip, m4, upper_pins, (top, bottom))
        ends.append(place_row(drawing, cell, [(name, net)], end, base, flip, m4, upper_pins))

    # Ci at the left of the lower tier, the rest of the logic right of it
    drawing.place(cell, drawing.pcell("cmim", {"w": f"{unit['w']:.4g}u", "l": f"{unit['l']:.4g}u"}), cap_x, cap_y)
    logic_x = cap_x + unit["w"] + 0.6 + 0.6
    for edge_tap, devices, base, flip in ((("ptap1", "vss"), lower_n, lower_n_base, False),
                                         (("ntap1", "vdd"), lower_p, lower_p_base, True)):
        ends.append(place_row(drawing, cell, [edge_tap, *devices, edge_tap], logic_x, base, flip, m4, lower_pins))
    width = max(ends) + 0.2
    # wells reach the cell's edges, so they merge with the neighbours' (NW.b)
    drawing.box(cell, NWELL, 0, upper_p_base - 0.31, width, height)
    drawing.box(cell, NWELL, logic_x, 0, width, lower_p_base + 0.31)

    # Drops into the upper channel. A drop of inp, inn, outp or outn gets its via from the array,
    # and the plate stripes drop nothing because a Metal3 bar inside each row joins them.
    spans, choices, bars = {}, [], {}
    for x, y, net, metal in upper_pins:
        if metal == "Metal3":
            bars.setdefault(net, {}).setdefault(y, []).append(x)
            continue
        drop(drawing, cell, (x, y, net, metal), upper[track(net, metal)], m4, via=net not in GROUPS)
        if net in GROUPS:
            choices.append((x, metal, net))
        elif net not in ROW_TRACKS:
            spans.setdefault(("upper", net), []).append(x)
    for pin in lower_pins:
        drop(drawing, cell, pin, lower[pin[2]], m4)
        spans.setdefault(("lower", pin[2]), []).append(pin[0])
    if sorted(bars) != sorted((top, bottom)) or any(len(rows) != 2 for rows in bars.values()):
        raise RuntimeError("every plate needs one bar in each upper row")

    # Plate straps rise from Ci through the NMOS row and the channel to the PMOS row and join both
    # bars of their plate. The top plate's strap stands over one of its PMOS stripes.
    top_x = min(bars[top][max(bars[top])], key=lambda x: abs(x - (cap_x + unit["w"] / 2)))
    # The bottom plate's strap rises flush with the right edge of Ci's Metal5, clear of the logic,
    # and turns to its bars. A gap there would be a notch in a wide line.
    bottom_x = cap_x + unit["w"] + CAP_METAL5 - STRAP_METAL5 / 2
    if not cap_x + STRAP / 2 <= top_x <= cap_x + unit["w"] - STRAP / 2:
        raise RuntimeError("the top plate's strap misses Ci")
    # The top plate leaves Ci on TopMetal1 only as far as Ci's own Metal5 reaches, and then both
    # straps are narrow Metal5. TopMetal1 can't be narrower than 1.64 um and carries far more.
    rise = cap_y + unit["l"] - 1.0
    turn = cap_y + unit["l"] + CAP_METAL5 + M5_SPACE + 0.31
    drawing.box(cell, TOPMETAL1, top_x - STRAP / 2, rise, top_x + STRAP / 2, turn + 0.82)
    drawing.via(cell, "Metal5", "TopMetal1", top_x, turn)
    drawing.box(cell, METAL5, top_x - 0.31, turn - 0.31, top_x + 0.31, turn + 0.31)
    for net, x, start in ((top, top_x, turn), (bottom, bottom_x, rise)):
        drawing.box(cell, METAL5, x - STRAP_METAL5 / 2, start, x + STRAP_METAL5 / 2, max(bars[net]) + 0.31)
        for y, xs in bars[net].items():
            land = min(xs, key=lambda place: abs(place - x))
            drawing.line(cell, min(xs) - 0.15, max(xs) + 0.15, y)
            drawing.via(cell, "Metal3", "Metal5", land, y)
            drawing.box(cell, METAL5, land - 0.31, y - 0.31, land + 0.31, y + 0.31)
            drawing.box(cell, METAL5, min(x, land) - STRAP_METAL5 / 2, y - STRAP_METAL5 / 2,
                        max(x, land) + STRAP_METAL5 / 2, y + STRAP_METAL5 / 2)
            # a lone via pad on Metal4 is below the minimum area (M4.d)
            drawing.box(cell, METAL4, land - 0.25, y - 0.25, land + 0.25, y + 0.25)
            m4.add(land - 0.25, y - 0.25, land + 0.25, y + 0.25)
    # no spine under the bottom plate's strap
    m4.add(bottom_x - 0.6, 0, bottom_x + 0.6, max(bars[bottom]))

    # Spines join the lower channel to the upper one over the logic rows. The cross spine crosses
    # every position and the rep spine reaches past p4, so that a via on either is the array's choice.
    spines = {}
    targets = upper | {"cross": upper["p4"], "vss": upper["vss_a"], "vdd": upper["vdd_a"]}
    for net in ["cross", "rep", "crs", "na1", "nc1", "rep_b", "crs_b", "vss", "vdd"]:
        bottom_y, top_y = lower[net] - 0.15, targets[net] + 0.15
        xs = spans.get(("lower", net))
        centre = (min(xs) - 0.3 + max(xs) + 0.3) / 2 if xs else (logic_x + width) / 2
        candidates = sorted((logic_x + 0.3 + index * 0.05 for index in range(int((width - logic_x) / 0.05))),
                            key=lambda x: abs(x - centre))
        x = next((x for x in candidates if m4.free(x - 0.15, bottom_y, x + 0.15, top_y)), None)
        if x is None:
            raise RuntimeError(f"no free place for the {net} spine")
        drawing.box(cell, METAL4, x - 0.15, bottom_y, x + 0.15, top_y)
        m4.add(x - 0.15, bottom_y, x + 0.15, top_y)
        drawing.via(cell, "Metal3", "Metal4", x, lower[net])
        spans.setdefault(("lower", net), []).append(x)
        if net in ("cross", "rep"):
            spines[net] = x
        if net != "cross":
            drawing.via(cell, "Metal3", "Metal4", x, top_y - 0.15)
        if net not in ("cross", "vss", "vdd"):
            spans.setdefault(("upper", net), []).append(x)

    for (channel, net), xs in spans.items():
        drawing.line(cell, min(xs) - 0.3, max(xs) + 0.3, (upper if channel == "upper" else lower)[net])
    return Unit(cell, width, height, upper, choices, spines)


def centroid_moments(pitch_x, pitch_y):
    xs = itertools.accumulate((PLACE[k][0] - 1.5) * pitch_x for k in range(1, 16))
    ys = itertools.accumulate((PLACE[k][1] - 1.5) * pitch_y for k in range(1, 16))
    return list(zip(range(1, 16), xs, ys))


def connections(nets):
    """Row track of every group letter of one cell."""
    lines = {"A": nets["inp"], "B": nets["inn"], "C": nets["outp"], "D": nets["outn"]}
    return {letter: ("vcm_i" if letter in "AB" else "vcm_o") if net == "vcm" else net for letter, net in lines.items()}


def spine_places(net, right_edge):
    """x of every spine of a net, and how far its row tracks reach past the array."""
    places = []
    for side, names in SPINES.items():
        if net in names:
            offset = (names.index(net) + 1) * SPINE_PITCH
            places.append(-offset if side == "left" else right_edge + offset)
    if not places:
        raise RuntimeError(f"no spine for {net}")
    return places, max(-x if x < 0 else x - right_edge for x in places)


def draw_output_dummies(drawing, top, dummies, right_edge, m4):
    """Output-side dummies of each output below the array at its spine's side, with a channel of
    their own; returns the channel's tracks by side and net."""
    tracks = {net: -2.6 - index * SPINE_PITCH for index, net in enumerate(DUMMY_TRACKS)}
    base = tracks[DUMMY_TRACKS[-1]] - ROW_GAP
    by_output = {}
    for device in dummies:
        by_output.setdefault(device.drain, {})[device.kind] = device
    found = {}
    for output, side in (("outp", "left"), ("outn", "right")):
        if set(by_output.get(output, ())) != {"nmos", "pmos"}:
            raise RuntimeError(f"{output}: one NMOS and one PMOS dummy expected")
        nmos, pmos = by_output[output]["nmos"], by_output[output]["pmos"]
        entries = [("ptap1", "vss"), nmos, ("ptap1", "vss"), ("space", 0.8), ("ntap1", "vdd"), pmos, ("ntap1", "vdd")]
        scratch = drawing.layout.create_cell("scratch")
        width = place_row(drawing, scratch, entries, 0, base, True, Metal4(), [])
        drawing.layout.delete_cell(scratch.cell_index())
        x = 0.4 if side == "left" else right_edge - 0.4 - width
        pins = []
        place_row(drawing, top, entries if side == "left" else entries[::-1], x, base, True, m4, pins)
        wells = [pin[0] for pin in pins if pin[2] == "vdd"]
        drawing.box(top, NWELL, min(wells) - 0.9, base - row_height([pmos]) - 0.31, max(wells) + 0.9, base + 0.31)
        for pin in pins:
            drop(drawing, top, pin, tracks["out" if pin[2] == output else pin[2]], m4)
        # every track spans the whole block, so the output drops cross the same tracks at both sides
        xs = [pin[0] for pin in pins]
        for net, y in tracks.items():
            found[(side, output if net == "out" else net)] = (y, min(xs) - 0.3, max(xs) + 0.3)
    return found


def build(single=False, cell_netlist=ROOT / "spice" / "cell.spice", array_netlist=ROOT / "spice" / "array.spice"):
    drawing = Drawing()
    mos, unit = read_cell(cell_netlist)
    ports, cells, dummies = read_array(array_netlist)
    place = PLACE
    if single:
        ports, cells, place = CELL_PORTS, {1: {port: port for port in CELL_PORTS}}, {1: (0, 0)}
    drawn = draw_unit(drawing, mos, unit)
    width, height = drawn.width, drawn.height
    top = drawing.layout.create_cell("cell" if single else "array")
    rows = 1 + max(row for _, row in place.values())
    right_edge = (1 + max(column for column, _ in place.values())) * width
    m4 = Metal4()

    # cells, and the vias of their choices
    labels, positions = set(), {}
    for k, (column, row) in place.items():
        x0, y0 = column * width, row * height
        drawing.place(top, drawn.cell, x0, y0)
        lines = connections(cells[k])
        for x, metal, letter in drawn.choices:
            drawing.via(top, *DROP_VIA[metal], x0 + x, y0 + drawn.upper[lines[letter]])
        drawing.via(top, "Metal3", "Metal4", x0 + drawn.spines["cross"], y0 + drawn.upper[f"p{column}"])
        positions[(row, f"p{column}")] = (cells[k]["cross"], x0 + drawn.spines["cross"])
        if cells[k]["rep"] == "rep":
            drawing.via(top, "Metal3", "Metal4", x0 + drawn.spines["rep"], y0 + drawn.upper["p4"])
            positions[(row, "p4")] = ("rep", x0 + drawn.spines["rep"])

    # Row tracks, each reaching past both outer columns as far as its spine stands off. The
    # supply tracks reach as far as the farthest, so that they shield the outputs to their ends.
    reach = {}
    farthest = max(spine_places(net, right_edge)[1] for net in ROW_TRACKS)
    for net, names in ROW_TRACKS.items():
        places, offset = spine_places(net, right_edge)
        if net in ("vss", "vdd"):
            offset = farthest
        for row, name in itertools.product(range(rows), names):
            y = row * height + drawn.upper[name]
            drawing.line(top, -offset - 0.15, right_edge + offset + 0.15, y)
            for x in places:
                drawing.via(top, "Metal3", "Metal4", x, y)
                reach.setdefault((net, x), []).append(y)

    # Cross lines and rep leave at the left, where the dummy's cross line is tied to vss. Every
    # position continues on vss to the right end of its row, so that every cell sees the same tracks.
    vss_left, vss_right = sorted(spine_places("vss", right_edge)[0])
    for row, index in itertools.product(range(rows), range(5)):
        y = row * height + drawn.upper[f"p{index}"]
        net, x = positions.get((row, f"p{index}"), ("vss", vss_left - 0.6))
        left = vss_left if net == "vss" else -0.6
        if x > left:
            drawing.line(top, left - 0.15, x + 0.3, y)
        if net == "vss":
            drawing.via(top, "Metal3", "Metal4", left, y)
        else:
            drawing.label(top, METAL3, net, left - 0.15, y - TRACK_WIDTH / 2, left + 0.45, y + TRACK_WIDTH / 2)
            labels.add(net)
        drawing.line(top, max(x + 0.6, left - 0.15), vss_right + 0.15, y)
        drawing.via(top, "Metal3", "Metal4", vss_right, y)

    # Output dummies. The right one takes ph2 and ph2b from row 0's tracks, where they reach past
    # the right column, by spines as far below the array as the left ones.
    if not single:
        for (side, net), (y, left, right) in draw_output_dummies(drawing, top, dummies, right_edge, m4).items():
            places, offset = spine_places(net, right_edge)
            mine = [x for x in places if (x < 0) == (side == "left")]
            if mine:
                x = mine[0]
                reach[(net, x)].append(y)
            else:
                x = right_edge + offset
                drawing.box(top, METAL4, x - 0.15, y - 0.15, x + 0.15, drawn.upper[net] + 0.15)
                drawing.via(top, "Metal3", "Metal4", x, drawn.upper[net])
            drawing.line(top, min(x, left) - 0.15, max(x, right) + 0.15, y)
            drawing.via(top, "Metal3", "Metal4", x, y)
    for (net, x), ys in reach.items():
        drawing.box(top, METAL4, x - 0.15, min(ys) - 0.15, x + 0.15, max(ys) + 0.15)
        if net in ports and net not in labels:
            drawing.label(top, METAL4, net, x - 0.15, min(ys) - 0.15, x + 0.15, min(ys) + 0.45)
            labels.add(net)

    missing = set(ports) - labels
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
            x, y = round(x, 2) + 0.0, round(y, 2) + 0.0
            print(f"  n = {k:2d}  x = {x:7.2f}  y = {y:7.2f}  |M| = {math.hypot(x, y):6.2f}")


if __name__ == "__main__":
    main()
