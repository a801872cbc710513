"""Regulator bench measurements"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import reg


# Period means

def test_period_means_of_a_ramp_and_a_sine():
    print("period means: a sine over whole periods averages to its offset, a ramp to its mid-period value")
    t = np.linspace(0, 10e-9, 10001)
    v = 1.5 + 0.1 * np.sin(2 * np.pi * 1e9 * t) + 1e6 * t
    middle, means = reg.period_means(t, v, np.arange(1, 10) * 1e-9)
    assert np.allclose(means, 1.5 + 1e6 * middle, atol=1e-7)


def test_settled_mean_reports_the_drift_with_its_sign():
    print("settled mean: a rising vring gives a positive drift, a falling one a negative drift")
    t = np.linspace(0, 20e-9, 20001)
    edges = np.arange(0, 21) * 1e-9
    for slope in (1e5, -1e5):
        mean, drift = reg.settled_mean(t, 1.5 + slope * t, edges, 5)
        assert mean == pytest.approx(1.5 + slope * 17.5e-9, abs=1e-9)
        assert drift == pytest.approx(slope * 5e-9, rel=1e-6)


def test_settled_mean_needs_two_spans():
    t = np.linspace(0, 5e-9, 101)
    with pytest.raises(ValueError):
        reg.settled_mean(t, np.ones_like(t), np.arange(0, 5) * 1e-9, 3)


# Rejection and pushing

def test_rejection_known_answer():
    print("rejection: 5.69 mV over 0.18 V is 30.0 dB, whichever way vring moves, and twice that 24.0 dB")
    change = 0.18 / 10 ** 1.5
    assert reg.rejection_db(1.5, 1.5 + change) == pytest.approx(30.0, abs=1e-6)
    assert reg.rejection_db(1.5 + change, 1.5) == pytest.approx(30.0, abs=1e-6)
    assert reg.rejection_db(1.5, 1.5 + 2 * change) == pytest.approx(23.98, abs=0.01)


def test_rejection_without_a_change_fails():
    with pytest.raises(ValueError):
        reg.rejection_db(1.5, 1.5)
    with pytest.raises(ValueError):
        reg.rejection_db(1.5, float("nan"))


def test_pushing_keeps_its_sign():
    print("pushing: 9 MHz over 0.18 V is +50 MHz/V rising and -50 MHz/V falling")
    assert reg.pushing(741e6, 750e6) == pytest.approx(50e6)
    assert reg.pushing(750e6, 741e6) == pytest.approx(-50e6)
    with pytest.raises(ValueError):
        reg.pushing(float("nan"), 750e6)


# Loop gain

def first_order(frequency, unity=5e6, pole=40e6):
    """Integrator with unity gain at `unity` and a second pole."""
    s = 2j * np.pi * frequency
    return 2 * np.pi * unity / s / (1 + s / (2 * np.pi * pole))


def tone_run(gain_at, tones, stop, amplitude=2e-3, step=50e-12):
    """sense and vring of an injection run whose loop gain is gain_at(f) at each tone."""
    t = np.arange(0, stop, step)
    sense = np.zeros_like(t)
    vring = np.full_like(t, 1.5)
    for frequency in tones:
        gain = gain_at(frequency)
        # v(sense) - v(vring) is the injection, and vring = -T sense
        at_sense = amplitude / (1 + gain)
        sense += np.abs(at_sense) * np.sin(2 * np.pi * frequency * t + np.angle(at_sense))
        vring += np.abs(-gain * at_sense) * np.sin(2 * np.pi * frequency * t + np.angle(-gain * at_sense))
    return t, vring, sense + 1.5


def test_loop_gain_and_margin_of_a_known_loop():
    print("loop gain: integrator at 5 MHz with a 40 MHz pole reads back its crossover and about 83 degrees")
    tones = [k * reg.TONE_BASE for k in reg.TONES]
    stop = reg.TONE_SETTLE + 1 / reg.TONE_BASE
    t, vring, sense = tone_run(first_order, tones, stop + 1e-10)
    gains = reg.loop_gains(t, vring, sense, tones, reg.TONE_SETTLE, stop)
    assert np.allclose(gains, first_order(np.array(tones)), rtol=2e-3, atol=1e-4)
    frequency, margin = reg.crossover(tones, gains)
    exact = 180 - 90 - np.degrees(np.arctan(frequency / 40e6))
    assert frequency == pytest.approx(4.95e6, rel=0.03)
    assert margin == pytest.approx(exact, abs=1.0)


def test_a_slower_pole_gives_less_margin():
    print("loop gain: a second pole at 3 MHz gives about 43 degrees")
    tones = [k * reg.TONE_BASE for k in reg.TONES]
    frequency, margin = reg.crossover(tones, first_order(np.array(tones), pole=3e6))
    assert margin == pytest.approx(90 - np.degrees(np.arctan(frequency / 3e6)), abs=1.5)
    assert margin < 45


def test_loop_gain_sign_is_read():
    print("loop gain: a loop of the wrong sign reads near 180 degrees from a right one")
    tones = [k * reg.TONE_BASE for k in reg.TONES]
    right = reg.crossover(tones, first_order(np.array(tones)))[1]
    wrong = reg.crossover(tones, -first_order(np.array(tones)))[1]
    assert abs(abs(right - wrong) - 180) < 1


def test_crossover_outside_the_tones_fails():
    tones = [k * reg.TONE_BASE for k in reg.TONES]
    with pytest.raises(ValueError):
        reg.crossover(tones, first_order(np.array(tones), unity=40e6, pole=1e9))
    with pytest.raises(ValueError):
        reg.crossover(tones, first_order(np.array(tones), unity=1e6, pole=1e9))


def test_phasor_needs_whole_periods():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(ValueError):
        reg.phasor(t, np.sin(2 * np.pi * 2.5e6 * t), 2.5e6, 0, 0.5e-6 + 0.1e-6)
    with pytest.raises(ValueError):
        reg.phasor(t, np.sin(2 * np.pi * 2.5e6 * t), 2.5e6, 0, 2e-6)


# Headroom

def test_falling_supply_known_answer():
    print("headroom: vring 1 % low between two supplies interpolates between them")
    supply = np.array([1.71, 1.65, 1.60, 1.55, 1.50])
    vring = np.array([1.500, 1.500, 1.499, 1.480, 1.440])
    limit = 0.99 * 1.5
    share = (1.499 - limit) / (1.499 - 1.480)
    assert reg.falling_supply(supply, vring, limit) == pytest.approx(1.60 - 0.05 * share)


def test_falling_supply_never_low_and_garbled():
    supply = np.array([1.71, 1.6, 1.5])
    assert np.isnan(reg.falling_supply(supply, np.full(3, 1.5), 1.485))
    with pytest.raises(ValueError):
        reg.falling_supply(supply[::-1], np.full(3, 1.5), 1.485)
    with pytest.raises(ValueError):
        reg.falling_supply(supply, np.array([1.5, np.nan, 1.5]), 1.485)


def test_read_sweep_and_a_garbled_one(tmp_path):
    print("sweep file: two columns read back, a word in place of a number fails")
    good = tmp_path / "good.txt"
    good.write_text("1.71 1.49\n1.70 1.489\n")
    supply, (vring,) = reg.read_sweep(str(good))
    assert list(supply) == [1.71, 1.70] and list(vring) == [1.49, 1.489]
    bad = tmp_path / "bad.txt"
    bad.write_text("1.71 1.49\n1.70 nan(x)\n")
    with pytest.raises(ValueError):
        reg.read_sweep(str(bad))
    with pytest.raises(ValueError):
        reg.read_sweep(str(tmp_path / "missing.txt"))


# Start-up

def test_settle_time_known_answer():
    print("start-up: an exponential with a 50 us time constant stays within 1 % after 230 us")
    t = np.linspace(0, 720e-6, 72001)
    v = 1.5 * (1 - np.exp(-t / 50e-6))
    time, final = reg.settle_time(t, v, 0.0, 0.01, 20e-6)
    assert final == pytest.approx(1.5, rel=1e-5)
    assert time == pytest.approx(50e-6 * np.log(100), rel=1e-3)


def test_settle_time_from_above_and_unsettled():
    t = np.linspace(0, 720e-6, 72001)
    time, _ = reg.settle_time(t, 1.5 * (1 + np.exp(-t / 50e-6)), 0.0, 0.01, 20e-6)
    assert time == pytest.approx(50e-6 * np.log(100), rel=1e-3)
    with pytest.raises(ValueError):
        reg.settle_time(t, 1.5 * (1 - np.exp(-t / 400e-6)), 0.0, 0.01, 20e-6)


# Power and load points

def test_regulator_power_keeps_its_own_current():
    print("power: 6.2 mA in, 6.0 mA on vring and 0.14 mA on vtop leave 60 uA, 0.108 mW at 1.8 V")
    t = np.linspace(0, 1e-9, 11)
    power = reg.regulator_power(t, np.full(11, 6.2e-3), np.full(11, 6.0e-3), np.full(11, 0.14e-3), 1.8, 0, 1e-9)
    assert power == pytest.approx(1.8 * 60e-6)
    with pytest.raises(ValueError):
        reg.regulator_power(t, np.full(11, 6.0e-3), np.full(11, 6.0e-3), np.full(11, 0.14e-3), 1.8, 0, 1e-9)


def test_loop_error_known_answer_and_sign():
    print("loop error: fb 2 % above ref reads +0.02, 2 % below reads -0.02")
    ref = np.full(5, 0.787)
    assert reg.loop_error(1.02 * ref, ref) == pytest.approx(0.02)
    assert reg.loop_error(0.98 * ref, ref) == pytest.approx(-0.02)
    with pytest.raises(ValueError):
        reg.loop_error(ref[:3], ref)
    with pytest.raises(ValueError):
        reg.loop_error(ref, np.zeros(5))


def test_lightest_heaviest_in_both_orders():
    print("load points: the smallest and largest current are picked whichever comes first")
    assert reg.lightest_heaviest({"a": 4e-3, "b": 6e-3}) == ("a", "b")
    assert reg.lightest_heaviest({"b": 6e-3, "a": 4e-3}) == ("a", "b")
    with pytest.raises(ValueError):
        reg.lightest_heaviest({"a": 4e-3})
    with pytest.raises(ValueError):
        reg.lightest_heaviest({"a": 4e-3, "b": float("nan")})
