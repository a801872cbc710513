"""Cocotb bench of the whole logic with the loop closed around it."""

import os
import random
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, First, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))
from logic_reference import (PHASES, REF_PERIOD_PS, FILTER_C1, FILTER_R,  # noqa: E402
                             Oscillator, PhaseDetector, active_phase, valid_select)
from model import trim  # noqa: E402

TAP_WAIT_PS = 32_000_000
LOCK_CYCLES = 64
LOSS_CYCLES = 4
STATE_RUN = 11

# Register map
CONTROL, OVERRIDES, DEPTH, PERIOD, STATUS, COUNT_LOW, COUNT_HIGH, COUNT_LAST = range(8)


def now_ps():
    return int(get_sim_time("ps"))


def resolved(signal):
    value = signal.value
    return int(value) if value.is_resolvable else None


class Bench:
    """The logic, its clocks and the loop that it calibrates and closes."""

    def __init__(self, dut, oscillator, seed=1):
        self.dut = dut
        self.oscillator = oscillator
        self.random = random.Random(seed)
        self.delay_ps = 4 * int(os.environ.get("LOGIC_DLYGATE_PS", oscillator.dlygate_ps))
        self.ref_clock = None
        self.ref_origin = 0
        self.tick_clock = None
        self.tick_period = None
        self.mux = (7, 7)
        self.closed = False
        self.taps = []
        self.windows = []
        self.search_counts = []
        self.lock_rises = []
        self.losses = []
        self.steps = []
        self.cycle_clean = {}
        self.faults = []
        self.vctrl = None
        self.stretch_cycles = set()
        self.stop_loop = False

    # Reset and clocks

    async def start(self, mux=(7, 7), overrides=None):
        dut = self.dut
        self.mux = mux
        dut.rst_n.value = 0
        dut.up.value = 0
        dut.dn.value = 0
        dut.tick.value = 0
        dut.reg_write.value = 0
        dut.reg_address.value = 0
        dut.reg_write_data.value = 0
        dut.ref_clock.value = 0
        await Timer(10, unit="ns")
        self.ref_origin = now_ps() + 1000
        await Timer(1000, unit="ps")
        self.ref_clock = Clock(dut.ref_clock, REF_PERIOD_PS, unit="ps")
        self.ref_clock.start(start_high=True)
        for _ in range(4):
            await RisingEdge(dut.ref_clock)
        await FallingEdge(dut.ref_clock)
        dut.rst_n.value = 1
        if overrides is not None:
            await self.write(OVERRIDES, overrides)
        cocotb.start_soon(self.watch_taps())
        cocotb.start_soon(self.watch_counter())
        cocotb.start_soon(self.watch_lock())
        cocotb.start_soon(self.calibration_tick())

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.ref_clock)
        dut.reg_address.value = address
        dut.reg_write_data.value = data
        dut.reg_write.value = 1
        await FallingEdge(dut.ref_clock)
        dut.reg_write.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.ref_clock)
        dut.reg_address.value = address
        await Timer(1, unit="ns")
        return int(dut.reg_read_data.value)

    def tap_name(self):
        low, high = resolved(self.dut.sel_lo), resolved(self.dut.sel_hi)
        if low and high:
            self.faults.append("both taps selected")
        return "low" if low else "high" if high else "mid"

    def update_mux(self):
        dut = self.dut
        if resolved(dut.rstb) == 0:
            self.mux = (0, 0)
            return
        se, so = resolved(dut.se), resolved(dut.so)
        if se is not None and so is not None:
            self.mux = (se, so)

    def restart_tick(self):
        """Run tick at the forced tap, or stop it while the mux can't pass a clock."""
        self.update_mux()
        if self.tick_clock is not None:
            self.tick_clock.stop()
            self.tick_clock = None
        if not valid_select(*self.mux) or resolved(self.dut.rstb) != 1:
            self.tick_period = None
            return
        band = resolved(self.dut.band)
        period = round(self.oscillator.tick_period_ps(band, self.oscillator.tap(self.tap_name())))
        self.tick_period = period
        self.tick_clock = Clock(self.dut.tick, period, unit="ps", period_high=period // 2)
        self.tick_clock.start(start_high=False)

    async def calibration_tick(self):
        """Tick from the oscillator with vctrl forced to the selected tap."""
        dut = self.dut
        self.restart_tick()
        while True:
            await First(dut.band.value_change, dut.sel_lo.value_change, dut.sel_hi.value_change,
                        dut.cal.value_change,
                        dut.rstb.value_change, dut.se.value_change, dut.so.value_change)
            if resolved(dut.cal) == 0:
                if self.tick_clock is not None:
                    self.tick_clock.stop()
                    self.tick_clock = None
                cocotb.start_soon(self.closed_loop())
                return
            self.restart_tick()

    # Monitors

    async def watch_taps(self):
        dut = self.dut
        self.taps.append((now_ps(), self.tap_name()))
        while True:
            await First(dut.sel_lo.value_change, dut.sel_hi.value_change)
            await Timer(1, unit="ps")
            self.taps.append((now_ps(), self.tap_name()))

    async def watch_counter(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.counter.window)
            start = now_ps()
            tap = self.tap_name()
            band = int(dut.band.value)
            period = self.tick_period
            await RisingEdge(dut.counter.done)
            await Timer(1, unit="ps")
            count = int(dut.counter.count.value)
            cycles = 1024 if int(dut.counter.long_window.value) else 256
            self.windows.append({"start": start, "tap": tap, "band": band, "count": count,
                                 "cycles": cycles, "period": period,
                                 "state": int(dut.sequence_control.state_code.value)})

    async def watch_lock(self):
        dut = self.dut
        while True:
            await dut.lock.value_change
            await Timer(1, unit="ps")
            cycle = self.ref_cycle(now_ps())
            if resolved(dut.lock) == 1:
                self.lock_rises.append(cycle)
            else:
                self.losses.append(cycle)

    def ref_cycle(self, time):
        return (time - self.ref_origin) // REF_PERIOD_PS

    async def wait_state(self, done, limit_ps, what):
        """Wait on the ref clock until done() holds, failing after limit_ps."""
        deadline = now_ps() + limit_ps
        while not done():
            assert now_ps() < deadline, f"{what} not reached within {limit_ps / 1e6:.0f} us"
            await Timer(4 * REF_PERIOD_PS, unit="ps")

    async def calibrate(self, limit_us=1200):
        dut = self.dut
        await self.wait_state(lambda: resolved(dut.sequence_control.cal_done) == 1
                              or resolved(dut.cal_fail) == 1, limit_us * 1_000_000,
                              "end of calibration")

    # Closed loop

    async def closed_loop(self):
        """Step the oscillator edge by edge under the selects, with the pump on vctrl."""
        dut = self.dut
        oscillator = self.oscillator
        band = int(dut.band.value)
        code = int(dut.trim.value)
        current = oscillator.pump_current(code)
        detector = PhaseDetector(oscillator.reset_s * 1e12)
        self.closed = True
        self.closed_time = now_ps()
        self.vctrl = oscillator.tap("mid")
        frequency = oscillator.frequency(band, self.vctrl)

        # Start the divider at a random phase against ref
        start = now_ps()
        anchor_time = float(start)
        anchor_cycles = 0.0
        target = 10.0 - self.random.random() * 10.0
        tick_index = 0
        fall_time = None
        phase = active_phase(*self.mux, 0)
        self.update_mux()
        parity = resolved(dut.odd_req) or 0
        phase = active_phase(self.mux[0], self.mux[1], parity)
        cycle_steps = 0
        next_ref = self.ref_origin + (self.ref_cycle(start) + 1) * REF_PERIOD_PS
        pulse_end = None
        up_stretch_end = None
        self.up_pulses, self.dn_pulses = [], []
        up_rise = dn_rise = None

        def next_rise():
            return anchor_time + (target - anchor_cycles) / frequency * 1e12

        def retune(time, new_frequency, kick=0.0):
            nonlocal anchor_time, anchor_cycles, frequency
            anchor_cycles += (time - anchor_time) * frequency * 1e-12 + kick
            anchor_time = time
            frequency = new_frequency

        def charge(error_ps, time):
            error = error_ps * 1e-12
            self.vctrl = min(max(self.vctrl + current * error / FILTER_C1, 0.0), oscillator.vdd)
            kick = oscillator.kvco * current * FILTER_R * error
            if oscillator.held_hz is not None:
                kick = 0.0
            retune(time, oscillator.frequency(band, self.vctrl), kick)

        while not self.stop_loop:
            rise = next_rise()
            events = [(rise, "rise"), (next_ref, "ref")]
            if fall_time is not None:
                events.append((fall_time, "fall"))
            if pulse_end is not None:
                events.append((pulse_end, "reset"))
            if up_stretch_end is not None:
                events.append((up_stretch_end, "stretch"))
            time, kind = min(events)
            wait = round(time) - now_ps()
            if wait > 0:
                await Timer(wait, unit="ps")

            if kind == "ref":
                cycle = self.ref_cycle(round(time))
                next_ref += REF_PERIOD_PS
                if up_rise is None:
                    dut.up.value = 1
                    up_rise = time
                error = detector.ref_edge(time)
                if error is not None:
                    pulse_end = detector.reset_time
                    charge(error, time)
                    if cycle in self.stretch_cycles:
                        up_stretch_end = pulse_end + 5000
            elif kind == "rise":
                tick_index += 1
                retune(time, frequency)
                anchor_cycles = 0.0
                target = 10.0
                dut.tick.value = 1
                fall_time = time + 5.0 / frequency * 1e12
                if tick_index % 3 == 0:
                    self.steps.append(cycle_steps)
                    cycle_steps = 0
                    if dn_rise is None:
                        dut.dn.value = 1
                        dn_rise = time
                    error = detector.fb_edge(time)
                    if error is not None:
                        pulse_end = detector.reset_time
                        charge(error, time)
            elif kind == "fall":
                dut.tick.value = 0
                fall_time = None
                se, so, odd = resolved(dut.se), resolved(dut.so), resolved(dut.odd_req)
                if None in (se, so, odd):
                    self.faults.append("unknown select in the closed loop")
                    continue
                new_phase = active_phase(se, so, odd)
                move = (new_phase - phase) % PHASES
                if move == PHASES - 1:
                    target -= 0.1
                    cycle_steps += 1
                elif move == 1:
                    target += 0.1
                    cycle_steps -= 1
                elif move != 0:
                    self.faults.append(f"phase jumped by {move}")
                phase = new_phase
                self.mux = (se, so)
            elif kind == "reset":
                pulse_end = None
                dut.dn.value = 0
                if up_rise is not None:
                    self.up_pulses.append((up_rise, time if up_stretch_end is None else up_stretch_end))
                if dn_rise is not None:
                    self.dn_pulses.append((dn_rise, time))
                if up_stretch_end is None:
                    dut.up.value = 0
                up_rise = dn_rise = None
                detector.reset()
            elif kind == "stretch":
                up_stretch_end = None
                dut.up.value = 0

    def clean(self, cycle):
        """Whether the lock detector should read this reference cycle as clean."""
        edge = self.ref_origin + cycle * REF_PERIOD_PS
        late = edge + self.delay_ps
        early = edge - self.delay_ps
        for start, end in self.up_pulses:
            if start <= late < end:
                return False
        for start, end in self.dn_pulses:
            if start <= late < end or start <= early < end:
                return False
        return True

    async def run_cycles(self, cycles):
        await Timer(cycles * REF_PERIOD_PS, unit="ps")

    # Checks

    def check_search(self, oscillator=None):
        """The band is the rule's pick from the logic's own counts, each within one of ideal."""
        oscillator = oscillator or self.oscillator
        search = [w for w in self.windows if w["cycles"] == 256 and w["state"] < 5]
        assert len(search) == 8, f"{len(search)} search counts"
        counts = [w["count"] for w in search]
        for band, window in enumerate(search):
            assert window["band"] == band and window["tap"] == "mid", window
            ideal = 256 * REF_PERIOD_PS / window["period"]
            assert abs(window["count"] - ideal) <= 1.0, f"band {band}: count {window['count']}, ideal {ideal:.2f}"
        return counts

    def check_taps(self):
        """Mid, low, high and mid again, with each count at least 32 us after its tap change."""
        sequence = [name for _, name in self.taps]
        assert sequence[:4] == ["mid", "low", "high", "mid"], f"tap sequence {sequence}"
        for window in self.windows:
            changes = [time for time, _ in self.taps if time <= window["start"]]
            if changes and changes[-1] > self.taps[0][0]:
                waited = window["start"] - changes[-1]
                assert waited >= TAP_WAIT_PS, f"count started {waited / 1e6:.2f} us after a tap change"

    async def check_trim(self):
        low, high = await self.read(COUNT_LOW), await self.read(COUNT_HIGH)
        status = await self.read(STATUS)
        code = (status >> 7) & 31
        rule_code, rule_fail = trim.trim_code(low, high)
        long_windows = [w for w in self.windows if w["cycles"] == 1024]
        for window in long_windows[:2]:
            ideal = 1024 * REF_PERIOD_PS / window["period"]
            assert abs(window["count"] - ideal) <= 1.0, f"trim count {window['count']}, ideal {ideal:.2f}"
        return low, high, code, rule_code, rule_fail, bool(status & 4)

    def check_lock_timing(self):
        """Lock rises only after 64 clean cycles as the oscillator saw them."""
        for cycle in self.lock_rises:
            clean = [self.clean(c) for c in range(cycle - LOCK_CYCLES - 1, cycle - 1)]
            assert all(clean), f"lock at cycle {cycle} after {clean[::-1].index(False)} clean cycles"
            before = cycle - LOCK_CYCLES - 2
            assert not self.clean(before) or before <= self.ref_cycle(self.closed_time) + 2, \
                f"lock at cycle {cycle} came late"


def log_calibration(dut, bench, counts, band, trim_result):
    low, high, code, rule_code, rule_fail, _ = trim_result
    dut._log.info("search counts %s, band %d", counts, band)
    dut._log.info("trim counts %d and %d, code %d, rule code %d%s", low, high, code, rule_code,
                  " (cal_fail)" if rule_fail else "")


async def cold_start(dut, corner):
    oscillator = Oscillator.corner(corner)
    bench = Bench(dut, oscillator)
    await bench.start()
    await bench.calibrate()
    assert resolved(dut.cal_fail) == 0, "cal_fail at a corner that has a band"
    counts = bench.check_search()
    band = int(dut.band.value)
    assert band == trim.search_band(counts), f"band {band}, rule {trim.search_band(counts)}"
    result = await bench.check_trim()
    log_calibration(dut, bench, counts, band, result)
    assert result[2] == result[3] and not result[4], "trim code differs from the rule"
    bench.check_taps()

    # Lock, then hold it
    await bench.wait_state(lambda: resolved(dut.lock) == 1, 40_000_000, "lock")
    locked_at = now_ps()
    await bench.run_cycles(600)
    dut._log.info("lock %.2f us after the loop closed, vctrl %.3f V",
                  (locked_at - bench.closed_time) / 1e6, bench.vctrl)
    assert not bench.losses, f"loss of lock at cycles {bench.losses}"
    assert not bench.faults, bench.faults
    bench.check_lock_timing()
    return bench


@cocotb.test()
async def cold_start_tt(dut):
    """Cold start through search, trim and lock at tt."""
    await cold_start(dut, "tt")


@cocotb.test()
async def cold_start_ss(dut):
    """Cold start through search, trim and lock at ss."""
    await cold_start(dut, "ss")


@cocotb.test()
async def cold_start_ff(dut):
    """Cold start through search, trim and lock at ff."""
    await cold_start(dut, "ff")
