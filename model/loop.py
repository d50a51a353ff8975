"""calstep_ldo cycle-by-cycle loop model"""

import heapq
import math
from dataclasses import dataclass, field

import numpy as np

from model.controller import HIGH, LOW, UNITS, CoarseController, Controller

PERIOD_NS = 5.0
ARRAY_UNITS = 64
PROPORTIONAL_UNITS = ARRAY_UNITS - UNITS
VREF_V = 0.70
TARGET_V = 1.400

# The routed controller's clock to output at the slow corner, falling CLK edge
# to EN at half supply (flow testbench, clk_to_en_ns). The harness generator
# takes its d_cosim delay from here, and both use it at every corner.
CONTROLLER_DELAY_NS = 2.135

# The sink's driver pair, from DIS at half supply to the sink gate
SINK_DELAY_NS = 0.15

# The gate that joins a window vote to the forced units' drivers
GATE_NS = 0.1


class ModelError(Exception):
    """Parameters that the loop cannot run on."""


@dataclass
class Comparator:
    """Offset, noise and the delay law of the comparator with its latch.

    The decision is low (DEC high) when VFB - VREF < offset + noise, both
    input-referred. The trip point leans toward the level that DEC holds by
    half the hysteresis on either side. CLK to DEC follows the regeneration law

        t(v) = t_5mV + tau ln(5 mV / |v|)

    fitted to the block runs for each DEC edge. The comparator resolves only if
    its own output crosses before CLK falls, t(v) - t_latch < T/2. An unresolved
    decision leaves the latch, and so DEC, as it was.
    """
    offset_mv: float
    trim_step_mv: float
    noise_uv_rms: float
    rise_at_5mv_ns: float
    rise_tau_ns: float
    fall_at_5mv_ns: float
    fall_tau_ns: float
    latch_ns: float
    hysteresis_mv: float = 0.0

    def residual_mv(self, code):
        return self.offset_mv + code * self.trim_step_mv

    def trip_mv(self, code, dec):
        return self.residual_mv(code) + (0.5 if dec else -0.5) * self.hysteresis_mv

    def delay_ns(self, overdrive_mv, rising):
        if overdrive_mv <= 0:
            return math.inf
        at_5mv, tau = (self.rise_at_5mv_ns, self.rise_tau_ns) if rising else (self.fall_at_5mv_ns, self.fall_tau_ns)
        return at_5mv + tau * math.log(5.0 / overdrive_mv)

    def resolves(self, overdrive_mv, rising):
        return self.delay_ns(overdrive_mv, rising) - self.latch_ns < PERIOD_NS / 2


@dataclass
class PassUnit:
    """Current of one pass unit into VOUT against VOUT, at three supplies.

    Below the table the unit is in saturation and its current is held at the
    table's first point. Above it the current is extrapolated linearly, which
    takes it through zero near VOUT = VIN.
    """
    vout_v: np.ndarray
    vin_v: np.ndarray
    current_ma: np.ndarray          # one row for each supply in vin_v
    on_ns: float
    off_ns: float
    leakage_ma: float               # all ARRAY_UNITS units off

    def current(self, vout, vin):
        rows = [self._along_vout(row, vout) for row in self.current_ma]
        return float(np.interp(vin, self.vin_v, rows, left=None, right=None)
                     if self.vin_v[0] <= vin <= self.vin_v[-1] else self._along_vin(rows, vin))

    def _along_vout(self, row, vout):
        if vout <= self.vout_v[-1]:
            return np.interp(vout, self.vout_v, row)
        slope = (row[-1] - row[-2]) / (self.vout_v[-1] - self.vout_v[-2])
        return row[-1] + slope * (vout - self.vout_v[-1])

    def _along_vin(self, rows, vin):
        index = 0 if vin < self.vin_v[0] else -2
        slope = (rows[index + 1] - rows[index]) / (self.vin_v[index + 1] - self.vin_v[index])
        return rows[index] + slope * (vin - self.vin_v[index])


@dataclass
class Plant:
    """The array, output capacitance, divider, sink and load on VOUT.

        C dVOUT/dt = Iu(VOUT, VIN) (n + p DEC) - Ileak - Idiv - Isink DIS - Iload
    """
    unit: PassUnit
    capacitance_pf: float
    divider_ratio: float
    divider_ua: float               # at 1.40 V
    sink_ma: float                  # at 1.40 V

    def derivative(self, vout, vin, units_on, sink_on, load_ma):
        # Scale the resistive and saturated loads by VOUT, and soften the load near 0 V as the benches do
        current_ma = self.unit.current(vout, vin) * units_on
        current_ma -= self.unit.leakage_ma * (ARRAY_UNITS - units_on) / ARRAY_UNITS
        current_ma -= self.divider_ua * 1e-3 * vout / TARGET_V
        current_ma -= load_ma * math.tanh(vout / 0.2)
        if sink_on:
            current_ma -= self.sink_ma * math.tanh(vout / 0.2)
        return current_ma / self.capacitance_pf      # V/ns


@dataclass
class Conditions:
    """Load, supply and trim of one run."""
    load_ma: object = 10.0          # a number or a function of time in ns
    vin_v: object = 1.8             # a number or a function of time in ns
    code: int = 0
    noise: bool = True
    seed: int = 1
    flips: dict = field(default_factory=dict)      # cycle, or (cycle, comparator): True to invert that decision
    glitches: list = field(default_factory=list)   # (time ns, comparator, length ns) asserting a detector

    def load_at(self, time_ns):
        return self.load_ma(time_ns) if callable(self.load_ma) else self.load_ma

    def vin_at(self, time_ns):
        return self.vin_v(time_ns) if callable(self.vin_v) else self.vin_v


@dataclass
class Waveform:
    """VOUT at every event of a run, with the decisions and counts."""
    time_ns: np.ndarray
    vout_v: np.ndarray
    decisions: np.ndarray           # one for each rising edge, LOW or HIGH
    counts: np.ndarray              # count after each rising edge's capture
    units_on: np.ndarray            # counted units on at each event
    coarse_steps: list = field(default_factory=list)    # (cycle, direction, size) of each coarse step

    def window(self, start_ns, stop_ns):
        inside = (self.time_ns >= start_ns) & (self.time_ns <= stop_ns)
        if not inside.any():
            raise ModelError(f"no point between {start_ns} and {stop_ns} ns")
        return self.time_ns[inside], self.vout_v[inside]

    def ripple_mv(self, start_ns, stop_ns):
        _, vout = self.window(start_ns, stop_ns)
        return (vout.max() - vout.min()) * 1e3

    def time_average(self, values, start_ns, stop_ns):
        """Average a piecewise-linear series over time, as ngspice's avg does."""
        inside = (self.time_ns >= start_ns) & (self.time_ns <= stop_ns)
        time, values = self.time_ns[inside], values[inside]
        if len(time) < 2 or time[-1] <= time[0]:
            raise ModelError(f"fewer than two points between {start_ns} and {stop_ns} ns")
        return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time)) / (time[-1] - time[0]))

    def mean_v(self, start_ns, stop_ns):
        return self.time_average(self.vout_v, start_ns, stop_ns)

    def mean_units(self, start_ns, stop_ns):
        return self.time_average(self.units_on, start_ns, stop_ns)

    def limit_cycles(self, start_ns, stop_ns):
        """Count the low decisions that follow a high one among the samples of a window."""
        first = int(np.ceil(start_ns / PERIOD_NS))
        last = int(np.floor(stop_ns / PERIOD_NS))
        window = self.decisions[first:last + 1]
        return int(np.sum((window[1:] == LOW) & (window[:-1] == HIGH)))

    def uniform(self, step_ns):
        """VOUT resampled on a uniform grid, for spectra."""
        grid = np.arange(self.time_ns[0], self.time_ns[-1], step_ns)
        return grid, np.interp(grid, self.time_ns, self.vout_v)


@dataclass
class LargeSignal:
    """A path that gives the loop the size of the error.

    Window comparators on divider taps fire on the low side when VOUT is below
    TARGET_V less low_edge_mv, and on the high side above TARGET_V plus
    high_edge_mv. The voters of one side decide on the same sample and their
    latched outputs are ANDed. offsets_mv holds each comparator's offset
    referred to VOUT, keyed (side, index), positive moving its edge away from
    TARGET_V. A clocked window decides at each rising edge with the fine
    comparator's delay law, and a continuous detector detector_ns after VOUT
    crosses its edge. The low vote forces on group_up counted units at the top
    of the count, and the high vote forces off group_down at its bottom, each
    through a gate. The controller takes the votes on the edge that captures
    DEC, one edge later where they pass a synchronizer first, and steps coarse
    after captures of them in a row and equal_decisions equal decisions of the
    fine comparator in the same direction. Without sensing, the coarse path is
    asked for by runs longer than the settled runs (adaptive).
    """
    name: str
    sensing: str = "clocked"        # clocked, continuous or none
    low_edge_mv: float = 50.0
    high_edge_mv: float = 50.0
    voters: int = 2
    offsets_mv: dict = field(default_factory=dict)
    group_up: int = 0
    group_down: int = 0
    detector_ns: float = 2.0
    detector_hysteresis_mv: float = 2.0
    coarse: int = 0
    holdoff: int = 0
    lockout: int = 0
    quiet: int = 32
    rearm: bool = True
    reset_armed: bool = True
    adaptive: bool = False
    captures: int = 1
    synchronized: bool = False
    equal_decisions: int = 0
    halving: bool = True

    def comparators(self):
        if self.sensing == "none":
            return []
        return [(side, index) for side in ("low", "high") for index in range(self.voters)]

    def trip_v(self, side, index):
        offset = self.offsets_mv.get((side, index), 0.0) * 1e-3
        if side == "low":
            return TARGET_V - self.low_edge_mv * 1e-3 - offset
        return TARGET_V + self.high_edge_mv * 1e-3 + offset

    def controller(self, units):
        return CoarseController(units, coarse=self.coarse, holdoff=self.holdoff, lockout=self.lockout,
                                quiet=self.quiet, rearm=self.rearm, reset_armed=self.reset_armed,
                                adaptive=self.adaptive, captures=self.captures,
                                equal_decisions=self.equal_decisions, halving=self.halving)


class Loop:
    """The regulator, one clock cycle at a time.

    Each cycle starts at a rising CLK edge at k T. There the controller
    captures DEC as it stands, and the comparator samples VFB. DEC takes the
    new decision t(v) later and the p proportional units follow it. The
    count answers the captured decision at the falling edge, T/2 after the
    capture, through the controller's output delay and the unit drivers:
    1.5 cycles of integral latency. A large-signal path, where given, adds
    its window votes beside DEC.
    """

    def __init__(self, comparator, plant, proportional_units=PROPORTIONAL_UNITS, path=None):
        if not 0 <= proportional_units < ARRAY_UNITS:
            raise ModelError(f"{proportional_units} proportional units in an array of {ARRAY_UNITS}")
        self.comparator = comparator
        self.plant = plant
        self.proportional_units = proportional_units
        self.counted_units = ARRAY_UNITS - proportional_units
        self.path = path
        if path is not None:
            if path.sensing not in ("clocked", "continuous", "none"):
                raise ModelError(f"unknown sensing {path.sensing!r}")
            if not (0 <= path.group_up <= self.counted_units and 0 <= path.group_down <= self.counted_units):
                raise ModelError("a forced group larger than the counted units")

    def counted_on(self, count, forced):
        """Counted units on, with the low vote's group forced on or the high vote's forced off."""
        if forced > 0:
            return count + self.path.group_up - max(0, count - (self.counted_units - self.path.group_up))
        if forced < 0:
            return max(0, count - self.path.group_down)
        return count

    def run(self, cycles, conditions, start_v=0.0):
        comparator, plant, unit, path = self.comparator, self.plant, self.plant.unit, self.path
        rng = np.random.default_rng(conditions.seed)
        sigma_mv = comparator.noise_uv_rms * 1e-3 if conditions.noise else 0.0

        controller = path.controller(self.counted_units) if path else Controller(units=self.counted_units)
        windows = path.comparators() if path else []
        continuous = bool(path) and path.sensing == "continuous"
        vout, now = start_v, 0.0
        dec, captured_valid = False, False
        count, proportional, sink, forced = 0, False, False, 0
        asserted = {name: False for name in windows}     # latched or detector outputs
        synchronizer = (False, False)
        glitching = {name: 0 for name in windows}
        events = []                             # heap of (time, order, kind, value)
        order = [0]
        times, voltages, units = [now], [vout], [0]
        decisions, counts = [], []

        def push(time, kind, value):
            order[0] += 1
            heapq.heappush(events, (time, order[0], kind, value))

        def vote(side):
            names = [name for name in windows if name[0] == side]
            return bool(names) and all(asserted[name] or glitching[name] for name in names)

        # The forced state last sent to the drivers, and when it arrives
        sent = {"state": 0, "at": 0.0}

        def update_forced(time):
            wanted = 1 if vote("low") else -1 if vote("high") else 0
            if wanted != sent["state"]:
                delay = unit.on_ns if wanted > 0 or sent["state"] < 0 else unit.off_ns
                # Keep the driver events in the order they were sent
                sent["at"] = max(sent["at"], time + GATE_NS + delay)
                sent["state"] = wanted
                push(sent["at"], "forced", wanted)

        for start, name, length in conditions.glitches:
            push(start, "glitch", (name, 1))
            push(start + length, "glitch", (name, -1))

        def detect(time):
            # Continuous detectors switch detector_ns after VOUT crosses their edge
            for name in windows:
                side, index = name
                edge = path.trip_v(side, index)
                hysteresis = path.detector_hysteresis_mv * 1e-3 / 2
                beyond = vout < edge - hysteresis if side == "low" else vout > edge + hysteresis
                within = vout > edge + hysteresis if side == "low" else vout < edge - hysteresis
                state = pending.get(name, asserted[name])
                if beyond and not state:
                    pending[name] = True
                    push(time + path.detector_ns, "window", (name, True))
                elif within and state:
                    pending[name] = False
                    push(time + path.detector_ns, "window", (name, False))

        pending = {}
        step_limit = 0.25 if continuous else 0.5

        def advance(until):
            nonlocal vout, now
            while now < until - 1e-9:
                step = min(until - now, step_limit)
                # Take a midpoint step
                vin = conditions.vin_at(now)
                load = conditions.load_at(now)
                on = (self.counted_on(count, forced) if path else count) + \
                    (self.proportional_units if proportional else 0)
                half = vout + 0.5 * step * plant.derivative(vout, vin, on, sink, load)
                vin = conditions.vin_at(now + 0.5 * step)
                load = conditions.load_at(now + 0.5 * step)
                vout += step * plant.derivative(half, vin, on, sink, load)
                now += step
                if continuous:
                    detect(now)
            times.append(now)
            voltages.append(vout)
            units.append(count)

        def settle_events(until):
            nonlocal count, proportional, sink, dec, forced
            while events and events[0][0] <= until:
                time, _, kind, value = heapq.heappop(events)
                advance(time)
                if kind == "count":
                    count = value
                elif kind == "proportional":
                    proportional = value
                elif kind == "sink":
                    sink = value
                elif kind == "dec":
                    dec = value
                elif kind == "forced":
                    forced = value
                elif kind == "window":
                    asserted[value[0]] = value[1]
                    update_forced(time)
                elif kind == "glitch":
                    glitching[value[0]] += value[1]
                    update_forced(time)
            advance(until)

        for cycle in range(cycles):
            edge = cycle * PERIOD_NS
            settle_events(edge)

            # Capture DEC and the votes for the controller
            if captured_valid:
                captured = LOW if dec else HIGH
                if path:
                    votes = (vote("low"), vote("high"))
                    if path.synchronized:
                        votes, synchronizer = synchronizer, votes
                    new_count, new_sink = controller.step(captured, *votes)
                else:
                    new_count, new_sink = controller.step(captured)
                delay = unit.on_ns if new_count > count else unit.off_ns
                push(edge + PERIOD_NS / 2 + CONTROLLER_DELAY_NS + delay, "count", new_count)
                push(edge + PERIOD_NS / 2 + CONTROLLER_DELAY_NS + SINK_DELAY_NS, "sink", new_sink)
            captured_valid = True

            # Sample VFB against VREF
            difference_mv = (plant.divider_ratio * vout - VREF_V) * 1e3 - comparator.trip_mv(conditions.code, dec)
            if sigma_mv:
                difference_mv += rng.normal(0.0, sigma_mv)
            decision = LOW if difference_mv < 0 else HIGH
            if conditions.flips.get(cycle) or conditions.flips.get((cycle, "fine")):
                decision = HIGH if decision == LOW else LOW
            decisions.append(decision)
            counts.append(controller.count)

            # Latch the decision if the comparator resolves in time
            rising = decision == LOW
            overdrive = abs(difference_mv)
            if rising != dec and comparator.resolves(overdrive, rising):
                at = edge + comparator.delay_ns(overdrive, rising)
                push(at, "dec", rising)
                push(at + (unit.on_ns if rising else unit.off_ns), "proportional", rising)

            # Sample the window on the same edge
            if path and path.sensing == "clocked":
                for name in windows:
                    side, index = name
                    trip = path.trip_v(side, index)
                    beyond = vout < trip if side == "low" else vout > trip
                    if conditions.flips.get((cycle, name)):
                        beyond = not beyond
                    window_overdrive = abs(vout - trip) * plant.divider_ratio * 1e3
                    if beyond != asserted[name] and comparator.resolves(window_overdrive, beyond):
                        push(edge + comparator.delay_ns(window_overdrive, beyond), "window", (name, beyond))

        settle_events(cycles * PERIOD_NS)
        return Waveform(np.array(times), np.array(voltages), np.array(decisions), np.array(counts),
                        np.array(units, dtype=float),
                        list(getattr(controller, "coarse_steps", [])))


def trim_code(loop, vin_v=1.8, load_ma=5.0, cycles=160, window=(450.0, 800.0)):
    """The code whose mean VOUT at 5 mA lies nearest 1.400 V, as the tester finds it.

    The search is binary in the signed code, as the benches' is, and then
    checks the neighbours of its end point.
    """
    def error(code):
        waveform = loop.run(cycles, Conditions(load_ma=load_ma, vin_v=vin_v, code=code, noise=False))
        return waveform.mean_v(*window) - TARGET_V

    low, high = -15, 15
    errors = {}
    while high - low > 1:
        middle = (low + high) // 2
        errors[middle] = error(middle)
        # A higher code raises the offset when the step is positive, which raises VOUT
        raises = loop.comparator.trim_step_mv > 0
        if (errors[middle] < 0) == raises:
            low = middle
        else:
            high = middle
    for code in (low, high):
        if code not in errors:
            errors[code] = error(code)
    return min(errors, key=lambda code: (abs(errors[code]), code)), errors
