"""Post of the trimdac bench: the output offset of every code, its LSB, steps and range."""

import sys
from pathlib import Path

import numpy as np

from chequer import posts, record, waveform

# staircase from -15 to +15 codes, one code a step; (sign, magnitude), sign 1 pulls outp down
CODES = [(1, magnitude) for magnitude in range(15, 0, -1)] + [(0, magnitude) for magnitude in range(16)]
FIRST_CYCLES = 12   # from power-up; the first code moved its level by at most 5 uV against 20 (runs/trim.md)
CYCLES_PER_CODE = 6
LSB_TARGET_MV = 1.5
PH1 = "v(xmix.ph1)"

# The output approaches each level by about half of the remaining error a cycle, so a level is
# taken from the last sample of its code, and only if the sample before it agrees within this
# fraction of an LSB.
SETTLE_LSB = 0.05


def launch_cycles():
    """Clock edge after which each code is launched; the first code is held longer."""
    return [1] + [1 + FIRST_CYCLES + CYCLES_PER_CODE * index for index in range(len(CODES) - 1)]


def record_cycles():
    """Cycles that the deck must simulate so that the last code has its last sample."""
    return launch_cycles()[-1] + CYCLES_PER_CODE + 1


def phase1_samples(wave, vdd):
    stimulus = record.Stimulus()
    falls = waveform.falling_edges(wave.time, wave[PH1], vdd / 2)
    falls = falls[falls > stimulus.t0]
    cycle = np.floor((falls - stimulus.t0) / stimulus.period).astype(int)
    if len(cycle) < 2 or np.any(np.diff(cycle) != 1):
        raise waveform.WaveformError(f"{wave.path}: phase 1 does not end once a cycle")
    instants = falls - stimulus.read_ahead
    differential = (waveform.sample_at(wave.time, wave["v(outp)"], instants)
                    - waveform.sample_at(wave.time, wave["v(outn)"], instants))
    return dict(zip(cycle.tolist(), differential))


def settled_levels(wave, vdd):
    """Last phase-1 sample of every code, with the settling of each in LSB."""
    samples = phase1_samples(wave, vdd)
    holds = [FIRST_CYCLES] + [CYCLES_PER_CODE] * (len(CODES) - 1)
    levels, creep = [], []
    for index, (launch, hold) in enumerate(zip(launch_cycles(), holds)):
        # a code launched after edge n acts from the phase 2 of cycle n on, and the sample in
        # cycle n + k holds k shares of it
        last = launch + hold
        if last not in samples or last - 1 not in samples:
            raise waveform.WaveformError(f"{wave.path}: the record ends before code {index} settles")
        levels.append(samples[last])
        creep.append(abs(samples[last] - samples[last - 1]) / (LSB_TARGET_MV * 1e-3))
    creep = np.array(creep)
    if creep.max() > SETTLE_LSB:
        worst = int(np.argmax(creep))
        sign, magnitude = CODES[worst]
        raise waveform.WaveformError(
            f"{wave.path}: code {'-' if sign else '+'}{magnitude} still moves {creep[worst]:.3f} LSB "
            f"in its last cycle (at most {SETTLE_LSB} LSB)")
    return np.array(levels), creep


def measure(folder, vdd):
    levels, creep = settled_levels(waveform.read(Path(folder) / "trimdac.txt"), vdd)
    levels = levels * 1e3
    zero = CODES.index((0, 0))
    steps = np.diff(levels)
    lsb = (levels[-1] - levels[0]) / (len(CODES) - 1)
    return {
        "trim_lsb_mv": lsb,
        "trim_step_max_mv": steps.max(),
        "trim_step_min_mv": steps.min(),
        "trim_dnl_max_lsb": np.abs(steps / lsb - 1).max(),
        "trim_range_positive_mv": levels[-1] - levels[zero],
        "trim_range_negative_mv": levels[zero] - levels[0],
        "trim_zero_offset_mv": levels[zero],
        "trim_settle_max_lsb": creep.max(),
    }


def main():
    posts.report(measure(posts.folder(), record.supply()))


if __name__ == "__main__":
    sys.exit(main())
