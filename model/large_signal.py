"""Large-signal cases of the loop model"""

import argparse
import datetime
import json
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from model import blocks
from model.build import loop_from
from model.loop import PERIOD_NS, TARGET_V, VREF_V, Conditions, LargeSignal, ModelError
from model.make_records import RecordError, parameters_of, trim_code_of, tree
from model.records import sweep_cycles

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
EDGE_NS = 20.0
STEP_AT_NS = 1200.0
HOLD_NS = 800.0
SETTLE_BAND_MV = 20.0
SETTLED_STRETCH_NS = 100.0
LOOK_NS = 600.0
STEP_TIMINGS = 40
STARTUP_LOADS_MA = (0.0, 0.1, 1.0, 10.0)
BACK_TO_BACK_GAPS_NS = (20.0, 60.0, 100.0, 140.0, 220.0, 300.0)
LIGHT_LOADS_MA = (1.0, 0.1, 0.0)
STRIKE_SAMPLES = 40
SIGMA_SPAN = 3.5

# Longest upset of a detector's output by a 50 fC strike on any of its nodes
DETECTOR_UPSET_NS = 1.0

# Offset sigma of a window comparator at its input: the drawn fine
# comparator's pair (extracted mismatch set), and a pair of four times its area
DRAWN_SIGMA_MV = 4.77
LARGE_PAIR_SIGMA_MV = DRAWN_SIGMA_MV / 2


def ramp(start_ns, low_ma, high_ma, edge_ns=EDGE_NS):
    return lambda time: low_ma + (high_ma - low_ma) * min(1.0, max(0.0, (time - start_ns) / edge_ns))


def full_profile(at=STEP_AT_NS, hold=HOLD_NS):
    """No load, 10 mA from at in 20 ns, and no load again from at + hold."""
    up, down = ramp(at, 0.0, 10.0), ramp(at + hold, 10.0, 0.0)
    return lambda time: up(time) if time < at + hold else down(time)


def settle_ns(waveform, event_ns, stop_ns, band_mv=SETTLE_BAND_MV):
    """Time from event_ns after which VOUT stays within band_mv peak to peak until stop_ns, or infinity where
    fewer than SETTLED_STRETCH_NS are left to judge."""
    time, vout = waveform.window(event_ns, stop_ns)
    high = np.maximum.accumulate(vout[::-1])[::-1]
    low = np.minimum.accumulate(vout[::-1])[::-1]
    inside = (high - low) * 1e3 <= band_mv
    # The last point outside the band ends the settling, which must leave a settled stretch to judge
    outside = np.nonzero(~inside)[0]
    settled_from = time[0] if len(outside) == 0 else time[min(outside[-1] + 1, len(time) - 1)]
    if not inside[-1] or stop_ns - settled_from < SETTLED_STRETCH_NS:
        return math.inf
    return float(settled_from - event_ns)


def reversals(waveform, start_ns, stop_ns):
    """Coarse steps after start_ns that go against the coarse step before them."""
    steps = [direction for cycle, direction, _ in waveform.coarse_steps if start_ns <= cycle * PERIOD_NS <= stop_ns]
    return sum(1 for first, second in zip(steps, steps[1:]) if first != second)


def full_step(loop, vdd, code, flips=None, glitches=None, at=STEP_AT_NS, hold=HOLD_NS):
    """No load to 10 mA and back, each in 20 ns: undershoot, recovery peak, overshoot, settling."""
    end = at + hold + LOOK_NS
    waveform = loop.run(int(end / PERIOD_NS) + 1,
                        Conditions(load_ma=full_profile(at, hold), vin_v=vdd, code=code, noise=False,
                                   flips=flips or {}, glitches=glitches or []))
    before = waveform.mean_v(at - 200.0, at)
    time, vout = waveform.window(at, at + hold)
    lowest = int(np.argmin(vout))
    high = waveform.mean_v(at + hold - 200.0, at + hold)
    _, released = waveform.window(at + hold, end)
    return waveform, {
        "full_undershoot_mv": (before - vout.min()) * 1e3,
        "full_peak_v": float(vout[lowest:].max()),
        "full_settle_ns": settle_ns(waveform, at, at + hold),
        "full_reversals": reversals(waveform, at, at + hold),
        "release_overshoot_mv": (released.max() - high) * 1e3,
        "release_settle_ns": settle_ns(waveform, at + hold, end),
        "release_reversals": reversals(waveform, at + hold, end),
        "no_load_pp_mv": waveform.ripple_mv(at - 400.0, at),
        "ripple_10ma_mv": waveform.ripple_mv(at + hold - 300.0, at + hold),
    }


def startup(loop, vdd, code, loads=STARTUP_LOADS_MA, stop_ns=1500.0):
    """Start-up from reset: the highest peak over the loads, and the settling and reversals at 10 mA."""
    figures = {"startup_peak_v": -math.inf}
    for load_ma in loads:
        waveform = loop.run(int(stop_ns / PERIOD_NS) + 1,
                            Conditions(load_ma=load_ma, vin_v=vdd, code=code, noise=False))
        time, vout = waveform.window(0.0, stop_ns)
        figures["startup_peak_v"] = max(figures["startup_peak_v"], float(vout.max()))
        if load_ma == 10.0:
            first = np.nonzero(vout >= TARGET_V - 0.03)[0]
            if len(first) == 0:
                raise ModelError("start-up at 10 mA never reached 1.37 V")
            figures["startup_settle_ns"] = settle_ns(waveform, float(time[first[0]]), stop_ns)
            figures["startup_reversals"] = reversals(waveform, 0.0, stop_ns)
    return figures


def back_to_back(loop, vdd, code, gaps=BACK_TO_BACK_GAPS_NS):
    """The full step soon after a release, and the release soon after a full step, over several gaps."""
    def pair(first, second, gap, sign):
        # Apply the first edge at 1.2 us and the second after the gap, then take the far side of the second
        profile = lambda time: first(time) if time < STEP_AT_NS + gap else second(time)
        waveform = loop.run(int((STEP_AT_NS + gap + LOOK_NS) / PERIOD_NS) + 1,
                            Conditions(load_ma=profile, vin_v=vdd, code=code, noise=False))
        before = waveform.mean_v(STEP_AT_NS - 200.0, STEP_AT_NS)
        _, vout = waveform.window(STEP_AT_NS + gap, STEP_AT_NS + gap + LOOK_NS)
        return (before - vout.min() if sign < 0 else vout.max() - before) * 1e3

    return {
        "again_undershoot_mv": max(pair(ramp(STEP_AT_NS, 10.0, 0.0), ramp(STEP_AT_NS + gap, 0.0, 10.0), gap, -1)
                                   for gap in gaps),
        "again_overshoot_mv": max(pair(ramp(STEP_AT_NS, 0.0, 10.0), ramp(STEP_AT_NS + gap, 10.0, 0.0), gap, 1)
                                  for gap in gaps),
    }


def load_steps(loop, vdd, code, timings=STEP_TIMINGS, settle=1000.0, after=300.0):
    """1 to 5 mA in 20 ns at timings spread over one period of the 1 mA cycle: worst undershoot, highest peak."""
    calm = loop.run(int(settle / PERIOD_NS) + 200, Conditions(load_ma=1.0, vin_v=vdd, code=code, noise=False))
    period, _ = sweep_cycles(calm.decisions[-200:])
    worst = {"step_undershoot_mv": -math.inf, "step_peak_v": -math.inf, "step_settle_ns": 0.0, "step_reversals": 0}
    for index in range(timings):
        at = settle + index * period * PERIOD_NS / timings
        waveform = loop.run(int((at + after + 300.0) / PERIOD_NS) + 1,
                            Conditions(load_ma=ramp(at, 1.0, 5.0), vin_v=vdd, code=code, noise=False))
        mean = waveform.mean_v(at - 100.0, at)
        _, vout = waveform.window(at, at + after)
        lowest = int(np.argmin(vout))
        worst["step_undershoot_mv"] = max(worst["step_undershoot_mv"], (mean - vout.min()) * 1e3)
        worst["step_peak_v"] = max(worst["step_peak_v"], float(vout[lowest:].max()))
        worst["step_settle_ns"] = max(worst["step_settle_ns"], settle_ns(waveform, at, at + after + 300.0))
        worst["step_reversals"] = max(worst["step_reversals"], reversals(waveform, at, at + after + 300.0))
    return worst


def envelope_excursion_mv(struck, calm, start_ns, stop_ns, look_back_ns=50.0):
    """How far the struck run leaves the envelope of the calm run from look_back_ns before the strike on."""
    _, calm_v = calm.window(start_ns - look_back_ns, stop_ns)
    _, struck_v = struck.window(start_ns, stop_ns)
    return max(struck_v.max() - calm_v.max(), calm_v.min() - struck_v.min(), 0.0) * 1e3


def comparator_names(loop):
    return ["fine"] + [name for name in (loop.path.comparators() if loop.path else [])]


def strike_flips(cycle, name):
    return {cycle: True} if name == "fine" else {(cycle, name): True}


def strike_glitch(cycle, name):
    """A detector strike: its output asserted for its upset time, from the capture edge of the cycle."""
    return [(cycle * PERIOD_NS, name, DETECTOR_UPSET_NS)]


def strikes(loop, vdd, code):
    """Worst excursion for one wrong decision of each comparator at each sample of the settled cycles and
    of the full step and its release."""
    continuous = loop.path is not None and loop.path.sensing == "continuous"
    names = comparator_names(loop)
    results = {}

    def struck_run(cycle, name):
        if name != "fine" and continuous:
            return {"glitches": strike_glitch(cycle, name)}
        return {"flips": strike_flips(cycle, name)}

    def family(name):
        return "fine" if name == "fine" else "window"

    # Settled cycles at 10 mA and at no load
    for load in (10.0, 0.0):
        for name in names:
            key = f"strike_settled_{load:g}ma_{family(name)}_mv"
            strike_of = lambda cycle, name=name: struck_run(cycle, name)
            results[key] = max(results.get(key, 0.0), settled_strike_mv(loop, vdd, code, load, strike_of))

    # Every sample of the full step and of its release
    end = STEP_AT_NS + HOLD_NS + LOOK_NS
    conditions_of = lambda **extra: Conditions(load_ma=full_profile(), vin_v=vdd, code=code, noise=False, **extra)
    calm = loop.run(int(end / PERIOD_NS) + 1, conditions_of())
    for label, event in (("step", STEP_AT_NS), ("release", STEP_AT_NS + HOLD_NS)):
        for name in names:
            key = f"strike_{label}_{family(name)}_mv"
            for sample in range(STRIKE_SAMPLES):
                cycle = int(event / PERIOD_NS) + sample
                struck = loop.run(int(end / PERIOD_NS) + 1, conditions_of(**struck_run(cycle, name)))
                results[key] = max(results.get(key, 0.0),
                                   envelope_excursion_mv(struck, calm, cycle * PERIOD_NS, cycle * PERIOD_NS + 300.0))
    return results


def lone_decision_strikes(loop, vdd, code):
    """Strike the other voter on every sample of the 1 to 5 mA steps and of the full step where one voter of
    a side decides alone. Give the loop voters at opposite ends of their offset spread to find such samples."""
    path = loop.path
    if path is None or path.sensing == "none" or path.voters < 2:
        return {"lone_samples": 0, "strike_lone_mv": 0.0}
    settle, after = 1000.0, 300.0
    calm_cycle = loop.run(int(settle / PERIOD_NS) + 200, Conditions(load_ma=1.0, vin_v=vdd, code=code, noise=False))
    period, _ = sweep_cycles(calm_cycle.decisions[-200:])
    lone, worst = 0, 0.0
    for index in range(STEP_TIMINGS // 4):
        at = settle + index * period * PERIOD_NS / (STEP_TIMINGS // 4)
        cycles = int((at + after) / PERIOD_NS) + 1
        conditions_of = lambda at=at, **extra: Conditions(load_ma=ramp(at, 1.0, 5.0), vin_v=vdd, code=code,
                                                          noise=False, **extra)
        calm = loop.run(cycles, conditions_of())
        for cycle in range(int(at / PERIOD_NS), int((at + 100.0) / PERIOD_NS)):
            vout = float(np.interp(cycle * PERIOD_NS, calm.time_ns, calm.vout_v))
            for side in ("low", "high"):
                beyond = [(vout < path.trip_v(side, index) if side == "low" else vout > path.trip_v(side, index))
                          for index in range(path.voters)]
                if any(beyond) and not all(beyond):
                    lone += 1
                    for index, fired in enumerate(beyond):
                        if fired:
                            continue
                        if path.sensing == "continuous":
                            struck = loop.run(cycles, conditions_of(glitches=strike_glitch(cycle, (side, index))))
                        else:
                            struck = loop.run(cycles, conditions_of(flips={(cycle, (side, index)): True}))
                        worst = max(worst, envelope_excursion_mv(struck, calm, cycle * PERIOD_NS,
                                                                 cycle * PERIOD_NS + 300.0))
    return {"lone_samples": lone, "strike_lone_mv": worst}


def offset_corners(path, sigma_mv):
    """The path with every window comparator at +3.5 sigma (edges outward) and at -3.5 sigma (inward), and with
    the voters of each side split between the two. Each side's spread is referred to VOUT through its own tap."""
    if path is None or path.sensing == "none":
        return {}

    def span(side):
        edge_v = TARGET_V - path.low_edge_mv * 1e-3 if side == "low" else TARGET_V + path.high_edge_mv * 1e-3
        return SIGMA_SPAN * sigma_mv * edge_v / VREF_V

    names = path.comparators()
    return {
        "outward": replace(path, offsets_mv={name: span(name[0]) for name in names}),
        "inward": replace(path, offsets_mv={name: -span(name[0]) for name in names}),
        "split": replace(path, offsets_mv={name: (-span(name[0]) if name[1] == 0 else span(name[0]))
                                           for name in names}),
    }


def settled_strike_mv(loop, vdd, code, load, strike_of):
    """Worst excursion beyond the calm run's envelope for one strike at each sample of one period of the
    settled cycle at load; strike_of(cycle) gives the run's flips or glitches."""
    first = int(1500.0 / PERIOD_NS)
    calm = loop.run(first + 120, Conditions(load_ma=load, vin_v=vdd, code=code, noise=False))
    period, _ = sweep_cycles(calm.decisions[first - 200:first])
    worst = 0.0
    for offset in range(period):
        cycle = first + offset
        struck = loop.run(first + 80 + offset, Conditions(load_ma=load, vin_v=vdd, code=code, noise=False,
                                                          **strike_of(cycle)))
        _, calm_v = calm.window(750.0, cycle * PERIOD_NS)
        _, struck_v = struck.window(cycle * PERIOD_NS, cycle * PERIOD_NS + 300.0)
        worst = max(worst, (struck_v.max() - calm_v.max()) * 1e3, (calm_v.min() - struck_v.min()) * 1e3)
    return worst


def light_load_strikes(loop, vdd, code):
    """Worst excursion for one wrong fine decision at every sample of one period of the settled cycle at light
    loads, where one struck decision lifts VOUT furthest toward the surge edge."""
    return max(settled_strike_mv(loop, vdd, code, load, lambda cycle: {"flips": {cycle: True}})
               for load in LIGHT_LOADS_MA)


def evaluate(job):
    """Every case of one candidate at one corner, as a dictionary of figures."""
    corner, parameters, code, path, sigma_mv, with_strikes, proportional, with_offsets = job
    loop = loop_from(parameters, proportional, path)
    vdd = parameters["vdd"]
    figures = {"corner": corner, "candidate": path.name if path else "landed", "code": code,
               "proportional": proportional}
    _, full = full_step(loop, vdd, code)
    figures.update(full)
    figures.update(startup(loop, vdd, code))
    figures.update(load_steps(loop, vdd, code))
    figures.update(back_to_back(loop, vdd, code))
    ends = offset_corners(path, sigma_mv) if with_offsets else {}
    if with_strikes:
        figures.update(strikes(loop, vdd, code))
        split = ends.get("split") or offset_corners(path, sigma_mv).get("split")
        figures.update(lone_decision_strikes(loop_from(parameters, proportional, split) if split else loop, vdd,
                                             code))
        if "inward" in ends:
            figures["strike_inward_light_mv"] = light_load_strikes(loop_from(parameters, proportional,
                                                                             ends["inward"]), vdd, code)
    for end, shifted in ends.items():
        shifted_loop = loop_from(parameters, proportional, shifted)
        _, full = full_step(shifted_loop, vdd, code)
        steps = load_steps(shifted_loop, vdd, code, timings=STEP_TIMINGS // 4)
        start = startup(shifted_loop, vdd, code)
        for name in ("full_undershoot_mv", "release_overshoot_mv", "full_peak_v", "full_settle_ns",
                     "release_settle_ns", "no_load_pp_mv", "ripple_10ma_mv", "full_reversals", "release_reversals"):
            figures[f"{end}_{name}"] = full[name]
        for name in ("step_undershoot_mv", "step_peak_v", "step_reversals"):
            figures[f"{end}_{name}"] = steps[name]
        figures[f"{end}_startup_peak_v"] = start["startup_peak_v"]
        if end == "outward":
            figures.update({f"outward_{name}": value for name, value in back_to_back(shifted_loop, vdd, code).items()})
    return figures


def corner_inputs(runs, corner):
    """The block parameters of a corner's model testbench run and the trim code it found at 27 C and 1.8 V."""
    try:
        return parameters_of(Path(runs), corner, corner), trim_code_of(Path(runs), corner)
    except RecordError as error:
        raise ModelError(str(error)) from None


def run_all(runs, candidates, workers, with_strikes=True, corners=CORNERS, with_offsets=True):
    """Evaluate each (path, proportional units, window offset sigma) candidate at every corner."""
    jobs = []
    for corner in corners:
        parameters, code = corner_inputs(runs, corner)
        for path, proportional, sigma_mv in candidates:
            jobs.append((corner, parameters, code, path, sigma_mv, with_strikes, proportional, with_offsets))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        results = []
        for figures in pool.map(evaluate, jobs):
            print(f"large signal: {figures['candidate']} at {figures['corner']} done", flush=True)
            results.append(figures)
    return results


# The chosen path: a continuous-time detector on each side of the window
CHOSEN = LargeSignal("droop_detector", sensing="continuous", voters=1, low_edge_mv=60.0, high_edge_mv=66.0,
                     detector_ns=3.0, group_up=24, group_down=60, coarse=8, captures=2, synchronized=True,
                     holdoff=3, lockout=0, halving=False, rearm=False, reset_armed=False)
CHOSEN_PROPORTIONAL = 4


def candidates():
    """The landed design and the four candidates, each at the settings that served it best in the model."""
    damped = dict(rearm=False, reset_armed=False, holdoff=3, lockout=24)
    return [
        (None, 6, DRAWN_SIGMA_MV),
        (LargeSignal("window_coarse", low_edge_mv=60.0, high_edge_mv=66.0, coarse=32, **damped), 6, DRAWN_SIGMA_MV),
        (LargeSignal("window_group", low_edge_mv=60.0, high_edge_mv=66.0, group_up=32, group_down=32, coarse=16,
                     **damped), 6, DRAWN_SIGMA_MV),
        (LargeSignal("window_group_large_pair", low_edge_mv=45.0, high_edge_mv=50.0, group_up=32, group_down=32,
                     coarse=16, **damped), 6, LARGE_PAIR_SIGMA_MV),
        (LargeSignal("adaptive_arming", sensing="none", adaptive=True, coarse=8, holdoff=1, lockout=8, rearm=False,
                     reset_armed=True), 6, DRAWN_SIGMA_MV),
        (replace(CHOSEN, name="droop_detector_three_equal", equal_decisions=3), CHOSEN_PROPORTIONAL, DRAWN_SIGMA_MV),
        (CHOSEN, CHOSEN_PROPORTIONAL, DRAWN_SIGMA_MV),
    ]


TABLES = [
    ("Events at the nominal window edges",
     [("full_undershoot_mv", "No load to 10 mA, under (mV)", "{:.0f}"),
      ("release_overshoot_mv", "10 mA to no load, over (mV)", "{:.0f}"),
      ("step_undershoot_mv", "1 to 5 mA, worst under (mV)", "{:.0f}"),
      ("step_peak_v", "Recovery peak (V)", "{:.3f}"),
      ("startup_peak_v", "Start-up peak, 0 to 10 mA (V)", "{:.3f}"),
      ("again_undershoot_mv", "10 mA again 20 to 300 ns after a release, under (mV)", "{:.0f}"),
      ("again_overshoot_mv", "Release 20 to 300 ns after a step, over (mV)", "{:.0f}"),
      ("full_settle_ns", "Within 20 mV after the step (ns)", "{:.0f}"),
      ("release_settle_ns", "Within 20 mV after the release (ns)", "{:.0f}"),
      ("coarse_reversals", "Coarse reversals", "{:.0f}"),
      ("ripple_10ma_mv", "Ripple at 10 mA (mV)", "{:.1f}"),
      ("no_load_pp_mv", "No-load cycle (mV)", "{:.1f}")]),
    ("Strikes",
     [("strike_settled_10ma_fine_mv", "Fine, settled 10 mA (mV)", "{:.1f}"),
      ("strike_settled_0ma_fine_mv", "Fine, settled no load (mV)", "{:.1f}"),
      ("strike_event_fine_mv", "Fine, full step and release (mV)", "{:.1f}"),
      ("strike_settled_window_mv", "Path, settled (mV)", "{:.1f}"),
      ("strike_event_window_mv", "Path, full step and release (mV)", "{:.1f}"),
      ("strike_lone_mv", "Path, next to a lone decision (mV)", "{:.1f}"),
      ("strike_inward_light_mv", "Fine, 0 to 1 mA, window inward (mV)", "{:.1f}")]),
    ("Window comparators at the ends of their offset spread",
     [("outward_full_undershoot_mv", "Outward: no load to 10 mA (mV)", "{:.0f}"),
      ("outward_release_overshoot_mv", "Outward: 10 mA to no load (mV)", "{:.0f}"),
      ("outward_startup_peak_v", "Outward: start-up peak (V)", "{:.3f}"),
      ("outward_again_undershoot_mv", "Outward: 10 mA again after a release (mV)", "{:.0f}"),
      ("inward_ripple_10ma_mv", "Inward: ripple at 10 mA (mV)", "{:.1f}"),
      ("inward_no_load_pp_mv", "Inward: no-load cycle (mV)", "{:.1f}"),
      ("inward_step_peak_v", "Inward: recovery peak (V)", "{:.3f}"),
      ("offset_reversals", "Coarse reversals at either end", "{:.0f}"),
      ("split_full_undershoot_mv", "Split: no load to 10 mA (mV)", "{:.0f}")]),
]


def summarize(figures):
    """Join the figures that the tables give as one column."""
    figures = dict(figures)
    figures["coarse_reversals"] = max(figures[name] for name in ("full_reversals", "release_reversals",
                                                                 "startup_reversals", "step_reversals"))
    figures["strike_event_fine_mv"] = max(figures.get("strike_step_fine_mv", math.nan),
                                          figures.get("strike_release_fine_mv", math.nan))
    for kind in ("settled", "event"):
        names = ([f"strike_settled_{load}ma_window_mv" for load in ("10", "0")] if kind == "settled"
                 else ["strike_step_window_mv", "strike_release_window_mv"])
        values = [figures[name] for name in names if name in figures]
        if values:
            figures[f"strike_{kind}_window_mv"] = max(values)
    ends = [figures[f"{end}_{name}"] for end in ("outward", "inward", "split")
            for name in ("full_reversals", "release_reversals", "step_reversals") if f"{end}_{name}" in figures]
    if ends:
        figures["offset_reversals"] = max(ends)
    return figures


def report(results, run_name):
    """The comparison as reStructuredText tables, one row for each candidate and corner."""
    lines = [".. Generated by python3 -m model.large_signal (model/large_signal.py); rerun it rather than editing "
             "this file.", "",
             f"Loop model figures on the block runs of each corner ({run_name}). A blank cell is a figure that "
             "the candidate has no part for. Settling times of inf never came within 20 mV peak to peak.", ""]
    for title, columns in TABLES:
        lines += [title, "^" * len(title), "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - Candidate", "     - Corner"] + [f"     - {label}" for _, label, _ in columns]
        for figures in sorted((summarize(entry) for entry in results),
                              key=lambda entry: (entry["order"], CORNERS.index(entry["corner"]))):
            cells = []
            for name, _, form in columns:
                value = figures.get(name)
                cells.append("" if value is None or (isinstance(value, float) and math.isnan(value))
                             else form.format(value))
            lines += [f"   * - {figures['candidate']}", f"     - {figures['corner']}"]
            lines += [f"     - {cell}" for cell in cells]
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the large-signal candidates in the loop model.")
    parser.add_argument("runs", type=Path, help="folder of the model testbench runs of make model")
    parser.add_argument("--report", type=Path, default=Path(__file__).resolve().parent.parent / "doc" /
                        "large_signal_candidates.rst")
    parser.add_argument("--workers", type=int, default=min(4, os.cpu_count() or 1))
    arguments = parser.parse_args(argv)
    try:
        run_name = f"make model, tree {tree()}, {datetime.date.today().isoformat()}"
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    try:
        chosen = candidates()
        results = run_all(arguments.runs, chosen, arguments.workers)
    except (ModelError, blocks.BlockError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    names = [path.name if path else "landed" for path, _, _ in chosen]
    for entry in results:
        entry["order"] = names.index(entry["candidate"])
    arguments.report.write_text(report(results, run_name))
    (Path(arguments.runs) / "large_signal.json").write_text(json.dumps(results, indent=1, default=float))
    print(f"wrote {arguments.report}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
