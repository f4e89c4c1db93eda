"""Post of the trimdac bench: the output offset of every code, its LSB, steps and range, from its two records."""

import sys
from pathlib import Path

import numpy as np

from chequer import posts, record, waveform

# The staircase from -15 to +15 codes, one code a step, in two records that run side by side,
# each from power-up, so that the longest run is about half of the walk; (sign, magnitude), sign 1
# pulls outp down. Both records hold code 0, one at its end after -1, the other from power-up.
HALVES = {
    "negative": [(1, magnitude) for magnitude in range(15, 0, -1)] + [(0, 0)],
    "positive": [(0, magnitude) for magnitude in range(16)],
}
CODES = HALVES["negative"][:-1] + HALVES["positive"]
FIRST_CYCLES = 12   # from power-up; the first code moved its level by at most 5 uV against 20 (runs/trim.md)
CYCLES_PER_CODE = 6
LSB_TARGET_MV = 1.5
PH1 = "v(xmix.ph1)"

# The output approaches each level by about half of the remaining error a cycle, so a level is
# taken from the last sample of its code, and only if the sample before it agrees within this
# fraction of an LSB.
SETTLE_LSB = 0.05


def record_name(half):
    return f"trimdac_{half}"


def table_name(half):
    """The d_source table of a record's codes, in benches/data, written by scripts/trim_table.py."""
    return f"trim_codes_{half}.txt"


def label(code):
    sign, magnitude = code
    return f"{'-' if sign else '+'}{magnitude}" if magnitude else "0"


def launch_cycles(codes):
    """Clock edge after which each code of a record is launched; the first code is held longer."""
    return [1] + [1 + FIRST_CYCLES + CYCLES_PER_CODE * index for index in range(len(codes) - 1)]


def record_cycles():
    """Cycles that each record simulates, one deck for both, so that the longer one's last code has its last sample."""
    longest = max(HALVES.values(), key=len)
    return launch_cycles(longest)[-1] + CYCLES_PER_CODE + 1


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


def settled_levels(wave, vdd, codes):
    """Last phase-1 sample of every code of a record, with the settling of each in LSB."""
    samples = phase1_samples(wave, vdd)
    holds = [FIRST_CYCLES] + [CYCLES_PER_CODE] * (len(codes) - 1)
    levels, creep = [], []
    for code, launch, hold in zip(codes, launch_cycles(codes), holds):
        # a code launched after edge n acts from the phase 2 of cycle n on, and the sample in
        # cycle n + k holds k shares of it
        last = launch + hold
        if last not in samples or last - 1 not in samples:
            raise waveform.WaveformError(f"{wave.path}: the record ends before code {label(code)} settles")
        levels.append(samples[last])
        creep.append(abs(samples[last] - samples[last - 1]) / (LSB_TARGET_MV * 1e-3))
    creep = np.array(creep)
    if creep.max() > SETTLE_LSB:
        worst = int(np.argmax(creep))
        raise waveform.WaveformError(
            f"{wave.path}: code {label(codes[worst])} still moves {creep[worst]:.3f} LSB "
            f"in its last cycle (at most {SETTLE_LSB} LSB)")
    return np.array(levels), creep


def measure(folder, vdd):
    levels, creep = {}, []
    for half, codes in HALVES.items():
        wave = waveform.read(Path(folder) / f"{record_name(half)}.txt")
        half_levels, half_creep = settled_levels(wave, vdd, codes)
        levels[half] = half_levels * 1e3
        creep.append(half_creep.max())
    negative, positive = levels["negative"], levels["positive"]
    steps = np.concatenate([np.diff(negative), np.diff(positive)])
    range_negative = negative[-1] - negative[0]
    range_positive = positive[-1] - positive[0]
    lsb = (range_negative + range_positive) / (len(CODES) - 1)
    return {
        "trim_lsb_mv": lsb,
        "trim_step_max_mv": steps.max(),
        "trim_step_min_mv": steps.min(),
        "trim_dnl_max_lsb": np.abs(steps / lsb - 1).max(),
        "trim_range_positive_mv": range_positive,
        "trim_range_negative_mv": range_negative,
        # code 0 from power-up, and reached from -1 at the end of the other record
        "trim_zero_offset_mv": positive[0],
        "trim_zero_after_negative_mv": negative[-1],
        "trim_settle_max_lsb": max(creep),
    }


def main():
    posts.report(measure(posts.folder(), record.supply()))


if __name__ == "__main__":
    sys.exit(main())
