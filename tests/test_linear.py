"""Tests of the linear loop transfer"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import linear

PLAN = (250e6, 50e-6, 11e3, 240e-12, 6e-12, 30)


def test_plan_loop_gives_one_megahertz_and_small_peaking():
    bandwidth, peaking = linear.bandwidth_and_peaking(*PLAN)
    assert bandwidth == pytest.approx(1.0e6, rel=0.02)
    assert peaking == pytest.approx(0.6, abs=0.05)


def test_bandwidth_follows_loop_gain():
    low = linear.bandwidth_and_peaking(125e6, *PLAN[1:])[0]
    high = linear.bandwidth_and_peaking(500e6, *PLAN[1:])[0]
    assert low < 0.7e6 < 1.4e6 < high


def test_small_c1_peaks_more():
    small = linear.bandwidth_and_peaking(250e6, 50e-6, 11e3, 80e-12, 6e-12)[1]
    assert small > linear.bandwidth_and_peaking(*PLAN)[1] + 0.5


def test_closed_loop_is_unity_at_low_frequency():
    assert abs(linear.closed_loop(np.array([10.0]), *PLAN)[0]) == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("bad", [0.0, -1.0, float("nan")])
def test_bad_parameter_fails(bad):
    with pytest.raises(ValueError):
        linear.bandwidth_and_peaking(bad, *PLAN[1:])
