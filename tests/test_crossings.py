import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import crossings  # noqa: E402


def test_figures_of_deck_and_post_logs():
    run_log = ("Circuit: * run at ss\nhold_resistance_ohm = 171.2\nvp = 0.616\n"
               "Reference value :  1e-9\nmeas x = 1 at=2\n")
    post_log = "gap_min_ns = -0.25\ngap_max_ns = 5e-1\n"
    found = crossings.figures_of_logs([run_log, post_log])
    assert found == {"hold_resistance_ohm": "171.2", "vp": "0.616", "gap_min_ns": "-0.25",
                     "gap_max_ns": "5e-1"}
    assert crossings.figures_of_logs(["garbled = x\n= 3\n"]) == {}


def test_missing_corner_is_written_down():
    text = crossings.table("hold", 0, {"slow_bcs": {"hold_resistance_ohm": "171.2"}}, 60)
    assert "| hold_resistance_ohm | missing | missing | 171.2 |" in text
    assert "No figures at fast_hot_low, fast_wcs." in text


def test_failed_run_is_written_down():
    text = crossings.table("cell", 1, {}, 30)
    assert "exited with 1" in text
