"""Whole isospan loop"""

import argparse
import concurrent.futures
import os
import re
import resource
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, ROOT)

# Import the model package first, since ringsim puts benches/ ahead of the root
# and the model bench's model.py would then hide it.
from model import trim  # noqa: E402
import logic_build  # noqa: E402
import measure  # noqa: E402
import ringsim  # noqa: E402

FREF = 25e6
MODULUS = 30
K_MEAN = 0.72
TARGET_HZ = FREF * (MODULUS - K_MEAN / 10)
PHASE_LOAD = "30f"

# Filter values for the C1 preset offset
FILTER_R = 11e3
FILTER_C = 248e-12

INITIAL_ERROR = 5e-9
RESET_RELEASE = 5e-9
EDGE = 100e-12
PROBE_EDGE = 10e-9
PRE_STOP = 14e-9
EARLIEST_REF = 0.5e-9
STEP = 25e-12
MAX_STEP = 26e-12
POWER_SPAN = 2e-6

# Deck presets
PRESET_STOP = 45e-9
PRESET_SETTLE = 20e-9
PRESET_REACH = 0.05

# The Icarus shim reports a backward step when ngspice rejects a time step
# after tick reached the logic. Steps of a few ps are harmless to a logic
# that acts a divider cycle later, and the count check replays every tick.
# The settling run allows 500 ps, a tenth of the time from tick to strobe,
# because its longer time steps give longer reversals and every entry of its
# k log is checked against the modulator and the reference period instead.
REVERSAL = re.compile(r"Error: time reversal \(([-+0-9.e]+)->([-+0-9.e]+)\) in Icarus Shim VPI!")
MAX_REVERSAL = 20e-12
MAX_SETTLE_REVERSAL = 500e-12
FAILURE_MARKERS = ("Error:", "error:", "Timestep too small", "doAnalyses: TRAN:  Timestep")

PHASES = ["p%d" % i for i in range(10)]
SELECTS = ["se0", "se1", "se2", "so0", "so1", "so2", "odd_req"]
PFD_IDLE_IC = ".ic v(xdut.xpfd.stateup)=0 v(xdut.xpfd.statedn)=0"
EDGES = ["v(ref)", "v(fb)", "v(vctrl)", "v(p0)"]
COUNT_WAVES = EDGES + ["v(xdut.clk_div)", "v(tick)"] + ["v(%s)" % s for s in SELECTS]
K_LOG = "logic_k.txt"


class SimulationError(RuntimeError):
    pass


# Presets

def tap(vdd, level):
    """Ladder tap of the calibration divider, level given at 1.8 V."""
    return vdd * level / 1.8


def control_grid(vdd):
    """Control voltages for the tuning curve, the trim's taps among them."""
    levels = [0.50, 0.60, 0.70, 0.775, 0.85, 0.925, 1.00, 1.10]
    return [tap(vdd, level) for level in levels]


def bits(code, width):
    """Bits of code, least significant first."""
    if not 0 <= code < 1 << width:
        raise ValueError("code %d does not fit %d bits" % (code, width))
    return [(code >> k) & 1 for k in range(width)]


def band_trim(band, vctrl, frequency, vdd):
    """Trim code of the shared rule and the ring's own vctrl for TARGET_HZ on one band."""
    vctrl = np.asarray(vctrl, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    index = {round(v, 9): n for n, v in enumerate(vctrl)}
    low, high = tap(vdd, 0.70), tap(vdd, 1.00)
    if round(low, 9) not in index or round(high, 9) not in index:
        raise ValueError("the curve does not hold the trim taps")
    f_low, f_high = frequency[index[round(low, 9)]], frequency[index[round(high, 9)]]
    if not (np.isfinite(f_low) and np.isfinite(f_high)):
        raise ValueError("band %d has no frequency at a trim tap" % band)
    code, failed = trim.trim_code_from_frequencies(f_low, f_high)
    if failed:
        raise ValueError("band %d gain %.0f MHz/V lies outside the trim's reach"
                         % (band, (f_high - f_low) / (high - low) / 1e6))
    finite = np.isfinite(frequency)
    ring_vctrl = measure.solve_vctrl(vctrl[finite], frequency[finite], TARGET_HZ)
    if not np.isfinite(ring_vctrl):
        raise ValueError("band %d does not reach %.1f MHz between %.3f and %.3f V"
                         % (band, TARGET_HZ / 1e6, vctrl[finite][0], vctrl[finite][-1]))
    return {"preset_band": band, "trim_code": code, "ring_vctrl": ring_vctrl,
            "kvco_hz_per_v": (f_high - f_low) / (high - low)}


def lock_voltage(vctrl, frequency, slope, target=TARGET_HZ):
    """vctrl for target on the line of the given slope through one measured point."""
    values = np.array([vctrl, frequency, slope], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("the lock voltage needs a finite point and slope")
    if not slope > 0:
        raise ValueError("frequency falls with vctrl, %g Hz/V" % slope)
    voltage = vctrl + (target - frequency) / slope
    if abs(voltage - vctrl) > PRESET_REACH:
        raise ValueError("lock voltage %.4f V lies more than %.0f mV from the point at %.4f V"
                         % (voltage, PRESET_REACH * 1e3, vctrl))
    return float(voltage)


def curve_slope(grid, curve, vctrl):
    """Local gain of a tuning curve at vctrl, from the parabola through its three nearest points."""
    grid = np.asarray(grid, dtype=float)
    curve = np.asarray(curve, dtype=float)
    if grid.shape != curve.shape or len(grid) < 3 or np.any(np.diff(grid) <= 0):
        raise ValueError("the curve needs three or more rising vctrl points")
    if not (np.all(np.isfinite(curve)) and grid[0] <= vctrl <= grid[-1]):
        raise ValueError("%.4f V lies outside the curve, or the curve is not finite" % vctrl)
    middle = min(max(int(np.argmin(np.abs(grid - vctrl))), 1), len(grid) - 2)
    points = slice(middle - 1, middle + 2)
    return float(np.polyval(np.polyder(np.polyfit(grid[points], curve[points], 2)), vctrl))


def c1_offset(kvco_hz_per_v, lead=INITIAL_ERROR):
    """Drop of the filter preset that the lead's up pulses will make up.

    A lead decaying with the proportional path's time constant N/(Kvco Icp R)
    pumps Icp fref lead N/(Kvco Icp R) onto the filter, so Icp cancels.
    """
    kvco = float(kvco_hz_per_v)
    if not (np.isfinite(kvco) and kvco > 0):
        raise ValueError("oscillator gain %r is not positive" % kvco_hz_per_v)
    return FREF * lead * MODULUS / (kvco * FILTER_R * FILTER_C)


# Transistor deck

def loop_deck(header, netlist, logic_lines, band, code, vctrl, stop, data_file, ring_ic,
              ref_delay=None, release=RESET_RELEASE, waves=EDGES):
    """Text of the whole-loop deck.

    ref_delay None holds the reference low and release None holds rstb low.
    The supply current goes to data_file with a _power suffix on the
    simulator's own time points, and the waves to data_file on a uniform grid.
    """
    band_bits = bits(band, 3)
    trim_bits = bits(code, 5)
    level = {0: "tie_lo", 1: "tie_hi"}
    statics = ([level[b] for b in band_bits] + [level[b] for b in trim_bits]
               + ["tie_lo", "tie_lo", "tie_lo"])
    if ref_delay is None:
        reference = "vref ref_src 0 0"
    else:
        reference = ("vref ref_src 0 pulse(0 {vdd} %g %g %g %g %g)"
                     % (ref_delay, EDGE, EDGE, 0.5 / FREF - EDGE, 1 / FREF))
    if release is None:
        reset = "vrst rst_src 0 0"
    else:
        reset = "vrst rst_src 0 pwl(0 0 %g 0 %g {vdd})" % (release, release + EDGE)
    lines = [
        "* isospan loop on transistors",
        ".include %s" % header,
        ".include %s" % netlist,
        ".include %s" % os.path.join(ROOT, "cells", "isospan.spice"),
    ]
    lines += logic_lines
    lines += [
        "* Loosen reltol to 3e-3, which cuts the Newton iterations by a third. The",
        "* ring alone runs 0.15 % slower for it, which the loop takes up in vctrl.",
        "* Device bypass is left off, since with it the operating point of this",
        "* deck came out with the kit buffers at mid-rail.",
        ".option method=trap reltol=3e-3 klu",
        "",
        "* Supplies, the top's own for its power",
        "vtop vdd_top 0 {vdd}",
        "vbench vdd_bench 0 {vdd}",
        "",
        "* Band, trim, cal and selects from a kit tie cell",
        "xtie 0 0 vdd_bench vdd_bench tie_hi tie_lo sky130_fd_sc_hd__conb_1",
        "",
        "* Reset through a kit buffer",
        "* rstb is low from time zero, so the divider gives no fb edge before the",
        "* release. The co-simulation top pulses the logic's reset by itself.",
        reset,
        "xrstbuf rst_src 0 0 vdd_bench vdd_bench rstb sky130_fd_sc_hd__buf_2",
        "",
        "* Reference through a kit buffer",
        reference,
        "xrefbuf ref_src 0 0 vdd_bench vdd_bench ref sky130_fd_sc_hd__buf_4",
        "",
        "* Loop, each phase loaded with 30 fF",
        "xdut vdd_top 0 ref rstb %s se0 se1 se2 so0 so1 so2 odd_req %s tick strobe fb vctrl isospan"
        % (" ".join(statics), " ".join(PHASES)),
    ]
    lines += ["cl%s %s 0 %s $ mux and route load of the specification" % (p, p, PHASE_LOAD)
              for p in PHASES]
    lines += [
        "",
        "* Step logic on tick and rstb",
        "xlogic vdd_bench 0 tick rstb se0 se1 se2 so0 so1 so2 odd_req logic_cosim",
        "",
        "* Preset filter and a travelling edge in the ring",
        ".ic v(vctrl)=%.6f v(xdut.xlpf.mid)=%.6f v(xdut.xlpf.top)=%.6f" % (vctrl, vctrl, vctrl),
        ring_ic,
        "",
        "* Start the PFD idle. Left free, the operating point holds both of its",
        "* flops at their metastable mid-rail point with up and dn high, the first",
        "* reference edge is spent in resolving it, and the PFD then pairs each fb",
        "* edge with the following reference edge and pumps down for most of a cycle.",
        PFD_IDLE_IC,
        "",
        ".save %s i(vtop)" % " ".join(waves),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "* Keep the usual trtol of 7, which the XSPICE bridges of the logic would",
        "* otherwise lower to 1 and so triple the time points.",
        "set xtrtol=7",
        "tran %g %g 0 %g" % (STEP, stop, MAX_STEP),
        "rusage time",
        "wrdata %s i(vtop)" % power_file(data_file),
        "linearize %s" % " ".join(waves),
        "wrdata %s %s" % (data_file, " ".join(waves)),
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# Waveforms

def power_file(data_file):
    root, extension = os.path.splitext(data_file)
    return root + "_power" + extension


def read_run(path, vdd, waves=EDGES, power=True):
    """Rising edges of ref, fb and p0, the other waves and the supply current of one run.

    A run without v(p0) among its waves gives no VCO edges.
    """
    t, values = measure.read_wrdata(path, len(waves))
    named = dict(zip(waves, values))
    t_power, current = measure.read_wrdata(power_file(path), 1) if power else (None, [None])
    run = {
        "t": t,
        "ref": measure.crossings(t, named["v(ref)"], vdd / 2, "rise"),
        "fb": measure.crossings(t, named["v(fb)"], vdd / 2, "rise"),
        "vco": measure.crossings(t, named["v(p0)"], vdd / 2, "rise") if "v(p0)" in named else None,
        "vctrl": named["v(vctrl)"],
        "t_power": t_power,
        "current": current[0],
    }
    run["waves"] = {name[2:-1]: named[name] for name in waves}
    return run


def read_k_log(path):
    """Times in seconds and values of the k log that the co-simulation top writes."""
    if not os.path.isfile(path):
        raise SimulationError("the logic wrote no k log (%s)" % path)
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if len(fields) != 2:
                raise SimulationError("k log line %d is garbled: %r" % (number, line))
            try:
                rows.append((float(fields[0]) * 1e-9, int(fields[1])))
            except ValueError:
                raise SimulationError("k log line %d is garbled: %r" % (number, line)) from None
    if not rows:
        raise SimulationError("the k log %s is empty" % path)
    times, values = np.array(rows).T
    if np.any(np.diff(times) <= 0) or np.any(np.abs(values) > 3):
        raise SimulationError("the k log %s runs backwards or holds a k outside -1 to 3" % path)
    return times, values.astype(int)


def window_frequency(vco_edges, t_start, t_stop):
    """Mean frequency of the edges between t_start and t_stop."""
    edges = np.asarray(vco_edges, dtype=float)
    edges = edges[(edges >= t_start) & (edges <= t_stop)]
    if len(edges) < 3:
        raise ValueError("fewer than three edges between %.1f and %.1f ns"
                         % (t_start * 1e9, t_stop * 1e9))
    return (len(edges) - 1) / (edges[-1] - edges[0])


def reference_delay(ref_edges, fb_edges, probe_edge=PROBE_EDGE, edge=EDGE,
                    lead=INITIAL_ERROR, earliest=EARLIEST_REF):
    """Source delay that puts the reference `lead` ahead of the first usable fb edge.

    The pre-run's reference rises once, at probe_edge, to measure the buffer
    delay. Feedback edges after it are disturbed and are not used.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    probe = ref_edges[ref_edges > probe_edge]
    if len(probe) == 0:
        raise ValueError("the pre-run shows no reference edge after %.1f ns" % (probe_edge * 1e9))
    buffer_delay = probe[0] - (probe_edge + edge / 2)
    if not 0 <= buffer_delay < 2e-9:
        raise ValueError("reference buffer delay %.3f ns is implausible" % (buffer_delay * 1e9))

    # Take the first fb edge that leaves room for the reference
    usable = fb_edges[(fb_edges < probe_edge) & (fb_edges - lead - buffer_delay - edge / 2 >= earliest)]
    if len(usable) == 0:
        raise ValueError("the pre-run shows no usable fb edge before %.1f ns" % (probe_edge * 1e9))
    return usable[0] - lead - buffer_delay - edge / 2, usable[0], buffer_delay


def lock_figures(ref_edges, fb_edges, vco_edges, t_end, k_times, k_values):
    """Phase errors, lock time from the first reference edge and final frequency.

    lock_us is None when the loop did not lock, and reason says why.
    """
    ref = np.asarray(ref_edges, dtype=float)
    if len(ref) < 2:
        raise ValueError("fewer than two reference edges")
    errors = measure.phase_errors(ref, fb_edges)
    vco = np.asarray(vco_edges, dtype=float)
    last = vco[vco >= t_end - POWER_SPAN]
    final_hz = (len(last) - 1) / (last[-1] - last[0]) if len(last) >= 3 else np.nan
    target = measure.k_target(k_times, k_values, t_end - POWER_SPAN, t_end, FREF, MODULUS)

    locked = measure.lock_time(ref, fb_edges, vco, t_end, k_times=k_times, k_values=k_values,
                               fref=FREF, modulus=MODULUS)
    figures = {"errors": errors, "final_hz": final_hz, "target_hz": target,
               "lock_us": None, "reason": ""}
    if locked is not None:
        figures["lock_us"] = (locked - ref[0]) * 1e6
        return figures

    # Say why there is no lock
    if not np.isfinite(final_hz):
        figures["reason"] = "the VCO has fewer than three edges in the last %.0f us" % (POWER_SPAN * 1e6)
    elif abs(final_hz / target - 1) > 100e-6:
        figures["reason"] = ("final frequency %.4f MHz is %.0f ppm from the logic's %.4f MHz"
                             % (final_hz / 1e6, (final_hz / target - 1) * 1e6, target / 1e6))
    else:
        figures["reason"] = ("phase error leaves the 0.5 ns band less than 3 us before the end"
                             " or misses fb edges")
    return figures


def plot_lock(path, ref_edges, errors, t, vctrl, title):
    """Phase error and vctrl against time, a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=80)
    top.plot(np.asarray(ref_edges) * 1e6, np.asarray(errors) * 1e9, ".", markersize=2)
    top.axhline(0.5, color="grey", linewidth=0.5)
    top.axhline(-0.5, color="grey", linewidth=0.5)
    top.set_ylabel("phase error (ns)")
    top.set_title(title)
    keep = slice(None, None, max(1, len(t) // 4000))
    bottom.plot(np.asarray(t)[keep] * 1e6, np.asarray(vctrl)[keep], linewidth=0.8)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# Runs

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def cosim_reversals(text):
    """Backward steps of the Icarus co-simulation in an ngspice log, in seconds."""
    return [float(before) - float(after) for before, after in REVERSAL.findall(text)]


def check_run_log(text, max_reversal=MAX_REVERSAL):
    """Raise SimulationError on a failed run; return the co-simulation's backward steps."""
    reversals = cosim_reversals(text)
    if reversals and max(reversals) > max_reversal:
        raise SimulationError("the logic co-simulation stepped back %.1f ps"
                              % (max(reversals) * 1e12))
    rest = REVERSAL.sub("", text)
    for marker in FAILURE_MARKERS:
        if marker in rest:
            raise SimulationError("ngspice reported '%s'" % marker.strip())
    try:
        logic_build.check_log(rest)
    except RuntimeError as error:
        raise SimulationError(str(error)) from None
    return reversals


def run_deck(path, text, tag="loop", max_reversal=MAX_REVERSAL):
    """Write and run one deck and return its CPU seconds; raise SimulationError when it or the logic fails.

    The logic writes its k log into the deck's folder, so runs side by side
    need folders of their own.
    """
    with open(path, "w") as handle:
        handle.write(text)
    folder = os.path.dirname(path)
    k_log = os.path.join(folder, K_LOG)
    if os.path.exists(k_log):
        os.remove(k_log)
    log = path[:-3] + ".log"
    env = dict(os.environ, OMP_NUM_THREADS="1")

    # Reap the simulator with wait4 for its own CPU time, since other runs may end meanwhile
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", path], stdout=handle, stderr=subprocess.STDOUT,
                                   cwd=folder, env=env)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    if process.returncode != 0:
        raise SimulationError("ngspice exit %d on %s" % (process.returncode, path))
    try:
        reversals = check_run_log(open(log, errors="replace").read(), max_reversal)
    except SimulationError as error:
        raise SimulationError("%s, see %s" % (error, log)) from None
    if reversals:
        print("%s: %d backward steps of the logic co-simulation, largest %.1f ps"
              % (tag, len(reversals), max(reversals) * 1e12), flush=True)
    if os.path.exists(k_log):
        os.replace(k_log, path[:-3] + "_k.txt")
    return usage.ru_utime + usage.ru_stime


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("environment lacks %s" % ", ".join(missing))
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": os.path.abspath(os.environ["SIGNOFF_DIR"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
    }


def arguments():
    parser = argparse.ArgumentParser(description="whole isospan loop")
    parser.add_argument("--full", action="store_true",
                        help="run the whole transistor loop from preset codes instead of the two runs")
    parser.add_argument("--stop-us", type=float, default=5.0,
                        help="length of the whole transistor run in us, with --full")
    parser.add_argument("--settle-us", type=float, default=6.0,
                        help="longest settling run in us")
    parser.add_argument("--jobs", type=int, default=1, choices=(1, 2),
                        help="2 runs the preset and pre-run side by side, and the settling run and the "
                        "model fit beside the transistor run, two simulators at most")
    args = parser.parse_args()
    if not 0.1 <= args.stop_us <= 20 or not 1 <= args.settle_us <= 20:
        parser.error("--stop-us must lie in 0.1 to 20 and --settle-us in 1 to 20")
    return args


# Bench steps

def ring_presets(env):
    """Band by the search rule, the band's curve, and the trim code of the shared rule."""
    vdd = env["vdd"]
    print("ring: searching bands at %.4f V" % tap(vdd, 0.85), flush=True)
    try:
        band, table = ringsim.pick_band(env["header"], env["netlist"], env["dir"], env["temp"], vdd)
        for code in sorted(table):
            print("ring: band %d at the mid tap %.1f MHz" % (code, table[code] / 1e6), flush=True)
        grid = control_grid(vdd)
        curve = ringsim.curves(env["header"], env["netlist"], env["dir"], env["temp"], vdd,
                               [band], grid)[band]
    except (ringsim.SimulationError, ValueError) as error:
        raise SimulationError("ring runs: %s" % error) from None
    for v, f in zip(grid, curve):
        print("ring: band %d at %.4f V %.1f MHz" % (band, v, f / 1e6), flush=True)
    chosen = band_trim(band, grid, curve, vdd)
    chosen["grid"] = list(grid)
    chosen["curve"] = [float(f) for f in curve]
    chosen["search"] = {int(code): float(table[code]) for code in table}
    print("preset_band = %d" % chosen["preset_band"])
    print("trim_code = %d" % chosen["trim_code"])
    print("kvco_mhz_per_v = %.1f" % (chosen["kvco_hz_per_v"] / 1e6), flush=True)
    return chosen


def preset_run(env, deck, vctrl):
    """One run with the reference and rstb held low in its own folder; returns the vctrl held and the frequency."""
    folder = os.path.join(env["dir"], "preset")
    os.makedirs(folder, exist_ok=True)
    print("loop: preset run at %.4f V over %.0f ns" % (vctrl, PRESET_STOP * 1e9), flush=True)
    data = os.path.join(folder, "loop_preset.txt")
    seconds = run_deck(os.path.join(folder, "loop_preset.sp"),
                       deck(vctrl, PRESET_STOP, data, ref_delay=None, release=None, folder=folder), "preset")
    run = read_run(data, env["vdd"])
    frequency = window_frequency(run["vco"], PRESET_SETTLE, PRESET_STOP)
    held = run["vctrl"][run["t"] >= PRESET_SETTLE].mean()
    print("loop: preset run held %.4f V and ran at %.3f MHz, %.1f CPU minutes"
          % (held, frequency / 1e6, seconds / 60), flush=True)
    return held, frequency, seconds


def first_fb(env, deck, vctrl):
    """Source delay for a reference 5 ns ahead, the divider's delay behind p0 and the buffer's delay."""
    folder = env["dir"]
    print("loop: pre-run of %.0f ns at %.4f V" % (PRE_STOP * 1e9, vctrl), flush=True)
    data = os.path.join(folder, "loop_pre.txt")
    seconds = run_deck(os.path.join(folder, "loop_pre.sp"),
                       deck(vctrl, PRE_STOP, data, ref_delay=PROBE_EDGE), "pre-run")
    pre = read_run(data, env["vdd"])
    try:
        ref_delay, fb_first, buffer_delay = reference_delay(pre["ref"], pre["fb"])
    except ValueError as error:
        raise SimulationError("pre-run: %s" % error) from None
    earlier = pre["vco"][pre["vco"] < fb_first]
    if len(earlier) == 0:
        raise SimulationError("pre-run: no p0 edge before the first fb edge")
    fb_delay = fb_first - earlier[-1]
    print("loop: first fb edge at %.3f ns, %.0f ps after p0, reference buffer %.0f ps, "
          "source delay %.3f ns, %.1f CPU minutes" % (fb_first * 1e9, fb_delay * 1e12, buffer_delay * 1e12,
                                                      ref_delay * 1e9, seconds / 60), flush=True)
    return ref_delay, fb_delay, buffer_delay, seconds


def deck_presets(env, deck, jobs=1):
    """Lock voltage in the loop deck and the timing of its first fb edge.

    The preset run holds the reference and rstb low at the ring's own lock
    voltage, and the lock voltage lies on the ring's local gain through its
    frequency. The pre-run at the same vctrl finds the first fb edge, which
    comes about 1 ns after the release and so moves by a few ps only at the
    lock voltage. With jobs above 1 the two run side by side.
    """
    guess = deck.ring_vctrl
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(jobs, 2)) as pool:
        preset_job = pool.submit(preset_run, env, deck, guess)
        pre_job = pool.submit(first_fb, env, deck, guess)
        held, frequency, preset_seconds = preset_job.result()
        ref_delay, fb_delay, buffer_delay, pre_seconds = pre_job.result()
    slope = curve_slope(deck.grid, deck.curve, held)
    voltage = lock_voltage(held, frequency, slope)
    print("lock_vctrl = %.4f" % voltage)
    print("loop: the ring alone's gain %.1f MHz/V, the ring alone put %.1f MHz at that vctrl"
          % (slope / 1e6, np.interp(voltage, deck.grid, deck.curve) / 1e6), flush=True)
    timing = {"ref_delay": ref_delay, "fb_delay": fb_delay, "buffer_delay": buffer_delay,
              "seconds": preset_seconds + pre_seconds}
    return voltage, slope, timing


class Deck:
    """The corner's transistor deck with its band, trim and logic fixed."""

    def __init__(self, env, chosen, vvp):
        self.env = env
        self.band = chosen["preset_band"]
        self.code = chosen["trim_code"]
        self.ring_vctrl = chosen["ring_vctrl"]
        self.grid = chosen["grid"]
        self.curve = chosen["curve"]
        self.vvp = vvp
        self.ring_ic = ringsim.start_ic("xdut.xring", env["vdd"])

    def __call__(self, vctrl, stop, data, ref_delay=None, release=RESET_RELEASE, waves=EDGES,
                 folder=None):
        # Point the logic's card at the vvp from the folder that the deck runs in
        logic_lines = logic_build.deck_lines(self.vvp, run_folder=folder or self.env["dir"])
        return loop_deck(self.env["header"], self.env["netlist"], logic_lines, self.band,
                         self.code, vctrl, stop, data, self.ring_ic, ref_delay=ref_delay,
                         release=release, waves=waves)


def full_run(env, deck, stop):
    """Whole transistor loop from preset codes, judged by the lock rule."""
    folder, vdd = env["dir"], env["vdd"]
    lock_v, slope, _ = deck_presets(env, deck)
    offset = c1_offset(slope)
    preset = lock_v - offset
    print("preset_vctrl = %.4f" % preset)
    print("loop: filter preset %.2f mV below the lock voltage for the lead's charge"
          % (offset * 1e3), flush=True)
    ref_delay, _, _, _ = first_fb(env, deck, preset)

    print("loop: whole transistor run of %.2f us" % (stop * 1e6), flush=True)
    before = cpu_seconds()
    data = os.path.join(folder, "loop_full.txt")
    run_deck(os.path.join(folder, "loop_full.sp"), deck(preset, stop, data, ref_delay=ref_delay),
             "full")
    minutes = (cpu_seconds() - before) / 60
    run = read_run(data, vdd)
    k_times, k_values = read_k_log(os.path.join(folder, "loop_full_k.txt"))
    print("full: 1 us of simulated time took %.1f CPU minutes" % (minutes / (stop * 1e6)),
          flush=True)

    # Judge lock
    t_end = run["t"][-1]
    figures = lock_figures(run["ref"], run["fb"], run["vco"], t_end, k_times, k_values)
    errors = figures["errors"]
    plot_lock(os.path.join(folder, "lock_%s.png" % env["corner"]), run["ref"], errors, run["t"],
              run["vctrl"], "isospan lock, whole transistor loop at %s" % env["corner"])
    valid = errors[np.isfinite(errors)]
    print("full: phase error first %.3f ns, last %.3f ns" % (valid[0] * 1e9, valid[-1] * 1e9))
    print("full: the logic's k averages %.4f over the last 2 us, target %.4f MHz"
          % ((MODULUS - figures["target_hz"] / FREF) * 10, figures["target_hz"] / 1e6))
    if np.isfinite(figures["final_hz"]):
        print("full_final_freq_mhz = %.4f" % (figures["final_hz"] / 1e6))
    if figures["lock_us"] is not None:
        print("full_lock_us = %.3f" % figures["lock_us"])
    else:
        print("full: no lock, %s" % figures["reason"])
    print("full_cpu_minutes = %.1f" % minutes)

    # Compare the model over the whole run
    import loop_runs
    records = os.path.join(folder, "loop_full_records.json")
    loop_runs.write_records(records, "whole transistor", env["corner"], run["ref"], run["fb"], errors,
                            preset, k_times, k_values, deck.band, deck.code)
    loop_runs.compare_model(env, [records], offset=offset, name="full_model_error_pct")


def main():
    args = arguments()
    env = environment()
    os.makedirs(env["dir"], exist_ok=True)
    start = cpu_seconds()
    print("loop: schematic netlists at %s, %.2f V, %g C" % (env["corner"], env["vdd"], env["temp"]),
          flush=True)
    chosen = ring_presets(env)
    ring_seconds = cpu_seconds() - start
    print("ring: %.1f CPU minutes" % (ring_seconds / 60), flush=True)

    # Compile the logic with k = 0.72
    vvp = logic_build.compile_logic(env["dir"])
    deck = Deck(env, chosen, vvp)

    if args.full:
        full_run(env, deck, args.stop_us * 1e-6)
    else:
        import loop_runs
        loop_runs.two_runs(env, deck, args.settle_us * 1e-6, args.jobs, ring_seconds)
    print("loop: bench took %.1f CPU minutes" % ((cpu_seconds() - start) / 60), flush=True)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, RuntimeError, OSError) as error:
        print("loop: failed, %s" % error, flush=True)
        sys.exit(1)
