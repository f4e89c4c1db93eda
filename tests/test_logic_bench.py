"""Bench of mixcal around the model: its figure, a stand-in with planted errors, broken inputs."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
STAND_IN = "tests/cases/mixcal_ideal.sv"
CALIBRATIONS = 64
FIGURE = re.compile(r"^failures = (\d+)$")


def bench(build, rtl=None, args=None):
    for tool in ("iverilog", "vvp", "make"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    command = ["make", "-s", "logic-bench", f"LOGIC_BENCH_BUILD={build}"]
    if rtl:
        command.append(f"LOGIC_BENCH_RTL={rtl}")
    if args:
        command.append(f"LOGIC_BENCH_ARGS={args}")
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)


def failures(result, build):
    """The figure, checked against the FAIL lines above it and the calibrations in the log."""
    assert result.returncode == 0, result.stdout + result.stderr
    # the nearest-level count is printed beside the figure and gates nothing
    lines = [line for line in result.stdout.splitlines() if not line.startswith("nearest_level_misses = ")]
    figures = [FIGURE.match(line) for line in lines if FIGURE.match(line)]
    assert len(figures) == 1, result.stdout
    assert lines[-1] == figures[0].group(0)
    failed = lines[:-1]
    assert all(line.startswith("FAIL ") for line in failed), result.stdout
    assert int(figures[0].group(1)) == len(failed)
    log = (Path(build) / "bench.log").read_text()
    assert f"calibrations run: {CALIBRATIONS}" in log
    assert len([line for line in log.splitlines() if line.startswith("case ")]) \
        == CALIBRATIONS - sum("done not risen" in line for line in failed)
    return failed


def test_design_figure_counts_its_fail_lines(tmp_path):
    failures(bench(tmp_path), tmp_path)


def test_specified_search_passes(tmp_path):
    assert failures(bench(tmp_path, STAND_IN), tmp_path) == []


@pytest.mark.parametrize("define, message, count", [
    ("CODE_ERROR", "leaves", None),
    ("SIGN_ERROR", "beyond +full range", 3),
    ("DONE_EDGE=63", None, 0),
    ("DONE_EDGE=64", "done rose 65 edges after release, above 64", CALIBRATIONS),
    ("DONE_EDGE=120", "done not risen 100 edges after release", CALIBRATIONS),
    ("LO_LATE", "lo_code differs from lo", CALIBRATIONS),
    ("SENSE_LEFT_ON", "hold, az, pd, sense or done wrong on 40 of 40", CALIBRATIONS),
    ("TRIM_MOVES", "trim moved on 21 cycles after done, first 19", CALIBRATIONS),
])
def test_planted_error_is_counted(tmp_path, define, message, count):
    failed = failures(bench(tmp_path, f"-D{define} {STAND_IN}"), tmp_path)
    if message is None:
        assert failed == []
        return
    found = [line for line in failed if message in line]
    assert found, "\n".join(failed)
    if count is not None:
        assert len(found) == count


def test_one_code_off_fails_the_residual_too(tmp_path):
    failed = failures(bench(tmp_path, f"-DCODE_ERROR {STAND_IN}"), tmp_path)
    # a code one step beyond the search's overshoots and leaves a residual of the other sign
    assert any(re.search(r"offset \+7\.5 steps: code -8 .*the search gives code -7", line) for line in failed)
    assert any(re.search(r"offset -7\.5 steps: code 8 .*the search gives code 7", line) for line in failed)
    # code 0 taken as 1 for an offset of a third of a step
    assert any("offset -0.3 steps: code 1 " in line for line in failed)


def test_planted_fault_is_caught(tmp_path):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "mixcal.sv", copy / "rtl" / "mixcal.sv")
    patch = ROOT / "tests" / "faults" / "mixcal_inverted_sign.patch"
    applied = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(patch)],
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    failed = failures(bench(tmp_path / "build", copy / "rtl" / "mixcal.sv"), tmp_path / "build")
    assert any("offset +40.0 steps: offset beyond +full range" in line for line in failed)
    assert any("offset -40.0 steps: offset beyond -full range" in line for line in failed)


@pytest.mark.parametrize("args, message", [
    ("tests/cases/model_typ_none.args", "No such file"),
    ("tests/cases/model_typ_missing.args", "no +trim_negative2"),
    ("tests/cases/model_typ_unordered.args", "is not above level"),
])
def test_broken_parameters_stop_the_bench(tmp_path, args, message):
    result = bench(tmp_path, args=args)
    assert result.returncode != 0
    log = tmp_path / "bench.log"
    text = result.stdout + result.stderr + (log.read_text(errors="replace") if log.exists() else "")
    assert message in text, text
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines())


def test_missing_rtl_stops_the_bench(tmp_path):
    result = bench(tmp_path, "tests/cases/mixcal_none.sv")
    assert result.returncode != 0
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines())
