"""Command benches: each writes the decks of its records, runs them in ngspice side by side, then reads them."""

import math
import sys
from pathlib import Path

import numpy as np

from chequer import command, lo, model, posts, record, tones
from chequer.posts import calibration as calibration_post
from chequer.posts import chip as chip_post
from chequer.posts import trimdac as trimdac_post

BENCHES = record.ROOT / "benches"


def _run_figures(names, rerun, cpu):
    """Which runs were rerun with gear, and their CPU seconds."""
    figures = {}
    for name in names:
        figures[f"{name}_rerun_gear"] = int(name in rerun)
        figures[f"{name}_cpu_s"] = cpu[name]
    return figures


def run(deck, folder, records):
    """Run the records of a deck; figures say which were rerun with gear and their CPU seconds."""
    rerun, cpu = command.run_records(BENCHES / deck, folder, command.signoff_values(), records)
    return _run_figures(records, rerun, cpu)


def run_all(folder, decks):
    """As run, for the records of several decks."""
    rerun, cpu = command.run_decks(folder, decks)
    return _run_figures(decks, rerun, cpu)


def model_parameters(folder, values):
    """The model's parameters from its block decks at this corner, with the decks' figures."""
    blocks = model.read_blocks(folder)
    parameters = model.parameters(blocks, model.drawn_ratio(folder, values))
    figures = {
        "model_plate_load_ff": parameters.plate_load * 1e15,
        "model_array_charge_fc": parameters.array_charge * 1e15,
        "model_trim_load_ff": parameters.trim_load * 1e15,
        "model_tau_sample_ns": parameters.tau_sample * 1e9,
        "model_tau_cells_ns": parameters.tau_cells * 1e9,
        "model_tau_share_ns": parameters.tau_share * 1e9,
        "model_t_sample_ns": parameters.t_sample * 1e9,
        "model_t_share_ns": parameters.t_share * 1e9,
        "model_trim_lsb_fc": (parameters.trim_positive[0] - parameters.trim_zero) * 1e15,
        "model_trim_full_fc": (parameters.trim_charge(0, 15) - parameters.trim_zero) * 1e15,
        "model_cmp_offset_mv": parameters.cmp_offset * 1e3,
    }
    return parameters, figures


def chip(folder):
    values = command.signoff_values()
    decks = {f"chip_{name}": (BENCHES / "chip.sp", {**values, "AMPLITUDE": f"{amplitude * 1e3:g}m"})
             for name, amplitude in chip_post.RECORDS.items()}
    decks.update(model.block_records(folder, values))
    logic_mw = chip_post.logic_power_mw()
    runs = run_all(folder, decks)
    figures = chip_post.measure(folder, record.supply(), record.load_codes(), logic_mw=logic_mw)

    # the model on the 50 mV record's own stimulus
    parameters, model_figures = model_parameters(folder, values)
    bench = chip_post.timing()
    amplitude = chip_post.RECORDS["small"]
    small = model.run(model.build(folder), parameters, folder, "model_small", record.CODES_FILE, bench.cycles,
                      amplitude=amplitude)
    model_gain = model.tone_gain(model.record_window(small, bench), amplitude)
    transistor_gain = 10 ** (figures["conversion_gain_db"] / 20)
    figures["model_conversion_gain_db"] = 20 * math.log10(model_gain)
    figures["model_agreement_signed_db"] = figures["model_conversion_gain_db"] - figures["conversion_gain_db"]
    figures["model_agreement_db"] = abs(20 * math.log10(model_gain / transistor_gain))
    return {**figures, **model_figures, **runs}


# one sample's step of the LO phase, cut into this many tables for the model's spur
SPUR_PHASES = 16
# offsets across the trim range for the model's calibration, and the cycles of each run
OFFSET_CASES = 41
OFFSET_CYCLES = 80
# phases of a live full-scale IF during calibration, about a tenth of a radian apart
LIVE_IF_PHASES = 63


def model_bench(folder):
    values = command.signoff_values()
    runs = run_all(folder, model.block_records(folder, values))
    parameters, figures = model_parameters(folder, values)
    binary = model.build(folder)
    bench = chip_post.timing()
    folder = Path(folder)

    # gain on the chip bench's 50 mV stimulus against the equation
    small = model.run(binary, parameters, folder, "model_small", record.CODES_FILE, bench.cycles,
                      amplitude=chip_post.RECORDS["small"])
    error = model.gain_error_db(small, parameters, record.load_codes(), chip_post.RECORDS["small"], bench)
    figures["gain_error_db"] = error.magnitude
    figures["gain_error_signed_db"] = error.signed

    # spur at full scale over one sample's step of the LO's starting phase
    step = 2 * math.pi * lo.LO_FREQUENCY * lo.PERIOD
    spurs = []
    for index in range(SPUR_PHASES):
        phase = lo.PHASE + step * index / SPUR_PHASES
        table = folder / f"lo_codes_{index}.csv"
        table.write_text("".join(f"{code}\n" for code in lo.codes(bench.cycles, phase)))
        large = model.run(binary, parameters, folder, f"model_spur_{index}", table, bench.cycles,
                          amplitude=chip_post.RECORDS["large"])
        spurs.append(tones.spur_rejection_db(model.record_window(large, bench))[0])
    figures["spur_rejection_db"] = min(spurs)
    figures["spur_best_db"] = max(spurs)
    figures["spur_worst_phase_index"] = int(np.argmin(spurs))

    # offsets across the whole trim range, each cancelled by the search
    reach = parameters.trim_reach()
    charges = np.linspace(-reach, reach, OFFSET_CASES)
    residuals = []
    for index, charge in enumerate(charges):
        quiet = model.run(binary, parameters, folder, f"model_offset_{index}", record.CODES_FILE, OFFSET_CYCLES,
                          offset_charge=float(charge))
        residuals.append(model.residual_mv(quiet))
    worst = int(np.argmax(np.abs(residuals)))
    figures["offset_residual_mv"] = abs(residuals[worst])
    figures["offset_residual_worst_charge_fc"] = float(charges[worst]) * 1e15
    figures["offset_range_fc"] = reach * 1e15

    # the IP's own offset calibrated under a live full-scale IF, silenced after done
    amplitude = chip_post.RECORDS["large"]
    residuals = model.live_if_residuals(binary, parameters, folder, "model_live_if", OFFSET_CYCLES,
                                        amplitude, LIVE_IF_PHASES)
    worst = int(np.argmax(np.abs(residuals)))
    figures["live_if_residual_mv"] = abs(residuals[worst])
    figures["live_if_residual_signed_mv"] = residuals[worst]
    figures["live_if_worst_phase_rad"] = 2 * math.pi * worst / LIVE_IF_PHASES
    return {**figures, **runs}


def calibration(folder):
    runs = run("calibration.sp", folder, {"calibration": {}})
    return {**calibration_post.measure(folder, record.supply()), **runs}


def trimdac(folder):
    """The trim walk in its two records side by side, each from power-up, then the post on both."""
    records = {trimdac_post.record_name(half): {"TABLE": trimdac_post.table_name(half)} for half in trimdac_post.HALVES}
    runs = run("trimdac.sp", folder, records)
    return {**trimdac_post.measure(folder, record.supply()), **runs}


COMMANDS = {"chip": chip, "calibration": calibration, "model": model_bench, "trimdac": trimdac}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in COMMANDS:
        raise SystemExit(f"usage: python3 -m chequer.benches {{{'|'.join(COMMANDS)}}}")
    posts.report(COMMANDS[argv[0]](posts.folder()))


if __name__ == "__main__":
    sys.exit(main())
