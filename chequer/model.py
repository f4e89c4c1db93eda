"""The real-number model: its block simulations, its parameters, and its runs in Icarus."""

import math
import os
import re
import subprocess
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from chequer import command, equation, lo, netlist, record, tones
from chequer.posts import chip as chip_post

BENCHES = record.ROOT / "benches"
SOURCES = [record.ROOT / "model" / "model_tb.sv", record.ROOT / "model" / "mixer_model.sv",
           record.ROOT / "rtl" / "mixcal.sv"]

# block decks whose figures the model takes, and the figures that each must print
BLOCKS = {
    "model_cell": ("model_cell.sp", ["tau_sample_s", "tau_cells_s", "tau_share_s", "array_reset_f"]),
    "model_clock": ("model_clock.sp", ["t_sample_s", "t_share_s", "array_charge_c"]),
    "model_trim": ("model_trim.sp", [f"trim_charge_{run}" for run in range(10)]),
    "model_comparator": ("comparator.sp", ["cmp_offset_signed_mv"]),
    "model_hold": ("hold.sp", ["hold_resistance_ohm"]),
}
TRIM_ACROSS = 20e-3   # V across the outputs in the trim deck's last run
NEVER = 1.0           # s, a tone stop beyond every run

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class ModelError(RuntimeError):
    pass


def figures(text, names, source="log"):
    """The named `name = number` lines of a log; a missing, repeated or unparsed one fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise ModelError(f"{source}: {name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise ModelError(f"{source}: {name} = {value!r} is no number") from None
        if not math.isfinite(number):
            raise ModelError(f"{source}: {name} is not finite")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{source}: no {', '.join(missing)}")
    return found


@dataclass
class Parameters:
    ci: float
    cout: float
    plate_load: float
    array_charge: float
    tau_sample: float
    tau_cells: float
    tau_share: float
    t_sample: float
    t_share: float
    trim_zero: float
    trim_positive: tuple
    trim_negative: tuple
    trim_load: float
    cmp_offset: float
    hold_resistance: float

    def plusargs(self):
        values = asdict(self)
        args = []
        for name in ("trim_positive", "trim_negative"):
            args += [f"+{name}{bit}={charge!r}" for bit, charge in enumerate(values.pop(name))]
        return args + [f"+{name}={value!r}" for name, value in values.items()]

    def trim_reach(self):
        """Charge a cycle that the full trim cancels, the smaller of the two signs'."""
        return min(abs(self.trim_charge(sign, 15) - self.trim_zero) for sign in (0, 1))

    def trim_charge(self, sign, magnitude):
        steps = self.trim_negative if sign else self.trim_positive
        return self.trim_zero + sum(steps[bit] - self.trim_zero for bit in range(4) if magnitude >> bit & 1)


def parameters(block_figures, ratio):
    """Model parameters from the block decks' figures and the drawn ratio of the simulated netlist."""
    cell, clock, trim = block_figures["model_cell"], block_figures["model_clock"], block_figures["model_trim"]
    charges = [trim[f"trim_charge_{run}"] for run in range(10)]
    # the array's reset capacitance beyond its units is the plate parasitics, a fifteenth a cell
    plate_load = cell["array_reset_f"] / equation.CELLS - ratio.ci
    if not 0 <= plate_load < ratio.ci:
        raise ModelError(f"the array resets {cell['array_reset_f']:.4g} F a cycle, against "
                         f"{equation.CELLS} units of {ratio.ci:.4g} F")
    # all fifteen units on the outputs in the last trim run, held TRIM_ACROSS apart
    full = sum(charges[1:5]) - 3 * charges[0]
    result = Parameters(
        ci=ratio.ci, cout=ratio.cout, plate_load=plate_load, array_charge=clock["array_charge_c"],
        tau_sample=cell["tau_sample_s"], tau_cells=cell["tau_cells_s"], tau_share=cell["tau_share_s"],
        t_sample=clock["t_sample_s"], t_share=clock["t_share_s"],
        trim_zero=charges[0], trim_positive=tuple(charges[1:5]), trim_negative=tuple(charges[5:9]),
        trim_load=-(charges[9] - full) / TRIM_ACROSS,
        cmp_offset=block_figures["model_comparator"]["cmp_offset_signed_mv"] * 1e-3,
        hold_resistance=block_figures["model_hold"]["hold_resistance_ohm"],
    )
    if not 0 <= result.trim_load < ratio.cout:
        raise ModelError(f"trim load {result.trim_load:.4g} F is negative or beyond the output's")
    if not 0 < result.hold_resistance < 10e3:
        raise ModelError(f"hold resistance {result.hold_resistance:.4g} ohm is outside 0 to 10 kohm")
    for name in ("tau_sample", "tau_cells", "tau_share", "t_sample", "t_share"):
        value = getattr(result, name)
        if not 0 < value < 10e-9:
            raise ModelError(f"{name} = {value:.4g} s is outside 0 to 10 ns")
    return result


def block_records(folder, values):
    """Records of the block decks for command.run_decks, with the signoff values.

    The comparator's own bench is a plain deck, which signoff gives the kit and the netlist, so
    its copy here gets the two includes after its title line, and the kit's standard cells after
    them for the bench's clock buffers, which no block uses (the blocks' own copies come first
    and win).
    """
    kit = os.environ.get("PDK_ROOT")
    cells = Path(kit or "") / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not kit or not cells.is_file():
        raise ModelError(f"no standard-cell netlist at {cells} (PDK_ROOT)")
    decks = {}
    for name, (deck, _) in BLOCKS.items():
        template = BENCHES / deck
        text = template.read_text()
        if "$SIGNOFF_NETLIST" not in text:
            title, body = text.split("\n", 1)
            template = Path(folder) / f"{name}_template.sp"
            template.write_text(f"{title}\n.include $SIGNOFF_HEADER\n.include $SIGNOFF_NETLIST\n"
                                f".include {cells}\n{body}")
        decks[name] = (template, values)
    return decks


def read_blocks(folder):
    folder = Path(folder)
    return {name: figures((folder / f"{name}.log").read_text(errors="replace"), names, f"{name}.log")
            for name, (_, names) in BLOCKS.items()}


def drawn_ratio(folder, values):
    """Ci and Cout read from the chip deck as it would be simulated at this corner."""
    deck = Path(folder) / "model_ratio.sp"
    deck.write_text(command.render(BENCHES / "chip.sp", {**values, "AMPLITUDE": "50m", "RECORD": "model_ratio",
                                                         "METHOD": ""}))
    return netlist.drawn_ratio(deck)


def build(folder, wait=None, votes=None, name="model"):
    """Compile the model and mixcal with Icarus into the run folder, with mixcal's own WAIT and
    VOTES unless others are given."""
    target = Path(folder) / f"{name}.vvp"
    settings = [f"-Pmodel_tb.{key}={value}" for key, value in (("WAIT", wait), ("VOTES", votes)) if value is not None]
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", *settings, "-o", str(target),
                             *map(str, SOURCES)], capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise ModelError(f"iverilog failed: {result.stdout}{result.stderr}")
    return target


@dataclass
class Run:
    cycle: np.ndarray
    output: np.ndarray
    code: np.ndarray
    trim_sign: np.ndarray
    trim_magnitude: np.ndarray
    cmp: np.ndarray
    done: np.ndarray

    def done_edge(self):
        edges = np.flatnonzero(self.done == 1)
        if not len(edges):
            raise ModelError("the model never finished calibrating")
        return int(edges[0])


def read_run(path, cycles):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 7:
            raise ModelError(f"{path}: line {number}: {line!r}")
        try:
            rows.append([float(fields[1])] + [int(field) if field not in ("x", "z") else -1
                                              for field in fields[0:1] + fields[2:]])
        except ValueError:
            raise ModelError(f"{path}: line {number}: {line!r}") from None
    if len(rows) != cycles:
        raise ModelError(f"{path}: {len(rows)} of {cycles} cycles")
    data = np.array(rows)
    if not np.all(np.isfinite(data[:, 0])):
        raise ModelError(f"{path}: the output is not finite")
    run = Run(data[:, 1].astype(int), data[:, 0], *(data[:, k].astype(int) for k in range(2, 7)))
    if np.any(run.cycle != np.arange(cycles)):
        raise ModelError(f"{path}: cycles out of order")
    return run


def run(binary, parameters, folder, name, codes_path, cycles, amplitude=0.0, tone_phase=0.0,
        offset_charge=0.0, bench=None, tone_start=None, tone_stop=NEVER):
    """One model run from reset; the chip bench's timing and tone start unless others are given."""
    bench = bench or chip_post.timing()
    tone_start = bench.tone_start if tone_start is None else tone_start
    out = Path(folder) / f"{name}.txt"
    args = parameters.plusargs() + [
        f"+amplitude={amplitude!r}", f"+frequency={record.Stimulus.frequency!r}",
        f"+tone_phase={tone_phase!r}", f"+tone_start={tone_start!r}", f"+tone_stop={tone_stop!r}",
        f"+source_resistance={record.SOURCE_RESISTANCE!r}", f"+t0={bench.t0!r}",
        f"+period={bench.period!r}", f"+release={bench.release!r}", f"+launch={lo.LAUNCH!r}",
        f"+offset_charge={offset_charge!r}", f"+cycles={cycles}", f"+codes={codes_path}", f"+out={out}"]
    result = subprocess.run(["vvp", "-n", str(binary), *args], capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout or "FATAL" in result.stderr:
        raise ModelError(f"model run {name} failed: {result.stdout}{result.stderr}")
    return read_run(out, cycles)


def record_window(model_run, bench):
    """The chip bench's record: samples from cycle first, after calibration and the tone's start."""
    done = model_run.done_edge()
    if bench.first <= done or bench.t0 + bench.first * bench.period <= bench.tone_start:
        raise ModelError("the record starts before done or before the tone")
    return model_run.output[bench.first:bench.first + bench.length]


def gain_error_db(model_run, parameters, codes, amplitude, bench):
    """The model's record against the equation on the same codes and input."""
    instants = bench.t0 + np.arange(len(model_run.output)) * bench.period
    stimulus = record.Stimulus(period=bench.period, t0=bench.t0, amplitude=amplitude, tone_start=bench.tone_start)
    used = np.clip(np.arange(len(instants)) - 1, 0, None)
    reference = equation.reference_output(np.asarray(codes)[used], stimulus.vin(instants),
                                          parameters.ci, parameters.cout)
    window = slice(bench.first, bench.first + bench.length)
    return equation.gain_error_db(record_window(model_run, bench), reference[window])


def residual_mv(model_run, settle=4, samples=10):
    """Mean output over samples cycles, settle cycles after done, in mV."""
    done = model_run.done_edge()
    window = model_run.output[done + settle:done + settle + samples]
    if len(window) != samples:
        raise ModelError("the run ends before its residual samples")
    return float(np.mean(window)) * 1e3


def live_if_residuals(binary, parameters, folder, name, cycles, amplitude, phases, offset_charge=0.0):
    """Residuals in mV of calibrations under a tone present from power-up, at phases evenly spread
    over a period at time zero. The tone stops half a cycle after the edge that raises done, as
    the calibration bench silences its source when done rises, and a quiet run finds that edge."""
    bench = chip_post.timing()
    quiet = run(binary, parameters, folder, f"{name}_quiet", record.CODES_FILE, cycles, offset_charge=offset_charge)
    stop = bench.t0 + (quiet.done_edge() + 0.5) * bench.period
    residuals = []
    for index in range(phases):
        live = run(binary, parameters, folder, f"{name}_{index}", record.CODES_FILE, cycles, amplitude=amplitude,
                   tone_phase=2 * math.pi * index / phases, offset_charge=offset_charge, tone_start=0.0,
                   tone_stop=stop)
        residuals.append(residual_mv(live))
    return residuals


def tone_gain(samples, amplitude):
    return tones.tone(samples, 1) / amplitude
