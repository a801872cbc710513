"""Cocotb tests of loop_logic."""

import os
import sys

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

sys.path.insert(0, os.path.dirname(__file__))
from logic_reference import FRACTION_BITS, PHASES, LoopLogic, active_phase  # noqa: E402

TICK_PS = 13332
TICKS = 6000


@cocotb.test()
async def follows_reference(dut):
    """Selects match the reference edge by edge, and the net steps give k."""
    fraction = int(os.environ["LOGIC_FRACTION"])
    integer_part = int(os.environ["LOGIC_INTEGER_PART"])
    ssc_enable = int(os.environ["LOGIC_SSC_ENABLE"])
    k = integer_part + fraction / (1 << FRACTION_BITS) if ssc_enable else 0.0

    dut.rst_n.value = 0
    cocotb.start_soon(Clock(dut.tick, TICK_PS, unit="ps").start())
    await Timer(3 * TICK_PS, unit="ps")
    await FallingEdge(dut.tick)
    dut.rst_n.value = 1

    # Skip the two edges of the synchroniser
    for _ in range(2):
        await RisingEdge(dut.tick)
    await FallingEdge(dut.tick)

    reference = LoopLogic(fraction, integer_part, bool(ssc_enable))
    phase = 0
    forward_steps = 0
    for tick in range(TICKS):
        await RisingEdge(dut.tick)
        await ReadOnly()
        values = (dut.se.value, dut.so.value, dut.odd_req.value)
        assert all(value.is_resolvable for value in values), f"unknown output at tick {tick}"
        observed = tuple(int(value) for value in values)
        expected = reference.edge()
        assert observed == expected, f"tick {tick}: se so odd_req {observed}, reference {expected}"
        new_phase = active_phase(*observed)
        move = (phase - new_phase) % PHASES
        forward_steps += {0: 0, 1: 1, PHASES - 1: -1}[move]
        phase = new_phase
        await FallingEdge(dut.tick)

    cycles = TICKS / 3
    mean = forward_steps / cycles
    dut._log.info("k %.4f: %d net forward steps in %d divider cycles, mean %.4f",
                  k, forward_steps, cycles, mean)
    assert abs(mean - k) <= 6 / cycles, f"mean steps {mean} for k = {k}"
