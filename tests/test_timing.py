"""Timing post on synthetic gate lines with known gaps and edges."""

import re
from pathlib import Path

import numpy as np
import pytest

from chequer import interface, waveform
from chequer.posts import timing

VDD = 1.2
PERIOD = 10e-9
T0 = 5e-9
CYCLES = 8
STEP = 20e-12
DECK = Path(__file__).resolve().parent.parent / "benches" / "timing.sp"

# midpoint crossings within a cycle, from its rising clk edge (ns): the high part of each clock,
# and the conducting part of each cell line
NOMINAL = {
    "ph1": (0.45, 5.30), "ph1b": (5.35, 10.40),
    "ph2": (5.60, 10.05), "ph2b": (0.05, 5.60),
    "rep": (5.80, 10.10), "rep_b": (5.70, 10.15),
}
# ramps 0 to 100%, so each 10 to 90% edge is 0.8 of its ramp
RAMPS = {"ph1": 100e-12, "ph1b": 120e-12, "ph2": 140e-12, "ph2b": 160e-12, "rep": 60e-12, "rep_b": 60e-12}
CROSS_CHANGE = 1.5   # ns after the clk edge


def pulse(time, on, off, ramp):
    """High between on and off of each cycle (ns from its clk edge); either may be a per-cycle array."""
    on = np.broadcast_to(np.asarray(on, dtype=float), (CYCLES,)) * 1e-9
    off = np.broadcast_to(np.asarray(off, dtype=float), (CYCLES,)) * 1e-9
    cycle = np.floor((time - T0) / PERIOD).astype(int)
    phase = time - T0 - cycle * PERIOD
    level = np.zeros_like(time)
    for back in (0, 1):
        index = np.clip(cycle - back, 0, CYCLES - 1)
        within = phase + back * PERIOD
        ramped = np.minimum(within - on[index], off[index] - within) / ramp + 0.5
        level = np.maximum(level, np.clip(ramped, 0, 1))
    return VDD * level


def toggling(time, ramp=50e-12):
    """Changes once a cycle, CROSS_CHANGE after the clk edge."""
    changes = T0 + CROSS_CHANGE * 1e-9 + np.arange(CYCLES) * PERIOD
    corners = np.ravel(np.column_stack([changes - ramp / 2, changes + ramp / 2]))
    levels = np.ravel(np.column_stack([np.arange(CYCLES) % 2, (np.arange(CYCLES) + 1) % 2]))
    return VDD * np.interp(time, corners, levels)


def columns(timings=None, cell_timings=None):
    """Every probed net; timings replace NOMINAL entries, cell_timings those of one cell."""
    timings = {**NOMINAL, **(timings or {})}
    time = np.arange(0, T0 + CYCLES * PERIOD, STEP)
    data = {"time": time}
    for name in timing.CLOCKS:
        data[f"v(xmix.{name})"] = pulse(time, *timings[name], RAMPS[name])
    for cell in range(1, timing.CELLS + 1):
        own = {**timings, **(cell_timings or {}).get(cell, {})}
        data[f"v(xmix.cross{cell})"] = toggling(time) if cell == 1 else 0 * time
        data[f"v(xmix.xar.rep{cell})"] = pulse(time, *own["rep"], RAMPS["rep"])
        data[timing.cell_net(cell, "rep_b")] = VDD - pulse(time, *own["rep_b"], RAMPS["rep_b"])
        data[timing.cell_net(cell, "crs")] = 0 * time
        data[timing.cell_net(cell, "crs_b")] = VDD + 0 * time
    # the interface's lines, which measure leaves to chequer/interface.py (tests/test_interface.py)
    for name in interface.probes():
        data[name] = 0 * time
    # each group draws its own current in the first half of every cycle (0.3, 0.12, 0.06 and 0.024 mW)
    for group, current in timing.SUPPLIES.items():
        drawn = {"clock": 0.5e-3, "switch": 0.2e-3, "logic": 0.1e-3, "comparator": 0.04e-3}[group]
        data[current] = np.where((time - T0) % PERIOD < PERIOD / 2, -drawn, 0.0)
    return data


def write(folder, data):
    names = list(data)
    table = np.column_stack([data[name] for name in names])
    np.savetxt(folder / "timing.txt", table, fmt="% .8e", header=" ".join(names), comments=" ")
    return folder


def test_record_holds_every_probe(tmp_path):
    write(tmp_path, columns())
    names = waveform.read(tmp_path / "timing.txt").names
    assert sorted(names[1:]) == sorted(timing.probes())
    assert len(timing.probes()) == 4 + timing.CELLS + 4 * timing.CELLS + len(interface.probes()) + 4


def test_known_gaps_and_edges(tmp_path):
    figures = timing.measure(write(tmp_path, columns()), VDD)
    # phase 1 ends with ph1b at 5.35, rep_b opens first at 5.70; rep_b closes last at 0.15, ph1b opens at 0.40
    assert figures["gap_ph1_to_ph2_ns"] == pytest.approx(0.35, abs=2e-3)
    assert figures["gap_ph2_to_ph1_ns"] == pytest.approx(0.25, abs=2e-3)
    assert figures["gap_min_ns"] == pytest.approx(0.25, abs=2e-3)
    assert figures["gap_max_ns"] == pytest.approx(0.35, abs=2e-3)
    for name in timing.CLOCKS:
        assert figures[f"edge_{name}_ns"] == pytest.approx(0.8 * RAMPS[name] * 1e9, abs=2e-3)
    assert figures["cross_margin_ns"] == pytest.approx(CROSS_CHANGE - 0.15, abs=2e-3)
    assert figures["decode_settle_ns"] == pytest.approx(CROSS_CHANGE - 0.45, abs=2e-3)
    assert figures["clock_power_mw"] == pytest.approx(0.3, rel=0.01)
    assert figures["switch_power_mw"] == pytest.approx(0.12, rel=0.01)
    assert figures["logic_power_mw"] == pytest.approx(0.06, rel=0.01)
    assert figures["comparator_power_mw"] == pytest.approx(0.024, rel=0.01)


def test_nmos_lines_alone_do_not_set_the_gap(tmp_path):
    # ph1 closes last and rep opens first: the same gaps must come from the NMOS lines
    timings = {"ph1": (0.45, 5.45), "ph1b": (5.30, 10.50), "rep": (5.75, 10.20), "rep_b": (5.85, 10.10)}
    figures = timing.measure(write(tmp_path, columns(timings)), VDD)
    assert figures["gap_ph1_to_ph2_ns"] == pytest.approx(0.30, abs=2e-3)
    assert figures["gap_ph2_to_ph1_ns"] == pytest.approx(0.25, abs=2e-3)


def test_pmos_overlap_is_caught(tmp_path):
    # cell 7's rep_b opens 0.1 ns before ph1b closes, its NMOS line keeps a 0.45 ns gap
    cells = {7: {"rep_b": (5.25, 10.15)}}
    figures = timing.measure(write(tmp_path, columns(cell_timings=cells)), VDD)
    assert figures["gap_ph1_to_ph2_ns"] == pytest.approx(-0.10, abs=2e-3)
    assert figures["gap_min_ns"] < 0


def test_late_pmos_close_is_caught(tmp_path):
    # cell 3's crossed PMOS line closes after ph1b has opened
    data = columns()
    late = pulse(data["time"], 5.80, 10.60, RAMPS["rep_b"])
    data[timing.cell_net(3, "crs_b")] = VDD - late
    figures = timing.measure(write(tmp_path, data), VDD)
    assert figures["gap_ph2_to_ph1_ns"] == pytest.approx(0.40 - 0.60, abs=2e-3)


@pytest.mark.parametrize("short_cycle, long_cycle", [(4, 6), (6, 4)])
def test_worst_gaps_whichever_comes_first(tmp_path, short_cycle, long_cycle):
    opens = np.full(CYCLES, 5.70)
    opens[short_cycle] = 5.50
    opens[long_cycle] = 5.90
    timings = {"rep_b": (opens, 10.15), "rep": (6.00, 10.10)}
    figures = timing.measure(write(tmp_path, columns(timings)), VDD)
    assert figures["gap_min_ns"] == pytest.approx(0.15, abs=2e-3)
    assert figures["gap_max_ns"] == pytest.approx(0.55, abs=2e-3)
    assert figures["gap_ph2_to_ph1_ns"] == pytest.approx(0.25, abs=2e-3)


@pytest.mark.parametrize("short_cycle, long_cycle", [(4, 6), (6, 4)])
def test_worst_edge_whichever_comes_first(tmp_path, short_cycle, long_cycle):
    data = columns()
    slow = pulse(data["time"], *NOMINAL["ph1"], 2 * RAMPS["ph1"])
    fast = pulse(data["time"], *NOMINAL["ph1"], RAMPS["ph1"] / 2)
    cycle = np.floor((data["time"] - T0) / PERIOD).astype(int)
    data["v(xmix.ph1)"] = np.where(cycle == long_cycle, slow, np.where(cycle == short_cycle, fast, data["v(xmix.ph1)"]))
    figures = timing.measure(write(tmp_path, data), VDD)
    assert figures["edge_ph1_ns"] == pytest.approx(1.6 * RAMPS["ph1"] * 1e9, abs=2e-3)


def test_stuck_line_fails(tmp_path):
    data = columns()
    data["v(xmix.ph1b)"] = 0 * data["time"]
    with pytest.raises(waveform.WaveformError, match="ph1b"):
        timing.measure(write(tmp_path, data), VDD)


def test_missing_record_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        timing.measure(tmp_path, VDD)


def test_missing_line_fails(tmp_path):
    data = columns()
    del data[timing.cell_net(9, "crs_b")]
    with pytest.raises(waveform.WaveformError, match="crs_b"):
        timing.measure(write(tmp_path, data), VDD)


def test_garbled_record_fails(tmp_path):
    write(tmp_path, columns())
    path = tmp_path / "timing.txt"
    lines = path.read_text().splitlines()
    lines[2000] = lines[2000].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(waveform.WaveformError):
        timing.measure(tmp_path, VDD)


def test_short_record_fails(tmp_path):
    data = columns()
    keep = data["time"] < T0 + 3.5 * PERIOD
    write(tmp_path, {name: values[keep] for name, values in data.items()})
    with pytest.raises(waveform.WaveformError, match="ph1 has"):
        timing.measure(tmp_path, VDD)


def test_deck_probes_the_post_list():
    text = DECK.read_text()
    listed = re.search(r"^set probes = \( (.*) \)$", text, re.MULTILINE)
    assert listed, "the timing deck has no probe list"
    assert listed.group(1).split() == timing.probes()
    assert "save $probes" in text and "wrdata timing.txt $probes" in text
