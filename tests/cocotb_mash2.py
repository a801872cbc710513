"""Cocotb tests of mash2."""

import os
import sys

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

sys.path.insert(0, os.path.dirname(__file__))
from logic_reference import FRACTION_BITS, Mash2, k_word  # noqa: E402

TICK_PS = 13332
MEAN_CYCLES = 20000
DISABLED_CYCLES = 10000


async def restart(dut, fraction, integer_part, ssc_enable=1, advance=1):
    dut.fraction.value = fraction
    dut.integer_part.value = integer_part
    dut.ssc_enable.value = ssc_enable
    dut.advance.value = advance
    dut.rst_n.value = 0
    await Timer(3 * TICK_PS, unit="ps")
    await FallingEdge(dut.tick)
    dut.rst_n.value = 1


async def sample_k(dut):
    await RisingEdge(dut.tick)
    await ReadOnly()
    value = dut.k_out.value
    assert value.is_resolvable, f"k_out is {value} at {cocotb.utils.get_sim_time('ns')} ns"
    k = value.to_signed()
    await FallingEdge(dut.tick)
    return k


def start_clock(dut):
    cocotb.start_soon(Clock(dut.tick, TICK_PS, unit="ps").start())


@cocotb.test()
async def mean_equals_k(dut):
    """The mean of k_out equals k, and every value lies in -1..3."""
    start_clock(dut)
    for k in (0.0, 0.72, 1.44):
        integer_part, fraction = k_word(k)
        exact = integer_part + fraction / (1 << FRACTION_BITS)
        assert abs(exact - k) < 2.0 ** -(FRACTION_BITS + 1)
        await restart(dut, fraction, integer_part)
        reference = Mash2()
        values = []
        for cycle in range(MEAN_CYCLES):
            k_out = await sample_k(dut)
            assert -1 <= k_out <= 3, f"k = {k}: k_out {k_out} at cycle {cycle}"
            expected = reference.advance(fraction, integer_part)
            assert k_out == expected, f"k = {k}: k_out {k_out}, reference {expected} at cycle {cycle}"
            values.append(k_out)
        mean = sum(values) / len(values)
        dut._log.info("k %.4f: mean %.6f over %d cycles, values %d..%d",
                      k, mean, len(values), min(values), max(values))
        assert abs(mean - exact) <= 2.0 / MEAN_CYCLES, f"k = {k}: mean {mean}"


@cocotb.test()
async def range_at_extremes(dut):
    """k_out stays in -1..3 with the largest and smallest inputs."""
    start_clock(dut)
    for integer_part, fraction in ((1, (1 << FRACTION_BITS) - 1), (0, 1), (1, 1 << (FRACTION_BITS - 1))):
        await restart(dut, fraction, integer_part)
        seen = set()
        for cycle in range(4000):
            k_out = await sample_k(dut)
            assert -1 <= k_out <= 3, f"word {integer_part}+{fraction}: k_out {k_out} at cycle {cycle}"
            seen.add(k_out)
        dut._log.info("word %d + %d/65536: values %s", integer_part, fraction, sorted(seen))


@cocotb.test()
async def holds_between_advances(dut):
    """k_out changes only on a tick with advance set."""
    start_clock(dut)
    integer_part, fraction = k_word(0.72)
    await restart(dut, fraction, integer_part, advance=0)
    reference = Mash2()
    k_held = 0
    for tick in range(900):
        advance = int(tick % 3 == 2)
        dut.advance.value = advance
        k_out = await sample_k(dut)
        if advance:
            k_held = reference.advance(fraction, integer_part)
        assert k_out == k_held, f"tick {tick}: k_out {k_out}, expected {k_held}"


@cocotb.test()
async def disable_clears_accumulators(dut):
    """After the spread is disabled, no step follows and both accumulators are clear."""
    start_clock(dut)
    integer_part, fraction = k_word(0.72)
    await restart(dut, fraction, integer_part)
    for _ in range(1000):
        await sample_k(dut)
    assert int(dut.accumulator1.value) != 0 and int(dut.accumulator2.value) != 0, \
        "accumulators must hold a residue before the disable"

    dut.ssc_enable.value = 0
    steps = 0
    for cycle in range(DISABLED_CYCLES):
        k_out = await sample_k(dut)
        steps += abs(k_out)
        assert k_out == 0, f"k_out {k_out} at cycle {cycle} after disable"
    dut._log.info("%d cycles after disable: %d steps", DISABLED_CYCLES, steps)
    assert int(dut.accumulator1.value) == 0, "accumulator1 not cleared"
    assert int(dut.accumulator2.value) == 0, "accumulator2 not cleared"

    # Re-enable and compare with a modulator started from zero
    dut.ssc_enable.value = 1
    reference = Mash2()
    for cycle in range(200):
        k_out = await sample_k(dut)
        expected = reference.advance(fraction, integer_part)
        assert k_out == expected, f"cycle {cycle} after re-enable: k_out {k_out}, reference {expected}"
