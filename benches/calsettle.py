#!/usr/bin/env python3
# Calibration settling bench
import math
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
from measure import read_wrdata  # noqa: E402

HOLD = 32e-6
RAMP = 1e-6
EDGE = 100e-12
TAPS = [("mid", 0.85), ("low", 0.70), ("high", 1.00)]
TRIM_CODE = 12
STEP = 10e-9

# Steps of at most 50 ns halve the run. Against 10 ns at tt the calibration
# error stayed at 0.0332 mV and the fitted time constant moved by 0.14 %.
MAX_STEP = 50e-9
DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "calsettle.sp")


def tap_voltage(vdd, nominal):
    return vdd * nominal / 1.8


def deck_text(header, netlist, cells, vdd):
    lines = [
        "* calsettle run",
        f".include {header}",
        f".include {netlist}",
        f".include {cells}",
        f".param vdd={vdd} hold={HOLD} ramp={RAMP} edge={EDGE} step={STEP} max_step={MAX_STEP}",
        f".param stop={3 * HOLD + 1e-6} " + " ".join(f"trim{i}={(TRIM_CODE >> i) & 1}" for i in range(5)),
        f".include {DECK}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def value_at(time, wave, when):
    if when < time[0] or when > time[-1]:
        raise ValueError(f"sample time {when} outside the run")
    value = float(np.interp(when, time, wave))
    if not np.isfinite(value):
        raise ValueError(f"wave not finite at {when}")
    return value


def settle_tau(time, wave, start, stop, final):
    # Fit the tail of the error, from 30 % down to 1 % of the step, as one exponential
    sel = (time >= start) & (time <= stop)
    t = time[sel]
    error = np.abs(wave[sel] - final)
    if not (np.isfinite(final) and np.all(np.isfinite(error))):
        raise ValueError("step holds a non-finite point")
    if t.size < 10:
        raise ValueError("too few points in the step")
    step = np.max(error[: max(3, t.size // 50)])
    if step <= 0:
        raise ValueError("no step to fit")
    band = (error <= 0.30 * step) & (error >= 0.01 * step)
    first = np.argmax(error <= 0.30 * step)
    band[:first] = False
    if np.count_nonzero(band) < 5:
        raise ValueError("too few points in the fitting band")
    slope, _ = np.polyfit(t[band], np.log(error[band]), 1)
    if slope >= 0:
        raise ValueError("error does not decay")
    return -1.0 / slope


def cal_error(samples, targets):
    # Largest distance of vctrl from its tap over the holds
    samples, targets = np.asarray(samples, float), np.asarray(targets, float)
    if samples.shape != targets.shape or samples.size == 0:
        raise ValueError("samples and taps differ")
    if not (np.all(np.isfinite(samples)) and np.all(np.isfinite(targets))):
        raise ValueError("sample or tap not finite")
    return float(np.max(np.abs(samples - targets)))


def crossing_63(time, wave, start, stop, initial, final):
    sel = (time >= start) & (time <= stop)
    t = time[sel]
    progress = (wave[sel] - initial) / (final - initial)
    if not np.all(np.isfinite(progress)):
        raise ValueError("step holds a non-finite point")
    hit = np.nonzero(progress >= 1 - math.exp(-1))[0]
    if hit.size == 0:
        raise ValueError("63 % point not reached")
    return t[hit[0]] - start


def run_deck(run_dir, name, text):
    # Write a deck into the run folder and run it, returning False on any failure
    with open(os.path.join(run_dir, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
    deck = os.path.join(run_dir, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    print(f"running ngspice on {deck}", flush=True)
    log = os.path.join(run_dir, f"{name}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run_dir,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = open(log).read().lower()
    if result.returncode != 0 or "fatal" in text or "error" in text:
        print(f"ngspice failed, exit code {result.returncode}, see {log}")
        return False
    return True


def standard_cells():
    root = os.environ.get("PDK_ROOT", "").strip()
    if not root:
        raise ValueError("PDK_ROOT is not set: export it as the folder that holds the sky130A kit")
    return os.path.join(root, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    cells = standard_cells()
    for path in (header, netlist, cells):
        if not os.path.isfile(path):
            print(f"missing input {path}")
            return 1

    # Run the deck
    if not run_deck(run_dir, "calsettle", deck_text(header, netlist, cells, vdd)):
        return 1

    # Sample vctrl where the counter would start
    time, (vctrl, vcal, pbias, pcp) = read_wrdata(os.path.join(run_dir, "calsettle.dat"), 4)
    samples, targets = [], []
    for k, (name, nominal) in enumerate(TAPS):
        when = (k + 1) * HOLD
        target = tap_voltage(vdd, nominal)
        sample = value_at(time, vctrl, when)
        samples.append(sample)
        targets.append(target)
        print(f"tap {name}: vctrl {sample:.6f} V, tap {target:.6f} V, vcal {value_at(time, vcal, when):.6f} V")

    # Fit the settling of the low and high steps
    taus = []
    for k in (1, 2):
        start, stop = k * HOLD, (k + 1) * HOLD
        initial = tap_voltage(vdd, TAPS[k - 1][1])
        final = value_at(time, vctrl, stop)
        tau = settle_tau(time, vctrl, start, stop, final)
        t63 = crossing_63(time, vctrl, start, stop, initial, final)
        print(f"step to {TAPS[k][0]}: fitted tau {tau * 1e6:.3f} us, 63 % point {t63 * 1e6:.3f} us")
        taus.append(tau)

    # Average the supply power over the last 4 us
    window = time >= 3 * HOLD - 4e-6
    bias_power = float(np.mean(pbias[window]))
    cp_power = float(np.mean(pcp[window]))
    if not (np.isfinite(bias_power) and np.isfinite(cp_power) and bias_power > 0 and cp_power > 0):
        print("supply power not positive")
        return 1

    print(f"cal_error_mv = {cal_error(samples, targets) * 1e3:.4f}")
    print(f"settle_tau_us = {max(taus) * 1e6:.4f}")
    print(f"bias_power_mw = {bias_power * 1e3:.4f}")
    print(f"cp_power_mw = {cp_power * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as error:
        print(f"calsettle failed: {error}")
        sys.exit(1)
