#!/usr/bin/env python3
"""Print the README's result table from the spec values of a signoff run."""
import argparse
import csv
import sys
from collections import defaultdict
from pathlib import Path

CORNERS = ["typ", "slow_cold", "fast_hot"]


def limits(config_text):
    """Row name to its limit text, from the locked limits and the project's configuration."""
    rows, current = {}, None
    for line in config_text.splitlines():
        line = line.strip()
        if line.startswith("[[spec]]"):
            current = {}
        elif current is not None and "=" in line:
            key, value = (part.strip() for part in line.split("=", 1))
            current[key] = value.strip('"')
            if key == "name":
                rows[value.strip('"')] = current
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--config", nargs="+", default=["signoff/mixer.limits.toml", "signoff/mixer.toml"])
    args = parser.parse_args()
    specs = {}
    for path in args.config:
        specs.update(limits(Path(path).read_text()))

    table = defaultdict(dict)
    with open(args.values) as handle:
        for entry in csv.DictReader(handle):
            corner = entry["where"].split()[0]
            value = float(entry["value"])
            previous = table[entry["row"]].get(corner)
            # with mismatch samples keep the worst against the limit
            spec = specs.get(entry["row"], {})
            if "max" in spec:
                value, worse = abs(value), value > (previous or 0)
            elif "min" in spec:
                worse = previous is None or value < previous
            else:
                worse = previous is None or abs(value) > abs(previous)
            if previous is None or worse:
                table[entry["row"]][corner] = value
    if not table:
        sys.exit("no values in the run")

    print("| Row | Limit | " + " | ".join(CORNERS) + " |")
    print("|---|---|" + "---|" * len(CORNERS))
    for row, spec in specs.items():
        if "min" in spec and "max" in spec:
            bound = f"{spec['min']} to {spec['max']}"
        elif "max" in spec:
            bound = f"at most {spec['max']}"
        elif "min" in spec:
            bound = f"at least {spec['min']}"
        else:
            bound = "reported"
        unit = spec.get("unit", "")
        cells = [f"{table[row][c]:.3g}" if c in table.get(row, {}) else "" for c in CORNERS]
        print(f"| {row} | {bound} {unit} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
