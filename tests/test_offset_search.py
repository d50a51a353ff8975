"""Offset bench search against known answers"""

from pathlib import Path

import case_deck
import pytest
from case_deck import control_block
from ngspice_output import printed

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "offset.sp"
CASE = ROOT / "tests" / "cases" / "offset_measure.sp"
FIGURES = ["untrimmed_mv", "code", "trimmed_mv", "correction_mv", "correction_27_mv", "residual_27_mv",
           "divider_mv", "target_mv", "output_error_mv"]

# The bench ends each trip point on a 0.2 mV bracket
TRIP_MV = 0.11
DIFFERENCE_MV = 0.21


def simulate(name, edits, folder):
    """Run the composed case on one thread and return its exit code and figures."""
    result = case_deck.simulate(BENCH, CASE, edits, name, folder)
    return result.returncode, printed(result.stdout)


def params(offset="7.3m", ratio="0.5"):
    return [(".param offset = 7.3m lsb = 1.1m drift = 20u ratio = 0.5",
             f".param offset = {offset} lsb = 1.1m drift = 20u ratio = {ratio}")]


def expected(offset_mv, ratio, code, corner_trip_mv):
    """Figures for a die whose trip point at 27 C and 1.8 V is offset + 1.1 mV a code.

    The case corner is 1.62 V and 100 C, where a code moves the trip point by
    0.9 x 1.1 mV and the drift adds 1.46 mV. The search aims at the divider's
    VFB - VREFI at 1.400 V less the 0.2 mV loop bias.
    """
    target_mv = (ratio * (1.4 - 0.2e-3) - 0.7) * 1e3
    held_mv = offset_mv + 1.1 * code
    return {
        "untrimmed_mv": (offset_mv, TRIP_MV), "code": (code, 1e-9), "trimmed_mv": (abs(corner_trip_mv), TRIP_MV),
        "correction_mv": (0.99 * code, DIFFERENCE_MV), "correction_27_mv": (1.1 * code, DIFFERENCE_MV),
        "residual_27_mv": (held_mv, TRIP_MV), "divider_mv": ((ratio * 1.4 - 0.7) * 1e3, 1e-6),
        "target_mv": (target_mv, 1e-6),
        "output_error_mv": ((held_mv - target_mv) / ratio, TRIP_MV / ratio)}


# The same comparator behind three divider ratios: the divider's error moves the code
KNOWN = [
    ("divider_low", params(offset="7.2m", ratio="0.499"), expected(7.2, 0.499, -8, 7.2 - 7.92 + 1.46)),
    ("divider_exact", params(offset="7.2m"), expected(7.2, 0.5, -7, 7.2 - 6.93 + 1.46)),
    ("divider_high", params(offset="7.2m", ratio="0.501"), expected(7.2, 0.501, -5, 7.2 - 4.95 + 1.46)),
    ("positive_code", params(offset="-3.7m"), expected(-3.7, 0.5, 3, -3.7 + 2.97 + 1.46)),
]


@pytest.mark.parametrize("name, edits, answers", KNOWN, ids=[case[0] for case in KNOWN])
def test_known_search(name, edits, answers, tmp_path):
    code, figures = simulate(name, edits, tmp_path)
    print(f"offset {name}: {figures}", flush=True)
    assert code == 0, f"{name}: ngspice exited with {code}"
    assert sorted(figures) == sorted(FIGURES), f"{name}: figures {sorted(figures)}"
    for figure, (value, tolerance) in answers.items():
        assert figures[figure] == pytest.approx(value, abs=tolerance), f"{name}: {figure}"


# Trip points that the bench cannot find give no figures
VOID = [
    ("beyond_span", params(offset="80m")),
    ("beyond_range", params(offset="20m")),
    ("no_dec", [("bdec dec 0", "bdec unused 0")]),
]


@pytest.mark.parametrize("name, edits", VOID, ids=[case[0] for case in VOID])
def test_unfound_trip_gives_no_figures(name, edits, tmp_path):
    _, figures = simulate(name, edits, tmp_path)
    assert not set(FIGURES) & set(figures), f"{name}: printed {sorted(figures)}"


def test_case_follows_bench_sources():
    print("offset: comparing the sources that the bench alters", flush=True)
    bench = BENCH.read_text()
    case = CASE.read_text()
    for source in ["vout", "vt4", "vt3", "vt2", "vt1", "vt0", "vin", "btemp"]:
        assert any(line.split()[:1] == [source] for line in bench.splitlines()), f"bench has no {source}"
        assert any(line.split()[:1] == [source] for line in case.splitlines()), f"case has no {source}"
    _, _, lines = control_block(bench, "offset bench")
    _, _, case_lines = control_block(case, "offset case")
    saves = [line.split() for line in lines if line.split()[:1] == ["save"]]
    case_saves = [line.split() for line in case_lines if line.split()[:1] == ["save"]]
    assert saves == case_saves == [["save", "dec", "vin", "vfb", "vout", "vrefi", "temp_probe"]]
