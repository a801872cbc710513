"""Reference rules of the step logic, cycle by cycle."""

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

    The tick count starts at zero on the first edge after the synchroniser
    releases. The modulator advances on the third tick of each divider cycle,
    and the step controller spends the k it held until then over that tick and
    the next two.
    """

    def __init__(self, fraction, integer_part, ssc_enable=True):
        self.fraction = fraction
        self.integer_part = integer_part
        self.ssc_enable = ssc_enable
        self.mash = Mash2()
        self.k = 0
        self.tick_count = 0
        self.steps_left = 0
        self.forward = False
        self.se, self.so, self.odd_req = 0, 0, 0

    def edge(self):
        advance = self.tick_count == 2
        if advance:
            steps_due, forward = abs(self.k), self.k > 0
        else:
            steps_due, forward = self.steps_left, self.forward
        if steps_due:
            self.se, self.so, self.odd_req = step_state(
                self.se, self.so, self.odd_req, forward)
        self.steps_left = max(steps_due - 1, 0)
        self.forward = forward
        self.tick_count = 0 if advance else self.tick_count + 1
        if not self.ssc_enable:
            self.mash.clear()
            self.k = 0
        elif advance:
            self.k = self.mash.advance(self.fraction, self.integer_part)
        return self.se, self.so, self.odd_req
