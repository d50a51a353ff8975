"""calstep_ctrl control law"""

UNITS = 58
RUN_LIMIT = 16
EIGHT_AFTER = 2
TAKE_BACK = 16

LOW = 1
HIGH = 0


class Controller:
    """The count and sink of calstep_ctrl, stepped once per captured decision.

    A decision is LOW (DEC high, VOUT below the trip point) or HIGH. Each call
    of step() is one falling edge that follows a capture, and returns the count
    of units on (0 to units) and the sink enable after it.
    """

    def __init__(self, units=UNITS):
        if units < 1:
            raise ValueError(f"a controller needs at least one counted unit, not {units!r}")
        self.units = units
        self.reset()

    def reset(self):
        self.count = 0
        self.armed = True
        self.low_run = 0
        self.high_run = 0
        self.dis = False
        self.dis_before = False
        self.stepped_eight = False

    def step(self, decision):
        if decision not in (LOW, HIGH):
            raise ValueError(f"decision must be {LOW} or {HIGH}, not {decision!r}")

        # Hold the count for a low decision sampled with the sink on
        sunk = self.dis or self.dis_before
        self.dis_before = self.dis
        if decision == LOW:
            eight = self.armed and self.low_run >= EIGHT_AFTER and not sunk
            if not sunk:
                self.count = min(self.units, self.count + (8 if eight else 1))
            self.low_run = min(RUN_LIMIT, self.low_run + 1)
            if self.low_run == RUN_LIMIT:
                self.armed = True
            self.high_run = 0
            self.dis = False
            self.stepped_eight = eight
            return self.count, self.dis

        # Step down, by sixteen after an eight-step
        if self.high_run == RUN_LIMIT - 1:
            self.dis = True
        self.high_run = min(RUN_LIMIT, self.high_run + 1)
        self.count = max(0, self.count - (TAKE_BACK if self.stepped_eight else 1))
        self.low_run = 0
        self.armed = False
        self.stepped_eight = False
        return self.count, self.dis


def law(decisions, units=UNITS):
    """Return the count and dis after each decision of a sequence from reset."""
    controller = Controller(units)
    counts, discharges = [], []
    for decision in decisions:
        count, dis = controller.step(decision)
        counts.append(count)
        discharges.append(dis)
    return counts, discharges
