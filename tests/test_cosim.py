"""mixcal in ngspice through d_cosim, against a behavioural offset and comparator."""

import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cosim" / "mixcal_cosim.sp"
RUNS = ROOT / "build" / "cosim"
LSB_MV = 1.5
FULL_SCALE = 15

# Offsets in mV: positive, negative, and beyond the trim range
OFFSETS_MV = {"positive": 7.3, "negative": -12.1, "beyond": 30.0}

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def kit_spiceinit() -> str:
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    kit_file = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    lines = [line.replace("$PDK_ROOT", pdk_root).replace("$PDK", "ihp-sg13g2")
             for line in kit_file.read_text().splitlines() if line.startswith("osdi")]
    assert len(lines) >= 2, f"no osdi lines in {kit_file}"
    return "\n".join(lines) + "\n"


def run_deck(name: str, offset_mv: float, spiceinit: str) -> dict[str, float]:
    folder = RUNS / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit)

    # The deck is written as signoff runs it, with $ROOT standing for the project root
    text = DECK.read_text().replace("$ROOT", str(ROOT))
    text, count = re.subn(r"^\.param offset_mv=\S+$", f".param offset_mv={offset_mv}", text,
                          flags=re.MULTILINE)
    assert count == 1, "offset_mv line not found in the deck"
    (folder / "run.sp").write_text(text)

    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=600)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    assert result.returncode == 0, log[-3000:]
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    assert not errors, "\n".join(errors)

    figures: dict[str, float] = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            assert match.group(1) not in figures, f"{match.group(1)} printed twice"
            figures[match.group(1)] = float(match.group(2))
    return figures


@pytest.fixture(scope="module")
def results() -> dict[str, dict[str, float]]:
    for tool in ("ngspice", "verilator", "make"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    build = subprocess.run(["make", "-f", "rtl/mixcal.mk", "mixcal-cosim"], cwd=ROOT,
                           capture_output=True, text=True, timeout=600)
    assert build.returncode == 0, build.stdout + build.stderr
    assert (ROOT / "build" / "mixcal_cosim.so").is_file()

    spiceinit = kit_spiceinit()
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run_deck, name, offset, spiceinit)
                   for name, offset in OFFSETS_MV.items()}
        return {name: future.result() for name, future in futures.items()}


def expected_trim(offset_mv: float) -> tuple[int, int]:
    return int(offset_mv > 0), min(FULL_SCALE, math.floor(abs(offset_mv) / LSB_MV))


@pytest.mark.parametrize("name", OFFSETS_MV)
def test_sequence_timing(results, name):
    figures = results[name]
    assert figures["done_edge"] == 54
    assert figures["cal_cycles"] == 55
    assert figures["cal_cycles"] <= 64
    assert figures["reset_value_errors"] == 0


@pytest.mark.parametrize("name", OFFSETS_MV)
def test_trim(results, name):
    figures = results[name]
    offset_mv = OFFSETS_MV[name]
    sign, magnitude = expected_trim(offset_mv)
    assert (figures["trim_sign"], figures["trim_mag"]) == (sign, magnitude)
    if abs(offset_mv) < FULL_SCALE * LSB_MV:
        assert abs(figures["residual_mv"]) <= LSB_MV
    else:
        assert figures["residual_mv"] == pytest.approx(offset_mv - FULL_SCALE * LSB_MV, abs=0.05)


@pytest.mark.parametrize("name", OFFSETS_MV)
def test_lo_code(results, name):
    figures = results[name]
    assert figures["lo_code_calibrating_a"] == 7
    assert figures["lo_code_calibrating_b"] == 8
    assert figures["lo_code_done_a"] == 5
    assert figures["lo_code_done_b"] == 10
