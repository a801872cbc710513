"""Tests of the shared calibration rule that the logic follows."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import trim  # noqa: E402
from model.loop import search_and_trim, search_counts  # noqa: E402

# Search counts whose closest band is 3, 20 counts above 768
SEARCH = [900, 850, 820, 788, 730, 700, 660, 620]
VDD = 1.8
VCTRL = [0.5, 0.6, 0.7, 0.85, 1.0, 1.1, 1.2]


def straight(mid_hz, gain_hz_per_v=200e6):
    return [mid_hz + gain_hz_per_v * (v - 0.85) for v in VCTRL]


def test_reach_count_is_750_mhz_over_the_trim_window():
    assert trim.REACH_COUNT == 3072 == trim.tick_count(750e6, trim.TRIM_CYCLES)


@pytest.mark.parametrize("low, high, inside", [
    (3072, 3300, True), (2900, 3072, True), (3000, 3200, True),
    (3073, 3300, False), (2900, 3071, False), (3300, 3000, False), (3200, 3000, False)])
def test_target_between_the_tap_counts(low, high, inside):
    assert trim.reaches_target(low, high) == inside


@pytest.mark.parametrize("error, found", [(46, True), (-46, True), (47, False), (-47, False), (0, True)])
def test_search_window_is_46_counts_either_way(error, found):
    counts = [SEARCH[0], SEARCH[1], SEARCH[2], 768 + error, 560, 540, 520, 500]
    assert trim.band_found(counts) == found
    assert trim.band_found(counts[::-1]) == found


def test_calibrate_passes_a_band_that_holds_750_mhz():
    band, code, fail = trim.calibrate(SEARCH, 2950, 3200)
    assert (band, fail) == (3, False)
    assert code == trim.trim_code(2950, 3200)[0]


@pytest.mark.parametrize("low, high", [(3073, 3320), (2820, 3071)])
def test_calibrate_fails_where_750_mhz_lies_outside_the_taps(low, high):
    band, code, fail = trim.calibrate(SEARCH, low, high)
    assert band == 3 and fail
    assert not trim.trim_code(low, high)[1], "the gain itself lies in the trim's reach"
    assert code == trim.trim_code(low, high)[0]


def test_calibrate_fails_outside_the_gain_reach():
    assert trim.calibrate(SEARCH, 3000, 3100)[2]
    assert trim.calibrate(SEARCH, 2800, 3600)[2]


def test_calibrate_fails_without_a_band_in_the_window():
    far = [900, 880, 860, 840, 830, 820, 816, 815]
    assert trim.calibrate(far) == (7, 0, True)
    assert trim.calibrate(far, 2950, 3200)[2]
    with pytest.raises(ValueError):
        trim.calibrate(SEARCH)


def test_search_counts_take_a_dead_band_as_zero():
    assert search_counts([np.nan, 750e6, 0.0]) == [0, 768, 0]
    with pytest.raises(ValueError):
        search_counts([-1.0])


@pytest.mark.parametrize("mid_hz, fail", [
    (781e6, True),    # 751 MHz at the low tap
    (779e6, False),   # 749 MHz at the low tap
    (719e6, True),    # 749 MHz at the high tap
    (721e6, False),   # 751 MHz at the high tap
])
def test_search_and_trim_judges_the_taps(mid_hz, fail):
    table = [None] * 8
    table[3] = straight(mid_hz)
    mid = [mid_hz * 1.09 ** (3 - band) for band in range(8)]
    assert search_and_trim(VCTRL, table, VDD, mid) == (3, trim.trim_code_from_frequencies(
        mid_hz - 30e6, mid_hz + 30e6)[0], fail)


def test_search_and_trim_fails_a_band_outside_six_percent():
    mid = [889e6 * 1.03 ** (7 - band) for band in range(8)]
    table = [None] * 7 + [straight(889e6, 480e6)]
    band, _, fail = search_and_trim(VCTRL, table, VDD, mid)
    assert band == 7 and fail
    assert search_and_trim(VCTRL, [None] * 8, VDD, mid) == (7, 0, True)
