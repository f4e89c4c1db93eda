#!/usr/bin/env python3
"""Write the LO code table as a d_source input file, as a plain code list and as cross-line sources."""

import argparse
import shlex
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from chequer import lo, record  # noqa: E402
from chequer.posts import chip  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--t0", type=float, default=5e-9, help="first clk rise in s (default 5e-9)")
    parser.add_argument("--cycles", type=int, default=400, help="number of codes (default 400)")
    parser.add_argument("--data", type=Path, default=ROOT / "benches" / "data", help="output folder")
    parser.add_argument("--search", action="store_true",
                        help="only print the LO phase of the worst ideal spur at the chip bench's IF phase")
    arguments = parser.parse_args(argv)
    if arguments.cycles < 1:
        parser.error("--cycles must be at least 1")
    if not arguments.t0 >= 0:
        parser.error("--t0 must be at least 0")

    if arguments.search:
        # the chip bench's timing sets the IF phase of its record
        bench = chip.timing()
        phase, rejection = lo.worst_phase(record.CI, record.COUT, lo.if_phase(bench.t0, bench.tone_start))
        print(f"worst LO phase {phase!r} rad: ideal spur rejection {rejection:.2f} dB")
        return

    command = "python3 scripts/lo_table.py" + "".join(
        f" {shlex.quote(word)}" for word in (sys.argv[1:] if argv is None else argv)
    )
    code_list = lo.codes(arguments.cycles)

    arguments.data.mkdir(parents=True, exist_ok=True)
    (arguments.data / "lo_codes.txt").write_text(lo.dsource_table(code_list, arguments.t0, command=command))
    (arguments.data / "lo_codes.csv").write_text("".join(f"{code}\n" for code in code_list))
    (arguments.data / "lo_cross.spice").write_text(lo.cross_sources(code_list, command=command))
    print(f"wrote {arguments.cycles} codes to {arguments.data}")


if __name__ == "__main__":
    main()
