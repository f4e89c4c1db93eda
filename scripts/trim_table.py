#!/usr/bin/env python3
"""Write the trim code sequences of the trimdac bench's two records as XSPICE d_source tables."""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from chequer.posts import trimdac  # noqa: E402


def table(codes, t0, period, launch):
    first, last = trimdac.label(codes[0]), trimdac.label(codes[-1])
    lines = ["* Generated file, do not edit. Made by: python3 scripts/trim_table.py",
             f"* trim codes from {first} to {last}, the first held {trimdac.FIRST_CYCLES} cycles and the others"
             f" {trimdac.CYCLES_PER_CODE}, launched {launch * 1e9:g} ns after a clk rise",
             f"* the deck simulates {trimdac.record_cycles()} cycles",
             "* time sign mag3 mag2 mag1 mag0"]
    first_sign, first_magnitude = codes[0]
    lines.append("0.0 " + " ".join(f"{bit}s" for bit in bits(first_sign, first_magnitude)))
    for cycle, (sign, magnitude) in zip(trimdac.launch_cycles(codes), codes):
        instant = t0 + cycle * period + launch
        lines.append(f"{instant:.9e} " + " ".join(f"{bit}s" for bit in bits(sign, magnitude)))
    return "\n".join(lines) + "\n"


def bits(sign, magnitude):
    return [sign] + [(magnitude >> bit) & 1 for bit in (3, 2, 1, 0)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(ROOT / "benches" / "data"))
    args = parser.parse_args()
    # Codes change 2.5 ns after the clk rise, inside phase 1 at every corner. At slow_cold phase 2
    # ends up to 0.9 ns after the rise, and a code edge there moved the last share by 0.08 mV.
    for half, codes in trimdac.HALVES.items():
        (Path(args.folder) / trimdac.table_name(half)).write_text(table(codes, 5e-9, 10e-9, 2.5e-9))


if __name__ == "__main__":
    main()
