"""Drawn capacitor ratio from a simulated netlist, and the array post on records with a known gain."""

import re

import numpy as np
import pytest

from chequer import netlist, record, waveform
from chequer.posts import array
from tests.test_posts import T0, PERIOD, VDD, clock_like, write

CASES = "tests/cases"
CI = 1.5e-15 * 100 + 40e-18 * 40
LOAD = 1.5e-15 * 36.5 ** 2 + 40e-18 * 146


def test_ratio_of_the_case_deck():
    ratio = netlist.drawn_ratio(f"{CASES}/array_deck.sp")
    assert ratio.units == 2
    assert ratio.ci == pytest.approx(CI, rel=1e-9)
    assert ratio.load == pytest.approx(LOAD, rel=1e-9)
    # 100 fF between the outputs counts whole, 94 fF from either output to elsewhere a quarter
    assert ratio.cout == pytest.approx(LOAD + 100e-15 + 94e-15 / 4, rel=1e-9)


def test_ratio_names_the_outputs_in_either_order():
    forward = netlist.drawn_ratio(f"{CASES}/array_deck.sp", outp="outp", outn="outn")
    reverse = netlist.drawn_ratio(f"{CASES}/array_deck.sp", outp="outn", outn="outp")
    assert forward.cout == pytest.approx(reverse.cout)


@pytest.mark.parametrize("deck, message", [
    ("array_deck_unequal.sp", "differ in size"),
    ("array_deck_unloaded.sp", "no load capacitor"),
    ("array_deck_garbled.sp", "is no number"),
    ("array_deck_missing.sp", "cannot read"),
])
def test_bad_netlists_fail(deck, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.drawn_ratio(f"{CASES}/{deck}")


def test_no_array_fails():
    with pytest.raises(netlist.NetlistError, match="no cap_cmim"):
        netlist.drawn_ratio(f"{CASES}/array_deck.sp", array_path="xmix.xother.")


def array_record(folder, gain, ci, cout, cycles=230, ph1=array.PH1):
    stimulus = record.Stimulus(amplitude=array.AMPLITUDE, phase=array.PHASE)
    codes = record.load_codes()
    sampled = T0 + np.arange(cycles) * PERIOD + 4.8e-9
    used = np.clip(np.arange(cycles) - 1, 0, None)
    reference = record.equation.reference_output(codes[used], stimulus.vin(sampled), ci, cout)
    time = np.arange(0, T0 + (cycles + 1) * PERIOD, 0.05e-9)
    step = np.floor((time - T0 - 7.5e-9) / PERIOD).astype(int)
    value = np.where(step >= 0, gain * reference[np.clip(step, 0, cycles - 1)], 0.0)
    write(folder / "array_small.txt", {"time": time, "v(outp)": 0.6 + value / 2, "v(outn)": 0.6 - value / 2,
                                       ph1: clock_like(time, 0.2e-9, 4.8e-9)})


def deck_folder(tmp_path):
    for name in ("array_bench.sp", "array_cells.spice"):
        (tmp_path / name).write_text((record.ROOT / CASES / name).read_text())
    return netlist.drawn_ratio(tmp_path / "array_bench.sp", array_path=array.ARRAY)


@pytest.mark.parametrize("gain, expected", [(1.0, 0.0), (0.5, 6.0206), (2.0, 6.0206)])
def test_array_gain_error_against_the_drawn_ratio(tmp_path, gain, expected):
    ratio = deck_folder(tmp_path)
    array_record(tmp_path, gain, ratio.ci, ratio.cout)
    figures = array.measure(tmp_path, VDD, record.load_codes(), deck="array_bench.sp")
    assert figures["gain_error_db"] == pytest.approx(expected, abs=1e-3)
    assert figures["ci_ff"] == pytest.approx(CI * 1e15)


def test_array_post_takes_the_ratio_from_the_netlist(tmp_path):
    # at 500 kHz the gain hardly depends on Cout, so the record is made with a pole ten times slower
    ratio = deck_folder(tmp_path)
    array_record(tmp_path, 1.0, ratio.ci, 10 * ratio.cout)
    figures = array.measure(tmp_path, VDD, record.load_codes(), deck="array_bench.sp")
    assert figures["cout_ff"] == pytest.approx((LOAD + 100e-15 + 94e-15 / 4) * 1e15)
    assert figures["gain_error_db"] > 0.3


def test_bench_deck_has_the_same_ratio_as_the_ip_deck():
    ip = netlist.drawn_ratio(f"{CASES}/array_deck.sp")
    bench = netlist.drawn_ratio(f"{CASES}/array_bench.sp", array_path=array.ARRAY)
    assert (bench.ci, bench.cout) == pytest.approx((ip.ci, ip.cout), rel=1e-12)


def test_array_post_needs_the_bench_phase(tmp_path):
    # a record whose phase 1 sits at the old probe is refused
    ratio = deck_folder(tmp_path)
    array_record(tmp_path, 1.0, ratio.ci, ratio.cout, ph1="v(xmix.ph1)")
    with pytest.raises(waveform.WaveformError, match="no column 'v\\(ph1\\)'"):
        array.measure(tmp_path, VDD, record.load_codes(), deck="array_bench.sp")


def test_array_record_fits_the_deck():
    # one period of the 500 kHz difference tone, and the last sample is read in the next phase 1
    deck = (record.ROOT / "benches" / "array.sp").read_text()
    cycles = int(re.search(r"^\.param cycles=(\d+)$", deck, re.M).group(1))
    assert array.LENGTH * 10e-9 == pytest.approx(1 / 500e3)
    assert array.SETTLE + array.LENGTH + 1 <= cycles


def test_array_post_fails_without_its_record(tmp_path):
    deck_folder(tmp_path)
    with pytest.raises(Exception):
        array.measure(tmp_path, VDD, record.load_codes(), deck="array_bench.sp")


def test_values_in_braces_take_the_last_param():
    assert netlist.value("{25f*lines}", {"lines": "1"}) == pytest.approx(25e-15)
    assert netlist.value("{25f*lines}", {"lines": "0"}) == 0
    assert netlist.value("{2*3p}") == pytest.approx(6e-12)
    with pytest.raises(netlist.NetlistError, match="no .param lines"):
        netlist.value("{25f*lines}", {})
    with pytest.raises(netlist.NetlistError, match="is no number"):
        netlist.value("{25f+lines}", {"lines": "1"})


def test_param_set_twice_in_a_deck(tmp_path):
    # the mixer's estimated array lines are off when the deck sets the parameter to 0 after them
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param lines=1\nXW1 outp 0 cparasitic c={20f*lines}\n"
                    "XW2 outn 0 cparasitic c={20f*lines}\nXCL outp outn cap_cmim w=10u l=10u\n"
                    "XU a b cap_cmim w=2u l=2u\n.param lines=0\n")
    found = {c.path: c.farad for c in netlist.capacitors(deck)}
    assert found["xw1"] == 0 and found["xw2"] == 0
    deck.write_text(deck.read_text().replace(".param lines=0\n", ".param lines=2\n"))
    found = {c.path: c.farad for c in netlist.capacitors(deck)}
    assert found["xw1"] == pytest.approx(40e-15)
