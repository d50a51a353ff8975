"""Block parameter runs of the loop model: parsing, fits and the parameter file"""

import json
import math
import subprocess

import numpy as np
import pytest
from project_modules import load

blocks = load("model/blocks.py")

# The ramp crosses 0.5 V once in the run, so the second measure fails
FAILED_MEASURE_DECK = """* Failed measure after a good one
v1 a 0 pulse(0 1 1n 1n 1n 1n 10n)
r1 a 0 1k
.control
set num_threads=1
tran 0.1n 5n
let first = -999
meas tran first when v(a)=0.5 rise=1
let second = -999
meas tran second when v(a)=0.5 rise=3
echo calstep first $&first
echo calstep second $&second
echo calstep end
.endc
.end
"""


def valid_parameters():
    """A parameter set of typical size, with a unit current that falls linearly to zero at VIN."""
    vout = [round(1.0 + 0.01 * step, 2) for step in range(81)]
    return {
        "offset_mv": 0.325, "trim_step_mv": 0.825, "hysteresis_mv": 0.2,
        "delay": {"overdrive_mv": [0.5, 1.0, 2.0, 5.0, 10.0, 20.0, 50.0, 200.0],
                  "clk_to_dec_rise_ns": [1.67, 1.61, 1.57, 1.51, 1.48, 1.46, 1.45, 1.40],
                  "clk_to_dec_fall_ns": [1.61, 1.54, 1.48, 1.38, 1.30, 1.22, 1.07, 0.70]},
        "clk_to_out_ns": 0.98, "noise_uv_rms": 263.0, "noise_method": "input pair held in evaluation",
        "unit": {"vout_v": vout,
                 "current_ma": [0.55 * (1.8 - value) for value in vout],
                 "current_low_ma": [0.55 * (1.75 - value) for value in vout],
                 "current_high_ma": [0.55 * (1.85 - value) for value in vout],
                 "leakage_ma": 6e-7, "array_ma_1v37": 19.9},
        "unit_on_ns": 0.07, "unit_off_ns": 0.05, "cout_pf": 606.7, "cout_1mhz_pf": 606.7, "outcap_pf": 606.0,
        "divider_ratio": 0.5, "divider_ua": 19.5, "sink_ma": 0.94, "sink_off_ua": 2e-6,
        "vdd": 1.8, "temp": 27.0, "corner": "tt",
    }


VDD = 1.8
TRIPS_V = {True: 0.3e-3, False: 0.5e-3}
CYCLES = blocks.delay_cycles([1.0, 5.0], 5.0)

# measured cycle: (output, other output, DEC) in ps from the rising CLK edge, input in mV, DEC before
DECISIONS = {
    2: (1100.0, 11000.0, 1600.0, -0.7, 0.0),
    4: (1150.0, 11000.0, 1550.0, 1.5, 1.8),
    6: (1000.0, 11000.0, 1500.0, -4.7, 0.0),
    8: (950.0, 11000.0, 1380.0, 5.5, 1.8),
}
INTEGRATION_PS = {6: 800.0, 8: 820.0}

OFFSET_LINES = [
    "calstep ratio 0.5",
    "calstep vrefi 0.7",
    "calstep trip 0 0.0003 0.00035",
    "calstep trip 1 0.001325 0.001375",
    "calstep trip -1 -0.000325 -0.000275",
    "calstep held 2 0.000275 0.000325",
    "calstep held -2 0.000475 0.000525",
]


def delay_text(decisions=DECISIONS, integration=INTEGRATION_PS):
    lines = ["Circuit: * delay", "r2 = 1.1e-08"]
    for index, (output, other, dec, input_mv, dec_start) in decisions.items():
        start = 1e-9 + 5e-9 * index
        times = [2500.0, 5000.0, output, other, dec]
        absolute = " ".join(f"{start + time * 1e-12:.6g}" for time in times)
        lines.append(f"calstep cycle {index} {start:.6g} {absolute} {0.7 + input_mv * 1e-3:.6g} 0.7 {dec_start}")
        lines.append(f"calstep timing {index} " + " ".join(f"{time:g}" for time in times) + f" {input_mv} {dec_start}")
    for index, time in integration.items():
        lines.append(f"calstep integration {index} {1e-9 + 5e-9 * index + time * 1e-12:.6g} {time}")
    return "\n".join(lines + ["calstep end"]) + "\n"


def delays(text):
    return blocks.delays_from_markers(blocks.read_markers(text, "delay"), CYCLES, TRIPS_V, VDD)


def test_markers_known_answer():
    print("case markers among ngspice output", flush=True)
    text = "Note: No compatibility mode selected!\ncalstep ratio 0.5\nx = 3\ncalstep trip 0 -4.5E-04 -4e-4\n" \
           "calstep trip 1 1 2\ncalstep spectrum\ncalstep end\n"
    markers = blocks.read_markers(text, "case")
    assert markers == {"ratio": [(0.5,)], "trip": [(0.0, -4.5e-4, -4e-4), (1.0, 1.0, 2.0)], "spectrum": [()]}
    assert blocks.one_marker(markers, "ratio", 1, "case") == (0.5,)
    with pytest.raises(blocks.BlockError):
        blocks.one_marker(markers, "trip", 3, "case")
    with pytest.raises(blocks.BlockError):
        blocks.one_marker(markers, "ratio", 2, "case")


@pytest.mark.parametrize("text", [
    "calstep ratio 0.5\n",
    "calstep ratio 0.5.1\ncalstep end\n",
    "calstep ratio 0,5\ncalstep end\n",
    "calstep cycle 2 1.1e-08 -999 1.6e-08\ncalstep end\n",
    "calstep ratio nan\ncalstep end\n",
    "calstep ratio inf\ncalstep end\n",
    "calstep\ncalstep end\n",
], ids=["no_end", "garbled", "comma", "failed_measure", "nan", "inf", "no_key"])
def test_bad_markers_fail(text):
    print("case bad marker output", flush=True)
    with pytest.raises(blocks.BlockError):
        blocks.read_markers(text, "case")


def test_ngspice_errors_fail():
    print("case ngspice error lines", flush=True)
    blocks.check_log("Note: Simulation executed from .control section\nNo. of Data Rows : 71\n", "case")
    for line in ["Error: measure  t2  when(WHEN) : out of interval", " meas tran t2 when v(a)=0.5 rise=3 failed!",
                 "doAnalyses: TRAN:  Timestep too small", "Warning: singular matrix:  check node a",
                 "run simulation(s) aborted", "Error: unknown subckt: x1 a b nosuch"]:
        with pytest.raises(blocks.BlockError):
            blocks.check_log(f"Circuit: * case\n{line}\n", "case")


def test_failed_measure_in_ngspice(tmp_path):
    print("case a failed measure in a short ngspice run", flush=True)
    deck = tmp_path / "failed_measure.sp"
    deck.write_text(FAILED_MEASURE_DECK)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    text = result.stdout + result.stderr
    assert "calstep first 1.5E-09" in text
    with pytest.raises(blocks.BlockError, match="measure failed"):
        blocks.read_markers(text, "case")
    with pytest.raises(blocks.BlockError):
        blocks.check_log(text, "case")


def test_fill():
    print("case deck placeholders", flush=True)
    template = "vout VOUT 0 @LEVEL@\nalter @vout[pwl] = [ 0 1 ]\n.include @HEADER@\n"
    text = blocks.fill(template, {"LEVEL": 1.4, "HEADER": "/tmp/h.spice", "OTHER": 1})
    assert text == "vout VOUT 0 1.4\nalter @vout[pwl] = [ 0 1 ]\n.include /tmp/h.spice\n"
    with pytest.raises(blocks.BlockError):
        blocks.fill(template, {"LEVEL": 1.4})


@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_offset_known_answer(order):
    print(f"case offset, trim step and hysteresis, {order}", flush=True)
    lines = OFFSET_LINES if order == "forward" else OFFSET_LINES[::-1]
    offset = blocks.offset_from_markers(blocks.read_markers("\n".join(lines + ["calstep end"]), "case"))
    assert offset["offset_mv"] == pytest.approx(0.325)
    assert offset["trim_step_mv"] == pytest.approx(0.825)
    assert offset["hysteresis_mv"] == pytest.approx(0.2)
    assert offset["trips_v"][True] == pytest.approx(0.3e-3)
    assert offset["trips_v"][False] == pytest.approx(0.5e-3)
    assert offset["ratio"] == 0.5 and offset["vrefi"] == 0.7


def test_trim_step_sign_and_hysteresis_sign():
    print("case swapped codes and swapped held searches", flush=True)
    lines = [line.replace("trip 1 ", "trip x ").replace("trip -1 ", "trip 1 ").replace("trip x ", "trip -1 ")
             .replace("held 2 ", "held x ").replace("held -2 ", "held 2 ").replace("held x ", "held -2 ")
             for line in OFFSET_LINES]
    offset = blocks.offset_from_markers(blocks.read_markers("\n".join(lines + ["calstep end"]), "case"))
    assert offset["trim_step_mv"] == pytest.approx(-0.825)
    assert offset["hysteresis_mv"] == pytest.approx(-0.2)


@pytest.mark.parametrize("change", [
    ("calstep trip 0 0.0003 0.00035", "calstep trip 0 0.02555 0.0256"),
    ("calstep trip 1 0.001325 0.001375", "calstep trip 1 0.003475 0.003525"),
    ("calstep trip 0 0.0003 0.00035", "calstep trip 0 0.0003 0.0004"),
    ("calstep trip -1 -0.000325 -0.000275", "calstep trip 1 -0.000325 -0.000275"),
    ("calstep held -2 0.000475 0.000525", "calstep held -2 0.000475"),
    ("calstep ratio 0.5", ""),
], ids=["span_end", "side_span_end", "wide_bracket", "code_twice", "short_marker", "no_ratio"])
def test_bad_offset_fails(change):
    print("case bad offset search", flush=True)
    lines = [line.replace(*change) if line == change[0] else line for line in OFFSET_LINES]
    markers = blocks.read_markers("\n".join(lines + ["calstep end"]), "case")
    with pytest.raises(blocks.BlockError):
        blocks.offset_from_markers(markers)


def test_delay_cycles_set_dec_before_each_decision():
    print("case delay run order", flush=True)
    cycles = blocks.delay_cycles()
    measured = [(rising, overdrive) for rising, overdrive, taken in cycles if taken]
    assert sorted(measured) == sorted((rising, overdrive) for rising in (True, False)
                                      for overdrive in blocks.OVERDRIVES_MV)
    for index, (rising, _, taken) in enumerate(cycles):
        if taken:
            assert cycles[index - 1][0] != rising
            assert any(later[0] == rising for later in cycles[index + 1:])
            assert any(later[0] != rising for later in cycles[index + 1:])


def test_rail_levels_known_answer():
    print("case VOUT steps about each trip point", flush=True)
    pwl = blocks.rail_pwl([(True, 5.0, False), (False, 1.0, True)], TRIPS_V, 0.5, 0.7).split()
    assert [float(word.rstrip("n")) for word in pwl[::2]] == pytest.approx([0.0, 4.45, 4.55])
    # (0.7 + 0.3 mV - 5 mV)/0.5 and (0.7 + 0.5 mV + 1 mV)/0.5
    assert [float(word) for word in pwl[1::2]] == pytest.approx([1.3906, 1.3906, 1.403])


def test_delays_known_answer():
    print("case delay table", flush=True)
    delay, output_ns, integration_ns, input_error_mv, wrong = delays(delay_text())
    assert delay == {"overdrive_mv": [1.0, 5.0], "clk_to_dec_rise_ns": [pytest.approx(1.6), pytest.approx(1.5)],
                     "clk_to_dec_fall_ns": [pytest.approx(1.55), pytest.approx(1.38)]}
    assert output_ns == pytest.approx(1.0)
    assert integration_ns == pytest.approx(0.81)
    # inputs of -0.7, 1.5, -4.7 and 5.5 mV against the trip points and overdrives
    assert input_error_mv == (pytest.approx(0.0), pytest.approx(0.0))
    assert wrong == []


@pytest.mark.parametrize("order", ["rise_slower", "fall_slower"])
def test_clk_to_output_takes_the_slower_edge(order):
    print(f"case CLK to output, {order}", flush=True)
    decisions = dict(DECISIONS)
    slow = 6 if order == "rise_slower" else 8
    decisions[slow] = (1200.0,) + decisions[slow][1:]
    _, output_ns, _, _, _ = delays(delay_text(decisions))
    assert output_ns == pytest.approx(1.2)


def test_unresolved_decisions_are_null():
    print("case unresolved and wrong-way decisions", flush=True)
    decisions = dict(DECISIONS)
    decisions[2] = (2600.0, 11000.0, 5100.0, -0.7, 0.0)     # output after CLK falls
    decisions[4] = (1150.0, 11000.0, 5200.0, 1.5, 1.8)      # DEC in the next cycle
    delay, _, _, _, wrong = delays(delay_text(decisions))
    assert delay["clk_to_dec_rise_ns"][0] is None
    assert delay["clk_to_dec_fall_ns"][0] is None
    assert wrong == []

    decisions = dict(DECISIONS)
    decisions[4] = (11000.0, 1300.0, 16000.0, 0.6, 1.8)     # OUTN fell, DEC stays high
    delay, _, _, input_error_mv, wrong = delays(delay_text(decisions))
    assert delay["clk_to_dec_fall_ns"] == [None, pytest.approx(1.38)]
    assert delay["clk_to_dec_rise_ns"] == [pytest.approx(1.6), pytest.approx(1.5)]
    assert wrong == [(False, 1.0)]
    assert input_error_mv[0] == pytest.approx(-0.9)


@pytest.mark.parametrize("case", ["dec_not_set", "missing_cycle", "reference_unresolved", "no_integration",
                                  "integration_before_edge", "short_timing"])
def test_bad_delay_run_fails(case):
    print(f"case bad delay run, {case}", flush=True)
    decisions, integration = dict(DECISIONS), dict(INTEGRATION_PS)
    text = None
    if case == "dec_not_set":
        decisions[6] = decisions[6][:4] + (1.8,)
    elif case == "missing_cycle":
        del decisions[4]
    elif case == "reference_unresolved":
        decisions[8] = (2700.0, 11000.0, 2900.0, 5.5, 1.8)
    elif case == "no_integration":
        del integration[8]
    elif case == "integration_before_edge":
        integration[6] = -5.0
    else:
        text = delay_text().replace("calstep timing 4 2500 5000 1150", "calstep timing 4 2500 5000")
    with pytest.raises(blocks.BlockError):
        delays(text or delay_text(decisions, integration))


def test_integrated_noise_known_answer():
    print("case noise of a white density", flush=True)
    frequency = np.logspace(3, 14, 2201)
    density = np.full_like(frequency, 10e-9)
    # 10 nV/sqrt(Hz) over 1/(2 x 1 ns) = 500 MHz is 224 uV
    assert blocks.integrated_noise(frequency, density, 1e-9) == pytest.approx(223.6e-6, rel=0.01)
    assert blocks.integrated_noise(frequency, density, 0.5e-9) == pytest.approx(316.2e-6, rel=0.01)
    assert blocks.integrated_noise(frequency, 2 * density, 1e-9) == pytest.approx(447.2e-6, rel=0.01)


@pytest.mark.parametrize("case", ["nan", "falling", "negative_density", "zero_time", "short"])
def test_bad_noise_input_fails(case):
    print(f"case bad noise input, {case}", flush=True)
    frequency, density, integration = np.logspace(6, 10, 41), np.full(41, 1e-8), 1e-9
    if case == "nan":
        density[3] = math.nan
    elif case == "falling":
        frequency = frequency[::-1]
    elif case == "negative_density":
        density[0] = -1e-9
    elif case == "zero_time":
        integration = 0.0
    else:
        frequency, density = frequency[:1], density[:1]
    with pytest.raises(blocks.BlockError):
        blocks.integrated_noise(frequency, density, integration)


def write_sweeps(folder, grid, unit_a=lambda vout: 0.3e-3 * (1.8 - vout), leakage_a=1e-9):
    for index, label in enumerate(("low", "mid", "high")):
        for state in ("off", "on"):
            current = leakage_a + (unit_a(grid) * (1 + 0.1 * (index - 1)) if state == "on" else 0 * grid)
            rows = [f" {vout:.8e} {value:.8e}" for vout, value in zip(grid, current)]
            (folder / f"sweep_{label}_{state}.txt").write_text(" v-sweep i(vout)\n" + "\n".join(rows) + "\n")


def test_unit_current_known_answer(tmp_path):
    print("case unit current less the all-off current", flush=True)
    grid = blocks.vout_grid()
    write_sweeps(tmp_path, grid)
    currents, leakage_ma = blocks.unit_from_sweeps(tmp_path, grid)
    at_dc = int(np.argmin(abs(grid - 1.4)))
    assert len(grid) == 81 and grid[at_dc] == pytest.approx(1.4)
    assert currents["mid"][at_dc] == pytest.approx(0.12)
    assert currents["low"][at_dc] == pytest.approx(0.108)
    assert currents["high"][at_dc] == pytest.approx(0.132)
    assert leakage_ma == pytest.approx(1e-6)


@pytest.mark.parametrize("case", ["missing", "garbled", "short", "other_grid"])
def test_bad_sweeps_fail(tmp_path, case):
    print(f"case bad sweep file, {case}", flush=True)
    grid = blocks.vout_grid()
    write_sweeps(tmp_path, grid)
    path = tmp_path / "sweep_high_on.txt"
    lines = path.read_text().splitlines()
    if case == "missing":
        path.unlink()
    elif case == "garbled":
        lines[5] = lines[5].replace("e-", "x-")
        path.write_text("\n".join(lines) + "\n")
    elif case == "short":
        path.write_text("\n".join(lines[:-1]) + "\n")
    else:
        write_sweeps(tmp_path, grid + 0.005)
    with pytest.raises(blocks.BlockError):
        blocks.unit_from_sweeps(tmp_path, grid)


def write_parameters(folder, parameters):
    path = folder / "model_parameters.json"
    path.write_text(json.dumps(parameters, indent=1))
    return path


def test_parameter_file_loads(tmp_path):
    print("case a whole parameter file", flush=True)
    parameters = blocks.load_parameters(write_parameters(tmp_path, valid_parameters()))
    assert parameters == valid_parameters()
    figures = blocks.figures(parameters)
    assert figures["unit_ma"] == pytest.approx(0.22)
    assert figures["unit_low_ma"] == pytest.approx(0.1925)
    assert figures["unit_high_ma"] == pytest.approx(0.2475)
    assert figures["dec_rise_5mv_ns"] == 1.51 and figures["dec_fall_1mv_ns"] == 1.54

    # a null delay is allowed and leaves its figure out
    parameters["delay"]["clk_to_dec_fall_ns"][1] = None
    assert blocks.load_parameters(write_parameters(tmp_path, parameters))["delay"]["clk_to_dec_fall_ns"][1] is None
    assert "dec_fall_1mv_ns" not in blocks.figures(parameters)


def spoil(parameters, case):
    if case == "missing_key":
        del parameters["cout_pf"]
    elif case == "missing_unit_key":
        del parameters["unit"]["leakage_ma"]
    elif case == "unknown_key":
        parameters["cout_nf"] = 0.6
    elif case == "text_number":
        parameters["offset_mv"] = "0.325"
    elif case == "null_number":
        parameters["noise_uv_rms"] = None
    elif case == "boolean":
        parameters["divider_ratio"] = True
    elif case == "farads":
        parameters["cout_pf"] = 6.07e-10
    elif case == "volts":
        parameters["noise_uv_rms"] = 2.6e-4
    elif case == "short_list":
        parameters["unit"]["current_high_ma"].pop()
    elif case == "vout_falling":
        parameters["unit"]["vout_v"].reverse()
    elif case == "coarse_grid":
        for name in ("vout_v", "current_ma", "current_low_ma", "current_high_ma"):
            parameters["unit"][name] = parameters["unit"][name][::2]
    elif case == "overdrive_repeated":
        parameters["delay"]["overdrive_mv"][1] = parameters["delay"]["overdrive_mv"][0]
    elif case == "delay_text":
        parameters["delay"]["clk_to_dec_rise_ns"][2] = "slow"
    elif case == "delay_seconds":
        parameters["delay"]["clk_to_dec_rise_ns"][2] = 1.5e-9
    elif case == "empty_method":
        parameters["noise_method"] = " "
    elif case == "unit_not_table":
        parameters["unit"] = [1, 2]
    return parameters


SPOILS = ["missing_key", "missing_unit_key", "unknown_key", "text_number", "null_number", "boolean", "farads",
          "volts", "short_list", "vout_falling", "coarse_grid", "overdrive_repeated", "delay_text", "delay_seconds",
          "empty_method", "unit_not_table"]


@pytest.mark.parametrize("case", SPOILS)
def test_bad_parameters_fail(tmp_path, case):
    print(f"case bad parameter file, {case}", flush=True)
    path = write_parameters(tmp_path, spoil(valid_parameters(), case))
    with pytest.raises(blocks.BlockError):
        blocks.load_parameters(path)


@pytest.mark.parametrize("case", ["missing", "truncated", "empty", "nan"])
def test_unreadable_parameter_file_fails(tmp_path, case):
    print(f"case unreadable parameter file, {case}", flush=True)
    path = tmp_path / "model_parameters.json"
    text = json.dumps(valid_parameters(), indent=1)
    if case == "truncated":
        path.write_text(text[: len(text) // 2])
    elif case == "empty":
        path.write_text("")
    elif case == "nan":
        path.write_text(text.replace('"offset_mv": 0.325', '"offset_mv": NaN'))
        assert "NaN" in path.read_text()
    with pytest.raises(blocks.BlockError):
        blocks.load_parameters(path)


def test_main_needs_signoff_environment(monkeypatch, capsys):
    print("case the command bench without signoff", flush=True)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert blocks.main() == 2
    assert " = " not in capsys.readouterr().out
