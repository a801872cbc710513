"""Ring simulation helpers"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import ringsim
import ring
import vco

VDD = 1.8

# A stand-in ring for the deck tests: p0 follows vctrl through a divider, so it never toggles
DEAD_RING = """* dead ring
.subckt bias vdd vss sel_lo sel_hi nbias pbias vref vcal
rb vdd nbias 100k
.ends bias
.subckt ring vdd vss nbias vctrl b0 b1 b2 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9
r0 vctrl p0 1k
r1 p0 vss 1k
rt t0 vss 1k
rc c0 vss 1k
rt1 t1 vss 1k
rc1 c1 vss 1k
rt2 t2 vss 1k
rc2 c2 vss 1k
rt3 t3 vss 1k
rc3 c3 vss 1k
rt4 t4 vss 1k
rc4 c4 vss 1k
.ends ring
"""

def square(frequency, duration=12e-9, step=5e-12, high=VDD, delay=0.0):
    t = np.arange(0, duration, step)
    v = np.where(((t - delay) * frequency) % 1 < 0.5, high, 0.0)
    return t, v


# Frequency from a wave

def test_frequency_of_square_wave():
    print("checking the frequency of a 750 MHz square wave")
    t, v = square(750e6)
    assert ringsim.frequency_of(t, v, VDD) == pytest.approx(750e6, rel=2e-3)


def test_frequency_of_sine_catches_factor_two():
    print("checking a 375 MHz sine against 750 MHz")
    t = np.arange(0, 20e-9, 5e-12)
    v = VDD / 2 * (1 + np.sin(2 * np.pi * 375e6 * t))
    f = ringsim.frequency_of(t, v, VDD)
    assert f == pytest.approx(375e6, rel=2e-3)
    assert abs(f - 750e6) > 100e6


def test_frequency_of_dead_ring_is_nan():
    print("checking a flat wave and a small ripple give NaN")
    t = np.arange(0, 12e-9, 5e-12)
    assert np.isnan(ringsim.frequency_of(t, np.full(len(t), 0.9), VDD))
    ripple = 0.9 + 0.05 * np.sin(2 * np.pi * 750e6 * t)
    assert np.isnan(ringsim.frequency_of(t, ripple, VDD))


def test_frequency_of_start_up_only_is_nan():
    print("checking a ring that stops after its start-up gives NaN")
    t, v = square(750e6)
    v[t > 3e-9] = 0.0
    assert np.isnan(ringsim.frequency_of(t, v, VDD))


def test_frequency_of_rejects_garbage():
    print("checking a garbled trace fails")
    t, v = square(750e6)
    v[100] = np.nan
    with pytest.raises(ValueError):
        ringsim.frequency_of(t, v, VDD)
    with pytest.raises(ValueError):
        ringsim.frequency_of(t[:3], v[:3], VDD)


# Band search

def test_search_band_picks_closest_in_both_orders():
    print("checking the search keeps the band closest to 750 MHz")
    assert ringsim.search_band({0: 800e6, 1: 760e6, 2: 745e6, 3: 700e6}) == 2
    assert ringsim.search_band({0: 800e6, 1: 753e6, 2: 740e6, 3: 700e6}) == 1


def test_search_band_skips_dead_bands():
    print("checking a dead band is never kept")
    assert ringsim.search_band({0: np.nan, 1: 700e6}) == 1
    with pytest.raises(ValueError):
        ringsim.search_band({0: np.nan, 1: np.nan})


def test_bracket_band_agrees_with_the_whole_search():
    print("checking the bisection against the rule over every band, for targets across and beyond the bands")
    bands = {code: 900e6 - 30e6 * code for code in range(8)}
    for target in np.arange(650e6, 950e6, 7e6):
        runs = []

        def frequency_at(code):
            runs.append(code)
            return bands[code]

        band, table = ringsim.bracket_band(frequency_at, target=target)
        assert band == ringsim.search_band(bands, target)
        assert len(runs) == len(set(runs)) <= 5
        assert all(table[code] == bands[code] for code in table)


def test_bracket_band_keeps_the_closer_of_the_pair_in_both_orders():
    print("checking that the closer band of the bracketing pair wins, above and below")
    for above, below, expected in ((752e6, 700e6, 3), (790e6, 748e6, 4)):
        bands = {0: 900e6, 1: 850e6, 2: 800e6, 3: above, 4: below, 5: 650e6, 6: 600e6, 7: 550e6}
        band, _ = ringsim.bracket_band(lambda code: bands[code])
        assert band == expected


def test_bracket_band_runs_every_band_on_a_dead_or_unordered_band():
    print("checking that a dead band or a faster slow band sends the search through every band")
    bands = {code: 900e6 - 30e6 * code for code in range(8)}
    bands[3] = np.nan
    band, table = ringsim.bracket_band(lambda code: bands[code])
    assert sorted(table) == list(range(8)) and band == 5
    bands = {code: 920e6 - 20e6 * code for code in range(7)}
    bands[7] = 810e6
    band, table = ringsim.bracket_band(lambda code: bands[code])
    assert sorted(table) == list(range(8)) and band == 6


def test_mid_tap_follows_vdd():
    print("checking the mid tap scales with vdd")
    assert ringsim.mid_tap(1.8) == pytest.approx(0.85)
    assert ringsim.mid_tap(1.71) == pytest.approx(0.8075)


# Solving a curve

def test_reach_inside():
    print("checking interpolation on a rising curve")
    v = np.array([0.5, 0.7, 0.9, 1.1])
    f = np.array([650e6, 700e6, 760e6, 820e6])
    assert ringsim.reach(v, f, 730e6) == pytest.approx(0.8)


def test_reach_extrapolates_both_ends():
    print("checking extrapolation below and above a curve")
    v = np.array([0.5, 0.7, 0.9, 1.1])
    f = np.array([650e6, 700e6, 760e6, 820e6])
    assert ringsim.reach(v, f, 600e6) == pytest.approx(0.3)
    assert ringsim.reach(v, f, 850e6) == pytest.approx(1.2)


def test_reach_needs_two_live_points():
    print("checking a dead curve gives NaN")
    v = np.array([0.5, 0.7, 0.9])
    assert np.isnan(ringsim.reach(v, np.array([np.nan, 700e6, np.nan]), 700e6))


def test_secant_finds_target_by_count():
    print("checking the secant search on a curved gain")
    calls = []

    def curve(v):
        calls.append(v)
        return 500e6 + 300e6 * v + 40e6 * v * v

    v, f = ring.secant(curve, 0.85, curve(0.85), 750e6, 3)
    assert f == pytest.approx(750e6, abs=0.5e6)
    assert len(calls) <= 4


def test_secant_stops_at_its_count():
    print("checking the secant search never passes its step count")
    calls = []

    def flat(v):
        calls.append(v)
        return 700e6 + 10e6 * np.tanh(v)

    ring.secant(flat, 0.85, flat(0.85), 750e6, 3)
    assert len(calls) == 1 + 3


# VCO figures

def test_band_steps_against_slower_band():
    print("checking band steps in both orders")
    steps = vco.band_steps({0: 800e6, 1: 750e6, 2: 720e6})
    assert steps == pytest.approx([800 / 750 - 1, 750 / 720 - 1])
    assert max(vco.band_steps({0: 780e6, 1: 760e6, 2: 700e6})) == pytest.approx(760 / 700 - 1)


def test_hold_margin_known_answer():
    print("checking the hold margin on a straight curve")
    v = np.linspace(0.5, 1.2, 8)
    f = 750e6 + 250e6 * (v - 0.85)
    # 746.4 MHz on the curve raised by 10 MHz sits at 0.7956 V, the nearest to an edge
    margin = vco.hold_margin([(v, f)], 10e6)
    assert margin == pytest.approx(0.7956 - 0.5, abs=1e-6)
    shifted = vco.hold_margin([(v, f), (v, f + 80e6)], 10e6)
    assert shifted == pytest.approx(0.4756 - 0.5, abs=1e-6)


def test_hold_margin_negative_outside():
    print("checking the hold margin goes negative when the curve misses the window")
    v = np.linspace(0.5, 1.2, 8)
    f = 850e6 + 250e6 * (v - 0.85)
    assert vco.hold_margin([(v, f)], 0.0) < 0


def test_grid_holds_mid_tap():
    print("checking the sweep grid holds the mid tap and the window edges")
    points = vco.grid(1.71)
    assert points[0] == pytest.approx(0.5) and points[-1] == pytest.approx(1.2)
    assert np.any(np.isclose(points, 0.8075))
    assert np.all(np.diff(points) > 0)


# Decks and ngspice

def test_sweep_deck_sets_every_point(tmp_path):
    print("checking the sweep deck alters the code and vctrl for each point")
    deck = tmp_path / "sweep.sp"
    ringsim.write_sweep_deck(str(deck), "h.spice", "n.spice", 125, 1.71, [(5, 0.6), (2, 1.1)], "out_")
    text = deck.read_text()
    assert ".temp 125" in text and ".param vdd=1.71" in text
    assert text.index(".include h.spice") < text.index(".temp 125")
    assert "alter vb0 dc = 1.71" in text and "alter vb2 dc = 1.71" in text
    assert "alter vvc dc = 1.1" in text
    assert text.count("tran ") == 2 and "wrdata out_1.txt v(p0)" in text
    assert ".param vdd=1.71 vctrl=0.6 bit0=1 bit1=0 bit2=1" in text
    assert ".include %s" % ringsim.DECK in text
    assert text.index(".param vdd") < text.index(".include %s" % ringsim.DECK) < text.index(".control")


def test_ring_deck_matches_the_deck_lines():
    print("checking that ring.sp and the deck lines of the other benches hold the same devices and start")
    deck = open(ringsim.DECK).read().lower()
    names = {line.split()[0] for line in deck.splitlines() if line[:1].isalpha()}
    lines = [line for line in ringsim.bench_lines(1.8, 5, 0.85) if line[:1].isalpha()]
    assert {line.split()[0] for line in lines} == names
    for node, level in ringsim.START.items():
        assert "v(xring.%s)=%s" % (node, "{vdd}" if level else "0") in deck


def test_sweep_dead_ring_returns_nan(tmp_path):
    print("running ngspice on a ring that cannot oscillate")
    header = tmp_path / "header.spice"
    header.write_text("* empty header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(DEAD_RING)
    result = ringsim.sweep(str(header), str(netlist), str(tmp_path / "run"), 25, VDD,
                           [(0, 0.6), (7, 1.0)], tstop=2e-9, step=20e-12)
    assert len(result) == 2 and np.all(np.isnan(result))


def test_garbled_netlist_fails(tmp_path):
    print("running ngspice on a garbled netlist")
    header = tmp_path / "header.spice"
    header.write_text("* empty header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(DEAD_RING.replace("r1 p0 vss 1k", "r1 p0 vss"))
    with pytest.raises(ringsim.SimulationError):
        ringsim.sweep(str(header), str(netlist), str(tmp_path / "run"), 25, VDD, [(0, 0.6)],
                      tstop=2e-9, step=20e-12)


def test_missing_start_node_fails(tmp_path):
    print("running ngspice on a ring without the start-up nodes")
    header = tmp_path / "header.spice"
    header.write_text("* empty header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(DEAD_RING.replace("rt2 t2 vss 1k", ""))
    with pytest.raises(ringsim.SimulationError):
        ringsim.sweep(str(header), str(netlist), str(tmp_path / "run"), 25, VDD, [(0, 0.6)],
                      tstop=2e-9, step=20e-12)


def test_garbled_wrdata_fails(tmp_path):
    print("checking a garbled data file fails")
    path = tmp_path / "p0.txt"
    path.write_text("0 0.1\n1e-12 garbage\n")
    with pytest.raises(ValueError):
        ringsim.measure.read_wrdata(str(path), 1)


def test_node_wiring_counts_coupling_on_both_nets():
    wiring = ring.node_wiring(os.path.join(os.path.dirname(__file__), "cases", "ring_wiring.spice"))
    assert wiring["t0"] == pytest.approx(3e-15)
    assert wiring["c0"] == pytest.approx(1e-15)
    assert wiring["c4"] == pytest.approx(3.5e-15)
    assert wiring["t1"] == pytest.approx(0.5e-15) and wiring["t2"] == pytest.approx(0.5e-15)
    assert wiring["t3"] == 0.0


def test_node_wiring_without_ring_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt bias a b\nC1 a b 5f\n.ends bias\n")
    with pytest.raises(ValueError):
        ring.node_wiring(str(path))


def test_reach_needs_the_target_inside_the_supply():
    assert ring.reached(0.82, 750.4e6, 1.8)
    assert not ring.reached(0.82, 747.0e6, 1.8)
    assert not ring.reached(50326.7, 750.0e6, 1.8)
    assert not ring.reached(-0.1, 750.0e6, 1.8)
    assert not ring.reached(0.82, float("nan"), 1.8)


def test_bias_added_only_where_missing(tmp_path):
    alone = tmp_path / "ring_only.spice"
    alone.write_text(".subckt ring vdd vss\n.ends ring\n")
    path = ring.with_bias(str(alone), str(tmp_path))
    assert path != str(alone)
    text = open(path).read()
    assert ".subckt ring" in text and ".subckt bias" in text

    both = tmp_path / "both.spice"
    both.write_text(".subckt bias a b\n.ends bias\n.subckt ring vdd vss\n.ends ring\n")
    assert ring.with_bias(str(both), str(tmp_path)) == str(both)


# Worst picks of the ring bench

def test_wire_spread_in_any_order():
    print("checking the wiring spread with the extremes placed first, last and inside")
    assert ring.wire_spread({"t0": 3e-15, "t1": 1e-15, "c0": 2e-15}) == pytest.approx(2e-15)
    assert ring.wire_spread({"t0": 1e-15, "t1": 2e-15, "c0": 3e-15}) == pytest.approx(2e-15)
    assert ring.wire_spread({"t0": 2e-15, "t1": 3.5e-15, "c0": 1e-15, "c1": 2e-15}) == pytest.approx(2.5e-15)
    with pytest.raises(ValueError):
        ring.wire_spread({"t0": 1e-15})
    with pytest.raises(ValueError):
        ring.wire_spread({"t0": 1e-15, "t1": float("nan")})


def duty_wave(duty, frequency=750e6, periods=6, step=2e-12):
    t = np.arange(0, periods / frequency, step)
    return t, np.where((t * frequency + 0.25) % 1 < duty, VDD, 0.0)


def test_worst_duty_is_the_largest_in_both_orders():
    print("checking that the largest duty cycle wins, first and last")
    t, low = duty_wave(0.46)
    _, high = duty_wave(0.53)
    _, middle = duty_wave(0.50)
    assert ring.worst_duty(t, np.array([high, middle, low]), VDD / 2) == pytest.approx(0.53, abs=2e-3)
    assert ring.worst_duty(t, np.array([low, middle, high]), VDD / 2) == pytest.approx(0.53, abs=2e-3)


def phase_edges(shift, pair, periods=6):
    period = 1 / 750e6
    edges = [0.3e-9 + i * period / 10 + np.arange(periods) * period for i in range(10)]
    edges[pair] = edges[pair] + shift
    return edges, period


def test_spacing_figure_keeps_the_worse_of_rising_and_falling_edges():
    print("checking that the worse of the rising and falling spacing errors wins, either way round")
    small, period = phase_edges(3e-12, 4)
    large, _ = phase_edges(-9e-12, 7)
    worst, rising, falling = ring.spacing_figure(small, large, period)
    assert worst == pytest.approx(9e-12, abs=1e-15)
    assert rising[4] - period / 10 == pytest.approx(3e-12, abs=1e-15)
    assert falling[7] - period / 10 == pytest.approx(-9e-12, abs=1e-15)
    worst, rising, falling = ring.spacing_figure(large, small, period)
    assert worst == pytest.approx(9e-12, abs=1e-15)
    assert rising[7] - period / 10 == pytest.approx(-9e-12, abs=1e-15)


# One-process session

def test_session_runs_points_and_keeps_its_commands(tmp_path):
    print("running two points of a dead ring in one ngspice session")
    header = tmp_path / "header.spice"
    header.write_text("* empty header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(DEAD_RING)
    with ringsim.Session(str(header), str(netlist), str(tmp_path / "run"), 25, VDD, "points") as session:
        t, (p0,) = session.run(0, 0.6, 2e-9, 20e-12, ["v(p0)"], "first.txt")
        assert np.isnan(ringsim.frequency_of(t, p0, VDD))
        assert p0[-1] == pytest.approx(0.6 * 1000 / 2100, abs=1e-3)
        t, (p0, vctrl) = session.run(7, 1.0, 2e-9, 20e-12, ["v(p0)", "v(vctrl)"], "second.txt")
        assert p0[-1] == pytest.approx(1000 / 2100, abs=1e-3) and vctrl[-1] == pytest.approx(2000 / 2100, abs=1e-3)
    commands = (tmp_path / "run" / "points.cmd").read_text()
    assert "alter vb2 dc = 1.8" in commands and "alter vvc dc = 1" in commands
    assert commands.count("tran ") == 2
    assert not (tmp_path / "run" / "first.txt").exists()


def test_session_fails_on_a_garbled_netlist(tmp_path):
    print("starting a session on a garbled netlist")
    header = tmp_path / "header.spice"
    header.write_text("* empty header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(DEAD_RING.replace("r1 p0 vss 1k", "r1 p0 vss"))
    with pytest.raises(ringsim.SimulationError):
        with ringsim.Session(str(header), str(netlist), str(tmp_path / "run"), 25, VDD) as session:
            session.run(0, 0.6, 2e-9, 20e-12, ["v(p0)"], "p0.txt")


def test_frequency_of_one_whole_period_when_asked():
    print("checking that one whole period counts when cycles is 1, and a dead ring still reads NaN")
    t, v = square(400e6, duration=4.5e-9, delay=0.3e-9)
    assert np.isnan(ringsim.frequency_of(t, v, VDD, settle=0.0))
    assert ringsim.frequency_of(t, v, VDD, settle=0.0, cycles=1) == pytest.approx(400e6, rel=1e-2)
    flat = np.full_like(t, 0.9)
    assert np.isnan(ringsim.frequency_of(t, flat, VDD, settle=0.0, cycles=1))


def test_bracket_band_runs_close_decisions_again_in_both_orders():
    print("checking that a near tie is decided on the closer measurement, whichever band the quick one favours")
    for above, below in ((762.1e6, 737.8e6), (762.3e6, 737.9e6)):
        precise = {0: 900e6, 1: 850e6, 2: 800e6, 3: 790e6, 4: above, 5: below, 6: 650e6, 7: 600e6}
        for shift in (0.4e6, -0.4e6):
            refined = []

            def refine(code):
                refined.append(code)
                return precise[code]

            band, table = ringsim.bracket_band(lambda code: precise[code] + shift, refine=refine, margin_hz=2e6)
            assert band == ringsim.search_band(precise)
            assert sorted(refined) == [4, 5] and table[4] == precise[4] and table[5] == precise[5]


def test_bracket_band_refines_a_band_near_target_and_nothing_far_from_it():
    print("checking that only decisions within the margin are run again")
    precise = {code: 905e6 - 30e6 * code for code in range(8)}
    refined = []

    def refine(code):
        refined.append(code)
        return precise[code]

    band, _ = ringsim.bracket_band(lambda code: precise[code] + 0.3e6, refine=refine, margin_hz=2e6)
    assert band == 5 and refined == []
    precise[5] = 750.5e6
    band, table = ringsim.bracket_band(lambda code: precise[code] - 0.8e6, refine=refine, margin_hz=2e6)
    assert band == 5 and refined == [5] and table[5] == 750.5e6
