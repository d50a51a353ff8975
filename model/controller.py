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


class CoarseController(Controller):
    """The count with a coarse path that sees the size of the error.

    A coarse request comes from the window vote captured with the decision
    (low or high) on captures edges in a row, with the last equal_decisions
    decisions in the same direction, or, where there is no window, from a run
    of equal decisions longer than the settled runs (adaptive). A coarse step
    moves the count by the coarse size, after which no coarse step follows in
    the next holdoff cycles and none in the opposite direction in the next
    lockout cycles. A coarse step opposite to the previous one halves the size
    where halving is set, and the full size returns after quiet cycles without
    one. Between coarse steps the landed law applies, with its re-arm after
    sixteen low decisions where rearm is set and its eight-steps armed at reset
    where reset_armed is set.
    """

    def __init__(self, units=UNITS, coarse=8, holdoff=0, lockout=0, quiet=32, rearm=True, reset_armed=True,
                 adaptive=False, history=8, run_floor=4, captures=1, equal_decisions=0, halving=True):
        self.coarse, self.holdoff, self.lockout, self.quiet = coarse, holdoff, lockout, quiet
        self.halving = halving
        self.captures, self.equal_decisions = captures, equal_decisions
        self.rearm, self.reset_armed, self.adaptive = rearm, reset_armed, adaptive
        self.history, self.run_floor = history, run_floor
        super().__init__(units)

    def reset(self):
        super().reset()
        self.armed = self.reset_armed
        self.size = self.coarse
        self.holdoff_left = 0
        self.locked = {1: 0, -1: 0}
        self.last_direction = 0
        self.since_coarse = 0
        self.runs = []
        self.run_length = 0
        self.run_level = None
        self.coarse_steps = []          # (step index, direction, size)
        self.steps = 0
        self.votes = {1: 0, -1: 0}      # consecutive captures of each vote

    def _track_run(self, decision):
        if decision == self.run_level:
            self.run_length += 1
        else:
            if self.run_level is not None:
                self.runs = (self.runs + [self.run_length])[-self.history:]
            self.run_level, self.run_length = decision, 1

    def _request(self, decision, low, high):
        if self.adaptive:
            if not self.runs:
                return 0
            threshold = max(self.run_floor, min(RUN_LIMIT, 2 * max(self.runs) + 1))
            if self.run_length >= threshold:
                return 1 if decision == LOW else -1
            return 0
        self.votes = {1: self.votes[1] + 1 if low and not high else 0,
                      -1: self.votes[-1] + 1 if high and not low else 0}
        for direction, count in self.votes.items():
            equal = self.run_level == (LOW if direction > 0 else HIGH) and self.run_length >= self.equal_decisions
            if count >= self.captures and equal:
                return direction
        return 0

    def step(self, decision, low=False, high=False):
        if decision not in (LOW, HIGH):
            raise ValueError(f"decision must be {LOW} or {HIGH}, not {decision!r}")
        self.steps += 1
        self._track_run(decision)
        self.since_coarse += 1

        # Keep the fine law's runs and sink, then take a coarse step where one is asked for and allowed
        direction = self._request(decision, low, high)
        coarse = direction and self.coarse and not self.holdoff_left and not self.locked[direction]
        self.holdoff_left = max(0, self.holdoff_left - 1)
        for side in self.locked:
            self.locked[side] = max(0, self.locked[side] - 1)
        if coarse:
            before = self.count
            super().step(decision)
            if self.since_coarse > self.quiet:
                self.size = self.coarse
            elif self.last_direction == -direction and self.halving:
                self.size = max(1, self.size // 2)
            self.count = min(self.units, max(0, before + direction * self.size))
            self.coarse_steps.append((self.steps, direction, self.size))
            self.holdoff_left = self.holdoff
            self.locked[-direction] = self.lockout
            self.last_direction = direction
            self.since_coarse = 0
            self.armed = False
            self.stepped_eight = False
            if self.adaptive:
                self.run_length = 0
            return self.count, self.dis

        armed_before = self.armed
        count, dis = super().step(decision)
        if not self.rearm and decision == LOW and self.low_run == RUN_LIMIT and not armed_before:
            self.armed = False
        return count, dis
