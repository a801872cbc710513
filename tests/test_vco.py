"""VCO bench figures"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import vco

VCTRL = np.array([0.5, 0.6, 0.7, 0.80278, 1.0, 1.1, 1.2])


def line(gain_hz, vdd, push_hz, offset_hz=600e6):
    return offset_hz + gain_hz * (VCTRL - 0.5) + push_hz * (vdd - 1.8)


def tables():
    here = {code: line(300e6, 1.8, 0, 800e6 - 20e6 * code) for code in range(8)}
    there = {3: line(280e6, 1.8, 0, 740e6)}
    supply = {3: line(300e6, 1.71, 0, 740e6)}
    return [("-40 C", here), ("125 C", there), ("vdd 1.71 V", supply)]


# Non-finite sweep points

def test_check_finite_passes_live_sweeps():
    print("checking that live sweeps pass")
    vco.check_finite(tables(), VCTRL)


@pytest.mark.parametrize("bad", [np.nan, np.inf, -np.inf])
def test_check_finite_fails_at_every_position(bad):
    print("placing %r at every sweep, band and point" % bad)
    for which in range(3):
        for code in sorted(tables()[which][1]):
            for index, v in enumerate(VCTRL):
                case = tables()
                label, table = case[which]
                table[code] = table[code].copy()
                table[code][index] = bad
                with pytest.raises(ValueError) as error:
                    vco.check_finite(case, VCTRL)
                message = str(error.value)
                assert label in message
                assert "band %d" % code in message
                assert "%.4f V" % v in message


def test_check_finite_fails_on_short_curve():
    print("checking a curve with a missing point")
    case = tables()
    case[0][1][5] = case[0][1][5][:-1]
    with pytest.raises(ValueError, match="band 5"):
        vco.check_finite(case, VCTRL)


# Supply pushing

def test_pushing_known_answer_and_sign():
    print("checking +40 and -40 MHz/V of pushing")
    for push in (40e6, -40e6):
        supplies = {vdd: line(300e6, vdd, push) for vdd in (1.71, 1.8, 1.89)}
        assert vco.pushing(VCTRL, supplies, 0.83) == pytest.approx(push, rel=1e-6)


def test_pushing_keeps_worst_half_in_both_orders():
    print("checking that the larger half wins with its sign, in both orders")
    low, high = 30e6, -60e6
    supplies = {1.71: line(300e6, 1.8, 0) - low * 0.09, 1.8: line(300e6, 1.8, 0),
                1.89: line(300e6, 1.8, 0) + high * 0.09}
    assert vco.pushing(VCTRL, supplies, 0.83) == pytest.approx(-60e6, rel=1e-6)
    supplies = {1.71: line(300e6, 1.8, 0) - 60e6 * 0.09, 1.8: line(300e6, 1.8, 0),
                1.89: line(300e6, 1.8, 0) - 30e6 * 0.09}
    assert vco.pushing(VCTRL, supplies, 0.83) == pytest.approx(60e6, rel=1e-6)


def test_pushing_reads_at_the_given_vctrl():
    print("checking that pushing follows the lock point when it varies over vctrl")
    supplies = {1.71: 600e6 + 300e6 * (VCTRL - 0.5),
                1.89: 600e6 + 300e6 * (VCTRL - 0.5) + 0.18 * 100e6 * (VCTRL - 0.5)}
    assert vco.pushing(VCTRL, supplies, 0.7) == pytest.approx(20e6, rel=1e-6)
    assert vco.pushing(VCTRL, supplies, 1.2) == pytest.approx(70e6, rel=1e-6)


def test_pushing_needs_two_supplies_and_a_lock_point():
    print("checking a single supply and a missing lock point")
    with pytest.raises(ValueError):
        vco.pushing(VCTRL, {1.8: line(300e6, 1.8, 0)}, 0.83)
    supplies = {vdd: line(300e6, vdd, 10e6) for vdd in (1.71, 1.89)}
    assert np.isnan(vco.pushing(VCTRL, supplies, np.nan))
