"""Generated netlists and decks match their generators."""

from pathlib import Path

import pytest
from project_modules import load

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize(
    "generator, function, target",
    [
        ("gen_passarray", "netlist", "circuits/passarray.spice"),
        ("gen_harness", "harness", "benches/harness.spice"),
        ("gen_benches", "regulator", "benches/regulator.sp"),
        ("gen_benches", "startup", "benches/startup.sp"),
        ("gen_benches", "loadstep", "benches/loadstep.sp"),
        ("gen_benches", "strike_regulator", "benches/strike_regulator.sp"),
        ("gen_benches", "supply_tone", "benches/supply_tone.sp"),
        ("gen_benches", "trim", "benches/trim.sp"),
    ],
)
def test_committed_file_matches_generator(generator, function, target):
    print(f"checking {target} against scripts/{generator}.py")
    text = getattr(load(f"scripts/{generator}.py"), function)()
    assert (ROOT / target).read_text() == text, f"{target} is stale: run scripts/{generator}.py"


def test_passarray_has_every_unit():
    text = (ROOT / "circuits" / "passarray.spice").read_text()
    passes = [line for line in text.splitlines() if line.startswith("xpass")]
    assert len(passes) == 64
    assert sum(" DEC " in line for line in text.splitlines() if line.startswith("xdp_")) == 6
    assert " m=" not in text
