"""The command runner: decks from a template, ngspice side by side, a stalled run rerun with gear."""

from pathlib import Path

import numpy as np
import pytest

from chequer import benches, command

CASES = Path(__file__).parent / "cases"
TEMPLATE = CASES / "command_deck.sp"


def test_render_fills_every_name(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("title\n.include $ROOT/a.sp\nwrdata $RECORD.txt\ntran 1n $&tstop\n")
    text = command.render(template, {"ROOT": "/top", "RECORD": "chip_small"})
    assert ".include /top/a.sp" in text
    assert "wrdata chip_small.txt" in text
    # ngspice's own variables are left alone
    assert "$&tstop" in text


def test_render_fails_on_a_name_without_value(tmp_path):
    with pytest.raises(command.RunError, match=r"\$METHOD"):
        command.render(TEMPLATE, {"SCALE": "1", "RECORD": "a", "EXIT": "0"})


@pytest.mark.parametrize("log, returncode, expected", [
    ("ngspice_stalled.log", 0, "stalled"),
    ("ngspice_stalled.log", 1, "stalled"),
    ("ngspice_error.log", 1, "failed"),
    ("ngspice_error.log", 0, "failed"),
    ("ngspice_ok.log", 0, "ok"),
    ("ngspice_ok.log", 1, "failed"),
])
def test_verdict_of_logs(log, returncode, expected):
    assert command.verdict(returncode, (CASES / log).read_text()) == expected


def test_records_run_side_by_side(tmp_path):
    records = {"low": {"SCALE": "0.5"}, "high": {"SCALE": "1.5"}}
    rerun, cpu = command.run_records(TEMPLATE, tmp_path, {"EXIT": "0"}, records)
    assert rerun == []
    assert set(cpu) == {"low", "high"}
    assert all(0 < seconds < 60 for seconds in cpu.values())
    for name, scale in (("low", 0.5), ("high", 1.5)):
        data = np.loadtxt(tmp_path / f"{name}.txt")
        # 20 time constants after the step the output sits at the source
        assert data[-1, 1] == pytest.approx(scale, rel=1e-3)


def test_a_failing_run_fails(tmp_path):
    with pytest.raises(command.RunError, match="bad"):
        command.run_records(TEMPLATE, tmp_path, {"SCALE": "1"}, {"good": {"EXIT": "0"}, "bad": {"EXIT": "3"}})


class FakeRun:
    """Stands in for ngspice: writes a log as a stalled or a clean run would, and ends after some looks."""

    def __init__(self, folder, name, text, stall, looks=1):
        self.name = name
        self.returncode = 0
        self.looks = looks
        log = (CASES / ("ngspice_stalled.log" if stall else "ngspice_ok.log")).read_text()
        (Path(folder) / f"{name}.log").write_text(log)


def fake_poll(process):
    """10 CPU seconds once the run has been looked at as often as it lasts."""
    process.looks -= 1
    return 10.0 if process.looks <= 0 else None


def test_a_stalled_run_is_rerun_once_with_gear(tmp_path, monkeypatch):
    started = []

    def start(folder, name, text):
        started.append((name, "method=gear" in text))
        # the first record stalls without gear; with gear it runs through
        return FakeRun(folder, name, text, stall=(name == "first" and "method=gear" not in text))

    monkeypatch.setattr(command, "_start", start)
    monkeypatch.setattr(command, "_poll", fake_poll)
    values = {"SCALE": "1", "EXIT": "0"}
    rerun, cpu = command.run_records(TEMPLATE, tmp_path, values, {"first": {}, "second": {}})
    assert rerun == ["first"]
    # the rerun's time is added to its record's
    assert cpu == {"first": 20.0, "second": 10.0}
    assert started == [("first", False), ("second", False), ("first", True)]
    assert (tmp_path / "first.stalled.log").exists()


def test_a_run_that_stalls_with_gear_too_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(command, "_start", lambda folder, name, text: FakeRun(folder, name, text, stall=True))
    monkeypatch.setattr(command, "_poll", fake_poll)
    with pytest.raises(command.RunError, match="method=gear"):
        command.run_records(TEMPLATE, tmp_path, {"SCALE": "1", "EXIT": "0"}, {"only": {}})


def test_a_stalled_run_is_rerun_while_the_others_still_run(tmp_path, monkeypatch):
    events = []

    def start(folder, name, text):
        gear = "method=gear" in text
        events.append(("start", name, gear))
        # early stops at once without gear; late runs for five looks
        return FakeRun(folder, name, text, stall=(name == "early" and not gear), looks=5 if name == "late" else 1)

    def poll(process):
        seconds = fake_poll(process)
        if seconds is not None:
            events.append(("end", process.name))
        return seconds

    monkeypatch.setattr(command, "_start", start)
    monkeypatch.setattr(command, "_poll", poll)
    monkeypatch.setattr(command, "POLL_S", 0)
    # late is started and looked at first, so a runner that waits in order would rerun early after it
    rerun, cpu = command.run_records(TEMPLATE, tmp_path, {"SCALE": "1", "EXIT": "0"}, {"late": {}, "early": {}})
    assert rerun == ["early"]
    assert cpu == {"late": 10.0, "early": 20.0}
    assert events.index(("start", "early", True)) < events.index(("end", "late"))
    assert events[-1] == ("end", "late")


def test_bench_figures_name_each_record(tmp_path, monkeypatch):
    monkeypatch.setattr(command, "signoff_values", lambda: {})
    monkeypatch.setattr(command, "run_records",
                        lambda template, folder, values, records: (["chip_large"], {"chip_small": 5.0, "chip_large": 9.0}))
    figures = benches.run("chip.sp", tmp_path, {"chip_small": {}, "chip_large": {}})
    assert figures == {"chip_small_rerun_gear": 0, "chip_small_cpu_s": 5.0,
                       "chip_large_rerun_gear": 1, "chip_large_cpu_s": 9.0}


def test_unknown_bench_fails():
    with pytest.raises(SystemExit, match="usage"):
        benches.main(["core"])
