"""calstep_ctrl in ngspice through d_cosim"""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from project_modules import load
from test_ctrl_law import HIGH, LOW, UNITS, law

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "calstep_ctrl.sv"
WRAPPER = ROOT / "rtl" / "calstep_ctrl_cosim.sv"
HARNESS = ROOT / "benches" / "harness.spice"


GEN_HARNESS = load("scripts/gen_harness.py")
LIBRARY = ROOT / "build" / "rtl" / "calstep_ctrl.so"

SUPPLY = 1.8
PERIOD = 5e-9
FIRST_EDGE = 10e-9
RELEASE = 12e-9
APPLY = 1e-9
EDGE = 100e-12

# The order of the output vector, en[57] first
OUTPUTS = [f"en{index}" for index in range(UNITS - 1, -1, -1)] + ["dis"]
INSTANCE = "actl [clk_d rst_n_d dec_d] [" + " ".join(f"{name}_x" for name in OUTPUTS) + "] ctl"


class WaveformError(Exception):
    """Simulator output that is missing, garbled or between the logic levels."""


def read_levels(path, names, times, supply=SUPPLY):
    """Return the logic level of each named column of a wrdata table at each time."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    if table.shape[1] != 2 * len(names):
        raise WaveformError(f"{path} has {table.shape[1]} columns, expected {2 * len(names)}")
    time = table[:, 0]
    if time[0] > times[0] or time[-1] < times[-1]:
        raise WaveformError(f"{path} covers {time[0]} to {time[-1]} s, not {times[0]} to {times[-1]} s")
    levels = {}
    for column, name in enumerate(names):
        voltage = np.interp(times, time, table[:, 2 * column + 1])
        undecided = (voltage > 0.1 * supply) & (voltage < 0.9 * supply)
        if undecided.any():
            index = int(np.argmax(undecided))
            raise WaveformError(f"{name} is {voltage[index]:.3f} V at {times[index]:.3e} s")
        levels[name] = voltage > 0.5 * supply
    return levels


def pwl(points):
    return "pwl(" + " ".join(f"{time:.4e} {value:g}" for time, value in points) + ")"


def input_bridge():
    """Return the regulator harness's own input bridge model, so that the case sees its thresholds."""
    lines = [line for line in HARNESS.read_text().splitlines() if line.startswith(".model ctrl_in ")]
    if len(lines) != 1:
        raise WaveformError(f"{HARNESS} has {len(lines)} ctrl_in bridge models, expected 1")
    return lines[0]


def deck(library, decisions, output):
    """Write a plain deck that runs the controller on a decision sequence."""
    dec_points = [(0.0, 0.0)]
    level = 0.0
    for cycle, decision in enumerate(decisions):
        target = SUPPLY * decision
        if target != level:
            start = FIRST_EDGE + cycle * PERIOD + APPLY
            dec_points += [(start, level), (start + EDGE, target)]
            level = target
    stop = FIRST_EDGE + (len(decisions) + 1) * PERIOD
    analog = [f"v{name}" for name in OUTPUTS]

    lines = [
        "calstep_ctrl cosimulation bit order",
        "",
        "* Sources",
        f"vclk clk 0 pulse(0 {SUPPLY} 0 {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
        f"vrst rst_n 0 {pwl([(0, 0), (RELEASE, 0), (RELEASE + EDGE, SUPPLY)])}",
        f"vdec dec 0 {pwl(dec_points)}",
        "",
        "* Controller",
        f".param vdd={SUPPLY}",
        "aadc [clk rst_n dec] [clk_d rst_n_d dec_d] ctrl_in",
        input_bridge(),
        f'.model ctl d_cosim simulation="{library}" delay=300p',
        INSTANCE,
        "",
        "* Phase that the wrapper XORs onto every output, as the harness undoes it",
        *GEN_HARNESS.phase_lines(OUTPUTS, "", delay_ps=300),
        "",
        "adac [" + " ".join(OUTPUTS) + "] [" + " ".join(analog) + "] dac",
        f".model dac dac_bridge out_low=0 out_high={SUPPLY} out_undef={SUPPLY / 2} t_rise=100p t_fall=100p",
        "",
        "* Loads",
        *[f"r{name} {name} 0 10k" for name in analog],
        "",
        ".control",
        "set num_threads=1",
        f"tran 10p {stop:.4e}",
        f"wrdata {output} " + " ".join(f"v({name})" for name in analog),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def library():
    """Return the Verilator library that the regulator benches load."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed")
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY} is missing: run make rtl")

    # Refuse a library older than its sources, which would test the previous controller
    for source in (RTL, WRAPPER):
        if source.stat().st_mtime > LIBRARY.stat().st_mtime:
            pytest.fail(f"{LIBRARY} is older than {source.relative_to(ROOT)}: run make rtl")
    return LIBRARY.resolve()


def simulate(library, decisions, folder):
    netlist = folder / "ctrl_cosim.cir"
    output = folder / "levels.txt"
    netlist.write_text(deck(library, decisions, output.name))
    print(f"case ngspice: {len(decisions)} decisions", flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", netlist.name], cwd=folder, capture_output=True, text=True,
                                timeout=120)
    except subprocess.TimeoutExpired:
        pytest.fail("ngspice did not finish in 120 s")
    if result.returncode != 0:
        raise WaveformError(f"ngspice failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")

    # Sample each count after the falling edge that steps it, and once more before that edge
    # Both times lie a quarter period from the phase toggle that the wrapper and the harness make
    # after each rising edge.
    times = FIRST_EDGE + (np.arange(len(decisions)) + 1.75) * PERIOD
    names = [f"v{name}" for name in OUTPUTS]
    levels = read_levels(output, names, times)
    before = read_levels(output, names, times - 0.5 * PERIOD)
    reset = read_levels(output, names, np.array([RELEASE - 0.5 * PERIOD]))
    return levels, before, reset


# Waveform reader

def test_reader_known_levels(tmp_path):
    print("case reader known levels", flush=True)
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    table = np.column_stack([time, [0, 0, 1.8, 1.8], time, [1.8, 1.8, 0.0, 0.0]])
    np.savetxt(tmp_path / "table.txt", table)
    levels = read_levels(tmp_path / "table.txt", ["a", "b"], np.array([0.5e-9, 2.5e-9]))
    assert levels["a"].tolist() == [False, True]
    assert levels["b"].tolist() == [True, False]


@pytest.mark.parametrize("kind", ["missing", "garbled", "columns", "short", "undecided"])
def test_reader_rejects_bad_tables(tmp_path, kind):
    print(f"case reader {kind}", flush=True)
    path = tmp_path / "table.txt"
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    if kind == "garbled":
        path.write_text("0 0 0 1.8\n1e-9 nan? 1e-9 1.8\n")
    elif kind == "columns":
        np.savetxt(path, np.column_stack([time, time]))
    elif kind == "short":
        np.savetxt(path, np.column_stack([time, time * 0, time, time * 0])[:2])
    elif kind == "undecided":
        np.savetxt(path, np.column_stack([time, [0, 0.9, 0.9, 0], time, [0, 0, 0, 0]]))
    with pytest.raises(WaveformError):
        read_levels(path, ["a", "b"], np.array([0.5e-9, 2.5e-9]))


# Controller through d_cosim

def test_bit_order_and_law(library, tmp_path):
    decisions = [LOW, LOW, HIGH] + [LOW] * 10 + [HIGH] * 27 + [LOW] * 20 + [HIGH] * 18 + [LOW] * 2
    levels, before, reset = simulate(library, decisions, tmp_path)
    counts, discharges = law(decisions)

    print("case reset state", flush=True)
    assert not any(reset[f"v{name}"][0] for name in OUTPUTS)

    print("case thermometer order and count", flush=True)
    units = np.array([levels[f"ven{index}"] for index in range(UNITS)])
    for cycle, count in enumerate(counts):
        seen = units[:, cycle]
        assert seen[:count].all() and not seen[count:].any(), (cycle, count, np.flatnonzero(seen))
    assert levels["vdis"].tolist() == discharges

    print("case count steps at the falling edge", flush=True)
    held = np.array([before[f"ven{index}"] for index in range(UNITS)]).sum(axis=0)
    assert held.tolist() == [0] + counts[:-1]
    assert before["vdis"].tolist() == [False] + discharges[:-1]

    print("case first units", flush=True)
    first_on = [int(np.argmax(units[index])) for index in range(8)]
    assert first_on == sorted(first_on) and len(set(first_on)) == 8, first_on
    assert units[:, first_on[0]].sum() == 1 and units[0, first_on[0]]
    assert units[:, first_on[7]].sum() == 8 and units[7, first_on[7]]

    print("case discharge and eight-steps", flush=True)
    assert any(discharges) and levels["vdis"].any()
    steps = np.diff([0] + counts)
    assert 8 in steps.tolist()

    print("case discharge beside a non-zero count", flush=True)
    beside = [cycle for cycle, on in enumerate(discharges) if on and counts[cycle] > 0]
    assert beside and all(levels["vdis"][cycle] and levels["ven0"][cycle] for cycle in beside), beside
