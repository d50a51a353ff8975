"""Regulator bench measurements against known answers"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from ngspice_output import FIGURE, NUMBER, OutputError, printed
from project_modules import load

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TIMEOUT = 120


BENCHES = ["regulator", "startup", "loadstep", "strike_regulator", "supply_tone"]

FIGURES = {
    "regulator": ["mean_v", "ripple_mv", "supply_above_load_ua", "load_ma", "units_on", "spare_units",
                  "release_peak_v", "release_ns", "longest_run", "limit_cycles"],
    "startup": ["peak_v", "tail_min_v", "tail_max_v", "settle_ns", "light_peak_v", "light_settle_ns"],
    "loadstep": ["steps", "undershoot_mv", "overshoot_mv", "recovery_peak_v", "release_peak_v",
                 "light_supply_above_load_ua"],
    "strike_regulator": ["strikes", "strikes_changed", "excursion_mv"],
    "supply_tone": ["tone_in_mv", "tone_out_mv", "rejection_db"],
    "search": ["trim_code", "trim_error_before_mv", "trim_error_after_mv"],
    "strike_window": ["window_pct", "window_low_pct", "window_high_pct", "sensitive_low_phases",
                      "sensitive_high_phases"],
}
FIGURES["binary_search"] = FIGURES["search"]
FIGURES["loadstep_timing"] = FIGURES["loadstep"]

# case deck of each set of lines
DECKS = {"binary_search": "search"}


GENERATOR = load("scripts/gen_benches.py")


# Bench lines

def bench_lines(bench):
    return getattr(GENERATOR, bench)().splitlines()


def position(lines, block, where):
    """Return the index at which block starts inside lines."""
    for index in range(len(lines) - len(block) + 1):
        if lines[index:index + len(block)] == block:
            return index
    raise AssertionError(f"{where}: the generated bench does not run these lines")


def bench_tran(bench, measures):
    """Return the last tran line that the bench runs before the measurement lines."""
    lines = bench_lines(bench)
    index = position(lines, measures, bench)
    trans = [line for line in lines[:index] if line.split()[:1] == ["tran"]]
    assert trans, f"{bench}: no tran line before the measurement lines"
    return trans[-1]


# Load step case: twelve steps 320 ns apart from 500 ns, released 180 ns after each
LOADSTEP_FIRST = 500.0
LOADSTEP_SPACING = 320.0
LOADSTEP_HOLD = GENERATOR.STEP_HOLD_NS
LOADSTEP_STEPS = [LOADSTEP_FIRST + k * LOADSTEP_SPACING for k in range(GENERATOR.STEPS)]
LOADSTEP_STOP = LOADSTEP_STEPS[-1] + LOADSTEP_SPACING


def loadstep_level(k):
    """VOUT before step k: 1.395, 1.400 or 1.405 V in turn."""
    return 1.400 + 0.005 * (k % 3 - 1)


def loadstep_vout(dips, peaks, rises):
    """The case's VOUT source: before step k its level, a dip of dips[k] 50 ns
    after the step, a recovery peak of peaks[k] above the level at 90 ns, 3 mV
    above the level from 120 ns to the release, then rises[k] above that 30 ns
    after the release and the next level 70 ns after it (all in V)."""
    points = [(0.0, 0.0), (300.0, loadstep_level(0))]
    for k, start in enumerate(LOADSTEP_STEPS):
        level = loadstep_level(k)
        release = start + LOADSTEP_HOLD
        points += [(start, level), (start + 50, level - dips[k]), (start + 90, level + peaks[k]),
                   (start + 120, level + 0.003), (release, level + 0.003),
                   (release + 30, level + 0.003 + rises[k]), (release + 70, loadstep_level(k + 1))]
    points.append((LOADSTEP_STOP + 100, loadstep_level(len(LOADSTEP_STEPS))))
    return "vlevel vout 0 pwl(" + " ".join(f"{time:.1f}n {volts:.4f}" for time, volts in points) + ")"


def loadstep_expected(dips, peaks, rises):
    return {
        "steps": (GENERATOR.STEPS, 1e-6),
        "undershoot_mv": (max(dips) * 1e3, 0.01),
        "overshoot_mv": (max(rises) * 1e3, 0.01),
        "recovery_peak_v": (max(loadstep_level(k) + peak for k, peak in enumerate(peaks)), 1e-5),
        "release_peak_v": (max(loadstep_level(k) + 0.003 + rise for k, rise in enumerate(rises)), 1e-5),
        "light_supply_above_load_ua": (1050.0 - loadstep_level(0) / 1.4e3 * 1e6, 0.01),
    }


def loadstep_case(name, dips, peaks, rises):
    line = loadstep_vout(dips, peaks, rises)
    return known("loadstep", name, [("VLEVEL_LINE", line)], loadstep_expected(dips, peaks, rises))


def regulator_control():
    measures = GENERATOR.regulator_measures()
    return [*GENERATOR.corner_lines(), "", bench_tran("regulator", measures), "", *measures]


def startup_control():
    main = GENERATOR.startup_measures()
    light = GENERATOR.light_startup_measures()
    return [
        bench_tran("startup", main), "", *main, "",
        "* switch the case to its no-load start-up",
        "alterparam light=1",
        "reset",
        bench_tran("startup", light), "", *light,
    ]


def loadstep_control():
    measures = GENERATOR.step_measures()
    position(bench_lines("loadstep"), measures, "loadstep")
    times = [f"let step_at[{k}] = {start:.1f}n" for k, start in enumerate([*LOADSTEP_STEPS, LOADSTEP_STOP])]
    return [f"tran 100p {LOADSTEP_STOP + 100:.0f}n", f"let step_at = vector({len(times)})", *times, "", *measures]


def loadstep_timing_control():
    loop = GENERATOR.step_timing_loop()
    measures = GENERATOR.step_measures()
    position(bench_lines("loadstep"), loop, "loadstep")
    return [*GENERATOR.corner_lines(), "", *loop, "", *measures]


def strike_control():
    loop = GENERATOR.strike_loop()
    position(bench_lines("strike_regulator"), loop, "strike_regulator")
    return [*GENERATOR.corner_lines(), "", *loop]


def tone_control():
    measures = GENERATOR.tone_measures()
    return [bench_tran("supply_tone", measures), "", *measures]


def search_control():
    search = GENERATOR.search_lines()
    for bench in BENCHES:
        position(bench_lines(bench), search, bench)
    return search


def binary_search_control():
    search = GENERATOR.binary_search_lines()
    position(bench_lines("trim"), search, "trim")
    return search


def plain_control(bench):
    """Return the .control lines of a plain bench deck, split at its only analysis line."""
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    assert len(starts) == 1 and len(ends) == 1 and starts[0] < ends[0], f"{bench}: no single .control block"
    block = lines[starts[0] + 1:ends[0]]
    analyses = [index for index, line in enumerate(block) if line.split()[:1] == ["tran"]]
    assert len(analyses) == 1, f"{bench}: expected one tran line"
    return block[:analyses[0] + 1], block[analyses[0] + 1:]


def strike_window_control():
    return plain_control("strike_window")[1]


CONTROL = {
    "regulator": regulator_control,
    "startup": startup_control,
    "loadstep": loadstep_control,
    "loadstep_timing": loadstep_timing_control,
    "strike_regulator": strike_control,
    "supply_tone": tone_control,
    "search": search_control,
    "binary_search": binary_search_control,
    "strike_window": strike_window_control,
}


# Case decks

def case_deck(case):
    return (CASES / f"{DECKS.get(case, case)}_measure.sp").read_text()


def compose(case):
    """Place the generator's lines for the case at the end of the case deck's .control block."""
    deck = case_deck(case)

    lines = deck.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    assert len(starts) == 1 and len(ends) == 1 and starts[0] < ends[0], f"{case}: no single .control block"
    return "\n".join(lines[:ends[0]] + ["", *CONTROL[case]()] + lines[ends[0]:]) + "\n"


def edit(deck, old, new):
    assert deck.count(old) == 1, f"{old!r} is not in the case deck exactly once"
    return deck.replace(old, new)


def save_line(text, where):
    saves = [line.split() for line in text.splitlines() if line.split()[:1] == ["save"]]
    assert len(saves) == 1, f"{where}: expected one save line"
    return saves[0]


def simulate(case, name, edits, folder):
    """Run the case deck with the generator's lines, changed by edits, on one thread."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed")

    # Compose and edit
    deck = compose(case)
    for old, new in edits:
        deck = edit(deck, old, new)
    path = folder / f"{case}_{name}.sp"
    path.write_text(deck)

    # Run one thread
    print(f"{case} {name}: running ngspice", flush=True)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                            timeout=TIMEOUT, env={**os.environ, "OMP_NUM_THREADS": "1"})
    return result


def numeric(output):
    """Return the names of the figures printed with a finite number, ignoring garbled lines."""
    names = set()
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match and NUMBER.match(match.group(2).strip()) and math.isfinite(float(match.group(2))):
            names.add(match.group(1))
    return names


def parse(output, names):
    """Return the named figures. Raise OutputError on a missing or non-numeric figure."""
    figures = printed(output)
    missing = [name for name in names if name not in figures]
    if missing:
        raise OutputError(f"missing figures: {', '.join(missing)}")
    return {name: figures[name] for name in names}


# Parser

GOOD = """mean_v              =  1.400000e+00 from=  1.500000e-06 to=  4.500000e-06
mean_v = 1.4
ripple_mv = 10
Error: &limit_cycles: no such variable.
limit_cycles = 50
"""


def test_parser_reads_known_output():
    print("case parser known output", flush=True)
    assert parse(GOOD, ["mean_v", "ripple_mv", "limit_cycles"]) == {
        "mean_v": 1.4, "ripple_mv": 10.0, "limit_cycles": 50.0}


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("limit_cycles = 50", "limit_cycles = "),
    GOOD.replace("limit_cycles = 50", "limit_cycles ="),
    GOOD.replace("limit_cycles = 50", "limit_cycles = nan"),
    GOOD.replace("limit_cycles = 50", "limit_cycles = inf"),
    GOOD.replace("limit_cycles = 50", "limit_cycles = 5 0"),
    GOOD.replace("limit_cycles = 50", "limit_cycles = $&limit_cycles"),
    GOOD.replace("limit_cycles = 50\n", ""),
    GOOD + "ripple_mv = 12\n",
], ids=["empty", "blank_value", "no_value", "nan", "inf", "two_words", "unexpanded", "missing", "twice"])
def test_parser_rejects_bad_output(text):
    print("case parser bad output", flush=True)
    with pytest.raises(OutputError):
        parse(text, ["mean_v", "ripple_mv", "limit_cycles"])


# Case decks against the benches

@pytest.mark.parametrize("case", sorted(CONTROL))
def test_case_runs_bench_lines(case):
    print(f"{case}: finding the case's lines in the generated benches", flush=True)
    control = CONTROL[case]()
    for name in FIGURES[case]:
        assert any(re.match(rf'^\s*echo "{name} = ', line) for line in control), f"{case} does not print {name}"


@pytest.mark.parametrize("bench", BENCHES)
def test_case_saves_what_bench_saves(bench):
    print(f"{bench}: comparing the save lines", flush=True)
    bench_text = getattr(GENERATOR, bench)()
    assert save_line(case_deck(bench), f"{bench} case") == save_line(bench_text, bench)


def test_strike_window_case_runs_bench_analysis():
    print("strike_window: comparing the save and tran lines", flush=True)
    bench = plain_control("strike_window")[0]
    case = case_deck("strike_window")
    assert save_line(case, "strike_window case") == save_line("\n".join(bench), "strike_window")
    trans = [line.split() for line in case.splitlines() if line.split()[:1] == ["tran"]]
    assert trans == [bench[-1].split()], "strike_window: the case deck's tran line differs from the bench's"


# Known answers

def known(case, name, edits, expected, absent=()):
    return pytest.param(case, edits, expected, list(absent), id=f"{case}-{name}")


def settled(crossing):
    """The last 100 ps sample outside the band lies up to one step before its crossing."""
    return (crossing - 0.05, 0.06)


REGULATOR_WINDOW = {
    "mean_v": (1.400, 2e-5), "ripple_mv": (10.0, 0.01), "supply_above_load_ua": (50.0, 0.1),
    "load_ma": (10.0, 1e-3), "units_on": (37.5, 0.01), "spare_units": (GENERATOR.COUNTED - 37.5, 0.01)}
SWAPPED_RUNS = ("high_run = 3 low_run = 2", "high_run = 2 low_run = 3")
NO_HOLE = ("hole_first = 200 hole_last = 206", "hole_first = -9 hole_last = -9")
LOADSTEP_FALLING = [0.120 - 0.008 * k for k in range(12)]
LOADSTEP_RISING = [0.030 + 0.006 * k for k in range(12)]
LOADSTEP_MIDDLE = [0.040, 0.060, 0.050, 0.045, 0.130, 0.070, 0.055, 0.065, 0.050, 0.080, 0.060, 0.040]
STRIKE_PATTERN = "high_run = 2 low_run = 2 pattern = 4"
STRIKE_STEPS = "rise = 6m fall = 9m"

# The EXP strike sources set no breakpoints, so each 50 fC lands about 0.6 %
# short between the clock's own breakpoints. Excursions hold to 0.1 mV.
STRIKE_TOLERANCE = 0.1


def window(low, high):
    """Expected strike window figures for the sensitive phases of each sweep, out of 40."""
    return {"window_pct": (max(low, high) * 2.5, 1e-6), "window_low_pct": (low * 2.5, 1e-6),
            "window_high_pct": (high * 2.5, 1e-6), "sensitive_low_phases": (low, 1e-6),
            "sensitive_high_phases": (high, 1e-6)}


KNOWN = [
    # Cycles 198 to 206 low, one rise lost at 200 and 205 and one gained at 207
    known("regulator", "window_and_hole", [], {
        **REGULATOR_WINDOW, "release_peak_v": (1.46, 1e-5), "release_ns": settled(150.0),
        "longest_run": (9, 1e-6), "limit_cycles": (39, 1e-6)}),
    # Cycles 197 to 209 low, rises lost at 200 and 205
    known("regulator", "two_high_three_low", [SWAPPED_RUNS], {
        **REGULATOR_WINDOW, "longest_run": (13, 1e-6), "limit_cycles": (38, 1e-6)}),
    # One rise every 5 cycles from cycle 100 to 295
    known("regulator", "no_hole", [NO_HOLE], {"longest_run": (3, 1e-6), "limit_cycles": (40, 1e-6)}),
    # Release back through 1.37 V at 1.8 us + 100 ns x 0.02/0.05
    known("regulator", "release_exits_below", [("release_dip = 1.40", "release_dip = 1.35")], {
        "release_peak_v": (1.46, 1e-5), "release_ns": settled(340.0)}),
    # VOUT never leaves the band after 1.5 us
    known("regulator", "release_in_band", [("release_peak = 1.46", "release_peak = 1.40")], {
        "release_peak_v": (1.40, 1e-3), "release_ns": settled(0.0)}),
    known("regulator", "release_tail_outside", [("tail = 1.40", "tail = 1.36")], {
        "release_ns": (1e4, 1e-6)}),

    # Last 1.43 V crossing at 330 + 200 x 0.03/0.06 ns and last 1.43 V crossing
    # of the no-load run at 430 + 200 x 0.04/0.07 ns
    known("startup", "exits_above", [], {
        "peak_v": (1.46, 1e-5), "tail_min_v": (1.40, 1e-5), "tail_max_v": (1.40, 1e-5),
        "settle_ns": settled(400.0), "light_peak_v": (1.47, 1e-5),
        "light_settle_ns": settled(430 + 200 * 0.04 / 0.07 - 30)}),
    # Last crossings through 1.37 V, at 630 ns and at 730 ns
    known("startup", "exits_below", [("dip = 1.40 tail", "dip = 1.34 tail"), ("light_dip = 1.40", "light_dip = 1.34")], {
        "peak_v": (1.46, 1e-5), "settle_ns": settled(600.0), "light_peak_v": (1.47, 1e-5),
        "light_settle_ns": settled(700.0)}),
    # Only 1.37 V is crossed, at 30 + 300 x 1.37/1.40 ns
    known("startup", "no_overshoot", [("peak = 1.46", "peak = 1.40")], {
        "peak_v": (1.40, 1e-5), "settle_ns": settled(300 * 1.37 / 1.40)}),
    known("startup", "tails_outside", [("dip = 1.40 tail = 1.40", "dip = 1.40 tail = 1.36"), ("light_tail = 1.40", "light_tail = 1.36")], {
        "tail_min_v": (1.36, 1e-5), "tail_max_v": (1.40, 1e-5), "settle_ns": (1e4, 1e-6),
        "light_settle_ns": (1e4, 1e-6)}),

    # Worst undershoot at the first step and worst overshoot at the last, then the reverse
    loadstep_case("undershoot_first_overshoot_last", LOADSTEP_FALLING, LOADSTEP_RISING[::-1], LOADSTEP_RISING),
    loadstep_case("undershoot_last_overshoot_first", LOADSTEP_FALLING[::-1], LOADSTEP_RISING, LOADSTEP_FALLING),
    loadstep_case("worst_in_middle", LOADSTEP_MIDDLE, LOADSTEP_MIDDLE[::-1], LOADSTEP_MIDDLE[3:] + LOADSTEP_MIDDLE[:3]),

    # A limit cycle of three cycles, then of five: twelve steps with their
    # phases spread over the period, checked by test_step_phases below
    known("loadstep_timing", "period_three", [], {
        "steps": (12, 1e-6), "undershoot_mv": (100.0, 0.01), "overshoot_mv": (100.0, 0.01),
        "recovery_peak_v": (1.3, 1.5e-3), "release_peak_v": (1.4, 1e-4), "light_supply_above_load_ua": (50.0, 0.01)}),
    known("loadstep_timing", "period_five", [("high_run = 1 low_run = 2", "high_run = 2 low_run = 3")], {
        "steps": (12, 1e-6), "undershoot_mv": (100.0, 0.01), "overshoot_mv": (100.0, 0.01)}),

    # Two high and two low decisions a period, so two OUTP and two OUTN strikes
    known("strike_regulator", "worst_on_outn", [], {
        "strikes": (4, 1e-6), "strikes_changed": (4, 1e-6), "excursion_mv": (9.0, STRIKE_TOLERANCE)}),
    known("strike_regulator", "worst_on_outp", [(STRIKE_STEPS, "rise = 9m fall = 6m")], {
        "strikes": (4, 1e-6), "strikes_changed": (4, 1e-6), "excursion_mv": (9.0, STRIKE_TOLERANCE)}),
    # Five phases, and only the two high decisions can be upset
    known("strike_regulator", "outp_only", [(STRIKE_PATTERN, "high_run = 2 low_run = 3 pattern = 5"),
                                            ("flip_n = 1", "flip_n = 0")], {
        "strikes": (5, 1e-6), "strikes_changed": (2, 1e-6), "excursion_mv": (9.0, STRIKE_TOLERANCE)}),
    known("strike_regulator", "three_high_one_low", [(STRIKE_PATTERN, "high_run = 3 low_run = 1 pattern = 4")], {
        "strikes": (4, 1e-6), "strikes_changed": (4, 1e-6), "excursion_mv": (9.0, STRIKE_TOLERANCE)}),
    known("strike_regulator", "one_high_three_low", [(STRIKE_PATTERN, "high_run = 1 low_run = 3 pattern = 4"),
                                                     (STRIKE_STEPS, "rise = 9m fall = 3m")], {
        "strikes": (4, 1e-6), "strikes_changed": (4, 1e-6), "excursion_mv": (9.0, STRIKE_TOLERANCE)}),
    # Every input positive, as with the trip point moved 6 mV by the trim code:
    # the struck output follows the unstruck decision, not the input's sign
    known("strike_regulator", "trip_point_moved", [("input_offset = 0", "input_offset = 6m")], {
        "strikes": (4, 1e-6), "strikes_changed": (4, 1e-6), "excursion_mv": (9.0, STRIKE_TOLERANCE)}),
    known("strike_regulator", "no_decision_changed", [("flip_p = 1 flip_n = 1", "flip_p = 0 flip_n = 0")], {
        "strikes": (4, 1e-6), "strikes_changed": (0, 1e-6)}, absent=["excursion_mv"]),

    # Phases 0 and 39 of the first sweep and phase 39 of the second are wrong at
    # the rise that ends the struck precharge
    known("strike_window", "wrong_at_rise", [], window(2, 1)),
    # Wrong only between the falling edge and the capture edge: counted
    known("strike_window", "late_low", [("late_low = 0", "late_low = 1.8")], window(3, 1)),
    known("strike_window", "late_high", [("late_high = 0", "late_high = 1.8")], window(2, 2)),
    # Wrong at the falling edge and right again at the capture edge: not counted
    known("strike_window", "early_low", [("early_low = 0", "early_low = 1.8")], window(2, 1)),
    known("strike_window", "early_high", [("early_high = 0", "early_high = 1.8")], window(2, 1)),
    # The second sweep has more sensitive phases and gives window_pct
    known("strike_window", "high_worse", [("late_high = 0", "late_high = 1.8"), ("extra_high = 0", "extra_high = 1.8")],
          window(2, 5)),

    known("supply_tone", "tenth", [], {
        "tone_in_mv": (50.0, 0.01), "tone_out_mv": (5.0, 0.001), "rejection_db": (20.0, 0.01)}),
    known("supply_tone", "hundredth", [("out_tone = 5m out_phase = 30", "out_tone = 0.5m out_phase = 120")], {
        "tone_in_mv": (50.0, 0.01), "tone_out_mv": (0.5, 0.001), "rejection_db": (40.0, 0.02)}),

    # The search starts from a 1.62 V, 100 C case deck and holds 20 mV off at
    # any load but the search's own, so each answer shows that it ran at 27 C,
    # 1.8 V and the search load. Codes step by 1 mV.
    *[known(search, name, edits, expected) for search in ("search", "binary_search") for name, edits, expected in [
        ("last_code_better", [], {
            "trim_code": (-6, 1e-6), "trim_error_before_mv": (5.6, 0.01), "trim_error_after_mv": (-0.4, 0.01)}),
        ("previous_code_better", [("offset = 5.6m", "offset = 5.3m")], {
            "trim_code": (-5, 1e-6), "trim_error_before_mv": (5.3, 0.01), "trim_error_after_mv": (0.3, 0.01)}),
        ("positive_code", [("offset = 5.6m", "offset = -3.7m")], {
            "trim_code": (4, 1e-6), "trim_error_before_mv": (-3.7, 0.01), "trim_error_after_mv": (0.3, 0.01)}),
        ("low_end_of_range", [("offset = 5.6m", "offset = 20m")], {
            "trim_code": (-15, 1e-6), "trim_error_before_mv": (20.0, 0.01), "trim_error_after_mv": (5.0, 0.01)}),
        ("high_end_of_range", [("offset = 5.6m", "offset = -20m")], {
            "trim_code": (15, 1e-6), "trim_error_before_mv": (-20.0, 0.01), "trim_error_after_mv": (-5.0, 0.01)}),
    ]],
]


@pytest.mark.parametrize("case, edits, expected, absent", KNOWN)
def test_known_answer(case, edits, expected, absent, tmp_path, request):
    name = request.node.callspec.id.split("-", 1)[1]
    result = simulate(case, name, edits, tmp_path)
    figures = parse(result.stdout, list(expected))
    print(f"{case} {name}: {figures}", flush=True)
    assert result.returncode == 0, f"ngspice exited with {result.returncode}"
    for figure, (value, tolerance) in expected.items():
        assert abs(figures[figure] - value) <= tolerance, \
            f"{figure} = {figures[figure]}, expected {value} within {tolerance}"
    for figure in absent:
        assert figure not in printed(result.stdout), f"{figure} is printed"


# Missing or garbled input

def bad(case, name, edits, absent=None):
    return pytest.param(case, edits, absent or FIGURES[case], id=f"{case}-{name}")


BAD = [
    bad("regulator", "run_ends_before_release", [("tran 100p 2.5u", "tran 100p 2.4u")]),
    bad("regulator", "no_units", [("vunits units 0", "vunits unused 0")], ["units_on", "spare_units"]),
    bad("regulator", "no_dec", [("bdec dec 0", "bdec unused 0")], ["longest_run", "limit_cycles"]),

    bad("startup", "run_ends_before_tail", [("tran 100p 1u", "tran 100p 0.9u")]),
    bad("startup", "light_run_ends_before_tail", [("tran 100p 1.3u", "tran 100p 1.2u")],
        ["light_peak_v", "light_settle_ns"]),
    bad("startup", "no_vout", [("bvout vout 0", "bvout unused 0")]),

    bad("loadstep", "run_ends_before_last_release",
        [("VLEVEL_LINE", loadstep_vout(LOADSTEP_FALLING, LOADSTEP_FALLING, LOADSTEP_RISING)),
         (f"tran 100p {LOADSTEP_STOP + 100:.0f}n", f"tran 100p {LOADSTEP_STOP - 150:.0f}n")]),
    bad("loadstep", "no_vout", [("VLEVEL_LINE", loadstep_vout(LOADSTEP_FALLING, LOADSTEP_FALLING, LOADSTEP_RISING)
                                 .replace("vlevel vout 0", "vlevel unused 0"))]),
    bad("loadstep", "no_load_current", [("VLEVEL_LINE", loadstep_vout(LOADSTEP_FALLING, LOADSTEP_FALLING, LOADSTEP_RISING)),
                                         ("vmeter vout vload 0", "vmeter unused vload 0")],
        ["light_supply_above_load_ua"]),
    bad("loadstep_timing", "no_limit_cycle", [("high_run = 1 low_run = 2", "high_run = 3 low_run = 0")]),
    bad("loadstep_timing", "limit_cycle_stops", [("dec_stop = 20u", "dec_stop = 1.5u")]),
    bad("loadstep_timing", "no_dec", [("bdec dec 0", "bdec unused 0")]),
    bad("loadstep_timing", "no_clock", [("vclk clk 0", "vclk unused 0")]),
    bad("loadstep_timing", "no_vout", [("bvout vout 0", "bvout unused 0")]),

    bad("strike_regulator", "no_limit_cycle", [("cycle_stop = 10000", "cycle_stop = 0")]),
    bad("strike_regulator", "limit_cycle_ends_after_three_strikes", [("cycle_stop = 10000", "cycle_stop = 160")]),
    bad("strike_regulator", "no_decision_changed", [("flip_p = 1 flip_n = 1", "flip_p = 0 flip_n = 0")],
        ["excursion_mv"]),
    bad("strike_regulator", "run_ends_before_last_strikes", [("tran 100p 6u", "tran 100p 1u")]),
    bad("strike_regulator", "no_vout", [("bvout vout 0", "bvout unused 0")]),
    bad("strike_regulator", "no_dec", [("bdec dec 0", "bdec unused 0")]),
    bad("strike_regulator", "no_vfb", [("bfb vfb 0", "bfb unused 0")]),
    bad("strike_regulator", "no_clock", [("vclk clk 0", "vclk unused 0")]),

    bad("strike_window", "dec_low_in_clean_cycle", [("clean_dip = 0", "clean_dip = 1.8")]),
    bad("strike_window", "dec_high_in_clean_cycle", [("clean_bump = 0", "clean_bump = 1.8")]),
    bad("strike_window", "no_dec", [("vdec dec 0", "vdec unused 0")]),
    bad("strike_window", "no_clk", [("vclk clk 0", "vclk unused 0")]),
    bad("strike_window", "run_ends_before_last_capture", [("tran 5p 1237n 0 20p", "tran 5p 1224n 0 20p")]),

    bad("supply_tone", "run_ends_before_window", [("tran 100p 1.5u", "tran 100p 1.4u")]),
    bad("supply_tone", "no_vout", [("vharmonic vout tone_out", "vharmonic unused tone_out")],
        ["tone_out_mv", "rejection_db"]),

    *[bad(search, name, edits) for search in ("search", "binary_search") for name, edits in [
        ("dec_never_rises", [("dec_high = 1", "dec_high = 0")]),
        ("dec_stops_during_search", [("dec_stop = 10u", "dec_stop = 600n")]),
        ("no_vout", [("bvout vout 0", "bvout unused 0")]),
    ]],
]


@pytest.mark.parametrize("case, edits, absent", BAD)
def test_bad_input_gives_no_figure(case, edits, absent, tmp_path, request):
    name = request.node.callspec.id.split("-", 1)[1]
    result = simulate(case, name, edits, tmp_path)
    shown = sorted(numeric(result.stdout) & set(absent))
    print(f"{case} {name}: exit {result.returncode}, figures {shown or 'none'}", flush=True)
    assert not shown, f"{case} {name} printed {', '.join(shown)}"


# Step timing against the limit cycle

STEP_LINE = re.compile(r"^step (\d+) at (\S+) s undershoot ")


@pytest.mark.parametrize("high_run, low_run", [(1, 2), (2, 3)])
def test_step_phases(high_run, low_run, tmp_path):
    """Each step k lands k/12 of a period after a limit-cycle start, at least
    300 ns after the one before it, and the step source follows it."""
    period_ns = 5.0 * (high_run + low_run)
    edits = [("high_run = 1 low_run = 2", f"high_run = {high_run} low_run = {low_run}")]
    result = simulate("loadstep_timing", f"phases_{high_run}_{low_run}", edits, tmp_path)
    assert result.returncode == 0, f"ngspice exited with {result.returncode}"
    steps = {}
    for line in result.stdout.splitlines():
        match = STEP_LINE.match(line.strip())
        if match:
            steps[int(match.group(1))] = float(match.group(2)) * 1e9
    print(f"loadstep_timing {high_run} high {low_run} low: steps at {steps}", flush=True)
    assert sorted(steps) == list(range(GENERATOR.STEPS))

    # Starts are the first high decision of each period, taken at the edge of 2.55 ns plus whole cycles
    for k, start in steps.items():
        phase = (start - 2.55) % period_ns
        expected = k * period_ns / GENERATOR.STEPS
        assert min(abs(phase - expected), period_ns - abs(phase - expected)) < 0.02, \
            f"step {k} at {start} ns has phase {phase} ns, expected {expected} ns"
    spacing = [steps[k + 1] - steps[k] for k in range(GENERATOR.STEPS - 1)]
    floor = GENERATOR.STEP_HOLD_NS + 20 + GENERATOR.STEP_SETTLE_NS
    assert all(floor + 5 <= gap < floor + 5 + period_ns for gap in spacing), f"step spacing {spacing}"
