"""Cocotb tests of step_ctrl."""

import os
import random
import sys

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

sys.path.insert(0, os.path.dirname(__file__))
from logic_reference import PHASES, active_phase  # noqa: E402

TICK_PS = 13332
SEED = 20261220


def k_sequence():
    """Runs that wrap both ways round the ten phases, then random k."""
    sequence = [3] * 10 + [-1] * 25 + [0] * 3 + [2] * 7 + [1] * 12 + [-1, 3] * 8
    generator = random.Random(SEED)
    sequence += [generator.choice((-1, 0, 1, 2, 3)) for _ in range(3000)]
    return sequence


def read_state(dut):
    names = ("se", "so", "odd_req", "advance")
    values = {name: getattr(dut, name).value for name in names}
    for name, value in values.items():
        assert value.is_resolvable, f"{name} is {value} at {cocotb.utils.get_sim_time('ns')} ns"
    state = {name: int(value) for name, value in values.items()}
    for name in ("se", "so"):
        assert 0 <= state[name] <= 4, f"{name} = {state[name]} outside 0..4"
    return state


@cocotb.test()
async def steps_follow_k(dut):
    """|k| single steps a divider cycle, one a tick, parity and idle code together."""
    dut.k_in.value = 0
    dut.rst_n.value = 0
    cocotb.start_soon(Clock(dut.tick, TICK_PS, unit="ps").start())
    await Timer(3 * TICK_PS, unit="ps")
    await FallingEdge(dut.tick)
    dut.rst_n.value = 1

    sequence = k_sequence()
    k_index = 0
    dut.k_in.value = sequence[0]
    window_k = None
    window_steps = 0
    windows = 0
    counts = {}

    while True:
        before = read_state(dut)
        k_applied = sequence[k_index]
        await RisingEdge(dut.tick)
        await ReadOnly()
        after = read_state(dut)
        time_ns = cocotb.utils.get_sim_time("ns")

        # Close the window of the previous k at each load edge
        if before["advance"]:
            if window_k is not None:
                assert window_steps == abs(window_k), \
                    f"k = {window_k}: {window_steps} steps in the divider cycle ending at {time_ns} ns"
                counts[window_k] = counts.get(window_k, 0) + 1
                windows += 1
            window_k = k_applied
            window_steps = 0

        # Classify the edge
        old_phase = active_phase(before["se"], before["so"], before["odd_req"])
        new_phase = active_phase(after["se"], after["so"], after["odd_req"])
        toggled = after["odd_req"] != before["odd_req"]
        if not toggled:
            assert (after["se"], after["so"]) == (before["se"], before["so"]), \
                f"select code changed without a parity toggle at {time_ns} ns"
        else:
            window_steps += 1
            assert window_k is not None and window_k != 0, f"step with no k at {time_ns} ns"
            assert window_steps <= abs(window_k), \
                f"k = {window_k}: step {window_steps} at {time_ns} ns"
            active_code = "so" if before["odd_req"] else "se"
            assert after[active_code] == before[active_code], \
                f"{active_code} of the active mux changed with the toggle at {time_ns} ns"
            move = -1 if window_k > 0 else 1
            assert new_phase == (old_phase + move) % PHASES, \
                f"k = {window_k}: phase p{old_phase} went to p{new_phase} at {time_ns} ns"

        # Apply the next k after each load edge
        await FallingEdge(dut.tick)
        if before["advance"]:
            k_index += 1
            if k_index == len(sequence):
                break
            dut.k_in.value = sequence[k_index]

    dut._log.info("%d divider cycles checked, by k: %s", windows, dict(sorted(counts.items())))
    assert windows == len(sequence) - 1
