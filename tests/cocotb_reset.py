"""Cocotb reset tests with tick held still."""

import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

TICK_PS = 13332

# Outputs and their reset values for each toplevel
RESET_VALUES = {
    "loop_logic": {"se": 0, "so": 0, "odd_req": 0},
    "step_ctrl": {"se": 0, "so": 0, "odd_req": 0, "advance": 0},
    "mash2": {"k_out": 0},
}


def check_reset(dut, when):
    toplevel = os.environ["COCOTB_TOPLEVEL"]
    problems = []
    for name, expected in RESET_VALUES[toplevel].items():
        value = getattr(dut, name).value
        if not value.is_resolvable:
            problems.append(f"{name} = {value} (unknown)")
        elif int(value) != expected:
            problems.append(f"{name} = {int(value)}, reset value {expected}")
    assert not problems, f"{when}: " + ", ".join(problems)
    dut._log.info("%s: every output at its reset value", when)


def drive_inputs(dut):
    if hasattr(dut, "k_in"):
        dut.k_in.value = 1
    if hasattr(dut, "fraction"):
        dut.fraction.value = 47186
        dut.integer_part.value = 0
        dut.ssc_enable.value = 1
        dut.advance.value = 1


async def reset_from_power_up(dut, tick_level):
    dut.tick.value = tick_level
    dut.rst_n.value = 0
    drive_inputs(dut)
    await Timer(50, unit="ns")
    check_reset(dut, f"power-up reset with tick held at {tick_level}")


@cocotb.test()
async def power_up_tick_low(dut):
    """Reset from unknown flops with tick held low."""
    await reset_from_power_up(dut, 0)


@cocotb.test()
async def power_up_tick_high(dut):
    """Reset from unknown flops with tick held high."""
    await reset_from_power_up(dut, 1)


@cocotb.test()
async def reset_after_stop(dut):
    """Reset asserted after the divider stopped, then released and restarted."""
    dut.tick.value = 0
    dut.rst_n.value = 0
    drive_inputs(dut)
    await Timer(20, unit="ns")
    dut.rst_n.value = 1
    clock = cocotb.start_soon(Clock(dut.tick, TICK_PS, unit="ps").start())

    # Run until some output leaves its reset value
    toplevel = os.environ["COCOTB_TOPLEVEL"]
    moved = False
    for _ in range(60):
        await FallingEdge(dut.tick)
        if any(int(getattr(dut, name).value) != value
               for name, value in RESET_VALUES[toplevel].items()
               if name != "advance"):
            moved = True
            break
    assert moved, "outputs never left their reset values"

    # Stop tick high, then assert reset
    await RisingEdge(dut.tick)
    clock.cancel()
    await Timer(TICK_PS, unit="ps")
    dut.rst_n.value = 0
    await Timer(5, unit="ns")
    check_reset(dut, "reset with tick stopped high")
    dut.rst_n.value = 1
    await Timer(50, unit="ns")
    check_reset(dut, "release with tick stopped")

    # Release through the synchroniser on the second tick edge
    if hasattr(dut, "rst_sync_n"):
        dut.tick.value = 0
        await Timer(5, unit="ns")
        for edge in (1, 2):
            dut.tick.value = 1
            await Timer(1, unit="ns")
            expected = 1 if edge == 2 else 0
            assert int(dut.rst_sync_n.value) == expected, \
                f"internal reset {int(dut.rst_sync_n.value)} after tick edge {edge}"
            dut.tick.value = 0
            await Timer(5, unit="ns")
        check_reset(dut, "two tick edges after release")
