"""Post of the timing bench: non-overlap at every switch gate line, phase edges, cross-bit margins."""

import os
import sys
from pathlib import Path

import numpy as np

from chequer import flow, interface, posts, record, waveform
from chequer.posts.chip import mean_power

CELLS = 15
SKIP = 3   # cycles of power-up left out
CLOCKS = ("ph1", "ph1b", "ph2", "ph2b")
# supply groups of the IP; vdd_clk feeds the clock generator alone
SUPPLIES = {"clock": "i(vclk_supply)", "switch": "i(vsw)", "logic": "i(vdig)", "comparator": "i(vcmp)"}


# Probed nets, the one list that the deck copies (tests/test_timing.py compares them).
# The array is simulated as extracted, whose cell-internal nets have flat names.
def cell_net(cell, net):
    return f"v(xmix.xar.x{cell}_{net})"


def phase1_lines():
    """Gate lines of the sampling switches, each with the level at which its switch conducts."""
    return (("v(xmix.ph1)", "high"), ("v(xmix.ph1b)", "low"))


def phase2_lines():
    """Gate lines of the gated share switches of every cell, straight and crossed."""
    lines = []
    for cell in range(1, CELLS + 1):
        lines += [(f"v(xmix.xar.rep{cell})", "high"), (cell_net(cell, "rep_b"), "low"),
                  (cell_net(cell, "crs"), "high"), (cell_net(cell, "crs_b"), "low")]
    return tuple(lines)


def cross_lines():
    return tuple(f"v(xmix.cross{cell})" for cell in range(1, CELLS + 1))


def probes():
    names = [f"v(xmix.{name})" for name in CLOCKS] + list(cross_lines())
    names += [name for name, _ in phase1_lines() + phase2_lines()]
    names += interface.probes()
    return list(dict.fromkeys(names)) + list(SUPPLIES.values())


def switchings(wave, lines, half):
    """Instants at which the switches of these lines turn on, and at which they turn off."""
    on, off = [], []
    for name, level in lines:
        rises = waveform.rising_edges(wave.time, wave[name], half)
        falls = waveform.falling_edges(wave.time, wave[name], half)
        on.append(rises if level == "high" else falls)
        off.append(falls if level == "high" else rises)
    return np.sort(np.concatenate(on)), np.sort(np.concatenate(off))


def conducting(wave, lines, half, instants):
    """Names of the lines whose switches conduct at any of the instants."""
    found = []
    for name, level in lines:
        values = waveform.sample_at(wave.time, wave[name], instants)
        if np.any(values > half if level == "high" else values < half):
            found.append(name)
    return found


def gaps(anchors, ending, starting, window, path, what):
    """Earliest turn-on of the next phase minus the latest turn-off of the last, around each anchor.

    A negative gap is an overlap.
    """
    result = []
    for anchor in anchors:
        ends = ending[(ending > anchor - window) & (ending < anchor + window)]
        starts = starting[(starting > anchor - window) & (starting < anchor + window)]
        if not len(ends) or not len(starts):
            raise waveform.WaveformError(f"{path}: no {what} around {anchor * 1e9:.3f} ns")
        result.append(starts.min() - ends.max())
    return np.array(result)


def edge_times(time, values, low, high, rising):
    """10 to 90% transition times of every edge in one direction."""
    starts = (waveform.rising_edges if rising else waveform.falling_edges)(time, values, low if rising else high)
    ends = (waveform.rising_edges if rising else waveform.falling_edges)(time, values, high if rising else low)
    spans = []
    for start in starts:
        later = ends[ends >= start]
        if len(later):
            spans.append(later[0] - start)
    return np.array(spans)


def read(folder):
    return waveform.read(Path(folder) / "timing.txt")


def measure(folder, vdd, wave=None):
    """Gaps, edges, cross-bit margins and supply power; wave is the folder's record when already read."""
    wave = wave if wave is not None else read(folder)
    time = wave.time
    half = vdd / 2
    stimulus = record.Stimulus()
    begin = stimulus.t0 + SKIP * stimulus.period
    window = stimulus.period / 4

    # phase anchors on ph1, whole windows only
    ph1_rise = waveform.rising_edges(time, wave["v(xmix.ph1)"], half)
    ph1_fall = waveform.falling_edges(time, wave["v(xmix.ph1)"], half)
    inside = lambda instants: instants[(instants > begin) & (instants < time[-1] - window)]
    ph1_rise, ph1_fall = inside(ph1_rise), inside(ph1_fall)
    if len(ph1_rise) < 2 or len(ph1_fall) < 2:
        raise waveform.WaveformError(f"{wave.path}: ph1 has {len(ph1_rise)} rises and {len(ph1_fall)} falls")

    # no switch of one phase may conduct in the middle of the other
    stuck = conducting(wave, phase2_lines(), half, ph1_rise + window)
    stuck += conducting(wave, phase1_lines(), half, ph1_fall + window)
    if stuck:
        raise waveform.WaveformError(f"{wave.path}: {', '.join(stuck)} conducts in the other phase")

    # gaps at the gate lines of both devices
    phase1_on, phase1_off = switchings(wave, phase1_lines(), half)
    phase2_on, phase2_off = switchings(wave, phase2_lines(), half)
    after_ph1 = gaps(ph1_fall, phase1_off, phase2_on, window, wave.path, "phase-1 end and phase-2 start")
    before_ph1 = gaps(ph1_rise, phase2_off, phase1_on, window, wave.path, "phase-2 end and phase-1 start")

    # cross bits against the gated phase 2, and their settling before phase 2
    cross_changes = np.sort(np.concatenate(
        [np.concatenate([waveform.rising_edges(time, wave[name], half),
                         waveform.falling_edges(time, wave[name], half)])
         for name in cross_lines()]))
    margins, settles = [], []
    for rise in ph1_rise:
        changes = cross_changes[(cross_changes > rise - stimulus.period / 2) & (cross_changes < rise + stimulus.period / 2)]
        if not len(changes):
            continue
        ended = phase2_off[(phase2_off < changes.min()) & (phase2_off > rise - stimulus.period / 2)]
        latest_end = ended.max() if len(ended) else rise - stimulus.period / 2
        margins.append(changes.min() - latest_end)
        settles.append(changes.max() - rise)
    if not margins:
        raise waveform.WaveformError(f"{wave.path}: the cross bits never move")
    phase1_length = float(np.median(ph1_fall[:len(ph1_rise)] - ph1_rise[:len(ph1_fall)]))

    # 10 to 90% edges of the phase lines
    low, high = 0.1 * vdd, 0.9 * vdd
    edges = {}
    after = time > begin
    for name in CLOCKS:
        values = wave[f"v(xmix.{name})"]
        spans = np.concatenate([edge_times(time[after], values[after], low, high, True),
                                edge_times(time[after], values[after], low, high, False)])
        if len(spans) < 2:
            raise waveform.WaveformError(f"{wave.path}: {name} has {len(spans)} whole edges")
        edges[name] = spans.max()

    figures = {
        "gap_min_ns": min(after_ph1.min(), before_ph1.min()) * 1e9,
        "gap_max_ns": max(after_ph1.max(), before_ph1.max()) * 1e9,
        "gap_ph1_to_ph2_ns": after_ph1.min() * 1e9,
        "gap_ph2_to_ph1_ns": before_ph1.min() * 1e9,
        "gap_ph1_to_ph2_max_ns": after_ph1.max() * 1e9,
        "gap_ph2_to_ph1_max_ns": before_ph1.max() * 1e9,
        "cross_margin_ns": min(margins) * 1e9,
        "decode_settle_ns": max(settles) * 1e9,
        "decode_slack_ns": (phase1_length - max(settles)) * 1e9,
    }
    figures.update({f"edge_{name}_ns": edges[name] * 1e9 for name in CLOCKS})

    # clock generator power over whole cycles
    cycles = int((time[-1] - begin) // stimulus.period)
    if cycles < 1:
        raise waveform.WaveformError(f"{wave.path}: no whole cycle for the clock power")
    for group, current in SUPPLIES.items():
        figures[f"{group}_power_mw"] = mean_power(wave, vdd, current, begin, begin + cycles * stimulus.period) * 1e3
    return figures


def interface_figures(wave, vdd, process, flow_figures):
    """Setup and hold margins of mixcal's LO and trim codes into the IP (chequer/interface.py)."""
    stimulus = record.Stimulus()
    begin = stimulus.t0 + SKIP * stimulus.period
    return interface.figures(wave, vdd, begin, stimulus.period, process, flow_figures)


def main():
    if sys.argv[1:] == ["--probes"]:
        print(" ".join(probes()))
        return 0
    process = os.environ.get("SIGNOFF_PROCESS")
    if not process:
        print("timing: SIGNOFF_PROCESS is not set", file=sys.stderr)
        return 1
    vdd = record.supply()
    wave = read(posts.folder())
    figures = measure(posts.folder(), vdd, wave)
    figures.update(interface_figures(wave, vdd, process, flow.current_figures()))
    posts.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
