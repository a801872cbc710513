"""Lock figures of the behavioural loop"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import logic_build
import loop
import measure

DATA = "loop_behav.txt"
VECTORS = 4


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        raise ValueError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    vdd = float(vdd)

    # Check that the logic ran
    log = os.path.join(folder, "run.log")
    if not os.path.isfile(log):
        raise ValueError("no ngspice log in %s" % folder)
    logic_build.check_log(open(log, errors="replace").read())

    # Read ref, fb, vctrl and p0
    print("behav: reading %s" % DATA, flush=True)
    t, (ref, fb, vctrl, p0) = measure.read_wrdata(os.path.join(folder, DATA), VECTORS)
    ref_edges = measure.crossings(t, ref, vdd / 2, "rise")
    fb_edges = measure.crossings(t, fb, vdd / 2, "rise")
    vco_edges = measure.crossings(t, p0, vdd / 2, "rise")
    if len(ref_edges) < 2 or len(fb_edges) < 2:
        raise ValueError("ref has %d and fb %d rising edges" % (len(ref_edges), len(fb_edges)))

    # Judge lock against the logic's own k
    k_times, k_values = loop.read_k_log(os.path.join(folder, loop.K_LOG))
    figures = loop.lock_figures(ref_edges, fb_edges, vco_edges, t[-1], k_times, k_values)
    print("behav: first phase error %.3f ns" % (figures["errors"][0] * 1e9), flush=True)
    if figures["lock_us"] is not None:
        print("lock_us = %.3f" % figures["lock_us"])
    else:
        print("behav: no lock, %s" % figures["reason"])
    if math.isfinite(figures["final_hz"]):
        print("final_freq_mhz = %.4f" % (figures["final_hz"] / 1e6))


if __name__ == "__main__":
    try:
        main()
    except (ValueError, RuntimeError) as error:
        print("behav: failed, %s" % error, flush=True)
        sys.exit(1)
