"""Short mux run for the model's step error"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
import muxsweep  # noqa: E402
import phase_select as ps  # noqa: E402
from measure import crossings, read_wrdata  # noqa: E402

FREQUENCY = muxsweep.FREQUENCY
ARRIVAL = 0.5e-9
STEPS = 4


def schedule(period, clock_phase, steps=STEPS):
    """Ticks with their first clk_div rise, step sign and arrival: forward steps, then backward."""
    first = (muxsweep.RESET_CYCLES + 1) * period + clock_phase
    signs = [0] * muxsweep.SETTLE_TICKS + [-1] * steps + [1] * steps + [0] * 2
    ticks, shift = [], 0.0
    for g, sign in enumerate(signs):
        ticks.append((first + 10 * g * period + shift, sign, ARRIVAL if sign else 0.0))
        shift += sign * period / 10
    return ticks


def stepped_periods(rises, ticks, period):
    """Signed error of each stepped clk_div period and whether the step left an even phase.

    The period ending inside each stepped tick's window that lies closest to
    T -+ T/10 is taken. A window without such a period raises.
    """
    rises = np.asarray(rises, dtype=float)
    periods, ends = np.diff(rises), rises[1:]
    errors, from_even = [], []
    active = 0
    for g, (start, sign, _) in enumerate(ticks[:-1]):
        if not sign:
            continue
        stop = ticks[g + 1][0] + period / 2
        inside = (ends > start + period / 2) & (ends <= stop)
        target = (1 + 0.1 * sign) * period
        if not np.any(inside):
            raise RuntimeError("no clk_div period in the step window at %.4g s" % start)
        candidates = periods[inside]
        error = candidates[np.argmin(np.abs(candidates - target))] - target
        if abs(error) > period / 20:
            raise RuntimeError("step at %.4g s is off by %.1f ps" % (start, error * 1e12))
        errors.append(float(error))
        from_even.append(active % 2 == 0)
        active = (active + sign) % 10
    return np.array(errors), np.array(from_even)


def parity_error(errors, from_even):
    """Signed step error for the model: the largest magnitude, signed as odd phases lag even ones.

    An even-to-odd step reads long and an odd-to-even step short when the odd
    path is the slower, so the sign comes from their difference.
    """
    errors = np.asarray(errors, dtype=float)
    from_even = np.asarray(from_even, dtype=bool)
    if errors.size == 0 or not np.all(np.isfinite(errors)) or from_even.shape != errors.shape:
        raise ValueError("step errors must be finite, with a parity for each")
    if not (np.any(from_even) and np.any(~from_even)):
        raise ValueError("steps from both parities are needed")
    sign = 1.0 if errors[from_even].mean() >= errors[~from_even].mean() else -1.0
    return sign * float(np.max(np.abs(errors)))


def step_error(env, tag="model_mux"):
    """Run mux and div30 through a few forward and backward steps; returns the signed step error."""
    period = 1.0 / FREQUENCY
    level = env["vdd"] / 2
    _, clock_phase, buffer_delay = muxsweep.pilot(env, period)
    ticks = schedule(period, clock_phase)
    times, even_codes, odd_codes, request_levels = muxsweep.stimulus(ticks, buffer_delay)
    release = ticks[0][0] - period / 4
    tstop = ticks[-1][0] + 10 * period

    # Write and run the deck
    folder = env["dir"]
    deck = os.path.join(folder, tag + ".sp")
    data = os.path.join(folder, tag + ".txt")
    lines = ps.deck_head("* mux steps for the model", env, ("vdd", "vmux", "vdiv"))
    lines += ps.phase_sources(FREQUENCY, shape="sine")
    lines += muxsweep.mux_netlist()
    lines += ps.buffered_pwl("rstb", [(0, 0), (release, 1)])
    lines += ps.buffered_pwl("odd_req", request_levels)
    for name, codes in (("se", even_codes), ("so", odd_codes)):
        for bit, levels in enumerate(ps.code_levels(times, codes)):
            lines += ps.buffered_pwl("%s%d" % (name, bit), levels)
    vectors = ["v(clk_div)"]
    lines += ps.transient_control(tstop, period / 50, vectors, data)
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    ps.run_deck(deck, os.path.join(folder, tag + ".log"), [data])

    # Read the stepped periods
    t, (clock,) = read_wrdata(data, 1)
    errors, from_even = stepped_periods(crossings(t, clock, level, "rise"), ticks, period)
    return parity_error(errors, from_even), errors
