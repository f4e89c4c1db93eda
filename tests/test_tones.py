import math

import numpy as np
import pytest

from chequer import tones

N = 200
INDEX = np.arange(N)


def cosine(amplitude, k, phase=0.0):
    return amplitude * np.cos(2 * np.pi * k * INDEX / N + phase)


def db(ratio):
    return 20 * math.log10(ratio)


# amplitudes

def test_bins_known_amplitudes():
    record = 0.004 + cosine(0.1, 1, 0.3) + cosine(0.03, 39, -1.1) + cosine(0.002, 100) + cosine(1e-3, 57)
    amplitudes = tones.bins(record)
    assert len(amplitudes) == 101
    assert amplitudes[0] == pytest.approx(0.004, abs=1e-14)
    assert amplitudes[1] == pytest.approx(0.1, abs=1e-14)
    assert amplitudes[39] == pytest.approx(0.03, abs=1e-14)
    assert amplitudes[57] == pytest.approx(1e-3, abs=1e-14)
    assert amplitudes[100] == pytest.approx(0.002, abs=1e-14)
    others = np.delete(amplitudes, [0, 1, 39, 57, 100])
    assert np.max(others) < 1e-14


def test_negative_mean_is_magnitude():
    assert tones.bins(np.full(N, -0.25))[0] == pytest.approx(0.25)


def test_tone_and_phasor():
    record = cosine(0.2, 1, 0.7) + cosine(0.05, 39)
    assert tones.tone(record, 1) == pytest.approx(0.2, rel=1e-12)
    assert tones.tone(record, 39) == pytest.approx(0.05, rel=1e-12)
    value = tones.phasor(record, 1)
    assert abs(value) == pytest.approx(0.2, rel=1e-12)
    assert math.atan2(value.imag, value.real) == pytest.approx(0.7, abs=1e-12)


def test_sine_phase_sign():
    # sin = cos(x - pi/2), a swapped sign of the kernel would give +pi/2
    value = tones.phasor(0.5 * np.sin(2 * np.pi * 3 * INDEX / N), 3)
    assert math.atan2(value.imag, value.real) == pytest.approx(-math.pi / 2, abs=1e-12)


@pytest.mark.parametrize("k", [-1, 101, 1.5])
def test_bad_bin(k):
    with pytest.raises(ValueError):
        tones.tone(cosine(1, 1), k)


@pytest.mark.parametrize(
    "record",
    [np.array([]), np.array([1.0]), np.r_[cosine(1, 1)[:-1], np.nan], np.r_[cosine(1, 1)[:-1], np.inf], np.ones((2, 100))],
)
def test_bad_records(record):
    with pytest.raises(ValueError):
        tones.bins(record)


# spur rejection

def test_worst_spur_either_order():
    base = cosine(0.1, 1) + cosine(0.08, 39)
    first = tones.spur_rejection_db(base + cosine(0.002, 3) + cosine(0.0005, 57))
    second = tones.spur_rejection_db(base + cosine(0.0005, 3) + cosine(0.002, 57))
    assert first == (pytest.approx(db(0.1 / 0.002), abs=1e-9), 3)
    assert second == (pytest.approx(db(0.1 / 0.002), abs=1e-9), 57)


def test_sum_and_difference_bins():
    # a large sum tone is no spur, but a large tone in bin 1's place counts against it
    record = cosine(0.1, 1) + cosine(0.3, 39) + cosine(0.001, 20)
    assert tones.spur_rejection_db(record) == (pytest.approx(40.0, abs=1e-9), 20)
    swapped = cosine(0.1, 39) + cosine(0.3, 1) + cosine(0.001, 20)
    assert tones.spur_rejection_db(swapped)[0] == pytest.approx(db(0.3 / 0.001), abs=1e-9)
    assert tones.spur_rejection_db(record, tone_bin=39)[0] == pytest.approx(db(0.3 / 0.001), abs=1e-9)


def test_sum_tone_counts_when_not_excluded():
    record = cosine(0.1, 1) + cosine(0.05, 39) + cosine(0.001, 20)
    assert tones.spur_rejection_db(record, exclude=(1,)) == (pytest.approx(db(2.0), abs=1e-9), 39)


def test_dc_is_a_spur():
    record = cosine(0.1, 1) + cosine(0.001, 7) - 0.005
    assert tones.spur_rejection_db(record) == (pytest.approx(db(20.0), abs=1e-9), 0)
    record = cosine(0.1, 1) + cosine(0.005, 7) - 0.001
    assert tones.spur_rejection_db(record) == (pytest.approx(db(20.0), abs=1e-9), 7)


def test_nyquist_and_last_bin():
    record = cosine(0.1, 1) + cosine(0.001, 10) + cosine(0.01, 100)
    assert tones.spur_rejection_db(record) == (pytest.approx(20.0, abs=1e-9), 100)
    assert tones.spur_rejection_db(record, last_bin=99) == (pytest.approx(40.0, abs=1e-9), 10)


def test_short_record_fails():
    with pytest.raises(ValueError, match="199 samples"):
        tones.spur_rejection_db(cosine(0.1, 1)[:199])


def test_missing_tone_fails_the_limit():
    rejection, worst = tones.spur_rejection_db(cosine(0.1, 5))
    assert rejection < -200
    assert worst == 5
    with pytest.raises(ValueError, match="empty"):
        tones.spur_rejection_db(np.zeros(N))


def test_not_finite_fails():
    record = cosine(0.1, 1)
    record[17] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        tones.spur_rejection_db(record)
