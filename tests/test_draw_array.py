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
    assert (by_name["XPS1"].w, by_name["XPS1"].l, by_name["XPS1"].ng) == pytest.approx((13, 0.2, 1))
    assert (by_name["XNI"].drain, by_name["XNI"].gate, by_name["XNI"].source) == ("crossb", "cross", "vss")
    assert (unit["top"], unit["bottom"], unit["w"], unit["l"]) == ("top", "bot", 10, 10)


def test_array_instances_and_swapped_plates():
    ports, cells, dummies = draw_array.read_array()
    assert len(cells) == 16 and len(dummies) == 4
    assert cells[1]["inp"] == "inp" and cells[2]["inp"] == "inn" and cells[2]["outp"] == "outn"
    assert cells[0]["cross"] == "vss" and cells[0]["rep"] == "rep"


def test_thermometer_order_keeps_the_moment_small():
    positions = list(draw_array.PLACE.values())
    assert sorted(positions) == [(column, row) for column in range(4) for row in range(4)]
    moments = draw_array.centroid_moments(55.0, 50.0)
    assert max(math.hypot(x, y) for _, x, y in moments) <= math.hypot(55.0, 50.0) + 1e-9
    # odd counts sit half a pitch diagonally from the centre
    assert all(math.hypot(x, y) == pytest.approx(math.hypot(27.5, 25.0)) for k, x, y in moments if k % 2)
    column, row = draw_array.PLACE[0]
    # all fifteen cells are the whole array less the dummy
    assert moments[-1][1:] == pytest.approx((-(column - 1.5) * 55.0, -(row - 1.5) * 50.0))


def test_a_new_width_is_redrawn(tmp_path):
    text = (draw_array.ROOT / "spice" / "cell.spice").read_text()
    netlist = tmp_path / "cell.spice"
    netlist.write_text(re.sub(r"^(XPS1 .* w=)13u", r"\g<1>15u", text, flags=re.M))
    drawing, *_ = draw_array.build(single=True, cell_netlist=netlist)
    names = [cell.name for cell in drawing.layout.each_cell()]
    widths = {cell.pcell_parameters_by_name().get("w") for cell in drawing.layout.each_cell()
              if cell.is_pcell_variant() and cell.pcell_declaration().name() == "pmos"}
    assert "15u" in widths and "cell" in names
