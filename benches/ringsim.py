"""Ring oscillator runs in ngspice"""

import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
import measure

CODES = range(8)
PHASES = ["p%d" % i for i in range(10)]
TARGET_HZ = 750e6
WINDOW = (0.5, 1.2)

# Relaxed reltol moves the frequency by less than 1e-6 and saves a fifth of the run time
OPTIONS = ".option method=trap reltol=3e-3"

# Ring nodes in phase order (p0, p1, ...), seeded with a travelling edge so the
# noiseless transient leaves the metastable point at once.
START = {"t0": 1, "c1": 1, "t2": 1, "c3": 1, "t4": 0,
         "c0": 0, "t1": 0, "c2": 0, "t3": 0, "c4": 1}


class SimulationError(RuntimeError):
    pass


def mid_tap(vdd):
    return vdd * 0.85 / 1.8


def start_ic(instance, vdd):
    """.ic line that starts the ring `instance` (e.g. xring) oscillating."""
    parts = ["v(%s.%s)=%g" % (instance, node, vdd * level) for node, level in START.items()]
    return ".ic " + " ".join(parts)


def bench_lines(vdd, code, vctrl, bias_ports="0 0 nbias pbias vref vcal"):
    """Supply, bias, control, band code and loaded ring (instance xring)."""
    bits = [(code >> k) & 1 for k in range(3)]
    lines = [
        "vsup vdd 0 {vdd}",
        "vsbias vddb 0 {vdd}",
        "xbias vddb 0 %s bias" % bias_ports,
        "vvc vcs 0 dc %g" % vctrl,
        "rvc vcs vctrl 100",
    ]
    for k, bit in enumerate(bits):
        lines.append("vb%d bs%d 0 dc %g" % (k, k, bit * vdd))
        lines.append("rb%d bs%d b%d 1k" % (k, k, k))
    lines.append("xring vdd 0 nbias vctrl b0 b1 b2 " + " ".join(PHASES) + " ring")
    for p in PHASES:
        lines.append("cl%s %s 0 30f" % (p, p))
    return lines


def write_sweep_deck(path, header, netlist, temp, vdd, points, data_prefix,
                     tstop=12e-9, step=20e-12):
    """Deck running each (code, vctrl) point in one .control loop, writing p0 to data_prefix<n>.txt."""
    code0, vctrl0 = points[0]
    lines = ["* ring sweep",
             ".include %s" % header,
             ".include %s" % netlist,
             ".temp %g" % temp,
             ".param vdd=%g" % vdd,
             OPTIONS,
             ""]
    lines += bench_lines(vdd, code0, vctrl0)
    lines += [start_ic("xring", vdd), "", ".control", "set num_threads=1",
              "set wr_singlescale"]
    for n, (code, vctrl) in enumerate(points):
        bits = [(code >> k) & 1 for k in range(3)]
        for k, bit in enumerate(bits):
            lines.append("alter vb%d dc = %g" % (k, bit * vdd))
        lines.append("alter vvc dc = %g" % vctrl)
        lines.append("tran %g %g 0 %g" % (step, tstop, step))
        lines.append("wrdata %s%d.txt v(p0)" % (data_prefix, n))
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def run_ngspice(deck, log):
    """Run one deck in batch mode, raising SimulationError on any failure."""
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], stdout=handle, stderr=subprocess.STDOUT,
                                cwd=os.path.dirname(deck) or ".", env=env)
    text = open(log).read()
    if result.returncode != 0:
        raise SimulationError("ngspice exit %d on %s, see %s" % (result.returncode, deck, log))
    # ngspice only warns about a bad instance line or a lost start-up node, so both are failures here
    for marker in ("Error:", "error:", "Timestep too small", "is not a valid", "IC on non-existent node"):
        if marker in text:
            raise SimulationError("ngspice reported '%s' on %s, see %s" % (marker.strip(), deck, log))


def frequency_of(t, v, vdd, settle=0.3, cycles=2):
    """Mean frequency from the rising mid-rail crossings after `settle` of the run, NaN for a dead ring.

    A ring counts as dead when the wave has fewer than `cycles` whole periods
    after settling or does not reach within 20 % of both rails there.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or not np.all(np.isfinite(v)) or not np.all(np.isfinite(t)):
        raise ValueError("trace holds a non-finite sample or mismatched lengths")
    late = t >= t[0] + settle * (t[-1] - t[0])
    if np.count_nonzero(late) < 4:
        raise ValueError("trace too short to judge")
    tail_t, tail_v = t[late], v[late]
    if tail_v.max() < 0.8 * vdd or tail_v.min() > 0.2 * vdd:
        return np.nan
    rises = measure.crossings(tail_t, tail_v, vdd / 2, "rise")
    if len(rises) < cycles + 1:
        return np.nan
    return (len(rises) - 1) / (rises[-1] - rises[0])


def sweep(header, netlist, run_dir, temp, vdd, points, tag="sweep", tstop=12e-9, step=20e-12):
    """Frequency of p0 at each (code, vctrl) point, NaN where the ring does not oscillate."""
    os.makedirs(run_dir, exist_ok=True)
    deck = os.path.join(run_dir, "%s.sp" % tag)
    prefix = os.path.join(run_dir, "%s_" % tag)
    write_sweep_deck(deck, header, netlist, temp, vdd, points, prefix, tstop, step)
    run_ngspice(deck, os.path.join(run_dir, "%s.log" % tag))

    # Read each point
    frequencies = []
    for n in range(len(points)):
        t, values = measure.read_wrdata("%s%d.txt" % (prefix, n), 1)
        frequencies.append(frequency_of(t, values[0], vdd))
        os.remove("%s%d.txt" % (prefix, n))
    return np.array(frequencies)


def curves(header, netlist, run_dir, temp, vdd, codes, vctrl, tag="curves"):
    """Tuning curves {code: frequencies over vctrl} from one ngspice run."""
    points = [(code, v) for code in codes for v in vctrl]
    frequencies = sweep(header, netlist, run_dir, temp, vdd, points, tag)
    size = len(vctrl)
    return {code: frequencies[n * size:(n + 1) * size] for n, code in enumerate(codes)}


def search_band(frequency_by_code, target=TARGET_HZ):
    """Band the search rule keeps: the frequency at the mid tap closest to target."""
    best, error = None, np.inf
    for code in sorted(frequency_by_code):
        frequency = frequency_by_code[code]
        if np.isfinite(frequency) and abs(frequency - target) < error:
            best, error = code, abs(frequency - target)
    if best is None:
        raise ValueError("no band oscillates at the mid tap")
    return best


def pick_band(header, netlist, run_dir, temp, vdd, tag="search"):
    """Run every band at the mid tap and return (band, {code: frequency})."""
    points = [(code, mid_tap(vdd)) for code in CODES]
    frequencies = sweep(header, netlist, run_dir, temp, vdd, points, tag)
    table = dict(zip(CODES, frequencies))
    return search_band(table), table


def solve(vctrl, frequency, target):
    """vctrl where the curve reaches target, by linear interpolation, NaN when it does not."""
    return measure.solve_vctrl(vctrl, frequency, target)


def reach(vctrl, frequency, target):
    """vctrl for target on a curve, extrapolated from the end segment when the curve stops short.

    Only for margins: a value outside the curve says by how much the window
    misses. NaN when the curve has fewer than two live points.
    """
    x = np.asarray(vctrl, dtype=float)
    y = np.asarray(frequency, dtype=float)
    live = np.isfinite(y)
    x, y = x[live], y[live]
    if len(x) < 2:
        return np.nan
    inside = measure.solve_vctrl(x, y, target)
    if np.isfinite(inside):
        return inside

    # Extend the nearer end segment
    if target < y[0]:
        slope = (y[1] - y[0]) / (x[1] - x[0])
        return float(x[0] - (y[0] - target) / slope)
    slope = (y[-1] - y[-2]) / (x[-1] - x[-2])
    return float(x[-1] + (target - y[-1]) / slope)


def write_phase_deck(path, header, netlist, temp, vdd, code, vctrl, data_file, tstop, step):
    """Deck of one long run writing all ten phases and the ring supply current."""
    lines = ["* ring phases",
             ".include %s" % header,
             ".include %s" % netlist,
             ".temp %g" % temp,
             ".param vdd=%g" % vdd,
             OPTIONS,
             ""]
    lines += bench_lines(vdd, code, vctrl)
    lines += [start_ic("xring", vdd), "", ".control", "set num_threads=1", "set wr_singlescale",
              "tran %g %g 0 %g" % (step, tstop, step),
              "wrdata %s %s i(vsup)" % (data_file, " ".join("v(%s)" % p for p in PHASES)),
              "quit", ".endc", ".end", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def phases(header, netlist, run_dir, temp, vdd, code, vctrl, tstop, step, tag="phases"):
    """Run the ring long and return (t, ten phase waves, ring supply current into the circuit)."""
    os.makedirs(run_dir, exist_ok=True)
    deck = os.path.join(run_dir, "%s.sp" % tag)
    data = os.path.join(run_dir, "%s.txt" % tag)
    write_phase_deck(deck, header, netlist, temp, vdd, code, vctrl, data, tstop, step)
    run_ngspice(deck, os.path.join(run_dir, "%s.log" % tag))
    t, values = measure.read_wrdata(data, len(PHASES) + 1)
    os.remove(data)
    return t, values[:len(PHASES)], -values[len(PHASES)]
