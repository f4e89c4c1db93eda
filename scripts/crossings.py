#!/usr/bin/env python3
"""Run every block bench at the crossings of the corners and record its figures in runs/crossings.md."""

import argparse
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
BENCHES = ["cell", "hold", "timing", "trimdac", "comparator"]
CORNERS = ["fast_hot_low", "fast_wcs", "slow_bcs"]
FIGURE = re.compile(r"^(?P<name>\w+) = (?P<value>[-+0-9.eE]+)$")


def figures_of_logs(texts):
    """Figures printed as 'name = number' in a run's deck and post logs."""
    values = {}
    for text in texts:
        for line in text.splitlines():
            match = FIGURE.match(line.strip())
            if match:
                values[match["name"]] = match["value"]
    return values


def figures_of(bench):
    """Figures of every corner that has a run folder with a log."""
    found = {}
    for corner in CORNERS:
        folder = ROOT / "build" / "signoff" / f"crossings.sim.{bench}" / "spec" / bench / corner
        logs = [path.read_text() for path in (folder / "run.log", folder / "post.log") if path.is_file()]
        values = figures_of_logs(logs)
        if values:
            found[corner] = values
    return found


def run(bench):
    start = time.time()
    done = subprocess.run(["signoff", "sim", CONFIG, bench], cwd=ROOT, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (ROOT / "build" / f"crossings.{bench}.log").write_text(output)
    return bench, done.returncode, figures_of(bench), time.time() - start


def table(bench, returncode, found, seconds):
    lines = [f"## {bench}", ""]
    if returncode != 0:
        lines.append(f"signoff sim exited with {returncode} (build/crossings.{bench}.log).")
    names = sorted({name for values in found.values() for name in values})
    lines.append("| Figure | " + " | ".join(CORNERS) + " |")
    lines.append("|---|" + "---|" * len(CORNERS))
    for name in names:
        lines.append(f"| {name} | " + " | ".join(found.get(corner, {}).get(name, "missing") for corner in CORNERS) + " |")
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        lines.append("")
        lines.append(f"No figures at {', '.join(missing)}.")
    lines.append("")
    lines.append(f"Wall time {seconds / 60:.1f} minutes for the three corners.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="benches run at once (default 2)")
    parser.add_argument("--out", type=Path, default=ROOT / "runs" / "crossings.md")
    parser.add_argument("benches", nargs="*", default=BENCHES, help=f"default: {' '.join(BENCHES)}")
    arguments = parser.parse_args(argv)
    unknown = set(arguments.benches) - set(BENCHES)
    if unknown:
        parser.error(f"no such bench: {', '.join(sorted(unknown))}")

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(run, arguments.benches))

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    head = ["# Block benches at the crossings", "",
            f"Made by `make crossings` (scripts/crossings.py) on commit {commit}, on the schematic",
            "netlists that benches/crossings.toml lists, without mismatch. Rows are not judged here;",
            "the limits are those of signoff/mixer.toml.", ""]
    arguments.out.write_text("\n".join(head) + "\n" + "\n".join(table(*result) for result in results))
    failed = [result[0] for result in results if result[1] != 0 or len(result[2]) != len(CORNERS)]
    if failed:
        print(f"failed or incomplete: {', '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
