"""Calibration, pump-current and bias start-up measurement tests"""

import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import biasstart  # noqa: E402
import calsettle  # noqa: E402
import cpdc  # noqa: E402

US = 1e-6


def settling(tau, step=0.3, start=32 * US, stop=64 * US, initial=0.85):
    t = np.linspace(start, stop, 4001)
    return t, initial - step * (1 - np.exp(-(t - start) / tau))


def write_columns(path, columns):
    with open(path, "w") as handle:
        for row in zip(*columns):
            handle.write(" ".join("%.10e" % value for value in row) + "\n")


def test_fitted_tau_known_exponential():
    print("fitting 4 us and 2 us settling")
    for tau in (4 * US, 2 * US):
        t, v = settling(tau)
        fitted = calsettle.settle_tau(t, v, t[0], t[-1], 0.85 - 0.3)
        assert fitted == pytest.approx(tau, rel=0.01)


def test_fitted_tau_rising_step():
    t, v = settling(3 * US, step=-0.3)
    assert calsettle.settle_tau(t, v, t[0], t[-1], 0.85 + 0.3) == pytest.approx(3 * US, rel=0.01)


def test_fitted_tau_rejects_flat_wave():
    t = np.linspace(0, 32 * US, 100)
    with pytest.raises(ValueError):
        calsettle.settle_tau(t, np.full_like(t, 0.85), 0, 32 * US, 0.85)


def test_63_percent_point():
    t, v = settling(4 * US)
    assert calsettle.crossing_63(t, v, t[0], t[-1], 0.85, 0.55) == pytest.approx(4 * US, rel=0.01)
    with pytest.raises(ValueError):
        calsettle.crossing_63(t, v, t[0], t[-1], 0.85, 0.0)


def test_cal_error_takes_worst_in_either_order():
    print("worst tap error, both orders")
    targets = [0.85, 0.70, 1.00]
    assert calsettle.cal_error([0.8502, 0.7009, 1.0], targets) == pytest.approx(0.9e-3)
    assert calsettle.cal_error([0.8509, 0.7002, 1.0], targets) == pytest.approx(0.9e-3)
    assert calsettle.cal_error([0.85, 0.70, 0.9990], targets) == pytest.approx(1.0e-3)
    with pytest.raises(ValueError):
        calsettle.cal_error([0.85, 0.70], targets)
    with pytest.raises(ValueError):
        calsettle.cal_error([0.85, np.nan, 1.0], targets)


def test_tap_voltage_is_a_share_of_vtop():
    print("taps of the 24-unit ladder on vtop")
    assert calsettle.tap_voltage(1.2, 17) == pytest.approx(0.85)
    assert calsettle.tap_voltage(1.2, 14) == pytest.approx(0.70)
    assert calsettle.tap_voltage(1.19, 20) == pytest.approx(1.19 * 20 / 24)
    assert [units for _, units in calsettle.TAPS] == [17, 14, 20]


def test_vtop_that_puts_a_tap_outside_the_window_fails():
    print("refusing a vtop whose taps leave the 0.5 to 1.2 V window at a count")
    for value in (1.19, 1.2223, 1.2988, 0.86, 1.43):
        assert calsettle.checked_vtop(value) == pytest.approx(value)
    for value in (0.0, 0.6, 0.85, 1.45, 1.8, np.nan, np.inf):
        with pytest.raises(ValueError):
            calsettle.checked_vtop(value)


def test_mean_power_over_the_window():
    print("mean supply power over the last part of a run, good and broken")
    t = np.linspace(0, 10 * US, 101)
    power = np.where(t < 6 * US, 1e-3, 2e-4)
    assert calsettle.mean_power(t, power, 6 * US) == pytest.approx(2e-4)
    assert calsettle.mean_power(t, power[::-1], 6 * US) == pytest.approx(1e-3)
    with pytest.raises(ValueError):
        calsettle.mean_power(t, power, 10.5 * US)
    with pytest.raises(ValueError):
        calsettle.mean_power(t, -power, 6 * US)
    for token in (np.nan, np.inf):
        broken = power.copy()
        broken[-1] = token
        with pytest.raises(ValueError):
            calsettle.mean_power(t, broken, 6 * US)


def test_value_at_outside_run_fails():
    t = np.linspace(0, 1, 11)
    assert calsettle.value_at(t, 2 * t, 0.55) == pytest.approx(1.1)
    with pytest.raises(ValueError):
        calsettle.value_at(t, t, 1.5)


def test_benches_share_one_wrdata_reader(tmp_path):
    print("reading wrdata files through the shared reader, good and garbled")
    assert calsettle.read_wrdata is cpdc.read_wrdata is biasstart.read_wrdata
    t = np.linspace(0, 1e-6, 20)
    good = tmp_path / "good.dat"
    write_columns(good, [t, t * 2, t, t * 3])
    time, (a, b) = calsettle.read_wrdata(str(good), 2)
    assert np.allclose(a, 2 * time) and np.allclose(b, 3 * time)
    with pytest.raises(ValueError):
        calsettle.read_wrdata(str(good), 3)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time value\n1 2\n")
    with pytest.raises(ValueError):
        calsettle.read_wrdata(str(garbled), 1)
    with pytest.raises(ValueError):
        calsettle.read_wrdata(str(tmp_path / "missing.dat"), 1)
    broken = tmp_path / "broken.dat"
    write_columns(broken, [t, np.where(t == t[7], np.nan, t), t, t])
    with pytest.raises(ValueError):
        calsettle.read_wrdata(str(broken), 2)


def test_match_percent_both_orders():
    print("up/down match, both orders")
    up = np.array([50.0, 50.0, 51.0]) * 1e-6
    down = np.array([50.0, 49.0, 50.0]) * 1e-6
    assert cpdc.match_percent(up, down) == pytest.approx(100 / 49.5, rel=1e-6)
    assert cpdc.match_percent(down, up) == pytest.approx(100 / 49.5, rel=1e-6)
    with pytest.raises(ValueError):
        cpdc.match_percent(up, down[:2])
    with pytest.raises(ValueError):
        cpdc.match_percent(up, -up)


@pytest.mark.parametrize("position", [0, 1, 2])
def test_match_percent_fails_on_a_non_finite_point(position):
    up = np.array([50.0, 50.0, 51.0]) * 1e-6
    down = np.array([50.0, 49.0, 50.0]) * 1e-6
    for token in (np.nan, np.inf):
        broken = up.copy()
        broken[position] = token
        with pytest.raises(ValueError):
            cpdc.match_percent(broken, down)
        with pytest.raises(ValueError):
            cpdc.match_percent(down, broken)


@pytest.mark.parametrize("position", [0, 1, 2])
def test_worst_of_fails_where_max_would_drop_a_nan(position):
    print("worst of a sweep with a nan at position %d" % position)
    assert max(0.0, float("nan")) == 0.0
    values = [1.5, 3.0, 2.0]
    assert cpdc.worst_of(values) == 3.0
    assert cpdc.worst_of(values[::-1]) == 3.0
    values[position] = float("nan")
    with pytest.raises(ValueError):
        cpdc.worst_of(values)
    with pytest.raises(ValueError):
        cpdc.worst_of(values[::-1])
    with pytest.raises(ValueError):
        cpdc.worst_of([])


@pytest.mark.parametrize("position", [0, 1000, -1])
def test_cal_error_and_settling_fail_on_a_non_finite_point(position):
    with pytest.raises(ValueError):
        samples = [0.85, 0.70, 1.00]
        samples[position % 3] = np.nan
        calsettle.cal_error(samples, [0.85, 0.70, 1.00])
    with pytest.raises(ValueError):
        calsettle.cal_error([0.85, 0.70, 1.00], [0.85, np.nan, 1.00])
    t, v = settling(3 * US)
    v[position] = np.nan
    with pytest.raises(ValueError):
        calsettle.settle_tau(t, v, t[0], t[-1], 0.55)
    with pytest.raises(ValueError):
        calsettle.crossing_63(t, v, t[0], t[-1], 0.85, 0.55)
    with pytest.raises(ValueError):
        calsettle.value_at(t, v, t[position])


@pytest.mark.parametrize("position", [0, 1000, -1])
def test_settle_time_fails_on_a_non_finite_point(position):
    t = np.linspace(0, 20 * US, 2001)
    current = 10e-6 * (1 - np.exp(-np.maximum(t - 1 * US, 0) / (0.5 * US)))
    for token in (np.nan, np.inf):
        broken = current.copy()
        broken[position] = token
        with pytest.raises(ValueError):
            biasstart.settle_time(t, broken, 0.02)


def test_settle_time_against_a_given_final_value():
    print("timing a start with a slow tail against its settled value")
    t = np.linspace(0, 200 * US, 20001)
    fast = 1 - np.exp(-np.maximum(t - 1 * US, 0) / (0.5 * US))
    tail = 0.05 * np.exp(-t / (50 * US))
    current = 10e-6 * (fast - tail)
    expected = 50 * US * np.log(0.05 / 0.02)
    assert biasstart.settle_time(t, current, 0.02, 10e-6) == pytest.approx(expected, abs=0.1 * US)
    assert biasstart.settle_time(t, current, 0.02) < expected
    with pytest.raises(ValueError):
        biasstart.settle_time(t[:2001], current[:2001], 0.02, 10e-6)
    for final in (0.0, np.nan, np.inf):
        with pytest.raises(ValueError):
            biasstart.settle_time(t, current, 0.02, final)


def test_settle_time_of_a_start_up():
    t = np.linspace(0, 20 * US, 2001)
    current = 10e-6 * (1 - np.exp(-np.maximum(t - 1 * US, 0) / (0.5 * US)))
    expected = 1 * US + 0.5 * US * np.log(50)
    assert biasstart.settle_time(t, current, 0.02) == pytest.approx(expected, abs=0.02 * US)
    late = np.where(t < 19 * US, 1e-6, 10e-6)
    with pytest.raises(ValueError):
        biasstart.settle_time(t, late, 0.02)


@pytest.mark.parametrize("value", [None, "", "  "])
def test_standard_cells_need_the_kit(monkeypatch, value):
    print("refusing a missing or empty PDK_ROOT, PDK_ROOT=%r" % value)
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    with pytest.raises(ValueError, match="PDK_ROOT is not set"):
        calsettle.standard_cells()


def test_standard_cells_follow_the_kit(monkeypatch, tmp_path):
    print("finding the standard cells under PDK_ROOT")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    path = calsettle.standard_cells()
    assert path.startswith(str(tmp_path))
    assert path.endswith("sky130_fd_sc_hd.spice")


# Decks

def test_cpdc_deck_writes_every_code_and_state():
    print("checking that the cpdc deck sweeps 0.5 to 1.2 V and writes each code and state the bench reads")
    deck = open(cpdc.DECK).read()
    for code in cpdc.CODES:
        for state in cpdc.STATES:
            assert deck.count("wrdata %s_%d.dat i(vc) v(xcp.dummy)" % (state, code)) == 1
    assert deck.count("dc vc 0.5 1.200001 0.05") == len(cpdc.CODES) * len(cpdc.STATES)
    text = cpdc.deck_text("h.spice", "n.spice", "s.spice", 1.71)
    assert ".param vdd=1.71" in text and text.index(".include s.spice") < text.index(".include %s" % cpdc.DECK)


def test_cpdc_deck_sets_the_trim_bits_of_each_code():
    print("checking the trim inverter inputs of each code in the cpdc deck")
    blocks = open(cpdc.DECK).read().split("* code ")[1:]
    assert [int(block.split()[0]) for block in blocks] == list(cpdc.CODES)
    for code, block in zip(cpdc.CODES, blocks):
        for bit in range(5):
            level = "0" if (code >> bit) & 1 else "$&vdd"
            assert "alter vit%d dc = %s\n" % (bit, level) in block


def test_calsettle_run_file_sets_the_bench():
    print("checking the calsettle run file's parameters")
    text = calsettle.deck_text("h.spice", "n.spice", "s.spice", 1.8)
    words = dict(word.split("=") for line in text.splitlines() if line.startswith(".param ")
                 for word in line.split()[1:])
    assert float(words["hold"]) == calsettle.HOLD and float(words["wait"]) == calsettle.WAIT
    assert calsettle.WAIT >= 640 * US
    assert float(words["stop"]) == pytest.approx(calsettle.WAIT + 3 * calsettle.HOLD + 1e-6)
    assert [int(words["trim%d" % bit]) for bit in range(5)] == [0, 0, 1, 1, 0]
    assert float(words["max_step"]) == calsettle.MAX_STEP
    assert text.strip().endswith(".end") and ".include %s" % calsettle.DECK in text


def test_calsettle_deck_changes_taps_after_the_bias_wait():
    print("checking that the calsettle deck holds the mid tap through the bias wait")
    deck = open(calsettle.DECK).read()
    selects = [line for line in deck.splitlines() if line.startswith(("vnsl ", "vnsh "))]
    assert len(selects) == 2
    for line in selects:
        times = re.findall(r"\{[^}]*\}|\S+", line.split("pwl(")[1].rstrip(")"))[0::2]
        assert times[0] == "0" and len(times) >= 3
        assert all(time.startswith("{wait + ") for time in times[1:])


def test_calsettle_deck_counts_the_ladder_from_vdd():
    print("checking that the bias power takes the ladder's current at vdd and leaves out the regulator")
    deck = open(calsettle.DECK).read()
    assert "xbias vddb 0 vtopb " in deck and "vtopm vtop vtopb 0" in deck
    assert "xreg vddr 0 nbias vring vtop ring_reg" in deck
    assert "let pbias_w = -i(vddb) * v(vddb)" in deck
    assert "let pladder_w = i(vtopm) * v(vddr)" in deck
    assert "wrdata calsettle.dat v(vctrl) v(vcal) v(vtop) pbias_w pladder_w pcp_w" in deck


def test_biasstart_run_files_set_each_start():
    print("checking the ramp and zero-current starts of the bias start-up run files")
    ramp = biasstart.deck_text("h.spice", "n.spice", 1.71, "ramp")
    zero = biasstart.deck_text("h.spice", "n.spice", 1.71, "zero")
    assert "v0=0 zero=0" in ramp and ".ic" not in ramp
    assert "v0=1.71 zero=1" in zero
    assert ".ic v(xbias.nbias)=0 v(xbias.pbias)=1.71 v(xbias.sx)=1.71" in zero
    for text in (ramp, zero):
        assert ".include %s" % biasstart.DECK in text and text.strip().endswith(".end")
    deck = open(biasstart.DECK).read()
    assert "tran 1n $&stop 0 $&max_step uic" in deck and "wrdata start.dat" in deck


def test_biasstart_ladder_reads_each_tap_unloaded_and_loaded():
    print("checking that the ladder deck echoes every tap the bench reads")
    deck = open(biasstart.LADDER_DECK).read()
    for name in biasstart.TAPS:
        for current in (0, 1):
            assert deck.count("echo vcal_%s_%d $&v(vcal)" % (name, current)) == 1
        assert deck.count("echo vtop_%s_0 $&v(vtop)" % name) == 1
    assert deck.count("echo bias_core $&core") == 1
    assert deck.index("echo bias_core") < deck.index("alter itest dc = 1e-06")
    assert deck.count("op\n") == 2 * len(biasstart.TAPS)
