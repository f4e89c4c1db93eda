"""Bench posts on synthetic records whose answers are known."""

import math

import numpy as np
import pytest

from chequer import calibration, record, waveform
from chequer.posts import calibration as calibration_post
from chequer.posts import chip, core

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


@pytest.mark.parametrize("gain, expected", [(1.0, 0.0), (2.0, 6.0206), (0.5, 6.0206), (0.9, 0.9151)])
def test_core_gain_error(tmp_path, gain, expected):
    mixer_record(tmp_path / "core_small.txt", gain=gain)
    mixer_record(tmp_path / "core_large.txt", gain=gain * 0.8, amplitude=400e-3)
    figures = core.measure(tmp_path, VDD, record.load_codes())
    assert figures["gain_error_db"] == pytest.approx(expected, abs=1e-3)
    assert figures["compression_db"] == pytest.approx(-20 * math.log10(0.8), abs=1e-3)


def test_core_sign_shows_in_phase(tmp_path):
    mixer_record(tmp_path / "core_small.txt", gain=-1.0)
    mixer_record(tmp_path / "core_large.txt", gain=-1.0, amplitude=400e-3)
    figures = core.measure(tmp_path, VDD, record.load_codes())
    assert figures["gain_error_db"] == pytest.approx(0, abs=1e-6)
    assert abs(figures["gain_phase_deg"]) == pytest.approx(180, abs=0.01)


def test_core_missing_record_fails(tmp_path):
    mixer_record(tmp_path / "core_small.txt")
    with pytest.raises(FileNotFoundError):
        core.measure(tmp_path, VDD, record.load_codes())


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


def test_mean_power(tmp_path):
    time = np.linspace(0, 100e-9, 1001)
    current = -np.where((time % 10e-9) < 5e-9, 1e-3, 0.0)
    write(tmp_path / "p.txt", {"time": time, "i(vsw)": current})
    power = chip.mean_power(waveform.read(tmp_path / "p.txt"), VDD, "i(vsw)", 0, 100e-9)
    assert power == pytest.approx(0.6e-3, rel=0.01)


def chip_record(path, offset=0.0, cycles=chip.FIRST + chip.LENGTH + 2):
    """A calibration that ends at 590 ns, then the equation's output with the 200 mV tone."""
    mixer_record(path, cycles=cycles, amplitude=chip.AMPLITUDE, phase=0.0, offset=offset,
                 tone_start=chip.TONE_START)
    wave = waveform.read(path)
    time = wave.time
    ramp = lambda at: VDD * np.clip((time - at) / 100e-12, 0, 1)
    columns = {"time": time, "v(outp)": wave["v(outp)"], "v(outn)": wave["v(outn)"],
               "v(xmix.ph1)": wave["v(xmix.ph1)"], "v(clk)": clock_like(time, 0.0, 5e-9),
               "v(rst_n)": ramp(172e-9), "v(done)": ramp(590e-9)}
    for current in chip.SUPPLIES.values():
        columns[current] = -1e-4 * np.ones_like(time)
    write(path, columns)


def test_chip_spur_measured_and_ideal(tmp_path):
    # on the equation's own output both spurs agree; an output offset lowers only the measured one
    chip_record(tmp_path / "chip.txt")
    clean = chip.measure(tmp_path, VDD, record.load_codes())
    assert clean["gain_error_db"] == pytest.approx(0, abs=1e-3)
    assert clean["spur_rejection_db"] == pytest.approx(clean["spur_ideal_db"], abs=0.01)
    assert 30 < clean["spur_ideal_db"] < 36
    assert clean["cal_cycles"] == 42
    assert clean["power_transistors_mw"] == pytest.approx(4 * 0.12, rel=0.01)

    chip_record(tmp_path / "chip.txt", offset=5e-3)
    offset = chip.measure(tmp_path, VDD, record.load_codes())
    assert offset["spur_ideal_db"] == pytest.approx(clean["spur_ideal_db"], abs=1e-6)
    assert offset["spur_bin"] == 0
    assert offset["spur_rejection_db"] < clean["spur_rejection_db"] - 5


def test_chip_record_before_done_fails(tmp_path):
    chip_record(tmp_path / "chip.txt")
    wave = waveform.read(tmp_path / "chip.txt")
    columns = {name: wave[name] for name in wave.names}
    columns["v(done)"] = VDD * np.clip((wave.time - 1.0e-6) / 100e-12, 0, 1)
    write(tmp_path / "chip.txt", columns)
    with pytest.raises(ValueError, match="before calibration is done"):
        chip.measure(tmp_path, VDD, record.load_codes())
