"""Loop bench presets and parsing"""

import json
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import loop
import loop_behav_post
import loop_count
import loop_runs
import loop_settle

CASES = os.path.join(HERE, "cases")


def linear_curve(vdd, gain, centre_hz=750e6):
    grid = loop.control_grid(vdd)
    return grid, [centre_hz + gain * (v - loop.tap(vdd, 0.85)) for v in grid]


# Band, trim and presets

@pytest.mark.parametrize("gain, code", [(200e6, 17), (250e6, 12), (450e6, 3)])
def test_band_trim_known_gains(gain, code):
    grid, curve = linear_curve(1.8, gain)
    chosen = loop.band_trim(3, grid, curve, 1.8)
    print("gain %.0f MHz/V gives code %d" % (gain / 1e6, chosen["trim_code"]))
    assert chosen["trim_code"] == code
    assert chosen["kvco_hz_per_v"] == pytest.approx(gain)
    assert chosen["ring_vctrl"] == pytest.approx(0.85 - 1.8e6 / gain, abs=1e-6)


@pytest.mark.parametrize("vdd", [1.71, 1.89])
def test_band_trim_follows_supply(vdd):
    grid, curve = linear_curve(vdd, 250e6)
    chosen = loop.band_trim(3, grid, curve, vdd)
    assert chosen["ring_vctrl"] == pytest.approx(loop.tap(vdd, 0.85) - 1.8e6 / 250e6, abs=1e-6)


def test_band_trim_takes_the_chord_not_the_local_slope():
    grid = loop.control_grid(1.8)
    curve = [750e6 + 300e6 * (v - 0.85) - 200e6 * (v - 0.85) ** 2 for v in grid]
    chosen = loop.band_trim(0, grid, curve, 1.8)
    low, high = grid.index(loop.tap(1.8, 0.70)), grid.index(loop.tap(1.8, 1.00))
    chord = (curve[high] - curve[low]) / (grid[high] - grid[low])
    assert chosen["kvco_hz_per_v"] == pytest.approx(chord)


def test_band_trim_fails_outside_reach_or_target():
    grid, curve = linear_curve(1.8, 700e6)
    with pytest.raises(ValueError):
        loop.band_trim(0, grid, curve, 1.8)
    grid, curve = linear_curve(1.8, 250e6, centre_hz=900e6)
    with pytest.raises(ValueError):
        loop.band_trim(0, grid, curve, 1.8)
    grid, curve = linear_curve(1.8, 250e6)
    low = grid.index(loop.tap(1.8, 0.70))
    with pytest.raises(ValueError):
        loop.band_trim(0, grid[low + 1:], curve[low + 1:], 1.8)
    curve[low] = float("nan")
    with pytest.raises(ValueError):
        loop.band_trim(0, grid, curve, 1.8)


def test_lock_voltage_known_answer():
    voltage = loop.lock_voltage(0.81, 736.7e6, 316.67e6)
    assert voltage == pytest.approx(0.81 + (loop.TARGET_HZ - 736.7e6) / 316.67e6)
    assert loop.lock_voltage(0.86, 751.7e6, 300e6) < 0.86


def test_lock_voltage_rejects_bad_points():
    with pytest.raises(ValueError):
        loop.lock_voltage(0.81, 736.7e6, -300e6)
    with pytest.raises(ValueError):
        loop.lock_voltage(0.81, float("nan"), 300e6)
    with pytest.raises(ValueError):
        loop.lock_voltage(0.81, 600e6, 300e6)


def test_curve_slope_follows_a_parabola():
    grid = np.array([0.70, 0.775, 0.85, 0.925, 1.00])
    curve = 750e6 + 280e6 * (grid - 0.85) - 160e6 * (grid - 0.85) ** 2
    for vctrl in (0.70, 0.80, 0.8456, 0.90, 1.00):
        assert loop.curve_slope(grid, curve, vctrl) == pytest.approx(280e6 - 320e6 * (vctrl - 0.85))
    with pytest.raises(ValueError):
        loop.curve_slope(grid, curve, 1.05)
    with pytest.raises(ValueError):
        loop.curve_slope(grid[::-1], curve, 0.80)
    with pytest.raises(ValueError):
        loop.curve_slope(grid[:2], curve[:2], 0.72)


def test_c1_offset_known_answer():
    # 25 MHz x 5 ns x 30 / (250 MHz/V x 11 kOhm x 248 pF)
    assert loop.c1_offset(250e6) == pytest.approx(5.4985e-3, rel=1e-3)
    assert loop.c1_offset(500e6) == pytest.approx(loop.c1_offset(250e6) / 2)
    with pytest.raises(ValueError):
        loop.c1_offset(-250e6)


# Deck

def deck_text(**options):
    return loop.loop_deck("h.spice", "n.spice", [".include logic.spice"], 5, 12, 0.8428,
                          6e-6, "out.txt", ".ic v(xdut.xring.a0)=1.8", **options)


def test_deck_ties_band_and_trim_bits():
    text = deck_text(ref_delay=40e-9)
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
    assert text.count(" 30f ") == 10


def test_deck_holds_reference_and_reset_for_presets():
    text = deck_text()
    assert "vref ref_src 0 0\n" in text
    assert "pwl(0 0 5e-09 0" in text
    text = deck_text(release=None)
    assert "vrst rst_src 0 0\n" in text
    assert "xlogic vdd_bench 0 tick rstb " in text


def test_deck_starts_pfd_idle():
    text = deck_text(ref_delay=40e-9)
    lines = [l for l in text.splitlines() if l.startswith(".ic ") and "xpfd" in l]
    print(lines)
    assert len(lines) == 1
    assert set(lines[0].split()[1:]) == {"v(xdut.xpfd.stateup)=0", "v(xdut.xpfd.statedn)=0"}
    # The initial conditions come before the control block that runs the transient
    assert text.index(lines[0]) < text.index(".control")


def test_deck_rejects_codes_out_of_range():
    with pytest.raises(ValueError):
        loop.loop_deck("h", "n", [], 8, 12, 0.84, 6e-6, "o", "")
    with pytest.raises(ValueError):
        loop.loop_deck("h", "n", [], 0, 32, 0.84, 6e-6, "o", "")


# Reference placement

def test_reference_delay_uses_first_fb_edge():
    delay, fb, buffer_delay = loop.reference_delay([loop.PROBE_EDGE + 0.15e-9], [6.2e-9])
    assert buffer_delay == pytest.approx(100e-12)
    assert fb == pytest.approx(6.2e-9)
    assert delay == pytest.approx(6.2e-9 - 5e-9 - 100e-12 - 50e-12)


def test_reference_delay_skips_fb_edge_too_early():
    delay, fb, _ = loop.reference_delay([65.15e-9], [5.5e-9, 45.5e-9], probe_edge=65e-9)
    assert fb == pytest.approx(45.5e-9)
    assert delay == pytest.approx(45.5e-9 - 5.15e-9)
    with pytest.raises(ValueError):
        loop.reference_delay([loop.PROBE_EDGE + 0.15e-9], [5.5e-9])


def test_reference_delay_fails_without_edges():
    with pytest.raises(ValueError):
        loop.reference_delay([], [45e-9])
    with pytest.raises(ValueError):
        loop.reference_delay([loop.PROBE_EDGE + 0.15e-9], [loop.PROBE_EDGE + 1e-9])


# Lock

def synthetic_run(final_hz=loop.TARGET_HZ, stop=6e-6, tau_cycles=5.0, sign=1.0, k=(1, 1, 0, 1, 0)):
    ref = 20e-9 + np.arange(int((stop - 20e-9) * loop.FREF)) / loop.FREF
    error = sign * 5e-9 * np.exp(-np.arange(len(ref)) / tau_cycles)
    vco = np.arange(0, stop, 1 / final_hz)
    k_values = np.resize(k, len(ref))
    return ref, ref + error, vco, stop, ref + 20e-9, k_values


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_lock_known_edge(sign):
    figures = loop.lock_figures(*synthetic_run(sign=sign, final_hz=loop.FREF * 29.94))
    # 5 ns exp(-n/5) is inside 0.5 ns from n = 12 on
    print("lock %.3f us" % figures["lock_us"])
    assert figures["lock_us"] == pytest.approx(12 / loop.FREF * 1e6)
    assert figures["errors"][0] == pytest.approx(sign * 5e-9)
    assert figures["target_hz"] / 1e6 == pytest.approx(748.5, abs=1e-3)


def test_lock_slower_loop_locks_later():
    fast = loop.lock_figures(*synthetic_run(tau_cycles=5.0, k=[0.72]))["lock_us"]
    slow = loop.lock_figures(*synthetic_run(tau_cycles=10.0, k=[0.72]))["lock_us"]
    assert slow > fast


def test_no_lock_when_frequency_off_the_logic():
    # A VCO at 0.72 fails against a logged k of mean 0.6, 400 ppm away
    figures = loop.lock_figures(*synthetic_run(k=(1, 0, 1, 0, 1)))
    print(figures["reason"])
    assert figures["lock_us"] is None
    assert "ppm" in figures["reason"]


def test_no_lock_when_run_too_short():
    assert loop.lock_figures(*synthetic_run(stop=3.2e-6, tau_cycles=20.0, k=[0.72]))["lock_us"] is None


def test_k_log_reads_and_rejects(tmp_path):
    path = tmp_path / "k.txt"
    path.write_text("23.1 0\n63.1 1\n103.1 -1\n")
    times, values = loop.read_k_log(str(path))
    assert times == pytest.approx([23.1e-9, 63.1e-9, 103.1e-9])
    assert list(values) == [0, 1, -1]
    for text in ["", "23.1 0\n63.1\n", "23.1 0\n13.1 1\n", "23.1 4\n", "23.1 x\n"]:
        path.write_text(text)
        with pytest.raises(loop.SimulationError):
            loop.read_k_log(str(path))
    with pytest.raises(loop.SimulationError):
        loop.read_k_log(str(tmp_path / "none.txt"))


def test_window_frequency():
    edges = np.arange(200) / 748.2e6
    assert loop.window_frequency(edges, 20e-9, 200e-9) == pytest.approx(748.2e6)
    with pytest.raises(ValueError):
        loop.window_frequency(edges, 1e-6, 2e-6)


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
    assert loop.read_run(str(edges), 1.8, power=False)["vctrl"][0] == pytest.approx(0.84)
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


# Step count of the transistor run

T_VCO = 1 / loop.TARGET_HZ


def synthetic_clock(directions, periods=150):
    """clk_div edges with the given steps by period index, fb on every 30th edge."""
    widths = np.full(periods, T_VCO)
    for index, direction in directions.items():
        widths[index] = T_VCO * (1 - direction / 10)
    clk = 10e-9 + np.concatenate(([0.0], np.cumsum(widths)))
    expected = [(clk[i + 1] - 6 * T_VCO, d) for i, d in sorted(directions.items())]
    vco = np.arange(0, clk[-1] + 5e-9, T_VCO)
    return clk, clk[::30], vco, expected


STEPS = {12: 1, 45: 1, 47: 1, 70: -1, 100: 1}


def test_count_check_clean_run():
    clk, fb, vco, expected = synthetic_clock(STEPS)
    errors, per_fb, notes = loop_count.count_check(clk, fb, vco, expected)
    print(per_fb, notes)
    assert errors == 0
    assert per_fb == [1, 2, -1, 1, 0]


def test_count_check_finds_lost_and_swapped_steps():
    clk, fb, vco, expected = synthetic_clock(STEPS)
    lost = dict(STEPS)
    del lost[45]
    errors, _, notes = loop_count.count_check(*synthetic_clock(lost)[:3], expected)
    print(notes)
    assert errors >= 1
    swapped = {**STEPS, 70: 1}
    errors, _, _ = loop_count.count_check(*synthetic_clock(swapped)[:3], expected)
    assert errors >= 1
    extra = {**STEPS, 130: 1}
    errors, _, _ = loop_count.count_check(*synthetic_clock(extra)[:3], expected)
    assert errors == 1


def test_count_check_finds_short_fb_period_and_late_step():
    clk, fb, vco, expected = synthetic_clock(STEPS)
    errors, _, notes = loop_count.count_check(clk, clk[[0, 30, 59, 89, 119]], vco, expected)
    print(notes)
    assert errors == 1
    late = [(tick - 10 * T_VCO, d) for tick, d in expected]
    errors, _, _ = loop_count.count_check(clk, fb, vco, late)
    assert errors == len(late)


def test_count_check_rejects_short_input():
    clk, fb, vco, expected = synthetic_clock(STEPS)
    with pytest.raises(ValueError):
        loop_count.count_check(clk[:20], fb[:1], vco, expected)


def test_step_directions():
    assert loop_count.step_of((0, 0, 0), (0, 4, 1)) == 1
    assert loop_count.step_of((0, 4, 1), (0, 4, 0)) == -1
    assert loop_count.step_of((2, 1, 0), (2, 1, 0)) == 0
    assert loop_count.step_of((0, 0, 0), (2, 0, 0)) is None


def test_compensated_errors_remove_steps():
    errors = np.zeros(4)
    shifted = loop_count.compensated_errors(errors, [1, 0, 1], 1e-9, 0.5)
    assert shifted == pytest.approx([0, 0.05e-9, 0, 0.05e-9])


def test_sign_errors_in_both_orders():
    assert loop_count.sign_errors([5e-9, 4e-9, 4.5e-9]) == 1
    assert loop_count.sign_errors([5e-9, 4.5e-9, 4e-9]) == 0
    assert loop_count.sign_errors([-5e-9, -4e-9, -3e-9]) == 0
    assert loop_count.sign_errors([-3e-9, -4e-9, -5e-9]) == 2
    assert loop_count.sign_errors([0.05e-9, 0.08e-9]) == 0
    with pytest.raises(ValueError):
        loop_count.sign_errors([5e-9])


# Settling deck

def test_phase_offsets_find_planted_lag():
    period = T_VCO
    planted = [0, 0, 3e-12, 0, 0, -2e-12, 0, 0, 0, 0]
    edges = [np.arange(20) * period + i * period / 10 + planted[i] for i in range(10)]
    offsets = loop_settle.phase_offsets(edges, period)
    assert offsets == pytest.approx(planted, abs=1e-15)
    with pytest.raises(ValueError):
        loop_settle.phase_offsets(edges[:9], period)


def settle_fit(**changes):
    fit = {"vctrl": [0.7, 0.85, 1.0], "frequency": [712.5e6, 750e6, 787.5e6],
           "offsets": [0.0] * 10, "fb_delay": 300e-12, "trim_code": 12, "vdd": 1.8}
    fit.update(changes)
    return fit


def test_settle_deck_carries_fit():
    text = loop_settle.settle_deck("h", "n", [], settle_fit(), 0.8428, 15e-9, 6e-6, "out.txt")
    assert "cntl_array=[0.700000 0.850000 1.000000]" in text
    assert "freq_array=[7.125000e+09 7.500000e+09 7.875000e+09]" in text
    assert "xcp vdd_top 0 vref up upb dn dnb tie_lo tie_lo tie_hi tie_hi tie_lo tie_lo" in text
    assert "rise_delay=300p" in text
    assert ".ic v(vctrl)=0.842800" in text
    assert "stop when v(settled) > 0.9000" in text
    assert "alogic [tick_d rstb_d ref_d fb_d vco_div_d] [se2_d" in text
    assert "eprvcd q0 > out_vco.vcd" in text
    assert "adrive [fb_d settled_d] [fb_src settled] drive" in text
    assert "\nlinearize" not in text


def test_settle_deck_rejects_bad_fit():
    for change in [{"frequency": [787.5e6, 750e6, 712.5e6]}, {"offsets": [0.0] * 9},
                   {"fb_delay": 5e-9}, {"vctrl": [0.7, 0.7, 1.0]}]:
        with pytest.raises(ValueError):
            loop_settle.settle_deck("h", "n", [], settle_fit(**change), 0.84, 15e-9, 6e-6, "o")


# Records for the model

def test_cycle_k_places_each_entry_in_its_fb_period():
    fb = 10e-9 + np.arange(6) * 40e-9
    k = loop_runs.cycle_k(fb, 6, [75e-9, 115e-9, 190e-9], [2, -1, 3])
    assert list(k) == [0, 2, -1, 0, 3, 0]
    assert list(loop_runs.cycle_k(fb, 6, [5e-9], [1])) == [0] * 6


def test_records_hold_what_the_model_reads(tmp_path):
    ref = 20e-9 + np.arange(5) * 40e-9
    errors = np.array([5e-9, 4e-9, np.nan, 2e-9, 1e-9])
    path = str(tmp_path / "records.json")
    loop_runs.write_records(path, "transistor", "tt", ref, ref + 1e-9, errors, 0.8438,
                            [70e-9], [2], 3, 7)
    record = json.load(open(path))
    assert record["ref_times"] == pytest.approx(list(np.delete(ref, 2)))
    assert record["phase_errors"] == pytest.approx([5e-9, 4e-9, 2e-9, 1e-9])
    assert record["k"] == [0, 2, 0, 0]
    assert record["vctrl"] == record["vc1"] == pytest.approx(0.8438)
    assert (record["band"], record["trim_code"], record["step"]) == (3, 7, 5e-9)


def test_k_log_errors_find_lost_tick():
    sys.path.insert(0, os.path.join(HERE))
    from logic_reference import Mash2
    mash = Mash2()
    values = [0] + [mash.advance(47186, 0) for _ in range(29)]
    times = 60e-9 + np.arange(30) * 40e-9
    assert loop_count.k_log_errors(times, values, 47186, 0, 40e-9) == 0
    late = times.copy()
    late[12:] += 13.3e-9
    assert loop_count.k_log_errors(late, values, 47186, 0, 40e-9) == 1
    assert loop_count.k_log_errors(np.delete(times, 5), values[:5] + values[6:], 47186, 0, 40e-9) > 0
    with pytest.raises(ValueError):
        loop_count.k_log_errors(times[:1], values[:1], 47186, 0, 40e-9)


# Settling run's VCO events and its end

def write_lines(path, lines):
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return str(path)


VCD = ["$date December 1, 2026 $end", "$version ngspice 45 $end", "$timescale 1 fs $end",
       "$var wire 1 ! fast_d $end", "$var wire 1 \" q0 $end", "$enddefinitions $end",
       "$dumpvars", "0!", "0\"", "$end"]


def vcd_lines(rises, unit="1 fs"):
    lines = [line.replace("1 fs", unit) for line in VCD]
    for time in rises:
        lines += ["#%d" % time, "1!", "1\"", "#%d" % (time + 300), "0\"", "0!"]
    return lines


def test_vco_edges_read_the_node(tmp_path):
    path = write_lines(tmp_path / "vco.vcd", vcd_lines([1333300, 2666700, 4000000]))
    edges = loop_settle.read_vco_edges(path)
    assert edges == pytest.approx([1.3333e-9, 2.6667e-9, 4.0e-9], abs=1e-18)
    assert loop_settle.read_vco_edges(path, "fast_d") == pytest.approx(edges, abs=1e-18)


def test_vco_edges_follow_the_timescale(tmp_path):
    path = write_lines(tmp_path / "vco.vcd", vcd_lines([1000, 2000, 3000], "1 ps"))
    assert loop_settle.read_vco_edges(path) == pytest.approx([1e-9, 2e-9, 3e-9], abs=1e-18)


@pytest.mark.parametrize("lines", [
    vcd_lines([1000, 2000]),
    vcd_lines([1000, 2000, 3000])[:-4] + ["#x"],
    [line for line in vcd_lines([1000, 2000, 3000]) if not line.startswith("$timescale")],
    [line for line in vcd_lines([1000, 2000, 3000]) if "q0" not in line],
    vcd_lines([1000, 3000, 2000]),
])
def test_vco_edges_refuse_bad_files(tmp_path, lines):
    with pytest.raises(ValueError):
        loop_settle.read_vco_edges(write_lines(tmp_path / "vco.vcd", lines))


def test_vco_edges_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        loop_settle.read_vco_edges(str(tmp_path / "none.vcd"))


def test_vco_file_sits_beside_the_data():
    assert loop_settle.vco_file("/run/loop_settle.txt") == "/run/loop_settle_vco.vcd"


def settle_files(tmp_path, t_end, settled_end):
    t = np.linspace(0, t_end, 2001)
    ref = np.where((t % 40e-9) < 20e-9, 1.8, 0.0)
    settled = np.zeros_like(t)
    settled[-1] = settled_end
    rows = ["%.16e %.6e %.6e %.6e %.6e" % (a, b, b, 0.85, c) for a, b, c in zip(t, ref, settled)]
    data = write_lines(tmp_path / "settle.txt", rows)
    write_lines(tmp_path / "settle_vco.vcd", vcd_lines([1333300 * n for n in range(1, 100)]))
    return data


def test_settle_run_ended_by_watch(tmp_path):
    data = settle_files(tmp_path, 2e-6, 1.8)
    run = loop_runs.read_settle_run(data, 1.8, 6e-6)
    assert run["vco"][0] == pytest.approx(1.3333e-9 + loop_runs.DAC_DELAY, abs=1e-15)
    assert run["t"][-1] == pytest.approx(2e-6)


def test_settle_run_ended_without_watch_fails(tmp_path):
    data = settle_files(tmp_path, 2e-6, 0.0)
    with pytest.raises(loop.SimulationError):
        loop_runs.read_settle_run(data, 1.8, 6e-6)


def test_settle_run_to_its_stop_needs_no_watch(tmp_path):
    data = settle_files(tmp_path, 6e-6, 0.0)
    run = loop_runs.read_settle_run(data, 1.8, 6e-6)
    assert run["t"][-1] == pytest.approx(6e-6)


# Runs side by side

def fake_ngspice(folder, body):
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    return str(folder)


def test_run_deck_returns_its_own_cpu_and_moves_the_k_log(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    busy = "python3 -c 'import time; t = time.process_time()\nwhile time.process_time() - t < 0.3: pass'"
    monkeypatch.setenv("PATH", fake_ngspice(tools, busy + "\necho '10.0 1' > logic_k.txt") + os.pathsep
                       + os.environ["PATH"])
    run = tmp_path / "run"
    run.mkdir()
    seconds = loop.run_deck(str(run / "loop_preset0.sp"), "* deck\n", "preset")
    print("fake run took %.2f CPU s" % seconds)
    assert 0.25 < seconds < 5
    assert (run / "loop_preset0_k.txt").read_text().split() == ["10.0", "1"]
    assert not (run / "logic_k.txt").exists()


def test_run_deck_fails_on_a_failed_simulator(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    monkeypatch.setenv("PATH", fake_ngspice(tools, "echo broken; exit 3") + os.pathsep + os.environ["PATH"])
    with pytest.raises(loop.SimulationError, match="exit 3"):
        loop.run_deck(str(tmp_path / "loop_pre.sp"), "* deck\n", "pre-run")


def test_deck_points_the_logic_at_its_own_folder(tmp_path, monkeypatch):
    folders = []
    monkeypatch.setattr(loop.logic_build, "deck_lines",
                        lambda vvp, run_folder=None: folders.append(run_folder) or ["* logic"])
    env = {"header": "h", "netlist": "n", "dir": str(tmp_path), "vdd": 1.8}
    chosen = {"preset_band": 2, "trim_code": 7, "ring_vctrl": 0.8, "grid": [0.7, 0.9], "curve": [7e8, 8e8]}
    deck = loop.Deck(env, chosen, str(tmp_path / "loop_logic.vvp"))
    deck(0.8, 60e-9, "a.txt")
    deck(0.8, 60e-9, "b.txt", folder=str(tmp_path / "preset1"))
    assert folders == [str(tmp_path), str(tmp_path / "preset1")]


@pytest.mark.parametrize("jobs", [1, 2])
def test_preset_and_pre_run_side_by_side(jobs, monkeypatch):
    import threading
    import time
    running, most = [], []
    lock = threading.Lock()

    def occupy(name):
        with lock:
            running.append(name)
            most.append(len(running))
        time.sleep(0.2)
        with lock:
            running.remove(name)

    def preset_run(env, deck, vctrl):
        occupy("preset")
        return vctrl, 740e6 + 300e6 * (vctrl - 0.8), 30.0

    def first_fb(env, deck, vctrl):
        occupy("pre")
        assert vctrl == deck.ring_vctrl
        return 0.85e-9, 0.93e-9, 0.09e-9, 10.0

    class Deck:
        ring_vctrl = 0.81
        grid = [0.7, 0.8, 0.9]
        curve = [7e8, 7.3e8, 7.6e8]

    monkeypatch.setattr(loop, "preset_run", preset_run)
    monkeypatch.setattr(loop, "first_fb", first_fb)
    voltage, slope, timing = loop.deck_presets({"dir": "."}, Deck(), jobs)
    assert slope == pytest.approx(300e6)
    assert voltage == pytest.approx(0.81 + (loop.TARGET_HZ - 743e6) / 300e6)
    assert timing == {"ref_delay": 0.85e-9, "fb_delay": 0.93e-9, "buffer_delay": 0.09e-9, "seconds": 40.0}
    assert max(most) == (2 if jobs > 1 else 1)


def test_transistor_stop_covers_ten_cycles():
    stop = loop_runs.transistor_stop(0.852e-9, 0.091e-9)
    first = 0.852e-9 + loop.EDGE / 2 + 0.091e-9
    assert first + 10 / loop.FREF + loop_runs.TRANSISTOR_TAIL <= stop
    assert stop < first + 10 / loop.FREF + loop_runs.TRANSISTOR_TAIL + loop.STEP
    assert stop / loop.STEP == pytest.approx(round(stop / loop.STEP), abs=1e-6)
    assert loop_runs.transistor_stop(0.852e-9, 0.091e-9, cycles=5) < stop - 190e-9
    with pytest.raises(ValueError):
        loop_runs.transistor_stop(float("nan"), 0.091e-9)
    with pytest.raises(ValueError):
        loop_runs.transistor_stop(0.852e-9, -1e-12)


def test_judged_errors_need_every_cycle():
    errors = np.linspace(5e-9, 0.3e-9, 12)
    judged = loop_runs.judged_errors(errors)
    assert len(judged) == 11 and judged[-1] == errors[10]
    with pytest.raises(ValueError):
        loop_runs.judged_errors(errors[:10])
    errors[4] = np.nan
    with pytest.raises(ValueError):
        loop_runs.judged_errors(errors)
