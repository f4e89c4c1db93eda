"""The 4-bit sampled-sine LO code table and its XSPICE d_source file."""

import math

import numpy as np

from chequer import equation, tones

PERIOD = 10e-9
LO_FREQUENCY = 9.5e6
IF_FREQUENCY = 10e6
LAUNCH = 0.2e-9
CROSS_RAMP = 50e-12
RECORD = 200

# The spur of the ideal codes moves from 33.3 to 39.2 dB with the LO phase against the clock.
# We use the worst table of a 40000-point sweep at the chip bench's IF phase (scripts/lo_table.py
# --search), so the spur row is judged at its hardest case.
PHASE = 0.0003141592653589793  # rad

LEVELS = 16


def codes(cycles, phase=PHASE, frequency=LO_FREQUENCY, period=PERIOD):
    """Code n[k] of cycle k; the weight (15 - 2n)/15 follows cos(2 pi f k T + phase).

    The cosine is cut into 16 equal intervals, n = floor(8 - 8 cos), so the weights
    are the odd levels +-1/15 to +-15/15 and code n is symmetric with 15 - n.
    """
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a positive integer, got {cycles}")
    cosine = np.cos(2 * np.pi * frequency * period * np.arange(int(cycles)) + phase)
    return np.clip(np.floor(LEVELS / 2 * (1 - cosine)), 0, LEVELS - 1).astype(int)


def weights(code_list):
    return (equation.CELLS - 2 * np.asarray(code_list, dtype=float)) / equation.CELLS


def ideal_spur_rejection_db(ci, cout, if_phase=0.0, phase=PHASE):
    """Spur rejection of the code table alone, mixing a 10 MHz tone through the equation."""
    index = np.arange(2 * RECORD)
    vin = np.cos(2 * np.pi * IF_FREQUENCY * PERIOD * index + if_phase)
    output = equation.reference_output(codes(2 * RECORD, phase), vin, ci, cout)
    # the first record lets the start-up transient die out
    return tones.spur_rejection_db(output[RECORD:])


def if_phase(t0, tone_start, period=PERIOD, frequency=IF_FREQUENCY):
    """Cosine phase of the IF, sin(2 pi f (t - tone_start)), sampled as phase 1 of cycle k + 1 ends.

    Code k shares in cycle k + 1, whose input is sampled about half a period after edge k + 1.
    """
    instant = t0 + period + period / 2
    return 2 * math.pi * frequency * (instant - tone_start) - math.pi / 2


def worst_phase(ci, cout, phase_of_if, points=40000):
    """LO phase in [0, 2 pi) of the table whose ideal spur rejection is least, and that rejection."""
    if int(points) != points or points < 1:
        raise ValueError(f"points must be a positive integer, got {points}")
    phases = 2 * math.pi * np.arange(int(points)) / points
    rejection = [ideal_spur_rejection_db(ci, cout, phase_of_if, phase)[0] for phase in phases]
    worst = int(np.argmin(rejection))
    return float(phases[worst]), float(rejection[worst])


def bits(code):
    return [(int(code) >> bit) & 1 for bit in (3, 2, 1, 0)]


def _checked(code_list):
    code_list = np.asarray(code_list)
    if code_list.ndim != 1 or len(code_list) == 0:
        raise ValueError("no codes")
    if np.any((code_list < 0) | (code_list > LEVELS - 1)):
        raise ValueError("codes must lie in 0..15")
    return code_list


def dsource_table(code_list, t0=5e-9, period=PERIOD, launch=LAUNCH, command=None):
    """Lines of a d_source input file driving [lo3 lo2 lo1 lo0], code k launched at t0 + k T + launch."""
    code_list = _checked(code_list)
    if not (math.isfinite(t0) and t0 >= 0):
        raise ValueError(f"t0 must be at least 0, got {t0}")

    lines = ["* Generated file, do not edit." + (f" Made by: {command}" if command else "")]
    lines.append(
        f"* LO codes for [lo3 lo2 lo1 lo0], code k launched at {t0 * 1e9:g} ns + k {period * 1e9:g} ns"
        f" + {launch * 1e9:g} ns, {len(code_list)} cycles"
    )
    lines.append("* time lo3 lo2 lo1 lo0")

    def row(time, code):
        return f"{time:.9e} " + " ".join(f"{bit}s" for bit in bits(code))

    # the first code is also held from time 0, so the register never captures an unknown
    lines.append(row(0.0, code_list[0]))
    for k, code in enumerate(code_list):
        lines.append(row(t0 + k * period + launch, code))
    return "\n".join(lines) + "\n"


def thermometer(code):
    """Levels of cross1 to cross15 for one code: code n crosses cells 1 to n."""
    return [int(code >= cell) for cell in range(1, equation.CELLS + 1)]


def cross_sources(code_list, period=PERIOD, ramp=CROSS_RAMP, delay="cross_at", command=None):
    """PWL sources of the cross lines, nodes cross1_src to cross15_src, high at {vdd}.

    Code k holds from (k + 1) periods after the deck's parameter named by delay, as the decoder
    passes it in the phase 1 after the capturing clk edge. The first code also holds from time 0.
    """
    code_list = _checked(code_list)
    if not (math.isfinite(ramp) and 0 < ramp < period / 2):
        raise ValueError(f"ramp must lie between 0 and half a period, got {ramp}")

    level = lambda bit: "{vdd}" if bit else "0"
    lines = ["* Generated file, do not edit." + (f" Made by: {command}" if command else "")]
    lines.append(f"* cross lines for {len(code_list)} LO codes, code k from (k + 1) {period * 1e9:g} ns after {delay}")
    states = np.array([thermometer(code) for code in code_list])
    for cell in range(equation.CELLS):
        column = states[:, cell]
        points = [f"0 {level(column[0])}"]
        for k in range(1, len(column)):
            if column[k] != column[k - 1]:
                start = (k + 1) * period
                points.append(f"{start:.6e} {level(column[k - 1])} {start + ramp:.6e} {level(column[k])}")
        lines.append(f"Vcross{cell + 1} cross{cell + 1}_src 0 pwl({points[0]}")
        lines += [f"+ {pair}" for pair in points[1:]]
        lines.append(f"+ ) td={{{delay}}}")
    return "\n".join(lines) + "\n"
