"""Command benches: each writes the decks of its records, runs them in ngspice side by side, then reads them."""

import sys

from chequer import command, posts, record
from chequer.posts import calibration as calibration_post
from chequer.posts import chip as chip_post

BENCHES = record.ROOT / "benches"


def run(deck, folder, records):
    """Run the records of a deck; figures say which were rerun with gear and their CPU seconds."""
    rerun, cpu = command.run_records(BENCHES / deck, folder, command.signoff_values(), records)
    figures = {}
    for name in records:
        figures[f"{name}_rerun_gear"] = int(name in rerun)
        figures[f"{name}_cpu_s"] = cpu[name]
    return figures


def chip(folder):
    records = {f"chip_{name}": {"AMPLITUDE": f"{amplitude * 1e3:g}m"}
               for name, amplitude in chip_post.RECORDS.items()}
    runs = run("chip.sp", folder, records)
    return {**chip_post.measure(folder, record.supply(), record.load_codes()), **runs}


def calibration(folder):
    runs = run("calibration.sp", folder, {"calibration": {}})
    return {**calibration_post.measure(folder, record.supply()), **runs}


COMMANDS = {"chip": chip, "calibration": calibration}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in COMMANDS:
        raise SystemExit(f"usage: python3 -m chequer.benches {{{'|'.join(COMMANDS)}}}")
    posts.report(COMMANDS[argv[0]](posts.folder()))


if __name__ == "__main__":
    sys.exit(main())
