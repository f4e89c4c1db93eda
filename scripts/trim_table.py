#!/usr/bin/env python3
"""Write the trim code sequence of the trimdac bench as an XSPICE d_source table."""
import argparse
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def sequence():
    """(sign, magnitude) codes: +0 to +15, then -15."""
    return [(0, magnitude) for magnitude in range(16)] + [(1, 15)]


def table(cycles_per_code, t0, period, launch):
    lines = ["* Generated file, do not edit. Made by: python3 scripts/trim_table.py",
             f"* trim codes, each held {cycles_per_code} cycles, launched {launch * 1e9:g} ns after a clk rise",
             "* time sign mag3 mag2 mag1 mag0",
             "0.0 0s 0s 0s 0s 0s"]
    for index, (sign, magnitude) in enumerate(sequence()):
        instant = t0 + (1 + index * cycles_per_code) * period + launch
        bits = [sign] + [(magnitude >> bit) & 1 for bit in (3, 2, 1, 0)]
        lines.append(f"{instant:.9e} " + " ".join(f"{bit}s" for bit in bits))
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cycles-per-code", type=int, default=6)
    parser.add_argument("--output", default=str(ROOT / "benches" / "data" / "trim_codes.txt"))
    args = parser.parse_args()
    Path(args.output).write_text(table(args.cycles_per_code, 5e-9, 10e-9, 0.3e-9))


if __name__ == "__main__":
    main()
