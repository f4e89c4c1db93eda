"""Timing of mixcal's outputs into the IP: the LO code into lo_register's flip-flops on clkd, and
the trim code into the trim latches, which close as ph1 falls.

The capture edges and the control buffers come from the timing bench's transistors, mixcal's
clock-to-output delays from its flow, and the capture cells' setup and hold from the kit's Liberty.
A margin is positive when the check holds:

    lo setup    T + t_clkd - (lo_code clk-to-q max + buffer) - setup of sg13g2_dfrbpq_1
    lo hold     lo_code clk-to-q min + buffer - t_clkd - hold of sg13g2_dfrbpq_1
    trim setup  t_ph1_fall - (trim clk-to-q max + buffer) - setup of sg13g2_dlhq_1
    trim hold   T + trim clk-to-q min + buffer - t_ph1_fall - hold of sg13g2_dlhq_1

with t_clkd and t_ph1_fall the delays of the clkd rise and the ph1 fall after the clk rise. The
trim is launched on the rising edge and passes the latches in the phase 1 that follows, so its
hold is against the next edge's code. Setup takes the earliest capture edge and the slowest
path, hold the latest capture edge and the fastest path.
"""

import numpy as np

from chequer import liberty, waveform

CLK = "v(clk)"
CLKD = "v(xmix.clkd)"
PH1 = "v(xmix.ph1)"
# the LO bit that moves most in the timing bench's cycles, and the trim sign, at mixcal's side and after the IP's input buffer
BUFFERS = {"lo": ("v(lo2)", "v(xmix.lo2_b)"), "trim": ("v(tsign)", "v(xmix.tsign_b)")}

# SPICE corner by process, and the library corners whose figures it is timed with: the typical
# corner takes the slow library's for setup and the fast library's for hold
LIBRARIES = {"ss": {"setup": "slow", "hold": "slow"}, "ff": {"setup": "fast", "hold": "fast"},
             "tt": {"setup": "slow", "hold": "fast"}}
CAPTURE = {"lo": ("sg13g2_dfrbpq_1", "CLK", "rising"), "trim": ("sg13g2_dlhq_1", "GATE", "falling")}


def probes():
    return [CLK, CLKD] + [name for pair in BUFFERS.values() for name in pair]


def delays_after(starts, ends, window):
    """For each start, the first end after it within window; a start with none fails."""
    found = []
    for start in starts:
        later = ends[(ends > start) & (ends < start + window)]
        if not len(later):
            return None
        found.append(later[0] - start)
    return np.array(found)


def crossings(rising):
    return waveform.rising_edges if rising else waveform.falling_edges


def slews(time, values, vdd, rising):
    """20 to 80% transition times of every whole edge in one direction; an edge cut by the end of
    the record is left out."""
    starts = crossings(rising)(time, values, (liberty.SLEW_LOW if rising else liberty.SLEW_HIGH) * vdd)
    ends = crossings(rising)(time, values, (liberty.SLEW_HIGH if rising else liberty.SLEW_LOW) * vdd)
    spans = []
    for index, start in enumerate(starts):
        following = starts[index + 1] if index + 1 < len(starts) else np.inf
        later = ends[(ends > start) & (ends < following)]
        if len(later):
            spans.append(later[0] - start)
    return np.array(spans)


def edges(wave, vdd, begin, period):
    """Capture-edge delays, buffer delays and transition times of the record after begin, in s."""
    time = wave.time
    half = vdd / 2
    late = time > begin
    after = lambda instants: instants[instants > begin]
    clk_rise = after(waveform.rising_edges(time, wave[CLK], half))[:-1]
    if len(clk_rise) < 2:
        raise waveform.WaveformError(f"{wave.path}: clk has {len(clk_rise)} whole cycles")

    figures = {}
    for delay, slew, line, rising in (("clkd", "clkd", CLKD, True), ("ph1_fall", "ph1", PH1, False)):
        delays = delays_after(clk_rise, crossings(rising)(time, wave[line], half), period)
        if delays is None:
            raise waveform.WaveformError(f"{wave.path}: {delay} misses a clk cycle")
        figures[f"t_{delay}_min"], figures[f"t_{delay}_max"] = delays.min(), delays.max()
        spans = slews(time[late], wave[line][late], vdd, rising)
        if not len(spans):
            raise waveform.WaveformError(f"{wave.path}: {slew} has no whole edge")
        figures[f"slew_{slew}"] = spans.max()

    for name, (source, buffered) in BUFFERS.items():
        delays, spans = [], []
        for rising in (True, False):
            starts = after(crossings(rising)(time, wave[source], half))
            starts = starts[starts < time[-1] - period / 2]
            found = delays_after(starts, crossings(rising)(time, wave[buffered], half), period / 2)
            if found is None or not len(found):
                raise waveform.WaveformError(f"{wave.path}: {buffered} does not follow {source}")
            delays.append(found)
            edge = slews(time[late], wave[buffered][late], vdd, rising)
            if not len(edge):
                raise waveform.WaveformError(f"{wave.path}: {buffered} has no whole edge")
            spans.append(edge)
        delays = np.concatenate(delays)
        figures[f"buffer_{name}_min"], figures[f"buffer_{name}_max"] = delays.min(), delays.max()
        figures[f"slew_{name}"] = np.concatenate(spans).max()
    return figures


def constraints(process, found, library=liberty.library):
    """Setup and hold of the capture cells at the measured transitions, from the libraries that
    the process is timed with."""
    if process not in LIBRARIES:
        raise ValueError(f"no library corners for process {process}")
    result = {}
    for name, (cell, clock, edge) in CAPTURE.items():
        clock_slew = found["slew_clkd" if name == "lo" else "slew_ph1"]
        for check in ("setup", "hold"):
            path = library(LIBRARIES[process][check])
            result[f"{check}_{name}"] = liberty.constraint(path, cell, "D", clock, f"{check}_{edge}",
                                                           found[f"slew_{name}"], clock_slew)
    return result


def clock_to_output(process, flow_figures):
    """mixcal's clock-to-output delays for setup (max) and hold (min), in s."""
    corners = LIBRARIES[process]
    result = {}
    for name, figure in (("lo", "lo_code_clk_to_q"), ("trim", "trim_clk_to_q")):
        result[f"cq_{name}_max"] = flow_figures[f"{figure}_max_{corners['setup']}_ns"] * 1e-9
        result[f"cq_{name}_min"] = flow_figures[f"{figure}_min_{corners['hold']}_ns"] * 1e-9
    return result


def margins(found, limits, delays, period):
    """The four margins, in s."""
    return {
        "lo_setup": period + found["t_clkd_min"] - delays["cq_lo_max"] - found["buffer_lo_max"]
        - limits["setup_lo"],
        "lo_hold": delays["cq_lo_min"] + found["buffer_lo_min"] - found["t_clkd_max"] - limits["hold_lo"],
        "trim_setup": found["t_ph1_fall_min"] - delays["cq_trim_max"] - found["buffer_trim_max"]
        - limits["setup_trim"],
        "trim_hold": period + delays["cq_trim_min"] + found["buffer_trim_min"] - found["t_ph1_fall_max"]
        - limits["hold_trim"],
    }


def figures(wave, vdd, begin, period, process, flow_figures, library=liberty.library):
    """Every figure of the interface, in ns."""
    found = edges(wave, vdd, begin, period)
    limits = constraints(process, found, library)
    delays = clock_to_output(process, flow_figures)
    result = {f"interface_{name}_ns": value * 1e9 for name, value in {**found, **limits, **delays}.items()}
    result.update({f"{name}_margin_ns": value * 1e9 for name, value in margins(found, limits, delays, period).items()})
    return result
