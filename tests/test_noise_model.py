"""Tests of the jitter estimate by source"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import noise

F = np.logspace(3, 8, 51)
KVCO = 250e6
PLAN = (KVCO, 50e-6, 11e3, 240e-12, 6e-12, 30)


def first_order(corner_hz):
    def gain(f_hz):
        return corner_hz / (1j * np.asarray(f_hz, dtype=float))
    return gain


def white_frequency(level, name="vco"):
    return noise.Source(name, noise.FREQUENCY, F, np.full(len(F), level))


def test_white_frequency_noise_in_first_order_loop_matches_arctan_integral():
    level, corner = 1e6, 1e6
    total, parts, _, _ = noise.jitter([white_frequency(level)], first_order(corner), KVCO, points=2000)

    # S_theta = S_f / (f^2 + fc^2) integrates to arctan terms
    low, high = noise.BAND_HZ
    power = level / corner * (np.arctan(high / corner) - np.arctan(low / corner))
    expected = np.sqrt(power) / (2 * np.pi * noise.F_OUT)
    print("jitter %.4g s, analytic %.4g s" % (total, expected))
    assert total == pytest.approx(expected, rel=0.02)
    assert parts["vco"] == total


def test_white_frequency_noise_without_loop_integrates_to_inverse_f():
    level = 1e4
    total = noise.jitter([white_frequency(level)], lambda f: np.zeros(len(f)), KVCO, points=2000)[0]
    low, high = noise.BAND_HZ
    expected = np.sqrt(level * (1 / low - 1 / high)) / (2 * np.pi * noise.F_OUT)
    assert total == pytest.approx(expected, rel=0.02)


def test_reference_noise_is_low_passed_and_multiplied_by_n():
    level = 1e-16
    source = noise.Source("ref", noise.REFERENCE, F, np.full(len(F), level))
    total = noise.jitter([source], first_order(1e9), KVCO, points=2000)[0]
    low, high = noise.BAND_HZ

    # A loop far wider than the band passes N^2 S_ref unchanged
    expected = np.sqrt(30 ** 2 * level * (high - low)) / (2 * np.pi * noise.F_OUT)
    assert total == pytest.approx(expected, rel=0.02)


def test_control_noise_is_frequency_noise_times_gain_squared():
    loop = noise.plan_loop(*PLAN)
    control = noise.Source("r", noise.CONTROL, F, np.full(len(F), 1e-16))
    frequency = white_frequency(KVCO ** 2 * 1e-16, "f")
    assert noise.jitter([control], loop, KVCO)[0] == pytest.approx(noise.jitter([frequency], loop, KVCO)[0])


def test_doubled_power_gives_root_two_times_its_part():
    loop = noise.plan_loop(*PLAN)
    flicker = noise.Source("bias", noise.FREQUENCY, F, 1e12 / F)
    other = white_frequency(1e5, "stages")
    _, before, _, _ = noise.jitter([flicker, other], loop, KVCO)
    _, after, _, _ = noise.jitter([flicker.scaled(2.0), other], loop, KVCO)
    assert after["bias"] / before["bias"] == pytest.approx(np.sqrt(2), rel=1e-9)
    assert after["stages"] == pytest.approx(before["stages"])


def test_larger_source_has_larger_part_in_both_orders():
    loop = noise.plan_loop(*PLAN)
    small, large = white_frequency(1e5, "small"), white_frequency(4e5, "large")
    for order in ([small, large], [large, small]):
        total, parts, _, _ = noise.jitter(order, loop, KVCO)
        assert parts["large"] == pytest.approx(2 * parts["small"])
        assert total == pytest.approx(np.hypot(parts["large"], parts["small"]))


def test_high_pass_suppresses_vco_noise_inside_the_loop():
    loop = noise.plan_loop(*PLAN)
    free = noise.jitter([white_frequency(1e6)], lambda f: np.zeros(len(f)), KVCO)[0]
    locked = noise.jitter([white_frequency(1e6)], loop, KVCO)[0]
    assert locked < free / 5


def test_free_running_level_of_white_frequency_noise():
    # L(1 MHz) = S_f / (2 f^2)
    level = 2e4
    assert noise.free_running_dbc(white_frequency(level), 1e6, KVCO)[0] == pytest.approx(
        10 * np.log10(level / 2e12))


@pytest.mark.parametrize("bad", [
    ("nan", F, np.where(F > 1e5, np.nan, 1.0)),
    ("inf", F, np.where(F > 1e5, np.inf, 1.0)),
    ("negative", F, -np.ones(len(F))),
    ("unsorted", F[::-1], np.ones(len(F))),
    ("short band", np.logspace(5, 8, 31), np.ones(31)),
    ("lengths", F, np.ones(len(F) - 1)),
    ("empty", np.array([]), np.array([])),
])
def test_garbled_spectrum_fails(bad):
    name, f, psd = bad
    with pytest.raises(ValueError):
        noise.Source(name, noise.FREQUENCY, f, psd)


def test_unknown_kind_and_empty_list_fail():
    with pytest.raises(ValueError):
        noise.Source("x", "phase", F, np.ones(len(F)))
    with pytest.raises(ValueError):
        noise.jitter([], noise.plan_loop(*PLAN), KVCO)


def test_non_finite_gain_fails():
    with pytest.raises(ValueError):
        noise.jitter([white_frequency(1.0)], noise.plan_loop(*PLAN), float("nan"))


def test_plot_writes_a_png(tmp_path):
    loop = noise.plan_loop(*PLAN)
    _, parts, f_grid, spectra = noise.jitter([white_frequency(1e5, "stages")], loop, KVCO)
    path = tmp_path / "phase_noise.png"
    noise.plot(str(path), f_grid, spectra, parts, "test")
    assert path.read_bytes()[:4] == b"\x89PNG"
