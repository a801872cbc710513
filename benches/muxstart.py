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
REQUEST_TICK = 2
STOP_PERIODS = 36
START_WINDOW = 45e-9

# Runs: name, even code, odd code, whether the odd side is reached first
RUNS = [
    ("invalid5", 5, 5, False),
    ("invalid6", 6, 6, False),
    ("invalid7", 7, 7, False),
    ("complement", 0, 2, True),
]


def plan(even_code, odd_code, reach_odd, period):
    """Reset release, first clk_div rise, code changes and requests of one start case.

    Reset clears both retiming flops, so the odd side is reached by a
    backward step onto the odd code, after which the even code is loaded
    and a forward step back to the even side is requested. Otherwise the
    case requests one forward step from the even code. Returns release,
    first, (time, even code, odd code) changes and (time, odd_req, sign)
    requests.
    """
    if reach_odd:
        active = ps.code_phase(odd_code, 1)
        start_phase = (active - 1) % 10
    else:
        active = start_phase = ps.code_phase(even_code, 0)
    start_code, _ = ps.phase_code(start_phase)
    target_code, target_parity = ps.phase_code((active - 1) % 10)
    if target_parity == active % 2:
        raise ValueError("a forward step must change the parity")

    # Time from the phase that runs at release
    edge = RESET_CYCLES * period + start_phase * period / 10 + MUX_DELAY_GUESS
    release = edge + 0.75 * period
    first = edge + period
    request = first + REQUEST_TICK * 10 * period + 1.0e-9
    if reach_odd:
        backward = first + 1.0e-9
        loaded = first + 10 * period + 1.0e-9
        changes = [(0.0, start_code, odd_code), (loaded, even_code, odd_code), (request, target_code, odd_code)]
        requests = [(0.0, 0, 0), (backward, 1, 1), (request, 0, -1)]
    else:
        changes = [(0.0, even_code, odd_code), (request, even_code, target_code)]
        requests = [(0.0, 0, 0), (request, 1, -1)]
    return release, first, changes, requests


def run_deck(env, name, even_code, odd_code, reach_odd):
    """Write and run one start case; return its waveforms, release and requests."""
    period = 1.0 / FREQUENCY
    release, first, changes, requests = plan(even_code, odd_code, reach_odd, period)
    stop = first + STOP_PERIODS * period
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
    lines += ps.buffered_pwl("odd_req", [(time, level) for time, level, _ in requests])
    times = [change[0] for change in changes]
    for side, column in (("se", 1), ("so", 2)):
        for bit, levels in enumerate(ps.code_levels(times, [change[column] for change in changes])):
            lines += ps.buffered_pwl("%s%d" % (side, bit), levels)
    vectors = ["v(clk_div)", "v(tick)", "v(fb)", "v(odd_req)", "v(xmux.sel)"]
    lines += ps.transient_control(stop, period / 50, vectors, data)
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    ps.run_deck(deck, os.path.join(folder, "muxstart_%s.log" % name), [data])
    t, v = read_wrdata(data, len(vectors))
    return t, v, release, [(time, sign) for time, _, sign in requests[1:]]


def judge(t, v, vdd, release, requests):
    """Dead flag, fb edges in the start window, count errors and a note."""
    period = 1.0 / FREQUENCY
    level = vdd / 2
    clock = crossings(t, v[0], level, "rise")
    tick = crossings(t, v[1], level, "rise")
    fb = crossings(t, v[2], level, "rise")
    settled = release + 5 * period
    if not requests:
        raise ValueError("a start case needs a request")

    # Clock and fb keep running to the end
    running = clock[clock > settled]
    dead = len(running) < 2 or np.max(np.diff(running)) > 2 * period or t[-1] - running[-1] > 2 * period
    fb_late = fb[fb > release]
    if len(fb_late) < 2 or np.max(np.diff(fb_late)) > 35 * period or t[-1] - fb_late[-1] > 35 * period:
        dead = True

    # Count from the first tick and fb, which the first clk_div rise after release launches
    errors = 0
    if not dead:
        tick_late = tick[tick > release]
        ticks = ps.edges_per_period(clock, tick_late)
        fbs = ps.edges_per_period(clock, fb_late)
        errors = int(np.count_nonzero(ticks != 10) + np.count_nonzero(fbs != 30))

    # One step after each request, none before the first
    bounds = [time for time, _ in requests] + [t[-1]]
    signs = [sign for _, sign in requests]
    if bounds[0] > settled + 2 * period:
        bounds, signs = [settled] + bounds, [0] + signs
    windows = list(zip(bounds[:-1], bounds[1:]))
    faults, _, _, found = (ps.classify_steps(clock, period, signs, windows) if not dead
                           else (len(windows), 0, 0, 0))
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
    for name, even_code, odd_code, reach_odd in RUNS:
        print("run %s: even code %d, odd code %d%s" % (
            name, even_code, odd_code, ", odd side reached by a step first" if reach_odd else ""), flush=True)
        t, v, release, requests = run_deck(env, name, even_code, odd_code, reach_odd)
        dead, edges, errors, note = judge(t, v, env["vdd"], release, requests)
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
