"""Post of the timing bench: non-overlap at the switch gates, phase edges, cross-bit margins."""

import sys
from pathlib import Path

import numpy as np

from chequer import posts, record, waveform

CELLS = 15
SKIP = 3   # cycles of power-up left out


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


def nearest_after(times, instant):
    later = times[times > instant]
    return later[0] if len(later) else None


def measure(folder, vdd):
    wave = waveform.read(Path(folder) / "timing.txt")
    time = wave.time
    half = vdd / 2
    stimulus = record.Stimulus()
    begin = stimulus.t0 + SKIP * stimulus.period

    ph1_rise = waveform.rising_edges(time, wave["v(xmix.ph1)"], half)
    ph1_fall = waveform.falling_edges(time, wave["v(xmix.ph1)"], half)
    ph1_rise, ph1_fall = ph1_rise[ph1_rise > begin], ph1_fall[ph1_fall > begin]

    gate_rise, gate_fall = [], []
    for k in range(1, CELLS + 1):
        for name in (f"v(xmix.xar.rep{k})", f"v(xmix.xar.x{k}_crs)"):
            values = wave[name]
            gate_rise.append(waveform.rising_edges(time, values, half))
            gate_fall.append(waveform.falling_edges(time, values, half))
    gate_rise = np.sort(np.concatenate(gate_rise))
    gate_fall = np.sort(np.concatenate(gate_fall))
    cross_changes = np.sort(np.concatenate(
        [np.concatenate([waveform.rising_edges(time, wave[f"v(xmix.cross{k})"], half),
                         waveform.falling_edges(time, wave[f"v(xmix.cross{k})"], half)])
         for k in range(1, CELLS + 1)]))

    # phase 1 ends, then some gated phase 2 rises: the earliest rise sets the gap
    gaps_after_ph1, gaps_before_ph1 = [], []
    for fall in ph1_fall:
        first = nearest_after(gate_rise, fall)
        if first is not None and first - fall < stimulus.period / 2:
            gaps_after_ph1.append(first - fall)
    # phase 2 ends in every cell before phase 1 starts: the latest fall sets the gap
    for rise in ph1_rise:
        before = gate_fall[(gate_fall < rise) & (gate_fall > rise - stimulus.period / 2)]
        if len(before):
            gaps_before_ph1.append(rise - before.max())
    if not gaps_after_ph1 or not gaps_before_ph1:
        raise waveform.WaveformError(f"{wave.path}: no phase pairs found")

    # cross bits against the gated phase 2, and their settling before phase 2
    margins, settles = [], []
    for rise in ph1_rise:
        window = cross_changes[(cross_changes > rise - stimulus.period / 2) & (cross_changes < rise + stimulus.period / 2)]
        if not len(window):
            continue
        ended = gate_fall[(gate_fall < window.min()) & (gate_fall > rise - stimulus.period / 2)]
        latest_end = ended.max() if len(ended) else rise - stimulus.period / 2
        margins.append(window.min() - latest_end)
        settles.append(window.max() - rise)
    if not margins:
        raise waveform.WaveformError(f"{wave.path}: the cross bits never move")
    # the cross bits must also settle before the next phase 2 begins
    phase1_length = float(np.median(ph1_fall[:len(ph1_rise)] - ph1_rise[:len(ph1_fall)]))

    low, high = 0.1 * vdd, 0.9 * vdd
    edges = {}
    for name in ("ph1", "ph1b", "ph2"):
        values = wave[f"v(xmix.{name})"]
        inside = time > begin
        spans = np.concatenate([edge_times(time[inside], values[inside], low, high, True),
                                edge_times(time[inside], values[inside], low, high, False)])
        edges[name] = spans.max()

    return {
        "gap_min_ns": min(min(gaps_after_ph1), min(gaps_before_ph1)) * 1e9,
        "gap_max_ns": max(max(gaps_after_ph1), max(gaps_before_ph1)) * 1e9,
        "gap_ph1_to_ph2_ns": min(gaps_after_ph1) * 1e9,
        "gap_ph2_to_ph1_ns": min(gaps_before_ph1) * 1e9,
        "cross_margin_ns": min(margins) * 1e9,
        "decode_settle_ns": max(settles) * 1e9,
        "decode_slack_ns": (phase1_length - max(settles)) * 1e9,
        "edge_ph1_ns": edges["ph1"] * 1e9,
        "edge_ph1b_ns": edges["ph1b"] * 1e9,
        "edge_ph2_ns": edges["ph2"] * 1e9,
    }


def main():
    posts.report(measure(posts.folder(), record.supply()))


if __name__ == "__main__":
    sys.exit(main())
