#!/usr/bin/env python3
"""Mux and divider start from bad select states"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
import phase_select as ps  # noqa: E402
from measure import crossings, read_wrdata  # noqa: E402

FREQUENCY = 750e6
MUX_DELAY_GUESS = 0.45e-9
RESET_CYCLES = 3
REQUEST_TICK = 7
STOP = 190e-9
START_WINDOW = 150e-9

# Runs: name, even code, odd code, retiming state forced at time 0 (q1, sel)
RUNS = [
    ("invalid5", 5, 5, None),
    ("invalid6", 6, 6, None),
    ("invalid7", 7, 7, None),
    ("complement", 0, 2, (1, 1)),
]


def run_deck(env, name, even_code, odd_code, forced):
    """Write and run one start case; return its waveforms and timing plan."""
    period = 1.0 / FREQUENCY
    vdd = env["vdd"]
    active = ps.code_phase(even_code, 0)
    target = (active - 1) % 10
    target_code, target_parity = ps.phase_code(target)
    if target_parity != 1:
        raise ValueError("a forward step from an even phase lands on an odd one")

    # Plan reset release and the request from the active phase
    edge = RESET_CYCLES * period + active * period / 10 + MUX_DELAY_GUESS
    release = edge + 0.75 * period
    first = edge + period
    request = first + REQUEST_TICK * 10 * period + 1.0e-9

    folder = env["dir"]
    deck = os.path.join(folder, "muxstart_%s.sp" % name)
    data = os.path.join(folder, "muxstart_%s.txt" % name)
    lines = ps.deck_head("* muxstart %s" % name, env)
    lines += ps.phase_sources(FREQUENCY, shape="sine")
    lines += [
        "* Blocks",
        "xmux vdd 0 rstb p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 se0 se1 se2 so0 so1 so2 odd_req strobe clk_div mux",
        "xdiv vdd 0 clk_div rstb tick strobe fb div30",
        "xlt tick 0 0 vdd vdd tick_l %s" % ps.BUFFER,
        "xls strobe 0 0 vdd vdd strobe_l %s" % ps.BUFFER,
        "cfb fb 0 5f",
        "",
    ]
    lines += ps.buffered_pwl("rstb", [(0, 0), (release, 1)])
    lines += ps.buffered_pwl("odd_req", [(0, 0), (request, 1)])
    for bit, levels in enumerate(ps.code_levels([0], [even_code])):
        lines += ps.buffered_pwl("se%d" % bit, levels)
    for bit, levels in enumerate(ps.code_levels([0, request], [odd_code, target_code])):
        lines += ps.buffered_pwl("so%d" % bit, levels)
    if forced:
        q1, sel = forced
        lines += [".ic v(xmux.q1)=%g v(xmux.xf1.qb)=%g v(xmux.sel)=%g v(xmux.selb)=%g"
                  % (q1 * vdd, (1 - q1) * vdd, sel * vdd, (1 - sel) * vdd)]
    vectors = ["v(clk_div)", "v(tick)", "v(fb)", "v(odd_req)", "v(xmux.sel)"]
    lines += ps.transient_control(STOP, period / 50, vectors, data)
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    ps.run_deck(deck, os.path.join(folder, "muxstart_%s.log" % name), [data])
    t, v = read_wrdata(data, len(vectors))
    return t, v, release, request


def judge(t, v, vdd, release, request):
    """Dead flag, fb edges in the start window, count errors and a note."""
    period = 1.0 / FREQUENCY
    level = vdd / 2
    clock = crossings(t, v[0], level, "rise")
    tick = crossings(t, v[1], level, "rise")
    fb = crossings(t, v[2], level, "rise")
    settled = release + 5 * period

    # Clock and fb keep running to the end
    running = clock[clock > settled]
    dead = len(running) < 2 or np.max(np.diff(running)) > 2 * period or t[-1] - running[-1] > 2 * period
    fb_late = fb[fb > release]
    if len(fb_late) < 2 or np.max(np.diff(fb_late)) > 35 * period or t[-1] - fb_late[-1] > 35 * period:
        dead = True

    # Counts after the first fb period
    errors = 0
    if not dead:
        tick_late = tick[tick > release]
        ticks = ps.edges_per_period(clock, tick_late[1:])
        fbs = ps.edges_per_period(clock, fb_late[1:])
        errors = int(np.count_nonzero(ticks != 10) + np.count_nonzero(fbs != 30))

    # One forward step after the request, none before
    windows = [(settled, request), (request, request + 20 * period), (request + 20 * period, t[-1])]
    faults, _, found = ps.classify_steps(clock, period, [0, -1, 0], windows) if not dead else (3, 0, 0)
    if faults:
        dead = True
    edges = int(np.count_nonzero((fb > release) & (fb <= release + START_WINDOW)))
    note = "%d clk_div rises, %d fb edges in the window, %d steps, %d count errors" % (
        len(running), edges, found, errors)
    return dead, edges, errors, note


def main():
    env = ps.environment()
    print("muxstart at %s, %.4g MHz, %d runs" % (env["corner"], FREQUENCY / 1e6, len(RUNS)))
    dead_runs, least_edges, count_errors = 0, None, 0
    for name, even_code, odd_code, forced in RUNS:
        print("run %s: even code %d, odd code %d%s" % (
            name, even_code, odd_code, ", retiming flops forced odd" if forced else ""))
        t, v, release, request = run_deck(env, name, even_code, odd_code, forced)
        dead, edges, errors, note = judge(t, v, env["vdd"], release, request)
        print("run %s: %s%s" % (name, note, ", dead" if dead else ""))
        dead_runs += int(dead)
        count_errors += errors
        least_edges = edges if least_edges is None else min(least_edges, edges)
    print("dead_starts = %d" % dead_runs)
    print("start_edges_min = %d" % least_edges)
    print("start_count_errors = %d" % count_errors)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print("muxstart failed: %s" % error)
        sys.exit(1)
