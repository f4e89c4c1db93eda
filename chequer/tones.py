"""Coherent DFT amplitudes of a record taken once per clock cycle."""

import math

import numpy as np


def _record(samples, highest_bin=1):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1:
        raise ValueError(f"a record is 1-D, got shape {samples.shape}")
    if len(samples) < 2 * highest_bin:
        raise ValueError(f"{len(samples)} samples cannot resolve bin {highest_bin}, {2 * highest_bin} are needed")
    if not np.all(np.isfinite(samples)):
        raise ValueError("record is not finite")
    return samples


def _scale(length, k):
    # DC and the Nyquist bin are real cosines of their own, so they are not doubled
    return 1.0 / length if k == 0 or 2 * k == length else 2.0 / length


def phasor(samples, k):
    """Peak phasor of bin k, for samples A cos(2 pi k n / N + phi) it is A exp(j phi)."""
    if int(k) != k or k < 0:
        raise ValueError(f"bin {k} is not a non-negative integer")
    k = int(k)
    samples = _record(samples, max(k, 1))
    index = np.arange(len(samples))
    return complex(_scale(len(samples), k) * np.sum(samples * np.exp(-2j * np.pi * k * index / len(samples))))


def bins(samples):
    """Peak amplitudes of bins 0 to N/2; bin 0 is the magnitude of the mean."""
    samples = _record(samples)
    spectrum = np.abs(np.fft.rfft(samples))
    scale = np.array([_scale(len(samples), k) for k in range(len(spectrum))])
    return spectrum * scale


def tone(samples, k):
    return abs(phasor(samples, k))


def spur_rejection_db(samples, tone_bin=1, exclude=(1, 39), last_bin=100):
    """Tone against the largest other bin from DC to last_bin, in dB, and that bin."""
    samples = _record(samples, max(last_bin, tone_bin))
    amplitudes = bins(samples)
    reference = amplitudes[tone_bin]
    if reference == 0:
        raise ValueError(f"bin {tone_bin} is empty, no tone to compare spurs with")

    spurs = amplitudes[: last_bin + 1].copy()
    for k in (tone_bin, *exclude):
        if 0 <= k <= last_bin:
            spurs[k] = -1.0
    worst = int(np.argmax(spurs))
    if spurs[worst] < 0:
        raise ValueError("every bin up to last_bin is excluded")
    if spurs[worst] == 0:
        return math.inf, worst
    return 20 * math.log10(reference / spurs[worst]), worst
