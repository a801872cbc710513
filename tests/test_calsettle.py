"""Calibration, pump-current and bias start-up measurement tests"""

import os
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


def test_tap_voltage_scales_with_supply():
    assert calsettle.tap_voltage(1.71, 0.85) == pytest.approx(0.8075)
    assert calsettle.tap_voltage(1.89, 0.70) == pytest.approx(0.735)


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
    assert float(words["hold"]) == calsettle.HOLD and float(words["stop"]) == pytest.approx(3 * calsettle.HOLD + 1e-6)
    assert [int(words["trim%d" % bit]) for bit in range(5)] == [0, 0, 1, 1, 0]
    assert float(words["max_step"]) == calsettle.MAX_STEP
    assert text.strip().endswith(".end") and ".include %s" % calsettle.DECK in text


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
    assert deck.count("op\n") == 2 * len(biasstart.TAPS)
