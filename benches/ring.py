"""Ring phase bench"""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
import measure
import ringsim

SECANT_STEPS = 5
TOLERANCE_HZ = 0.5e6
REACH_HZ = 2e6
GUESS_GAIN = 250e6
BIAS_SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells", "bias.spice")
NODES = ["t%d" % k for k in range(5)] + ["c%d" % k for k in range(5)]

# Points of search_vctrl take 200 steps a period, finer than the 20 ps step of the sweeps
SEARCH_STEP = 1 / (750e6 * 200)

# Run the band search points 7 ns long, which reads within about 0.5 MHz of
# the 12 ns of the sweeps, and run a point again for 12 ns where a decision
# lies within 2 MHz, since a sample can sit within 0.2 MHz of a tie between
# two bands.
SEARCH_QUICK = 7e-9
SEARCH_STOP = 12e-9
SEARCH_MARGIN_HZ = 2e6

# Settle for 6 ns from the start-up edge, then read three periods. Against
# eight periods from 6 ns the spacing moves by less than 0.02 ps.
SETTLE = 6e-9
PERIODS = 3

# Secant points and the phase run take 10 ps steps. Against 6.7 ps steps
# this moves the frequency by 0.02 % and the spacing by 0.03 ps, in half the time.
STEP = 10e-12


def secant(frequency_at, v0, f0, target, steps):
    """Secant search for frequency_at(v) = target from (v0, f0), a fixed number of steps at most."""
    v1 = v0 + (target - f0) / GUESS_GAIN
    f1 = frequency_at(v1)
    for _ in range(steps - 1):
        if not np.isfinite(f1) or abs(f1 - target) < TOLERANCE_HZ or f1 == f0:
            break
        v0, f0, v1 = v1, f1, v1 + (target - f1) * (v1 - v0) / (f1 - f0)
        f1 = frequency_at(v1)
    return v1, f1


def settled_run(session, band, vctrl, tag):
    """One run of all ten phases at band and vctrl, cut to the settled part.

    Returns the frequency of p0 there (NaN for a dead ring) and the settled
    (t, phase waves, ring supply current).
    """
    tstop = SETTLE + (PERIODS + 1.5) / ringsim.TARGET_HZ
    vectors = ["v(%s)" % p for p in ringsim.PHASES] + ["i(vsup)"]
    t, values = session.run(band, vctrl, tstop, STEP, vectors, "%s.txt" % tag)
    late = t >= SETTLE
    t, waves, current = t[late], values[:len(ringsim.PHASES), late], -values[len(ringsim.PHASES)][late]
    return ringsim.frequency_of(t, waves[0], session.vdd, settle=0.0), (t, waves, current)


def lock(session, band, v0, f0, steps, tag="secant", label="ring"):
    """vctrl for 750 MHz on one band by the secant from (v0, f0), each point printed; f0 None runs v0 first.

    Returns vctrl, its frequency, the number of runs and the settled run at that vctrl.
    """
    runs = []

    def frequency_at(v):
        f, run = settled_run(session, band, v, "%s%d" % (tag, len(runs) + 1))
        runs.append(run)
        print("%s: %s step %d, %.4f V gives %.2f MHz" % (label, tag, len(runs), v, f / 1e6), flush=True)
        return f

    if f0 is None:
        f0 = frequency_at(v0)
        if abs(f0 - ringsim.TARGET_HZ) < TOLERANCE_HZ:
            return v0, f0, len(runs), runs[-1]
    vctrl, frequency = secant(frequency_at, v0, f0, ringsim.TARGET_HZ, steps)
    return vctrl, frequency, len(runs), runs[-1]


def search_vctrl(header, netlist, run_dir, temp, vdd, band, v0, f0, steps, tag="secant", label="ring"):
    """vctrl for 750 MHz on one band by the secant from (v0, f0), each point a run of its own and printed.

    f0 None runs v0 first. Returns vctrl, its frequency and the number of runs.
    """
    count = [0]

    def frequency_at(v):
        count[0] += 1
        f = ringsim.sweep(header, netlist, run_dir, temp, vdd, [(band, v)], tag="%s%d" % (tag, count[0]),
                          step=SEARCH_STEP)[0]
        print("%s: %s step %d, %.4f V gives %.2f MHz" % (label, tag, count[0], v, f / 1e6), flush=True)
        return f

    if f0 is None:
        f0 = frequency_at(v0)
        if abs(f0 - ringsim.TARGET_HZ) < TOLERANCE_HZ:
            return v0, f0, count[0]
    vctrl, frequency = secant(frequency_at, v0, f0, ringsim.TARGET_HZ, steps)
    return vctrl, frequency, count[0]


def search_band(session, label="ring"):
    """Band of the search rule by bisection over runs at the mid tap, close decisions run again for 12 ns."""
    mid = ringsim.mid_tap(session.vdd)

    def frequency_at(code, stop):
        t, (p0,) = session.run(code, mid, stop, ringsim.SWEEP_STEP, ["v(p0)"], "search%d.txt" % code)
        f = ringsim.frequency_of(t, p0, session.vdd)
        print("%s: band %d at the mid tap %.2f MHz in %g ns" % (label, code, f / 1e6, stop * 1e9), flush=True)
        return f

    return ringsim.bracket_band(lambda code: frequency_at(code, SEARCH_QUICK),
                                refine=lambda code: frequency_at(code, SEARCH_STOP), margin_hz=SEARCH_MARGIN_HZ)


SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def capacitance(word):
    """Value of a SPICE capacitance such as 1.5e-15 or 12f."""
    text = word.lower()
    if text and text[-1] in SCALES:
        return float(text[:-1]) * SCALES[text[-1]]
    return float(text)


def reached(vctrl, frequency, vdd, target=ringsim.TARGET_HZ):
    """True when the secant ended within REACH_HZ of the target with vctrl inside the supply."""
    return bool(0 <= vctrl <= vdd and np.isfinite(frequency) and abs(frequency - target) <= REACH_HZ)


def node_wiring(netlist_path, nodes=NODES):
    """Wiring capacitance on each ring node in the ring subcircuit, coupling to any net included."""
    with open(netlist_path) as handle:
        lines = handle.read().splitlines()
    inside, found, wiring = False, False, {node: 0.0 for node in nodes}
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "ring"
            found = found or inside
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][:1] in "Cc":
            if len(words) < 4:
                raise ValueError("capacitor line with too few fields: %s" % line)
            value = capacitance(words[3])
            for net in words[1:3]:
                if net in wiring:
                    wiring[net] += value
    if not found:
        raise ValueError("netlist %s has no ring subcircuit" % netlist_path)
    return wiring


def with_bias(netlist, run_dir):
    """The netlist, with the bias cell's schematic added where the ring is judged alone."""
    with open(netlist) as handle:
        text = handle.read()
    if re.search(r"^\s*\.subckt\s+bias\s", text, re.IGNORECASE | re.MULTILINE):
        return netlist
    with open(BIAS_SCHEMATIC) as handle:
        bias = handle.read()
    path = os.path.join(run_dir, "cells_with_bias.spice")
    with open(path, "w") as handle:
        handle.write(text + "\n" + bias + "\n")
    print("ring: bias cell from %s as the bench's nbias source" % os.path.relpath(BIAS_SCHEMATIC), flush=True)
    return path


def wire_spread(wiring):
    """Largest difference of wiring capacitance between any two nodes."""
    values = np.asarray(list(wiring.values()), dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("wiring needs two finite node values or more")
    return float(values.max() - values.min())


def spacing_figure(rises, falls, period):
    """Worse of the rising and falling spacing errors, with the mean rising and falling spacings."""
    rise_error, rise_spacing = measure.spacing_error(rises, period)
    fall_error, fall_spacing = measure.spacing_error(falls, period)
    return max(rise_error, fall_error), rise_spacing, fall_spacing


def worst_duty(t, waves, level):
    """Largest duty cycle of the phases."""
    return max(measure.duty_cycle(t, wave, level) for wave in waves)


def main():
    netlist = os.environ["SIGNOFF_NETLIST"]

    # Wiring on the ten nodes
    wiring = node_wiring(netlist)
    print("ring: node wiring (fF) %s" % " ".join("%s %.2f" % (n, c * 1e15) for n, c in wiring.items()), flush=True)
    if "--wiring" in sys.argv[1:]:
        print("node_wire_spread_ff = %.3f" % (1e15 * wire_spread(wiring)))
        return 0
    header = os.environ["SIGNOFF_HEADER"]
    run_dir = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    netlist = with_bias(netlist, run_dir)

    with ringsim.Session(header, netlist, run_dir, temp, vdd, "ring_run") as session:

        # Pick the band
        band, table = search_band(session)
        mid = ringsim.mid_tap(vdd)
        print("ring: search keeps band %d (%.1f MHz at %.3f V)" % (band, table[band] / 1e6, mid), flush=True)

        # Find 750 MHz, each secant point a run of the ten phases
        vctrl, frequency, steps, run = lock(session, band, mid, None, SECANT_STEPS)
    if not np.isfinite(frequency):
        print("ring: no oscillation near 750 MHz", flush=True)
        return 1

    # A secant that leaves the supply or stops short means no band reaches 750 MHz
    if not reached(vctrl, frequency, vdd):
        print("ring: band %d gives %.2f MHz at %.4f V after %d secant steps, so 750 MHz is not reached with "
              "vctrl inside the supply" % (band, frequency / 1e6, vctrl, steps), flush=True)
        return 1
    t, waves, current = run
    level = vdd / 2

    # Period, spacing and duty
    rises = [measure.crossings(t, wave, level, "rise") for wave in waves]
    falls = [measure.crossings(t, wave, level, "fall") for wave in waves]
    if min(len(edges) for edges in rises) < 3:
        print("ring: too few edges in the settled run", flush=True)
        return 1
    period = (rises[0][-1] - rises[0][0]) / (len(rises[0]) - 1)
    spacing, rise_spacing, fall_spacing = spacing_figure(rises, falls, period)
    duty = worst_duty(t, waves, level)
    print("ring: rising spacings (ps) %s" % " ".join("%.2f" % (s * 1e12) for s in rise_spacing), flush=True)
    print("ring: falling spacings (ps) %s" % " ".join("%.2f" % (s * 1e12) for s in fall_spacing), flush=True)

    # Power over whole periods
    start, stop = rises[0][0], rises[0][-1]
    power = measure.supply_power(t, current, vdd, start, stop)

    print("ring: %.1f CPU s in the simulator" % ringsim.child_cpu(), flush=True)
    print("freq_mhz = %.3f" % (1e-6 / period))
    print("spacing_error_ps = %.3f" % (1e12 * spacing))
    print("duty = %.4f" % duty)
    print("ring_power_mw = %.3f" % (1e3 * power))
    print("vctrl_v = %.4f" % vctrl)
    print("band = %d" % band)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ringsim.SimulationError, ValueError) as error:
        print("ring: failed: %s" % error, flush=True)
        sys.exit(1)
