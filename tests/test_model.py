"""Tests of the edge-by-edge model and its comparison"""

import dataclasses
import json
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import compare, params, rules
from model.loop import LoopModel, code_for, search_and_trim


@pytest.fixture(scope="module")
def plan():
    return params.nominal()


def test_locked_loop_holds_its_phase(plan):
    model = LoopModel(plan)
    model.run_until(4e-6)
    errors = model.phase_errors()
    assert len(errors) == pytest.approx(100, abs=2)
    assert np.max(np.abs(errors[-20:])) < 5e-12
    assert model.vctrl == pytest.approx(plan.lock_vctrl(), abs=1e-3)


def test_events_come_in_time_order(plan):
    model = LoopModel(plan)
    events = model.run_until(1e-6)
    times = [event.time for event in events]
    assert np.all(np.diff(times) >= 0)
    ticks = [event for event in events if event.kind == "tick"]
    assert np.mean(np.diff([event.time for event in ticks])) == pytest.approx(1 / 75e6, rel=1e-3)
    assert sum(event.fb for event in ticks) == pytest.approx(25, abs=1)


def test_reference_lead_gives_up_pulses(plan):
    model = LoopModel(plan)
    model.reference_phase = lambda n: -1e-9 if n > 0 else 0.0
    pulses = [e for e in model.run_until(0.2e-6) if e.kind == "pulses"]
    second = pulses[1]
    assert second.phase_error == pytest.approx(1e-9, rel=0.02)
    assert second.up_width == pytest.approx(1e-9 + plan.reset_up, rel=0.02)
    assert second.down_width == pytest.approx(plan.reset_down, rel=1e-6)


def test_held_vco_runs_fast_whatever_the_pump(plan):
    model = LoopModel(plan)
    model.set_vco(hold=0.009)
    events = model.run_until(2e-6)
    ticks = [e.time for e in events if e.kind == "tick"]
    assert 10 / np.mean(np.diff(ticks)) == pytest.approx(750e6 * 1.009, rel=1e-6)


def test_gain_override_moves_the_trim_code(plan):
    for gain, fails in ((110e6, True), (250e6, False), (640e6, True)):
        model = LoopModel(plan)
        model.set_vco(gain=gain)
        low, high = model.frequency(0.70), model.frequency(1.00)
        assert (high - low) / 0.3 == pytest.approx(gain)
        from model import trim
        assert trim.trim_code_from_frequencies(low, high)[1] is fails


def test_cal_pulls_vctrl_to_the_tap(plan):
    model = LoopModel(plan, vctrl=0.6)
    model.cal = "high"
    model.run_until(32e-6)
    assert model.vctrl == pytest.approx(1.0, abs=1e-3)
    assert model.vc1 == pytest.approx(1.0, abs=1e-3)


def test_forward_step_shortens_the_tick_period(plan):
    model = LoopModel(plan)
    model.closed = False
    first = model.run_until(50e-9)
    model.set_select(0, 4, 1)
    ticks = [e.time for e in first + model.run_until(100e-9) if e.kind == "tick"]
    periods = np.diff(ticks) * 750e6
    assert sorted(np.round(periods, 3))[:2] == [9.9, 10.0]


def test_spread_depth_follows_the_profile(plan):
    model = LoopModel(plan)
    logic = model.use_logic()
    model.run_until(40e-6)
    assert np.mean(logic.k_history[:825]) == pytest.approx(0.72, abs=0.01)


def test_code_for_picks_band_and_trim(plan):
    band, code, fail = code_for(plan)
    assert (band, fail) == (3, False)
    assert code == 12


def test_parameters_survive_json(tmp_path, plan):
    path = tmp_path / "tt.json"
    plan.to_json(path)
    assert params.LoopParams.from_json(path) == plan


def test_garbled_parameters_fail(tmp_path, plan):
    with pytest.raises(ValueError):
        dataclasses.replace(plan, c1_f=float("nan"))
    with pytest.raises(ValueError):
        dataclasses.replace(plan, frequency=plan.frequency[:7])
    data = dataclasses.asdict(plan)
    data["kvco"] = 1
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        params.LoopParams.from_json(path)


def test_comparison_with_itself_is_zero(plan):
    record = compare.step_record(plan)
    result = compare.compare(record, plan)
    assert result["error_pct"] < 0.1
    assert result["zero_hz"] == pytest.approx(60.3e3, rel=0.01)
    assert 0.5e6 < result["crossover_hz"] < 1e6


def test_comparison_sees_a_low_loop_gain(plan):
    record = compare.step_record(plan, icp_scale=0.7)
    assert compare.compare(record, plan)["error_pct"] == pytest.approx(17, abs=2)


def test_comparison_sign_matters(plan):
    record = compare.step_record(plan)
    record["phase_errors"][1:] = -record["phase_errors"][1:]
    assert compare.compare(record, plan)["error_pct"] > 150


def test_comparison_rejects_garbled_records(plan):
    record = compare.step_record(plan, cycles=10)
    for name in ("ref_times", "phase_errors", "vctrl"):
        broken = dict(record)
        del broken[name]
        with pytest.raises(ValueError):
            compare.compare(broken, plan)
    broken = dict(record, phase_errors=record["phase_errors"][:-1])
    with pytest.raises(ValueError):
        compare.compare(broken, plan)
    broken = dict(record, ref_times=np.where(np.arange(10) == 3, np.nan, record["ref_times"]))
    with pytest.raises(ValueError):
        compare.compare(broken, plan)


def test_mux_delay_moves_the_stepped_period(plan):
    delays = [0.0] * 10
    delays[9] = 20e-12
    model = LoopModel(dataclasses.replace(plan, mux_delay=delays))
    model.closed = False
    first = model.run_until(50e-9)
    model.set_select(0, 4, 1)
    ticks = [e.time for e in first + model.run_until(100e-9) if e.kind == "tick"]
    stepped = min(np.diff(ticks))
    assert stepped == pytest.approx(9.9 / 750e6 + 20e-12, abs=0.5e-12)


def test_search_reads_the_mid_tap_frequencies(plan):
    mid = [np.interp(0.85, plan.vctrl, curve) for curve in plan.frequency]
    kept_only = [None] * 3 + [plan.frequency[3]] + [None] * 4
    assert search_and_trim(plan.vctrl, kept_only, plan.vdd, mid) == code_for(plan)

    # Lift every band by 3.5 %, so that band 4 comes closest and its curve is missing
    lifted = [f * 1.035 for f in mid]
    with pytest.raises(ValueError):
        search_and_trim(plan.vctrl, kept_only, plan.vdd, lifted)
    assert search_and_trim(plan.vctrl, plan.frequency, plan.vdd, lifted)[0] == 4
    with pytest.raises(ValueError):
        search_and_trim(plan.vctrl, kept_only, plan.vdd)


def test_partial_table_holds_the_kept_band_only(tmp_path, plan):
    partial = dataclasses.replace(plan, frequency=[None] * 3 + [plan.frequency[3]] + [None] * 4)
    assert partial.lock_vctrl() == pytest.approx(plan.lock_vctrl())
    with pytest.raises(ValueError):
        partial.curve(band=2)
    path = tmp_path / "partial.json"
    partial.to_json(path)
    assert params.LoopParams.from_json(path) == partial

    # The kept band's curve must be there, and the others must still fit the grid
    with pytest.raises(ValueError):
        dataclasses.replace(plan, frequency=plan.frequency[:3] + [None] + plan.frequency[4:])
    with pytest.raises(ValueError):
        dataclasses.replace(partial, frequency=partial.frequency[:4] + [plan.frequency[4][:5]] + [None] * 3)


def test_gain_is_the_local_slope_between_grid_points(plan):
    print("local gain on a bent curve, lock just above the 0.85 V point")
    grid = np.array([0.5, 0.6, 0.7, 0.85, 1.0, 1.1, 1.2])
    slope, bend, lock = 280e6, -150e6, 0.8519

    # Bend the curve so that the segment above the lock point is 8 % flatter than the curve there
    curve = 750e6 + slope * (grid - lock) + bend * ((grid - 0.85) ** 2 - (lock - 0.85) ** 2)
    bent = dataclasses.replace(plan, vctrl=list(grid), frequency=[list(curve)] * 8)
    true_slope = slope + 2 * bend * (lock - 0.85)
    segment = (curve[4] - curve[3]) / 0.15
    assert abs(segment / true_slope - 1) > 0.07
    assert bent.lock_vctrl() == pytest.approx(lock, abs=0.2e-3)
    assert bent.local_gain(lock) == pytest.approx(true_slope, rel=0.01)
    assert bent.local_gain(0.95) == pytest.approx(slope + 2 * bend * 0.10, rel=0.01)
    assert compare.loop_figures(bent)["kvco_hz_per_v"] == pytest.approx(true_slope, rel=0.01)

    # The event model takes the same slope
    model = LoopModel(bent)
    step = 1e-3
    assert (model.frequency(lock + step) - model.frequency(lock - step)) / (2 * step) == \
        pytest.approx(true_slope, rel=0.01)
    assert model._law(lock)[1] == pytest.approx(true_slope, rel=0.01)


def test_local_gain_fails_on_a_garbled_curve(plan):
    with pytest.raises(ValueError):
        params.Law([0.5, 0.6, 0.6], [1e8, 2e8, 3e8])
    with pytest.raises(ValueError):
        params.Law([0.5, 0.6, 0.7], [1e8, float("nan"), 3e8])
    with pytest.raises(ValueError):
        params.Law([0.5, 0.6, 0.7], [7e8, 7.2e8, 7.4e8]).solve(750e6)
