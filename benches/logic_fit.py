"""Short fit for the logic's cases"""

import concurrent.futures
import dataclasses
import json
import os
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, ROOT)
from model.loop import search_and_trim  # noqa: E402
from model.params import LoopParams  # noqa: E402
import measure  # noqa: E402
import model_bench  # noqa: E402
import pump  # noqa: E402
import ringsim  # noqa: E402

TARGET_HZ = 750e6

# Simulators of the fit running at once
JOBS = 2

NOTE = ("Fitted by benches/logic_fit.py in the bench run that reads it: the search run's mid-tap "
        "frequencies, the kept band's curve, the pump at the code and the filter")


def cpu_seconds():
    times = os.times()
    return times.children_user + times.children_system + times.user + times.system


def environment(folder):
    """The run's corner, netlist and a folder of its own for the fit."""
    env = pump.environment()
    env["dir"] = os.path.join(folder, "fit")
    os.makedirs(env["dir"], exist_ok=True)
    return env


def fit(env):
    """Search frequencies of the eight bands, and loop parameters with the kept band's curve.

    Returns (search_hz, params, cal_fail). The band and code are the shared
    rule's, and cal_fail says whether the logic would stop there; the pump is
    fitted at the rule's code either way, at the band's 750 MHz point or, where
    the band does not reach it, at the mid tap.
    """
    vdd, temp = env["vdd"], env["temp"]
    vctrl = model_bench.grid(vdd)
    mid = vctrl[model_bench.MID]
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        # Search run beside the filter
        filter_job = pool.submit(model_bench.filter_part, env)
        kept, search_hz = model_bench.search_part(env)
        search_hz = [float(f) for f in search_hz]

        # Kept band's curve, its mid-tap point taken from the search run
        curve = model_bench.curve_part(env, [kept], known={kept: search_hz[kept]}, name="kept")[kept]
        table = [None] * 8
        table[kept] = curve
        band, code, cal_fail = search_and_trim(vctrl, table, vdd, search_hz)
        print("logic fit: the rule keeps band %d, code %d%s" % (band, code, ", cal_fail" if cal_fail else ""),
              flush=True)

        # Pump at the code
        lock_v = measure.solve_vctrl(vctrl, curve, TARGET_HZ)
        if not np.isfinite(lock_v):
            print("logic fit: band %d does not reach 750 MHz, pump taken at the mid tap" % band, flush=True)
            lock_v = mid
        icp_up, icp_down, reset_up, reset_down, pump_seconds = model_bench.pump_parts(env, code, lock_v)
        (r_ohm, c1_f, c2_f), filter_seconds = filter_job.result()
    runs = {"ring": "model bench ring deck, 8 bands at %.4f V, and band %d over %d points" % (mid, band, len(vctrl)),
            "pump": "pump bench decks at code %d (%.0f s)" % (code, pump_seconds),
            "filter": "lpf admittance 1 kHz to 1 GHz (%.0f s)" % filter_seconds}
    params = LoopParams(corner=env["corner"], temp=temp, vdd=vdd, vctrl=[float(v) for v in vctrl],
                        frequency=table, icp_up=icp_up, icp_down=icp_down, trim_code=code, band=band,
                        reset_up=reset_up, reset_down=reset_down, r_ohm=r_ohm, c1_f=c1_f, c2_f=c2_f,
                        runs=runs, note=NOTE)
    return search_hz, params, cal_fail


def write(path, search_hz, params):
    """Fit file that tests/logic_reference.py reads."""
    with open(path, "w") as handle:
        json.dump({"search_hz": [float(f) for f in search_hz], "params": dataclasses.asdict(params)},
                  handle, indent=1)
        handle.write("\n")


def fit_to_file(folder):
    """Fit at the run's corner into folder, printing its times; returns the file's path."""
    clock, cpu = time.time(), cpu_seconds()
    env = environment(folder)
    print("logic fit at %s, %g V, %g C" % (env["corner"], env["vdd"], env["temp"]), flush=True)
    search_hz, params, _ = fit(env)
    path = os.path.join(folder, "logic_fit_%s.json" % env["corner"])
    write(path, search_hz, params)
    print("logic fit: %.0f s, %.1f CPU minutes, in %s" % (time.time() - clock, (cpu_seconds() - cpu) / 60, path),
          flush=True)
    return path
