"""Interface margins on synthetic clocks and buffers with known delays, and the Liberty reader on
a case file with known tables."""

from pathlib import Path

import numpy as np
import pytest

from chequer import interface, liberty, waveform

CASES = Path(__file__).resolve().parent / "cases"
LIBRARY = CASES / "liberty_capture.lib"
VDD = 1.2
PERIOD = 10e-9
T0 = 5e-9
CYCLES = 8
STEP = 5e-12
BEGIN = T0 + 2 * PERIOD
# ramps from 0 to 100%: 20 to 80% is 0.6 of them, so 0.02 ns at the data pins and 0.12 ns at the clocks
DATA_RAMP = 0.02e-9 / 0.6
CLOCK_RAMP = 0.12e-9 / 0.6

FLOW = {"lo_code_clk_to_q_max_slow_ns": 1.8, "lo_code_clk_to_q_min_slow_ns": 1.1,
        "lo_code_clk_to_q_max_fast_ns": 0.8, "lo_code_clk_to_q_min_fast_ns": 0.5,
        "trim_clk_to_q_max_slow_ns": 1.2, "trim_clk_to_q_min_slow_ns": 0.9,
        "trim_clk_to_q_max_fast_ns": 0.6, "trim_clk_to_q_min_fast_ns": 0.45}


def edges(time, transitions, ramp, start=0.0):
    """A line that starts at start and moves at each (instant, rising) through a linear ramp."""
    level = np.full_like(time, start)
    for instant, rising in transitions:
        step = np.clip((time - instant) / ramp + 0.5, 0, 1) * VDD
        level += step if rising else -step
    return level


def record(tmp_path, clkd=0.14, ph1_fall=5.40, lo_stuck=False):
    """clkd rises clkd ns after each clk rise and falls 5.30 ns after it; ph1 rises 0.90 ns after
    it and falls ph1_fall ns after it. Either may be a per-cycle list. lo2 moves 0.3 ns after
    every other edge and its buffer takes 50 ps up and 60 ps down; tsign moves 0.45 ns after
    every edge and its buffer takes 55 ps up and 65 ps down."""
    time = np.arange(0, T0 + CYCLES * PERIOD, STEP)
    edge = T0 + np.arange(CYCLES) * PERIOD
    per_cycle = lambda value: np.broadcast_to(np.asarray(value, dtype=float), (CYCLES,)) * 1e-9
    clkd, ph1_fall = per_cycle(clkd), per_cycle(ph1_fall)
    lo = [(at + 0.3e-9, k % 4 == 0) for k, at in enumerate(edge) if k % 2 == 0]
    trim = [(at + 0.45e-9, k % 2 == 0) for k, at in enumerate(edge)]
    data = {
        "time": time,
        "v(clk)": edges(time, [(at, True) for at in edge] + [(at + PERIOD / 2, False) for at in edge], 50e-12),
        "v(xmix.clkd)": edges(time, [(at + d, True) for at, d in zip(edge, clkd)]
                              + [(at + 5.30e-9, False) for at in edge], CLOCK_RAMP),
        "v(xmix.ph1)": edges(time, [(at + 0.90e-9, True) for at in edge]
                             + [(at + f, False) for at, f in zip(edge, ph1_fall)], CLOCK_RAMP),
        "v(lo2)": edges(time, lo, 30e-12),
        "v(xmix.lo2_b)": edges(time, [(at + (50e-12 if up else 60e-12), up) for at, up in lo], DATA_RAMP),
        "v(tsign)": edges(time, trim, 30e-12),
        "v(xmix.tsign_b)": edges(time, [(at + (55e-12 if up else 65e-12), up) for at, up in trim], DATA_RAMP),
    }
    if lo_stuck:
        data["v(xmix.lo2_b)"] = 0 * time
    names = list(data)
    np.savetxt(tmp_path / "timing.txt", np.column_stack([data[name] for name in names]),
               fmt="% .8e", header=" ".join(names), comments=" ")
    return waveform.read(tmp_path / "timing.txt")


def figures(wave, process="ff", flow=FLOW, library=lambda corner: LIBRARY):
    return interface.figures(wave, VDD, BEGIN, PERIOD, process, flow, library)


def test_known_edges_and_margins(tmp_path):
    found = figures(record(tmp_path))
    assert found["interface_t_clkd_min_ns"] == pytest.approx(0.14, abs=1e-3)
    assert found["interface_t_ph1_fall_max_ns"] == pytest.approx(5.40, abs=1e-3)
    assert found["interface_buffer_lo_min_ns"] == pytest.approx(0.050, abs=1e-3)
    assert found["interface_buffer_lo_max_ns"] == pytest.approx(0.060, abs=1e-3)
    assert found["interface_buffer_trim_max_ns"] == pytest.approx(0.065, abs=1e-3)
    assert found["interface_slew_clkd_ns"] == pytest.approx(0.12, abs=2e-3)
    assert found["interface_slew_ph1_ns"] == pytest.approx(0.12, abs=2e-3)
    assert found["interface_slew_lo_ns"] == pytest.approx(0.02, abs=2e-3)
    # the case tables at 0.02 ns data and 0.12 ns clock transitions, the larger of rise and fall
    assert found["interface_setup_lo_ns"] == pytest.approx(0.090, abs=2e-3)
    assert found["interface_hold_lo_ns"] == pytest.approx(0.050, abs=2e-3)
    assert found["interface_setup_trim_ns"] == pytest.approx(0.110, abs=2e-3)
    assert found["interface_hold_trim_ns"] == pytest.approx(-0.040, abs=2e-3)
    # fast library: lo 0.8 / 0.5 ns, trim 0.6 / 0.45 ns
    assert found["lo_setup_margin_ns"] == pytest.approx(10 + 0.14 - 0.8 - 0.060 - 0.090, abs=5e-3)
    assert found["lo_hold_margin_ns"] == pytest.approx(0.5 + 0.050 - 0.14 - 0.050, abs=5e-3)
    assert found["trim_setup_margin_ns"] == pytest.approx(5.40 - 0.6 - 0.065 - 0.110, abs=5e-3)
    assert found["trim_hold_margin_ns"] == pytest.approx(10 + 0.45 + 0.055 - 5.40 + 0.040, abs=5e-3)


def test_typical_takes_slow_for_setup_and_fast_for_hold(tmp_path):
    asked = []
    library = lambda corner: asked.append(corner) or LIBRARY
    found = figures(record(tmp_path), process="tt", library=library)
    assert found["interface_cq_lo_max_ns"] == pytest.approx(1.8)
    assert found["interface_cq_lo_min_ns"] == pytest.approx(0.5)
    assert found["interface_cq_trim_max_ns"] == pytest.approx(1.2)
    assert found["interface_cq_trim_min_ns"] == pytest.approx(0.45)
    assert asked == ["slow", "fast", "slow", "fast"]
    slow = figures(record(tmp_path), process="ss")
    assert slow["interface_cq_lo_min_ns"] == pytest.approx(1.1)


@pytest.mark.parametrize("early, late", [(3, 5), (5, 3)])
def test_worst_capture_edges_whichever_comes_first(tmp_path, early, late):
    clkd = np.full(CYCLES, 0.14)
    clkd[early], clkd[late] = 0.10, 0.18
    ph1 = np.full(CYCLES, 5.40)
    ph1[early], ph1[late] = 5.30, 5.50
    found = figures(record(tmp_path, clkd=clkd, ph1_fall=ph1))
    assert found["interface_t_clkd_min_ns"] == pytest.approx(0.10, abs=1e-3)
    assert found["interface_t_clkd_max_ns"] == pytest.approx(0.18, abs=1e-3)
    # setup on the earliest capture, hold on the latest
    assert found["lo_setup_margin_ns"] == pytest.approx(10 + 0.10 - 0.8 - 0.060 - 0.090, abs=5e-3)
    assert found["lo_hold_margin_ns"] == pytest.approx(0.5 + 0.050 - 0.18 - 0.050, abs=5e-3)
    assert found["trim_setup_margin_ns"] == pytest.approx(5.30 - 0.6 - 0.065 - 0.110, abs=5e-3)
    assert found["trim_hold_margin_ns"] == pytest.approx(10 + 0.45 + 0.055 - 5.50 + 0.040, abs=5e-3)


def test_buffer_that_does_not_follow_fails(tmp_path):
    with pytest.raises(waveform.WaveformError, match="lo2_b"):
        figures(record(tmp_path, lo_stuck=True))


def test_missing_line_fails(tmp_path):
    wave = record(tmp_path)
    path = tmp_path / "timing.txt"
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(xmix.clkd)", "v(xmix.clkx)")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(waveform.WaveformError, match="clkd"):
        figures(waveform.read(path))
    assert wave is not None


def test_unknown_process_and_missing_flow_figure_fail(tmp_path):
    wave = record(tmp_path)
    with pytest.raises(ValueError, match="process"):
        figures(wave, process="nokit")
    with pytest.raises(KeyError):
        figures(wave, flow={name: value for name, value in FLOW.items() if "trim" not in name})


def test_liberty_grid_and_between():
    # at grid points, then halfway along each transition
    assert liberty.constraint(LIBRARY, "sg13g2_dfrbpq_1", "D", "CLK", "setup_rising", 0.02e-9, 0.02e-9) \
        == pytest.approx(0.100e-9)
    assert liberty.constraint(LIBRARY, "sg13g2_dfrbpq_1", "D", "CLK", "setup_rising", 0.12e-9, 0.32e-9) \
        == pytest.approx(0.5 * (0.070 + 0.170) * 1e-9)
    # held at the table's edges
    assert liberty.constraint(LIBRARY, "sg13g2_dfrbpq_1", "D", "CLK", "setup_rising", 1e-9, 1e-9) \
        == pytest.approx(0.150e-9)


def test_liberty_takes_the_larger_of_rise_and_fall_in_both_orders():
    # the setup tables have rise above fall, the hold tables fall above rise
    assert liberty.constraint(LIBRARY, "sg13g2_dfrbpq_1", "D", "CLK", "hold_rising", 0.02e-9, 0.02e-9) \
        == pytest.approx(0.040e-9)
    assert liberty.constraint(LIBRARY, "sg13g2_dlhq_1", "D", "GATE", "setup_falling", 0.02e-9, 0.02e-9) \
        == pytest.approx(0.130e-9)
    assert liberty.constraint(LIBRARY, "sg13g2_dlhq_1", "D", "GATE", "setup_falling", 0.02e-9, 0.12e-9) \
        == pytest.approx(0.110e-9)


@pytest.mark.parametrize("cell, related, kind, match", [
    ("sg13g2_nokit_1", "CLK", "setup_rising", "no cell"),
    ("sg13g2_dfrbpq_1", "GATE", "setup_rising", "no setup_rising"),
    ("sg13g2_dlhq_1", "GATE", "setup_rising", "no setup_rising"),
])
def test_liberty_missing_entry_fails(cell, related, kind, match):
    with pytest.raises(liberty.LibertyError, match=match):
        liberty.constraint(LIBRARY, cell, "D", related, kind, 0.02e-9, 0.02e-9)


@pytest.mark.parametrize("old, new, match", [
    ('"0.100, 0.090, 0.050"', '"0.100, 0.O90, 0.050"', "not a number"),
    ('"0.100, 0.090, 0.050"', '"0.100, 0.090"', "table"),
    ('time_unit : "1ns";', 'time_unit : "1ps";', "time_unit"),
])
def test_liberty_garbled_fails(tmp_path, old, new, match):
    path = tmp_path / "garbled.lib"
    path.write_text(LIBRARY.read_text().replace(old, new, 1))
    with pytest.raises(liberty.LibertyError, match=match):
        liberty.constraint(path, "sg13g2_dfrbpq_1", "D", "CLK", "setup_rising", 0.02e-9, 0.02e-9)


def test_liberty_of_the_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(liberty.LibertyError, match="PDK_ROOT"):
        liberty.library("slow")
    monkeypatch.setenv("PDK_ROOT", "/nowhere")
    with pytest.raises(liberty.LibertyError, match="no library corner"):
        liberty.library("nokit")
    assert liberty.library("fast").name == "sg13g2_stdcell_fast_1p32V_m40C.lib"
