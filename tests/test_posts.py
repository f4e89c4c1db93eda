"""Bench posts on synthetic records whose answers are known."""

import math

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


def control_record(path, release=172e-9, done_at=577e-9, end=1.1e-6, residual=1.2e-3, untrimmed=-4e-3):
    time = np.arange(0, end, 0.05e-9)
    ramp = lambda at: VDD * np.clip((time - at) / 100e-12, 0, 1)
    value = np.where(time < (done_at or end), untrimmed, residual)
    write(path, {"time": time, "v(outp)": 0.6 + value / 2, "v(outn)": 0.6 - value / 2,
                 "v(xmix.ph1)": clock_like(time, 0.2e-9, 4.8e-9), "v(clk)": clock_like(time, 0.0, 5e-9),
                 "v(rst_n)": ramp(release), "v(done)": ramp(done_at) if done_at else 0 * time})


def test_cycles_to_done_counts_edges(tmp_path):
    # edges at 175, 185, ... 575 ns lie between release and done: 41 of them
    control_record(tmp_path / "calibration.txt")
    wave = waveform.read(tmp_path / "calibration.txt")
    assert calibration.cycles_to_done(wave, VDD)[0] == 41


def test_calibration_post(tmp_path):
    control_record(tmp_path / "calibration.txt")
    figures = calibration_post.measure(tmp_path, VDD)
    assert figures["offset_untrimmed_mv"] == pytest.approx(-4.0, abs=1e-6)
    assert figures["offset_residual_mv"] == pytest.approx(1.2, abs=1e-6)
    assert figures["cal_cycles"] == 41


def test_calibration_fails_without_done(tmp_path):
    control_record(tmp_path / "calibration.txt", done_at=None)
    with pytest.raises(waveform.WaveformError, match="done never rises"):
        calibration_post.measure(tmp_path, VDD)
