"""Whole isospan loop on transistors"""

import argparse
import os
import re
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import logic_build
import measure
import ringsim

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

FREF = 25e6
K_MEAN = 0.72
TARGET_HZ = FREF * (30 - K_MEAN / 10)
GAIN_CURRENT = 12.5e3
UNIT_CURRENT = 2.5e-6
TRIM_CODES = range(32)
PHASE_LOAD = "30f"

INITIAL_ERROR = 5e-9
RESET_LOW = 1e-9
RESET_RELEASE = 5e-9
EDGE = 100e-12
PROBE_EDGE = 65e-9
PRE_STOP = 70e-9
EARLIEST_REF = 0.5e-9
# The lock rule needs 3 us after the lock edge, so 6 us leaves 3 us to lock
RUN_STOP = 6e-6
POWER_SPAN = 2e-6
STEP = 25e-12
MAX_STEP = 26e-12

# The Icarus shim reports a backward step when ngspice rejects a time step
# after tick reached the logic. Steps of a few ps are harmless to a logic
# that acts a divider cycle later, so they are counted and bounded.
REVERSAL = re.compile(r"Error: time reversal \(([-+0-9.e]+)->([-+0-9.e]+)\) in Icarus Shim VPI!")
MAX_REVERSAL = 20e-12
FAILURE_MARKERS = ("Error:", "error:", "Timestep too small", "doAnalyses: TRAN:  Timestep")

PHASES = ["p%d" % i for i in range(10)]
PFD_IDLE_IC = ".ic v(xdut.xpfd.stateup)=0 v(xdut.xpfd.statedn)=0"
SAVED = ["v(ref)", "v(fb)", "v(vctrl)", "v(p0)", "i(vtop)"]
EDGES = SAVED[:4]


class SimulationError(RuntimeError):
    pass


# Presets

def tap(vdd, level):
    """Ladder tap of the calibration divider, level given at 1.8 V."""
    return vdd * level / 1.8


def chord_gain(vctrl_low, f_low, vctrl_high, f_high):
    """Oscillator gain in Hz/V as the trim measures it, between two control voltages."""
    values = np.array([vctrl_low, f_low, vctrl_high, f_high], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("the chord needs two finite points")
    if not vctrl_high > vctrl_low:
        raise ValueError("the high tap must lie above the low tap")
    gain = (f_high - f_low) / (vctrl_high - vctrl_low)
    if not gain > 0:
        raise ValueError("oscillator gain %g Hz/V is not positive" % gain)
    return gain


def trim_code(kvco_hz_per_v):
    """Trim code whose pump current puts Kvco x Icp closest to 12.5 A kHz/V."""
    kvco = float(kvco_hz_per_v)
    if not (np.isfinite(kvco) and kvco > 0):
        raise ValueError("oscillator gain %r is not a positive number" % kvco_hz_per_v)
    errors = [abs(kvco * (8 + code) * UNIT_CURRENT - GAIN_CURRENT) for code in TRIM_CODES]
    return int(np.argmin(errors))


def bits(code, width):
    """Bits of code, least significant first."""
    if not 0 <= code < 1 << width:
        raise ValueError("code %d does not fit %d bits" % (code, width))
    return [(code >> k) & 1 for k in range(width)]


def control_grid(vdd):
    """Control voltages for the tuning curve, the trim's taps among them."""
    levels = [0.60, 0.70, 0.775, 0.85, 0.925, 1.00, 1.10]
    return [tap(vdd, level) for level in levels]


def presets(band, vctrl, frequency, vdd):
    """Preset vctrl for TARGET_HZ and the chord gain on the picked band's curve."""
    vctrl = np.asarray(vctrl, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    low, high = tap(vdd, 0.70), tap(vdd, 1.00)
    index = {round(v, 9): n for n, v in enumerate(vctrl)}
    if round(low, 9) not in index or round(high, 9) not in index:
        raise ValueError("the curve does not hold the trim taps")
    kvco = chord_gain(low, frequency[index[round(low, 9)]], high, frequency[index[round(high, 9)]])
    finite = np.isfinite(frequency)
    preset = measure.solve_vctrl(vctrl[finite], frequency[finite], TARGET_HZ)
    if not np.isfinite(preset):
        raise ValueError("band %d does not reach %.1f MHz between %.3f and %.3f V"
                         % (band, TARGET_HZ / 1e6, vctrl[finite][0], vctrl[finite][-1]))
    return {"preset_band": band, "trim_code": trim_code(kvco),
            "preset_vctrl": preset, "kvco_hz_per_v": kvco}


# Loop deck

def loop_deck(header, netlist, logic_lines, band, code, vctrl, ref_delay, stop, data_file,
              ring_ic):
    """Text of the whole-loop deck.

    The supply current goes to data_file with a _power suffix on the
    simulator's own time points, and the edges and vctrl to data_file on a
    uniform grid.
    """
    band_bits = bits(band, 3)
    trim_bits = bits(code, 5)
    level = {0: "tie_lo", 1: "tie_hi"}
    statics = ([level[b] for b in band_bits] + [level[b] for b in trim_bits]
               + ["tie_lo", "tie_lo", "tie_lo"])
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
        "* Resets through kit buffers",
        "* The logic gets its own reset net that opens high and falls at once,",
        "* since it resets in Icarus only on a falling rst_n or on a tick during",
        "* reset, and tick is held in reset. The top's rstb is low from the start,",
        "* so the divider gives no fb edge before the release.",
        "vrst rst_src 0 pwl(0 0 %g 0 %g {vdd})" % (RESET_RELEASE, RESET_RELEASE + EDGE),
        "xrstbuf rst_src 0 0 vdd_bench vdd_bench rstb sky130_fd_sc_hd__buf_2",
        "vrstlogic rst_logic_src 0 pwl(0 {vdd} %g {vdd} %g 0 %g 0 %g {vdd})"
        % (RESET_LOW, RESET_LOW + EDGE, RESET_RELEASE, RESET_RELEASE + EDGE),
        "xrstlogic rst_logic_src 0 0 vdd_bench vdd_bench rstb_logic sky130_fd_sc_hd__buf_2",
        "",
        "* Reference through a kit buffer",
        "vref ref_src 0 pulse(0 {vdd} %g %g %g %g %g)"
        % (ref_delay, EDGE, EDGE, 0.5 / FREF - EDGE, 1 / FREF),
        "xrefbuf ref_src 0 0 vdd_bench vdd_bench ref sky130_fd_sc_hd__buf_4",
        "",
        "* Loop, each phase loaded with 30 fF",
        "xdut vdd_top 0 ref rstb %s se0 se1 se2 so0 so1 so2 odd_req %s tick strobe fb vctrl isospan"
        % (" ".join(statics), " ".join(PHASES)),
    ]
    lines += ["cl%s %s 0 %s" % (p, p, PHASE_LOAD) for p in PHASES]
    lines += [
        "",
        "* Step logic on tick and rstb",
        "xlogic vdd_bench 0 tick rstb_logic se0 se1 se2 so0 so1 so2 odd_req logic_cosim",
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
        ".save %s" % " ".join(SAVED),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "* Keep the usual trtol of 7, which the XSPICE bridges of the logic would",
        "* otherwise lower to 1 and so triple the time points.",
        "set xtrtol=7",
        "tran %g %g 0 %g" % (STEP, stop, MAX_STEP),
        "rusage time",
        "wrdata %s i(vtop)" % power_file(data_file),
        "linearize %s" % " ".join(EDGES),
        "wrdata %s %s" % (data_file, " ".join(EDGES)),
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


def read_run(path, vdd):
    """Reference, feedback and p0 rising edges, vctrl and supply current of one run."""
    t, values = measure.read_wrdata(path, len(EDGES))
    ref, fb, vctrl, p0 = values
    t_power, current = measure.read_wrdata(power_file(path), 1)
    return {
        "t": t,
        "ref": measure.crossings(t, ref, vdd / 2, "rise"),
        "fb": measure.crossings(t, fb, vdd / 2, "rise"),
        "vco": measure.crossings(t, p0, vdd / 2, "rise"),
        "vctrl": vctrl,
        "t_power": t_power,
        "current": current[0],
    }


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


def lock_figures(ref_edges, fb_edges, vco_edges, t_end):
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

    locked = measure.lock_time(ref, fb_edges, vco, t_end)
    figures = {"errors": errors, "final_hz": final_hz, "lock_us": None, "reason": ""}
    if locked is not None:
        figures["lock_us"] = (locked - ref[0]) * 1e6
        return figures

    # Say why there is no lock
    if not np.isfinite(final_hz):
        figures["reason"] = "p0 has fewer than three edges in the last %.0f us" % (POWER_SPAN * 1e6)
    elif abs(final_hz / TARGET_HZ - 1) > 100e-6:
        figures["reason"] = ("final frequency %.4f MHz is %.0f ppm from %.4f MHz"
                             % (final_hz / 1e6, (final_hz / TARGET_HZ - 1) * 1e6, TARGET_HZ / 1e6))
    else:
        figures["reason"] = ("phase error leaves the 0.5 ns band less than 3 us before the end"
                             " or misses fb edges")
    return figures


def plot_lock(path, ref_edges, errors, t, vctrl, corner):
    """Phase error and vctrl against time, a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=80)
    top.plot(np.asarray(ref_edges) * 1e6, np.asarray(errors) * 1e9, ".", markersize=2)
    top.axhline(0.5, color="grey", linewidth=0.5)
    top.axhline(-0.5, color="grey", linewidth=0.5)
    top.set_ylabel("phase error (ns)")
    top.set_title("isospan lock, transistor loop at %s" % corner)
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


def check_run_log(text):
    """Raise SimulationError on a failed run; return the co-simulation's backward steps."""
    reversals = cosim_reversals(text)
    if reversals and max(reversals) > MAX_REVERSAL:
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


def run_deck(path, text):
    """Write and run one deck, raising SimulationError when it or the logic fails."""
    with open(path, "w") as handle:
        handle.write(text)
    log = path[:-3] + ".log"
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], stdout=handle, stderr=subprocess.STDOUT,
                                cwd=os.path.dirname(path), env=env)
    if result.returncode != 0:
        raise SimulationError("ngspice exit %d on %s" % (result.returncode, path))
    try:
        reversals = check_run_log(open(log, errors="replace").read())
    except SimulationError as error:
        raise SimulationError("%s, see %s" % (error, log)) from None
    if reversals:
        print("loop: %d backward steps of the logic co-simulation, largest %.1f ps"
              % (len(reversals), max(reversals) * 1e12), flush=True)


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
    parser = argparse.ArgumentParser(description="whole isospan loop on transistors")
    parser.add_argument("--stop-us", type=float, default=RUN_STOP * 1e6,
                        help="length of the main run in us")
    args = parser.parse_args()
    if not 0.1 <= args.stop_us <= 20:
        parser.error("--stop-us must lie in 0.1 to 20")
    return args


def main():
    run_stop = arguments().stop_us * 1e-6
    env = environment()
    folder, vdd = env["dir"], env["vdd"]
    os.makedirs(folder, exist_ok=True)
    start = cpu_seconds()
    print("loop: schematic netlists at %s, %.2f V, %g C" % (env["corner"], vdd, env["temp"]),
          flush=True)

    # Pick the band at the mid tap
    print("ring: searching bands at %.4f V" % tap(vdd, 0.85), flush=True)
    try:
        band, table = ringsim.pick_band(env["header"], env["netlist"], folder, env["temp"], vdd)
        for code in sorted(table):
            print("ring: band %d at the mid tap %.1f MHz" % (code, table[code] / 1e6), flush=True)

        # Measure the picked band around the lock point
        grid = control_grid(vdd)
        curve = ringsim.curves(env["header"], env["netlist"], folder, env["temp"], vdd,
                               [band], grid)[band]
    except (ringsim.SimulationError, ValueError) as error:
        raise SimulationError("ring runs: %s" % error) from None
    for v, f in zip(grid, curve):
        print("ring: band %d at %.4f V %.1f MHz" % (band, v, f / 1e6), flush=True)
    chosen = presets(band, grid, curve, vdd)
    print("preset_band = %d" % chosen["preset_band"])
    print("trim_code = %d" % chosen["trim_code"])
    print("preset_vctrl = %.4f" % chosen["preset_vctrl"])
    print("kvco_mhz_per_v = %.1f" % (chosen["kvco_hz_per_v"] / 1e6), flush=True)
    print("ring: %.1f CPU minutes" % ((cpu_seconds() - start) / 60), flush=True)

    # Compile the logic with k = 0.72
    vvp = logic_build.compile_logic(folder)
    logic_lines = logic_build.deck_lines(vvp, run_folder=folder)
    ring_ic = ringsim.start_ic("xdut.xring", vdd)

    def deck(ref_delay, stop, data):
        return loop_deck(env["header"], env["netlist"], logic_lines, band, chosen["trim_code"],
                         chosen["preset_vctrl"], ref_delay, stop, data, ring_ic)

    # Find the first fb edge with the reference held back
    print("loop: pre-run of %.0f ns" % (PRE_STOP * 1e9), flush=True)
    pre_data = os.path.join(folder, "loop_pre.txt")
    run_deck(os.path.join(folder, "loop_pre.sp"), deck(PROBE_EDGE, PRE_STOP, pre_data))
    pre = read_run(pre_data, vdd)
    try:
        ref_delay, fb_first, buffer_delay = reference_delay(pre["ref"], pre["fb"])
    except ValueError as error:
        raise SimulationError("pre-run: %s" % error) from None
    print("loop: first fb edge at %.3f ns, reference buffer %.0f ps, source delay %.3f ns"
          % (fb_first * 1e9, buffer_delay * 1e12, ref_delay * 1e9), flush=True)

    # Run the whole loop
    print("loop: main run of %.2f us" % (run_stop * 1e6), flush=True)
    before = cpu_seconds()
    data = os.path.join(folder, "loop_main.txt")
    run_deck(os.path.join(folder, "loop_main.sp"), deck(ref_delay, run_stop, data))
    loop_minutes = (cpu_seconds() - before) / 60
    run = read_run(data, vdd)
    print("loop: 1 us of simulated time took %.1f CPU minutes"
          % (loop_minutes / (run_stop * 1e6)), flush=True)

    # Judge lock
    t_end = run["t"][-1]
    figures = lock_figures(run["ref"], run["fb"], run["vco"], t_end)
    errors = figures["errors"]
    print("loop: first phase error %.3f ns" % (errors[0] * 1e9), flush=True)
    span = min(POWER_SPAN, t_end / 2)
    power = measure.supply_power(run["t_power"], run["current"], vdd, t_end - span, t_end,
                                 spice_sign=True)
    plot_lock(os.path.join(folder, "lock_%s.png" % env["corner"]), run["ref"], errors,
              run["t"], run["vctrl"], env["corner"])

    # Report the correction over the run
    valid = errors[np.isfinite(errors)]
    if len(valid) >= 2:
        print("phase_error_first_ns = %.3f" % (valid[0] * 1e9))
        print("phase_error_last_ns = %.3f" % (valid[-1] * 1e9))
    print("vctrl_change_mv = %.2f" % ((run["vctrl"][-1] - run["vctrl"][0]) * 1e3))

    # Power counts only for a locked loop
    if figures["lock_us"] is not None:
        print("lock_us = %.3f" % figures["lock_us"])
        print("power_mw = %.3f" % (power * 1e3))
    else:
        print("loop: no lock, %s" % figures["reason"])
        print("loop: supply power over the last %.2f us %.3f mW, not a locked figure"
              % (span * 1e6, power * 1e3))
    if np.isfinite(figures["final_hz"]):
        print("final_freq_mhz = %.4f" % (figures["final_hz"] / 1e6))
    print("sim_minutes = %.2f" % loop_minutes)
    print("loop: bench took %.1f CPU minutes" % ((cpu_seconds() - start) / 60), flush=True)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, RuntimeError, OSError) as error:
        print("loop: failed, %s" % error, flush=True)
        sys.exit(1)
