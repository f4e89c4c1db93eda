"""Array bench sources from synthetic phase-timing records with known instants, edges and charge."""

import functools
import importlib.util
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from chequer import waveform

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("phase_sources", ROOT / "scripts" / "phase_sources.py")
phase_sources = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(phase_sources)

PERIOD = 10e-9
T0 = 5e-9
CYCLES = 14
# raised-cosine edges: the 10 to 90% span is this fraction of the whole edge
COSINE_SPAN = 1 - 2 * math.acos(0.8) / math.pi

# per corner: first and second half-supply instants (ns), rising and falling 10 to 90% edges (ps),
# load (fF); rising and falling edges differ so that a swap shows
KNOWN = {
    "typ": {
        "ph1": (1.25, 5.45, 100, 88, 950), "ph1b": (1.17, 5.37, 90, 76, 940),
        "ph2": (0.36, 5.71, 140, 120, 800), "ph2b": (0.34, 5.70, 225, 190, 540),
    },
    "slow_cold": {
        "ph1": (2.02, 5.67, 140, 125, 900), "ph1b": (1.91, 5.55, 120, 110, 915),
        "ph2": (0.55, 6.09, 190, 170, 790), "ph2b": (0.51, 6.06, 315, 270, 535),
    },
    "fast_hot": {
        "ph1": (0.88, 5.33, 80, 74, 1000), "ph1b": (0.83, 5.27, 72, 66, 990),
        "ph2": (0.27, 5.52, 105, 100, 810), "ph2b": (0.25, 5.52, 170, 155, 555),
    },
}
# cross lines that toggle every cycle, and when after the clk edge (ns); the rest stay put
CROSS = {"typ": {1: 1.70, 2: 1.80, 5: 2.00}, "slow_cold": {1: 2.80, 3: 3.10}, "fast_hot": {2: 1.20, 9: 1.35}}


def mean_cross(corner):
    return np.mean(list(CROSS[corner].values())) * 1e-9


def cosine_edges(time, centres, span, rising_first, vdd):
    """Line that alternates at the centres with raised-cosine edges, and its dv/dt."""
    whole = span / COSINE_SPAN
    level = np.zeros_like(time) if rising_first else np.full_like(time, vdd)
    slope = np.zeros_like(time)
    direction = 1 if rising_first else -1
    for centre, edge in zip(centres, whole):
        phase = np.clip((time - (centre - edge / 2)) / edge, 0, 1)
        level += direction * vdd * (0.5 - 0.5 * np.cos(math.pi * phase))
        inside = (phase > 0) & (phase < 1)
        slope[inside] += direction * vdd * 0.5 * math.pi / edge * np.sin(math.pi * phase[inside])
        direction = -direction
    return level, slope


def grid(centres):
    """Coarse time points with 2 ps steps through every edge."""
    points = [np.arange(0, T0 + CYCLES * PERIOD + 1e-15, 100e-12)]
    for centre in centres:
        points.append(centre + np.arange(-0.3e-9, 0.3e-9, 2e-12))
    time = np.unique(np.round(np.concatenate(points), 15))
    return time[(time >= 0) & (time <= T0 + CYCLES * PERIOD)]


@functools.lru_cache
def nominal(corner):
    return record(corner)


def record(corner, lines=None, sign=1, vdd=None, end=None):
    """Columns of a phase_timing record for one corner, with the ammeter currents C dv/dt."""
    lines = lines or KNOWN[corner]
    vdd = vdd or phase_sources.SUPPLIES[corner]
    clocks = T0 + np.arange(CYCLES) * PERIOD
    centres = []
    for first, second, *_ in lines.values():
        centres += list(clocks + first * 1e-9) + list(clocks + second * 1e-9)
    centres += list(clocks) + list(clocks + PERIOD / 2)
    for instant in CROSS[corner].values():
        centres += list(clocks + instant * 1e-9)
    time = grid(centres)

    data = {"time": time}
    clk, _ = cosine_edges(time, np.sort(np.concatenate([clocks, clocks + PERIOD / 2])), np.full(2 * CYCLES, 80e-12), True, vdd)
    data["v(clk)"] = clk
    currents = {}
    for name, (first, second, rise, fall, load) in lines.items():
        rising_first = phase_sources.LINES[name] == "rise"
        centres = np.sort(np.concatenate([clocks + first * 1e-9, clocks + second * 1e-9]))
        spans = np.tile([rise, fall] if rising_first else [fall, rise], CYCLES) * 1e-12
        level, slope = cosine_edges(time, centres, spans, rising_first, vdd)
        data[f"v(xmix.{name})"] = level
        currents[f"i(v.xmix.vamp{name[2:]})"] = sign * load * 1e-15 * slope
    data.update(currents)
    for line in range(1, 16):
        if line in CROSS[corner]:
            changes = clocks + CROSS[corner][line] * 1e-9
            level, _ = cosine_edges(time, changes, np.full(CYCLES, 60e-12), True, vdd)
        else:
            level = np.full_like(time, vdd if line % 2 else 0.0)
        data[f"v(xmix.cross{line})"] = level
    if end is not None:
        keep = time <= end
        data = {name: values[keep] for name, values in data.items()}
    return data


def write(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    names = list(data)
    rows = np.column_stack([data[name] for name in names])
    with path.open("w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.9e")
    return path


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("runs")
    for corner in phase_sources.CORNERS:
        write(folder / corner / phase_sources.RECORD, nominal(corner))
    return folder


def runs(written, tmp_path):
    shutil.copytree(written, tmp_path, dirs_exist_ok=True)
    return tmp_path


@pytest.fixture(scope="module")
def generated(written, tmp_path_factory):
    out = tmp_path_factory.mktemp("include") / "phase_sources.spice"
    assert phase_sources.main(["--runs", str(written), "--out", str(out)]) == 0
    return out.read_text()


def parameters(text):
    """Each .param's value at every corner, in seconds or ohms."""
    found = {}
    for name, slow, fast, typical in re.findall(
            r"^\.param (\w+)=\{(?:t0\+\()?slow \? (\S+) : fast \? (\S+) : (\S+?)\)?\}$", text, re.M):
        found[name] = {corner: float(value.replace("p", "e-12").replace("k", "e3"))
                       for corner, value in (("slow_cold", slow), ("fast_hot", fast), ("typ", typical))}
    return found


def rc_line(source_corners, tau, step=0.25e-12):
    """An RC line driven by a piecewise-linear source, stepped exactly along each segment."""
    time = np.arange(source_corners[0][0], source_corners[-1][0] + 2e-9, step)
    corner_times, corner_levels = zip(*source_corners)
    source = np.interp(time, corner_times, corner_levels)
    line = np.empty_like(time)
    line[0] = source[0]
    decay = math.exp(-step / tau)
    for index in range(1, len(time)):
        slope = (source[index] - source[index - 1]) / step
        line[index] = source[index] - slope * tau + (line[index - 1] - source[index - 1] + slope * tau) * decay
    return time, line


def pulse_corners(low, high, at, first, second, width):
    return [(at - 1e-9, low), (at, low), (at + first, high), (at + first + width, high),
            (at + first + width + second, low)]


# measurement

@pytest.mark.parametrize("corner", phase_sources.CORNERS)
def test_known_instants_edges_and_loads(written, corner):
    timing = phase_sources.measure(written / corner / phase_sources.RECORD, phase_sources.SUPPLIES[corner])
    for name, (first, second, rise, fall, load) in KNOWN[corner].items():
        assert timing.first[name] == pytest.approx(first * 1e-9, abs=0.5e-12)
        assert timing.second[name] == pytest.approx(second * 1e-9, abs=0.5e-12)
        assert timing.rise[name] == pytest.approx(rise * 1e-12, rel=0.01)
        assert timing.fall[name] == pytest.approx(fall * 1e-12, rel=0.01)
        assert timing.load[name] == pytest.approx(load * 1e-15, rel=0.01)
    assert timing.cross == pytest.approx(mean_cross(corner), abs=0.5e-12)


# generated include

def test_header_names_the_script_and_the_runs(generated):
    first = generated.splitlines()[0]
    assert first.startswith("* Generated by scripts/phase_sources.py from the phase_timing runs at typ, slow_cold, fast_hot")


def test_driver_resistances_are_the_swept_ones(generated):
    values = parameters(generated)
    for line in phase_sources.LINES:
        assert values[f"r{line}"] == phase_sources.RESISTANCES[line]
    assert values["rcross"] == phase_sources.RESISTANCES["cross"]


@pytest.mark.parametrize("corner", phase_sources.CORNERS)
@pytest.mark.parametrize("line", list(phase_sources.LINES))
def test_sources_give_the_ip_instants_and_edges(generated, corner, line):
    values = parameters(generated)
    first, second, rise, fall, load = KNOWN[corner][line]
    vdd = phase_sources.SUPPLIES[corner]
    tau = values[f"r{line}"][corner] * load * 1e-15
    rising_first = phase_sources.LINES[line] == "rise"
    low, high = (0.0, vdd) if rising_first else (vdd, 0.0)
    time, level = rc_line(pulse_corners(low, high, *(values[f"{line}_{part}"][corner]
                                                      for part in ("at", "first", "second", "width"))), tau)

    rises = waveform.rising_edges(time, level, vdd / 2)
    falls = waveform.falling_edges(time, level, vdd / 2)
    assert len(rises) == 1 and len(falls) == 1
    early, late = (rises[0], falls[0]) if rising_first else (falls[0], rises[0])
    # instants to the rounding of the include (0.5 ps a parameter)
    assert early == pytest.approx(first * 1e-9, abs=1.5e-12)
    assert late == pytest.approx(second * 1e-9, abs=2.5e-12)

    rise_span = waveform.rising_edges(time, level, 0.9 * vdd)[0] - waveform.rising_edges(time, level, 0.1 * vdd)[0]
    fall_span = waveform.falling_edges(time, level, 0.1 * vdd)[0] - waveform.falling_edges(time, level, 0.9 * vdd)[0]
    # the source ramp never goes below its floor, so an RC edge already slower than the IP's stays
    floor_edge = phase_sources.rc_edge(phase_sources.RAMP_FLOOR, tau)
    assert rise_span == pytest.approx(max(rise * 1e-12, floor_edge), abs=1.5e-12)
    assert fall_span == pytest.approx(max(fall * 1e-12, floor_edge), abs=1.5e-12)


@pytest.mark.parametrize("corner", phase_sources.CORNERS)
def test_cross_lines_cross_half_supply_at_the_mean_change(generated, corner):
    values = parameters(generated)
    vdd = phase_sources.SUPPLIES[corner]
    tau = values["rcross"][corner] * phase_sources.CROSS_LOAD
    at = values["cross_at"][corner]
    time, level = rc_line([(at - 1e-9, 0.0), (at, 0.0), (at + phase_sources.CROSS_RAMP, vdd)], tau)
    assert waveform.rising_edges(time, level, vdd / 2)[0] == pytest.approx(mean_cross(corner), abs=1e-12)


def test_cross_at_is_after_t0(generated):
    assert re.search(r"^\.param cross_at=\{t0\+\(slow \? \d+p : fast \? \d+p : \d+p\)\}$", generated, re.M)


def test_hand_set_sources_from_the_run_record_figures():
    # figures of the run record's phase timing table and the sources set from them by hand at typ
    timing = phase_sources.Timing(
        first={"ph1": 1.241e-9, "ph1b": 1.169e-9, "ph2": 0.361e-9, "ph2b": 0.340e-9},
        second={"ph1": 5.447e-9, "ph1b": 5.368e-9, "ph2": 5.713e-9, "ph2b": 5.698e-9},
        rise={"ph1": 101e-12, "ph1b": 89e-12, "ph2": 138e-12, "ph2b": 225e-12},
        fall={"ph1": 87e-12, "ph1b": 77e-12, "ph2": 121e-12, "ph2b": 188e-12},
        load={"ph1": 956e-15, "ph1b": 951e-15, "ph2": 799e-15, "ph2b": 541e-15},
        cross=1.835e-9, cross_first=0, cross_last=0)
    # the clock generator's last stages of that time: ph2 24 / 48 um, ph2b 9 / 18 um
    earlier = {**phase_sources.RESISTANCES, "ph2": {"typ": 58.8}, "ph2b": {"typ": 155.0}}
    values = phase_sources.sources(timing, "typ", earlier)
    hand = {"ph1": (1186, 47, 20, 4174), "ph1b": (1118, 56, 80, 4130),
            "ph2": (286, 74, 112, 5255), "ph2b": (194, 153, 46, 5269)}
    for line, expected in hand.items():
        found = [values[f"{line}_{part}"] * 1e12 for part in ("at", "first", "second", "width")]
        assert found == pytest.approx(expected, abs=2.5)


# ramp solver

@pytest.mark.parametrize("ramp, tau", [(60e-12, 40e-12), (150e-12, 30e-12), (30e-12, 100e-12)])
def test_solver_gives_back_the_ramp_of_a_simulated_edge(ramp, tau):
    vdd = 1.0
    time, level = rc_line([(0.0, 0.0), (1e-9, 0.0), (1e-9 + ramp, vdd)], tau)
    edge = waveform.rising_edges(time, level, 0.9)[0] - waveform.rising_edges(time, level, 0.1)[0]
    assert phase_sources.rc_edge(ramp, tau) == pytest.approx(edge, abs=0.2e-12)
    assert phase_sources.solve_ramp(edge, tau) == pytest.approx(ramp, abs=0.5e-12)
    half = waveform.rising_edges(time, level, 0.5)[0] - 1e-9
    assert phase_sources.crossing(0.5, ramp, tau) == pytest.approx(half, abs=0.2e-12)


def test_step_edge_is_ln9_tau():
    assert phase_sources.rc_edge(0.0, 50e-12) == pytest.approx(math.log(9) * 50e-12, rel=1e-9)
    assert phase_sources.crossing(0.5, 0.0, 50e-12) == pytest.approx(math.log(2) * 50e-12, rel=1e-9)


def test_edge_faster_than_the_line_takes_the_floor():
    tau = 50e-12
    assert phase_sources.solve_ramp(0.9 * math.log(9) * tau, tau) == phase_sources.RAMP_FLOOR


@pytest.mark.parametrize("edge, tau", [(0.0, 40e-12), (100e-12, 0.0), (-100e-12, 40e-12)])
def test_solver_refuses_non_positive_figures(edge, tau):
    with pytest.raises(phase_sources.SourceError):
        phase_sources.solve_ramp(edge, tau)


# records that must fail

@pytest.mark.parametrize("missing", phase_sources.CORNERS)
def test_missing_corner_fails(written, tmp_path, missing, capsys):
    runs(written, tmp_path)
    (tmp_path / missing / phase_sources.RECORD).unlink()
    out = tmp_path / "phase_sources.spice"
    assert phase_sources.main(["--runs", str(tmp_path), "--out", str(out)]) == 1
    assert f"no record of corner {missing}" in capsys.readouterr().err
    assert not out.exists()


def test_garbled_record_fails(written, tmp_path, capsys):
    runs(written, tmp_path)
    path = tmp_path / "typ" / phase_sources.RECORD
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert phase_sources.main(["--runs", str(tmp_path), "--out", str(tmp_path / "out.spice")]) == 1
    assert "is not a number" in capsys.readouterr().err


def test_record_without_an_ammeter_fails(tmp_path):
    data = dict(nominal("typ"))
    del data["i(v.xmix.vamp2b)"]
    path = write(tmp_path / phase_sources.RECORD, data)
    with pytest.raises(waveform.WaveformError, match="vamp2b"):
        phase_sources.measure(path, 1.2)


def test_reversed_ammeter_fails(tmp_path):
    path = write(tmp_path / phase_sources.RECORD, record("typ", sign=-1))
    with pytest.raises(phase_sources.SourceError, match="delivers -950"):
        phase_sources.measure(path, 1.2)


def test_record_of_another_supply_fails(tmp_path):
    path = write(tmp_path / phase_sources.RECORD, record("typ", vdd=1.32))
    with pytest.raises(phase_sources.SourceError, match="not at 1.2 V of the 1.2 V supply"):
        phase_sources.measure(path, 1.2)


def test_short_record_fails(tmp_path):
    path = write(tmp_path / phase_sources.RECORD, record("typ", end=120e-9))
    with pytest.raises(phase_sources.SourceError, match="clk does not rise"):
        phase_sources.measure(path, 1.2)


def test_line_in_the_wrong_order_fails(tmp_path):
    lines = dict(KNOWN["typ"])
    lines["ph1"] = (5.45, 1.25 + 10, 100, 88, 950)
    path = write(tmp_path / phase_sources.RECORD, record("typ", lines=lines))
    with pytest.raises(phase_sources.SourceError, match="ph1"):
        phase_sources.measure(path, 1.2)


# the deck

def subcircuit(text, name):
    body = re.search(rf"^\.subckt {name}\b.*?^\.ends", text, re.M | re.S).group(0)
    lines = [line.split() for line in body.replace("\n+", " ").splitlines() if line.strip() and not line.startswith("*")]
    return [lines[0][2:]] + lines[1:-1]


def test_deck_copies_the_mixer_with_ammeters():
    mixer = subcircuit((ROOT / "spice" / "mixer.spice").read_text(), "mixer")
    deck = (ROOT / "benches" / "phase_timing.sp").read_text()
    probed = subcircuit(deck, "mixer_probed")
    ammeters = {line[1]: line[2] for line in probed if line[0].lower().startswith("vamp")}
    assert ammeters == {f"{name}_drive": name for name in phase_sources.LINES}
    rest = [[ammeters.get(node, node) for node in line] for line in probed if not line[0].lower().startswith("vamp")]
    assert rest == mixer


def test_deck_saves_every_column_that_the_script_reads():
    deck = (ROOT / "benches" / "phase_timing.sp").read_text()
    saved = re.search(r"^set probes = \((.*)\)$", deck, re.M).group(1).split()
    needed = ["v(clk)"] + [f"v(xmix.{line})" for line in phase_sources.LINES]
    needed += [f"i(v.xmix.vamp{line[2:]})" for line in phase_sources.LINES]
    needed += [f"v(xmix.{line})" for line in phase_sources.CROSS_LINES]
    assert sorted(saved) == sorted(needed)
    assert re.search(rf"^wrdata {phase_sources.RECORD} \$probes$", deck, re.M)


# the bench's post

def test_post_prints_the_corner_figures(written, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "slow_cold")
    monkeypatch.setenv("SIGNOFF_DIR", str(written / "slow_cold"))
    assert phase_sources.main(["--post"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    first, second, rise, fall, load = KNOWN["slow_cold"]["ph2b"]
    assert float(printed["ph2b_first_ns"]) == pytest.approx(first, abs=1e-3)
    assert float(printed["ph2b_second_ns"]) == pytest.approx(second, abs=1e-3)
    assert float(printed["ph2b_rise_ps"]) == pytest.approx(rise, rel=0.01)
    assert float(printed["ph2b_fall_ps"]) == pytest.approx(fall, rel=0.01)
    assert float(printed["ph2b_load_ff"]) == pytest.approx(load, rel=0.01)
    assert float(printed["cross_mean_ns"]) == pytest.approx(mean_cross("slow_cold") * 1e9, abs=1e-3)


@pytest.mark.parametrize("corner, folder", [("typ", "nowhere"), ("fast_cold", "typ"), (None, "typ")])
def test_post_without_its_record_or_corner_fails(written, monkeypatch, corner, folder, capsys):
    if corner is None:
        monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_DIR", str(written / folder))
    assert phase_sources.main(["--post"]) == 1
    assert "error:" in capsys.readouterr().err
