"""Tests of the noise bench's ring supply and regulator measurements"""

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import noise  # noqa: E402

ENV = {"header": "header.spice", "netlist": "cells.spice", "dir": "run", "corner": "tt", "vdd": 1.8, "temp": 25.0}


# Supply slope

def test_supply_slope_from_a_pair_with_its_sign():
    assert noise.supply_slope(751.5e6, 748.5e6, 0.01) == pytest.approx(150e6)
    assert noise.supply_slope(748.5e6, 751.5e6, 0.01) == pytest.approx(-150e6)
    assert noise.supply_slope(751.5e6, 748.5e6, 0.02) == pytest.approx(75e6)


@pytest.mark.parametrize("f_up, f_down, step", [(np.nan, 750e6, 0.01), (751e6, np.inf, 0.01),
                                                (751e6, 749e6, 0.0), (751e6, 749e6, -0.01), (0.0, 749e6, 0.01)])
def test_supply_slope_refuses_bad_runs(f_up, f_down, step):
    with pytest.raises(noise.NoiseError):
        noise.supply_slope(f_up, f_down, step)


def test_supply_steps_go_up_then_down_around_the_operating_point():
    lines = noise.supply_step_lines(ENV, {"band": 5, "vctrl": 0.85}, 1 / 750e6)
    alters = [line for line in lines if line.startswith("alter vsup")]
    writes = [line.split()[1] for line in lines if line.startswith("wrdata")]
    assert alters == ["alter vsup dc = 1.8", "alter vsup dc = 1.82", "alter vsup dc = 1.78"]
    assert [os.path.basename(path) for path in writes] == ["supply_nominal.txt", "supply_up.txt", "supply_down.txt"]
    assert all(line.split()[-1] == "i(vsup)" for line in lines if line.startswith("wrdata"))
    assert "set num_threads=1" in lines


# Supply current

def ring_wave(current_a, ripple_a, vdd=1.8, f_hz=750e6, periods=12):
    t = np.linspace(0, periods / f_hz, periods * 200 + 1)
    p0 = vdd / 2 * (1 + np.sin(2 * np.pi * f_hz * t))
    # ngspice gives a delivering source a negative branch current
    branch = -(current_a + ripple_a * np.sin(2 * np.pi * 3 * f_hz * t + 0.3))
    return t, p0, branch


def test_supply_current_is_the_mean_over_whole_periods():
    t, p0, branch = ring_wave(6.4e-3, 3e-3)
    current = noise.supply_current(t, p0, branch, 1.8, 2e-9)
    print("mean current %.5g A" % current)
    assert current == pytest.approx(6.4e-3, rel=1e-3)
    assert noise.supply_current(t, p0, branch, 1.5, 2e-9) == pytest.approx(6.4e-3, rel=1e-3)


def test_supply_current_of_the_wrong_sign_fails():
    t, p0, branch = ring_wave(6.4e-3, 1e-3)
    with pytest.raises(ValueError):
        noise.supply_current(t, p0, -branch, 1.8, 2e-9)


def test_supply_current_needs_three_periods():
    t, p0, branch = ring_wave(6.4e-3, 0.0, periods=3)
    with pytest.raises(noise.NoiseError):
        noise.supply_current(t, p0, branch, 1.8, 2e-9)


# Supply decoupling of the ring

RING = """* ring
.subckt ring vdd vss nbias vctrl p0
X1 vdd vss sky130_fd_pr__cap_mim_m3_1 l=4.5 w=2.54 m=10 mf=10
X2 nbf vss sky130_fd_pr__cap_mim_m3_1 l=25 w=25 m=16 mf=16
X3 vss vdd sky130_fd_pr__cap_mim_m3_1 l=16.63
+ w=20.34 m=2 mf=2
X4 vdd nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
X5 vdd vss nbias vdd ring_buffer
Cw1 vdd vss 1.09e-12
Cw2 vss p0 2e-15
Cw3 vss vdd 3e-15 $ coupling
.ends ring
"""


def test_supply_decoupling_keeps_the_capacitors_from_vdd_to_vss(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(RING)
    lines = noise.supply_decoupling(str(path))
    print("\n".join(lines))
    assert lines == [".subckt ring_supply_decoupling vdd vss",
                     "X1 vdd vss sky130_fd_pr__cap_mim_m3_1 l=4.5 w=2.54 m=10 mf=10",
                     "X3 vss vdd sky130_fd_pr__cap_mim_m3_1 l=16.63 w=20.34 m=2 mf=2",
                     "Cw1 vdd vss 1.09e-12", "Cw3 vss vdd 3e-15",
                     ".ends ring_supply_decoupling"]


@pytest.mark.parametrize("text", [RING.replace("subckt ring ", "subckt ringx ").replace("ends ring", "ends ringx"),
                                  RING.replace("ring vdd vss", "ring vcc vss")])
def test_supply_decoupling_without_a_ring_or_its_supply_fails(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(noise.NoiseError):
        noise.supply_decoupling(str(path))


# Regulator noise by device

def regulator_vectors(scale_total=1.0):
    f = np.array([1e3, 1e6, 1e8])
    pair = np.array([3e-8, 1.5e-8, 1e-9])
    divider = np.array([1.2e-8, 1.2e-8, 1e-9])
    reference = np.array([5e-7, 5e-9, 1e-11])
    total = np.sqrt(2 * pair ** 2 + divider ** 2 + reference ** 2) * scale_total
    return {"frequency": f, "onoise_spectrum": total,
            "onoise.m.xreg.xloop.xar.xi1.msky130_fd_pr__nfet_01v8_lvt": pair,
            "onoise.m.xreg.xloop.xar.xi1.msky130_fd_pr__nfet_01v8_lvt.1overf": 0.5 * pair,
            "onoise.m.xreg.xloop.xar.xi2.msky130_fd_pr__nfet_01v8_lvt": pair,
            "onoise_r.xreg.xloop.xrd1.x0.rbody": divider,
            "onoise.m.xbias.xm1.msky130_fd_pr__nfet_01v8": reference,
            "onoise_r.rring": np.zeros(3)}


def test_regulator_devices_are_told_apart_and_add_up():
    f, density, devices = noise.regulator_devices(regulator_vectors())
    assert list(f) == [1e3, 1e6, 1e8]
    assert sorted(devices) == ["xbias.xm1", "xreg.xloop.xar.xi1", "xreg.xloop.xar.xi2", "xreg.xloop.xrd1.x0"]
    assert devices["xreg.xloop.xar.xi1"] == pytest.approx([9e-16, 2.25e-16, 1e-18])
    assert devices["xbias.xm1"][1] == pytest.approx(2.5e-17)
    assert density[1] == pytest.approx(2 * 2.25e-16 + 1.44e-16 + 2.5e-17)


def test_regulator_noise_that_the_devices_miss_fails():
    with pytest.raises(noise.NoiseError):
        noise.regulator_devices(regulator_vectors(scale_total=1.1))


def test_regulator_noise_from_a_device_outside_the_cells_fails():
    vectors = regulator_vectors()
    vectors["onoise.m.xring.x3.msky130_fd_pr__nfet_01v8"] = np.array([1e-9, 1e-9, 1e-9])
    with pytest.raises(noise.NoiseError):
        noise.regulator_devices(vectors)


@pytest.mark.parametrize("missing", ["onoise_spectrum", "frequency"])
def test_regulator_noise_without_its_spectrum_fails(missing):
    vectors = regulator_vectors()
    del vectors[missing]
    with pytest.raises(noise.NoiseError):
        noise.regulator_devices(vectors)


def test_regulator_run_file_sets_the_stand_in_from_the_current():
    lines = noise.regulator_lines(ENV, 6.4e-3, [".subckt ring_supply_decoupling vdd vss",
                                               ".ends ring_supply_decoupling"])
    assert ".param vdd=1.8 rring=281.25" in lines
    assert lines.count("let load = v(vring) / 6.400000e-03") == noise.LOAD_PASSES
    assert lines.index(".subckt ring_supply_decoupling vdd vss") < lines.index(".include %s" % noise.REGULATOR_DECK)
    assert any(line.startswith("noise v(vring) vnin ") and line.endswith(" 1") for line in lines)
    assert os.path.isfile(noise.REGULATOR_DECK)


def test_regulator_noise_with_a_zero_in_its_spectrum_fails():
    vectors = regulator_vectors()
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * np.array([1.0, 0.0, 1.0])
    with pytest.raises(noise.NoiseError):
        noise.regulator_devices(vectors)
