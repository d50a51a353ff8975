"""Bench measurements against known answers"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
TIMEOUT = 120

ANALYSIS = re.compile(r"^\s*(tran|op|ac|dc|noise|pz|sens|disto)\b", re.IGNORECASE)
FIGURE = re.compile(r"^(\w+) =(.*)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")

FIGURES = {
    "decision": ["decision_ns", "decision_1mv_ns", "decision_low_ns", "decision_high_ns"],
    "light_load": ["peak_v", "startup_ns", "release_peak_v", "release_ns"],
    "loadstep": ["undershoot0_mv", "undershoot1_mv", "undershoot2_mv", "undershoot3_mv", "undershoot_mv"],
    "offset": ["untrimmed_mv", "code", "trimmed_mv", "correction_mv", "correction_27_mv", "residual_27_mv"],
    "regulator": ["mean_v", "ripple_mv", "supply_above_load_ua", "load_ma", "limit_cycles"],
    "startup": ["peak_v", "settle_ns", "tail_min_v", "tail_max_v"],
    "strike_regulator": ["envelope_mv", "excursion_mv"],
    "strike_window": ["window_pct", "sensitive_phases"],
    "supply_tone": ["tone_in_mv", "tone_out_mv", "rejection_db"],
}


class OutputError(Exception):
    """ngspice output with a figure that is missing or not a number."""


# Deck handling

def control_lines(text, where):
    """Return the lines of the only .control block and the index of its first analysis."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    assert len(starts) == 1 and len(ends) == 1 and starts[0] < ends[0], f"{where}: no single .control block"
    block = lines[starts[0] + 1:ends[0]]
    analyses = [index for index, line in enumerate(block) if ANALYSIS.match(line)]
    assert analyses, f"{where}: no analysis line inside .control"
    return block, analyses[0]


def measurement_text(bench):
    """Return the bench's own lines after its first analysis, up to .endc."""
    block, analysis = control_lines((BENCHES / f"{bench}.sp").read_text(), bench)
    text = block[analysis + 1:]
    assert any(line.strip().startswith("echo") for line in text), f"{bench}: no echo after the analysis"
    return "\n".join(text)


def save_line(text, where):
    block, analysis = control_lines(text, where)
    saves = [line.split() for line in block[:analysis] if line.split()[:1] == ["save"]]
    assert len(saves) == 1, f"{where}: expected one save line before the analysis"
    return saves[0]


def case_deck(bench):
    return (CASES / f"{bench}_measure.sp").read_text()


def edit(deck, old, new):
    assert deck.count(old) == 1, f"{old!r} is not in the case deck exactly once"
    return deck.replace(old, new)


def splice(case, text, where):
    """Place the measurement text right after the case deck's own analysis line."""
    lines = case.splitlines()
    block, analysis = control_lines(case, where)
    assert analysis == len(block) - 1, f"{where}: the analysis must be the last line inside .control"
    end = next(index for index, line in enumerate(lines) if line.strip().lower() == ".endc")
    return "\n".join(lines[:end] + text.splitlines() + lines[end:]) + "\n"


def simulate(bench, name, edits, folder):
    """Run the case deck of a bench, changed by edits, with the bench's measurement text."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed")

    # Apply the edits and splice
    case = case_deck(bench)
    for old, new in edits:
        case = edit(case, old, new)
    deck = folder / f"{bench}_{name}.sp"
    deck.write_text(splice(case, measurement_text(bench), bench))

    # Run one thread
    print(f"{bench} {name}: running ngspice", flush=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                            timeout=TIMEOUT, env={**os.environ, "OMP_NUM_THREADS": "1"})
    return result.stdout


def parse(output, names):
    """Return the printed figures by name. Raise OutputError on a missing or non-numeric figure."""
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.group(1), match.group(2).strip()
        if not NUMBER.match(value) or not math.isfinite(float(value)):
            raise OutputError(f"{name} is not a number: {value!r}")
        if name in figures:
            raise OutputError(f"{name} is printed twice")
        figures[name] = float(value)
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


# Bench text and case decks

@pytest.mark.parametrize("bench", sorted(FIGURES))
def test_case_saves_what_bench_saves(bench):
    print(f"{bench}: comparing the save lines", flush=True)
    bench_text = (BENCHES / f"{bench}.sp").read_text()
    assert save_line(case_deck(bench), f"{bench} case") == save_line(bench_text, bench)
    for name in FIGURES[bench]:
        assert re.search(rf"^\s*echo\b.*\b{name} = ", measurement_text(bench), re.MULTILINE), \
            f"{bench} does not print {name}"


# Known answers

STARTUP_PEAK = "peak = 1.46"
OFFSET = "offset = 7.3m"
DECISION_DELAYS = "low_5mv = 0.30n high_5mv = 0.25n low_1mv = 0.45n high_1mv = 0.40n"
STRIKE_PLACES = "high_at = 920n low_at = 5690n dip_at = 1020n"
LOADSTEP_DIPS = "d0 = 0.120 d1 = 0.080 d2 = 0.060 d3 = 0.040"

KNOWN = [
    # Trapezoid means over 30 whole periods, 50 DEC rises inside the window
    pytest.param("regulator", [], {
        "mean_v": (1.400, 1e-4), "ripple_mv": (10.0, 0.01), "supply_above_load_ua": (50.0, 0.1),
        "load_ma": (10.0, 1e-3), "limit_cycles": (50, 1e-6)}, id="regulator-dec_low_at_window_start"),
    pytest.param("regulator", [("dec_delay = 10n", "dec_delay = 40n")], {
        "mean_v": (1.400, 1e-4), "ripple_mv": (10.0, 0.01), "supply_above_load_ua": (50.0, 0.1),
        "load_ma": (10.0, 1e-3), "limit_cycles": (50, 1e-6)}, id="regulator-dec_high_at_window_start"),

    # Last 1.43 V crossing at 330 + 200 x 0.03/0.06 = 430 ns
    pytest.param("startup", [], {
        "peak_v": (1.46, 1e-5), "settle_ns": (400.0, 0.01), "tail_min_v": (1.40, 1e-5),
        "tail_max_v": (1.40, 1e-5)}, id="startup-exit_above_last"),
    # Last 1.37 V crossing at 530 + 200 x 0.03/0.06 = 630 ns, after the 1.43 V one at 380 ns
    pytest.param("startup", [("dip = 1.40", "dip = 1.34")], {
        "peak_v": (1.46, 1e-5), "settle_ns": (600.0, 0.01), "tail_min_v": (1.40, 1e-5),
        "tail_max_v": (1.40, 1e-5)}, id="startup-exit_below_last"),
    # Only 1.37 V is crossed, at 30 + 300 x 1.37/1.40 ns
    pytest.param("startup", [(STARTUP_PEAK, "peak = 1.40")], {
        "peak_v": (1.40, 1e-5), "settle_ns": (300 * 1.37 / 1.40, 0.01), "tail_min_v": (1.40, 1e-5),
        "tail_max_v": (1.40, 1e-5)}, id="startup-no_overshoot"),
    pytest.param("startup", [("tail = 1.40", "tail = 1.36")], {
        "peak_v": (1.46, 1e-5), "settle_ns": (1e4, 1e-6), "tail_min_v": (1.36, 1e-5),
        "tail_max_v": (1.40, 1e-5)}, id="startup-unsettled_tail"),

    # Release exits last through 1.37 V at 2900 ns
    pytest.param("light_load", [("release_dip = 1.40", "release_dip = 1.34")], {
        "peak_v": (1.46, 1e-5), "startup_ns": (400.0, 0.01), "release_peak_v": (1.47, 1e-5),
        "release_ns": (400.0, 0.01)}, id="light_load-startup_above_release_below"),
    # Release exits last through 1.43 V at 2600 + 200 x 0.04/0.07 ns
    pytest.param("light_load", [("dip = 1.40 release", "dip = 1.34 release")], {
        "peak_v": (1.46, 1e-5), "startup_ns": (600.0, 0.01), "release_peak_v": (1.47, 1e-5),
        "release_ns": (100 + 200 * 0.04 / 0.07, 0.01)}, id="light_load-startup_below_release_above"),
    pytest.param("light_load", [(STARTUP_PEAK, "peak = 1.40"), ("release_peak = 1.47", "release_peak = 1.40")], {
        "peak_v": (1.40, 1e-5), "startup_ns": (300 * 1.37 / 1.40, 0.01), "release_peak_v": (1.40, 1e-5),
        "release_ns": (0.0, 0.01)}, id="light_load-no_excursion"),

    pytest.param("loadstep", [], {
        "undershoot0_mv": (120.0, 0.01), "undershoot1_mv": (80.0, 0.01), "undershoot2_mv": (60.0, 0.01),
        "undershoot3_mv": (40.0, 0.01), "undershoot_mv": (120.0, 0.01)}, id="loadstep-worst_first"),
    pytest.param("loadstep", [(LOADSTEP_DIPS, "d0 = 0.040 d1 = 0.060 d2 = 0.080 d3 = 0.120")], {
        "undershoot0_mv": (40.0, 0.01), "undershoot1_mv": (60.0, 0.01), "undershoot2_mv": (80.0, 0.01),
        "undershoot3_mv": (120.0, 0.01), "undershoot_mv": (120.0, 0.01)}, id="loadstep-worst_last"),

    # Envelope 1.397 V to 1.403 V, dip to 1.388 V, rise to 1.402 V + spike
    pytest.param("strike_regulator", [], {
        "envelope_mv": (6.0, 0.01), "excursion_mv": (9.0, 0.01)}, id="strike_regulator-worst_first"),
    pytest.param("strike_regulator", [(STRIKE_PLACES, "high_at = 5690n low_at = 920n dip_at = 5790n")], {
        "envelope_mv": (6.0, 0.01), "excursion_mv": (9.0, 0.01)}, id="strike_regulator-worst_last"),
    pytest.param("strike_regulator", [("spike = 5m", "spike = 15m")], {
        "envelope_mv": (6.0, 0.01), "excursion_mv": (14.0, 0.01)}, id="strike_regulator-worst_above"),

    pytest.param("supply_tone", [], {
        "tone_in_mv": (50.0, 0.05), "tone_out_mv": (5.0, 0.01), "rejection_db": (20.0, 0.02)},
        id="supply_tone-tones"),

    pytest.param("decision", [], {
        "decision_ns": (0.30, 1e-3), "decision_1mv_ns": (0.45, 1e-3), "decision_low_ns": (0.30, 1e-3),
        "decision_high_ns": (0.25, 1e-3)}, id="decision-low_slower"),
    pytest.param("decision", [(DECISION_DELAYS, "low_5mv = 0.25n high_5mv = 0.30n low_1mv = 0.40n high_1mv = 0.45n")], {
        "decision_ns": (0.30, 1e-3), "decision_1mv_ns": (0.45, 1e-3), "decision_low_ns": (0.25, 1e-3),
        "decision_high_ns": (0.30, 1e-3)}, id="decision-high_slower"),

    # Trip points hold to the 100 mV / 2048 step of the bisection, code steps are 1.1 mV at 1.8 V
    # and 0.99 mV at 1.62 V, and the corner adds 73 K x 20 uV/K
    pytest.param("offset", [], {
        "untrimmed_mv": (7.3, 0.03), "code": (-7, 1e-6), "trimmed_mv": (7.3 + 1.46 - 6.93, 0.03),
        "correction_mv": (-6.93, 0.05), "correction_27_mv": (-7.7, 0.05), "residual_27_mv": (-0.4, 0.03)},
        id="offset-lower_code_held"),
    pytest.param("offset", [(OFFSET, "offset = 7.0m")], {
        "untrimmed_mv": (7.0, 0.03), "code": (-6, 1e-6), "trimmed_mv": (7.0 + 1.46 - 5.94, 0.03),
        "correction_mv": (-5.94, 0.05), "correction_27_mv": (-6.6, 0.05), "residual_27_mv": (0.4, 0.03)},
        id="offset-upper_code_held"),

    # Phases 0, 1, 20 and 39 are wrong, 4 of 40
    pytest.param("strike_window", [], {
        "window_pct": (10.0, 1e-6), "sensitive_phases": (4, 1e-6)}, id="strike_window-four_phases"),
]


@pytest.mark.parametrize("bench, edits, expected", KNOWN)
def test_known_answer(bench, edits, expected, tmp_path, request):
    name = request.node.callspec.id.split("-", 1)[1]
    figures = parse(simulate(bench, name, edits, tmp_path), FIGURES[bench])
    print(f"{bench} {name}: {figures}", flush=True)
    for figure, (value, tolerance) in expected.items():
        assert abs(figures[figure] - value) <= tolerance, \
            f"{figure} = {figures[figure]}, expected {value} within {tolerance}"


# Missing or garbled input

def bad(bench, edits, name):
    return pytest.param(bench, edits, id=f"{bench}-{name}")


BAD = [
    bad("regulator", [("vdec dec 0", "vdec unused 0")], "no_dec"),
    bad("regulator", [("tran 100p 4.5u", "tran 100p 1u")], "run_ends_before_window"),

    bad("startup", [("vramp vout 0", "vramp unused 0")], "no_vout"),
    bad("startup", [("tran 100p 2.5u", "tran 100p 1.5u")], "run_ends_before_tail"),

    bad("light_load", [("vramp vout 0", "vramp unused 0")], "no_vout"),
    bad("light_load", [("tran 100p 3.5u", "tran 100p 2u")], "run_ends_before_release"),

    bad("loadstep", [("vlevel vout 0", "vlevel unused 0")], "no_vout"),
    bad("loadstep", [(LOADSTEP_DIPS, "d0 = 0.040 d1 = 0.060 d2 = 0.080 d3 = 0.120"),
                     ("tran 100p 4.3u", "tran 100p 3u")], "run_ends_before_last_step"),

    bad("strike_regulator", [("vspike vout dip", "vspike unused dip")], "no_vout"),
    bad("strike_regulator", [(STRIKE_PLACES, "high_at = 5690n low_at = 920n dip_at = 5790n"),
                             ("tran 100p 5898n", "tran 100p 5.5u")], "run_ends_before_last_strikes"),

    bad("supply_tone", [("vtone vout level", "vtone unused level")], "no_vout"),
    bad("supply_tone", [("tran 100p 3u", "tran 100p 0.9u")], "run_ends_before_window"),

    bad("decision", [("boutp outp 0", "boutp unused 0")], "no_outp"),
    bad("decision", [("clock_delay = 1n", "clock_delay = 8n")], "third_clock_rise_after_run"),

    bad("offset", [("bdec dec 0", "bdec unused 0")], "no_dec"),
    bad("offset", [(OFFSET, "offset = 80m")], "trip_outside_span"),

    bad("strike_window", [("clean_dip = 0", "clean_dip = 1.8")], "dec_low_in_clean_cycle"),
    bad("strike_window", [("vdec dec 0", "vdec unused 0")], "no_dec"),
    bad("strike_window", [("vclk clk 0", "vclk unused 0")], "no_clk"),
    bad("strike_window", [("tran 5p 612n 0 20p", "tran 5p 300n 0 20p")], "run_ends_before_last_phases"),
]


@pytest.mark.parametrize("bench, edits", BAD)
def test_bad_input_gives_no_figure(bench, edits, tmp_path, request):
    name = request.node.callspec.id.split("-", 1)[1]
    output = simulate(bench, name, edits, tmp_path)
    with pytest.raises(OutputError) as error:
        figures = parse(output, FIGURES[bench])
        print(f"{bench} {name}: printed {figures}", flush=True)
    print(f"{bench} {name}: {error.value}", flush=True)
