import math

import numpy as np
import pytest

from chequer import equation

CI = 152e-15
COUT = 2e-12
TOTAL = 15 * CI + COUT
HOLD = COUT / TOTAL
N = 200
INDEX = np.arange(N)


# recursion

def test_first_sample_by_hand():
    output = equation.reference_output([0, 15, 7, 8], [1.0, 0.0, 0.0, 0.0], CI, COUT)
    first = 15 * CI / TOTAL
    assert output[0] == pytest.approx(first, rel=1e-12)
    assert output[1] == pytest.approx(HOLD * first, rel=1e-12)
    assert first == pytest.approx(0.532710, abs=1e-6)


def test_code_sets_sign_and_weight():
    for code, weight in [(0, 15), (15, -15), (7, 1), (8, -1), (3, 9)]:
        output = equation.reference_output([code], [0.1], CI, COUT)
        assert output[0] == pytest.approx(weight * CI * 0.1 / TOTAL, rel=1e-12)


def test_step_settles_to_unity():
    output = equation.reference_output(np.zeros(60, dtype=int), np.full(60, 0.2), CI, COUT)
    expected = 0.2 * (1 - HOLD ** (np.arange(60) + 1))
    np.testing.assert_allclose(output, expected, rtol=1e-12)
    assert output[-1] == pytest.approx(0.2, rel=1e-12)


def test_start_value_decays():
    output = equation.reference_output([4, 4, 4], [0.0, 0.0, 0.0], CI, COUT, v0=0.01)
    np.testing.assert_allclose(output, 0.01 * HOLD ** np.array([1, 2, 3]), rtol=1e-12)


@pytest.mark.parametrize(
    "codes, vin, ci, cout",
    [
        ([16], [0.1], CI, COUT),
        ([-1], [0.1], CI, COUT),
        ([7.5], [0.1], CI, COUT),
        ([7, 8], [0.1], CI, COUT),
        ([7], [np.nan], CI, COUT),
        ([7], [0.1], 0.0, COUT),
        ([7], [0.1], CI, -COUT),
    ],
)
def test_bad_inputs(codes, vin, ci, cout):
    with pytest.raises(ValueError):
        equation.reference_output(codes, vin, ci, cout)


# gain error

def test_gain_error_factor_two_both_ways():
    reference = 0.1 * np.cos(2 * np.pi * INDEX / N) + 0.05 * np.cos(2 * np.pi * 39 * INDEX / N)
    low = equation.gain_error_db(reference / 2, reference)
    high = equation.gain_error_db(reference * 2, reference)
    assert low.signed == pytest.approx(-20 * math.log10(2), abs=1e-9)
    assert high.signed == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert low.magnitude == high.magnitude == pytest.approx(6.0206, abs=1e-4)


def test_gain_error_reads_the_asked_bin():
    reference = 0.1 * np.cos(2 * np.pi * INDEX / N) + 0.05 * np.cos(2 * np.pi * 39 * INDEX / N)
    measured = 0.1 * np.cos(2 * np.pi * INDEX / N + 0.4) + 0.025 * np.cos(2 * np.pi * 39 * INDEX / N) + 0.01
    assert equation.gain_error_db(measured, reference).magnitude == pytest.approx(0, abs=1e-9)
    assert equation.gain_error_db(measured, reference, k=39).signed == pytest.approx(-6.0206, abs=1e-4)


def test_gain_error_bad_records():
    tone = np.cos(2 * np.pi * INDEX / N)
    with pytest.raises(ValueError):
        equation.gain_error_db(tone[:100], tone)
    with pytest.raises(ValueError):
        equation.gain_error_db(tone, np.zeros(N))
    with pytest.raises(ValueError):
        equation.gain_error_db(np.r_[tone[:-1], np.nan], tone)


# compression

def test_compression_both_ways():
    drop = equation.compression_db(1.0, 0.9)
    rise = equation.compression_db(0.9, 1.0)
    assert drop.signed == pytest.approx(0.9151, abs=1e-4)
    assert rise.signed == pytest.approx(-0.9151, abs=1e-4)
    assert drop.magnitude == pytest.approx(rise.magnitude, abs=1e-12)
    assert equation.compression_db(0.5, 0.25).magnitude == pytest.approx(6.0206, abs=1e-4)


@pytest.mark.parametrize("small, large", [(0.0, 1.0), (1.0, -1.0), (math.nan, 1.0), (1.0, math.inf)])
def test_compression_bad_gains(small, large):
    with pytest.raises(ValueError):
        equation.compression_db(small, large)
