"""VCO tuning bench"""

import csv
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
import measure
import ringsim

TEMPERATURE_ENDS = (-40.0, 125.0)
SUPPLY_ENDS = (1.71, 1.89)
TARGETS_HZ = (746.4e6, 750e6)
CHORD = (0.70, 1.00)
SLOPE_POINTS = (0.70, 0.85, 1.00)

# Run each point 8.5 ns and count periods after 3.5 ns, which holds one
# whole period or more down to 400 MHz; the slowest point at ss is 490 MHz.
# Against 12 ns counted after 3.6 ns, the 56 points at tt and -40 C moved by
# -0.07 to +0.35 MHz.
STOP = 8.5e-9
SETTLE = 3.5e-9


def grid(vdd):
    """Points 0.1 V apart across the window, with the mid tap, which the search reads, in place of 0.8 and 0.9 V."""
    points = [0.5, 0.6, 0.7, round(ringsim.mid_tap(vdd), 6), 1.0, 1.1, 1.2]
    return np.array(points)


def at(vctrl, frequency, v):
    return float(np.interp(v, vctrl, frequency))


def band_steps(mid_frequencies):
    """Relative steps between adjacent bands at the mid tap, each against the slower band."""
    codes = sorted(mid_frequencies)
    return [mid_frequencies[a] / mid_frequencies[b] - 1 for a, b in zip(codes[:-1], codes[1:])]


def other_end(temp):
    """Temperature end farther from temp."""
    return max(TEMPERATURE_ENDS, key=lambda end: abs(end - temp))


def step_figures(mid_frequencies):
    """Largest relative step between adjacent bands at the mid tap, and the largest step in Hz."""
    codes = sorted(mid_frequencies)
    steps = band_steps(mid_frequencies)
    return max(steps), max(mid_frequencies[a] - mid_frequencies[b] for a, b in zip(codes[:-1], codes[1:]))


def gain_extremes(curves, vctrl):
    """Smallest and largest df/dv over every grid point of every band."""
    gains = [np.gradient(curves[code], vctrl, edge_order=2) for code in sorted(curves)]
    return min(np.min(g) for g in gains), max(np.max(g) for g in gains)


def check_finite(tables, vctrl):
    """Refuse any sweep point without a finite frequency, naming its sweep, band and vctrl.

    tables is a list of (label, {code: frequencies over vctrl}).
    """
    for label, table in tables:
        for code in sorted(table):
            frequency = np.asarray(table[code], dtype=float)
            if frequency.shape != np.shape(vctrl):
                raise ValueError("%s, band %d: %d points for %d vctrl values"
                                 % (label, code, frequency.size, np.size(vctrl)))
            for v, f in zip(vctrl, frequency):
                if not np.isfinite(f):
                    raise ValueError("%s, band %d: no finite frequency at vctrl %.4f V" % (label, code, v))


def pushing(vctrl, supplies, at_v):
    """Supply pushing at fixed vctrl at_v, in Hz/V, from curves {vdd: frequencies over vctrl}.

    The slope is taken between each pair of adjacent supplies, and the one of
    largest size is returned with its sign.
    """
    if len(supplies) < 2:
        raise ValueError("pushing needs curves at two supplies or more")
    if not np.isfinite(at_v):
        return np.nan
    levels = sorted(supplies)
    frequency = [at(vctrl, supplies[level], at_v) for level in levels]
    slopes = [(f_high - f_low) / (v_high - v_low)
              for v_low, v_high, f_low, f_high in zip(levels[:-1], levels[1:], frequency[:-1], frequency[1:])]
    return float(max(slopes, key=abs))


def hold_margin(cases, shift_hz):
    """Least distance of the solved vctrl from the window edges over cases and shifted copies."""
    low, high = ringsim.WINDOW
    margin = np.inf
    for vctrl, frequency in cases:
        for offset in (-shift_hz, 0.0, shift_hz):
            for target in TARGETS_HZ:
                v = ringsim.reach(vctrl, frequency + offset, target)
                if not np.isfinite(v):
                    return np.nan
                margin = min(margin, v - low, high - v)
    return float(margin)


def sweep(header, netlist, run_dir, temp, vdd, codes, vctrl, tag):
    return ringsim.curves(header, netlist, run_dir, temp, vdd, codes, vctrl, tag=tag, tstop=STOP, settle=SETTLE / STOP,
                          cycles=1)


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    run_dir = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    other = other_end(temp)
    vctrl = grid(vdd)
    mid = ringsim.mid_tap(vdd)
    codes = list(ringsim.CODES)

    # Sweep every band at the bench's temperature
    print("vco: sweeping 8 bands at %g C, vdd %g V" % (temp, vdd), flush=True)
    here = sweep(header, netlist, run_dir, temp, vdd, codes, vctrl, "here")

    # Pick the band by the search rule
    mid_here = {code: at(vctrl, here[code], mid) for code in codes}
    band = ringsim.search_band(mid_here)
    print("vco: search keeps band %d (%.1f MHz at the mid tap)" % (band, mid_here[band] / 1e6), flush=True)

    # Sweep the chosen band at the other temperature end
    # Only the chosen band is read there, since the other end runs as a bench of its own.
    print("vco: band %d at %g C" % (band, other), flush=True)
    there = sweep(header, netlist, run_dir, other, vdd, [band], vctrl, "there")

    # Sweep the chosen band at the supply ends
    supplies = {vdd: here[band]}
    for supply in SUPPLY_ENDS:
        if abs(supply - vdd) > 1e-6:
            print("vco: band %d at vdd %g V" % (band, supply), flush=True)
            supplies[supply] = sweep(header, netlist, run_dir, temp, supply, [band], vctrl, "vdd%g" % supply)[band]

    # Write the curves
    with open(os.path.join(run_dir, "tuning.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["temp_c", "vdd_v", "band", "vctrl_v", "freq_mhz"])
        for t, table, supply in [(temp, here, vdd), (other, there, vdd)]:
            for code in sorted(table):
                for v, f in zip(vctrl, table[code]):
                    writer.writerow([t, supply, code, "%.4f" % v, "%.3f" % (f / 1e6)])
        for supply, frequency in supplies.items():
            if supply != vdd:
                for v, f in zip(vctrl, frequency):
                    writer.writerow([temp, supply, band, "%.4f" % v, "%.3f" % (f / 1e6)])
    plot(os.path.join(run_dir, "tuning.png"), vctrl, here, there, temp, other)

    # Refuse a ring that stops anywhere in the window
    tables = [("%g C" % temp, here), ("%g C" % other, there)]
    tables += [("vdd %g V" % supply, {band: frequency}) for supply, frequency in supplies.items() if supply != vdd]
    check_finite(tables, vctrl)
    figures = {}

    # Cover and overlap
    bands = measure.band_figures({code: (vctrl, here[code]) for code in codes})
    figures["cover_margin_mhz"] = bands["cover_margin_hz"] / 1e6
    figures["overlap_mhz"] = bands["overlap_hz"] / 1e6

    # Band steps and hold
    step, step_hz = step_figures(mid_here)
    figures["band_step_pct"] = 100 * step
    cases = [(vctrl, there[band])] + [(vctrl, f) for f in supplies.values()]
    figures["hold_margin_v"] = hold_margin(cases, step_hz / 2)

    # Gain
    chosen = here[band]
    lock = measure.solve_vctrl(vctrl, chosen, ringsim.TARGET_HZ)
    figures["kvco_mhz_per_v"] = measure.local_gain(vctrl, chosen, lock) / 1e6 if np.isfinite(lock) else np.nan
    figures["pushing_mhz_per_v"] = pushing(vctrl, supplies, lock) / 1e6
    least, most = gain_extremes(here, vctrl)
    figures["kvco_min_mhz_per_v"] = least / 1e6
    figures["kvco_max_mhz_per_v"] = most / 1e6
    chord = (at(vctrl, chosen, CHORD[1]) - at(vctrl, chosen, CHORD[0])) / (CHORD[1] - CHORD[0])
    slopes = [measure.local_gain(vctrl, chosen, v) / chord for v in SLOPE_POINTS]

    # Drift at the mid tap
    mid_there = at(vctrl, there[band], mid)
    figures["drift_pct"] = 100 * abs(mid_there - mid_here[band]) / mid_here[band]

    # Report
    print("vco: %.1f CPU s in the simulator" % ringsim.child_cpu(), flush=True)
    missing = []
    for name, value in figures.items():
        if np.isfinite(value):
            print("%s = %.4g" % (name, value))
        else:
            missing.append(name)
    for value in slopes:
        if np.isfinite(value):
            print("slope_to_chord = %.4f" % value)
        else:
            missing.append("slope_to_chord")
    # Note that a figure left unprinted fails its own row, so the others still count.
    if missing:
        print("vco: not computed: %s" % ", ".join(sorted(set(missing))), flush=True)
    return 0


def plot(path, vctrl, here, there, temp, other):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for code in sorted(here):
        line, = axis.plot(vctrl, here[code] / 1e6, marker=".", label="band %d" % code)
        if code in there:
            axis.plot(vctrl, there[code] / 1e6, linestyle="--", color=line.get_color())
    axis.axhspan(720, 780, color="0.9")
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (MHz)")
    axis.set_title("solid %g C, dashed %g C (chosen band)" % (temp, other))
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ringsim.SimulationError, ValueError) as error:
        print("vco: failed: %s" % error, flush=True)
        sys.exit(1)
