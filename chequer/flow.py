"""Figures of mixcal's stock OpenROAD flow, collected from its reports and read by the logic_flow bench."""

import json
import math
import re
import sys
from pathlib import Path

from chequer.record import ROOT

WORK = ROOT / "build" / "flow" / "mixcal"
FIGURES = WORK / "figures.txt"
STAGES = Path("ihp-sg13g2") / "mixcal" / "base"
SOURCES = [ROOT / "rtl" / "mixcal.sv", ROOT / "scripts" / "logic_flow.sh", ROOT / "flow" / "mixcal"]

CORNERS = ("slow", "fast")
GROUPS = {
    "lo_code": ["lo_code[3]", "lo_code[2]", "lo_code[1]", "lo_code[0]"],
    "trim": ["trim_sign", "trim_mag[3]", "trim_mag[2]", "trim_mag[1]", "trim_mag[0]"],
}
NAMES = (
    ["route_violations", "setup_slack_ns", "hold_slack_ns"]
    + [f"{kind}_slack_{corner}_ns" for kind in ("setup", "hold") for corner in CORNERS]
    + ["power_after_done_mw", "power_default_activity_mw"]
    + [f"{group}_clk_to_q_{delay}_{corner}_ns" for group in GROUPS
       for delay in ("max", "min") for corner in CORNERS]
    + [f"lo_path_{delay}_{corner}_ns" for delay in ("max", "min") for corner in CORNERS]
    + ["cells", "cell_area_um2", "flow_cpu_s", "flow_wall_s"]
)

LINE = re.compile(r"^([A-Za-z_][\w.\[\]]*)\s*=\s*(\S+)$")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", re.MULTILINE)
DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
ROUTE_METRIC = "detailedroute__route__drc_errors"


class FlowError(RuntimeError):
    pass


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    return path.read_text()


def _number(path, name, text):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{path}: {name} is not a number ({text})") from None
    if not math.isfinite(value):
        raise FlowError(f"{path}: {name} is {text}")
    return value


def read_values(path, header=None):
    """'name = number' lines of a file, each name once. header names a first line 'header = word',
    whose word is returned as well."""
    lines = [line.strip() for line in _text(path).splitlines() if line.strip()]
    word = None
    if header is not None:
        if not lines or not re.fullmatch(rf"{header}\s*=\s*\w+", lines[0]):
            raise FlowError(f"{path}: no '{header} =' line first")
        word = lines.pop(0).split("=", 1)[1].strip()
    values = {}
    for line in lines:
        match = LINE.match(line)
        if not match:
            raise FlowError(f"{path}: unreadable line '{line}'")
        name, text = match.groups()
        if name in values:
            raise FlowError(f"{path}: {name} twice")
        values[name] = _number(path, name, text)
    if not values:
        raise FlowError(f"{path}: no figures")
    return (values, word) if header is not None else values


def read_corner(path, corner):
    values, word = read_values(path, header="corner")
    if word != corner:
        raise FlowError(f"{path}: corner {word}, expected {corner}")
    return values


def route_violations(log_path, metrics_path, report_path):
    """The detailed router's final count, which its metrics and its DRC report must repeat."""
    counts = ROUTER_COUNT.findall(_text(log_path))
    if not counts:
        raise FlowError(f"{log_path}: no violation count of the detailed router")
    count = int(counts[-1])

    try:
        metrics = json.loads(_text(metrics_path))
        metric = metrics[ROUTE_METRIC]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise FlowError(f"{metrics_path}: no {ROUTE_METRIC}") from None
    if not isinstance(metric, int) or isinstance(metric, bool) or metric != count:
        raise FlowError(f"{metrics_path}: {ROUTE_METRIC} {metric} against {count} in the log")

    entries = len(DRC_ENTRY.findall(_text(report_path)))
    if entries != count:
        raise FlowError(f"{report_path}: {entries} violations against {count} in the log")
    return count


def power_mw(path):
    """Total power of an OpenSTA JSON power report, in mW."""
    try:
        total = json.loads(_text(path))["Total"]["total"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise FlowError(f"{path}: no total power") from None
    if isinstance(total, bool) or not isinstance(total, (int, float)) or not math.isfinite(total) \
            or total <= 0:
        raise FlowError(f"{path}: total power {total}")
    return total * 1e3


def flow_time(path):
    """CPU seconds (user and system) and wall seconds of a /usr/bin/time -v log."""
    text = _text(path)
    parts = {}
    for key, pattern in (("user", r"User time \(seconds\): ([\d.]+)"),
                         ("system", r"System time \(seconds\): ([\d.]+)"),
                         ("wall", r"Elapsed \(wall clock\) time \(h:mm:ss or m:ss\): ([\d:.]+)")):
        match = re.search(pattern, text)
        if not match:
            raise FlowError(f"{path}: no {key} time")
        parts[key] = match.group(1)
    wall = 0.0
    for field in parts["wall"].split(":"):
        wall = wall * 60 + _number(path, "wall time", field)
    return float(parts["user"]) + float(parts["system"]), wall


def worst(per_corner, name, pick):
    """pick (min or max) of one figure over the corners; every corner must have it."""
    values = []
    for corner, values_of_corner in per_corner.items():
        if name not in values_of_corner:
            raise FlowError(f"{corner}: no {name}")
        values.append(values_of_corner[name])
    if not values:
        raise FlowError(f"no corner for {name}")
    return pick(values)


def group_delay(values, corner, figure, ports, pick):
    """pick of one delay figure over a group of ports at one corner."""
    missing = [port for port in ports if f"{figure}.{port}" not in values]
    if missing:
        raise FlowError(f"{corner}: no {figure} for {', '.join(missing)}")
    return pick(values[f"{figure}.{port}"] for port in ports)


def collect(work):
    work = Path(work)
    logs = work / "logs" / STAGES
    sta = work / "sta"
    per_corner = {corner: read_corner(sta / f"{corner}.txt", corner) for corner in CORNERS}
    typ = read_corner(sta / "typ.txt", "typ")

    figures = {"route_violations": route_violations(
        logs / "5_2_route.log", logs / "5_2_route.json", work / "reports" / STAGES / "5_route_drc.rpt")}
    for kind in ("setup", "hold"):
        figures[f"{kind}_slack_ns"] = worst(per_corner, f"{kind}_slack_ns", min)
        for corner in CORNERS:
            figures[f"{kind}_slack_{corner}_ns"] = worst({corner: per_corner[corner]},
                                                         f"{kind}_slack_ns", min)
    figures["power_after_done_mw"] = power_mw(sta / "typ.power_after_done.json")
    figures["power_default_activity_mw"] = power_mw(sta / "typ.power_default.json")

    picks = {"max": max, "min": min}
    for group, ports in GROUPS.items():
        for delay, pick in picks.items():
            for corner in CORNERS:
                figures[f"{group}_clk_to_q_{delay}_{corner}_ns"] = group_delay(
                    per_corner[corner], corner, f"clk_to_out_{delay}_ns", ports, pick)
    for delay, pick in picks.items():
        for corner in CORNERS:
            figures[f"lo_path_{delay}_{corner}_ns"] = group_delay(
                per_corner[corner], corner, f"lo_path_{delay}_ns", GROUPS["lo_code"], pick)

    for name in ("cells", "cell_area_um2"):
        if name not in typ:
            raise FlowError(f"typ: no {name}")
        figures[name] = typ[name]
    figures["flow_cpu_s"], figures["flow_wall_s"] = flow_time(work / "flow_time.log")
    return figures


def format_figures(figures):
    lines = []
    for name in NAMES:
        value = figures[name]
        text = str(int(value)) if name in ("route_violations", "cells") else f"{value:.4g}"
        lines.append(f"{name} = {text}")
    return "\n".join(lines) + "\n"


def write_figures(figures, path):
    path = Path(path)
    part = path.with_suffix(".part")
    part.write_text(format_figures(figures))
    part.replace(path)


def read_figures(path=FIGURES):
    """Every figure of the flow from its figures file; a missing, extra or unreadable one fails."""
    values = read_values(path)
    missing = [name for name in NAMES if name not in values]
    extra = [name for name in values if name not in NAMES]
    if missing or extra:
        raise FlowError(f"{path}: missing {missing}, unknown {extra}")
    return values


def stale(path=FIGURES, sources=SOURCES):
    """Sources changed after the figures were written."""
    written = Path(path).stat().st_mtime
    files = []
    for source in map(Path, sources):
        files += sorted(source.rglob("*")) if source.is_dir() else [source]
    return [str(file) for file in files if file.is_file() and file.stat().st_mtime > written]


def current_figures(path=FIGURES):
    """read_figures, failing as well when a source is newer than the figures."""
    values = read_figures(path)
    newer = stale(path)
    if newer:
        raise FlowError(f"{path}: older than {', '.join(newer)}; run make logic-flow")
    return values


def main(argv):
    try:
        if len(argv) == 2 and argv[0] == "collect":
            work = Path(argv[1])
            write_figures(collect(work), work / "figures.txt")
            print((work / "figures.txt").read_text(), end="")
        elif len(argv) in (1, 2) and argv[0] == "report":
            path = Path(argv[1]) if len(argv) == 2 else FIGURES
            values = current_figures(path)
            for name in NAMES:
                print(f"{name} = {values[name]:g}")
        else:
            print("usage: python3 -m chequer.flow collect WORK | report [FIGURES]", file=sys.stderr)
            return 2
    except FlowError as error:
        print(f"logic flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
