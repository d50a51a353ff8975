"""A plain bench's .control block run on a case deck with known answers"""

import os
import shutil
import subprocess

import pytest

TIMEOUT = 120


def control_block(text, where):
    """Return the start and end of the only .control block of a deck, and its lines."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    assert len(starts) == 1 and len(ends) == 1 and starts[0] < ends[0], f"{where}: no single .control block"
    return starts[0], ends[0], lines


def compose(bench, case, edits, where):
    """Put the bench's .control block into the case deck, after the case's edits."""
    text = case.read_text()
    for old, new in edits:
        assert text.count(old) == 1, f"{old!r} is not in the case deck exactly once"
        text = text.replace(old, new)
    start, end, bench_lines = control_block(bench.read_text(), f"{where} bench")
    case_start, case_end, lines = control_block(text, f"{where} case")
    return "\n".join(lines[:case_start] + bench_lines[start:end + 1] + lines[case_end + 1:]) + "\n"


def simulate(bench, case, edits, name, folder):
    """Run the composed case on one thread and return ngspice's result."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed")
    where = bench.stem
    path = folder / f"{where}_{name}.sp"
    path.write_text(compose(bench, case, edits, where))
    print(f"{where} {name}: running ngspice", flush=True)
    return subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                          timeout=TIMEOUT, env={**os.environ, "OMP_NUM_THREADS": "1"})
