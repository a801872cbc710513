"""Reset of the whole logic from unknown flops with tick held still."""

import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

OUTPUTS = ["rstb", "band", "trim", "cal", "sel_lo", "sel_hi", "se", "so", "odd_req", "lock",
           "cal_fail"]
REF_PS = 40000
TICK_PS = 13332


def drive_inputs(dut):
    dut.up.value = 0
    dut.dn.value = 0
    dut.reg_write.value = 0
    dut.reg_address.value = 0
    dut.reg_write_data.value = 0


async def unknown_outputs(dut):
    """Names of output bits that are not 0 or 1, with every register address read."""
    unknown = []
    for name in OUTPUTS:
        value = str(getattr(dut, name).value)
        unknown += [f"{name}[{len(value) - 1 - i}]" for i, bit in enumerate(value) if bit not in "01"]
    for address in range(8):
        dut.reg_address.value = address
        await Timer(1, unit="ns")
        value = str(dut.reg_read_data.value)
        unknown += [f"reg{address}[{15 - i}]" for i, bit in enumerate(value) if bit not in "01"]
    dut.reg_address.value = 0
    return unknown


async def report(dut, case):
    unknown = await unknown_outputs(dut)
    path = os.environ.get("LOGIC_RESET_REPORT")
    if path:
        with open(path, "a") as file:
            file.write(json.dumps({"case": case, "unknown": unknown}) + "\n")
    dut._log.info("%s: %d unknown output bits %s", case, len(unknown), " ".join(unknown))
    assert not unknown, f"{case}: unknown outputs {unknown}"


@cocotb.test()
async def clocks_still(dut):
    """Reset with ref and tick both held low."""
    dut.ref_clock.value = 0
    dut.tick.value = 0
    dut.rst_n.value = 0
    drive_inputs(dut)
    await Timer(50, unit="ns")
    await report(dut, "clocks_still")


@cocotb.test()
async def ref_running_tick_still(dut):
    """Reset and release with ref running and tick held high."""
    dut.tick.value = 1
    dut.rst_n.value = 0
    drive_inputs(dut)
    Clock(dut.ref_clock, REF_PS, unit="ps").start()
    for _ in range(10):
        await RisingEdge(dut.ref_clock)
    await FallingEdge(dut.ref_clock)
    dut.rst_n.value = 1
    for _ in range(20):
        await RisingEdge(dut.ref_clock)
    await report(dut, "ref_running_tick_still")


@cocotb.test()
async def reset_after_tick_stops(dut):
    """Run both clocks, stop tick high, then reset."""
    dut.rst_n.value = 0
    drive_inputs(dut)
    ref = Clock(dut.ref_clock, REF_PS, unit="ps")
    ref.start()
    tick = Clock(dut.tick, TICK_PS, unit="ps")
    tick.start()
    await Timer(200, unit="ns")
    dut.rst_n.value = 1
    await Timer(2, unit="us")
    await RisingEdge(dut.tick)
    tick.stop()
    await Timer(100, unit="ns")
    dut.rst_n.value = 0
    await Timer(100, unit="ns")
    await report(dut, "reset_after_tick_stops")
