import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from chequer import lo, tones
from chequer.posts import chip

ROOT = Path(__file__).resolve().parent.parent
CI = 152e-15
COUT = 2e-12
CI_DRAWN = 151.6e-15
COUT_DRAWN = 2.0217e-12

sys.path.insert(0, str(ROOT / "scripts"))
import lo_table  # noqa: E402


# code table

def test_sixteen_odd_levels_symmetric():
    codes = lo.codes(200)
    assert codes.dtype.kind == "i"
    assert sorted(set(codes)) == list(range(16))
    levels = set(np.round(lo.weights(codes) * 15).astype(int))
    assert levels == set(range(-15, 16, 2))
    assert np.bincount(codes).tolist() == np.bincount(15 - codes).tolist()


def test_weight_follows_cosine():
    # equal intervals of the cosine, each weight at 15/16 of its interval centre
    codes = lo.codes(400)
    cosine = np.cos(2 * np.pi * 0.095 * np.arange(400) + lo.PHASE)
    assert np.max(np.abs(lo.weights(codes) * 15 / 16 - cosine)) <= 1 / 16
    assert codes[0] == 0
    assert codes[5] == 15


def test_mean_weight_zero_and_period():
    codes = lo.codes(400)
    assert abs(np.mean(lo.weights(codes[:200]))) < 1e-12
    assert np.array_equal(codes[:200], codes[200:])


def test_lo_tone_in_bin_19():
    amplitudes = tones.bins(lo.weights(lo.codes(200)))
    assert int(np.argmax(amplitudes)) == 19
    assert amplitudes[19] == pytest.approx(1.0506, abs=1e-3)


def test_table_is_the_worst_phase():
    # the chip bench's record: the table in use is no better than any of 2000 other LO phases
    bench = chip.timing()
    chip_if = lo.if_phase(bench.t0, bench.tone_start)
    in_use, spur_bin = lo.ideal_spur_rejection_db(CI_DRAWN, COUT_DRAWN, chip_if)
    assert in_use == pytest.approx(33.28, abs=0.05)
    assert spur_bin == 7
    sweep = [lo.ideal_spur_rejection_db(CI_DRAWN, COUT_DRAWN, chip_if, phase)[0]
             for phase in np.linspace(0, 2 * np.pi, 2000, endpoint=False)]
    assert in_use <= min(sweep)
    assert max(sweep) - in_use > 5.0


def test_table_is_worst_only_at_the_chip_tone_start():
    # a tone start 10 ns off the chip bench's would leave the table about 1 dB off its worst phase
    bench = chip.timing()
    at = lambda start: lo.ideal_spur_rejection_db(CI_DRAWN, COUT_DRAWN, lo.if_phase(bench.t0, start))[0]
    for shift in (10e-9, -10e-9):
        assert at(bench.tone_start + shift) > at(bench.tone_start) + 0.5


def test_worst_phase_search():
    bench = chip.timing()
    chip_if = lo.if_phase(bench.t0, bench.tone_start)
    phase, rejection = lo.worst_phase(CI_DRAWN, COUT_DRAWN, chip_if, points=50)
    assert 0 <= phase < 2 * np.pi
    assert rejection == pytest.approx(lo.ideal_spur_rejection_db(CI_DRAWN, COUT_DRAWN, chip_if, phase)[0])
    others = [lo.ideal_spur_rejection_db(CI_DRAWN, COUT_DRAWN, chip_if, 2 * np.pi * k / 50)[0] for k in range(50)]
    assert rejection == min(others)
    with pytest.raises(ValueError):
        lo.worst_phase(CI_DRAWN, COUT_DRAWN, chip_if, points=0)


def test_if_phase_of_record():
    # a tone starting half a period before the sample of code 0 is at its peak there: cos phase 0
    assert lo.if_phase(5e-9, 5e-9 + 15e-9 - 25e-9) % (2 * np.pi) == pytest.approx(0, abs=1e-9)
    # a later start moves the phase back by 2 pi f of the delay
    assert lo.if_phase(5e-9, 1e-9) - lo.if_phase(5e-9, 0) == pytest.approx(-2 * np.pi * 10e6 * 1e-9)


@pytest.mark.parametrize("cycles", [0, -3, 2.5])
def test_bad_cycles(cycles):
    with pytest.raises(ValueError):
        lo.codes(cycles)


# d_source file

def data_rows(text):
    return [line.split() for line in text.splitlines() if not line.startswith("*")]


def test_bit_order_both_ways():
    rows = data_rows(lo.dsource_table([1, 8, 11], t0=5e-9))
    assert rows[1][1:] == ["0s", "0s", "0s", "1s"]
    assert rows[2][1:] == ["1s", "0s", "0s", "0s"]
    assert rows[3][1:] == ["1s", "0s", "1s", "1s"]


def test_launch_times():
    rows = data_rows(lo.dsource_table([3, 4, 5], t0=7e-9))
    times = [float(row[0]) for row in rows]
    np.testing.assert_allclose(times, [0.0, 7.2e-9, 17.2e-9, 27.2e-9], rtol=0, atol=1e-18)
    assert rows[0][1:] == rows[1][1:]


def test_bad_table():
    with pytest.raises(ValueError):
        lo.dsource_table([16])
    with pytest.raises(ValueError):
        lo.dsource_table([])
    with pytest.raises(ValueError):
        lo.dsource_table([1], t0=-1e-9)


def test_script_writes_both_files(tmp_path):
    lo_table.main(["--t0", "6e-9", "--cycles", "30", "--data", str(tmp_path)])
    text = (tmp_path / "lo_codes.txt").read_text()
    assert text.startswith("* Generated file")
    assert "python3 scripts/lo_table.py --t0 6e-9 --cycles 30" in text.splitlines()[0]
    rows = data_rows(text)
    assert len(rows) == 31
    assert float(rows[-1][0]) == pytest.approx(6e-9 + 29 * 10e-9 + 0.2e-9, abs=1e-18)
    codes = [int(line) for line in (tmp_path / "lo_codes.csv").read_text().split()]
    assert codes == lo.codes(30).tolist()
    assert [int("".join(state[0] for state in row[1:]), 2) for row in rows[1:]] == codes


@pytest.mark.parametrize("arguments", [["--cycles", "0"], ["--t0", "-1e-9"], ["--cycles", "x"]])
def test_script_bad_arguments(tmp_path, arguments):
    with pytest.raises(SystemExit):
        lo_table.main(arguments + ["--data", str(tmp_path)])


def played_back_codes(folder, deck):
    """Codes at 16, 26 and 36 ns and the first rise of bit 0, as the installed ngspice plays them."""
    assert shutil.which("ngspice"), "ngspice is needed for this check"
    (folder / "deck.sp").write_text(deck + (
        ".control\nset num_threads=1\ntran 0.1n 40n\n"
        "let code = 8*v(b3) + 4*v(b2) + 2*v(b1) + v(b0)\n"
        "meas tran code1 find code at=16n\nmeas tran code2 find code at=26n\nmeas tran code3 find code at=36n\n"
        "meas tran launch when v(b0)=0.5 rise=1\n.endc\n.end\n"))
    return ngspice_figures(folder)


def ngspice_figures(folder):
    """Run deck.sp in folder and read its measures."""
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    figures = {}
    for line in run.stdout.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[1] == "=":
            figures[fields[0]] = float(fields[2])
    return figures


def test_ngspice_reads_table(tmp_path):
    # bit order and launch time as the installed ngspice plays the file back
    (tmp_path / "lo_codes.txt").write_text(lo.dsource_table([0, 1, 8, 11], t0=5e-9))
    figures = played_back_codes(tmp_path,
        "d_source check\n"
        "a1 [lo3 lo2 lo1 lo0] lo\n"
        '.model lo d_source(input_file="lo_codes.txt")\n'
        "a2 [lo3 lo2 lo1 lo0] [b3 b2 b1 b0] dac\n"
        ".model dac dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)\n"
        "r3 b3 0 1k\nr2 b2 0 1k\nr1 b1 0 1k\nr0 b0 0 1k\n")
    assert [figures["code1"], figures["code2"], figures["code3"]] == pytest.approx([1, 8, 11])
    assert figures["launch"] == pytest.approx(15.2e-9, abs=20e-12)


def cross_levels(text, cell):
    """Time and level pairs of one cross source, with {vdd} read as 1."""
    lines = text.splitlines()
    start = next(number for number, line in enumerate(lines) if line.startswith(f"Vcross{cell} "))
    body = [lines[start].split("pwl(", 1)[1]]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        body.append(line[1:])
    words = " ".join(body).split(")")[0].replace("{vdd}", "1").split()
    return [(round(float(words[k]) * 1e12) / 1e12, float(words[k + 1])) for k in range(0, len(words), 2)]


def test_thermometer():
    assert lo.thermometer(0) == [0] * 15
    assert lo.thermometer(3) == [1, 1, 1] + [0] * 12
    assert lo.thermometer(15) == [1] * 15


def test_cross_sources_follow_the_codes():
    text = lo.cross_sources([2, 5, 1, 1, 9], period=10e-9, ramp=50e-12)
    # cell 2 is crossed by codes 2, 5 and 9, so it starts high, falls in period 3 and rises in period 5
    assert cross_levels(text, 2) == [(0, 1), (30e-9, 1), (30.05e-9, 0), (50e-9, 0), (50.05e-9, 1)]
    # cell 3 rises for code 5 and falls for code 1, never earlier than the period after its code
    assert cross_levels(text, 3) == [(0, 0), (20e-9, 0), (20.05e-9, 1), (30e-9, 1), (30.05e-9, 0), (50e-9, 0),
                                     (50.05e-9, 1)]
    assert cross_levels(text, 15) == [(0, 0)]
    assert text.count("td={cross_at}") == 15


def test_bad_cross_sources():
    with pytest.raises(ValueError):
        lo.cross_sources([16])
    with pytest.raises(ValueError):
        lo.cross_sources([])
    with pytest.raises(ValueError):
        lo.cross_sources([1, 2], ramp=0)


def test_ngspice_plays_the_cross_sources(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for this check"
    (tmp_path / "cross.spice").write_text(lo.cross_sources([0, 3, 1, 15], period=10e-9))
    (tmp_path / "deck.sp").write_text(
        "cross check\n.param vdd=1.2 cross_at=1n\n.include cross.spice\n"
        + "".join(f"r{cell} cross{cell}_src 0 1k\n" for cell in range(1, 16))
        + ".control\nset num_threads=1\ntran 0.1n 50n\n"
        "let count = (" + " + ".join(f"v(cross{cell}_src)" for cell in range(1, 16)) + ") / 1.2\n"
        "meas tran at20 find count at=20.5n\nmeas tran at30 find count at=30.5n\n"
        "meas tran at40 find count at=40.5n\nmeas tran at50 find count at=49n\n.endc\n.end\n")
    figures = ngspice_figures(tmp_path)
    # code k holds from (k + 1) periods after cross_at
    assert [figures[name] for name in ("at20", "at30", "at40", "at50")] == pytest.approx([0, 3, 1, 15], abs=1e-6)


def test_script_writes_the_cross_sources(tmp_path):
    lo_table.main(["--cycles", "30", "--data", str(tmp_path)])
    text = (tmp_path / "lo_cross.spice").read_text()
    assert text.startswith("* Generated file")
    codes = lo.codes(30)
    for cell in (1, 8, 15):
        levels = cross_levels(text, cell)
        assert levels[0][1] == (codes[0] >= cell)
        assert levels[-1][1] == (codes[-1] >= cell)
