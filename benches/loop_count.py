"""Step count and correction checks of the transistor loop"""

import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "tests"))
import measure
from logic_reference import LoopLogic, Mash2, active_phase

PHASES = 10
MODULUS = 30
SELECT_SETTLE = 1e-9
RESET_TICKS = 2

# A step must reach clk_div within this many VCO periods of its tick edge
STEP_REACH = 12


def select_state(t, waves, when, vdd):
    """se, so and odd_req as codes at one time."""
    index = min(np.searchsorted(t, when), len(t) - 1)
    bit = {name: int(waves[name][index] > vdd / 2)
           for name in ("se0", "se1", "se2", "so0", "so1", "so2", "odd_req")}
    se = bit["se0"] + 2 * bit["se1"] + 4 * bit["se2"]
    so = bit["so0"] + 2 * bit["so1"] + 4 * bit["so2"]
    return se, so, bit["odd_req"]


def step_of(before, after):
    """+1 for a forward step, -1 for a backward one, 0 for none, None for anything else."""
    move = (active_phase(*after) - active_phase(*before)) % PHASES
    return {0: 0, PHASES - 1: 1, 1: -1}.get(move)


def replay(t, waves, vdd, fraction, integer_part, release):
    """Select states at each tick edge against the reference logic.

    Returns the mismatches and the expected steps as (tick time, direction).
    """
    ticks = measure.crossings(t, waves["tick"], vdd / 2, "rise")
    ticks = ticks[(ticks > release) & (ticks < t[-1] - SELECT_SETTLE)]
    if len(ticks) <= RESET_TICKS:
        raise ValueError("only %d tick edges after the release" % len(ticks))
    reference = LoopLogic(fraction, integer_part)
    mismatches, steps = [], []
    previous = (0, 0, 0)
    for n, edge in enumerate(ticks):
        observed = select_state(t, waves, edge + SELECT_SETTLE, vdd)
        expected = (0, 0, 0) if n < RESET_TICKS else reference.edge()
        if observed != expected:
            mismatches.append((edge, observed, expected))
        direction = step_of(previous, expected)
        if direction is None:
            raise ValueError("the reference logic jumped from %s to %s" % (previous, expected))
        if direction:
            steps.append((edge, direction))
        previous = expected
    return mismatches, steps, len(ticks)


def clock_steps(clk_edges, vco_period):
    """Direction of each clk_div period, +1 for 0.9 T, -1 for 1.1 T, with the misfits."""
    periods = np.diff(np.asarray(clk_edges, dtype=float)) / vco_period
    tenths = np.round((1 - periods) * PHASES)
    misfit = (np.abs((1 - periods) * PHASES - tenths) > 0.3) | (np.abs(tenths) > 1)
    return tenths.astype(int), misfit


def count_check(clk_edges, fb_edges, vco_edges, expected_steps):
    """Count errors of clk_div against the logic's step sequence.

    Counted are fb periods without exactly 30 clk_div rising edges, clk_div
    periods that are no whole step of T/10, and steps that are lost, extra,
    of the wrong sign or later than STEP_REACH VCO periods after their tick.
    Returns (errors, observed steps per fb period, notes).
    """
    clk = np.asarray(clk_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    vco = np.asarray(vco_edges, dtype=float)
    if len(fb) < 3 or len(clk) < 2 * MODULUS or len(vco) < 3:
        raise ValueError("too few fb, clk_div or VCO edges for the count check")
    period = np.median(np.diff(vco))
    notes = []

    # Count clk_div edges in each fb period
    errors = 0
    per_fb = []
    directions, misfit = clock_steps(clk, period)
    for start, stop in zip(fb[:-1], fb[1:]):
        inside = (clk[:-1] >= start) & (clk[:-1] < stop)
        count = int(np.count_nonzero(inside))
        if count != MODULUS:
            errors += 1
            notes.append("fb period at %.2f ns holds %d clk_div edges" % (start * 1e9, count))
        per_fb.append(int(directions[inside].sum()))
    for index in np.flatnonzero(misfit):
        errors += 1
        notes.append("clk_div period at %.2f ns is %.3f T"
                     % (clk[index] * 1e9, (clk[index + 1] - clk[index]) / period))

    # Match the observed steps with the logic's, in order
    observed = [(clk[i + 1], int(d)) for i, d in enumerate(directions) if d and not misfit[i]]
    due = [(time, d) for time, d in expected_steps if time < clk[-1] - STEP_REACH * period]
    for n in range(max(len(due), len(observed))):
        if n >= len(observed):
            errors += 1
            notes.append("step of the tick at %.2f ns never reached clk_div" % (due[n][0] * 1e9))
            continue
        seen, got = observed[n]
        if n >= len(expected_steps):
            errors += 1
            notes.append("extra step at %.2f ns" % (seen * 1e9))
            continue
        tick, want = expected_steps[n]
        if want != got or not tick < seen < tick + STEP_REACH * period:
            errors += 1
            notes.append("step %d: tick at %.2f ns asked %+d, clk_div gave %+d at %.2f ns"
                         % (n, tick * 1e9, want, got, seen * 1e9))
    return errors, per_fb, notes


def compensated_errors(errors, steps_per_fb, vco_period, k_mean):
    """Phase errors with the logic's steps taken out, fb late positive.

    A forward step shortens its fb period by T/10, so the error after n fb
    periods holds -sum(steps - k_mean) T/10 that the loop did not cause.
    """
    errors = np.asarray(errors, dtype=float)
    steps = np.asarray(steps_per_fb, dtype=float)
    shift = np.concatenate(([0.0], np.cumsum(steps - k_mean))) * vco_period / PHASES
    n = min(len(errors), len(shift))
    return errors[:n] + shift[:n]


def sign_errors(errors, floor=0.1e-9):
    """Cycles in which the phase error moves away from zero while above floor."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) < 2 or not np.all(np.isfinite(errors)):
        raise ValueError("the sign check needs two or more finite phase errors")
    magnitude = np.abs(errors)
    return int(np.count_nonzero((magnitude[1:] > magnitude[:-1]) & (magnitude[:-1] > floor)))


def k_log_errors(times, values, fraction, integer_part, period, slack=3e-9):
    """Entries of the k log that the modulator would not give, or one divider cycle apart.

    A tick lost or doubled at a time reversal of the co-simulation shifts the
    entries by a tick period (a third of the reference period) and breaks the
    modulator's sequence.
    """
    times = np.asarray(times, dtype=float)
    values = [int(v) for v in values]
    if len(values) < 2:
        raise ValueError("the k log needs two or more entries")
    mash = Mash2()
    expected = [0] + [mash.advance(fraction, integer_part) for _ in range(len(values) - 1)]
    wrong = sum(1 for got, want in zip(values, expected) if got != want)
    spacing = np.diff(times)
    wrong += int(np.count_nonzero(np.abs(spacing - period) > slack))
    return wrong
