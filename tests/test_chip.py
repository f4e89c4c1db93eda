"""chip post on calibrated records whose answers are known, and its timing file."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from chequer import equation, flow, netlist, record, waveform
from chequer.posts import chip
from tests.test_posts import PERIOD, RESET_CYCLES, T0, VDD, clock_like, write

CASES = Path(__file__).parent / "cases"
BENCH = chip.timing()
RATIO = netlist.drawn_ratio(CASES / "chip_deck.sp")
RELEASE = 74.9e-9
DONE = 496e-9
CURRENTS = {"i(vsw)": 1e-4, "i(vclk_supply)": 3e-4, "i(vdig)": 2e-5, "i(vcmp)": 5e-6}


def chip_record(path, amplitude, gain=1.0, offset=0.0, done_at=DONE, tone_start=BENCH.tone_start):
    """The equation's output of the drawn ratio with a tone from tone_start, after a calibration
    that ends at done_at; the output steps to each sample in phase 2 and phase 1 runs 0.2 to 4.8 ns."""
    cycles = BENCH.cycles
    stimulus = record.Stimulus(amplitude=amplitude, tone_start=tone_start)
    sampled = T0 + np.arange(cycles) * PERIOD + 4.8e-9
    used = np.clip(np.arange(cycles) - 1, 0, None)
    reference = equation.reference_output(record.load_codes()[used], stimulus.vin(sampled), RATIO.ci, RATIO.cout)
    time = np.arange(0, T0 + (cycles + 1) * PERIOD, 0.05e-9)
    step = np.floor((time - T0 - 7.5e-9) / PERIOD).astype(int)
    value = np.where(step >= 0, gain * reference[np.clip(step, 0, cycles - 1)], 0.0) + offset
    ramp = lambda at: VDD * np.clip((time - at) / 100e-12, 0, 1)
    columns = {"time": time, "v(outp)": 0.6 + value / 2, "v(outn)": 0.6 - value / 2,
               "v(xmix.ph1)": clock_like(time, 0.2e-9, 4.8e-9), "v(clk)": clock_like(time, 0.0, 5e-9),
               "v(rst_n)": ramp(RELEASE), "v(done)": ramp(done_at)}
    for current, amps in CURRENTS.items():
        columns[current] = -amps * np.ones_like(time)
    write(path, columns)


def records_arguments(folder, small=None, large=None):
    shutil.copy(CASES / "chip_deck.sp", folder / "chip_small.sp")
    shutil.copy(CASES / "array_cells.spice", folder / "array_cells.spice")
    chip_record(folder / "chip_small.txt", 50e-3, **(small or {}))
    chip_record(folder / "chip_large.txt", 400e-3, **(large or {}))
    return folder, VDD, record.load_codes()


def records(folder, small=None, large=None):
    return chip.measure(*records_arguments(folder, small, large))


def test_equation_reads_back(tmp_path):
    figures = records(tmp_path)
    assert figures["gain_error_db"] == pytest.approx(0, abs=1e-3)
    assert figures["compression_db"] == pytest.approx(0, abs=1e-3)
    assert figures["ci_ff"] == pytest.approx(RATIO.ci * 1e15)
    assert figures["cout_ff"] == pytest.approx(RATIO.cout * 1e15)
    # spurs of the equation's own output are those of the LO table
    assert figures["spur_rejection_db"] == pytest.approx(figures["spur_ideal_db"], abs=0.01)
    assert 30 < figures["spur_ideal_db"] < 36


@pytest.mark.parametrize("gain, expected", [(2.0, 6.0206), (0.5, 6.0206), (0.9, 0.9151)])
def test_gain_error_of_the_small_record(tmp_path, gain, expected):
    figures = records(tmp_path, small={"gain": gain}, large={"gain": gain})
    assert figures["gain_error_db"] == pytest.approx(expected, abs=1e-3)
    assert figures["compression_db"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("small, large", [(1.0, 0.8), (0.8, 1.0)])
def test_compression_either_way(tmp_path, small, large):
    figures = records(tmp_path, small={"gain": small}, large={"gain": large})
    assert figures["compression_db"] == pytest.approx(-20 * math.log10(0.8), abs=1e-3)
    assert figures["gain_error_db"] == pytest.approx(-20 * math.log10(small), abs=1e-3)


def test_spur_row_is_the_full_scale_record(tmp_path):
    # 20 mV of DC in the 400 mV record puts its largest spur at DC; the 50 mV record stays clean
    figures = records(tmp_path, large={"offset": 20e-3})
    assert figures["spur_large_bin"] == 0
    assert figures["spur_rejection_db"] == figures["spur_large_db"]
    assert figures["spur_rejection_db"] < figures["spur_small_db"] - 5
    assert figures["dc_large_mv"] == pytest.approx(20, abs=0.01)

    # and the other way round: DC in the 50 mV record leaves the row alone
    other = records(tmp_path, small={"offset": 5e-3})
    assert other["spur_small_bin"] == 0
    assert other["spur_rejection_db"] == pytest.approx(figures["spur_small_db"], abs=0.01)


@pytest.mark.parametrize("small_done, large_done", [(DONE, DONE - PERIOD), (DONE - PERIOD, DONE)])
def test_calibration_time_takes_the_later(tmp_path, small_done, large_done):
    # edges from 75 ns: up to 485 ns there are 42, up to 495 ns 43
    figures = records(tmp_path, small={"done_at": small_done}, large={"done_at": large_done})
    assert {figures["cal_cycles_small"], figures["cal_cycles_large"]} == {42, 43}
    assert figures["cal_cycles"] == 43


def test_power_of_each_supply(tmp_path):
    figures = records(tmp_path)
    assert figures["power_array_trim_hold_mw"] == pytest.approx(0.12, rel=1e-3)
    assert figures["power_clockgen_mw"] == pytest.approx(0.36, rel=1e-3)
    assert figures["power_logic_buffers_mw"] == pytest.approx(0.024, rel=1e-3)
    assert figures["power_comparator_mw"] == pytest.approx(0.006, rel=1e-3)
    assert figures["power_transistors_mw"] == pytest.approx(0.51, rel=1e-3)


def test_power_adds_the_logic(tmp_path):
    figures = chip.measure(*records_arguments(tmp_path), logic_mw=0.043)
    assert figures["power_logic_mw"] == pytest.approx(0.043)
    assert figures["power_mw"] == pytest.approx(0.553, rel=1e-3)
    # without the logic's figure power_mw is not printed
    assert "power_mw" not in records(tmp_path)


def test_logic_power_from_the_flow_figures(tmp_path):
    from tests.test_flow import LAYOUT
    work = tmp_path / "flow"
    for case, place in LAYOUT.items():
        (work / place).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, work / place)
    flow.write_figures(flow.collect(work), work / "figures.txt")
    assert chip.logic_power_mw(work / "figures.txt") == pytest.approx(0.185)


def test_missing_logic_power_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="figures.txt"):
        chip.logic_power_mw(tmp_path / "figures.txt")
    (tmp_path / "figures.txt").write_text("route_violations = 0\n")
    with pytest.raises(flow.FlowError, match="missing"):
        chip.logic_power_mw(tmp_path / "figures.txt")


def test_tone_before_done_fails(tmp_path):
    with pytest.raises(ValueError, match="before done"):
        records(tmp_path, large={"done_at": BENCH.tone_start + 5e-9})


def test_missing_record_fails(tmp_path):
    records(tmp_path)
    (tmp_path / "chip_large.txt").unlink()
    with pytest.raises(FileNotFoundError):
        chip.measure(tmp_path, VDD, record.load_codes())


def test_garbled_record_fails(tmp_path):
    records(tmp_path)
    shutil.copy(CASES / "wrdata_garbled.txt", tmp_path / "chip_small.txt")
    with pytest.raises(waveform.WaveformError):
        chip.measure(tmp_path, VDD, record.load_codes())


def test_timing_file():
    assert BENCH.tone_start == pytest.approx(675e-9)
    assert BENCH.first * BENCH.period + BENCH.t0 > BENCH.tone_start
    assert BENCH.first + BENCH.length < BENCH.cycles


@pytest.mark.parametrize("case, message", [("chip_timing_garbled.sp", "runs past"),
                                           ("chip_timing_missing.sp", "no .param tone_start")])
def test_bad_timing_fails(case, message):
    with pytest.raises(ValueError, match=message):
        chip.timing(CASES / case)


def test_deck_takes_its_timing_from_the_file():
    deck = (record.ROOT / "benches" / "chip.sp").read_text()
    assert ".include $ROOT/benches/chip_timing.sp" in deck
    for name in ("tone_start", "release", "cycles", "t0", "period"):
        assert f"{name}=" not in deck


def test_reset_is_that_of_the_calibration_bench():
    # both benches release rst_n 150 ps before the edge that ends the port's shortest reset
    assert BENCH.release == pytest.approx(BENCH.t0 + RESET_CYCLES * BENCH.period - 150e-12)
