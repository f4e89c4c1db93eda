"""trimdac post on synthetic staircases whose levels are known."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from chequer import waveform
from chequer.posts import trimdac

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
VDD = 1.2
PERIOD = 10e-9
T0 = 5e-9


def signed(code):
    sign, magnitude = code
    return -magnitude if sign else magnitude


def code_of_share(codes):
    """Index of the code that acts in the phase 2 of every cycle of a record."""
    cycles = np.arange(trimdac.record_cycles())
    return np.clip(np.searchsorted(trimdac.launch_cycles(codes), cycles, side="right") - 1, 0, None)


def record(path, levels, codes, pole=0.0, cycles=None):
    """Phase 1 from 0.2 to 4.8 ns of each cycle; the share of cycle n moves the output at n + 7.5 ns
    by (1 - pole) of its remaining distance to the level of the acting code (levels in V)."""
    index = code_of_share(codes)
    output, value = [], 0.0
    for code in index:
        value += (1 - pole) * (levels[code] - value)
        output.append(value)
    output = np.array(output)
    cycles = trimdac.record_cycles() if cycles is None else cycles
    time = np.arange(0, T0 + (cycles + 0.5) * PERIOD, 0.1e-9)
    share = np.floor((time - T0 - 7.5e-9) / PERIOD).astype(int)
    differential = np.where(share >= 0, output[np.clip(share, 0, len(output) - 1)], 0.0)
    phase = (time - T0) % PERIOD
    ph1 = VDD * np.clip(np.minimum(phase - 0.2e-9, 4.8e-9 - phase) / 50e-12 + 0.5, 0, 1)
    columns = {"time": time, "v(outp)": 0.6 + differential / 2, "v(outn)": 0.6 - differential / 2,
               trimdac.PH1: ph1}
    lines = [" ".join(f"{name:16s}" for name in columns)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in np.column_stack(list(columns.values()))]
    path.write_text("\n".join(lines) + "\n")


def staircase(folder, levels, pole=0.0, cycles=None):
    """Both records of the walk, from the levels of the 31 codes from -15 to +15 (in V)."""
    zero = trimdac.CODES.index((0, 0))
    parts = {"negative": levels[:zero + 1], "positive": levels[zero:]}
    for half, codes in trimdac.HALVES.items():
        record(folder / f"{trimdac.record_name(half)}.txt", parts[half], codes, pole, cycles)


def levels_from_steps(steps_mv, zero_mv=0.0):
    """Levels in V of the staircase codes for the 30 steps from -15 up to +15."""
    zero = trimdac.CODES.index((0, 0))
    levels = np.concatenate([[0.0], np.cumsum(steps_mv)])
    return (levels - levels[zero] + zero_mv) * 1e-3


def test_sequence_is_a_staircase():
    values = [signed(code) for code in trimdac.CODES]
    assert values == list(range(-15, 16))
    # the two records meet at code 0, each ends where the other starts
    assert [signed(code) for code in trimdac.HALVES["negative"]] == list(range(-15, 1))
    assert [signed(code) for code in trimdac.HALVES["positive"]] == list(range(0, 16))


@pytest.mark.parametrize("lsb", [1.5, 3.0])
def test_ideal_steps(tmp_path, lsb):
    staircase(tmp_path, levels_from_steps(np.full(30, lsb), zero_mv=0.3))
    figures = trimdac.measure(tmp_path, VDD)
    assert figures["trim_lsb_mv"] == pytest.approx(lsb, abs=1e-6)
    assert figures["trim_step_max_mv"] == pytest.approx(lsb, abs=1e-6)
    assert figures["trim_step_min_mv"] == pytest.approx(lsb, abs=1e-6)
    assert figures["trim_range_positive_mv"] == pytest.approx(15 * lsb, abs=1e-6)
    assert figures["trim_range_negative_mv"] == pytest.approx(15 * lsb, abs=1e-6)
    assert figures["trim_zero_offset_mv"] == pytest.approx(0.3, abs=1e-6)
    assert figures["trim_zero_after_negative_mv"] == pytest.approx(0.3, abs=1e-6)


def test_first_order_settling_reads_the_settled_levels(tmp_path):
    # half of the remaining error a cycle: 0.023 mV is left of a 1.5 mV step after 6 cycles
    staircase(tmp_path, levels_from_steps(np.full(30, 1.5), zero_mv=-0.4), pole=0.5)
    figures = trimdac.measure(tmp_path, VDD)
    assert figures["trim_lsb_mv"] == pytest.approx(1.5, abs=0.002)
    assert figures["trim_step_max_mv"] == pytest.approx(1.5, abs=0.002)
    assert figures["trim_range_positive_mv"] == pytest.approx(22.5, abs=0.03)
    assert figures["trim_range_negative_mv"] == pytest.approx(22.5, abs=0.03)
    assert figures["trim_zero_offset_mv"] == pytest.approx(-0.4, abs=0.03)
    assert 0.01 < figures["trim_settle_max_lsb"] < trimdac.SETTLE_LSB


def test_slow_settling_fails(tmp_path):
    staircase(tmp_path, levels_from_steps(np.full(30, 1.5)), pole=0.75)
    with pytest.raises(waveform.WaveformError, match="still moves"):
        trimdac.measure(tmp_path, VDD)


@pytest.mark.parametrize("large, small", [(3, 20), (20, 3)])
def test_unequal_steps_in_both_orders(tmp_path, large, small):
    steps = np.full(30, 1.5)
    steps[large] = 1.9
    steps[small] = 1.2
    staircase(tmp_path, levels_from_steps(steps), pole=0.5)
    figures = trimdac.measure(tmp_path, VDD)
    assert figures["trim_step_max_mv"] == pytest.approx(1.9, abs=0.01)
    assert figures["trim_step_min_mv"] == pytest.approx(1.2, abs=0.01)
    assert figures["trim_dnl_max_lsb"] == pytest.approx(0.4 / 1.5, abs=0.01)
    # steps 0 to 14 lie below code 0, so the ranges of the two signs trade places
    negative, positive = (22.9, 22.2) if large < 15 else (22.2, 22.9)
    assert figures["trim_range_negative_mv"] == pytest.approx(negative, abs=0.03)
    assert figures["trim_range_positive_mv"] == pytest.approx(positive, abs=0.03)


def test_swapped_sign_shows_as_a_negative_range(tmp_path):
    levels = levels_from_steps(np.full(30, 1.5))
    zero = trimdac.CODES.index((0, 0))
    levels[:zero] = -levels[:zero]
    staircase(tmp_path, levels, pole=0.5)
    figures = trimdac.measure(tmp_path, VDD)
    # the staircase turns at code 0, so the two unsettled tails of 0.023 mV add here
    assert figures["trim_range_negative_mv"] == pytest.approx(-22.5, abs=0.06)
    assert figures["trim_range_positive_mv"] == pytest.approx(22.5, abs=0.06)


def test_missing_record_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        trimdac.measure(tmp_path, VDD)


def test_one_missing_record_fails(tmp_path):
    staircase(tmp_path, levels_from_steps(np.full(30, 1.5)))
    (tmp_path / "trimdac_positive.txt").unlink()
    with pytest.raises(FileNotFoundError):
        trimdac.measure(tmp_path, VDD)


def test_garbled_record_fails(tmp_path):
    staircase(tmp_path, levels_from_steps(np.full(30, 1.5)))
    (tmp_path / "trimdac_positive.txt").write_text((CASES / "trimdac_garbled.txt").read_text())
    with pytest.raises(waveform.WaveformError, match="not a number"):
        trimdac.measure(tmp_path, VDD)


def test_short_record_fails(tmp_path):
    staircase(tmp_path, levels_from_steps(np.full(30, 1.5)), cycles=trimdac.record_cycles() - 3)
    with pytest.raises(waveform.WaveformError, match="record ends before code 0 settles"):
        trimdac.measure(tmp_path, VDD)


def test_record_without_phase1_fails(tmp_path):
    staircase(tmp_path, levels_from_steps(np.full(30, 1.5)))
    text = (tmp_path / "trimdac_positive.txt").read_text().replace(trimdac.PH1, "v(xmix.ph2)", 1)
    (tmp_path / "trimdac_positive.txt").write_text(text)
    with pytest.raises(waveform.WaveformError, match="no column 'v\\(xmix.ph1\\)'"):
        trimdac.measure(tmp_path, VDD)


def test_deck_and_tables_follow_the_post(tmp_path):
    deck = (ROOT / "benches" / "trimdac.sp").read_text()
    assert int(re.search(r"cycles=(\d+)", deck).group(1)) == trimdac.record_cycles()
    subprocess.run([sys.executable, str(ROOT / "scripts" / "trim_table.py"), "--folder", str(tmp_path)],
                   capture_output=True, text=True, check=True)
    for half in trimdac.HALVES:
        name = trimdac.table_name(half)
        assert (tmp_path / name).read_text() == (ROOT / "benches" / "data" / name).read_text()
