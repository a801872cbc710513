"""Tests of the shared trim and search rules"""

import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import trim


def counts_for(gain_hz_per_v, f_low=700e6):
    return (trim.tick_count(f_low, trim.TRIM_CYCLES),
            trim.tick_count(f_low + gain_hz_per_v * trim.TAP_SPACING, trim.TRIM_CYCLES))


def test_product_matches_the_gain_current():
    assert trim.PRODUCT == 6144
    assert trim.gain_from_counts(0, 307) == pytest.approx(307 * 813802.08, rel=1e-6)


@pytest.mark.parametrize("gain, code", [(250e6, 12), (200e6, 17), (450e6, 3), (300e6, 9)])
def test_code_puts_gain_times_current_near_target(gain, code):
    got, fail = trim.trim_code(*counts_for(gain))
    assert not fail
    assert got == code
    assert abs(gain * trim.pump_current(got) - 12.5e3) / 12.5e3 < 0.05


@pytest.mark.parametrize("gain", [110e6, 125e6, 610e6, 640e6, 0.0])
def test_gain_outside_reach_fails(gain):
    assert trim.trim_code(*counts_for(gain))[1]


def test_falling_gain_fails():
    low, high = counts_for(250e6)
    assert trim.trim_code(high, low)[1]


def test_tick_count_rejects_garbage():
    with pytest.raises(ValueError):
        trim.tick_count(float("nan"), 256)
    with pytest.raises(ValueError):
        trim.tick_count(-1.0, 256)


def test_search_picks_closest_band_in_both_orders():
    assert trim.search_band([900, 850, 800, 770, 740, 700, 660, 620]) == 3
    assert trim.search_band([620, 660, 700, 740, 770, 800, 850, 900]) == 4
    with pytest.raises(ValueError):
        trim.search_band([768] * 7)


def test_count_at_750_mhz():
    assert trim.tick_count(750e6, trim.SEARCH_CYCLES) == 768
