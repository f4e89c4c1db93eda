"""Icarus reset and calibration test of the mixcal RTL."""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# apart from build/tests, which make logic-reset writes while the sign-off runs beside these tests
BUILD = ROOT / "build" / "tests" / "pytest"


def run_icarus(testbench: Path, sources: list[Path]) -> str:
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / (testbench.stem + ".vvp")
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), str(testbench)]
        + [str(source) for source in sources],
        capture_output=True, text=True, timeout=120)
    assert compile_run.returncode == 0, compile_run.stdout + compile_run.stderr
    assert "warning" not in compile_run.stderr.lower(), compile_run.stderr
    simulation = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                                timeout=300)
    log = simulation.stdout + simulation.stderr
    assert simulation.returncode == 0, log
    return log


def figure(log: str, name: str) -> float:
    values = [line.split("=", 1)[1] for line in log.splitlines()
              if line.split("=", 1)[0].strip() == name]
    assert len(values) == 1, f"{name} printed {len(values)} times"
    return float(values[0])


def test_mixcal_reset_and_calibration():
    log = run_icarus(ROOT / "tests" / "rtl" / "mixcal_reset_tb.sv", [ROOT / "rtl" / "mixcal.sv"])
    failed = [line for line in log.splitlines() if "FAIL" in line]
    assert not failed, "\n".join(failed)
    assert figure(log, "unknown_outputs") == 0
    assert figure(log, "failures") == 0
    assert "PASS: mixcal reset and calibration" in log

    # Every offset of the list must have been calibrated, nine with the reset released at points
    # across the clock period or with one flop late, and the last four with two decisions in five
    # inverted
    calibrations = [line for line in log.splitlines() if line.startswith("offset")]
    assert len(calibrations) == 28
    assert sum("late flop 0" not in line for line in calibrations) == 3
    assert [line.endswith("two of five decisions inverted") for line in calibrations] \
        == [False] * 24 + [True] * 4
