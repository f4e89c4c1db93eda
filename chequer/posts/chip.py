"""Post of the chip bench: gain, compression and spurs of the calibrated IP, supply power, calibration time."""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from chequer import calibration, equation, flow, netlist, posts, record, tones, waveform

TIMING = record.ROOT / "benches" / "chip_timing.sp"
RECORDS = {"small": 50e-3, "large": 400e-3}
SUPPLIES = {"array_trim_hold": "i(vsw)", "clockgen": "i(vclk_supply)",
            "logic_buffers": "i(vdig)", "comparator": "i(vcmp)"}


@dataclass
class Timing:
    period: float
    t0: float
    release: float
    tone_start: float
    first: int
    length: int
    cycles: int


def timing(path=TIMING):
    values = netlist.parameters(path, ["period", "t0", "release", "tone_start", "first", "length", "cycles"])
    for name in ("first", "length", "cycles"):
        if values[name] != int(values[name]) or values[name] < 1:
            raise ValueError(f"{path}: {name} must be a positive whole number of cycles")
        values[name] = int(values[name])
    if values["first"] + values["length"] + 1 > values["cycles"]:
        raise ValueError(f"{path}: the record runs past the last simulated cycle")
    return Timing(**values)


def mean_power(wave, vdd, current, start, stop):
    time = wave.time
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise waveform.WaveformError(f"{wave.path}: too few points between {start} and {stop}")
    energy = np.trapezoid(-wave[current][inside] * vdd, time[inside])
    return energy / (time[inside][-1] - time[inside][0])


def calibrated_record(wave, vdd, codes, amplitude, bench, ratio):
    """Calibration time and the record after done, checked to start after done and the tone."""
    cycles, _, done = calibration.cycles_to_done(wave, vdd)
    if bench.tone_start <= done:
        raise ValueError(f"{wave.path}: the tone starts at {bench.tone_start:.4g} s, before done at {done:.4g} s")
    stimulus = record.Stimulus(period=bench.period, t0=bench.t0, amplitude=amplitude, tone_start=bench.tone_start)
    result = record.extract(wave, stimulus, codes, vdd, select=(bench.first, bench.length),
                            ci=ratio.ci, cout=ratio.cout)
    if result.sampled[0] < bench.tone_start:
        raise ValueError(f"{wave.path}: the record starts before the tone")
    return cycles, result


def logic_power_mw(path=None):
    """mixcal's power after done at the typical library, from its flow's figures. A missing,
    unreadable or stale figures file fails, so power_mw is never printed without the logic."""
    return flow.current_figures(Path(path) if path else flow.FIGURES)["power_after_done_mw"]


def measure(folder, vdd, codes, bench=None, deck="chip_small.sp", logic_mw=None):
    """Figures of the two records. power_mw adds logic_mw, mixcal's power after done; without
    it only the transistors' part is printed."""
    folder = Path(folder)
    bench = bench or timing()
    ratio = netlist.drawn_ratio(folder / deck)
    figures, waves, results = {}, {}, {}
    for name, amplitude in RECORDS.items():
        waves[name] = wave = waveform.read(folder / f"chip_{name}.txt")
        cycles, result = calibrated_record(wave, vdd, codes, amplitude, bench, ratio)
        results[name] = result
        error = equation.gain_error_db(result.output, result.reference)
        figures[f"cal_cycles_{name}"] = cycles
        figures[f"gain_error_{name}_signed_db"] = error.signed
        figures[f"spur_{name}_db"], figures[f"spur_{name}_bin"] = tones.spur_rejection_db(result.output)
        figures[f"dc_{name}_mv"] = float(np.mean(result.output)) * 1e3
        figures[f"common_mode_{name}_v"] = float(np.mean(result.common))

    small, large = results["small"], results["large"]
    figures["gain_error_db"] = abs(figures["gain_error_small_signed_db"])
    figures["cal_cycles"] = max(figures["cal_cycles_small"], figures["cal_cycles_large"])
    gains = {name: tones.tone(results[name].output, 1) / RECORDS[name] for name in RECORDS}
    figures["compression_db"] = equation.compression_db(gains["small"], gains["large"]).magnitude
    figures["conversion_gain_db"] = 20 * np.log10(gains["small"])
    # the spur row is judged at full scale; the 50 mV record's spur is printed beside it
    figures["spur_rejection_db"] = figures["spur_large_db"]
    # the equation on the same codes and input: the spur that the LO table alone leaves
    figures["spur_ideal_db"], figures["spur_ideal_bin"] = tones.spur_rejection_db(large.reference)
    figures["ci_ff"] = ratio.ci * 1e15
    figures["cout_ff"] = ratio.cout * 1e15

    start, stop = small.sampled[0], small.sampled[-1]
    total = 0.0
    for block, current in SUPPLIES.items():
        power = mean_power(waves["small"], vdd, current, start, stop)
        figures[f"power_{block}_mw"] = power * 1e3
        total += power
    figures["power_transistors_mw"] = total * 1e3
    # mixcal's share is its flow's figure at the typical library, which the power row is judged at
    if logic_mw is not None:
        figures["power_logic_mw"] = logic_mw
        figures["power_mw"] = figures["power_transistors_mw"] + logic_mw
    return figures


def main():
    posts.report(measure(posts.folder(), record.supply(), record.load_codes(), logic_mw=logic_power_mw()))


if __name__ == "__main__":
    sys.exit(main())
