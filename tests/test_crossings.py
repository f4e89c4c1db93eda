import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import crossings  # noqa: E402


def test_summary_lines_by_corner():
    output = ("Not a sign-off.\n"
              "hold slow_bcs: hold_resistance_ohm=171.2\n"
              "hold fast_wcs: hold_resistance_ohm=39.8\n"
              "cell fast_wcs: tau_sample_ns=1.1\n"
              "hold typ: hold_resistance_ohm=60\n")
    found = crossings.figures_of(output, "hold")
    assert found == {"slow_bcs": {"hold_resistance_ohm": "171.2"}, "fast_wcs": {"hold_resistance_ohm": "39.8"}}


def test_missing_corner_is_written_down():
    text = crossings.table("hold", 0, {"slow_bcs": {"hold_resistance_ohm": "171.2"}}, 60)
    assert "| hold_resistance_ohm | missing | missing | 171.2 |" in text
    assert "No figures at fast_hot_low, fast_wcs." in text


def test_failed_run_is_written_down():
    text = crossings.table("cell", 1, {}, 30)
    assert "exited with 1" in text
