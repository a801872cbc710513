"""Ring regulator bench"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
import measure
import ringsim

HERE = os.path.dirname(os.path.abspath(__file__))
DECK = os.path.join(HERE, "reg.sp")
START_DECK = os.path.join(HERE, "reg_start.sp")

TARGET_HZ = 750e6
MID_TAP = 0.85
WINDOW = (0.5, 1.2)
SUPPLY_LOW, SUPPLY_HIGH = 1.71, 1.89
VRING_TARGET = 1.5
STEP = 20e-12

# Search points run 60 ns, long enough for vring to come within about 4 mV
# of its settled value after the ring starts. The secant stops within 1 MHz.
SEARCH_STOP = 60e-9
SEARCH_PERIODS = 16
SECANT_STEPS = 4
SETTLED_STEPS = 2
SEARCH_MARGIN_HZ = 15e6
TOLERANCE_HZ = 1e6
GUESS_GAIN = 300e6

# The loop's closed-loop time constant is about 30 ns at tt and longer at ss
# and 125 C, and the ring's start moves vring by about 30 mV, so 400 ns
# leaves some microvolts. The settled value is the mean over the last 24
# ring periods, and the 24 before must agree with it within SETTLED_V.
SETTLE = 400e-9
MEAN_PERIODS = 24
SETTLED_V = 60e-6

# Window corners for the ring's lightest and heaviest current, 40 ns each
LOAD_POINTS = [(0, WINDOW[0]), (0, WINDOW[1]), (7, WINDOW[0]), (7, WINDOW[1])]
LOAD_STOP = 40e-9
LOAD_PERIODS = 8

# Tones for the loop gain, all whole multiples of 1.5 MHz, so one 667 ns
# window holds whole periods of each. The crossover lies from about 2.4 MHz
# (ss, 125 C, heaviest ring) to 6.7 MHz (ff, lightest ring).
TONE_BASE = 1.5e6
TONES = [1, 2, 3, 5, 8]
TONE_AMPLITUDE = 2e-3
TONE_SETTLE = 300e-9

# Headroom: a DC sweep with a resistor drawing the ring's current predicts
# where vring falls 1 % low, and settled ring runs 5 mV either side of it,
# stepped out by 10 mV until they bracket the fall, give the figure.
HEADROOM_SWEEP = (1.71, 1.40, 0.005)
HEADROOM_SPAN = 5e-3
HEADROOM_STEP = 10e-3
HEADROOM_RUNS = 5

# Near the fall the loop is slow to recover from the ring's start, and vring
# still rises by some hundred microvolts between the last two spans. A run
# that still rises reads vring low and so the headroom short, which errs on
# the safe side, so headroom runs may rise by up to HEADROOM_RISE.
HEADROOM_RISE = 1e-3

# Start-up runs
START_RAMPS = [1e-6, 100e-6]
START_STOP = 720e-6
START_TOLERANCE = 0.01
FINAL_SPAN = 20e-6

# Start-up load where vring does not regulate and the ring draws nothing: the drawn
# ring's current at its operating point at tt, 6.0 mA in the bench's own runs
STAND_IN_CURRENT = 6e-3

# The loop regulates while its sense node fb lies within this share of ref.
# vring's own value follows ref, which moves with the resistor corner, so it
# is printed and not judged here.
REGULATION = 0.02


class BenchFailure(RuntimeError):
    pass


class OutOfRegulation(RuntimeError):
    def __init__(self, point, band):
        super().__init__("fb lies %.2f %% from ref with vring at %.4f V in band %d at the mid tap"
                         % (100 * point.error, point.vring_mean, band))
        self.point, self.band = point, band


# Measurements

def period_means(t, v, edges):
    """Mean of v over each whole period between consecutive edges, trapezoidal, with the period mid-times."""
    t, v = measure._trace(t, v)
    edges = measure._edges(edges)
    if len(edges) < 2:
        raise ValueError("two edges are needed for a whole period")
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise ValueError("edges lie outside the trace")
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    at = np.interp(edges, t, area)
    return (edges[1:] + edges[:-1]) / 2, np.diff(at) / np.diff(edges)


def settled_mean(t, v, edges, periods):
    """Mean of v over the last `periods` whole periods, and its change from the `periods` before."""
    if periods < 1 or len(edges) < 2 * periods + 1:
        raise ValueError("%d edges are too few for two spans of %d periods" % (len(edges), periods))
    edges = np.asarray(edges, dtype=float)
    _, last = period_means(t, v, edges[-periods - 1:])
    _, before = period_means(t, v, edges[-2 * periods - 1:-periods])
    weights_last = np.diff(edges[-periods - 1:])
    weights_before = np.diff(edges[-2 * periods - 1:-periods])
    mean = float(np.sum(last * weights_last) / np.sum(weights_last))
    earlier = float(np.sum(before * weights_before) / np.sum(weights_before))
    return mean, mean - earlier


def rejection_db(vring_low, vring_high, step=SUPPLY_HIGH - SUPPLY_LOW):
    """DC rejection 20 log10(supply step / change of vring); a vring that does not move can't be judged."""
    change = abs(vring_high - vring_low)
    if not (np.isfinite(change) and change > 0 and step > 0):
        raise ValueError("vring change %r over a %r V step can't be judged" % (change, step))
    return float(20 * np.log10(step / change))


def pushing(f_low, f_high, step=SUPPLY_HIGH - SUPPLY_LOW):
    """Frequency change over the supply step, in Hz/V, with its sign."""
    if not (np.isfinite(f_low) and np.isfinite(f_high) and step > 0):
        raise ValueError("pushing needs two finite frequencies and a positive step")
    return float((f_high - f_low) / step)


def phasor(t, v, frequency, start, stop):
    """Complex amplitude of v at `frequency` over [start, stop], which must hold whole periods of it."""
    t, v = measure._trace(t, v)
    if not (frequency > 0 and t[0] <= start < stop <= t[-1]):
        raise ValueError("window [%g, %g] is not inside the trace" % (start, stop))
    cycles = (stop - start) * frequency
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise ValueError("window holds %.4f periods of %g Hz, not a whole number" % (cycles, frequency))

    # Resample on a uniform grid of 64 points a period or the trace's density
    inside = np.count_nonzero((t >= start) & (t <= stop))
    count = max(64 * int(round(cycles)), inside)
    grid = start + np.arange(count) * ((stop - start) / count)
    sampled = np.interp(grid, t, v)
    return complex(2 * np.mean(sampled * np.exp(-2j * np.pi * frequency * (grid - start))))


def loop_gains(t, vring, sense, frequencies, start, stop):
    """Loop gain -v(vring)/v(sense) at each tone, by single-bin DFTs over one window."""
    gains = []
    for frequency in frequencies:
        at_sense = phasor(t, sense, frequency, start, stop)
        if abs(at_sense) == 0:
            raise ValueError("no tone at %g Hz on sense" % frequency)
        gains.append(-phasor(t, vring, frequency, start, stop) / at_sense)
    return np.array(gains)


def crossover(frequencies, gains):
    """Crossover frequency and phase margin in degrees from loop gains at rising tone frequencies.

    The crossover must lie between two tones, |T| falling through 1 once
    and only once. log |T| and the unwrapped phase are interpolated
    linearly in log f. The phase starts from the lowest tone, taken within
    half a turn of zero, since T is positive at DC.
    """
    f = np.asarray(frequencies, dtype=float)
    gains = np.asarray(gains, dtype=complex)
    if f.ndim != 1 or gains.shape != f.shape or len(f) < 2:
        raise ValueError("two tones or more, one gain each, are needed")
    if not (np.all(np.isfinite(f)) and np.all(np.diff(f) > 0) and np.all(np.isfinite(gains))):
        raise ValueError("tones must rise and gains be finite")
    magnitude = np.abs(gains)
    if np.any(magnitude == 0):
        raise ValueError("a loop gain of zero can't be read")
    above = magnitude > 1
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    rises = np.flatnonzero(~above[:-1] & above[1:])
    if len(falls) != 1 or len(rises):
        raise ValueError("the tones %s do not bracket a single crossover (|T| %s)"
                         % (" ".join("%.3g" % x for x in f), " ".join("%.3g" % x for x in magnitude)))
    i = falls[0]
    phase = np.unwrap(np.angle(gains))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    x = np.log(f)
    share = -np.log(magnitude[i]) / (np.log(magnitude[i + 1]) - np.log(magnitude[i]))
    frequency = float(np.exp(x[i] + share * (x[i + 1] - x[i])))
    angle = phase[i] + share * (phase[i + 1] - phase[i])
    return frequency, float(180 + np.degrees(angle))


def falling_supply(supply, vring, limit):
    """Supply at which the period means of vring first fall below limit, supply falling; NaN if never."""
    supply = np.asarray(supply, dtype=float)
    vring = np.asarray(vring, dtype=float)
    if supply.ndim != 1 or vring.shape != supply.shape or len(supply) < 2:
        raise ValueError("supply and vring must be 1-D arrays of one length, two points or more")
    if not (np.all(np.isfinite(supply)) and np.all(np.isfinite(vring))):
        raise ValueError("supply or vring holds a non-finite value")
    if np.any(np.diff(supply) > 0):
        raise ValueError("supply must not rise")
    if vring[0] < limit:
        raise ValueError("vring starts below the limit")
    low = np.flatnonzero(vring < limit)
    if len(low) == 0:
        return np.nan
    k = low[0]
    share = (vring[k - 1] - limit) / (vring[k - 1] - vring[k])
    return float(supply[k - 1] + share * (supply[k] - supply[k - 1]))


def settle_time(t, v, start, tolerance, span):
    """Time from start until v stays within tolerance of its final value, the mean over the last span.

    Fails when the mean over the span before differs from the final value by
    a tenth of the tolerance or more, since v has not settled then.
    """
    t, v = measure._trace(t, v)
    if not (t[0] <= start < t[-1] - 2 * span and tolerance > 0):
        raise ValueError("the run is too short for a final value after %g s" % start)
    last = t >= t[-1] - span
    before = (t >= t[-1] - 2 * span) & ~last
    final = float(np.mean(v[last]))
    if not final > 0:
        raise ValueError("final value %g is not positive" % final)
    if abs(np.mean(v[before]) - final) >= 0.1 * tolerance * final:
        raise ValueError("the trace is still moving at its end (%.4f then %.4f)" % (np.mean(v[before]), final))
    outside = np.flatnonzero((t >= start) & (np.abs(v - final) > tolerance * final))
    if len(outside) == 0:
        return 0.0, final
    k = outside[-1]
    if k + 1 >= len(t):
        raise ValueError("the trace ends outside its band")

    # Interpolate the last exit from the band
    edge = final * (1 + tolerance) if v[k] > final else final * (1 - tolerance)
    crossing = t[k] + (edge - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    return float(crossing - start), final


def regulator_power(t, supply_current, ring_current, top_current, vdd, start, stop):
    """Mean supply power of the regulator itself: vdd times the current it keeps, over [start, stop]."""
    t, kept = measure._trace(t, np.asarray(supply_current, dtype=float) - np.asarray(ring_current, dtype=float)
                             - np.asarray(top_current, dtype=float))
    return measure.supply_power(t, kept, vdd, start, stop)


def loop_error(fb, ref):
    """Mean of fb over mean of ref, less one: the loop's error as a share of its reference."""
    fb = np.asarray(fb, dtype=float)
    ref = np.asarray(ref, dtype=float)
    if fb.ndim != 1 or fb.shape != ref.shape or len(fb) == 0:
        raise ValueError("fb and ref must be 1-D arrays of one length")
    if not (np.all(np.isfinite(fb)) and np.all(np.isfinite(ref))) or not np.mean(ref) > 0:
        raise ValueError("fb and ref must be finite, and ref positive")
    return float(np.mean(fb) / np.mean(ref) - 1)


def lightest_heaviest(currents):
    """Points of the smallest and the largest current from {point: current}."""
    if len(currents) < 2:
        raise ValueError("two load points or more are needed")
    values = list(currents.values())
    if not all(np.isfinite(value) and value > 0 for value in values):
        raise ValueError("load currents must be finite and positive")
    return min(currents, key=currents.get), max(currents, key=currents.get)


# Simulation

class Session(ringsim.PipeSession):
    """One ngspice process in pipe mode on the reg deck, running points one after another.

    The commands go to <tag>.cmd beside the run file <tag>.sp and the output
    to <tag>.log, so any point can be rerun by hand.
    """

    def __init__(self, header, netlist, run_dir, temp, vdd, tag="reg_run"):
        lines = ["* reg bench session",
                 ".include %s" % header,
                 ".include %s" % netlist,
                 ".temp %g" % temp,
                 ".param vstart=%g vend=%g tflat=1 tramp=2 bit0=0 bit1=0 bit2=0 vctrl=%g" % (vdd, vdd, MID_TAP),
                 ".param tone=0 " + " ".join("f%d=%g" % (n + 1, k * TONE_BASE) for n, k in enumerate(TONES)),
                 ".include %s" % DECK,
                 ".end", ""]
        super().__init__(run_dir, tag, lines)

    def run(self, band, vctrl, stop, vectors, data, supply, tone=0.0):
        """One transient at band and vctrl with the supply's PWL points, returning (t, [vectors])."""
        points = " ".join("%g" % x for point in supply for x in point)
        commands = ["alter vsel%d dc = %d" % (k, (band >> k) & 1) for k in range(3)]
        commands += ["alter vvc dc = %g" % vctrl,
                     "alter @vsup[pwl] = [ %s ]" % points]
        commands += ["alter @vinj%d[sin] = [ 0 %g %g ]" % (n + 1, tone, k * TONE_BASE) for n, k in enumerate(TONES)]
        return self.transient(commands, stop, STEP, vectors, data)


VECTORS = ["v(p0)", "v(vring)", "v(vdd)", "i(vmreg)", "i(vmring)", "i(vmtop)", "v(xreg.fb)", "v(xreg.ref)"]


class Point:
    """A settled ring run: frequency, vring and currents over the last whole periods."""

    def __init__(self, t, values, periods):
        p0, self.vring, self.vdd, supply, ring, top, fb, ref = values
        self.t = t
        level = VRING_TARGET / 2
        self.edges = measure.crossings(t, p0, level, "rise")
        live = p0[t >= t[-1] / 2]
        self.running = len(self.edges) >= periods + 1 and live.max() > 0.8 * VRING_TARGET and \
            live.min() < 0.2 * VRING_TARGET
        if not self.running:
            self.frequency = np.nan
            last = t >= t[-1] - 5e-9
            self.vring_mean, self.drift = float(np.mean(self.vring[last])), 0.0
            self.ring_current = float(np.mean(ring[last]))
            self.error = loop_error(fb[last], ref[last])
            self.power = np.nan
            return
        edges = self.edges[-periods - 1:]
        self.frequency = (len(edges) - 1) / (edges[-1] - edges[0])
        if len(self.edges) >= 2 * periods + 1:
            self.vring_mean, self.drift = settled_mean(t, self.vring, self.edges, periods)
        else:
            self.vring_mean, self.drift = float(np.mean(period_means(t, self.vring, edges)[1])), np.nan
        _, currents = period_means(t, ring, edges)
        self.ring_current = float(np.mean(currents))
        span = (t >= edges[0]) & (t <= edges[-1])
        self.error = loop_error(fb[span], ref[span])
        self.power = regulator_power(t, supply, ring, top, self.vdd, edges[0], edges[-1])

    def regulated(self):
        return abs(self.error) <= REGULATION


def flat(vdd):
    return [(0, vdd), (1, vdd)]


def ring_point(session, band, vctrl, stop, periods, tag, vdd):
    t, values = session.run(band, vctrl, stop, VECTORS, "%s.txt" % tag, flat(vdd))
    return Point(t, values, periods)


def out_of_regulation(point, where):
    if not point.regulated():
        raise BenchFailure("fb lies %.2f %% from ref %s, more than %g %%, so the loop does not regulate"
                           % (100 * point.error, where, 100 * REGULATION))


def settled_point(session, band, vctrl, supply, tag):
    """A run at band and vctrl long enough for vring to settle, judged by its last two spans of periods."""
    point = ring_point(session, band, vctrl, SETTLE + 2 * MEAN_PERIODS / TARGET_HZ, MEAN_PERIODS, tag, supply)
    out_of_regulation(point, "at %.2f V of supply" % supply)
    if not abs(point.drift) <= SETTLED_V:
        raise BenchFailure("vring moved %.1f uV between its last two spans at %.2f V, not settled"
                           % (1e6 * point.drift, supply))
    print("reg: band %d at %.4f V and %.2f V of supply, %.3f MHz, vring %.5f V (drift %.1f uV), ring %.3f mA, "
          "regulator %.4f mW" % (band, vctrl, supply, point.frequency / 1e6, point.vring_mean, 1e6 * point.drift,
                                 1e3 * point.ring_current, 1e3 * point.power), flush=True)
    return point


def operating_point(session, vdd):
    """Band of the search rule at the mid tap, then vctrl for 750 MHz by the secant, kept inside the window.

    The search points run 60 ns, where vring still lies some mV low, so a
    decision within SEARCH_MARGIN_HZ and the final point are run settled.
    Returns the band, vctrl and the settled point there at the corner's supply.
    """
    first = [True]

    def at_mid(band, settled=False):
        if settled:
            point = settled_point(session, band, MID_TAP, vdd, "search%d_settled" % band)
        else:
            point = ring_point(session, band, MID_TAP, SEARCH_STOP, SEARCH_PERIODS, "search%d" % band, vdd)

            # Judge regulation on a settled run, since vring dips when the ring starts
            if first[0] and not point.regulated():
                confirm = ring_point(session, band, MID_TAP, SETTLE + 2 * MEAN_PERIODS / TARGET_HZ, MEAN_PERIODS,
                                     "search%d_regulation" % band, vdd)
                if not confirm.regulated():
                    raise OutOfRegulation(confirm, band)
                print("reg: fb lay %.2f %% from ref 60 ns after the ring started, %.2f %% once settled"
                      % (100 * point.error, 100 * confirm.error), flush=True)
            first[0] = False
        print("reg: band %d at the mid tap %.2f MHz, vring %.4f V%s" % (band, point.frequency / 1e6,
                                                                         point.vring_mean,
                                                                         ", settled" if settled else ""), flush=True)
        return point.frequency

    band, table = ringsim.bracket_band(at_mid, refine=lambda code: at_mid(code, True), margin_hz=SEARCH_MARGIN_HZ)
    print("reg: search keeps band %d (%.2f MHz at %.2f V)" % (band, table[band] / 1e6, MID_TAP), flush=True)

    # Secant on vctrl, kept inside the window
    count = [0]

    def at(v):
        count[0] += 1
        point = ring_point(session, band, v, SEARCH_STOP, SEARCH_PERIODS, "secant%d" % count[0], vdd)
        print("reg: secant step %d, %.4f V gives %.2f MHz" % (count[0], v, point.frequency / 1e6), flush=True)
        return point.frequency

    v0, f0 = MID_TAP, table[band]
    v1 = float(np.clip(v0 + (TARGET_HZ - f0) / GUESS_GAIN, *WINDOW))
    f1 = at(v1)
    for _ in range(SECANT_STEPS - 1):
        if not np.isfinite(f1) or abs(f1 - TARGET_HZ) < TOLERANCE_HZ or f1 == f0:
            break
        following = float(np.clip(v1 + (TARGET_HZ - f1) * (v1 - v0) / (f1 - f0), *WINDOW))
        if following == v1:
            break
        v0, f0, v1 = v1, f1, following
        f1 = at(v1)
    if not np.isfinite(f1):
        raise BenchFailure("the ring does not oscillate at band %d and %.4f V" % (band, v1))
    gain = (f1 - f0) / (v1 - v0) if v1 != v0 and f1 != f0 else GUESS_GAIN

    # Correct vctrl on settled runs
    point = settled_point(session, band, v1, vdd, "operating1")
    for step in range(2, 2 + SETTLED_STEPS):
        if abs(point.frequency - TARGET_HZ) < TOLERANCE_HZ:
            break
        following = float(np.clip(v1 + (TARGET_HZ - point.frequency) / gain, *WINDOW))
        if following == v1:
            break
        v1 = following
        point = settled_point(session, band, v1, vdd, "operating%d" % step)
    return band, v1, point


def load_points(session, vdd):
    """Ring current at the window's corners, with the lightest and heaviest point."""
    currents = {}
    for band, vctrl in LOAD_POINTS:
        point = ring_point(session, band, vctrl, LOAD_STOP, LOAD_PERIODS, "load%d_%g" % (band, vctrl), vdd)
        state = "%.2f MHz" % (point.frequency / 1e6) if point.running else "ring stopped"
        print("reg: band %d at %.2f V draws %.3f mA from vring (%s)" % (band, vctrl, 1e3 * point.ring_current, state),
              flush=True)
        currents[(band, vctrl)] = point.ring_current
    return lightest_heaviest(currents), currents


def phase_margin(session, band, vctrl, vdd, label):
    """Crossover and phase margin of the vring loop with the ring at band and vctrl."""
    window = 1 / TONE_BASE
    stop = TONE_SETTLE + window
    t, values = session.run(band, vctrl, stop, ["v(vring)", "v(sense)"], "tones_%s.txt" % label, flat(vdd),
                            tone=TONE_AMPLITUDE)
    tones = [k * TONE_BASE for k in TONES]
    gains = loop_gains(t, values[0], values[1], tones, TONE_SETTLE, stop)
    print("reg: %s load, loop gain %s" % (label, ", ".join(
        "%.1f MHz %.3f at %.1f deg" % (f / 1e6, abs(g), np.degrees(np.angle(g))) for f, g in zip(tones, gains))),
        flush=True)
    return crossover(tones, gains)


def resistor_knee(header, netlist, run_dir, temp, rload, limit):
    """Supply at which vring falls below limit in a DC sweep with rload in place of the ring."""
    deck = os.path.join(run_dir, "headroom_sweep.sp")
    data = os.path.join(run_dir, "headroom_sweep.txt")
    high, low, step = HEADROOM_SWEEP
    lines = ["* reg headroom sweep",
             ".include %s" % header,
             ".include %s" % netlist,
             ".temp %g" % temp,
             ".param vdd=%g tramp=1e-6 rload=%g" % (high, rload),
             ".include %s" % START_DECK,
             ".control", "set num_threads=1", "set wr_singlescale",
             "dc vsup %g %g %g" % (high, low, -step),
             "wrdata %s v(vring)" % data,
             "quit", ".endc", ".end", ""]
    with open(deck, "w") as handle:
        handle.write("\n".join(lines))
    ringsim.run_ngspice(deck, os.path.join(run_dir, "headroom_sweep.log"))
    supply, (vring,) = read_sweep(data)
    os.remove(data)
    return falling_supply(supply, vring, limit)


def read_sweep(path):
    """A DC sweep of one vector from wrdata: the swept supply and the vector."""
    if not os.path.isfile(path):
        raise ValueError("no sweep file at %s" % path)
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise ValueError("%s: unparsed line" % path) from None
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < 2 or not np.all(np.isfinite(data)):
        raise ValueError("%s is not a sweep of one vector" % path)
    return data[:, 0], data[:, 1:].T


def headroom(session, band, vctrl, top, header, netlist, run_dir, temp):
    """1.71 V less the supply at which vring, settled, lies 1 % below its value at 1.71 V.

    top is the settled run at 1.71 V. Settled runs at fixed supplies
    bracket the fall, and the figure interpolates linearly between them.
    """
    limit = 0.99 * top.vring_mean
    guess = resistor_knee(header, netlist, run_dir, temp, top.vring_mean / top.ring_current, limit)
    if not np.isfinite(guess):
        raise BenchFailure("vring stays within 1 %% down to %.2f V in the resistor sweep" % HEADROOM_SWEEP[1])
    print("reg: vring %.5f V at 1.71 V, the resistor sweep puts 1 %% low at %.4f V" % (top.vring_mean, guess),
          flush=True)

    def at(supply):
        point = ring_point(session, band, vctrl, SETTLE + 2 * MEAN_PERIODS / TARGET_HZ, MEAN_PERIODS,
                           "headroom_%.4f" % supply, supply)
        if not point.running or not -SETTLED_V <= point.drift <= HEADROOM_RISE:
            raise BenchFailure("no settled ring at %.4f V of supply (drift %.1f uV)" % (supply, 1e6 * point.drift))
        print("reg: headroom run at %.4f V, vring %.5f V (drift %.1f uV)" % (supply, point.vring_mean,
                                                                            1e6 * point.drift), flush=True)
        return point.vring_mean

    high, low = guess + HEADROOM_SPAN, guess - HEADROOM_SPAN
    at_high, at_low = at(high), at(low)
    runs = 2
    while not at_high >= limit > at_low:
        if runs >= HEADROOM_RUNS:
            raise BenchFailure("%d settled runs did not bracket vring's 1 %% fall" % runs)
        runs += 1
        if at_low >= limit:
            high, at_high = low, at_low
            low -= HEADROOM_STEP
            at_low = at(low)
        else:
            low, at_low = high, at_high
            high = min(high + HEADROOM_STEP, SUPPLY_LOW)
            at_high = at(high)
    level = falling_supply(np.array([high, low]), np.array([at_high, at_low]), limit)
    print("reg: vring 1 %% low at %.4f V of supply" % level, flush=True)
    return SUPPLY_LOW - level


def start_runs(header, netlist, run_dir, temp, vdd, rload):
    """Settling time of vring from the start of each supply ramp, with rload in place of the ring."""
    times = {}
    for ramp in START_RAMPS:
        tag = "start_%gus" % (ramp * 1e6)
        deck = os.path.join(run_dir, "%s.sp" % tag)
        data = os.path.join(run_dir, "%s.txt" % tag)
        lines = ["* reg start-up, %g us ramp" % (ramp * 1e6),
                 ".include %s" % header,
                 ".include %s" % netlist,
                 ".temp %g" % temp,
                 ".param vdd=%g tramp=%g rload=%g" % (vdd, ramp, rload),
                 ".include %s" % START_DECK,
                 ".control", "set num_threads=1", "set wr_singlescale",
                 "tran 50n %g 0 200n" % START_STOP,
                 "wrdata %s v(vring) v(xreg.xloop.fb) v(xreg.xloop.ref)" % data,
                 "quit", ".endc", ".end", ""]
        with open(deck, "w") as handle:
            handle.write("\n".join(lines))
        ringsim.run_ngspice(deck, os.path.join(run_dir, "%s.log" % tag))
        t, (vring, fb, ref) = measure.read_wrdata(data, 3)
        os.remove(data)

        # A loop that ends out of regulation has not started within the run
        last = t >= t[-1] - FINAL_SPAN
        error = loop_error(fb[last], ref[last])
        if abs(error) > REGULATION:
            print("reg: %g us ramp, vring ends at %.4f V with fb %.2f %% from ref, out of regulation, so the start "
                  "takes longer than the %g us run" % (ramp * 1e6, np.mean(vring[last]), 100 * error,
                                                       START_STOP * 1e6), flush=True)
            times[ramp] = START_STOP
            continue
        times[ramp], final = settle_time(t, vring, 0.0, START_TOLERANCE, FINAL_SPAN)
        print("reg: %g us ramp, vring within 1 %% of %.4f V after %.1f us" % (ramp * 1e6, final, times[ramp] * 1e6),
              flush=True)
    return max(times.values())


def report(figures):
    for name, value in figures:
        print("%s = %.4f" % (name, value) if np.isfinite(value) else "reg: %s not measured" % name, flush=True)


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    run_dir = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    process = os.environ.get("SIGNOFF_PROCESS", "")
    os.makedirs(run_dir, exist_ok=True)

    with Session(header, netlist, run_dir, temp, vdd) as session:

        # Find the operating point, or stop where vring is out of regulation
        try:
            band, vctrl, here = operating_point(session, vdd)
        except OutOfRegulation as broken:
            print("reg: %s, more than %g %%, so the loop does not regulate; the ring's figures are not measured"
                  % (broken, 100 * REGULATION), flush=True)
            here = broken.point
            band = None

        if band is not None:

            # Settle at both supply ends
            settled = {vdd: here}
            for supply in (SUPPLY_LOW, SUPPLY_HIGH):
                if supply not in settled:
                    settled[supply] = settled_point(session, band, vctrl, supply, "settled_%g" % supply)
            print("reg: operating point band %d at %.4f V, %.3f MHz" % (band, vctrl, here.frequency / 1e6),
                  flush=True)
            rejection = rejection_db(settled[SUPPLY_LOW].vring_mean, settled[SUPPLY_HIGH].vring_mean)
            push = pushing(settled[SUPPLY_LOW].frequency, settled[SUPPLY_HIGH].frequency)
            report([("rejection_db", rejection), ("ring_pushing_mhz_per_v", push / 1e6),
                    ("power_mw", 1e3 * here.power), ("vring_v", here.vring_mean), ("band", band),
                    ("vctrl_v", vctrl), ("freq_mhz", here.frequency / 1e6)])

            # Loop gain at the lightest and heaviest ring
            (light, heavy), currents = load_points(session, vdd)
            margins = {}
            for label, (load_band, load_vctrl) in (("lightest", light), ("heaviest", heavy)):
                frequency, margin = phase_margin(session, load_band, load_vctrl, vdd, label)
                print("reg: %s ring (band %d at %.2f V, %.3f mA), crossover %.2f MHz, phase margin %.1f deg"
                      % (label, load_band, load_vctrl, 1e3 * currents[(load_band, load_vctrl)], frequency / 1e6,
                         margin), flush=True)
                margins[label] = margin
            report([("phase_margin_deg", min(margins.values()))])

            # Headroom at the heaviest ring, slow corner only
            if process == "ss":
                if heavy == (band, vctrl):
                    top = settled[SUPPLY_LOW]
                else:
                    top = settled_point(session, heavy[0], heavy[1], SUPPLY_LOW, "headroom_1.71")
                report([("headroom_mv", 1e3 * headroom(session, heavy[0], heavy[1], top, header, netlist, run_dir,
                                                       temp))])

    # Start-up with a resistor drawing the ring's current at the operating point
    if here.ring_current > 0:
        rload = here.vring_mean / here.ring_current
        print("reg: start-up load %.1f ohm, the ring's %.3f mA at %.4f V" % (rload, 1e3 * here.ring_current,
                                                                             here.vring_mean), flush=True)
    elif band is None:
        rload = VRING_TARGET / STAND_IN_CURRENT
        print("reg: the ring draws no current from a vring out of regulation, so the start-up load is %.1f ohm, "
              "%.1f mA at %.2f V" % (rload, 1e3 * STAND_IN_CURRENT, VRING_TARGET), flush=True)
    else:
        raise BenchFailure("the ring draws %g A from vring, no load for the start-up" % here.ring_current)
    report([("start_us", 1e6 * start_runs(header, netlist, run_dir, temp, vdd, rload))])
    print("reg: %.1f CPU s in the simulator" % ringsim.child_cpu(), flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ringsim.SimulationError, ValueError, BenchFailure) as error:
        print("reg: failed: %s" % error, flush=True)
        sys.exit(1)
