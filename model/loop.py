"""Edge-by-edge loop model"""

import collections

import numpy as np

from . import rules, trim
from .params import Law

TAPS = {"low": 0.70 / 1.8, "mid": 0.85 / 1.8, "high": 1.00 / 1.8}
TICK_EDGES = 10

Event = collections.namedtuple("Event", "kind time fb up_width down_width phase_error")
Event.__new__.__defaults__ = (False, None, None, None)
Event.__doc__ = """One event of the model.

kind is 'ref' (reference edge), 'tick' (tick edge, fb=True where fb rises
with it), 'reset' (the first of up and dn has fallen) or 'pulses' (both
have fallen; up_width and down_width are that cycle's pulse widths and
phase_error the fb edge minus the ref edge).
"""


class LoopModel:
    """Charge-pump loop stepped edge by edge.

    Build it from LoopParams, then call next_event() for the next reference,
    tick or PFD reset event, or run_until(time) for all of them. Between events
    the filter moves exactly under a constant pump current, and the VCO phase
    follows the band's smooth f(vctrl) through its measured points.

    Controls, each taking effect from the next event on:
      band, trim_code          codes as the logic drives them
      cal                      None, 'low', 'mid' or 'high': vctrl forced to
                               that tap through the ladder, with the pump off
      closed                   False leaves the pump off and vctrl floating
      set_select(se, so, odd)  selects after a tick edge (external logic)
      use_logic(...)           the model's own profile, MASH and step rules
      set_k(k) / k_sequence    per-cycle k spent by the model's step rules
      set_vco(gain, hold)      gain in Hz/V about the mid tap, or a frequency
                               held at (1 + hold) x 750 MHz whatever vctrl is
      reference_phase          callable n -> seconds added to ref edge n
    """

    def __init__(self, params, band=None, trim_code=None, vctrl=None, vc1=None,
                 other_end=False, time=0.0):
        self.params = params
        self.other_end = other_end
        self.band = params.band if band is None else int(band)
        self.trim_code = params.trim_code if trim_code is None else int(trim_code)
        self.cal = None
        self.closed = True
        self.gain = None
        self.hold = None
        self.reference_phase = None
        self.logic = None
        self.k_sequence = None

        # Filter as total charge and the voltage across R
        c1, c2 = params.c1_f, params.c2_f
        v = params.lock_vctrl(band=self.band, other_end=other_end) if vctrl is None else float(vctrl)
        vc1 = v if vc1 is None else float(vc1)
        self.charge = c2 * v + c1 * vc1
        self.across = v - vc1
        self.tau = params.r_ohm * c1 * c2 / (c1 + c2)

        # Edges, phase and select
        self.time = float(time)
        self.theta = 0.0
        self.ref_index = 0
        self.ref_start = float(time)
        self.tick_index = 0
        self.offset = 0
        self.select = (0, 0, 0)
        self.phase_position = self._phase_positions()
        self.tick_theta = self._tick_theta(0)

        # PFD
        self.up = self.down = False
        self.up_start = self.down_start = None
        self.ref_time = self.fb_time = None
        self.reset_ends = []
        self.lost_edges = 0
        self.cycles = []

    # Controls

    def set_select(self, se, so, odd_req):
        """Select state driven after a tick edge; it moves the next clk_div edges."""
        before = rules.active_phase(*self.select)
        after = rules.active_phase(se, so, odd_req)
        self.offset += (after - before + 5) % rules.PHASES - 5
        self.select = (se, so, odd_req)
        self.tick_theta = self._tick_theta(self.tick_index)

    def use_logic(self, depth=rules.DEFAULT_DEPTH, period=rules.DEFAULT_PERIOD, ssc_enable=True,
                  mean_k=None):
        """Drive the selects from the model's own profile (or a fixed mean k), MASH and step controller."""
        self.logic = rules.StepLogic(depth, period, ssc_enable, mean_k,
                                     first_tick=self.tick_index % rules.TICKS_PER_CYCLE)
        return self.logic

    def set_k(self, k):
        """Steps for the coming divider cycles, spent by the step rules."""
        if self.logic is None:
            self.use_logic(ssc_enable=False)
        self.logic.fixed_k = int(k)

    def set_vco(self, gain=None, hold=None):
        self.gain = None if gain is None else float(gain)
        self.hold = None if hold is None else float(hold)

    # State

    @property
    def vctrl(self):
        c1, c2 = self.params.c1_f, self.params.c2_f
        return (self.charge + c1 * self.across) / (c1 + c2)

    @property
    def vc1(self):
        return self.vctrl - self.across

    def frequency(self, v=None):
        v = self.vctrl if v is None else v
        return self._law(v)[0]

    def _law(self, v):
        """VCO frequency and slope at v."""
        nominal = self.params.fref * self.params.divide
        if self.hold is not None:
            return nominal * (1 + self.hold), 0.0
        law = self.params.law(self.band, self.other_end)
        if self.gain is not None:
            mid = TAPS["mid"] * self.params.vdd
            return law(mid)[0] + self.gain * (v - mid), self.gain
        return law(v)

    def _phase_positions(self):
        """Rise of each phase at clk_div within the VCO cycle, in cycles, with the ring's and the mux's errors."""
        period = 1.0 / (self.params.fref * self.params.divide)
        error = np.asarray(self.params.spacing_error) / period
        position = np.cumsum(np.roll(error, -1)[:-1])
        position = np.concatenate([[0.0], position]) - np.mean(np.concatenate([[0.0], position]))
        position += np.arange(10) / 10.0
        return position + np.asarray(self.params.mux_delay) / period

    def _tick_theta(self, index):
        return TICK_EDGES * index + np.floor(self.offset / 10) + self.phase_position[self.offset % 10]

    # Filter and phase over an interval

    def _current(self):
        if self.cal is not None or not self.closed:
            return 0.0
        up, down = self.params.icp(self.trim_code)
        return up * self.up - down * self.down

    def _cal_system(self):
        p = self.params
        c1, c2 = p.c1_f, p.c2_f
        a = np.array([[-1 / (p.ladder_ohm * c2) - 1 / (p.r_ohm * c2), 1 / (p.r_ohm * c2)],
                      [1 / (p.r_ohm * c1), -1 / (p.r_ohm * c1)]])
        rates, vectors = np.linalg.eig(a)
        return rates, vectors, np.linalg.inv(vectors)

    def _advance_state(self, dt, current):
        """Filter state after dt and the integral of vctrl over it."""
        c1, c2 = self.params.c1_f, self.params.c2_f
        if self.cal is not None:
            vcal = TAPS[self.cal] * self.params.vdd
            rates, vectors, inverse = self._cal_system()
            x0 = np.array([self.vctrl, self.vc1]) - vcal
            x = vectors @ (np.exp(rates * dt) * (inverse @ x0))
            area = vectors @ (np.expm1(rates * dt) / rates * (inverse @ x0))
            v, vc1 = x + vcal
            return c2 * v + c1 * vc1, v - vc1, vcal * dt + area[0]
        final = current * self.tau / c2
        decay = np.exp(-dt / self.tau)
        charge = self.charge + current * dt
        across = final + (self.across - final) * decay
        area = (self.charge * dt + current * dt * dt / 2
                + c1 * (final * dt + (self.across - final) * self.tau * (1 - decay))) / (c1 + c2)
        return charge, across, area

    def _theta_after(self, dt, current):
        v0 = self.vctrl
        f0, slope = self._law(v0)
        _, _, area = self._advance_state(dt, current)
        return self.theta + f0 * dt + slope * (area - v0 * dt)

    def _move(self, dt):
        current = self._current()
        self.theta = self._theta_after(dt, current)
        self.charge, self.across, _ = self._advance_state(dt, current)
        self.time += dt

    def _crossing(self, target, span):
        """Time from now at which theta reaches target, or None beyond span."""
        current = self._current()
        if self._theta_after(span, current) < target:
            return None
        dt = min(span, max(0.0, (target - self.theta) / max(self.frequency(), 1.0)))
        for _ in range(30):
            miss = self._theta_after(dt, current) - target
            charge, across, _ = self._advance_state(dt, current)
            c1, c2 = self.params.c1_f, self.params.c2_f
            rate = self._law((charge + c1 * across) / (c1 + c2))[0]
            step = miss / rate
            dt = min(max(dt - step, 0.0), span)
            if abs(step) < 1e-16:
                break
        return dt

    # Events

    def next_ref_time(self):
        t = self.ref_start + self.ref_index / self.params.fref
        if self.reference_phase is not None:
            t += self.reference_phase(self.ref_index)
        return t

    def next_event(self):
        known = [self.next_ref_time()] + [end for end, _ in self.reset_ends]
        until = min(known)
        span = until - self.time
        if span < 0:
            raise RuntimeError("event at %.6g s lies before the model time %.6g s" % (until, self.time))
        dt = self._crossing(self.tick_theta, span)
        if dt is not None:
            self._move(dt)
            return self._tick()
        self._move(span)
        if self.reset_ends and until == min(end for end, _ in self.reset_ends):
            return self._reset_end(until)
        return self._ref()

    def run_until(self, time):
        events = []
        while True:
            event = self.next_event()
            events.append(event)
            if event.time >= time:
                return events

    def _ref(self):
        t = self.time
        self.ref_index += 1
        self._pfd_edge("ref", t)
        return Event("ref", t)

    def _tick(self):
        t = self.time
        fb = self.tick_index % 3 == 0
        self.tick_index += 1
        if fb:
            self._pfd_edge("fb", t)
        if self.logic is not None:
            if self.k_sequence is not None and self.logic.tick_count == 0:
                self.logic.fixed_k = int(next(self.k_sequence, 0))
            self.set_select(*self.logic.edge())
        else:
            self.tick_theta = self._tick_theta(self.tick_index)
        return Event("tick", t, fb)

    def _pfd_edge(self, which, t):
        if self.reset_ends:
            self.lost_edges += 1
            return
        if which == "ref" and not self.up:
            self.up, self.up_start, self.ref_time = True, t, t
        elif which == "fb" and not self.down:
            self.down, self.down_start, self.fb_time = True, t, t
        if self.up and self.down:
            self.reset_ends = [(t + self.params.reset_up, "up"), (t + self.params.reset_down, "down")]

    def _reset_end(self, t):
        for end, which in list(self.reset_ends):
            if end <= t:
                setattr(self, which, False)
                self.reset_ends.remove((end, which))
        if self.reset_ends:
            return Event("reset", t)
        up_width = self._width("up")
        down_width = self._width("down")
        error = self.fb_time - self.ref_time
        self.cycles.append((self.ref_time, self.fb_time, up_width, down_width))
        return Event("pulses", t, False, up_width, down_width, error)

    def _width(self, which):
        start = self.up_start if which == "up" else self.down_start
        both = max(self.up_start, self.down_start)
        width = self.params.reset_up if which == "up" else self.params.reset_down
        return both + width - start

    # Records

    def phase_errors(self):
        """fb edge minus ref edge of every completed PFD cycle."""
        return np.array([fb - ref for ref, fb, _, _ in self.cycles])

    def start_at(self, fb_time):
        """Set the VCO phase so that the next fb edge falls at fb_time.

        The pump must hold its present state until then.
        """
        if fb_time < self.time:
            raise ValueError("fb edge before the model time")
        self.tick_index += (-self.tick_index) % 3
        self.tick_theta = self._tick_theta(self.tick_index)
        self.theta = 0.0
        self.theta = self.tick_theta - self._theta_after(fb_time - self.time, self._current())


def search_counts(mid_frequencies):
    """Search counts of an ideal counter, zero for a band that does not oscillate, as the counter's timeout gives."""
    return [trim.tick_count(f, trim.SEARCH_CYCLES) if np.isfinite(f) else 0 for f in mid_frequencies]


def search_from_mid(mid_frequencies):
    """Band that the shared search rule keeps from each band's frequency at the mid tap, all of them finite."""
    return trim.search_band([trim.tick_count(f, trim.SEARCH_CYCLES) for f in mid_frequencies])


def search_and_trim(vctrl, table, vdd, mid_frequencies=None):
    """Band, trim code and cal_fail that the shared rule gives from the band curves.

    mid_frequencies, when given, holds each band's frequency at the mid tap
    from a search run, and table then needs only the kept band's curve (None
    for the others). The counts are those of an ideal counter at each
    frequency, and the rule is the logic's (trim.calibrate). Returns
    (band, code, cal_fail); the code is the trim rule's wherever the kept
    band's curve is known.
    """
    mid, low, high = (TAPS[name] * vdd for name in ("mid", "low", "high"))
    if mid_frequencies is None:
        if any(curve is None for curve in table):
            raise ValueError("the search needs every band's curve or the mid-tap frequencies")
        mid_frequencies = [Law(vctrl, curve)(mid)[0] for curve in table]
    counts = search_counts(mid_frequencies)
    band = trim.search_band(counts)
    if table[band] is None:
        if not trim.band_found(counts):
            return trim.calibrate(counts)
        raise ValueError("the search keeps band %d, whose curve was not swept" % band)
    law = Law(vctrl, table[band])
    count_low = trim.tick_count(law(low)[0], trim.TRIM_CYCLES)
    count_high = trim.tick_count(law(high)[0], trim.TRIM_CYCLES)
    return trim.calibrate(counts, count_low, count_high)


def code_for(params):
    """Band, trim code and cal_fail of the shared rule on the fitted curves."""
    return search_and_trim(params.vctrl, params.frequency, params.vdd)
