"""Post of the calibration bench: offset before trim, residual offset after done, calibration time, trim code."""

import sys
from pathlib import Path

import numpy as np

from chequer import calibration, posts, record, waveform

SIGN_EDGE = 5         # rising edge after release of the sign's first vote, two synchroniser edges and three
BEFORE_SIGN = 4       # phase-1 samples averaged ahead of the sign decision
SETTLE_AFTER_DONE = 4  # cycles for the last bit's step to settle
RESIDUAL_SAMPLES = 10  # about two periods of the ripple that the LO codes leave, at twice the LO frequency

# trim bridge outputs, sign first, then the magnitude from its MSB
TRIM_SIGN = "v(tsign)"
TRIM_MAGNITUDE = ("v(tmag3)", "v(tmag2)", "v(tmag1)", "v(tmag0)")
LOGIC_MARGIN = 0.1    # of vdd, from each rail


def phase1_samples(wave, vdd, read_ahead):
    falls = waveform.falling_edges(wave.time, wave["v(xmix.ph1)"], vdd / 2)
    falls = falls[falls > record.Stimulus().t0]
    instants = falls - read_ahead
    differential = (waveform.sample_at(wave.time, wave["v(outp)"], instants)
                    - waveform.sample_at(wave.time, wave["v(outn)"], instants))
    return instants, differential


def trim_code(wave, vdd):
    """Signed trim code held at the end of the record; sign 1 pulls outp down and counts negative."""
    bits = []
    for name in (TRIM_SIGN, *TRIM_MAGNITUDE):
        level = float(wave[name][-1])
        if not (level < LOGIC_MARGIN * vdd or level > (1 - LOGIC_MARGIN) * vdd):
            raise waveform.WaveformError(f"{wave.path}: {name} ends at {level:.4g} V, at no logic level")
        bits.append(int(level > vdd / 2))
    sign, *magnitude_bits = bits
    magnitude = int("".join(map(str, magnitude_bits)), 2)
    return -magnitude if sign else magnitude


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
        "trim_code": trim_code(wave, vdd),
    }


def main():
    posts.report(measure(posts.folder(), record.supply()))


if __name__ == "__main__":
    sys.exit(main())
