"""Reference rules of the step logic, cycle by cycle."""

import dataclasses
import json
import os
import sys
from pathlib import Path

import numpy as np

FRACTION_BITS = 16
PHASES = 10


def k_word(k):
    """Split a mean k into the integer part and the 16-bit fraction."""
    integer_part = int(k)
    fraction = round((k - integer_part) * (1 << FRACTION_BITS))
    if fraction == 1 << FRACTION_BITS:
        integer_part, fraction = integer_part + 1, 0
    return integer_part, fraction


class Mash2:
    """MASH 1-1 with the carry arithmetic of rtl/mash2.sv."""

    def __init__(self):
        self.clear()

    def clear(self):
        self.accumulator1 = 0
        self.accumulator2 = 0
        self.carry2_delayed = 0

    def advance(self, fraction, integer_part):
        modulus = 1 << FRACTION_BITS
        sum1 = self.accumulator1 + fraction
        carry1, self.accumulator1 = divmod(sum1, modulus)
        sum2 = self.accumulator2 + self.accumulator1
        carry2, self.accumulator2 = divmod(sum2, modulus)
        k = integer_part + carry1 + carry2 - self.carry2_delayed
        self.carry2_delayed = carry2
        return k


def active_phase(se, so, odd_req):
    """Index of the phase on clk_div for a select state."""
    return 2 * so + 1 if odd_req else 2 * se


def step_state(se, so, odd_req, forward):
    """Select state after one step, with the idle mux loaded first."""
    target = (active_phase(se, so, odd_req) + (-1 if forward else 1)) % PHASES
    if target % 2:
        return se, target // 2, 1
    return target // 2, so, 0


class LoopLogic:
    """loop_logic observed after each tick edge once reset is released.

    The divider's first tick after reset is an fb edge, and the synchroniser
    releases two ticks later, so the first edge seen here is the last tick of
    a divider cycle. The modulator advances on each fb tick, and the step
    controller spends the k it held until then over that tick and the next
    two.
    """

    def __init__(self, fraction, integer_part, ssc_enable=True):
        self.fraction = fraction
        self.integer_part = integer_part
        self.ssc_enable = ssc_enable
        self.mash = Mash2()
        self.k = 0
        self.tick_count = 2
        self.steps_left = 0
        self.forward = False
        self.se, self.so, self.odd_req = 0, 0, 0

    def edge(self):
        advance = self.tick_count == 0
        if advance:
            steps_due, forward = abs(self.k), self.k > 0
        else:
            steps_due, forward = self.steps_left, self.forward
        if steps_due:
            self.se, self.so, self.odd_req = step_state(
                self.se, self.so, self.odd_req, forward)
        self.steps_left = max(steps_due - 1, 0)
        self.forward = forward
        self.tick_count = (self.tick_count + 1) % 3
        if not self.ssc_enable:
            self.mash.clear()
            self.k = 0
        elif advance:
            self.k = self.mash.advance(self.fraction, self.integer_part)
        return self.se, self.so, self.odd_req


# Loop around the whole logic

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.loop import LoopModel  # noqa: E402
from model.params import Law, LoopParams  # noqa: E402
from model import trim  # noqa: E402

# Fit made by the bench in its own run, named to the cocotb cases by the environment
FIT_VARIABLE = "LOGIC_FIT"

REF_PERIOD_PS = 40000
NOMINAL_HZ = 750e6
VDD_NOMINAL = 1.8
TAPS = {"mid": 0.85, "low": 0.70, "high": 1.00}
PUMP_UNIT = 2.5e-6
FILTER_R = 11e3
FILTER_C1 = 240e-12
FILTER_C2 = 8e-12
VCTRL_GRID = [0.3 + 0.1 * i for i in range(12)]


def geometric_bands(first_hz, ratio):
    """Mid-tap frequencies of the eight bands, code 0 fastest."""
    return [first_hz / ratio ** band for band in range(8)]


# Plan figures for each corner until the fitted model takes their place
CORNERS = {
    "tt": {"vdd": 1.80, "kvco": 250e6, "bands": geometric_bands(874.6e6, 1.045),
           "reset_s": 250e-12},
    "ss": {"vdd": 1.71, "kvco": 210e6, "bands": geometric_bands(777e6, 1.05),
           "reset_s": 450e-12},
    "ff": {"vdd": 1.89, "kvco": 420e6, "bands": geometric_bands(1000e6, 1.045),
           "reset_s": 200e-12},
}


class Oscillator:
    """Ring, pump and filter of one corner as the logic sees them."""

    def __init__(self, vdd, kvco, bands, reset_s, held_hz=None, fitted=None, search_hz=None):
        self.vdd = vdd
        self.kvco = kvco
        self.bands = None if bands is None else list(bands)
        self.reset_s = reset_s
        self.held_hz = held_hz
        self.fitted = fitted
        self.search_hz = None if search_hz is None else [float(f) for f in search_hz]

    @classmethod
    def corner(cls, name, **changes):
        settings = dict(CORNERS[name])
        settings.update(changes)
        return cls(**settings)

    @classmethod
    def fitted_run(cls, path=None):
        """The oscillator, pump and filter fitted in this bench run.

        The file holds the mid-tap frequency of every band from the search
        run and the loop parameters with the kept band's curve.
        """
        if path is None:
            path = os.environ.get(FIT_VARIABLE)
            if not path:
                raise RuntimeError(f"{FIT_VARIABLE} names no fit of this run")
        with open(path) as handle:
            record = json.load(handle)
        try:
            params = LoopParams(**record["params"])
            search_hz = record["search_hz"]
        except (KeyError, TypeError) as error:
            raise ValueError(f"fit file {path} can't be read: {error}") from error
        if len(search_hz) != 8:
            raise ValueError(f"fit file {path} holds {len(search_hz)} search frequencies, not 8")
        return cls(vdd=params.vdd, kvco=None, bands=None,
                   reset_s=(params.reset_up + params.reset_down) / 2, fitted=params,
                   search_hz=search_hz)

    def rule_pick(self):
        """Band, trim code and cal_fail of the shared rule on this oscillator."""
        counts = [self.count(band, "mid", trim.SEARCH_CYCLES) for band in range(8)]
        band = trim.search_band(counts)
        if not trim.band_found(counts):
            return trim.calibrate(counts)
        return trim.calibrate(counts, self.count(band, "low", trim.TRIM_CYCLES),
                              self.count(band, "high", trim.TRIM_CYCLES))

    def count(self, band, tap, cycles):
        """Ideal count of a band at a tap, zero where the ring does not oscillate."""
        frequency = self.frequency(band, self.tap(tap))
        return trim.tick_count(frequency, cycles) if np.isfinite(frequency) else 0

    def tap(self, name):
        """Calibration tap voltage, which follows vdd."""
        return TAPS[name] * self.vdd / VDD_NOMINAL

    def frequency(self, band, vctrl):
        if self.held_hz is not None:
            return self.held_hz
        if self.fitted is None:
            return self.bands[band] + self.kvco * (vctrl - self.tap("mid"))

        # Take the mid tap from the search run, which the rule read; a band the fit
        # did not sweep is known only there
        if self.search_hz is not None and abs(vctrl - self.tap("mid")) <= 1e-6:
            return self.search_hz[band]
        if self.fitted.frequency[band] is None:
            raise ValueError(f"band {band} was not swept, so only its mid-tap frequency is known")
        return Law(self.fitted.vctrl, self.fitted.frequency[band])(vctrl)[0]

    def pump_current(self, code):
        """Pump current of a trim code, whose unit follows vref and so vdd."""
        return (8 + code) * PUMP_UNIT * self.vdd / VDD_NOMINAL

    def tick_period_ps(self, band, vctrl):
        return 10e12 / self.frequency(band, vctrl)

    def params(self, band, code):
        """Loop model parameters, straight band curves through the mid tap unless fitted."""
        if self.fitted is not None:
            return dataclasses.replace(self.fitted, band=band)
        mid = self.tap("mid")
        frequency = [[f + self.kvco * (v - mid) for v in VCTRL_GRID] for f in self.bands]
        current = self.pump_current(code)
        return LoopParams(corner="plan", temp=25.0, vdd=self.vdd, vctrl=VCTRL_GRID,
                          frequency=frequency, icp_up=current, icp_down=current,
                          trim_code=code, band=band, reset_up=self.reset_s,
                          reset_down=self.reset_s, r_ohm=FILTER_R, c1_f=FILTER_C1,
                          c2_f=FILTER_C2, note="plan figures")

    def model(self, band, code, time):
        """Loop model released from the mid tap at time (s)."""
        loop = LoopModel(self.params(band, code), band=band, trim_code=code,
                         vctrl=self.tap("mid"), time=time)
        if self.held_hz is not None:
            loop.set_vco(hold=self.held_hz / NOMINAL_HZ - 1)
        return loop


def complementary(se, so):
    """True where the two muxes hold opposite phases, which stops clk_div."""
    return (2 * so + 1 - 2 * se) % PHASES == PHASES // 2


def decode(code):
    """Phase pair of a 3-bit mux code; codes 5 to 7 alias codes 0 to 2."""
    return code - 5 if code > 4 else code


def valid_select(se, so):
    """Whether the mux passes a clock with these codes."""
    return not complementary(decode(se), decode(so))
