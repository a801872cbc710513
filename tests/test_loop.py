"""Loop bench presets and parsing"""

import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import loop
import loop_behav_post

CASES = os.path.join(HERE, "cases")


def linear_curve(vdd, gain, centre_hz=750e6):
    grid = loop.control_grid(vdd)
    return grid, [centre_hz + gain * (v - loop.tap(vdd, 0.85)) for v in grid]


# Trim code

@pytest.mark.parametrize("gain, code", [(200e6, 17), (250e6, 12), (450e6, 3)])
def test_trim_code_known_gains(gain, code):
    print("gain %.0f MHz/V expects code %d" % (gain / 1e6, code))
    assert loop.trim_code(gain) == code


def test_trim_code_keeps_product_near_target():
    for gain in np.linspace(130e6, 600e6, 48):
        code = loop.trim_code(gain)
        product = gain * (8 + code) * loop.UNIT_CURRENT
        neighbours = [gain * (8 + c) * loop.UNIT_CURRENT for c in (code - 1, code + 1) if 0 <= c < 32]
        assert all(abs(product - 12.5e3) <= abs(other - 12.5e3) for other in neighbours)


@pytest.mark.parametrize("garbled", [float("nan"), -250e6, 0.0, "fast", None])
def test_trim_code_rejects_garbled_gain(garbled):
    with pytest.raises((ValueError, TypeError)):
        loop.trim_code(garbled)


# Chord and presets

def test_chord_gain_known_answer():
    assert loop.chord_gain(0.70, 712.5e6, 1.00, 787.5e6) == pytest.approx(250e6)


def test_chord_gain_rejects_swapped_taps_and_falling_curve():
    with pytest.raises(ValueError):
        loop.chord_gain(1.00, 787.5e6, 0.70, 712.5e6)
    with pytest.raises(ValueError):
        loop.chord_gain(0.70, 787.5e6, 1.00, 712.5e6)
    with pytest.raises(ValueError):
        loop.chord_gain(0.70, float("nan"), 1.00, 787.5e6)


@pytest.mark.parametrize("vdd", [1.71, 1.8, 1.89])
def test_presets_on_linear_curve(vdd):
    grid, curve = linear_curve(vdd, 250e6)
    chosen = loop.presets(3, grid, curve, vdd)
    print("vdd %.2f V gives %s" % (vdd, chosen))
    assert chosen["preset_band"] == 3
    assert chosen["trim_code"] == 12
    assert chosen["kvco_hz_per_v"] == pytest.approx(250e6)
    assert chosen["preset_vctrl"] == pytest.approx(loop.tap(vdd, 0.85) - 1.8e6 / 250e6, abs=1e-6)


def test_presets_take_the_chord_not_the_local_slope():
    vdd = 1.8
    grid = loop.control_grid(vdd)
    curve = [750e6 + 300e6 * (v - 0.85) - 200e6 * (v - 0.85) ** 2 for v in grid]
    chosen = loop.presets(0, grid, curve, vdd)
    chord = (curve[5] - curve[1]) / (grid[5] - grid[1])
    assert chosen["kvco_hz_per_v"] == pytest.approx(chord)
    assert chosen["trim_code"] == loop.trim_code(chord)


def test_presets_fail_when_band_misses_target():
    grid, curve = linear_curve(1.8, 250e6, centre_hz=900e6)
    with pytest.raises(ValueError):
        loop.presets(0, grid, curve, 1.8)


def test_presets_fail_without_trim_taps():
    grid, curve = linear_curve(1.8, 250e6)
    with pytest.raises(ValueError):
        loop.presets(0, grid[2:], curve[2:], 1.8)


# Deck

def test_deck_ties_band_and_trim_bits():
    text = loop.loop_deck("h.spice", "n.spice", [".include logic.spice"], 5, 12, 0.8428,
                          40e-9, 6e-6, "out.txt", ".ic v(xdut.xring.a0)=1.8")
    line = [l for l in text.splitlines() if l.startswith("xdut ")][0]
    ports = line.split()[1:-1]
    print(line)
    # vdd vss ref rstb b0 b1 b2 t0 t1 t2 t3 t4 cal sel_lo sel_hi
    assert ports[4:7] == ["tie_hi", "tie_lo", "tie_hi"]
    assert ports[7:12] == ["tie_lo", "tie_lo", "tie_hi", "tie_hi", "tie_lo"]
    assert ports[12:15] == ["tie_lo"] * 3
    assert ports[-1] == "vctrl" and ports[-2] == "fb"
    assert ".ic v(vctrl)=0.842800" in text
    assert "v(xdut.xlpf.top)=0.842800" in text
    assert "pulse(0 {vdd} 4e-08 " in text
    assert text.count(" 30f") == 10


def test_deck_starts_pfd_idle():
    text = loop.loop_deck("h.spice", "n.spice", [], 5, 12, 0.8428, 40e-9, 6e-6, "out.txt",
                          ".ic v(xdut.xring.a0)=1.8")
    lines = [l for l in text.splitlines() if l.startswith(".ic ") and "xpfd" in l]
    print(lines)
    assert len(lines) == 1
    assert set(lines[0].split()[1:]) == {"v(xdut.xpfd.stateup)=0", "v(xdut.xpfd.statedn)=0"}
    # The initial conditions come before the control block that runs the transient
    assert text.index(lines[0]) < text.index(".control")


def test_deck_rejects_codes_out_of_range():
    with pytest.raises(ValueError):
        loop.loop_deck("h", "n", [], 8, 12, 0.84, 40e-9, 6e-6, "o", "")
    with pytest.raises(ValueError):
        loop.loop_deck("h", "n", [], 0, 32, 0.84, 40e-9, 6e-6, "o", "")


# Reference placement

def test_reference_delay_uses_first_fb_edge():
    delay, fb, buffer_delay = loop.reference_delay([65.15e-9], [6.2e-9, 46.2e-9])
    assert buffer_delay == pytest.approx(100e-12)
    assert fb == pytest.approx(6.2e-9)
    assert delay == pytest.approx(6.2e-9 - 5e-9 - 100e-12 - 50e-12)


def test_reference_delay_skips_fb_edge_too_early():
    delay, fb, _ = loop.reference_delay([65.15e-9], [5.5e-9, 45.5e-9])
    assert fb == pytest.approx(45.5e-9)
    assert delay == pytest.approx(45.5e-9 - 5.15e-9)


def test_reference_delay_fails_without_edges():
    with pytest.raises(ValueError):
        loop.reference_delay([], [45e-9])
    with pytest.raises(ValueError):
        loop.reference_delay([65.15e-9], [66e-9])


# Lock

def synthetic_run(final_hz=loop.TARGET_HZ, stop=6e-6, tau_cycles=5.0, sign=1.0):
    ref = 20e-9 + np.arange(int((stop - 20e-9) * loop.FREF)) / loop.FREF
    error = sign * 5e-9 * np.exp(-np.arange(len(ref)) / tau_cycles)
    vco = np.arange(0, stop, 1 / final_hz)
    return ref, ref + error, vco, stop


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_lock_known_edge(sign):
    ref, fb, vco, stop = synthetic_run(sign=sign)
    figures = loop.lock_figures(ref, fb, vco, stop)
    # 5 ns exp(-n/5) is inside 0.5 ns from n = 12 on
    print("lock %.3f us" % figures["lock_us"])
    assert figures["lock_us"] == pytest.approx(12 / loop.FREF * 1e6)
    assert figures["errors"][0] == pytest.approx(sign * 5e-9)
    assert figures["final_hz"] / 1e6 == pytest.approx(748.2, abs=1e-3)


def test_lock_slower_loop_locks_later():
    fast = loop.lock_figures(*synthetic_run(tau_cycles=5.0))["lock_us"]
    slow = loop.lock_figures(*synthetic_run(tau_cycles=10.0))["lock_us"]
    assert slow > fast


def test_no_lock_when_frequency_off():
    ref, fb, vco, stop = synthetic_run(final_hz=loop.TARGET_HZ * (1 + 300e-6))
    figures = loop.lock_figures(ref, fb, vco, stop)
    print(figures["reason"])
    assert figures["lock_us"] is None
    assert "ppm" in figures["reason"]


def test_no_lock_when_run_too_short():
    ref, fb, vco, stop = synthetic_run(stop=3.2e-6, tau_cycles=20.0)
    assert loop.lock_figures(ref, fb, vco, stop)["lock_us"] is None


# Waveform files

def test_read_run_rejects_garbled_file():
    with pytest.raises(ValueError):
        loop.read_run(os.path.join(CASES, "loop_run_garbled.txt"), 1.8)


def test_read_run_rejects_missing_file():
    with pytest.raises(ValueError):
        loop.read_run(os.path.join(CASES, "no_such_run.txt"), 1.8)


def test_behav_post_fails_on_missing_data(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(ValueError):
        loop_behav_post.main()


def test_behav_post_fails_without_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(ValueError):
        loop_behav_post.main()


def test_read_run_needs_power_file(tmp_path):
    edges = tmp_path / "run.txt"
    edges.write_text("".join(" %g 0 0 0.84 0\n" % (n * 25e-12) for n in range(8)))
    with pytest.raises(ValueError):
        loop.read_run(str(edges), 1.8)
    (tmp_path / "run_power.txt").write_text("".join(" %g -0.01\n" % (n * 25e-12) for n in range(8)))
    run = loop.read_run(str(edges), 1.8)
    assert len(run["current"]) == 8 and run["current"][0] == pytest.approx(-0.01)


# Run logs

def test_log_small_reversals_pass_and_are_counted():
    text = ("Reference value :  1.14128e-07Error: time reversal (1.14294e-07->1.142874035e-07)"
            " in Icarus Shim VPI!\nReference value : 2e-07\n"
            "Error: time reversal (1.89354e-07->1.893503786e-07) in Icarus Shim VPI!\n")
    reversals = loop.check_run_log(text)
    assert len(reversals) == 2
    assert max(reversals) == pytest.approx(6.5965e-12, rel=1e-3)


def test_log_large_reversal_fails():
    with pytest.raises(loop.SimulationError):
        loop.check_run_log("Error: time reversal (1.2e-06->1.1e-06) in Icarus Shim VPI!\n")


@pytest.mark.parametrize("line", ["Error: unknown subckt: isospan",
                                  "doAnalyses: TRAN:  Timestep too small",
                                  "Unable to open input file loop_logic.vvp"])
def test_log_failures_fail(line):
    with pytest.raises(loop.SimulationError):
        loop.check_run_log("Circuit: isospan\n%s\n" % line)


def test_clean_log_passes():
    assert loop.check_run_log("Circuit: isospan\nNo. of Data Rows : 160001\n") == []
