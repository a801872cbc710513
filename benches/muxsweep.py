#!/usr/bin/env python3
"""Mux step sweep over odd_req arrival"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
import phase_select as ps  # noqa: E402
from measure import crossings, duty_cycle, read_wrdata, supply_power  # noqa: E402

FREQUENCY = 750e6
ARRIVALS = np.arange(57) * 25e-12
DUTY_MAX = 0.55
RESET_CYCLES = 3
SETTLE_TICKS = 2


def mux_netlist():
    """Mux, divider and their loads, on separate supplies for power."""
    return [
        "* Blocks",
        "xmux vmux 0 rstb p0m p1 p2 p3 p4 p5m p6 p7 p8 p9 se0 se1 se2 so0 so1 so2 odd_req strobe clk_div mux",
        "xdiv vdiv 0 clk_div rstb tick strobe fb div30",
        "vam0 p0 p0m 0",
        "vam5 p5 p5m 0",
        "",
        "* Loads of the logic and the PFD",
        "xlt tick 0 0 vdd vdd tick_l %s" % ps.BUFFER,
        "xls strobe 0 0 vdd vdd strobe_l %s" % ps.BUFFER,
        "cfb fb 0 5f",
        "",
    ]


# Pilot run for the delays

def pilot(env, period):
    folder = env["dir"]
    deck = os.path.join(folder, "muxsweep_pilot.sp")
    data = os.path.join(folder, "muxsweep_pilot.txt")
    release = (RESET_CYCLES + 0.75) * period
    lines = ps.deck_head("* muxsweep pilot", env, ("vdd", "vmux", "vdiv"))
    lines += ps.phase_sources(FREQUENCY, shape="sine")
    lines += mux_netlist()
    lines += ps.buffered_pwl("rstb", [(0, 0), (release, 1)])
    lines += ps.buffered_pwl("odd_req", [(0, 0), (20e-9, 1), (30e-9, 0)])
    for name, code in (("se", 0), ("so", 0)):
        for bit, levels in enumerate(ps.code_levels([0], [code])):
            lines += ps.buffered_pwl("%s%d" % (name, bit), levels)
    vectors = ["v(p0_s)", "v(p0)", "v(clk_div)", "v(odd_req_s)", "v(odd_req)"]
    lines += ps.transient_control(40e-9, period / 50, vectors, data)
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    ps.run_deck(deck, os.path.join(folder, "muxsweep_pilot.log"), [data])

    t, v = read_wrdata(data, len(vectors))
    level = env["vdd"] / 2
    source = crossings(t, v[0], level, "rise")
    clock = crossings(t, v[2], level, "rise")
    clock = clock[(clock > release + period) & (clock < 19e-9)]
    if len(clock) < 5:
        raise RuntimeError("pilot: clk_div does not run")
    index = np.searchsorted(source, clock) - 1
    offset = float(np.median(clock - source[index]))
    clock_phase = float(np.median(clock % period))
    requests = crossings(t, v[3], level, "both")
    buffered = crossings(t, v[4], level, "both")
    if len(requests) != 2 or len(buffered) != 2:
        raise RuntimeError("pilot: odd_req edges missing")
    return offset, clock_phase, buffered - requests


# Sweep schedule

def schedule(period, clock_phase):
    """Ticks with their first clk_div rise, step sign and arrival."""
    first = (RESET_CYCLES + 1) * period + clock_phase
    signs = [0] * SETTLE_TICKS + [-1] * len(ARRIVALS) + [1] * len(ARRIVALS) + [0] * 2
    arrivals = [0.0] * SETTLE_TICKS + list(ARRIVALS) + list(ARRIVALS) + [0.0] * 2
    ticks, shift = [], 0.0
    for g, (sign, arrival) in enumerate(zip(signs, arrivals)):
        ticks.append((first + 10 * g * period + shift, sign, arrival))
        shift += sign * period / 10
    return ticks


def stimulus(ticks, buffer_delay):
    """odd_req and the six code bits; each step sets the idle code to its target and toggles odd_req."""
    active = 0
    request = 0
    times, even_codes, odd_codes, request_levels = [0.0], [0], [0], [(0, 0)]
    for g, (start, sign, arrival) in enumerate(ticks):
        if not sign:
            continue
        target = (active + sign) % 10
        code, parity = ps.phase_code(target, alias=(g % 2 == 0))
        at = start + arrival
        times.append(at - buffer_delay[0])
        even_codes.append(code if parity == 0 else even_codes[-1])
        odd_codes.append(code if parity == 1 else odd_codes[-1])
        request ^= 1
        request_levels.append((at - buffer_delay[0 if request else 1], request))
        active = target
    return times, even_codes, odd_codes, request_levels


def main():
    env = ps.environment()
    period = 1.0 / FREQUENCY
    level = env["vdd"] / 2
    print("muxsweep at %s, %.4g MHz, %d arrivals" % (env["corner"], FREQUENCY / 1e6, len(ARRIVALS)))

    # Measure the mux and buffer delays
    offset, clock_phase, buffer_delay = pilot(env, period)
    print("pilot: clk_div lags the p0 source by %.1f ps" % (offset * 1e12))

    # Write the sweep deck
    ticks = schedule(period, clock_phase)
    times, even_codes, odd_codes, request_levels = stimulus(ticks, buffer_delay)
    release = ticks[0][0] - period / 4
    tstop = ticks[-1][0] + 10 * period
    folder = env["dir"]
    deck = os.path.join(folder, "muxsweep.sp")
    data = os.path.join(folder, "muxsweep.txt")
    lines = ps.deck_head("* muxsweep", env, ("vdd", "vmux", "vdiv"))
    lines += ps.phase_sources(FREQUENCY, shape="sine")
    lines += mux_netlist()
    lines += ps.buffered_pwl("rstb", [(0, 0), (release, 1)])
    lines += ps.buffered_pwl("odd_req", request_levels)
    for name, codes in (("se", even_codes), ("so", odd_codes)):
        for bit, levels in enumerate(ps.code_levels(times, codes)):
            lines += ps.buffered_pwl("%s%d" % (name, bit), levels)
    vectors = ["v(clk_div)", "v(tick)", "v(fb)", "v(odd_req)", "v(p0)",
               "v(xmux.even)", "v(xmux.odd)", "v(xmux.nclk)", "v(xmux.sel)", "v(xmux.selb)",
               "i(vvmux)", "i(vvdiv)", "i(vam0)", "i(vam5)", "v(p5)"]
    lines += ps.transient_control(tstop, period / 50, vectors, data)
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("sweep deck: %d ticks, %.3g us" % (len(ticks), tstop * 1e6))
    ps.run_deck(deck, os.path.join(folder, "muxsweep.log"), [data])

    # Read the run
    t, v = read_wrdata(data, len(vectors))
    clock_rise = crossings(t, v[0], level, "rise")
    tick_rise = crossings(t, v[1], level, "rise")
    fb_rise = crossings(t, v[2], level, "rise")
    begin = ticks[0][0] + 5 * period
    if len(tick_rise) < len(ticks) - 1:
        raise RuntimeError("%d tick edges for %d ticks" % (len(tick_rise), len(ticks)))

    # Check the arrivals against the plan
    requests = crossings(t, v[3], level, "both")
    stepped = [tk for tk in ticks if tk[1]]
    if len(requests) != len(stepped):
        raise RuntimeError("%d odd_req edges for %d steps" % (len(requests), len(stepped)))
    launch = []
    for start, _, _ in stepped:
        edge = clock_rise[np.argmin(np.abs(clock_rise - start))]
        following = tick_rise[tick_rise > edge]
        if len(following) == 0 or following[0] > edge + period:
            raise RuntimeError("no tick launched by the clk_div edge at %.4g s" % edge)
        launch.append(edge)
    arrival = requests - np.array(launch)
    planned = np.array([tk[2] for tk in stepped])
    slip = np.max(np.abs(arrival - planned))
    print("arrivals %.1f to %.1f ps, largest slip from plan %.1f ps"
          % (arrival.min() * 1e12, arrival.max() * 1e12, slip * 1e12))
    if slip > 10e-12:
        raise RuntimeError("arrivals miss the plan by %.1f ps" % (slip * 1e12))

    # Pulse widths of clk_div
    inside = t >= begin
    high, low = ps.pulse_extremes(t[inside], v[0][inside], level)
    pulse_min = min(high, low) / period
    print("least clk_div high %.1f ps, low %.1f ps" % (high * 1e12, low * 1e12))

    # Count edges per fb period
    fb = fb_rise[fb_rise > begin]
    counts = ps.edges_per_period(clock_rise, fb)
    if len(counts) < 4:
        raise RuntimeError("only %d fb periods" % len(counts))

    # Check each step
    windows, signs = [], []
    starts = [tk[0] for tk in ticks]
    for g in range(len(ticks) - 1):
        windows.append((starts[g] + period / 2, starts[g + 1] + period / 2))
        signs.append(ticks[g][1])
    faults, worst, found = ps.classify_steps(clock_rise, period, signs, windows)
    print("steps found %d of %d, faulty windows %d" % (found, len(stepped), faults))

    # Time the retiming path
    nclk = crossings(t, v[7], level, "rise")
    sel_edges = np.sort(np.concatenate((crossings(t, v[8], level, "both"), crossings(t, v[9], level, "both"))))
    input_rises = np.sort(np.concatenate((crossings(t, v[5], level, "rise"), crossings(t, v[6], level, "rise"))))
    sel_changes = crossings(t, v[8], level, "both")
    sel_changes = sel_changes[sel_changes > begin]
    if len(sel_changes) != len(stepped):
        raise RuntimeError("%d select changes for %d steps" % (len(sel_changes), len(stepped)))
    clock_to_output, slack = [], []
    for change in sel_changes:
        launch_edge = nclk[nclk < change][-1]
        clock_to_output.append(change - launch_edge)
        settled = sel_edges[(sel_edges >= launch_edge) & (sel_edges < launch_edge + period / 2)].max()
        slack.append(input_rises[input_rises > launch_edge][0] - settled)

    # Shrink the window to the duty of the worst ring
    before = (t > begin) & (t < stepped[0][0])
    duty = duty_cycle(t[before], v[0][before], level)
    retime_slack = min(slack) - max(0.0, DUTY_MAX - duty) * period
    print("clk_div duty %.3f, window slack %.1f ps before the duty allowance" % (duty, min(slack) * 1e12))

    # Mux delay before the first step
    p0_rise = crossings(t, v[4], level, "rise")
    early = clock_rise[(clock_rise > begin) & (clock_rise < stepped[0][0])]
    delay = early - p0_rise[np.searchsorted(p0_rise, early) - 1]

    # Power and phase load
    span = (begin, stepped[0][0] + 20 * period)
    mux_power = supply_power(t, v[10], env["vdd"], *span, spice_sign=True)
    div_power = supply_power(t, v[11], env["vdd"], *span, spice_sign=True)
    loads = []
    for node, ammeter in ((4, 12), (14, 13)):
        rises = crossings(t, v[node], level, "rise")
        rises = rises[(rises > span[0] + period) & (rises < span[1] - period)]
        charges = []
        for rise in rises:
            window = (t > rise - period / 4) & (t < rise + period / 4)
            charges.append(np.trapezoid(v[ammeter][window], t[window]))
        if len(charges) < 5:
            raise RuntimeError("too few phase edges for the input load")
        loads.append(np.mean(charges) / env["vdd"])

    print("pulse_min_t = %.4f" % pulse_min)
    print("edges_per_fb_min = %d" % counts.min())
    print("edges_per_fb_max = %d" % counts.max())
    print("step_error_ps = %.2f" % (worst * 1e12))
    print("step_faults = %d" % faults)
    print("mux_delay_ps = %.1f" % (np.median(delay) * 1e12))
    print("retime_cq_ps = %.1f" % (max(clock_to_output) * 1e12))
    print("retime_slack_ps = %.1f" % (retime_slack * 1e12))
    print("mux_power_mw = %.4f" % (mux_power * 1e3))
    print("div_power_mw = %.4f" % (div_power * 1e3))
    print("phase_load_ff = %.2f" % (max(loads) * 1e15))


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print("muxsweep failed: %s" % error)
        sys.exit(1)
