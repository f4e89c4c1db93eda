"""Reset release, calibration done and the clock edges between them."""

import numpy as np

from chequer import waveform


def release_and_done(wave, vdd, rst="v(rst_n)", done="v(done)"):
    """Times of reset release and of the first rise of done after it; fails if done never rises."""
    releases = waveform.rising_edges(wave.time, wave[rst], vdd / 2)
    if len(releases) == 0:
        raise waveform.WaveformError(f"{wave.path}: reset is never released")
    release = releases[0]
    rises = waveform.rising_edges(wave.time, wave[done], vdd / 2)
    rises = rises[rises > release]
    if len(rises) == 0:
        raise waveform.WaveformError(f"{wave.path}: done never rises after reset release")
    return release, rises[0]


def cycles_to_done(wave, vdd, clk="v(clk)", **names):
    """Rising clk edges from reset release up to and including the one that raised done."""
    release, done = release_and_done(wave, vdd, **names)
    edges = waveform.rising_edges(wave.time, wave[clk], vdd / 2)
    count = int(np.count_nonzero((edges > release) & (edges < done)))
    if count == 0:
        raise waveform.WaveformError(f"{wave.path}: done rose with no clk edge after release")
    return count, release, done
