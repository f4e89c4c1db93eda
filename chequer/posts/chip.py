"""Post of the chip bench: gain and spurs after calibration, supply power, calibration time."""

import sys
from pathlib import Path

import numpy as np

from chequer import calibration, equation, posts, record, tones, waveform

AMPLITUDE = 200e-3
TONE_START = 675e-9
FIRST = 80
LENGTH = 200
SUPPLIES = {"array_trim_hold": "i(vsw)", "clockgen": "i(vclk_supply)",
            "logic_buffers": "i(vdig)", "comparator": "i(vcmp)"}


def mean_power(wave, vdd, current, start, stop):
    time = wave.time
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise waveform.WaveformError(f"{wave.path}: too few points between {start} and {stop}")
    energy = np.trapezoid(-wave[current][inside] * vdd, time[inside])
    return energy / (time[inside][-1] - time[inside][0])


def measure(folder, vdd, codes):
    wave = waveform.read(Path(folder) / "chip.txt")
    figures = {}
    cycles, release, done = calibration.cycles_to_done(wave, vdd)
    figures["cal_cycles"] = cycles

    stimulus = record.Stimulus(amplitude=AMPLITUDE, tone_start=TONE_START)
    result = record.extract(wave, stimulus, codes, vdd, select=(FIRST, LENGTH))
    if result.sampled[0] < TONE_START or result.sampled[0] < done:
        raise ValueError("the record starts before the tone or before calibration is done")
    error = equation.gain_error_db(result.output, result.reference)
    figures["gain_error_db"] = error.magnitude
    figures["gain_error_signed_db"] = error.signed
    rejection, worst = tones.spur_rejection_db(result.output)
    figures["spur_rejection_db"] = rejection
    figures["spur_bin"] = worst
    # the equation on the same codes and input: the spur that the LO table alone leaves
    figures["spur_ideal_db"], figures["spur_ideal_bin"] = tones.spur_rejection_db(result.reference)
    figures["common_mode_v"] = float(np.mean(result.common))

    start, stop = result.sampled[0], result.sampled[-1]
    total = 0.0
    for block, current in SUPPLIES.items():
        power = mean_power(wave, vdd, current, start, stop)
        figures[f"power_{block}_mw"] = power * 1e3
        total += power
    # The logic's own power comes from its flow's report, which is not built yet, so only the
    # transistor figure is printed and power_mw stays unmeasured.
    figures["power_transistors_mw"] = total * 1e3
    return figures


def main():
    posts.report(measure(posts.folder(), record.supply(), record.load_codes()))


if __name__ == "__main__":
    sys.exit(main())
