"""The charge-sharing reference of the array and the gain figures taken against it."""

import math
from typing import NamedTuple

import numpy as np

from chequer import tones

CELLS = 15


class Decibels(NamedTuple):
    magnitude: float
    signed: float


def reference_output(codes, vin, ci, cout, v0=0.0):
    """Vout[k] = (Cout Vout[k-1] + (15 - 2 n[k]) Ci Vin[k]) / (15 Ci + Cout), from Vout[-1] = v0."""
    codes = np.asarray(codes)
    vin = np.asarray(vin, dtype=float)
    if codes.ndim != 1 or codes.shape != vin.shape:
        raise ValueError(f"codes and vin must be 1-D of one length, got {codes.shape} and {vin.shape}")
    if not np.all(np.isfinite(vin)):
        raise ValueError("vin is not finite")
    if not np.all(np.isfinite(codes.astype(float))) or np.any(codes != np.round(codes)):
        raise ValueError("LO codes must be integers")
    if np.any((codes < 0) | (codes > CELLS)):
        raise ValueError(f"LO codes must lie in 0..{CELLS}")
    if not (ci > 0 and cout > 0 and math.isfinite(ci) and math.isfinite(cout)):
        raise ValueError(f"capacitances must be positive, got ci={ci} cout={cout}")
    if not math.isfinite(v0):
        raise ValueError("v0 is not finite")

    total = CELLS * ci + cout
    hold = cout / total
    drive = (CELLS - 2 * codes.astype(float)) * ci / total * vin
    output = np.empty(len(vin))
    previous = float(v0)
    for k, step in enumerate(drive):
        previous = hold * previous + step
        output[k] = previous
    return output


def gain_error_db(measured, reference, k=1):
    """Gain of bin k of the measured record against the reference record."""
    if len(measured) != len(reference):
        raise ValueError(f"records differ in length ({len(measured)} and {len(reference)})")
    wanted = tones.tone(reference, k)
    got = tones.tone(measured, k)
    if wanted == 0:
        raise ValueError(f"reference has no tone in bin {k}")
    if got == 0:
        raise ValueError(f"measured record has no tone in bin {k}")
    signed = 20 * math.log10(got / wanted)
    return Decibels(abs(signed), signed)


def compression_db(gain_small, gain_large):
    """Drop of the large-signal gain below the small-signal one, both linear; positive for compression."""
    for name, gain in (("gain_small", gain_small), ("gain_large", gain_large)):
        if not (math.isfinite(gain) and gain > 0):
            raise ValueError(f"{name} must be a positive linear gain, got {gain}")
    signed = 20 * math.log10(gain_small / gain_large)
    return Decibels(abs(signed), signed)
