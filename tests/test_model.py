"""The real-number model: its parameters from the block decks, its runs, and its equations."""

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from chequer import equation, model, netlist, record
from chequer.posts import chip as chip_post

CASES = Path(__file__).parent / "cases"
CELL_NAMES = ["tau_sample_s", "tau_cells_s", "tau_share_s"]


def test_figures_reads_the_named_lines():
    found = model.figures((CASES / "model_cell.log").read_text(), CELL_NAMES)
    assert found == {"tau_sample_s": 1.52833e-9, "tau_cells_s": 6.8112e-10, "tau_share_s": 5.386e-10}


def test_figures_fails_on_an_empty_value():
    with pytest.raises(model.ModelError, match="tau_cells_s"):
        model.figures((CASES / "model_cell_garbled.log").read_text(), CELL_NAMES)


def test_figures_fails_on_a_missing_or_repeated_figure():
    with pytest.raises(model.ModelError, match="no tau_share_s"):
        model.figures("tau_sample_s = 1\ntau_cells_s = 2\n", CELL_NAMES)
    with pytest.raises(model.ModelError, match="twice"):
        model.figures("tau_sample_s = 1\ntau_sample_s = 2\n", ["tau_sample_s"])


def test_read_run_and_its_failures(tmp_path):
    run = model.read_run(CASES / "model_run.txt", 3)
    assert list(run.output) == [1e-3, 2e-3, -3.5e-3]
    assert run.trim_magnitude[2] == 12 and run.trim_sign[2] == 1
    assert run.done_edge() == 2
    with pytest.raises(model.ModelError, match="line 2"):
        model.read_run(CASES / "model_run_garbled.txt", 3)
    with pytest.raises(model.ModelError, match="3 of 4"):
        model.read_run(CASES / "model_run.txt", 4)


def block_figures(array_reset=2.4e-12, plus_fifteen_held=None):
    bits = [1e-15, 2.1e-15, 3.9e-15, 8.2e-15]
    zero = 0.1e-15
    full = sum(bits) - 3 * zero
    trim = {f"trim_charge_{run}": value for run, value in enumerate(
        [zero, *bits, *(-b for b in bits), full - 100e-15 * 20e-3 if plus_fifteen_held is None else plus_fifteen_held])}
    return {
        "model_cell": {"tau_sample_s": 1.5e-9, "tau_cells_s": 0.7e-9, "tau_share_s": 0.5e-9,
                       "array_reset_f": array_reset},
        "model_clock": {"t_sample_s": 4.4e-9, "t_share_s": 4.8e-9, "array_charge_c": -2e-17},
        "model_trim": trim,
        "model_comparator": {"cmp_offset_signed_mv": -0.25},
        "model_hold": {"hold_resistance_ohm": 55.0},
    }


RATIO = netlist.Ratio(ci=150e-15, cout=2e-12, units=16, load=2e-12, between=2e-12, to_others=0)


def test_parameters_from_the_blocks():
    parameters = model.parameters(block_figures(), RATIO)
    assert parameters.plate_load == pytest.approx(2.4e-12 / 15 - 150e-15)
    assert parameters.trim_load == pytest.approx(100e-15)
    assert parameters.cmp_offset == pytest.approx(-0.25e-3)
    assert parameters.hold_resistance == pytest.approx(55.0)
    # code +5 is bits 0 and 2 on the code-0 charge; -5 the same with the negative runs
    assert parameters.trim_charge(0, 5) == pytest.approx(0.1e-15 + 0.9e-15 + 3.8e-15)
    assert parameters.trim_charge(1, 5) == pytest.approx(0.1e-15 - 1.1e-15 - 4.0e-15)
    args = parameters.plusargs()
    assert "+trim_positive2=3.9e-15" in args and "+cmp_offset=-0.00025" in args


def test_parameters_refuse_an_array_smaller_than_its_units():
    with pytest.raises(model.ModelError, match="resets"):
        model.parameters(block_figures(array_reset=2.0e-12), RATIO)


def test_parameters_refuse_a_negative_trim_load():
    with pytest.raises(model.ModelError, match="trim load"):
        model.parameters(block_figures(plus_fifteen_held=1e-13), RATIO)


def ideal(**changes):
    """Parameters under which the model must reduce to the charge-sharing equation."""
    values = dict(ci=150e-15, cout=2e-12, plate_load=0.0, array_charge=0.0, tau_sample=1e-12,
                  tau_cells=1e-12, tau_share=1e-12, t_sample=4.4e-9, t_share=4.8e-9, trim_zero=0.0,
                  trim_positive=(0.0,) * 4, trim_negative=(0.0,) * 4, trim_load=0.0, cmp_offset=0.0,
                  hold_resistance=55.0)
    values.update(changes)
    return model.Parameters(**values)


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return model.build(tmp_path_factory.mktemp("model"))


def test_settled_model_is_the_equation(binary, tmp_path):
    bench = chip_post.timing()
    amplitude = 50e-3
    run = model.run(binary, ideal(), tmp_path, "ideal", record.CODES_FILE, bench.cycles, amplitude=amplitude)
    instants = bench.t0 + np.arange(bench.cycles) * bench.period
    stimulus = record.Stimulus(amplitude=amplitude, tone_start=bench.tone_start)
    codes = record.load_codes()
    used = np.clip(np.arange(bench.cycles) - 1, 0, None)
    reference = equation.reference_output(codes[used], stimulus.vin(instants), 150e-15, 2e-12)
    window = slice(bench.first, bench.first + bench.length)
    # within 10 uV of outputs of several mV, where a code one cycle off moves them by millivolts
    assert np.max(np.abs(run.output[window] - reference[window])) < 1e-5
    assert model.gain_error_db(run, ideal(), codes, amplitude, bench).magnitude < 0.01


def test_incomplete_sampling_loses_gain(binary, tmp_path):
    bench = chip_post.timing()
    slow = ideal(tau_sample=4.4e-9 / math.log(4), tau_cells=4.4e-9 / math.log(4))
    run = model.run(binary, slow, tmp_path, "slow", record.CODES_FILE, bench.cycles, amplitude=50e-3)
    error = model.gain_error_db(run, slow, record.load_codes(), 50e-3, bench)
    # a quarter left from the last share costs well over a few tenths of a dB, and never adds gain
    assert -3 < error.signed < -0.5


def test_offset_charge_settles_on_the_units(binary, tmp_path):
    # trim charges of zero leave the offset as it is: Q over the fifteen units, with its sign
    run = model.run(binary, ideal(), tmp_path, "offset", record.CODES_FILE, 80, offset_charge=-1.5e-14)
    assert model.residual_mv(run) == pytest.approx(-1.5e-14 / (15 * 150e-15) * 1e3, rel=1e-6)


def test_trim_cancels_an_offset(binary, tmp_path):
    step = 1.5e-3 * 15 * 150e-15
    trimmed = ideal(trim_positive=tuple(step * 2 ** b for b in range(4)),
                    trim_negative=tuple(-step * 2 ** b for b in range(4)))
    run = model.run(binary, trimmed, tmp_path, "trimmed", record.CODES_FILE, 80, offset_charge=10.2 * step)
    # ten steps pull it down to 0.2 of a step; the search keeps the sign of the offset
    assert run.trim_sign[-1] == 1 and run.trim_magnitude[-1] == 10
    assert model.residual_mv(run) == pytest.approx(0.2 * 1.5, abs=0.01)


def held_swing(binary, tmp_path, hold_resistance):
    """Peak output of a tone from power-up while the input is held, before the first trim."""
    run = model.run(binary, ideal(hold_resistance=hold_resistance), tmp_path, f"held_{hold_resistance:g}",
                    record.CODES_FILE, 80, amplitude=0.4, tone_start=0.0)
    return np.max(np.abs(run.output[2:12]))


def test_the_hold_pair_divides_a_live_source(binary, tmp_path):
    # 200 and 600 ohm behind the 200 ohm source pass a half and three quarters of the tone
    half, three_quarters = (held_swing(binary, tmp_path, resistance) for resistance in (200.0, 600.0))
    assert half > 1e-3
    assert three_quarters / half == pytest.approx(1.5, rel=0.02)


def test_a_live_tone_is_outvoted(binary, tmp_path):
    step = 1.5e-3 * 15 * 150e-15
    trimmed = ideal(hold_resistance=165.0, trim_positive=tuple(step * 2 ** b for b in range(4)),
                    trim_negative=tuple(-step * 2 ** b for b in range(4)))
    # The alias of 400 mV through a 165 ohm hold is about 4 mV. One decision a bit takes it for
    # offset and ends two steps or more off (3.3 mV at 16 phases), the vote within a step.
    residuals = model.live_if_residuals(binary, trimmed, tmp_path, "live", 80, 0.4, 16, offset_charge=0.2 * step)
    assert len(residuals) == 16
    assert max(abs(value) for value in residuals) < 1.5
    # with the tone never stopped, the residual window still swings with the alias
    stuck = model.run(binary, trimmed, tmp_path, "stuck", record.CODES_FILE, 80, amplitude=0.4, tone_start=0.0,
                      offset_charge=0.2 * step)
    assert np.ptp(stuck.output[-10:]) > 1e-3


def test_a_missing_parameter_stops_the_model(binary, tmp_path):
    args = [arg for arg in ideal().plusargs() if not arg.startswith("+ci=")]
    result = subprocess.run(["vvp", "-n", str(binary), *args], capture_output=True, text=True)
    assert result.returncode != 0 and "no +ci" in result.stdout + result.stderr
