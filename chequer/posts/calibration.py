"""Post of the calibration bench: offset before trim, residual offset after done, calibration time."""

import sys
from pathlib import Path

import numpy as np

from chequer import calibration, posts, record, waveform

SIGN_EDGE = 5         # rising edge after release at which mixcal takes the sign, two synchroniser edges and three
BEFORE_SIGN = 4       # phase-1 samples averaged ahead of the sign decision
SETTLE_AFTER_DONE = 5
RESIDUAL_SAMPLES = 16


def phase1_samples(wave, vdd, read_ahead):
    falls = waveform.falling_edges(wave.time, wave["v(xmix.ph1)"], vdd / 2)
    falls = falls[falls > record.Stimulus().t0]
    instants = falls - read_ahead
    differential = (waveform.sample_at(wave.time, wave["v(outp)"], instants)
                    - waveform.sample_at(wave.time, wave["v(outn)"], instants))
    return instants, differential


def measure(folder, vdd):
    wave = waveform.read(Path(folder) / "calibration.txt")
    cycles, release, done = calibration.cycles_to_done(wave, vdd)
    instants, differential = phase1_samples(wave, vdd, record.Stimulus().read_ahead)

    edges = waveform.rising_edges(wave.time, wave["v(clk)"], vdd / 2)
    edges = edges[edges > release]
    sign_at = edges[SIGN_EDGE]
    before = differential[instants < sign_at][-BEFORE_SIGN:]
    if len(before) < BEFORE_SIGN:
        raise waveform.WaveformError(f"{wave.path}: too few samples before the sign decision")

    settled = done + SETTLE_AFTER_DONE * record.Stimulus().period
    after = differential[instants > settled][:RESIDUAL_SAMPLES]
    if len(after) < RESIDUAL_SAMPLES:
        raise waveform.WaveformError(
            f"{wave.path}: {len(after)} of {RESIDUAL_SAMPLES} samples after done has settled")
    return {
        "cal_cycles": cycles,
        "offset_untrimmed_mv": float(np.mean(before)) * 1e3,
        "offset_residual_mv": abs(float(np.mean(after))) * 1e3,
        "offset_residual_signed_mv": float(np.mean(after)) * 1e3,
        "offset_residual_ripple_mv": float(np.ptp(after)) * 1e3,
    }


def main():
    posts.report(measure(posts.folder(), record.supply()))


if __name__ == "__main__":
    sys.exit(main())
