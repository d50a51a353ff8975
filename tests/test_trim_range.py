"""Trim range bench measurement against known answers"""

import re
from pathlib import Path

import case_deck
import pytest
from case_deck import control_block
from ngspice_output import OutputError, printed

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "trim_range.sp"
CASE = ROOT / "tests" / "cases" / "trim_range_measure.sp"
FIGURES = ["range_low_mv", "range_high_mv"]

# Half the 0.1 mV bracket that the bench ends on
TOLERANCE_MV = 0.051



def simulate(name, edits, folder):
    """Run the composed case on one thread and return its figures."""
    result = case_deck.simulate(BENCH, CASE, edits, name, folder)
    assert result.returncode == 0, f"{name}: ngspice exited with {result.returncode}\n{result.stderr[-2000:]}"
    return printed(result.stdout)


def params(offset="0.37m", lsb_low="1.3m", lsb_high="1.3m", stuck="-1"):
    line = f".param offset = {offset} lsb_low = {lsb_low} lsb_high = {lsb_high} stuck = {stuck}"
    return [(".param offset = 0.37m lsb_low = 1.3m lsb_high = 1.3m stuck = -1", line)]


# Known answers: trip point at codes -15 and +15 in mV
KNOWN = [
    ("even_steps", params(), [], (0.37 - 19.5, 0.37 + 19.5)),
    ("lopsided_steps", params(offset="-0.52m", lsb_low="0.8m", lsb_high="1.45m"), [], (-0.52 - 12.0, -0.52 + 21.75)),
    ("short_range", params(offset="0.33m", lsb_low="0.89m", lsb_high="0.96m"), [], (0.33 - 13.35, 0.33 + 14.4)),
    ("sign_swapped", params(lsb_low="-1.3m", lsb_high="-1.3m"), [], (0.37 + 19.5, 0.37 - 19.5)),
    ("low_supply", params(), [(".param vdd = 1.8", ".param vdd = 1.62")], (0.37 - 19.5, 0.37 + 19.5)),
]


@pytest.mark.parametrize("name, edits, more, expected", KNOWN, ids=[case[0] for case in KNOWN])
def test_known_range(name, edits, more, expected, tmp_path):
    figures = simulate(name, edits + more, tmp_path)
    assert sorted(figures) == sorted(FIGURES), f"{name}: figures {sorted(figures)}"
    assert figures["range_low_mv"] == pytest.approx(expected[0], abs=TOLERANCE_MV)
    assert figures["range_high_mv"] == pytest.approx(expected[1], abs=TOLERANCE_MV)


# Trip points that the bench cannot find give no figures
VOID = [
    ("beyond_span_high", params(offset="40m")),
    ("beyond_span_low", params(offset="-40m")),
    ("dec_stuck_high", params(stuck="1")),
    ("dec_stuck_low", params(stuck="0")),
]


@pytest.mark.parametrize("name, edits", VOID, ids=[case[0] for case in VOID])
def test_unfound_trip_gives_no_figures(name, edits, tmp_path):
    figures = simulate(name, edits, tmp_path)
    assert not set(FIGURES) & set(figures), f"{name}: printed {sorted(figures)}"


@pytest.mark.parametrize("text", [
    "range_low_mv = nan\n",
    "range_low_mv = \n",
    "range_low_mv = $&range_low_mv\n",
    "range_low_mv = -19.1\nrange_low_mv = -19.2\n",
], ids=["nan", "blank", "unexpanded", "twice"])
def test_garbled_output_is_refused(text):
    print("trim_range garbled output", flush=True)
    with pytest.raises(OutputError):
        printed(text)


def test_case_follows_bench_sources():
    print("trim_range: comparing the sources that the bench alters", flush=True)
    bench = BENCH.read_text()
    case = CASE.read_text()
    for source in ["vout", "vt4", "vt3", "vt2", "vt1", "vt0"]:
        assert re.search(rf"^{source} ", bench, re.MULTILINE), f"bench has no source {source}"
        assert re.search(rf"^{source} ", case, re.MULTILINE), f"case has no source {source}"
    _, _, lines = control_block(bench, "trim_range bench")
    saves = [line.split() for line in lines if line.split()[:1] == ["save"]]
    assert saves == [["save", "dec", "vin", "vfb", "vout", "vrefi"]]
