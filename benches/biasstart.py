#!/usr/bin/env python3
# Bias start-up bench
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
from calsettle import run_deck  # noqa: E402
from measure import read_wrdata  # noqa: E402

RAMP = 1e-6
STOP = 20e-6

# Steps of at most 2 ns. Against 1 ns at tt the start and zero-exit times
# moved by 0.9 ns at most, within the step.
MAX_STEP = 2e-9
DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "biasstart.sp")
LADDER_DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "biasstart_ladder.sp")
TAPS = {"low": 0.70, "mid": 0.85, "high": 1.00}


def deck_text(header, netlist, vdd, mode):
    # Ramp vdd from zero, or hold vdd and start the cell in its zero-current state
    lines = [
        f"* biasstart {mode}",
        f".include {header}",
        f".include {netlist}",
    ]
    if mode == "ramp":
        lines.append(f".param vdd={vdd} ramp={RAMP} stop={STOP} max_step={MAX_STEP} v0=0 zero=0")
    else:
        lines += [f".param vdd={vdd} ramp={RAMP} stop={STOP} max_step={MAX_STEP} v0={vdd} zero=1",
                  "* Hold the cell in its zero-current state at the start, which a slow supply can leave it in",
                  f".ic v(xbias.nbias)=0 v(xbias.pbias)={vdd} v(xbias.sx)={vdd}"]
    lines += [f".include {DECK}", ".end"]
    return "\n".join(lines) + "\n"


def ladder_deck(header, netlist, vdd):
    lines = [
        "* biasstart ladder",
        f".include {header}",
        f".include {netlist}",
        f".param vdd={vdd}",
        f".include {LADDER_DECK}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_echoes(path):
    values = {}
    for line in open(path):
        parts = line.split()
        if len(parts) == 2 and parts[0].startswith("vcal_"):
            values[parts[0]] = float(parts[1])
    return values


def settle_time(time, wave, fraction):
    # First time after which the wave stays within fraction of its final value
    # A wave still moving in the last tenth of the run has not settled.
    wave = np.asarray(wave, float)
    if not np.all(np.isfinite(wave)):
        raise ValueError("wave holds a non-finite point")
    final = wave[-1]
    if final == 0:
        raise ValueError("final value is zero")
    outside = np.nonzero(np.abs(wave - final) > fraction * abs(final))[0]
    if outside.size == 0:
        return float(time[0])
    settled = float(time[outside[-1] + 1])
    if settled > time[0] + 0.9 * (time[-1] - time[0]):
        raise ValueError("wave never settles")
    return settled


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    results = {}
    for mode in ("ramp", "zero"):
        # Remove the last mode's data, since both modes write start.dat
        if os.path.exists(os.path.join(run_dir, "start.dat")):
            os.remove(os.path.join(run_dir, "start.dat"))
        if not run_deck(run_dir, f"biasstart_{mode}", deck_text(header, netlist, vdd, mode)):
            return 1
        time, (n_current, p_current, core) = read_wrdata(os.path.join(run_dir, "start.dat"), 3)
        n_final, p_final, core_final = float(n_current[-1]), float(p_current[-1]), float(core[-1])
        print(f"{mode}: core {core_final * 1e6:.3f} uA, nfet mirror {n_final * 1e6:.3f} uA, "
              f"pfet mirror {p_final * 1e6:.3f} uA")
        if not min(n_final, p_final, core_final) >= 1e-6:
            print(f"{mode}: the bias stayed in its zero-current state")
            return 1
        results[mode] = (settle_time(time, core, 0.02), core_final, n_final, p_final)

    # Read the ladder taps and their source resistance
    if not run_deck(run_dir, "biasstart_ladder", ladder_deck(header, netlist, vdd)):
        return 1
    echoes = read_echoes(os.path.join(run_dir, "biasstart_ladder.log"))
    worst_resistance, worst_tap = 0.0, 0.0
    for name in TAPS:
        try:
            unloaded, loaded = echoes[f"vcal_{name}_0"], echoes[f"vcal_{name}_1"]
        except KeyError:
            print(f"no vcal reading for the {name} tap")
            return 1
        resistance = (unloaded - loaded) / 1e-6
        tap_error = unloaded - vdd * TAPS[name] / 1.8
        print(f"{name} tap: {unloaded:.6f} V, {tap_error * 1e3:+.3f} mV from vdd x {TAPS[name]:.2f} / 1.8, "
              f"{resistance / 1e3:.3f} kOhm with the selector")
        if not (np.isfinite(resistance) and resistance > 0):
            print(f"{name} tap does not load")
            return 1
        if not np.isfinite(tap_error):
            print(f"{name} tap is not a number")
            return 1
        worst_resistance = max(worst_resistance, resistance)
        worst_tap = max(worst_tap, abs(tap_error))

    ramp_start, core_final, n_final, p_final = results["ramp"]
    print(f"vcal_rth_kohm = {worst_resistance / 1e3:.4f}")
    print(f"tap_error_mv = {worst_tap * 1e3:.4f}")
    print(f"bias_ua = {core_final * 1e6:.4f}")
    print(f"nbias_mirror_ua = {n_final * 1e6:.4f}")
    print(f"pbias_mirror_ua = {p_final * 1e6:.4f}")
    print(f"start_us = {ramp_start * 1e6:.4f}")
    print(f"zero_exit_us = {results['zero'][0] * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as error:
        print(f"biasstart failed: {error}")
        sys.exit(1)
