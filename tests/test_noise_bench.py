"""Tests of the noise bench's readers and sensitivity arithmetic"""

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import noise  # noqa: E402


def test_ring_structure_reads_stages_gates_path_and_phases():
    structure = noise.ring_structure(os.path.join(CASES, "noise_ring.spice"))
    print(structure["path"])
    assert [name for name, _ in structure["stages"]] == ["xs0", "xs1", "xs2", "xs3", "xs4"]
    assert structure["starve"] == ["ng", "pg"]
    assert structure["path"] == ["nbias", "ng", "pg", "src", "sum"]
    assert structure["phase_index"]["t0"] == 0 and structure["phase_index"]["c0"] == 5
    assert structure["phase_index"]["c4"] == 9
    assert "xkt0" in structure["stage_only_instances"] and "xmvi" not in structure["stage_only_instances"]


def test_top_net_maps_ports_and_inner_nets():
    structure = noise.ring_structure(os.path.join(CASES, "noise_ring.spice"))
    noise.bind_bench(structure, ["xring vdd 0 nb vctrl b0 b1 b2 " + " ".join("p%d" % k for k in range(10)) + " ring"])
    assert noise.top_net("nbias", structure) == "nb"
    assert noise.top_net("pg", structure) == "xring.pg"


def test_missing_cell_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt ring vdd vss\n.ends ring\n")
    with pytest.raises(noise.NoiseError):
        noise.ring_structure(str(path))


def test_flat_ring_structure_reads_stages_gates_path_and_phases():
    structure = noise.ring_structure(os.path.join(CASES, "noise_ring_flat.spice"))
    stages = dict(structure["stages"])
    assert [name for name, _ in structure["stages"]] == ["xs0", "xs1", "xs2"]
    assert stages["xs0"] == {"vdd": "vdd", "vss": "vss", "pstarve": "pg", "nstarve": "ng",
                             "outa": "t0", "ina": "t2", "outb": "c0", "inb": "c2"}

    # The inverting stage pairs each output with its own input
    assert (stages["xs2"]["outa"], stages["xs2"]["ina"], stages["xs2"]["outb"], stages["xs2"]["inb"]) \
        == ("t2", "c1", "c2", "t1")
    assert structure["starve"] == ["ng", "pg"]
    assert structure["path"] == ["nbias", "ng", "pg", "src", "sum"]
    assert structure["phase_index"] == {"t0": 0, "c1": 1, "t2": 2, "c0": 3, "t1": 4, "c2": 5}
    assert structure["path_devices"] == {"x0", "x1", "x2", "x3", "x4", "x5"}


def test_flat_stage_is_carved_with_its_latches_and_wires():
    lines = noise.ring_structure(os.path.join(CASES, "noise_ring_flat.spice"))["stage_lines"]
    print("\n".join(lines))
    assert lines[0] == ".subckt noise_stage vdd vss pstarve nstarve ina inb outa outb"
    assert lines[-1] == ".ends noise_stage"
    devices = sorted(line for line in lines if line.startswith("X"))
    assert len(devices) == 10
    assert "X48 outa ina hpa vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=1" in devices
    assert "X42 hnb nstarve vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=1" in devices
    assert "X40 outb outa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 m=1" in devices
    assert [line for line in lines if line.startswith("Cw")] == ["Cw0 outa vss 12f", "Cw1 hpa vss 2f",
                                                                 "Cw2 hna vss 0.1f"]


def test_flat_path_devices_are_told_from_stage_devices():
    structure = noise.ring_structure(os.path.join(CASES, "noise_ring_flat.spice"))
    assert noise.in_path("xring.x3", structure)
    assert not noise.in_path("xring.x41", structure)
    assert not noise.in_path("xring.x49", structure)
    assert noise.in_path("xbias.xm1", structure)


@pytest.mark.parametrize("name", ["noise_ring_flat_missing.spice", "noise_ring_flat_unnamed.spice"])
def test_flat_ring_with_a_missing_device_or_unnamed_net_fails(name):
    with pytest.raises(noise.NoiseError) as error:
        noise.ring_structure(os.path.join(CASES, name))
    print(error.value)


def split_degeneration(tmp_path, second):
    """The flat ring with its degeneration resistor split at an unnamed net, second element given."""
    path = tmp_path / "ring.spice"
    text = open(os.path.join(CASES, "noise_ring_flat.spice")).read()
    path.write_text(text.replace("X4 src vss vss sky130_fd_pr__res_high_po_0p35 l=43 m=1",
                                 "X4 src net_9_3 vss sky130_fd_pr__res_high_po_0p35 l=21.5 m=1\n" + second))
    return str(path)


def test_flat_ring_accepts_an_unnamed_net_between_series_resistors(tmp_path):
    path = split_degeneration(tmp_path, "X90 net_9_3 vss vss sky130_fd_pr__res_high_po_0p35 l=21.5 m=1")
    structure = noise.ring_structure(path)
    assert {"x4", "x90"} <= structure["path_devices"]


def test_flat_ring_with_an_unnamed_net_on_a_transistor_fails(tmp_path):
    path = split_degeneration(tmp_path, "X90 net_9_3 vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=1")
    with pytest.raises(noise.NoiseError):
        noise.ring_structure(path)


def test_flat_ring_with_a_resistor_element_fails(tmp_path):
    path = tmp_path / "ring.spice"
    text = open(os.path.join(CASES, "noise_ring_flat.spice")).read()
    path.write_text(text.replace("Cw3 pg vss 10f", "R0 pg pg_1 12"))
    with pytest.raises(noise.NoiseError):
        noise.ring_structure(str(path))


def test_read_raw_and_device_spectra():
    vectors = noise.read_raw(os.path.join(CASES, "noise_plot.raw"))
    assert list(vectors["frequency"]) == [1e3, 1e6]
    total, flicker = noise.device_spectra(vectors)
    assert list(total) == ["xfix.xmp"]
    assert total["xfix.xmp"] == pytest.approx([9e-18, 1e-18])
    assert flicker["xfix.xmp"] == pytest.approx([4e-18, 2.5e-21])


@pytest.mark.parametrize("name", ["noise_plot_truncated.raw", "noise_plot_nan.raw", "missing.raw"])
def test_garbled_raw_fails(name):
    with pytest.raises(noise.NoiseError):
        noise.read_raw(os.path.join(CASES, name))


def test_resistor_parts_are_grouped_by_instance():
    f = np.ones(2)
    vectors = {"onoise_r.xring.xrdeg.x0.rbody": 2 * f, "onoise_r.xring.xrdeg.x0.rbody_1overf": f,
               "onoise_r.xring.xrdeg.x0.rhead": f, "onoise_r.xring.xrdeg.x0.rbody_thermal": f}
    total, flicker = noise.device_spectra(vectors)
    assert total["xring.xrdeg.x0"] == pytest.approx([5.0, 5.0])
    assert flicker["xring.xrdeg.x0"] == pytest.approx([1.0, 1.0])


def test_no_device_vectors_fails():
    with pytest.raises(noise.NoiseError):
        noise.device_spectra({"frequency": np.ones(2), "onoise_spectrum": np.ones(2)})


def synthetic_ring(shifts, period=1.333e-9, vdd=1.8):
    """Ten sine phases, quiet and kicked, where kick k delays every later edge by shifts[k]."""
    times, targets = noise.kick_schedule(period)
    t = np.arange(0, times[-1] + 3 * period, period / 200)
    delay = np.zeros_like(t)
    for t_kick, shift in zip(times, shifts):
        delay += np.where(t > t_kick + 0.2 * period, shift, 0.0)
    wave = lambda tt, k: vdd / 2 * (1 + np.sin(2 * np.pi * (tt / period - k / 10.0)))
    quiet = np.array([wave(t, k) for k in range(10)])
    kicked = np.array([wave(t - delay, k) for k in range(10)])
    return t, kicked, quiet, times, targets, period


def test_impulse_sensitivity_recovers_known_shifts_with_sign():
    shifts = 1e-12 * np.linspace(-0.5, 0.8, noise.KICKS)
    t, kicked, quiet, times, targets, period = synthetic_ring(shifts)
    phases, h = noise.impulse_sensitivity(t, kicked, quiet, times, targets, period, 1.8)
    print("largest error %.3g s/C" % np.max(np.abs(h - shifts / noise.KICK_CHARGE)))
    assert h == pytest.approx(shifts / noise.KICK_CHARGE, rel=0.02, abs=5.0)
    assert np.all((phases >= 0) & (phases < 1))


def test_kicks_spread_over_the_own_cycle():
    times, targets = noise.kick_schedule(1.0)
    own = np.sort(((times - noise.KICK_SETTLE) - np.array(targets) / 10.0) % 1.0)
    gaps = np.diff(np.concatenate([own, [own[0] + 1]]))
    assert gaps.max() < 3.0 / noise.KICKS
    assert sorted(set(targets)) == list(range(10))


def test_large_shift_is_refused():
    shifts = np.full(noise.KICKS, 0.4e-9)
    t, kicked, quiet, times, targets, period = synthetic_ring(shifts)
    with pytest.raises(noise.NoiseError):
        noise.impulse_sensitivity(t, kicked, quiet, times, targets, period, 1.8)


def test_isf_rates_white_and_flicker():
    points = 8
    h = np.array([1.0, -1.0] * (points // 2))
    white = np.full((points, 3), 2.0)
    rates = noise.isf_rates(h, white, np.zeros((points, 3)))
    assert rates[0] == pytest.approx(np.zeros(3)) and rates[1] == pytest.approx(np.full(3, 2.0))

    # Flicker with an ISF of zero mean cancels, with a constant ISF it counts in full
    flicker = np.full((points, 3), 4.0)
    assert noise.isf_rates(h, flicker, flicker)[0] == pytest.approx(np.zeros(3))
    assert noise.isf_rates(np.full(points, 3.0), flicker, flicker)[0] == pytest.approx(np.full(3, 36.0))


def test_isf_rates_refuses_bad_input():
    with pytest.raises(noise.NoiseError):
        noise.isf_rates(np.ones(3), np.ones((4, 2)), np.ones((4, 2)))
    with pytest.raises(noise.NoiseError):
        noise.isf_rates(np.ones(2), np.array([[1.0], [np.nan]]), np.zeros((2, 1)))


def test_gated_pump_noise():
    total, flicker = np.array([10.0, 1.0]), np.array([9.0, 0.0])
    assert noise.gated(total, flicker, 0.1) == pytest.approx([0.1 * 1 + 0.01 * 9, 0.1])
    for duty in (0.0, 1.5, float("nan")):
        with pytest.raises(noise.NoiseError):
            noise.gated(total, flicker, duty)


def test_periodic_interpolation_wraps():
    assert noise.periodic([0.1, 0.9], [1.0, 3.0], [0.0, 1.0])[0] == pytest.approx(2.0)


def test_operating_values_reads_wrdata_pairs(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(" 7.8e-01  7.8e-01  7.8e-01  4.6e-01  7.8e-01  9.1e-01 \n")
    assert list(noise.operating_values(str(path), 3)) == pytest.approx([0.78, 0.46, 0.91])


@pytest.mark.parametrize("text", ["", "1 2 3 4\n", "1 nan 1 2 1 3\n", "1 2 1 3 1 4\n1 2 1 3 1 4\n", "1 x 1 2 1 3\n"])
def test_garbled_operating_values_fail(tmp_path, text):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(noise.NoiseError):
        noise.operating_values(str(path), 3)


def test_gate_gains_recover_a_known_pair_with_signs():
    # Steps on four nodes: two gates and two upstream nodes that move both
    moves = np.array([[5e-3, 0.0, 1e-3, 0.0], [2e-3, 5e-3, 0.0, 1e-3], [1e-3, -3e-3, 5e-3, 0.0], [0.0, 4e-3, 0.0, 5e-3]])
    gains = np.array([2.9e9, -0.9e9])
    shifts = moves[:, [0, 1]] @ gains
    fitted, misfit = noise.gate_gains(moves, shifts, [0, 1])
    assert fitted == pytest.approx(gains, rel=1e-9)
    assert misfit < 1e-9
    fitted, _ = noise.gate_gains(moves, shifts, [1, 0])
    assert fitted == pytest.approx(gains[::-1], rel=1e-9)


def test_gate_gains_report_a_step_that_does_not_fit():
    moves = np.array([[5e-3, 0.0], [0.0, 5e-3], [5e-3, 5e-3]])
    shifts = np.array([10e6, -5e6, 20e6])
    assert noise.gate_gains(moves, shifts, [0, 1])[1] > 0.2


@pytest.mark.parametrize("shifts", [np.array([1e6, np.nan]), np.zeros(2), np.array([1e6])])
def test_gate_gains_refuse_bad_steps(shifts):
    with pytest.raises(noise.NoiseError):
        noise.gate_gains(np.eye(2) * 5e-3, shifts, [0, 1])
