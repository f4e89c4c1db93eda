"""Bench posts on synthetic records whose answers are known."""

import math
import re

import numpy as np
import pytest

from chequer import calibration, record, waveform
from chequer.posts import calibration as calibration_post

VDD = 1.2
PERIOD = 10e-9
T0 = 5e-9


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" ".join(f"{name:16s}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def clock_like(time, high_from, high_to):
    """A square wave high from high_from to high_to of every cycle, with 50 ps edges."""
    phase = (time - T0) % PERIOD
    level = np.clip(np.minimum(phase - high_from, high_to - phase) / 50e-12 + 0.5, 0, 1)
    return VDD * level


def mixer_record(path, gain=1.0, cycles=230, amplitude=50e-3, phase=0.3, offset=0.0, tone_start=0.0):
    """Phase 1 from 0.2 to 4.8 ns of each cycle; the output steps to the equation's value in phase 2."""
    stimulus = record.Stimulus(amplitude=amplitude, phase=phase, tone_start=tone_start)
    codes = record.load_codes()
    sampled = T0 + np.arange(cycles) * PERIOD + 4.8e-9
    used = np.clip(np.arange(cycles) - 1, 0, None)
    reference = record.equation.reference_output(codes[used], stimulus.vin(sampled), record.CI, record.COUT)
    time = np.arange(0, T0 + (cycles + 1) * PERIOD, 0.05e-9)
    step = np.floor((time - T0 - 7.5e-9) / PERIOD).astype(int)
    value = np.where(step >= 0, gain * reference[np.clip(step, 0, cycles - 1)], 0.0) + offset
    write(path, {"time": time, "v(outp)": 0.6 + value / 2, "v(outn)": 0.6 - value / 2,
                 "v(xmix.ph1)": clock_like(time, 0.2e-9, 4.8e-9)})


def test_extract_reads_the_equation_back(tmp_path):
    mixer_record(tmp_path / "wave.txt")
    wave = waveform.read(tmp_path / "wave.txt")
    result = record.extract(wave, record.Stimulus(phase=0.3), record.load_codes(), VDD, select=(12, 200))
    assert len(result.output) == 200
    assert np.allclose(result.output, result.reference, atol=1e-9)
    assert np.allclose(result.common, 0.6)


def test_extract_fails_when_a_phase_is_missing(tmp_path):
    mixer_record(tmp_path / "wave.txt", cycles=40)
    wave = waveform.read(tmp_path / "wave.txt")
    ph1 = wave["v(xmix.ph1)"]
    ph1[(wave.time > 105e-9) & (wave.time < 125e-9)] = VDD
    with pytest.raises(waveform.WaveformError):
        record.extract(wave, record.Stimulus(phase=0.3), record.load_codes(), VDD)


def deck_timing():
    """Reset and record length of the calibration bench, in clk cycles."""
    text = (record.ROOT / "benches" / "calibration.sp").read_text()
    values = dict(re.findall(r"\b(reset_cycles|cycles)=(\d+)", text))
    return int(values["reset_cycles"]), int(values["cycles"])


RESET_CYCLES, RECORD_CYCLES = deck_timing()
RELEASE = T0 + RESET_CYCLES * PERIOD - 0.1e-9
DONE = T0 + (RESET_CYCLES + 54) * PERIOD + 0.1e-9
END = T0 + RECORD_CYCLES * PERIOD


def control_record(path, release=RELEASE, done_at=DONE, end=END, reset=-9e-3, untrimmed=-4e-3,
                   residual=1.2e-3, ripple=0.3e-3, settling=5e-3, trim=(1, 8), levels=None):
    """Offsets stepped at release and done; after done a settling step, then an alternating ripple.

    From release the output climbs 0.5 mV a cycle, so only the four samples ahead of the sign
    decision average to the untrimmed offset.
    """
    time = np.arange(0, end, 0.05e-9)
    ramp = lambda at: VDD * np.clip((time - at) / 100e-12, 0, 1)
    cycle = np.floor((time - T0) / PERIOD)
    first = math.ceil((release - T0) / PERIOD)
    value = np.where(time < release, reset, untrimmed + 0.5e-3 * (cycle - first - 2.5))
    if done_at:
        settled = done_at + calibration_post.SETTLE_AFTER_DONE * PERIOD
        after = np.where(time < settled, residual + settling, residual + ripple * (-1.0) ** cycle)
        value = np.where(time < done_at, value, after)
    sign, magnitude = trim
    bits = [sign] + [(magnitude >> bit) & 1 for bit in (3, 2, 1, 0)]
    levels = levels or [VDD * bit for bit in bits]
    columns = {"time": time, "v(outp)": 0.6 + value / 2, "v(outn)": 0.6 - value / 2,
               "v(xmix.ph1)": clock_like(time, 0.2e-9, 4.8e-9), "v(clk)": clock_like(time, 0.0, 5e-9),
               "v(rst_n)": ramp(release), "v(done)": ramp(done_at) if done_at else 0 * time}
    # the trial codes of the search stand in as the complement of the kept one until done
    for name, level in zip((calibration_post.TRIM_SIGN, *calibration_post.TRIM_MAGNITUDE), levels):
        columns[name] = np.where(time < (done_at or end), VDD - level, level)
    write(path, columns)


def test_cycles_to_done_counts_edges(tmp_path):
    # release just ahead of an edge, done just after the 55th edge from it
    control_record(tmp_path / "calibration.txt")
    wave = waveform.read(tmp_path / "calibration.txt")
    assert calibration.cycles_to_done(wave, VDD)[0] == 55


def test_calibration_post(tmp_path):
    control_record(tmp_path / "calibration.txt")
    figures = calibration_post.measure(tmp_path, VDD)
    assert figures["offset_untrimmed_mv"] == pytest.approx(-4.0, abs=1e-6)
    assert figures["offset_residual_mv"] == pytest.approx(1.2, abs=1e-6)
    assert figures["offset_residual_signed_mv"] == pytest.approx(1.2, abs=1e-6)
    assert figures["offset_residual_ripple_mv"] == pytest.approx(0.6, abs=1e-6)
    assert figures["cal_cycles"] == 55
    assert figures["trim_code"] == -8


def test_calibration_post_negative_residual(tmp_path):
    control_record(tmp_path / "calibration.txt", untrimmed=4e-3, residual=-0.7e-3, trim=(0, 3))
    figures = calibration_post.measure(tmp_path, VDD)
    assert figures["offset_untrimmed_mv"] == pytest.approx(4.0, abs=1e-6)
    assert figures["offset_residual_mv"] == pytest.approx(0.7, abs=1e-6)
    assert figures["offset_residual_signed_mv"] == pytest.approx(-0.7, abs=1e-6)
    assert figures["trim_code"] == 3


@pytest.mark.parametrize("trim, code", [((1, 8), -8), ((0, 8), 8), ((0, 3), 3), ((1, 12), -12), ((1, 0), 0)])
def test_trim_code(tmp_path, trim, code):
    control_record(tmp_path / "calibration.txt", trim=trim)
    assert calibration_post.measure(tmp_path, VDD)["trim_code"] == code


def test_trim_code_between_levels_fails(tmp_path):
    control_record(tmp_path / "calibration.txt", levels=[VDD, VDD, 0.5 * VDD, 0, 0])
    with pytest.raises(waveform.WaveformError, match="v\\(tmag2\\) ends at 0.6 V"):
        calibration_post.measure(tmp_path, VDD)


def test_calibration_fails_without_done(tmp_path):
    control_record(tmp_path / "calibration.txt", done_at=None)
    with pytest.raises(waveform.WaveformError, match="done never rises"):
        calibration_post.measure(tmp_path, VDD)


def test_calibration_record_one_cycle_short_fails(tmp_path):
    control_record(tmp_path / "calibration.txt", end=END - PERIOD)
    with pytest.raises(waveform.WaveformError, match="9 of 10 samples after done"):
        calibration_post.measure(tmp_path, VDD)


def test_calibration_without_trim_column_fails(tmp_path):
    control_record(tmp_path / "calibration.txt")
    wave = waveform.read(tmp_path / "calibration.txt")
    write(tmp_path / "calibration.txt", {name: wave[name] for name in wave.names if name != "v(tmag0)"})
    with pytest.raises(waveform.WaveformError, match="no column 'v\\(tmag0\\)'"):
        calibration_post.measure(tmp_path, VDD)


def test_calibration_garbled_record_fails(tmp_path):
    control_record(tmp_path / "calibration.txt")
    lines = (tmp_path / "calibration.txt").read_text().splitlines()
    lines[1000] = lines[1000].replace("e-", "x-", 1)
    (tmp_path / "calibration.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(waveform.WaveformError, match="line 1001"):
        calibration_post.measure(tmp_path, VDD)


def test_calibration_missing_record_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        calibration_post.measure(tmp_path, VDD)
