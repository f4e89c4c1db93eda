"""Post of the trimdac bench: the output offset of every code, its LSB, steps and range."""

import sys
from pathlib import Path

import numpy as np

from chequer import posts, record, waveform

CYCLES_PER_CODE = 6
CODES = [(0, magnitude) for magnitude in range(16)] + [(1, 15)]
LSB_TARGET_MV = 1.5


def settled_levels(wave, vdd):
    """Mean of the last two phase-1 samples of every code."""
    stimulus = record.Stimulus()
    falls = waveform.falling_edges(wave.time, wave["v(ph1)"], vdd / 2)
    falls = falls[falls > stimulus.t0]
    cycle = np.floor((falls - stimulus.t0) / stimulus.period).astype(int)
    instants = falls - stimulus.read_ahead
    differential = (waveform.sample_at(wave.time, wave["v(outp)"], instants)
                    - waveform.sample_at(wave.time, wave["v(outn)"], instants))
    levels = []
    for index in range(len(CODES)):
        # a code launched after edge 1 + 6 index acts from the next phase 2 on
        last = 1 + (index + 1) * CYCLES_PER_CODE
        picked = differential[(cycle >= last - 1) & (cycle <= last)]
        if len(picked) != 2:
            raise waveform.WaveformError(f"{wave.path}: the record ends before code {index} settles")
        levels.append(picked.mean())
    return np.array(levels)


def measure(folder, vdd):
    levels = settled_levels(waveform.read(Path(folder) / "trimdac.txt"), vdd) * 1e3
    positive = levels[:16] - levels[0]
    steps = np.diff(positive)
    lsb = positive[15] / 15
    return {
        "trim_lsb_mv": lsb,
        "trim_step_max_mv": steps.max(),
        "trim_step_min_mv": steps.min(),
        "trim_dnl_max_lsb": np.abs(steps / lsb - 1).max(),
        "trim_range_positive_mv": positive[15],
        "trim_range_negative_mv": levels[16] - levels[0],
        "trim_zero_offset_mv": levels[0],
    }


def main():
    posts.report(measure(posts.folder(), record.supply()))


if __name__ == "__main__":
    sys.exit(main())
