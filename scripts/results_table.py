#!/usr/bin/env python3
"""Print the README's result table from the spec values of a signoff run."""
import argparse
import csv
import sys
import tomllib
from collections import defaultdict

CORNERS = ["typ", "slow_cold", "fast_hot"]


def limits(paths):
    """Row name to its [[spec]] table, from the locked limits and the project's configuration."""
    rows = {}
    for path in paths:
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                rows[spec["name"]] = spec
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--config", nargs="+", default=["signoff/mixer.limits.toml", "signoff/mixer.toml"])
    args = parser.parse_args()
    specs = limits(args.config)

    table = defaultdict(dict)
    with open(args.values) as handle:
        for entry in csv.DictReader(handle):
            corner = entry["where"].split()[0]
            value = float(entry["value"])
            previous = table[entry["row"]].get(corner)
            # with mismatch samples keep the worst against the limit
            spec = specs.get(entry["row"], {})
            if "max" in spec:
                value = abs(value)
                worse = previous is None or value > previous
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
