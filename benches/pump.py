"""Pump bench"""

import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
import calsettle  # noqa: E402
import measure  # noqa: E402
import ring  # noqa: E402
import ringsim  # noqa: E402

FREF = 25e6
LOCK_HZ = 750e6
GAIN_SPAN_HZ = (745e6, 755e6)
GAIN_CURRENT = 12.5e3  # Kvco x Icp target, A Hz/V
UNIT_CURRENT = 2.5e-6
TRIM_CODES = range(32)
WINDOW = (0.5, 1.2)
RING_GRID = np.round(np.arange(WINDOW[0], WINDOW[1] + 1e-6, 0.05), 3)
RING_STOP = 12e-9
# Both loops read the spur over 12 periods. Over the 20 mismatch samples of
# the spur mode the worst spur came out the same as with 20 periods (-94.9
# against -94.8 dBc), while one sample moves by up to 4 dB from one window to
# the next. The free loop runs 36 periods, 24 to settle and 12 read. The
# filter's third pole rings for about 20 periods, and at ss and 125 C the
# drift over the 12 read is 65 uV when they end at period 28, 16 uV at 34 and
# 4.5 uV at 36.
SPUR_WINDOW = 12
LOOP_PERIODS = 36
HOLD_PERIODS = 16
START_PERIODS = 2
SPUR_CODE = 12
SPUR_LOCK_V = 0.85
RESET_PERIODS = 3

# Steps of at most 1 ns between the edges halve the loop runs. Against 200 ps
# the spur at tt moved by 0.5 to 4.2 dB, within the 2 to 4.5 dB by which it
# moves between the windows of one run.
LOOP_MAX_STEP = 1e-9

# The spur mode, which settles within its hold, takes steps of at most 2 ns.
# Over two samples its spur moved by 1.4 dB at most against 200 ps steps.
SPUR_MAX_STEP = 2e-9
SETTLE_V = 50e-6
RIPPLE_FLOOR_V = 1e-9


class BenchError(RuntimeError):
    pass


# Figures from waveforms and sweeps

def trim_code(kvco_hz_per_v):
    """Trim code whose nominal Icp = (8 + code) x 2.5 uA brings Kvco x Icp closest to 12.5 A kHz/V."""
    if not (np.isfinite(kvco_hz_per_v) and kvco_hz_per_v > 0):
        raise ValueError("oscillator gain must be positive, got %r" % kvco_hz_per_v)
    errors = [abs(kvco_hz_per_v * (8 + code) * UNIT_CURRENT - GAIN_CURRENT) for code in TRIM_CODES]
    return int(np.argmin(errors))


def ring_gain(vctrl, frequency):
    """Gain between the 745 and 755 MHz points of a tuning curve, and the 750 MHz lock point.

    Returns (kvco in Hz/V, lock vctrl in V). Raises when the curve does not
    reach either end of the span.
    """
    low = measure.solve_vctrl(vctrl, frequency, GAIN_SPAN_HZ[0])
    high = measure.solve_vctrl(vctrl, frequency, GAIN_SPAN_HZ[1])
    lock = measure.solve_vctrl(vctrl, frequency, LOCK_HZ)
    if not (np.isfinite(low) and np.isfinite(high) and np.isfinite(lock)):
        raise ValueError("tuning curve does not span %g to %g Hz" % GAIN_SPAN_HZ)
    return (GAIN_SPAN_HZ[1] - GAIN_SPAN_HZ[0]) / (high - low), lock


def pump_currents(up_path, down_path):
    """Up and down currents over a vctrl sweep from two wrdata files of i(vout).

    The up file holds the sweep with only up on, the down file with only dn
    on. Returns (vctrl, up current, down current), both currents positive for
    the right direction (up into vctrl, down out of it).
    """
    vctrl, (up,) = measure.read_wrdata(up_path, 1)
    vctrl_down, (down,) = measure.read_wrdata(down_path, 1)
    if vctrl.shape != vctrl_down.shape or not np.allclose(vctrl, vctrl_down):
        raise ValueError("up and down sweeps use different vctrl points")

    # ngspice gives the current into the source's + terminal, so the down current reads negative
    down = -down
    if not (np.all(up > 0) and np.all(down > 0)):
        raise ValueError("pump current has the wrong sign somewhere in the sweep")
    return vctrl, up, down


def mismatch_pct(vctrl, up, down, window=WINDOW):
    """Largest abs(up - down) over their mean, in percent, over the window."""
    vctrl = np.asarray(vctrl, dtype=float)
    inside = (vctrl >= window[0] - 1e-9) & (vctrl <= window[1] + 1e-9)
    if vctrl[inside].min() > window[0] + 1e-6 or vctrl[inside].max() < window[1] - 1e-6:
        raise ValueError("sweep does not cover %g to %g V" % window)
    up, down = np.asarray(up)[inside], np.asarray(down)[inside]
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(down))):
        raise ValueError("pump current is not finite somewhere in the window")
    return float(np.max(np.abs(up - down) / ((up + down) / 2)) * 100)


def reset_widths(t, up, down, level, count=3):
    """Narrowest and widest up or dn high time over the last `count` pulses of each."""
    widths = []
    for name, v in (("up", up), ("dn", down)):
        pulses = measure.pulse_widths(t, v, level)
        if len(pulses) < count:
            raise ValueError("%s has %d whole pulses, %d needed" % (name, len(pulses), count))
        last = pulses[-count:]
        if not np.all(np.isfinite(last)) or not np.all(last > 0):
            raise ValueError("%s has a pulse width that is not a positive number" % name)
        widths.append(last)
    widths = np.concatenate(widths)
    return float(widths.min()), float(widths.max())


def reset_width(t, up, down, level, count=3):
    """Wider of the up and dn high times over the last `count` pulses of each."""
    return reset_widths(t, up, down, level, count)[1]


def edge_skew(t, up, upb, down, downb, level, count=3):
    """Largest distance of an upb, dn or dnb edge from the matching up edge, over the last `count` up pulses.

    upb and dnb are matched with inverted sense, so a rising up edge pairs
    with a falling upb and dnb edge and a rising dn edge.
    """
    rises = measure.crossings(t, up, level, "rise")
    falls = measure.crossings(t, up, level, "fall")
    if len(rises):
        falls = falls[falls > rises[0]]
    pulses = min(len(rises), len(falls))
    if pulses < count:
        raise ValueError("up has %d whole pulses, %d needed" % (pulses, count))
    rises, falls = rises[:pulses][-count:], falls[:pulses][-count:]

    worst = 0.0
    for name, v, sense in (("upb", upb, -1), ("dn", down, 1), ("dnb", downb, -1)):
        starts = measure.crossings(t, v, level, "rise" if sense > 0 else "fall")
        ends = measure.crossings(t, v, level, "fall" if sense > 0 else "rise")
        for reference, edges in ((rises, starts), (falls, ends)):
            if len(edges) == 0:
                raise ValueError("%s has no edges" % name)
            nearest = edges[np.argmin(np.abs(edges[None, :] - reference[:, None]), axis=1)]
            worst = max(worst, float(np.max(np.abs(nearest - reference))))
    return worst


def drift_per_period(t, v, periods, frequency=FREF):
    """Slope of the per-period mean of v, in V a period, over the last `periods` periods.

    Each mean is the trapezoidal integral of the trace over its period, so a
    narrow pump spike counts in full wherever it falls between samples.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("trace must be two finite arrays of one length")
    if not np.all(np.diff(t) > 0):
        raise ValueError("time is not strictly increasing")
    cycle = 1.0 / frequency
    start = t[-1] - periods * cycle
    if start < t[0]:
        raise ValueError("trace is shorter than %d periods" % periods)

    # Integrate once, then difference at the period boundaries
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    bounds = start + cycle * np.arange(periods + 1)
    inside = np.searchsorted(t, bounds, side="right") - 1
    inside = np.clip(inside, 0, len(t) - 2)
    level = v[inside] + (bounds - t[inside]) * (v[inside + 1] - v[inside]) / (t[inside + 1] - t[inside])
    at_bounds = area[inside] + (bounds - t[inside]) * (v[inside] + level) / 2
    means = np.diff(at_bounds) / cycle
    return float(np.polyfit(np.arange(periods), means, 1)[0])


def ripple_spur(t, v, kvco_hz_per_v, periods=SPUR_WINDOW, settle_v=SETTLE_V):
    """Reference tone of vctrl over the last `periods` periods and its spur in dBc.

    Raises when the mean of vctrl still moves by more than `settle_v` over
    those periods, or when the tone is below the simulator's resolution,
    which points at a vctrl held by a source. Returns (tone amplitude in V,
    spur in dBc).
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    drift = drift_per_period(t, v, periods)
    if not abs(drift) * periods <= settle_v:
        raise ValueError("vctrl moves %.3g V over the last %d periods, not settled" % (drift * periods, periods))
    ripple = measure.tone_amplitude(t, v, FREF, periods)
    if not ripple >= RIPPLE_FLOOR_V:
        raise ValueError("vctrl tone of %.3g V is below the %.3g V floor" % (ripple, RIPPLE_FLOOR_V))
    return ripple, measure.ref_spur_dbc(ripple, kvco_hz_per_v, FREF)


# Run files of the decks

DECKS = os.path.dirname(os.path.abspath(__file__))


def run_file(title, env, deck, code, std_cells=False, **params):
    """Run file lines: kit, netlist, conditions, trim code and the bench deck."""
    lines = ["* " + title,
             ".include %s" % env["header"],
             ".include %s" % env["netlist"]]
    if std_cells:
        lines.append(".include %s" % env["std_cells"])
    values = ["vdd=%g" % env["vdd"]] + ["trim%d=%d" % (bit, (code >> bit) & 1) for bit in range(5)]
    values += ["%s=%g" % (name, value) for name, value in sorted(params.items())]
    return lines + [".param " + " ".join(values),
                    ".include %s" % os.path.join(DECKS, deck),
                    ".end",
                    ""]


def bias_and_trim(code, vdd):
    lines = ["vsup vdd 0 {vdd}",
             "xbias vdd 0 0 0 nbias pbias vref vcal bias"]
    for bit in range(5):
        level = vdd if (code >> bit) & 1 else 0.0
        lines.append("vt%d t%d 0 dc %g" % (bit, bit, level))
    lines.append("vcal cal 0 dc 0")
    return lines


def current_deck(env, code):
    """Up and down current sweeps at a trim code, written to icp_up.txt and icp_down.txt."""
    return run_file("pump currents", env, "pump_currents.sp", code)


def reset_deck(env, code, lock_v):
    """Aligned reference and feedback for RESET_PERIODS periods, written to reset.txt."""
    return run_file("pfd reset pulse", env, "pump_reset.sp", code, std_cells=True, vlock=lock_v,
                    stop=RESET_PERIODS / FREF)


def loop_deck(env, code, lock_v, kvco, hold_periods=0):
    """Closed loop at a trim code, written to loop.txt, with C1 held for hold_periods periods if any."""
    periods = hold_periods + SPUR_WINDOW + 4 if hold_periods else LOOP_PERIODS
    start = START_PERIODS / FREF + 0.5e-9 if hold_periods else 0.0
    release = hold_periods / FREF + 0.5e-9 if hold_periods else 0.0
    return run_file("pump loop", env, "pump_loop.sp", code, std_cells=True, kvco=kvco, vlock=lock_v,
                    offset=FREF * 1.05e-9, start=start, release=release, stop=periods / FREF,
                    max_step=SPUR_MAX_STEP if hold_periods else LOOP_MAX_STEP)


def run_deck(env, name, lines):
    deck = os.path.join(env["dir"], name + ".sp")
    log = os.path.join(env["dir"], name + ".log")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines))
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], stdout=handle, stderr=subprocess.STDOUT,
                                cwd=env["dir"], env=dict(os.environ, OMP_NUM_THREADS="1"))
    text = open(log).read()
    if result.returncode != 0:
        raise BenchError("ngspice exit %d on %s" % (result.returncode, deck))
    for marker in ("Error", "error:", "Timestep too small", "singular matrix", "no convergence"):
        if marker in text:
            raise BenchError("ngspice reported '%s' on %s" % (marker, deck))


# Bench

def environment():
    try:
        env = {"header": os.environ["SIGNOFF_HEADER"],
               "netlist": os.environ["SIGNOFF_NETLIST"],
               "dir": os.environ["SIGNOFF_DIR"],
               "corner": os.environ["SIGNOFF_CORNER"],
               "vdd": float(os.environ["SIGNOFF_VDD"]),
               "temp": float(os.environ["SIGNOFF_TEMP"]),
               "std_cells": calsettle.standard_cells()}
    except KeyError as missing:
        raise BenchError("environment variable %s is not set" % missing) from None
    except ValueError as error:
        raise BenchError(str(error)) from None
    for key in ("header", "netlist", "std_cells"):
        if not os.path.isfile(env[key]):
            raise BenchError("missing %s file %s" % (key, env[key]))
    os.makedirs(env["dir"], exist_ok=True)
    return env


def gain_points(grid, mid, mid_hz):
    """Indices of the four grid points around the 750 MHz point guessed from the mid tap."""
    guess = mid + (LOCK_HZ - mid_hz) / ring.GUESS_GAIN
    index = int(np.clip(np.searchsorted(grid, guess), 2, len(grid) - 2))
    return list(range(index - 2, index + 2))


def spanned(vctrl, frequency):
    """Which way a swept part of a curve misses the gain span: -1 below it, +1 above it, 0 when it spans it."""
    frequency = np.asarray(frequency, dtype=float)
    if not np.all(np.isfinite(frequency)):
        return 0
    if frequency[0] > GAIN_SPAN_HZ[0]:
        return -1
    if frequency[-1] < GAIN_SPAN_HZ[1]:
        return 1
    return 0


def measure_ring(env):
    """Band by the search rule, then the gain and lock point on that band."""
    print("ring: band search at the mid tap", flush=True)
    vdd = env["vdd"]
    with ringsim.Session(env["header"], env["netlist"], os.path.join(env["dir"], "ring"), env["temp"], vdd,
                         "ring_run") as session:
        band, table = ring.search_band(session)
        print("ring: band %d, %.1f MHz at the mid tap" % (band, table[band] / 1e6), flush=True)

        # Sweep the grid points around 750 MHz, widening by one point while the span is missed.
        # Only the segments holding 745 and 755 MHz set the gain, so the other grid points are not run.
        swept = {}
        indices = gain_points(RING_GRID, ringsim.mid_tap(vdd), table[band])
        while True:
            for i in indices:
                t, (p0,) = session.run(band, RING_GRID[i], RING_STOP, ringsim.SWEEP_STEP, ["v(p0)"], "curve.txt")
                swept[i] = ringsim.frequency_of(t, p0, vdd)
                print("ring: band %d at %.3f V %.2f MHz" % (band, RING_GRID[i], swept[i] / 1e6), flush=True)
            order = sorted(swept)
            vctrl, frequency = RING_GRID[order], np.array([swept[i] for i in order])
            side = spanned(vctrl, frequency)
            if side == 0 or (side < 0 and order[0] == 0) or (side > 0 and order[-1] == len(RING_GRID) - 1):
                break
            indices = [order[0] - 1] if side < 0 else [order[-1] + 1]
    kvco, lock_v = ring_gain(vctrl, frequency)
    print("ring: lock at %.4f V" % lock_v, flush=True)
    return band, kvco, lock_v


def main():
    env = environment()
    vdd = env["vdd"]
    print("pump bench at %s, %g V, %g C" % (env["corner"], vdd, env["temp"]), flush=True)

    band, kvco, lock_v = measure_ring(env)
    print("pump: ring runs %.1f CPU s" % ringsim.child_cpu(), flush=True)
    code = trim_code(kvco)
    print("kvco_mhz_per_v = %.2f" % (kvco / 1e6))
    print("trim_code = %d" % code, flush=True)

    # Pump currents at the chosen code
    print("pump: current sweep", flush=True)
    run_deck(env, "currents", current_deck(env, code))
    vctrl, up, down = pump_currents(os.path.join(env["dir"], "icp_up.txt"),
                                    os.path.join(env["dir"], "icp_down.txt"))
    icp = (np.interp(lock_v, vctrl, up) + np.interp(lock_v, vctrl, down)) / 2
    print("icp_ua = %.3f" % (icp * 1e6))
    print("icp_mismatch_pct = %.3f" % mismatch_pct(vctrl, up, down), flush=True)
    print("pump: %.1f CPU s so far" % ringsim.child_cpu(), flush=True)

    # Reset pulse with aligned inputs
    print("pfd: aligned reference and feedback", flush=True)
    run_deck(env, "reset", reset_deck(env, code, lock_v))
    t, (up_v, upb_v, down_v, downb_v) = measure.read_wrdata(os.path.join(env["dir"], "reset.txt"), 4)

    # Skip the first pulse, which follows the operating point
    narrow, wide = reset_widths(t, up_v, down_v, vdd / 2, count=RESET_PERIODS - 1)
    skew = edge_skew(t, up_v, upb_v, down_v, downb_v, vdd / 2, count=RESET_PERIODS - 1)
    print("reset_min_ps = %.1f" % (narrow * 1e12))
    print("reset_max_ps = %.1f" % (wide * 1e12))
    print("edge_skew_ps = %.1f" % (skew * 1e12), flush=True)
    print("pump: %.1f CPU s so far" % ringsim.child_cpu(), flush=True)

    # Closed loop ripple
    print("loop: %d reference periods" % LOOP_PERIODS, flush=True)
    run_deck(env, "loop", loop_deck(env, code, lock_v, kvco))
    t, (vc, ref, fb) = measure.read_wrdata(os.path.join(env["dir"], "loop.txt"), 3)
    errors = measure.phase_errors(measure.crossings(t, ref, vdd / 2, "rise"),
                                  measure.crossings(t, fb, vdd / 2, "rise"))[-SPUR_WINDOW:]
    print("loop: vctrl %.5f V, static phase offset %.2f ps (fb after ref)"
          % (vc[-1], np.mean(errors) * 1e12), flush=True)
    ripple, spur = ripple_spur(t, vc, kvco, periods=SPUR_WINDOW)
    print("loop: ripple %.4g mV at 25 MHz" % (ripple * 1e3), flush=True)
    print("ref_spur_dbc = %.2f" % spur)
    print("pump: %.1f CPU s in the simulator" % ringsim.child_cpu(), flush=True)


def spur_main():
    """Reference spur of one mismatch sample at the design-centre gain and code."""
    env = environment()
    kvco = GAIN_CURRENT / ((8 + SPUR_CODE) * UNIT_CURRENT)
    print("pump spur at %s, %g V, %g C, code %d, %.0f MHz/V, vctrl %.2f V"
          % (env["corner"], env["vdd"], env["temp"], SPUR_CODE, kvco / 1e6, SPUR_LOCK_V), flush=True)

    # Settle with C1 held, then release it
    print("loop: %d periods with C1 held, then %d free" % (HOLD_PERIODS, SPUR_WINDOW + 4), flush=True)
    run_deck(env, "loop", loop_deck(env, SPUR_CODE, SPUR_LOCK_V, kvco, hold_periods=HOLD_PERIODS))
    t, (vc, ref, fb) = measure.read_wrdata(os.path.join(env["dir"], "loop.txt"), 3)
    errors = measure.phase_errors(measure.crossings(t, ref, env["vdd"] / 2, "rise"),
                                  measure.crossings(t, fb, env["vdd"] / 2, "rise"))[-SPUR_WINDOW:]
    print("loop: vctrl %.5f V, static phase offset %.2f ps (fb after ref), drift %.3g V over %d periods"
          % (vc[-1], np.mean(errors) * 1e12, drift_per_period(t, vc, SPUR_WINDOW) * SPUR_WINDOW,
             SPUR_WINDOW), flush=True)
    ripple, spur = ripple_spur(t, vc, kvco, periods=SPUR_WINDOW)
    print("loop: ripple %.4g mV at 25 MHz" % (ripple * 1e3), flush=True)
    print("ref_spur_dbc = %.2f" % spur)
    print("pump: %.1f CPU s in the simulator" % ringsim.child_cpu(), flush=True)


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["spur"]:
            spur_main()
        elif sys.argv[1:]:
            raise BenchError("unknown mode %s" % " ".join(sys.argv[1:]))
        else:
            main()
    except (BenchError, ringsim.SimulationError, ValueError) as error:
        print("pump bench failed: %s" % error)
        sys.exit(1)
