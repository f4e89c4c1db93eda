import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from chequer import waveform
from chequer.waveform import WaveformError

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def clock():
    return waveform.read(CASES / "wrdata_clock.txt")


def write(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    return path


# reading

def test_columns_by_name(clock):
    assert clock.names == ("time", "v(clk)", "v(outp)", "v(outn)")
    assert len(clock) == 10
    assert clock.time[-1] == pytest.approx(20e-9)
    assert clock["v(outp)"][-1] == pytest.approx(0.8)
    assert clock["v(outn)"][-1] == pytest.approx(0.4)


def test_missing_column(clock):
    with pytest.raises(WaveformError, match="no column 'v\\(out\\)'"):
        clock["v(out)"]


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        waveform.read(tmp_path / "absent.txt")


def test_garbled_file():
    with pytest.raises(WaveformError, match="line 6: '6.1O000000e-09' is not a number"):
        waveform.read(CASES / "wrdata_garbled.txt")


def test_truncated_file():
    with pytest.raises(WaveformError, match="line 8 has 2 values for 4 columns"):
        waveform.read(CASES / "wrdata_truncated.txt")


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty file"),
        ("   \n\n", "empty file"),
        (" time v(a)\n", "0 data rows"),
        (" time v(a)\n 0 1\n", "1 data rows"),
        (" 0 1\n 1 2\n 2 3\n", "not vector names"),
        (" v(a) time\n 0 1\n 1 2\n", "first column is 'v\\(a\\)'"),
        (" time v(a) time v(b)\n 0 1 0 2\n 1 1 1 2\n", "repeated column time"),
        (" time v(a)\n 0 1\n 1 nan\n 2 1\n", "line 3: v\\(a\\) is not finite"),
        (" time v(a)\n 0 1\n 1 inf\n", "not finite"),
        (" time v(a)\n 0 1\n 2 1\n 1 1\n", "line 4: time does not increase"),
        (" time v(a)\n 0 1\n 1 1\n 1 2\n", "line 4: time does not increase"),
        (" time v(a) - v(b)\n 0 1\n 1 2\n", "split in the header"),
        (" time v(a)\n 0 1 2\n 1 2 3\n", "line 2 has 3 values for 2 columns"),
    ],
)
def test_bad_records(tmp_path, text, message):
    with pytest.raises(WaveformError, match=message):
        waveform.read(write(tmp_path, text))


def test_ngspice_wrdata(tmp_path):
    # the reader against what the installed ngspice writes
    assert shutil.which("ngspice"), "ngspice is needed for this check"
    (tmp_path / "deck.sp").write_text(
        "wrdata check\n"
        "V1 a 0 pwl(0 0 10n 1)\n"
        "R1 a b 1k\n"
        "R2 b 0 1k\n"
        ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
        "tran 1n 10n\nwrdata out.txt v(a) v(b) v(a)-v(b)\n.endc\n.end\n"
    )
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    record = waveform.read(tmp_path / "out.txt")
    assert record.names == ("time", "v(a)", "v(b)", "v(a)-v(b)")
    assert record.time[-1] == pytest.approx(10e-9)
    np.testing.assert_allclose(record["v(a)"], record.time / 10e-9, atol=1e-9)
    np.testing.assert_allclose(record["v(b)"], record["v(a)"] / 2, atol=1e-9)


# edges

def test_edges_interpolated(clock):
    rising = waveform.rising_edges(clock.time, clock["v(clk)"], 0.3)
    falling = waveform.falling_edges(clock.time, clock["v(clk)"], 0.3)
    np.testing.assert_allclose(rising, [1.025e-9, 11.025e-9], rtol=0, atol=1e-15)
    np.testing.assert_allclose(falling, [6.075e-9, 16.075e-9], rtol=0, atol=1e-15)


def test_edges_threshold_moves_crossing(clock):
    rising = waveform.rising_edges(clock.time, clock["v(clk)"], 0.9)
    falling = waveform.falling_edges(clock.time, clock["v(clk)"], 0.9)
    np.testing.assert_allclose(rising, [1.075e-9, 11.075e-9], rtol=0, atol=1e-15)
    np.testing.assert_allclose(falling, [6.025e-9, 16.025e-9], rtol=0, atol=1e-15)


def test_edges_none():
    time = np.array([0.0, 1.0, 2.0])
    assert len(waveform.rising_edges(time, np.array([0.0, 0.1, 0.2]), 0.5)) == 0
    assert len(waveform.falling_edges(time, np.array([1.0, 2.0, 1.0]), 0.5)) == 0


def test_edges_bad_trace():
    with pytest.raises(WaveformError):
        waveform.rising_edges([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(WaveformError):
        waveform.rising_edges([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(WaveformError):
        waveform.falling_edges([0, 1, 2], [0, np.nan, 0], 0.5)


# sampling

def test_sample_at(clock):
    values = waveform.sample_at(clock.time, clock["v(outp)"], [0.0, 3.5e-9, 20e-9])
    np.testing.assert_allclose(values, [0.6, 0.635, 0.8], rtol=0, atol=1e-12)
    assert waveform.sample_at(clock.time, clock["v(clk)"], 1.05e-9) == pytest.approx(0.6)


@pytest.mark.parametrize("instant", [-1e-12, 20.001e-9, np.nan])
def test_sample_outside(clock, instant):
    with pytest.raises(WaveformError):
        waveform.sample_at(clock.time, clock["v(outp)"], [1e-9, instant])
