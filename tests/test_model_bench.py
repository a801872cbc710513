"""Tests of the model bench's fits"""

import importlib.util
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
import model  # noqa: E402,F401


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, path))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load("model_bench", "benches/model_bench.py")
mux = load("model_mux", "benches/model_mux.py")

PERIOD = 1 / 750e6


def admittance(f, r, c1, c2):
    s = 2j * np.pi * f
    return s * c2 + s * c1 / (1 + s * r * c1)


def test_filter_fit_returns_the_known_values():
    f = np.logspace(3, 9, 121)
    r, c1, c2 = bench.fit_filter(f, admittance(f, 11e3, 240e-12, 6e-12))
    assert r == pytest.approx(11e3, rel=1e-3)
    assert c1 == pytest.approx(240e-12, rel=1e-3)
    assert c2 == pytest.approx(6e-12, rel=1e-3)
    r, c1, c2 = bench.fit_filter(f, admittance(f, 22e3, 80e-12, 12e-12))
    assert (r, c1, c2) == pytest.approx((22e3, 80e-12, 12e-12), rel=1e-3)


def test_filter_fit_rejects_garbage():
    f = np.logspace(3, 9, 121)
    y = admittance(f, 11e3, 240e-12, 6e-12)
    with pytest.raises(ValueError):
        bench.fit_filter(f, -y)
    with pytest.raises(ValueError):
        bench.fit_filter(f[:-1], y)
    with pytest.raises(ValueError):
        bench.fit_filter(f, np.where(f > 1e6, np.nan, y))
    with pytest.raises(ValueError):
        bench.fit_filter(f, y + 1e-3)


def pulse_train(widths, start=10e-9, period=40e-9, step=1e-12, vdd=1.8):
    t = np.arange(0, start + period * (len(widths) + 1), step)
    v = np.zeros_like(t)
    for n, width in enumerate(widths):
        rise = start + n * period
        v[(t >= rise) & (t < rise + width)] = vdd
    return t, v


def test_reset_widths_keep_up_and_down_apart_in_either_order():
    t, narrow = pulse_train([900e-12, 200e-12, 200e-12])
    _, wide = pulse_train([900e-12, 300e-12, 300e-12])
    up, down = bench.pulse_widths(t, narrow, wide, 0.9)
    assert up == pytest.approx(200e-12, abs=2e-12)
    assert down == pytest.approx(300e-12, abs=2e-12)
    up, down = bench.pulse_widths(t, wide, narrow, 0.9)
    assert (up, down) == pytest.approx((300e-12, 200e-12), abs=2e-12)


def test_reset_widths_need_two_pulses():
    t, one = pulse_train([200e-12])
    with pytest.raises(ValueError):
        bench.pulse_widths(t, one, one, 0.9)


def test_sample_runs_are_told_by_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt sample 1\n.param MC_MM_SWITCH=1\n")
    assert bench.is_sample(str(header))
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n")
    assert not bench.is_sample(str(header))


def clock_with_steps(ticks, errors):
    """clk_div rises for a tick schedule, each stepped period off by the given error."""
    rises = [ticks[0][0] - 5 * PERIOD]
    error_of = iter(errors)
    for g, (start, sign, _) in enumerate(ticks):
        while rises[-1] + PERIOD < start - PERIOD / 4:
            rises.append(rises[-1] + PERIOD)
        if sign:
            rises.append(rises[-1] + PERIOD)
            rises.append(rises[-1] + 5 * PERIOD)
            rises.append(rises[-1] + (1 + 0.1 * sign) * PERIOD + next(error_of))
    for _ in range(30):
        rises.append(rises[-1] + PERIOD)
    return np.array(rises)


DELAYS = np.array([3.0, -1.0, 4.0, -1.5, 0.5, -9.0, 2.5, 6.0, -5.0, 0.5]) * 1e-12


def test_stepped_periods_read_signed_errors():
    ticks = mux.schedule(PERIOD, 0.0)
    path = [0, 9, 8, 7, 6, 5, 4, 3, 2, 1, 0]
    planted = [DELAYS[b] - DELAYS[a] for a, b in zip(path[:-1], path[1:])]
    errors, steps = mux.stepped_periods(clock_with_steps(ticks, planted), ticks, PERIOD)
    assert errors == pytest.approx(planted, abs=1e-15)
    assert steps[:3] == [(0, 9), (9, 8), (8, 7)]


def test_stepped_periods_fail_on_a_lost_step():
    ticks = mux.schedule(PERIOD, 0.0)
    rises = clock_with_steps(ticks, [0.1 * PERIOD] + [0.0] * 9)
    with pytest.raises(RuntimeError):
        mux.stepped_periods(rises, ticks, PERIOD)


def test_stepped_periods_check_the_step_without_the_bench_offsets():
    ticks = mux.schedule(PERIOD, 0.0)
    path = [0, 9, 8, 7, 6, 5, 4, 3, 2, 1, 0]
    offsets = np.zeros(10)
    offsets[9], offsets[8] = 40e-12, -40e-12
    planted = [offsets[b] - offsets[a] for a, b in zip(path[:-1], path[1:])]
    rises = clock_with_steps(ticks, planted)
    with pytest.raises(RuntimeError):
        mux.stepped_periods(rises, ticks, PERIOD)
    errors, _ = mux.stepped_periods(rises, ticks, PERIOD, offsets)
    assert errors == pytest.approx(planted, abs=1e-15)
    with pytest.raises(RuntimeError):
        mux.stepped_periods(clock_with_steps(ticks, [0.1 * PERIOD] + [0.0] * 9), ticks, PERIOD, offsets)


def test_input_delays_come_back_with_the_common_part():
    path = [0, 9, 8, 7, 6, 5, 4, 3, 2, 1, 0]
    steps = list(zip(path[:-1], path[1:]))
    errors = [DELAYS[b] - DELAYS[a] - 1.2e-12 for a, b in steps]
    delays, common = mux.input_delays(errors, steps)
    assert delays == pytest.approx(DELAYS - DELAYS.mean(), abs=1e-16)
    assert common == pytest.approx(-1.2e-12)
    backward = [(b, a) for a, b in steps]
    delays, common = mux.input_delays([DELAYS[b] - DELAYS[a] for a, b in backward], backward)
    assert delays == pytest.approx(DELAYS - DELAYS.mean(), abs=1e-16)


def test_input_delays_need_every_phase_and_finite_errors():
    steps = [(0, 9), (9, 8)]
    with pytest.raises(ValueError):
        mux.input_delays([1e-12, 2e-12], steps)
    path = [0, 9, 8, 7, 6, 5, 4, 3, 2, 1, 0]
    steps = list(zip(path[:-1], path[1:]))
    with pytest.raises(ValueError):
        mux.input_delays([np.nan] + [0.0] * 9, steps)
    with pytest.raises(ValueError):
        mux.input_delays([0.0] * 9, steps)


def test_input_offsets_find_a_late_phase():
    late = np.zeros(10)
    late[3] = 7e-12
    rises = [np.arange(20) * PERIOD + i * PERIOD / 10 + 0.3e-9 + late[i] for i in range(10)]
    offsets = mux.input_offsets(rises, PERIOD)
    assert offsets == pytest.approx(late - late.mean(), abs=1e-15)
    rises[9] = rises[9] - 9e-12
    assert mux.input_offsets(rises, PERIOD)[9] < mux.input_offsets(rises, PERIOD)[0]


def test_input_offsets_reject_missing_phases():
    rises = [np.arange(20) * PERIOD + i * PERIOD / 10 for i in range(10)]
    with pytest.raises(ValueError):
        mux.input_offsets(rises[:9], PERIOD)
    rises[4] = rises[4][:2]
    with pytest.raises(ValueError):
        mux.input_offsets(rises, PERIOD)


# Fit with the block runs stood in for

def band_curve(band, vctrl):
    return 750e6 * (1 - 0.035 * (band - 3)) + 250e6 * (np.asarray(vctrl) - 0.85)


@pytest.fixture
def fake_runs(monkeypatch, tmp_path):
    calls = []

    def ring_points(env, name, points, temp=None):
        calls.append((name, env["temp"] if temp is None else temp, list(points)))
        shift = 400e6 if temp == 125.0 and env.get("hot_misses") else 0.0
        return np.array([float(band_curve(band, v)) + shift for band, v in points])

    monkeypatch.setattr(bench, "ring_points", ring_points)
    monkeypatch.setattr(bench, "pump_parts", lambda env, code, lock_v: (40e-6, 41e-6, 250e-12, 260e-12, 0.0))
    monkeypatch.setattr(bench, "filter_part", lambda env: ((11e3, 240e-12, 6e-12), 0.0))
    monkeypatch.setattr(bench, "phase_part", lambda env, band, lock_v: (np.zeros(10), {"phases": "none"}))
    monkeypatch.setattr(bench, "mux_part", lambda env: ((np.zeros(10), {"mux": "none"}), 0.0))
    env = {"header": "h", "netlist": "n", "dir": str(tmp_path), "corner": "tt", "vdd": 1.8, "temp": 25.0}
    return env, calls


def test_fit_searches_at_the_mid_tap_then_sweeps_the_kept_band_and_the_other_end(fake_runs):
    env, calls = fake_runs
    started = []
    params = bench.fit(env, on_loop=started.append)
    print("ring runs %s" % [(name, temp, len(points)) for name, temp, points in calls])
    search, curve, there = calls
    assert search == ("search", 25.0, [(band, 0.85) for band in range(8)])
    assert curve[:2] == ("curve", 25.0) and [v for _, v in curve[2]] == [0.5, 0.6, 0.7, 1.0, 1.1, 1.2]
    assert {band for band, _ in curve[2]} == {3}
    assert there[1] == 125.0 and len(there[2]) == 7
    assert params.band == 3 and params.other_temp == 125.0
    assert [band for band in range(8) if params.frequency[band] is not None] == [3]
    assert params.frequency[3] == pytest.approx(list(band_curve(3, params.vctrl)))
    assert len(started) == 1 and started[0].icp_up == 40e-6 and started[0].reset_down == 260e-12


def test_grid_holds_the_three_taps_at_every_supply():
    for vdd in (1.71, 1.8, 1.89):
        points = bench.grid(vdd)
        assert np.all(np.diff(points) > 0)
        for fraction in (0.70, 0.85, 1.00):
            assert np.min(np.abs(points - fraction * vdd / 1.8)) < 1e-6
        assert points[bench.MID] == pytest.approx(0.85 * vdd / 1.8)


def test_sample_fit_leaves_out_the_other_end(fake_runs):
    env, calls = fake_runs
    params = bench.fit(env, other_end=False)
    assert [name for name, _, _ in calls] == ["search", "curve"]
    assert params.other_frequency is None and params.band == 3


def test_fit_from_a_search_sweeps_the_kept_band_only(fake_runs):
    env, calls = fake_runs
    search = {band: float(band_curve(band, 0.85)) for band in range(8)}
    params = bench.fit(env, search=search, bands=[3], jobs=1)
    print("ring runs %s" % calls)
    (name, temp, points), = calls
    assert name == "curve" and temp == 25.0 and points == [(3, v) for v in bench.grid(1.8)]
    assert params.band == 3 and params.other_frequency is None
    assert [band for band in range(8) if params.frequency[band] is not None] == [3]

    # A loop band other than the kept one is swept as well
    calls.clear()
    params = bench.fit(env, search=search, bands=[4], jobs=1)
    (name, temp, points), = calls
    assert sorted({band for band, _ in points}) == [3, 4] and len(points) == 14
    assert params.band == 3 and params.frequency[4] is not None


def test_fit_from_a_garbled_search_fails(fake_runs):
    env, _ = fake_runs
    with pytest.raises((KeyError, ValueError)):
        bench.fit(env, search={band: 750e6 for band in range(7)}, bands=[3], jobs=1)
    with pytest.raises(ValueError):
        bench.fit(env, search={band: float("nan") for band in range(8)}, bands=[3], jobs=1)


def test_a_dead_band_counts_zero_and_a_curve_that_stops_fails(fake_runs, monkeypatch):
    env, calls = fake_runs

    def ring_points(env, name, points, temp=None):
        calls.append(name)
        values = np.array([float(band_curve(band, v)) for band, v in points])
        if name == "search":
            values[0] = np.nan
        else:
            values[0] = np.nan if env.get("stops") else values[0]
        return values

    monkeypatch.setattr(bench, "ring_points", ring_points)
    assert bench.fit(env, other_end=False).band == 3
    env["stops"] = True
    with pytest.raises(ValueError):
        bench.fit(env, other_end=False)


def test_ring_control_pads_every_vector_by_one():
    control = bench.ring_control([(5, 0.85)], 20e-12, 10e-9, ["p0", "p3"])
    print(control)
    assert "let count = 1" in control
    assert "compose bit0 values 1 0" in control and "compose bit1 values 0 0" in control
    assert "compose bit2 values 1 0" in control and "compose volts values 0.85 0" in control
    assert "set waves = ( v(p0) v(p3) )" in control


def test_run_deck_fails_without_its_output(monkeypatch, tmp_path):
    monkeypatch.setattr(bench.ringsim, "run_ngspice", lambda deck, log: None)
    env = {"header": "h.spice", "netlist": "n.spice", "dir": str(tmp_path), "vdd": 1.8, "temp": 25.0}
    with pytest.raises(bench.ringsim.SimulationError):
        bench.run_deck(env, "lpf", "model_lpf.sp", outputs=["lpf_ac"])
    text = (tmp_path / "lpf" / "run.sp").read_text()
    assert ".include h.spice" in text and text.rstrip().endswith(".end")
    assert "model_lpf.sp" in text and ".temp 25" in text


def test_report_keeps_the_other_figures_when_the_other_end_misses_750_mhz(fake_runs, capsys):
    env, _ = fake_runs
    env["hot_misses"] = True
    params = bench.fit(env)
    assert bench.report(params) == []
    printed = capsys.readouterr().out
    print(printed)
    assert "bandwidth_mhz = " in printed and "ssc_dj_ps = " in printed
    assert "bandwidth_other_end_mhz = " not in printed
    assert "bandwidth_other_end_mhz not measured" in printed
