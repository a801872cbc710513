#!/usr/bin/env python3
"""Divider count at the fastest band"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
import phase_select as ps  # noqa: E402
from measure import crossings, read_wrdata  # noqa: E402

# Fastest band at 1.2 V, clk_div frequency per corner
FASTEST = {"tt": 1.45e9, "ss": 1.3e9, "ff": 1.6e9}

LOW_FRACTION = 0.4
FB_PERIODS = 5
MARGIN_STEPS = np.array([0, 0.1, 0.2, 0.3, 0.5, 0.7, 1.0])
RELEASE = 2e-9


def clock_source(frequency, vdd):
    """PULSE values of a clock with a 0.4 T low time, numbers only so that alter can take them."""
    period = 1.0 / frequency
    high = (1 - LOW_FRACTION) * period - ps.EDGE
    return [0.0, vdd, 0.5e-9, ps.EDGE, ps.EDGE, high, period]


def check(t, v, vdd):
    """Division errors and strobe misplacements of one run."""
    level = vdd / 2
    clock = crossings(t, v[0], level, "rise")
    tick = crossings(t, v[1], level, "rise")
    fb = crossings(t, v[2], level, "rise")
    strobe_fall = crossings(t, v[3], level, "fall")
    tick, fb = tick[tick > RELEASE], fb[fb > RELEASE]
    if len(fb) < FB_PERIODS + 1:
        return None

    # Skip the first fb period after reset
    tick_errors, _ = ps.division_errors(clock, tick[tick > fb[0]], 10, 3 * FB_PERIODS - 1)
    fb_errors, _ = ps.division_errors(clock, fb[1:], 30, FB_PERIODS - 1)

    # Strobe ends at the fourth clk_div rise after the one launching tick
    misplaced = 0
    for rise in tick[tick > fb[0]][:-1]:
        launch = np.searchsorted(clock, rise) - 1
        ends = strobe_fall[strobe_fall > rise]
        if len(ends) == 0:
            misplaced += 1
            continue
        if np.searchsorted(clock, ends[0]) - 1 - launch != 4:
            misplaced += 1
    return tick_errors + fb_errors, misplaced


def main():
    parser = argparse.ArgumentParser(description="Divider count at the fastest band")
    parser.add_argument("--margin", action="store_true", help="step the clock up to twice the fastest band")
    steps = MARGIN_STEPS if parser.parse_args().margin else MARGIN_STEPS[:1]
    env = ps.environment()
    corner = env["corner"]
    process = os.environ.get("SIGNOFF_PROCESS", corner)
    if process not in FASTEST:
        raise RuntimeError("no fastest-band frequency for process %s" % process)
    frequency = FASTEST[process]
    vdd = env["vdd"]
    print("divfast at %s, clk_div %.4g GHz with a %.2f T low time, %d frequencies"
          % (corner, frequency / 1e9, LOW_FRACTION, len(steps)), flush=True)

    # One deck, the clock stepped up by alter
    folder = env["dir"]
    deck = os.path.join(folder, "divfast.sp")
    lines = ps.deck_head("* divfast", env)
    lines += [
        "vclk clk_s 0 pulse(%s)" % " ".join("%.6e" % x for x in clock_source(frequency, vdd)),
        "xbclk clk_s 0 0 vdd vdd clk_div %s" % ps.BUFFER,
        "xdiv vdd 0 clk_div rstb tick strobe fb div30",
        "xlt tick 0 0 vdd vdd tick_l %s" % ps.BUFFER,
        "xls strobe 0 0 vdd vdd strobe_l %s" % ps.BUFFER,
        "cfb fb 0 5f",
        "cclk clk_div 0 6f",
        "",
    ]
    lines += ps.buffered_pwl("rstb", [(0, 0), (RELEASE, 1)])
    vectors = ["v(clk_div)", "v(tick)", "v(fb)", "v(strobe)"]
    lines += [".options method=trap bypass=1", ".control", "set num_threads=1", "set wr_singlescale",
              "save %s" % ps.save_names(vectors)]
    files = []
    for index, step in enumerate(steps):
        f = frequency * (1 + step)
        stop = RELEASE + 1e-9 + (FB_PERIODS + 1.5) * 30 / f
        data = os.path.join(folder, "divfast_%02d.txt" % index)
        files.append(data)
        if index:
            lines.append("alter @vclk[pulse] = [ %s ]" % " ".join("%.6e" % x for x in clock_source(f, vdd)))
        lines.append("tran %.4e %.6e 0 %.4e" % (1 / f / 50, stop, 1 / f / 50))
        lines.append("wrdata %s %s" % (data, " ".join(vectors)))
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    ps.run_deck(deck, os.path.join(folder, "divfast.log"), files)

    # Judge each frequency
    results = []
    for step, data in zip(steps, files):
        t, v = read_wrdata(data, len(vectors))
        result = check(t, v, vdd)
        results.append(result)
        text = "stopped" if result is None else "%d count errors, %d strobe errors" % result
        print("clk_div %.4g GHz: %s" % (frequency * (1 + step) / 1e9, text))

    if results[0] is None:
        raise RuntimeError("the divider does not run at %.4g GHz" % (frequency / 1e9))
    print("div_errors = %d" % results[0][0])
    print("strobe_errors = %d" % results[0][1])

    # Report the margin only from the stepped run
    if len(steps) > 1:
        margin = None
        for step, result in zip(steps, results):
            if result is None or result != (0, 0):
                break
            margin = step
        if margin is None:
            print("no margin: the divider errs at the fastest band")
        else:
            print("div_fmax_margin_pct = %.0f" % (100 * margin))


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print("divfast failed: %s" % error)
        sys.exit(1)
