"""Mixer records: one output sample a cycle in phase 1, and the equation on the same codes."""

import math
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from chequer import equation, waveform

ROOT = Path(__file__).resolve().parent.parent
CODES_FILE = ROOT / "benches" / "data" / "lo_codes.csv"

# drawn capacitors, from the kit's MIM model: area and perimeter terms at nominal
MIM_AREA = 1.5e-15       # F/um^2
MIM_PERIMETER = 40e-18   # F/um


def mim(width_um, length_um):
    return MIM_AREA * width_um * length_um + MIM_PERIMETER * 2 * (width_um + length_um)


CI = mim(10, 10)
# IF source resistance a side
SOURCE_RESISTANCE = 200.0

# IF load plus half of each output's estimated wiring to ground (20 fF in the array, 15 fF above)
COUT = mim(36.5, 36.5) + (20e-15 + 15e-15) / 2


@dataclass
class Stimulus:
    period: float = 10e-9
    t0: float = 5e-9            # first rising clk edge
    frequency: float = 10e6
    amplitude: float = 50e-3    # differential peak, open circuit
    phase: float = 0.0          # rad, at tone_start
    tone_start: float = 0.0
    read_ahead: float = 0.5e-9  # output read this long before phase 1 ends

    def vin(self, instants):
        instants = np.asarray(instants)
        running = instants >= self.tone_start
        tone = self.amplitude * np.sin(2 * math.pi * self.frequency * (instants - self.tone_start) + self.phase)
        held = self.amplitude * math.sin(self.phase)
        return np.where(running, tone, held)


def load_codes(path=CODES_FILE):
    path = Path(path)
    values = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if not line.isdigit() or int(line) > 15:
            raise ValueError(f"{path}: line {number}: {line!r} is no LO code")
        values.append(int(line))
    if not values:
        raise ValueError(f"{path}: no LO codes")
    return np.array(values)


def supply():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise RuntimeError("SIGNOFF_VDD is not set")
    return float(text)


@dataclass
class Record:
    cycles: np.ndarray      # clock cycle index of each sharing event
    sampled: np.ndarray     # instant at which the sampling switches opened
    output: np.ndarray      # differential output read in the next phase 1
    common: np.ndarray      # output common mode at the same instant
    reference: np.ndarray   # the equation on the same codes and inputs


def extract(wave, stimulus, codes, vdd, ph1="v(xmix.ph1)", outp="v(outp)", outn="v(outn)", select=None,
            ci=CI, cout=COUT):
    """Sharing events of every whole cycle, each with the equation's value.

    Code k is launched after clk edge k and captured at edge k + 1, so the sharing in cycle m
    (phase 2 after edge m) uses code m - 1 and the input sampled as phase 1 of cycle m ends.
    The result is read just before the end of the next phase 1.
    """
    time = wave.time
    falls = waveform.falling_edges(time, wave[ph1], vdd / 2)
    falls = falls[falls > stimulus.t0]
    if len(falls) < 3:
        raise waveform.WaveformError(f"{wave.path}: only {len(falls)} ends of phase 1")
    cycle = np.floor((falls - stimulus.t0) / stimulus.period).astype(int)
    if np.any(np.diff(cycle) != 1):
        raise waveform.WaveformError(f"{wave.path}: phase 1 does not end once a cycle")
    events = cycle[:-1]
    sampled = falls[:-1]
    read_at = falls[1:] - stimulus.read_ahead
    vp = waveform.sample_at(time, wave[outp], read_at)
    vn = waveform.sample_at(time, wave[outn], read_at)

    used = np.clip(events - 1, 0, None)
    if used.max() >= len(codes):
        raise ValueError(f"record runs past the {len(codes)} LO codes")
    vin = stimulus.vin(sampled)
    # the equation starts from rest at the first whole cycle
    reference = equation.reference_output(codes[used], vin, ci, cout)
    record = Record(events, sampled, vp - vn, (vp + vn) / 2, reference)
    if select is not None:
        keep = (events >= select[0]) & (events < select[0] + select[1])
        if keep.sum() != select[1]:
            raise waveform.WaveformError(
                f"{wave.path}: {keep.sum()} of {select[1]} cycles from cycle {select[0]} are in the record")
        record = Record(*(getattr(record, name)[keep] for name in ("cycles", "sampled", "output", "common", "reference")))
    return record
