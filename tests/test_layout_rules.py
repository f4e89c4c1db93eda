"""Our own LU.b and wide-line spacing measure on small drawn cases."""

import subprocess
import sys

import pya
import pytest

from scripts import layout_rules

ACTIV, PSD, NWELL, METAL2, METAL3 = (1, 0), (14, 0), (31, 0), (10, 0), (30, 0)


def drawing(shapes):
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for spec, (x1, y1, x2, y2) in shapes:
        cell.shapes(layout.layer(*spec)).insert(pya.DBox(x1, y1, x2, y2))
    return layout, cell


def tie(x):
    return [(ACTIV, (x, 0, x + 0.78, 0.78)), (PSD, (x - 0.03, -0.03, x + 0.81, 0.81))]


@pytest.mark.parametrize("distance, uncovered", [(15, 0.0), (25, 1.0)])
def test_n_plus_within_reach_of_a_tie(distance, uncovered):
    layout, cell = drawing([(ACTIV, (0, 0, 1, 1))] + tie(1 + distance))
    assert layout_rules.far_from_ties(layout, cell) == pytest.approx(uncovered, abs=1e-6)


def test_n_plus_in_a_well_needs_no_substrate_tie():
    layout, cell = drawing([(ACTIV, (0, 0, 1, 1)), (NWELL, (-1, -1, 2, 2))] + tie(40))
    assert layout_rules.far_from_ties(layout, cell) == 0.0


def test_no_tie_at_all_leaves_every_n_plus_uncovered():
    layout, cell = drawing([(ACTIV, (0, 0, 2, 1))])
    assert layout_rules.far_from_ties(layout, cell) == pytest.approx(2.0)


@pytest.mark.parametrize("wide, gap, run, count", [
    (0.5, 0.22, 5, 1),    # wide line, short gap, long run
    (0.5, 0.25, 5, 0),    # gap meets 0.24
    (0.3, 0.22, 5, 0),    # neither line is wide
    (0.5, 0.22, 0.8, 0),  # run too short
])
def test_space_beside_a_wide_line(wide, gap, run, count):
    layout, cell = drawing([(METAL2, (0, 0, wide, run)), (METAL2, (wide + gap, 0, wide + gap + 0.2, run))])
    assert layout_rules.wide_space_violations(layout, cell)["Metal2"] == count


@pytest.mark.parametrize("gap, count", [(0.5, 1), (0.65, 0)])
def test_very_wide_lines_need_more_space(gap, count):
    layout, cell = drawing([(METAL3, (0, 0, 12, 12)), (METAL3, (12 + gap, 0, 13 + gap, 12))])
    assert layout_rules.wide_space_violations(layout, cell)["Metal3"] == count


def test_a_missing_layout_fails(tmp_path):
    result = subprocess.run([sys.executable, "scripts/layout_rules.py", str(tmp_path / "none.gds")],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_a_violation_fails_the_script(tmp_path):
    layout, cell = drawing([(ACTIV, (0, 0, 1, 1))])
    layout.write(str(tmp_path / "bad.gds"))
    result = subprocess.run([sys.executable, "scripts/layout_rules.py", str(tmp_path / "bad.gds")],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "lu_b_uncovered_um2 = 1.000" in result.stdout
