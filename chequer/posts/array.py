"""Post of the array bench: 50 mV conversion gain of the drawn array against its drawn capacitor ratio."""

import math
import sys
from pathlib import Path

from chequer import equation, netlist, posts, record, tones, waveform

AMPLITUDE = 50e-3
PHASE = 0.3
# The equation starts from rest, so the first cycles are left out. The record holds exactly one
# period of the 500 kHz difference tone.
SETTLE = 12
LENGTH = 200

ARRAY = "xar."
PH1 = "v(ph1)"


def measure(folder, vdd, codes, deck="run.sp"):
    folder = Path(folder)
    ratio = netlist.drawn_ratio(folder / deck, array_path=ARRAY)
    wave = waveform.read(folder / "array_small.txt")
    stimulus = record.Stimulus(amplitude=AMPLITUDE, phase=PHASE)
    result = record.extract(wave, stimulus, codes, vdd, ph1=PH1, select=(SETTLE, LENGTH), ci=ratio.ci, cout=ratio.cout)
    error = equation.gain_error_db(result.output, result.reference)
    return {
        "gain_error_db": error.magnitude,
        "gain_error_signed_db": error.signed,
        "conversion_gain_db": 20 * math.log10(tones.tone(result.output, 1) / AMPLITUDE),
        "ci_ff": ratio.ci * 1e15,
        "cout_ff": ratio.cout * 1e15,
        "output_wiring_ff": ratio.to_others * 1e15 / 2,
    }


def main():
    posts.report(measure(posts.folder(), record.supply(), record.load_codes()))


if __name__ == "__main__":
    sys.exit(main())
