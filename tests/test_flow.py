"""Figures of mixcal's flow from known reports, and the failures of missing or garbled ones."""

import os
import shutil
from pathlib import Path

import pytest

from chequer import flow

CASES = Path(__file__).resolve().parent / "cases"

# where each case file sits in a flow's work folder
LAYOUT = {
    "flow_slow.txt": "sta/slow.txt",
    "flow_fast.txt": "sta/fast.txt",
    "flow_typ.txt": "sta/typ.txt",
    "flow_power_default.json": "sta/typ.power_default.json",
    "flow_power_after_done.json": "sta/typ.power_after_done.json",
    "flow_route.log": f"logs/{flow.STAGES}/5_2_route.log",
    "flow_route.json": f"logs/{flow.STAGES}/5_2_route.json",
    "flow_route_drc.rpt": f"reports/{flow.STAGES}/5_route_drc.rpt",
    "flow_time.log": "flow_time.log",
}

KNOWN = {
    "route_violations": 0,
    "setup_slack_ns": 1.5, "hold_slack_ns": 0.1,
    "setup_slack_slow_ns": 1.5, "setup_slack_fast_ns": 2.0,
    "hold_slack_slow_ns": 0.4, "hold_slack_fast_ns": 0.1,
    "power_after_done_mw": 0.185, "power_default_activity_mw": 0.244,
    "lo_code_clk_to_q_max_slow_ns": 1.43, "lo_code_clk_to_q_min_slow_ns": 0.90,
    "lo_code_clk_to_q_max_fast_ns": 0.59, "lo_code_clk_to_q_min_fast_ns": 0.38,
    "trim_clk_to_q_max_slow_ns": 0.87, "trim_clk_to_q_min_slow_ns": 0.71,
    "trim_clk_to_q_max_fast_ns": 0.36, "trim_clk_to_q_min_fast_ns": 0.29,
    "lo_path_max_slow_ns": 1.07, "lo_path_min_slow_ns": 0.89,
    "lo_path_max_fast_ns": 0.45, "lo_path_min_fast_ns": 0.385,
    "cells": 123, "cell_area_um2": 2240.784,
    "flow_cpu_s": 59.44, "flow_wall_s": 3769.75,
}


@pytest.fixture
def work(tmp_path):
    for case, place in LAYOUT.items():
        target = tmp_path / place
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, target)
    return tmp_path


def test_known_reports(work):
    figures = flow.collect(work)
    assert set(figures) == set(flow.NAMES)
    for name, value in KNOWN.items():
        assert figures[name] == pytest.approx(value, rel=1e-9), name


def test_figures_file_round_trip(work):
    flow.write_figures(flow.collect(work), work / "figures.txt")
    values = flow.read_figures(work / "figures.txt")
    for name, value in KNOWN.items():
        assert values[name] == pytest.approx(value, rel=1e-3), name


@pytest.mark.parametrize("pick, expected", [(min, 0.1), (max, 0.4)])
def test_worst_over_corners_in_both_orders(pick, expected):
    slow = {"hold_slack_ns": 0.4}
    fast = {"hold_slack_ns": 0.1}
    assert flow.worst({"slow": slow, "fast": fast}, "hold_slack_ns", pick) == expected
    assert flow.worst({"fast": fast, "slow": slow}, "hold_slack_ns", pick) == expected


@pytest.mark.parametrize("first, last", [(0.3, 0.7), (0.7, 0.3)])
def test_group_delay_in_both_orders(first, last):
    ports = ["trim_sign", "trim_mag[0]"]
    values = {"clk_to_out_max_ns.trim_sign": first, "clk_to_out_max_ns.trim_mag[0]": last}
    assert flow.group_delay(values, "slow", "clk_to_out_max_ns", ports, max) == 0.7
    assert flow.group_delay(values, "slow", "clk_to_out_max_ns", ports, min) == 0.3


def test_group_delay_missing_port():
    values = {"clk_to_out_max_ns.trim_sign": 0.5}
    with pytest.raises(flow.FlowError, match=r"trim_mag\[0\]"):
        flow.group_delay(values, "slow", "clk_to_out_max_ns", ["trim_sign", "trim_mag[0]"], max)


def test_worst_missing_corner_figure():
    with pytest.raises(flow.FlowError, match="fast: no setup_slack_ns"):
        flow.worst({"slow": {"setup_slack_ns": 1.0}, "fast": {}}, "setup_slack_ns", min)


@pytest.mark.parametrize("place", sorted(LAYOUT.values()))
def test_missing_report_fails(work, place):
    (work / place).unlink()
    with pytest.raises(flow.FlowError):
        flow.collect(work)


@pytest.mark.parametrize("line", [
    "setup_slack_ns 1.2",
    "setup_slack_ns = ",
    "setup_slack_ns = 1.2.3",
    "setup_slack_ns = nan",
    "setup_slack_ns = inf",
    "hold_slack_ns = 0.5",
])
def test_garbled_corner_line_fails(work, line):
    with open(work / "sta/slow.txt", "a") as file:
        file.write(line + "\n")
    with pytest.raises(flow.FlowError):
        flow.collect(work)


def test_wrong_corner_fails(work):
    path = work / "sta/fast.txt"
    path.write_text(path.read_text().replace("corner = fast", "corner = slow"))
    with pytest.raises(flow.FlowError, match="corner slow"):
        flow.collect(work)


def test_missing_port_delay_fails(work):
    path = work / "sta/fast.txt"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if "trim_mag[2]" not in line))
    with pytest.raises(flow.FlowError, match=r"trim_mag\[2\]"):
        flow.collect(work)


def test_route_count_is_the_last(work):
    route = work / LAYOUT["flow_route.log"]
    route.write_text(route.read_text() + "[INFO DRT-0199]   Number of violations = 2.\n")
    metrics = work / LAYOUT["flow_route.json"]
    metrics.write_text('{"detailedroute__route__drc_errors": 2}')
    (work / LAYOUT["flow_route_drc.rpt"]).write_text(
        "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"
        "violation type: Metal2.a\n\tbbox = ( 5, 6 ) - ( 7, 8 ) on Layer Metal2\n")
    assert flow.collect(work)["route_violations"] == 2


@pytest.mark.parametrize("case, text", [
    ("flow_route.log", "[INFO DRT-0198] Complete detail routing.\n"),
    ("flow_route.json", '{"detailedroute__route__drc_errors": 3}'),
    ("flow_route.json", '{"detailedroute__route__drc_errors": "0"}'),
    ("flow_route.json", '{"detailedroute__route__drc_errors": 0'),
    ("flow_route_drc.rpt", "violation type: Short\n"),
])
def test_route_reports_that_disagree_fail(work, case, text):
    (work / LAYOUT[case]).write_text(text)
    with pytest.raises(flow.FlowError):
        flow.collect(work)


@pytest.mark.parametrize("text", ["", "{}", '{"Total": {"total": 0.0}}', '{"Total": {"total": "1e-4"}}',
                                  '{"Total": {"internal": 1e-4}}', "Total 1e-4"])
def test_garbled_power_fails(work, text):
    (work / LAYOUT["flow_power_after_done.json"]).write_text(text)
    with pytest.raises(flow.FlowError):
        flow.collect(work)


def test_power_in_milliwatts(tmp_path):
    path = tmp_path / "power.json"
    path.write_text('{"Total": {"total": 2.5e-04}}')
    assert flow.power_mw(path) == pytest.approx(0.25)


def test_time_log_without_wall_fails(work):
    path = work / "flow_time.log"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if "Elapsed" not in line))
    with pytest.raises(flow.FlowError, match="wall"):
        flow.collect(work)


def test_report_prints_every_figure(work, capsys):
    flow.write_figures(flow.collect(work), work / "figures.txt")
    assert flow.main(["report", str(work / "figures.txt")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == flow.NAMES
    assert "hold_slack_ns = 0.1" in lines
    assert "lo_code_clk_to_q_min_fast_ns = 0.38" in lines


@pytest.mark.parametrize("change", ["drop", "garble", "extra"])
def test_report_of_a_bad_figures_file_fails(work, capsys, change):
    path = work / "figures.txt"
    flow.write_figures(flow.collect(work), path)
    lines = path.read_text().splitlines()
    if change == "drop":
        lines = [line for line in lines if not line.startswith("power_after_done_mw")]
    elif change == "garble":
        lines = [line.replace("=", ":") if line.startswith("hold_slack_ns") else line for line in lines]
    else:
        lines.append("hold_slack_typ_ns = 0.2")
    path.write_text("\n".join(lines) + "\n")
    assert flow.main(["report", str(path)]) == 1
    assert capsys.readouterr().out == ""


def test_report_of_a_missing_file_fails(tmp_path, capsys):
    assert flow.main(["report", str(tmp_path / "figures.txt")]) == 1
    assert capsys.readouterr().out == ""


def test_stale_figures_fail(work, tmp_path):
    source = tmp_path / "mixcal.sv"
    source.write_text("module mixcal; endmodule\n")
    path = work / "figures.txt"
    flow.write_figures(flow.collect(work), path)
    written = path.stat().st_mtime
    os.utime(source, (written - 10, written - 10))
    assert flow.stale(path, [source]) == []
    os.utime(source, (written + 10, written + 10))
    assert flow.stale(path, [source]) == [str(source)]
