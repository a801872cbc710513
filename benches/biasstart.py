#!/usr/bin/env python3
# Bias start-up bench
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
from calsettle import run_deck  # noqa: E402
from measure import read_wrdata  # noqa: E402

RAMP = 1e-6

# The regulator's reference filter charges from nbias for tens of
# microseconds, so each start runs 100 us and is timed against the settled
# current of an operating point. With steps of at most 5 ns against 2 ns, the
# start and zero-exit times at tt moved by 2 ns at most. With the filter fed
# from a copy of nbias, where the start takes about 1 us at ss, they moved by
# 30 ns at most.
STOP = 100e-6
MAX_STEP = 5e-9
DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "biasstart.sp")
LADDER_DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "biasstart_ladder.sp")
# Nominal taps with vtop at 1.2 V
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
        if len(parts) == 2 and parts[0].startswith(("vcal_", "vtop_", "bias_core")):
            values[parts[0]] = float(parts[1])
    return values


def settle_time(time, wave, fraction, final=None):
    # First time after which the wave stays within fraction of its final value
    # The final value is the wave's last point unless given. A wave still
    # moving in the last tenth of the run has not settled.
    wave = np.asarray(wave, float)
    if not np.all(np.isfinite(wave)):
        raise ValueError("wave holds a non-finite point")
    final = wave[-1] if final is None else float(final)
    if not np.isfinite(final) or final == 0:
        raise ValueError("final value is zero or not finite")
    outside = np.nonzero(np.abs(wave - final) > fraction * abs(final))[0]
    if outside.size == 0:
        return float(time[0])
    if outside[-1] == wave.size - 1:
        raise ValueError("wave ends outside the band")
    settled = float(time[outside[-1] + 1])
    if settled > time[0] + 0.9 * (time[-1] - time[0]):
        raise ValueError("wave never settles")
    return settled


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Read the settled reference current, the ladder taps and their source resistance
    if not run_deck(run_dir, "biasstart_ladder", ladder_deck(header, netlist, vdd)):
        return 1
    echoes = read_echoes(os.path.join(run_dir, "biasstart_ladder.log"))
    if "bias_core" not in echoes:
        print("no settled reference current in the ladder run")
        return 1
    settled = echoes["bias_core"]
    if not settled >= 1e-6:
        print(f"settled reference current of {settled} A is below 1 uA")
        return 1
    print(f"settled reference current {settled * 1e6:.4f} uA at the operating point")
    worst_resistance, worst_tap = 0.0, 0.0
    for name in TAPS:
        try:
            unloaded, loaded, vtop = echoes[f"vcal_{name}_0"], echoes[f"vcal_{name}_1"], echoes[f"vtop_{name}_0"]
        except KeyError:
            print(f"no vcal or vtop reading for the {name} tap")
            return 1
        resistance = (unloaded - loaded) / 1e-6
        tap_error = unloaded - TAPS[name]
        print(f"{name} tap: {unloaded:.6f} V with vtop at {vtop:.6f} V, "
              f"{tap_error * 1e3:+.3f} mV from {TAPS[name]:.2f} V, "
              f"{resistance / 1e3:.3f} kOhm with the selector and the vtop buffer")
        if not (np.isfinite(resistance) and resistance > 0):
            print(f"{name} tap does not load")
            return 1
        if not np.isfinite(tap_error):
            print(f"{name} tap is not a number")
            return 1
        worst_resistance = max(worst_resistance, resistance)
        worst_tap = max(worst_tap, abs(tap_error))

    # Time each start against the settled current, since the regulator's reference filter
    # draws on nbias for tens of microseconds after the supply ramp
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
        results[mode] = (settle_time(time, core, 0.02, settled), core_final, n_final, p_final)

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
