"""Loads of the extracted array, read from a made-up extraction with known wiring."""

import pytest

from scripts import array_loads

CASES = array_loads.ROOT / "tests" / "cases"


@pytest.fixture
def case():
    return array_loads.read(CASES / "array_loads.spice")


def test_totals_add_every_neighbour(case):
    coupling, devices = case
    assert array_loads.total(coupling, "outp") == pytest.approx(65.5e-15)
    assert array_loads.total(coupling, "ph1") == pytest.approx(43e-15)
    assert coupling["outp"]["outn"] == pytest.approx(3e-15) == coupling["outn"]["outp"]
    assert devices == {"cap_cmim": 16, "sg13_lv_nmos": 16, "sg13_lv_pmos": 1}


def test_plates_of_every_cell(case):
    found = array_loads.plates(case[0])
    assert len(found) == 16
    assert found[7] == pytest.approx((9.5e-15, 5.5e-15))
    assert found[8] == pytest.approx((5.5e-15, 5.5e-15))


def test_phase_asymmetry_keeps_its_sign_in_either_order():
    quiet = {"ph1b": {"outp": 1e-15, "outn": 1e-15}, "ph2b": {"outp": 1e-15, "outn": 1e-15}}
    outp_heavy = dict(quiet, ph1={"outp": 2e-15, "outn": 1e-15}, ph2={"outp": 0.5e-15, "outn": 0.7e-15})
    outn_heavy = dict(quiet, ph1={"outp": 1e-15, "outn": 1.2e-15}, ph2={"outp": 0.5e-15, "outn": 2e-15})
    assert array_loads.worst_asymmetry(outp_heavy) == ("ph1", pytest.approx(1e-15))
    assert array_loads.worst_asymmetry(outn_heavy) == ("ph2", pytest.approx(-1.5e-15))


def test_neighbours_largest_first_with_cells_summed(case):
    coupling, _ = case
    assert array_loads.neighbours(coupling, "outp") == [
        ("vss", pytest.approx(60e-15)), ("outn", pytest.approx(3e-15)),
        ("ph1", pytest.approx(2e-15)), ("ph2", pytest.approx(0.5e-15))]
    made_up = {"ph1": {"x1_rep_b": 1e-15, "x12_rep_b": 2e-15, "vss": 2.5e-15, "outp": 0.5e-15}}
    assert array_loads.neighbours(made_up, "ph1") == [
        ("cell rep_b", pytest.approx(3e-15)), ("vss", pytest.approx(2.5e-15)), ("outp", pytest.approx(0.5e-15))]
    with pytest.raises(array_loads.LoadError):
        array_loads.neighbours(coupling, "ph3")


def test_neighbours_are_printed(capsys):
    array_loads.main([str(CASES / "array_loads.spice"), "--neighbours", "outp"])
    text = capsys.readouterr().out
    assert "neighbours of outp, fF" in text
    assert text.index("  vss") < text.index("  outn") < text.index("  ph1") < text.index("  ph2")
    with pytest.raises(SystemExit):
        array_loads.main([str(CASES / "array_loads.spice"), "--neighbours", "ph3"])


def test_report_figures(case):
    text = array_loads.report(*case)
    assert "plate_max_fF = 9.50" in text
    assert "plate_top_spread_fF = 4.00" in text
    assert "plate_bot_spread_fF = 0.00" in text
    assert "outp_outn_fF = 3.00" in text
    assert "phase_output_asymmetry_fF = 1.000 (ph1)" in text
    assert "devices_sg13_lv_nmos = 16" in text


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(array_loads.LoadError):
        array_loads.read(tmp_path / "absent.spice")
    with pytest.raises(array_loads.LoadError):
        array_loads.read(CASES / "array_loads_garbled.spice")
    with pytest.raises(SystemExit):
        array_loads.main([str(tmp_path / "absent.spice")])


def test_a_missing_plate_fails(case, tmp_path):
    text = (CASES / "array_loads.spice").read_text().replace("x3_bot", "x3_other")
    netlist = tmp_path / "array.spice"
    netlist.write_text(text)
    with pytest.raises(array_loads.LoadError):
        array_loads.plates(array_loads.read(netlist)[0])


def test_a_continued_line_is_read_whole(tmp_path):
    text = (CASES / "array_loads.spice").read_text().replace("C3 x1_top vss 5f", "C3 x1_top vss\n+ 5f")
    netlist = tmp_path / "array.spice"
    netlist.write_text(text)
    assert array_loads.read(netlist)[0]["x1_top"]["vss"] == pytest.approx(
        array_loads.read(CASES / "array_loads.spice")[0]["x1_top"]["vss"])
