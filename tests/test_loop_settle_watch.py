"""Settling watch on synthetic edges"""

import os
import re
import shutil
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
WATCH = os.path.join(ROOT, "benches", "loop_settle_watch.sv")
BENCH = os.path.join(HERE, "cases", "settle_watch_tb.sv")
SETTLED = re.compile(r"settled at ([0-9.]+) ns")

# Reference edges rise at 20 + 40 n ns and each error is taken at its fb edge,
# so the 80th error of a steady 1 ns lag lands at 20 + 79 x 40 + 1 ns.
STEADY_NS = 3181.0


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the watch tests")
    vvp = str(tmp_path_factory.mktemp("watch") / "watch.vvp")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "settle_watch_tb", "-o", vvp, WATCH, BENCH],
                   check=True)
    return vvp


def settle_time(vvp, *arguments):
    """Time in ns at which the watch rose, or None."""
    result = subprocess.run(["vvp", "-n", vvp] + ["+" + a for a in arguments],
                            capture_output=True, text=True, check=True)
    print(result.stdout.strip())
    found = SETTLED.findall(result.stdout)
    if "not settled" in result.stdout:
        assert not found
        return None
    assert len(found) == 1
    return float(found[0])


# Steady lag and lead

@pytest.mark.parametrize("offset, expected", [(1.0, STEADY_NS), (-2.0, STEADY_NS + 37.0)])
def test_steady_error_settles_after_hold(bench, offset, expected):
    assert settle_time(bench, "offset_ns=%g" % offset) == pytest.approx(expected, abs=0.01)


# Phase jumps inside and outside the band

@pytest.mark.parametrize("jump, expected", [
    (1.0, STEADY_NS + 40 * 40 + 1.0),
    (-0.9, STEADY_NS + 40 * 40 - 0.9),
    (0.35, STEADY_NS + 0.35),
    (-0.45, STEADY_NS - 0.45),
    (-0.6, STEADY_NS + 40 * 40 - 0.6),
])
def test_jump_restarts_hold(bench, jump, expected):
    assert settle_time(bench, "jump_at=40", "jump_ns=%g" % jump) == pytest.approx(expected, abs=0.01)


# Frequency against the logged k

@pytest.mark.parametrize("ppm, settles", [(30, True), (-30, True), (100, False), (-100, False)])
def test_frequency_offset(bench, ppm, settles):
    assert (settle_time(bench, "ppm=%g" % ppm) is not None) == settles


@pytest.mark.parametrize("k, vco_k, settles", [(1, 1, True), (-1, -1, True), (2, 2, True),
                                               (1, -1, False), (-1, 1, False), (0, 1, False)])
def test_k_sign(bench, k, vco_k, settles):
    assert (settle_time(bench, "k=%d" % k, "vco_k=%d" % vco_k) is not None) == settles


# Missing fb edges

def test_lost_fb_never_settles(bench):
    assert settle_time(bench, "fb_cut=60") is None


def test_short_run_never_settles(bench):
    assert settle_time(bench, "cycles=79") is None
