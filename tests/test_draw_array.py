"""The array drawing script: netlist reading, thermometer order and redrawing at new sizes."""

import math
import re

import pytest

from scripts import draw_array


def test_number_units():
    assert draw_array.number("11.25u") == pytest.approx(11.25e-6)
    assert draw_array.number("0.13u") == pytest.approx(0.13e-6)
    with pytest.raises(ValueError):
        draw_array.number("13 um")


def test_cell_is_read_with_its_sizes():
    mos, unit = draw_array.read_cell()
    by_name = {device.name: device for device in mos}
    assert len(mos) == 34
    assert (by_name["XPS1"].w, by_name["XPS1"].l, by_name["XPS1"].ng) == pytest.approx((14.4, 0.2, 2))
    assert (by_name["XNI"].drain, by_name["XNI"].gate, by_name["XNI"].source) == ("crossb", "cross", "vss")
    assert (unit["top"], unit["bottom"], unit["w"], unit["l"]) == ("top", "bot", 10, 10)


def test_array_instances_and_swapped_plates():
    ports, cells, dummies = draw_array.read_array()
    assert len(cells) == 16 and len(dummies) == 4
    assert cells[1]["inp"] == "inp" and cells[2]["inp"] == "inn" and cells[2]["outp"] == "outn"
    assert cells[0]["cross"] == "vss" and cells[0]["rep"] == "rep"


PITCH = (30.10, 49.51)


def least_largest_moment(pitch_x, pitch_y):
    """The least, over every order of fifteen of the sixteen places, of the largest first moment."""
    vectors = [((column - 1.5) * pitch_x, (row - 1.5) * pitch_y) for column in range(4) for row in range(4)]
    moment = [math.hypot(sum(vectors[i][0] for i in range(16) if mask >> i & 1),
                         sum(vectors[i][1] for i in range(16) if mask >> i & 1)) for mask in range(1 << 16)]
    values = sorted(set(round(value, 6) for value in moment))
    for bound in values:
        reached = bytearray(1 << 16)
        reached[0] = 1
        for mask in range(1, 1 << 16):
            if moment[mask] <= bound + 1e-6 and bin(mask).count("1") <= 15:
                reached[mask] = any(reached[mask ^ (1 << i)] for i in range(16) if mask >> i & 1)
        if any(reached[mask] for mask in range(1 << 16) if bin(mask).count("1") == 15):
            return bound
    raise AssertionError("no order at all")


def test_thermometer_order_keeps_the_moment_small():
    positions = list(draw_array.PLACE.values())
    assert sorted(positions) == [(column, row) for column in range(4) for row in range(4)]
    moments = {k: math.hypot(x, y) for k, x, y in draw_array.centroid_moments(*PITCH)}
    largest = max(moments.values())
    assert largest == pytest.approx(math.hypot(1.5 * PITCH[0], PITCH[1] / 2))
    assert largest == pytest.approx(least_largest_moment(*PITCH), abs=1e-5)
    # the calibration codes at the least possible, the dummy at the centre
    assert moments[7] == pytest.approx(math.hypot(PITCH[0] / 2, PITCH[1] / 2))
    assert moments[8] == pytest.approx(0.0, abs=1e-9)
    assert draw_array.PLACE[0] in [(1, 1), (1, 2), (2, 1), (2, 2)]
    # all fifteen cells are the whole array less the dummy
    column, row = draw_array.PLACE[0]
    last = draw_array.centroid_moments(*PITCH)[-1]
    assert last[1:] == pytest.approx((-(column - 1.5) * PITCH[0], -(row - 1.5) * PITCH[1]))


def test_only_the_sampling_pmos_has_two_fingers():
    mos, _ = draw_array.read_cell()
    assert sorted(device.name for device in mos if device.ng != 1) == ["XPS1", "XPS2"]
    assert all(device.ng == 2 for device in mos if device.name in ("XPS1", "XPS2"))
    _, _, dummies = draw_array.read_array()
    assert sorted((device.kind, device.ng) for device in dummies) == [("nmos", 1), ("nmos", 1), ("pmos", 4), ("pmos", 4)]


def test_two_fingers_keep_the_plate_inside():
    mos, _ = draw_array.read_cell()
    switch = next(device for device in mos if device.name == "XPS1")
    switch.drain, switch.source = "A", "top"
    # the plate must take the middle stripe, and the outer stripes drop once
    assert draw_array.allowed(switch, True) and not draw_array.allowed(switch, False)
    assert draw_array.stripe_nets(switch, True) == ["tap", "top", "A"]
    assert draw_array.stripe_nets(switch, False) == ["tap", "A", "top"]
    dummy = next(device for device in mos if device.name == "XPDS1")
    dummy.ng = 2
    assert draw_array.allowed(dummy, False) and draw_array.stripe_nets(dummy, False) == ["top"] * 3


def test_plate_swap_is_a_choice_of_track():
    _, cells, _ = draw_array.read_array()
    assert draw_array.connections(cells[1]) == {"A": "inp", "B": "inn", "C": "outp", "D": "outn"}
    assert draw_array.connections(cells[2]) == {"A": "inn", "B": "inp", "C": "outn", "D": "outp"}
    assert draw_array.connections(cells[0]) == {"A": "vcm_i", "B": "vcm_i", "C": "vcm_o", "D": "vcm_o"}
    for letter, tracks in draw_array.GROUPS.items():
        assert all(track in tracks for track in {draw_array.connections(cells[k])[letter] for k in range(16)})


def test_pairs_have_mirrored_spines():
    edge = 100.0
    for left, right in (("inp", "inn"), ("outp", "outn")):
        (x_left,), reach_left = draw_array.spine_places(left, edge)
        (x_right,), reach_right = draw_array.spine_places(right, edge)
        assert x_left < 0 < edge < x_right
        assert -x_left == pytest.approx(x_right - edge) == pytest.approx(reach_left) == pytest.approx(reach_right)
    assert len(draw_array.spine_places("vss", edge)[0]) == 2
    with pytest.raises(RuntimeError):
        draw_array.spine_places("cross1", edge)


def test_long_drops_are_kept_apart():
    mos, _ = draw_array.read_cell()
    group = [device for device in mos if device.name in ("XNS1", "XNDS1", "XNT1")]
    for device in group:
        device.drain, device.source = {"inp": "A", "outp": "C"}.get(device.drain, device.drain), \
            {"inp": "A", "outp": "C"}.get(device.source, device.source)
    lengths = {"A": 20.0, "C": 15.0, "ph1": 22.0, "ph1b": 21.0, "rep": 3.0, "top": 1.0}
    roles, turns = draw_array.arrange(group, lengths.get)
    ordered = draw_array.apply(group, roles, turns)
    pins = []
    for device in ordered:
        pins += [device.gate, device.source, device.drain]
    long = {net for net, length in lengths.items() if length > 10}
    # no two long drops side by side, and the group never ends on an input or output
    assert not any(a in long and b in long and a != b for a, b in zip(pins, pins[1:]))
    assert pins[-1] not in draw_array.GROUPS
    with pytest.raises(RuntimeError):
        draw_array.apply(group[:2], roles, turns)


def test_a_new_width_is_redrawn(tmp_path):
    text = (draw_array.ROOT / "spice" / "cell.spice").read_text()
    netlist = tmp_path / "cell.spice"
    netlist.write_text(re.sub(r"^(XPS1 .* w=)14\.4u", r"\g<1>15u", text, flags=re.M))
    drawing, *_ = draw_array.build(single=True, cell_netlist=netlist)
    names = [cell.name for cell in drawing.layout.each_cell()]
    widths = {cell.pcell_parameters_by_name().get("w") for cell in drawing.layout.each_cell()
              if cell.is_pcell_variant() and cell.pcell_declaration().name() == "pmos"}
    assert "15u" in widths and "cell" in names


def test_order_was_searched_at_the_drawn_pitch():
    _, _, width, height = draw_array.build(single=True)
    assert (width, height) == pytest.approx(PITCH, abs=0.01)


def test_plate_stripes_join_inside_the_row():
    mos, _ = draw_array.read_cell()
    drawing = draw_array.Drawing()
    cell = drawing.layout.create_cell("trial")
    short = next(device for device in mos if device.name == "XNDP1")
    pins, _ = draw_array.draw_device(drawing, cell, short, 0, 10, True, "Metal2", draw_array.Metal4(), ("top",))
    # both plate stripes of the flipped NMOS land on the bar below the row, the gate drops as usual
    assert [pin[1:] for pin in pins if pin[2] == "top"] == [(10 - draw_array.PLATE_DEPTH, "top", "Metal3")] * 2
    assert [pin[2] for pin in pins if len(pin) == 3] == ["ph2b"]
    # the two-finger switch as arranged: plate on the middle stripe, one drop of its outer stripes
    switch = next(device for device in mos if device.name == "XPS1")
    switch.drain, switch.source = "top", "inp"
    pins, _ = draw_array.draw_device(drawing, cell, switch, 0, 0, False, "Metal4", draw_array.Metal4(), ("top",))
    assert sorted(pin[2] for pin in pins) == ["inp", "ph1b", "top"]
    assert next(pin for pin in pins if pin[2] == "top")[1] == draw_array.PLATE_DEPTH
    assert "plate_n" not in dict(draw_array.UPPER) and "plate_p" not in dict(draw_array.UPPER)
