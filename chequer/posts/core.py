"""Post of the core bench: conversion gain at 50 mV, compression at 400 mV, output common mode."""

import sys
from pathlib import Path

import numpy as np

from chequer import equation, posts, record, tones, waveform

SETTLE = 12
LENGTH = 200
RUNS = {"small": 50e-3, "large": 400e-3}
PHASE = 0.3


def measure(folder, vdd, codes):
    gains = {}
    figures = {}
    for name, amplitude in RUNS.items():
        wave = waveform.read(Path(folder) / f"core_{name}.txt")
        stimulus = record.Stimulus(amplitude=amplitude, phase=PHASE)
        result = record.extract(wave, stimulus, codes, vdd, select=(SETTLE, LENGTH))
        error = equation.gain_error_db(result.output, result.reference)
        gains[name] = tones.tone(result.output, 1) / amplitude
        figures[f"gain_error_{name}_signed_db"] = error.signed
        figures[f"common_mode_{name}_v"] = float(np.mean(result.common))
        if name == "small":
            figures["gain_error_db"] = error.magnitude
            ratio = tones.phasor(result.output, 1) / tones.phasor(result.reference, 1)
            figures["gain_phase_deg"] = float(np.degrees(np.angle(ratio)))
    figures["compression_db"] = equation.compression_db(gains["small"], gains["large"]).magnitude
    figures["conversion_gain_db"] = 20 * np.log10(gains["small"])
    return figures


def main():
    posts.report(measure(posts.folder(), record.supply(), record.load_codes()))


if __name__ == "__main__":
    sys.exit(main())
