#!/usr/bin/env python3
# Calibration settling bench
import math
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
from measure import read_wrdata  # noqa: E402

WAIT = 640e-6
HOLD = 32e-6
RAMP = 1e-6
EDGE = 100e-12
TAPS = [("mid", 17), ("low", 14), ("high", 20)]
LADDER_UNITS = 24

# Taps read against vtop itself would also agree with a vtop that never came
# up, so a tap outside the control window at a count stops the bench.
WINDOW = (0.5, 1.2)
TRIM_CODE = 12
STEP = 10e-9

# The run holds the mid tap through the sequencer's bias wait of 640 us, so
# that vtop and the taps have come up as in the silicon. Steps of at most
# 200 ns keep it near 6 CPU s. Against 50 ns at tt and -40 C and at ss and
# 125 C the calibration error moved by 0.02 uV and the fitted time constant
# by 1.5 % at most.
MAX_STEP = 200e-9
DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "calsettle.sp")


def tap_voltage(vtop, units):
    # Ladder tap of equal units between vss and vtop
    return vtop * units / LADDER_UNITS


def checked_vtop(value):
    # vtop whose lowest and highest taps lie in the control window
    taps = [tap_voltage(value, units) for _, units in TAPS]
    if not (np.isfinite(value) and min(taps) >= WINDOW[0] and max(taps) <= WINDOW[1]):
        raise ValueError(f"vtop is {value} V at a count, which puts a tap outside {WINDOW[0]} to {WINDOW[1]} V")
    return float(value)


def deck_text(header, netlist, cells, vdd):
    lines = [
        "* calsettle run",
        f".include {header}",
        f".include {netlist}",
        f".include {cells}",
        f".param vdd={vdd} wait={WAIT} hold={HOLD} ramp={RAMP} edge={EDGE} step={STEP}",
        f".param max_step={MAX_STEP} stop={WAIT + 3 * HOLD + 1e-6}",
        ".param " + " ".join(f"trim{i}={(TRIM_CODE >> i) & 1}" for i in range(5)),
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


def mean_power(time, power, start):
    # Mean of a supply power from start to the end of the run
    time, power = np.asarray(time, float), np.asarray(power, float)
    window = time >= start
    if np.count_nonzero(window) < 2:
        raise ValueError("too few points in the power window")
    if not np.all(np.isfinite(power[window])):
        raise ValueError("supply power not finite")
    value = float(np.mean(power[window]))
    if value <= 0:
        raise ValueError("supply power not positive")
    return value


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
    time, (vctrl, vcal, vtop, pcore, pladder, pcp) = read_wrdata(os.path.join(run_dir, "calsettle.dat"), 6)
    samples, targets = [], []
    for k, (name, units) in enumerate(TAPS):
        when = WAIT + (k + 1) * HOLD
        target = tap_voltage(checked_vtop(value_at(time, vtop, when)), units)
        sample = value_at(time, vctrl, when)
        samples.append(sample)
        targets.append(target)
        print(f"tap {name}: vctrl {sample:.6f} V, tap {target:.6f} V, vcal {value_at(time, vcal, when):.6f} V, "
              f"vtop {value_at(time, vtop, when):.6f} V at {when * 1e6:.0f} us")

    # Fit the settling of the low and high steps
    taus = []
    for k in (1, 2):
        start, stop = WAIT + k * HOLD, WAIT + (k + 1) * HOLD
        initial = targets[k - 1]
        final = value_at(time, vctrl, stop)
        tau = settle_tau(time, vctrl, start, stop, final)
        t63 = crossing_63(time, vctrl, start, stop, initial, final)
        print(f"step to {TAPS[k][0]}: fitted tau {tau * 1e6:.3f} us, 63 % point {t63 * 1e6:.3f} us")
        taus.append(tau)

    # Average the supply power over the last 4 us
    start = WAIT + 3 * HOLD - 4e-6
    core_power, ladder_power = mean_power(time, pcore, start), mean_power(time, pladder, start)
    cp_power = mean_power(time, pcp, start)
    bias_power = core_power + ladder_power
    print(f"bias power: {core_power * 1e3:.4f} mW from the bias supply, "
          f"{ladder_power * 1e3:.4f} mW for the ladder through the pass device")

    print(f"cal_error_mv = {cal_error(samples, targets) * 1e3:.6f}")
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
