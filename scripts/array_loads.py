"""Wiring loads of the extracted array: line and plate capacitance, phase coupling to the outputs, device count."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from chequer import netlist  # noqa: E402

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
PHASES = ["ph1", "ph1b", "ph2", "ph2b"]
LINES = ["inp", "inn", "outp", "outn"] + PHASES
CELLS = range(1, 16)


class LoadError(ValueError):
    pass


def farad(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnum]?)", text.strip().lower())
    if not match:
        raise LoadError(f"{text!r} is no capacitance")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read(path):
    """Wiring capacitors as {net: {other: F}} and devices counted by model, from every subcircuit."""
    try:
        _, subcircuits = netlist.read(path)
    except netlist.NetlistError as error:
        raise LoadError(str(error)) from None
    coupling = defaultdict(lambda: defaultdict(float))
    devices = defaultdict(int)
    for _, lines in subcircuits.values():
        for fields in lines:
            head = fields[0].lower()
            if head.startswith("c"):
                if len(fields) < 4:
                    raise LoadError(f"{path}: garbled capacitor {' '.join(fields)!r}")
                first, second, value = fields[1], fields[2], farad(fields[3])
                coupling[first][second] += value
                coupling[second][first] += value
            elif head.startswith("x"):
                model = [field for field in fields[1:] if "=" not in field][-1]
                devices[model] += 1
    if not coupling or not devices:
        raise LoadError(f"{path}: no wiring capacitors or no devices")
    return coupling, devices


def total(coupling, net):
    if net not in coupling:
        raise LoadError(f"no net {net} in the extraction")
    return sum(coupling[net].values())


def plates(coupling):
    """Top and bottom plate wiring of every cell, dummy included, keyed by cell number."""
    found = {}
    for cell in [0, *CELLS]:
        names = [net for net in coupling if re.fullmatch(rf"x{cell}_(top|bot)", net)]
        if len(names) != 2:
            raise LoadError(f"cell {cell}: plates {names} in the extraction")
        found[cell] = (total(coupling, f"x{cell}_top"), total(coupling, f"x{cell}_bot"))
    return found


def neighbours(coupling, net):
    """A net's wiring capacitance by neighbour, largest first; a cell's own nets (x3_rep_b) are
    summed over the cells under one name (cell rep_b)."""
    if net not in coupling:
        raise LoadError(f"no net {net} in the extraction")
    summed = defaultdict(float)
    for other, value in coupling[net].items():
        summed[re.sub(r"^x\d+_", "cell ", other)] += value
    return sorted(summed.items(), key=lambda item: (-item[1], item[0]))


def worst_asymmetry(coupling):
    """The phase whose coupling to outp differs most from its coupling to outn, with the difference."""
    missing = [phase for phase in PHASES if phase not in coupling]
    if missing:
        raise LoadError(f"no net {', '.join(missing)} in the extraction")
    return max(((phase, coupling[phase].get("outp", 0.0) - coupling[phase].get("outn", 0.0)) for phase in PHASES),
               key=lambda item: abs(item[1]))


def report(coupling, devices):
    femto = 1e15
    lines = []
    lines.append("net  total_fF  to_outp_fF  to_outn_fF")
    for net in LINES + [f"cross{cell}" for cell in CELLS] + ["rep"]:
        lines.append(f"{net:8s} {total(coupling, net) * femto:8.1f} {coupling[net].get('outp', 0.0) * femto:10.2f} "
                     f"{coupling[net].get('outn', 0.0) * femto:10.2f}")
    lines.append("cell  top_fF  bot_fF")
    found = plates(coupling)
    for cell, (top, bottom) in found.items():
        lines.append(f"{cell:4d} {top * femto:7.2f} {bottom * femto:7.2f}")
    tops = [top for top, _ in found.values()]
    bottoms = [bottom for _, bottom in found.values()]
    phase, difference = worst_asymmetry(coupling)
    lines += [
        f"plate_max_fF = {max(tops + bottoms) * femto:.2f}",
        f"plate_top_spread_fF = {(max(tops) - min(tops)) * femto:.2f}",
        f"plate_bot_spread_fF = {(max(bottoms) - min(bottoms)) * femto:.2f}",
        f"plate_top_minus_bot_worst_fF = {max((abs(t - b) for t, b in found.values())) * femto:.2f}",
        f"phase_max_fF = {max(total(coupling, net) for net in PHASES) * femto:.1f}",
        f"io_max_fF = {max(total(coupling, net) for net in LINES[:4]) * femto:.1f}",
        f"cross_max_fF = {max(total(coupling, f'cross{cell}') for cell in CELLS) * femto:.1f}",
        f"outp_outn_fF = {coupling['outp'].get('outn', 0.0) * femto:.2f}",
        f"phase_output_asymmetry_fF = {difference * femto:.3f} ({phase})",
    ]
    lines += [f"devices_{model} = {count}" for model, count in sorted(devices.items())]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", nargs="?", default=str(ROOT / "build" / "extracted" / "array.spice"))
    parser.add_argument("--neighbours", action="append", default=[], metavar="NET",
                        help="also list the neighbours of NET, largest first")
    arguments = parser.parse_args(argv)
    try:
        coupling, devices = read(arguments.netlist)
        print(report(coupling, devices))
        for net in arguments.neighbours:
            print(f"neighbours of {net}, fF")
            for other, value in neighbours(coupling, net):
                print(f"  {other:14s} {value * 1e15:8.2f}")
    except LoadError as error:
        sys.exit(f"array_loads: {error}")


if __name__ == "__main__":
    main()
