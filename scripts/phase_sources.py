#!/usr/bin/env python3
"""Write the array bench's phase and cross sources from the whole IP's phase timing at three corners."""

import argparse
import math
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from chequer import record, waveform  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "phase_timing.sim.phase_timing" / "spec" / "phase_timing"
RECORD = "phase_timing.txt"
OUTPUT = ROOT / "benches" / "data" / "phase_sources.spice"

CORNERS = ("typ", "slow_cold", "fast_hot")
SUPPLIES = {"typ": 1.2, "slow_cold": 1.08, "fast_hot": 1.32}
PERIOD = record.Stimulus.period
T0 = record.Stimulus.t0
CYCLES = range(3, 14)

# direction of each line's first edge after the rising clk edge
LINES = {"ph1": "rise", "ph1b": "fall", "ph2": "fall", "ph2b": "rise"}
CROSS_LINES = tuple(f"cross{cell}" for cell in range(1, 16))

# Driver resistances, ohm: the mean of pull-down and pull-up of each last stage (and of a decoder
# NAND2) from DC sweeps of the clock generator's stages. Sweep them again if those stages change.
# ph2 is now 32 / 64 um like ph1, and ph2b 14 / 28 um takes the 9 / 18 um sweep scaled by width,
# which the 32 / 64 um sweep gives within 1.2%.
RESISTANCES = {
    "ph1": {"typ": 44.1, "slow_cold": 63.0, "fast_hot": 33.9},
    "ph1b": {"typ": 29.4, "slow_cold": 42.0, "fast_hot": 22.6},
    "ph2": {"typ": 44.1, "slow_cold": 63.0, "fast_hot": 33.9},
    "ph2b": {"typ": 99.6, "slow_cold": 141.4, "fast_hot": 77.1},
    "cross": {"typ": 3.1e3, "slow_cold": 4.6e3, "fast_hot": 2.4e3},
}
CROSS_LOAD = 100e-15
CROSS_RAMP = 50e-12
# Source ramps stay at or above this, where the RC line alone is already slower than the IP.
RAMP_FLOOR = 20e-12
# charge of a rising edge, taken this long either side of its half-supply instant
CHARGE_WINDOW = 1e-9
CLOCK_TOLERANCE = 100e-12


class SourceError(ValueError):
    pass


@dataclass
class Timing:
    """One corner of the IP: instants from the clk edge, 10 to 90% edges, line loads."""
    first: dict       # line: half-supply instant of its first edge, s
    second: dict      # line: of its second edge, s
    rise: dict        # line: 10 to 90% rising edge, s
    fall: dict        # line: 10 to 90% falling edge, s
    load: dict        # line: charge of a rising edge over the supply, F
    cross: float      # mean half-supply instant of the cross-line changes, s
    cross_first: float
    cross_last: float


# RC line driven by a linear ramp

def ramp_response(time, ramp, tau):
    """Fraction of the swing on an RC line whose source ramps linearly from 0 to 1 over ramp."""
    time = np.maximum(np.asarray(time, dtype=float), 0.0)
    if ramp <= 0:
        return 1 - np.exp(-time / tau)
    during = (time - tau * (1 - np.exp(-np.minimum(time, ramp) / tau))) / ramp
    after = 1 - tau / ramp * np.expm1(ramp / tau) * np.exp(-time / tau)
    return np.where(time <= ramp, during, after)


def crossing(level, ramp, tau):
    """Instant after the start of the ramp at which the line reaches level (0 to 1)."""
    if not 0 < level < 1:
        raise SourceError(f"level {level} is not between 0 and 1")
    if ramp <= 0:
        return -tau * math.log(1 - level)
    if level > float(ramp_response(ramp, ramp, tau)):
        return tau * math.log(tau / ramp * math.expm1(ramp / tau) / (1 - level))
    low, high = 0.0, ramp
    for _ in range(80):
        middle = (low + high) / 2
        if ramp_response(middle, ramp, tau) < level:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def rc_edge(ramp, tau):
    """10 to 90% edge of the line."""
    return crossing(0.9, ramp, tau) - crossing(0.1, ramp, tau)


def solve_ramp(edge, tau, floor=RAMP_FLOOR):
    """Source ramp that gives the line this 10 to 90% edge, never below floor."""
    if edge <= 0 or tau <= 0:
        raise SourceError(f"edge {edge} s and time constant {tau} s must be positive")
    if edge <= rc_edge(floor, tau):
        return floor
    low, high = floor, 2 * edge
    while rc_edge(high, tau) < edge:
        high *= 2
    for _ in range(80):
        middle = (low + high) / 2
        if rc_edge(middle, tau) < edge:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# records

def clk_edges(wave, vdd):
    """Nominal rising clk edges of the record's cycles, checked against its clk pin."""
    measured = waveform.rising_edges(wave.time, wave["v(clk)"], vdd / 2)
    edges = []
    for cycle in CYCLES:
        nominal = T0 + cycle * PERIOD
        near = measured[np.abs(measured - nominal) < CLOCK_TOLERANCE]
        if len(near) != 1:
            raise SourceError(f"{wave.path}: clk does not rise once near {nominal * 1e9:.1f} ns")
        edges.append(nominal)
    if wave.time[-1] < T0 + (CYCLES[-1] + 1) * PERIOD - PERIOD / 20:
        raise SourceError(f"{wave.path}: the record ends at {wave.time[-1] * 1e9:.2f} ns, before cycle {CYCLES[-1]} does")
    return np.array(edges)


def one_in(instants, start, path, what):
    inside = instants[(instants >= start) & (instants < start + PERIOD)]
    if len(inside) != 1:
        raise SourceError(f"{path}: {what} {len(inside)} times in the cycle from {start * 1e9:.1f} ns")
    return inside[0]


def edge_span(time, values, low, high, instant, rising):
    """10 to 90% span of the edge through instant."""
    find = waveform.rising_edges if rising else waveform.falling_edges
    start_level, end_level = (low, high) if rising else (high, low)
    starts = find(time, values, start_level)
    ends = find(time, values, end_level)
    starts, ends = starts[starts <= instant], ends[ends >= instant]
    if not len(starts) or not len(ends):
        raise SourceError(f"edge at {instant * 1e9:.3f} ns is not whole")
    return ends[0] - starts[-1]


def rising_charge(time, current, instant):
    window = (time >= instant - CHARGE_WINDOW) & (time <= instant + CHARGE_WINDOW)
    edge_time = np.concatenate([[instant - CHARGE_WINDOW], time[window], [instant + CHARGE_WINDOW]])
    edge_current = np.interp(edge_time, time, current)
    return float(np.sum((edge_current[1:] + edge_current[:-1]) / 2 * np.diff(edge_time)))


def measure(path, vdd):
    """Timing of one corner's record."""
    if not Path(path).is_file():
        raise SourceError(f"{path}: no record")
    wave = waveform.read(path)
    time = wave.time
    half = vdd / 2
    clocks = clk_edges(wave, vdd)
    timing = Timing({}, {}, {}, {}, {}, 0.0, 0.0, 0.0)

    for line, first in LINES.items():
        values = wave[f"v(xmix.{line})"]
        current = wave[f"i(v.xmix.vamp{line[2:]})"]
        rises = waveform.rising_edges(time, values, half)
        falls = waveform.falling_edges(time, values, half)
        firsts, seconds, rise_spans, fall_spans, charges = [], [], [], [], []
        for clock in clocks:
            rise = one_in(rises, clock, path, f"{line} rises")
            fall = one_in(falls, clock, path, f"{line} falls")
            early, late = (rise, fall) if first == "rise" else (fall, rise)
            if late <= early:
                raise SourceError(f"{path}: {line} does not {first} first after the clk edge at {clock * 1e9:.1f} ns")
            between = waveform.sample_at(time, values, (early + late) / 2)
            settled = vdd if first == "rise" else 0.0
            if abs(between - settled) > 0.05 * vdd:
                raise SourceError(f"{path}: {line} settles at {between:.3f} V between its edges, "
                                  f"not at {settled} V of the {vdd} V supply")
            firsts.append(early - clock)
            seconds.append(late - clock)
            rise_spans.append(edge_span(time, values, 0.1 * vdd, 0.9 * vdd, rise, True))
            fall_spans.append(edge_span(time, values, 0.1 * vdd, 0.9 * vdd, fall, False))
            charges.append(rising_charge(time, current, rise))
        load = float(np.mean(charges)) / vdd
        if load <= 0:
            raise SourceError(f"{path}: the driver of {line} delivers {load * 1e15:.1f} fF on a rising edge")
        timing.first[line] = float(np.mean(firsts))
        timing.second[line] = float(np.mean(seconds))
        timing.rise[line] = float(np.mean(rise_spans))
        timing.fall[line] = float(np.mean(fall_spans))
        timing.load[line] = load

    # cross-line changes of every cycle, from the clk edge
    changes = []
    for line in CROSS_LINES:
        values = wave[f"v(xmix.{line})"]
        instants = np.concatenate([waveform.rising_edges(time, values, half),
                                   waveform.falling_edges(time, values, half)])
        for clock in clocks:
            inside = instants[(instants >= clock) & (instants < clock + PERIOD)]
            changes += list(inside - clock)
    if not changes:
        raise SourceError(f"{path}: no cross line changes in cycles {CYCLES[0]} to {CYCLES[-1]}")
    timing.cross = float(np.mean(changes))
    timing.cross_first = float(np.min(changes))
    timing.cross_last = float(np.max(changes))
    return timing


def read_corners(runs=RUNS):
    """Timing of every corner; a corner without its record fails."""
    runs = Path(runs)
    found = {}
    for corner in CORNERS:
        path = runs / corner / RECORD
        if not path.is_file():
            raise SourceError(f"{path}: no record of corner {corner}")
        found[corner] = measure(path, SUPPLIES[corner])
    return found


# sources

def sources(timing, corner, resistances=RESISTANCES):
    """Bench source parameters of one corner, in seconds and ohms."""
    values = {}
    for line, first in LINES.items():
        resistance = resistances[line][corner]
        values[f"r{line}"] = resistance
        tau = resistance * timing.load[line]
        first_edge, second_edge = (timing.rise, timing.fall) if first == "rise" else (timing.fall, timing.rise)
        first_ramp = solve_ramp(first_edge[line], tau)
        second_ramp = solve_ramp(second_edge[line], tau)
        start = timing.first[line] - crossing(0.5, first_ramp, tau)
        second_start = timing.second[line] - crossing(0.5, second_ramp, tau)
        width = second_start - start - first_ramp
        if start <= 0 or width <= 0:
            raise SourceError(f"{line} at {corner}: the source would start at {start * 1e12:.0f} ps "
                              f"with a width of {width * 1e12:.0f} ps")
        values[f"{line}_at"] = start
        values[f"{line}_first"] = first_ramp
        values[f"{line}_second"] = second_ramp
        values[f"{line}_width"] = width
    resistance = resistances["cross"][corner]
    values["rcross"] = resistance
    values["cross_at"] = timing.cross - crossing(0.5, CROSS_RAMP, resistance * CROSS_LOAD)
    return values


def picoseconds(value):
    return f"{round(value * 1e12)}p"


def ohms(value):
    return f"{value / 1e3:g}k" if value >= 1e3 else f"{value:g}"


def ternary(values, name, unit):
    slow, fast, typical = (unit(values[corner][name]) for corner in ("slow_cold", "fast_hot", "typ"))
    return f"{{slow ? {slow} : fast ? {fast} : {typical}}}"


def include(values, origin):
    lines = [f"* Generated by scripts/phase_sources.py from {origin}; do not edit",
             "* slow and fast come from the deck that includes this file, which tells the corner by its supply",
             "",
             "* driver resistances: last stage of each phase, and a decoder NAND2 for the cross lines"]
    for line in LINES:
        lines.append(f".param r{line}={ternary(values, f'r{line}', ohms)}")
    lines.append(f".param rcross={ternary(values, 'rcross', ohms)}")
    lines += ["", "* source edges: start after the clk edge, first and second ramp, and the width between them"]
    for line in LINES:
        for part in ("at", "first", "second", "width"):
            lines.append(f".param {line}_{part}={ternary(values, f'{line}_{part}', picoseconds)}")
    lines += ["* cross sources switch so that the lines cross half supply when the decoder's do on average",
              f".param cross_at={{t0+({ternary(values, 'cross_at', picoseconds)[1:-1]})}}"]
    return "\n".join(lines) + "\n"


def table(timings):
    """Measured timing as a Markdown table, corners in CORNERS order."""
    def row(label, figure, scale, digits):
        cells = [", ".join(f"{figure(timings[corner], line) * scale:.{digits}f}" for line in LINES) for corner in CORNERS]
        return f"| {label} | " + " | ".join(cells) + " |"

    lines = ["| Figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    lines.append(row("first edge, ns", lambda t, line: t.first[line], 1e9, 3))
    lines.append(row("second edge, ns", lambda t, line: t.second[line], 1e9, 3))
    lines.append(row("rising edge, ps", lambda t, line: t.rise[line], 1e12, 0))
    lines.append(row("falling edge, ps", lambda t, line: t.fall[line], 1e12, 0))
    lines.append(row("load, fF", lambda t, line: t.load[line], 1e15, 0))
    cross = []
    for corner in CORNERS:
        timing = timings[corner]
        after = [(instant - timing.first["ph1"]) * 1e9 for instant in (timing.cross_first, timing.cross_last, timing.cross)]
        cross.append(f"{after[0]:.2f} to {after[1]:.2f}, mean {after[2]:.3f}")
    lines.append("| cross changes after ph1 rises, ns | " + " | ".join(cross) + " |")
    return "\n".join(lines) + "\n"


def figures(timing):
    """One corner's figures as the bench's post prints them."""
    values = {}
    for line in LINES:
        values[f"{line}_first_ns"] = timing.first[line] * 1e9
        values[f"{line}_second_ns"] = timing.second[line] * 1e9
        values[f"{line}_rise_ps"] = timing.rise[line] * 1e12
        values[f"{line}_fall_ps"] = timing.fall[line] * 1e12
        values[f"{line}_load_ff"] = timing.load[line] * 1e15
    values["cross_mean_ns"] = timing.cross * 1e9
    return values


def post():
    """Figures of the corner whose run folder is $SIGNOFF_DIR."""
    corner = os.environ.get("SIGNOFF_CORNER")
    folder = os.environ.get("SIGNOFF_DIR")
    if corner not in SUPPLIES or not folder:
        print(f"error: no known corner and run folder (SIGNOFF_CORNER={corner}, SIGNOFF_DIR={folder})", file=sys.stderr)
        return 1
    try:
        timing = measure(Path(folder) / RECORD, SUPPLIES[corner])
    except (SourceError, waveform.WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures(timing).items():
        print(f"{name} = {value:.6g}")
    return 0


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "an unknown commit"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder holding one run folder a corner")
    parser.add_argument("--out", type=Path, default=OUTPUT)
    parser.add_argument("--post", action="store_true", help="print the figures of one run, as the bench's post")
    arguments = parser.parse_args(argv)
    if arguments.post:
        return post()

    try:
        timings = read_corners(arguments.runs)
        values = {corner: sources(timings[corner], corner) for corner in CORNERS}
    except (SourceError, waveform.WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    try:
        shown = arguments.runs.resolve().relative_to(ROOT)
    except ValueError:
        shown = arguments.runs
    origin = f"the phase_timing runs at {', '.join(CORNERS)} in {shown} (checkout at {commit()})"
    arguments.out.write_text(include(values, origin))
    print(table(timings), end="")
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
