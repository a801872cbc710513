"""Ring oscillator runs in ngspice"""

import os
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
import measure

DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "ring.sp")
CODES = range(8)
PHASES = ["p%d" % i for i in range(10)]
TARGET_HZ = 750e6
WINDOW = (0.5, 1.2)
SWEEP_STEP = 20e-12

# Relaxed reltol moves the frequency by less than 1e-6 and saves a fifth of the run time
OPTIONS = ".option method=trap reltol=3e-3"

# Ring nodes in phase order (p0, p1, ...), seeded with a travelling edge so the
# noiseless transient leaves the metastable point at once.
START = {"t0": 1, "c1": 1, "t2": 1, "c3": 1, "t4": 0,
         "c0": 0, "t1": 0, "c2": 0, "t3": 0, "c4": 1}


class SimulationError(RuntimeError):
    pass


def child_cpu():
    """CPU seconds of the finished child processes so far, to report where a bench spends its time."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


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


def run_file(header, netlist, temp, vdd, code, vctrl, title):
    """Head of a run file: kit, netlist, conditions and the ring bench deck."""
    bits = " ".join("bit%d=%d" % (k, (code >> k) & 1) for k in range(3))
    return ["* %s" % title,
            ".include %s" % header,
            ".include %s" % netlist,
            ".temp %g" % temp,
            ".param vdd=%g vctrl=%g %s" % (vdd, vctrl, bits),
            ".include %s" % DECK,
            ""]


def write_sweep_deck(path, header, netlist, temp, vdd, points, data_prefix,
                     tstop=12e-9, step=20e-12):
    """Run file running each (code, vctrl) point in one .control loop, writing p0 to data_prefix<n>.txt."""
    code0, vctrl0 = points[0]
    lines = run_file(header, netlist, temp, vdd, code0, vctrl0, "ring sweep")
    lines += [".control", "set num_threads=1", "set wr_singlescale"]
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
    if result.returncode != 0:
        raise SimulationError("ngspice exit %d on %s, see %s" % (result.returncode, deck, log))
    check_log(open(log).read(), log)


class PipeSession:
    """One ngspice process in pipe mode on a run file, taking commands one batch after another.

    The commands sent go to <tag>.cmd beside the run file <tag>.sp, and all
    output to <tag>.log, so any point can be rerun by hand.
    """

    def __init__(self, run_dir, tag, lines):
        os.makedirs(run_dir, exist_ok=True)
        self.run_dir, self.tag, self.count = run_dir, tag, 0
        deck = os.path.join(run_dir, "%s.sp" % tag)
        with open(deck, "w") as handle:
            handle.write("\n".join(lines))
        self.log_path = os.path.join(run_dir, "%s.log" % tag)
        self.log = open(self.log_path, "w")
        self.commands = open(os.path.join(run_dir, "%s.cmd" % tag), "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, cwd=run_dir,
                                        env=dict(os.environ, OMP_NUM_THREADS="1"))
        self.send(["set num_threads=1", "set wr_singlescale"])

    def __enter__(self):
        return self

    def __exit__(self, *failure):
        self.close()

    def send(self, commands):
        """Send commands and wait for them to finish, raising SimulationError on any failure."""
        self.count += 1
        marker = "@@done%d" % self.count
        for command in commands + ["echo %s" % marker]:
            self.commands.write(command + "\n")
            self.process.stdin.write(command + "\n")
        self.commands.flush()
        self.process.stdin.flush()
        text = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            text.append(line)
        else:
            self.log.flush()
            raise SimulationError("ngspice stopped before the end of its commands, see %s" % self.log_path)
        self.log.flush()
        check_log("".join(text), self.log_path)

    def transient(self, commands, tstop, step, vectors, data):
        """Send commands, then one transient, and return (t, [vectors]) read back from data."""
        path = os.path.join(self.run_dir, data)
        self.send(commands + ["tran %g %g 0 %g" % (step, tstop, step),
                              "wrdata %s %s" % (path, " ".join(vectors)),
                              "destroy all"])
        t, values = measure.read_wrdata(path, len(vectors))
        os.remove(path)
        return t, values

    def close(self):
        if self.process.poll() is None:
            self.commands.write("quit\n")
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.log.write(self.process.stdout.read())
            self.process.wait()
        self.log.close()
        self.commands.close()


class Session(PipeSession):
    """The ring bench in one ngspice process, running points one after another."""

    def __init__(self, header, netlist, run_dir, temp, vdd, tag="session"):
        self.vdd = vdd
        super().__init__(run_dir, tag, run_file(header, netlist, temp, vdd, 0, WINDOW[0], "ring session") + [".end", ""])

    def run(self, code, vctrl, tstop, step, vectors, data):
        """One transient at band code and vctrl, returning (t, [vectors]) read back from data."""
        commands = ["alter vb%d dc = %g" % (k, ((code >> k) & 1) * self.vdd) for k in range(3)]
        commands += ["alter vvc dc = %g" % vctrl]
        return self.transient(commands, tstop, step, vectors, data)


def check_log(text, log):
    # ngspice only warns about a bad instance line or a lost start-up node, so both are failures here
    for marker in ("Error:", "error:", "Timestep too small", "is not a valid", "IC on non-existent node"):
        if marker in text:
            raise SimulationError("ngspice reported '%s', see %s" % (marker.strip(), log))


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


def sweep(header, netlist, run_dir, temp, vdd, points, tag="sweep", tstop=12e-9, step=SWEEP_STEP, settle=0.3,
          cycles=2):
    """Frequency of p0 at each (code, vctrl) point after `settle` of the run, NaN where the ring does not oscillate.

    A point needs `cycles` whole periods after `settle` to count as oscillating.
    """
    os.makedirs(run_dir, exist_ok=True)
    deck = os.path.join(run_dir, "%s.sp" % tag)
    prefix = os.path.join(run_dir, "%s_" % tag)
    write_sweep_deck(deck, header, netlist, temp, vdd, points, prefix, tstop, step)
    run_ngspice(deck, os.path.join(run_dir, "%s.log" % tag))

    # Read each point
    frequencies = []
    for n in range(len(points)):
        t, values = measure.read_wrdata("%s%d.txt" % (prefix, n), 1)
        frequencies.append(frequency_of(t, values[0], vdd, settle=settle, cycles=cycles))
        os.remove("%s%d.txt" % (prefix, n))
    return np.array(frequencies)


def curves(header, netlist, run_dir, temp, vdd, codes, vctrl, tag="curves", tstop=12e-9, settle=0.3, cycles=2):
    """Tuning curves {code: frequencies over vctrl} from one ngspice run."""
    points = [(code, v) for code in codes for v in vctrl]
    frequencies = sweep(header, netlist, run_dir, temp, vdd, points, tag, tstop=tstop, settle=settle, cycles=cycles)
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


def bracket_band(frequency_at, codes=CODES, target=TARGET_HZ, refine=None, margin_hz=0.0):
    """Band of the search rule by bisection, for bands that slow down as the code rises.

    frequency_at(code) gives the band's frequency at the mid tap. The two
    bands around target are found in three or four runs, and the closer is
    kept; a band that does not oscillate sends the search through every band.
    refine(code), when given, measures a band again more closely, which the
    search does wherever a decision lies within margin_hz: a band within
    margin_hz of target, or a pair whose distances to target differ by less.
    Returns (band, {code: frequency} of the bands run).
    """
    codes = list(codes)
    table, refined = {}, set()

    def at(code):
        if code not in table:
            table[code] = frequency_at(code)
        return table[code]

    def closely(code):
        if refine is not None and code not in refined:
            table[code] = refine(code)
            refined.add(code)
        return table[code]

    low, high = 0, len(codes) - 1
    while high - low > 1:
        middle = (low + high) // 2
        frequency = at(codes[middle])
        if np.isfinite(frequency) and abs(frequency - target) < margin_hz:
            frequency = closely(codes[middle])
        if not np.isfinite(frequency):
            break
        if frequency >= target:
            low = middle
        else:
            high = middle
    pair = [at(codes[low]), at(codes[high])]
    if all(np.isfinite(f) for f in pair) and abs(abs(pair[0] - target) - abs(pair[1] - target)) < margin_hz:
        pair = [closely(codes[low]), closely(codes[high])]
    if high - low > 1 or not all(np.isfinite(f) for f in pair) or pair[0] < pair[1]:
        for code in codes:
            at(code)
            closely(code)
        return search_band(table, target), table
    return search_band({codes[low]: pair[0], codes[high]: pair[1]}, target), table


def pick_band(header, netlist, run_dir, temp, vdd, tag="search", tstop=12e-9):
    """Run every band at the mid tap and return (band, {code: frequency})."""
    points = [(code, mid_tap(vdd)) for code in CODES]
    frequencies = sweep(header, netlist, run_dir, temp, vdd, points, tag, tstop=tstop)
    table = dict(zip(CODES, frequencies))
    return search_band(table), table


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
    """Run file of one long run writing all ten phases and the ring supply current."""
    lines = run_file(header, netlist, temp, vdd, code, vctrl, "ring phases")
    lines += [".control", "set num_threads=1", "set wr_singlescale",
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
