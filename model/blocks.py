"""Block parameters of the loop model"""

import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from model.controller import UNITS

DECKS = Path(__file__).resolve().parent / "decks"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MARKER = "calstep"
SENTINEL = -999.0
TIMEOUT_S = 600

# Offset search, as the comparator offset testbench runs it
WIDE_SPAN_V = 25.6e-3
SIDE_SPAN_V = 3.2e-3
RESOLUTION_V = 0.05e-3

# Trim curve search, wide enough for codes -15 and +15 at 125 C
TRIM_SPAN_V = 51.2e-3

# A first cycle 2 mV from the trial sets DEC before the decision that is read,
# and moves VFB through the divider's settling by only some 0.03 mV
HELD_MV = 2.0

# Delay run
OVERDRIVES_MV = [0.5, 1.0, 2.0, 5.0, 10.0, 20.0, 50.0, 200.0]
SETTING_MV = 5.0
REFERENCE_MV = 5.0
PERIOD_NS = 5.0
FIRST_RISE_NS = 1.0
STEP_PS = 10
SAMPLE_BEFORE_PS = 50

# Integration ends when the outputs are about one pfet threshold below VIN,
# where the pfet pair starts to regenerate
REGENERATION_DROP_V = 0.4

# XP and XN are held half an nfet threshold below VIN, the middle of the
# integration. Noise below 1 MHz acts as offset over a model run.
INTERNAL_DROP_V = 0.25
NOISE_START_HZ = 1e6
NOISE_POINTS = 40

# Pass array
SUPPLY_STEP_V = 0.05
VOUT_START_V = 1.0
VOUT_STOP_V = 1.8
VOUT_STEP_V = 0.01
VOUT_DC_V = 1.4
ARRAY_VOUT_V = 1.37

# Units 0 to 31 are on in the capacitance run, half of the 64
CAPACITANCE_UNITS_ON = 32

ERRORS = re.compile(
    r"\berror\b|\bfatal\b|\bfailed\b|aborted|timestep too small|singular matrix|no convergence|not converge"
    r"|transient op|unknown subckt|unable to find|can't find|cannot find|could not|no such",
    re.IGNORECASE)


class BlockError(Exception):
    """A block run that failed, or its output or a parameter file that is missing or garbled."""


# Decks and their output

def fill(template, values):
    """Replace each @NAME@ of template by values[NAME]; every placeholder must be given."""
    def replace(match):
        name = match.group(1)
        if name not in values:
            raise BlockError(f"no value for @{name}@")
        return str(values[name])

    return re.sub(r"@([A-Z_]+)@", replace, template)


def check_log(text, name):
    """Raise on any ngspice error in a run's output."""
    for line in text.splitlines():
        if ERRORS.search(line):
            raise BlockError(f"{name}: ngspice reported: {line.strip()}")


def read_markers(text, name):
    """Return {key: [values, ...]} from the lines 'calstep KEY NUMBER ...' of a run's output.

    A number that does not parse, one that is not finite and a failed measure
    (the sentinel) raise, as does output without the closing marker."""
    markers = {}
    ended = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != MARKER:
            continue
        if len(words) < 2:
            raise BlockError(f"{name}: marker without a key: {line!r}")
        if words[1] == "end":
            ended = True
            continue
        try:
            values = tuple(float(word) for word in words[2:])
        except ValueError:
            raise BlockError(f"{name}: garbled marker: {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise BlockError(f"{name}: a marker value is not finite: {line!r}")
        if SENTINEL in values:
            raise BlockError(f"{name}: a measure failed: {line!r}")
        markers.setdefault(words[1], []).append(values)
    if not ended:
        raise BlockError(f"{name}: the run did not reach its end marker")
    return markers


def one_marker(markers, key, count, name):
    """Return the values of the single marker key, which must hold count numbers."""
    found = markers.get(key, [])
    if len(found) != 1:
        raise BlockError(f"{name}: expected one '{key}' marker, found {len(found)}")
    if len(found[0]) != count:
        raise BlockError(f"{name}: marker '{key}' holds {len(found[0])} numbers, not {count}")
    return found[0]


def read_table(path, columns, rows=None):
    """Numbers of a wrdata file with a header line, as an array of rows."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BlockError(f"missing output {path}: {error}") from None
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise BlockError(f"{path}: a row does not parse") from None
    wanted = rows if rows is not None else max(len(table), 2)
    if table.shape != (wanted, columns):
        raise BlockError(f"{path}: table of shape {table.shape}, not {(wanted, columns)}")
    if not np.all(np.isfinite(table)):
        raise BlockError(f"{path}: a number is not finite")
    return table


def measure_lines(name, condition):
    """A measure that starts from the sentinel, so that a failed one does not keep an earlier value."""
    return [f"let {name} = {SENTINEL:g}", f"meas tran {name} {condition}"]


class Runner:
    """Fills and runs the decks of one corner in workdir/blocks, and keeps their CPU time."""

    def __init__(self, header, netlist, workdir, vdd):
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise BlockError("PDK_ROOT is not set, so the kit's inverters cannot be found")
        self.paths = {"HEADER": Path(header).resolve(), "NETLIST": Path(netlist).resolve(),
                      "CELLS": Path(pdk) / KIT_CELLS, "LOAD": DECKS / "comparator_load.spice"}
        for key, path in self.paths.items():
            if not path.is_file():
                raise BlockError(f"missing {key.lower()} file {path}")
        self.folder = Path(workdir) / "blocks"
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = vdd
        self.cpu_s = {}

    def run(self, name, values):
        """Run deck name with values filled in and return its output."""
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(fill((DECKS / f"{name}.sp").read_text(), {**self.paths, **values}))

        # Time the child alone
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            with open(log, "w") as output:
                result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=output,
                                        stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise BlockError(f"{name}: ngspice ran past {TIMEOUT_S} s") from None
        except OSError as error:
            raise BlockError(f"{name}: ngspice did not start: {error}") from None
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu_s[name] = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime

        text = log.read_text(errors="replace")
        if result.returncode != 0:
            raise BlockError(f"{name}: ngspice exited with {result.returncode}, see {log}")
        check_log(text, name)
        print(f"blocks: {name} deck done in {self.cpu_s[name]:.1f} CPU-s", flush=True)
        return text


def enable_sources(values):
    """Sources of EN59 to EN0 and DEC, low unless values gives one, and those pins in the pass array's order."""
    pins = [f"EN{unit}" for unit in range(UNITS - 1, -1, -1)] + ["DEC"]
    return "\n".join(f"v{pin.lower()} {pin} 0 {values.get(pin, '0')}" for pin in pins), " ".join(pins)


# Offset, trim step and hysteresis

def bracket_midpoint(low, high, start, stop, what):
    """The middle of a bisection's last bracket, which must be one step wide and clear of its span's ends."""
    if not 0 < high - low <= 1.01 * RESOLUTION_V:
        raise BlockError(f"{what} bracket {low} to {high} V is not one step wide")
    if low <= start + RESOLUTION_V / 4 or high >= stop - RESOLUTION_V / 4:
        raise BlockError(f"{what} trip point lies at the end of its search span")
    return (low + high) / 2


def offset_from_markers(markers, name="offset"):
    """Offset, trim step and hysteresis in mV from the offset deck's markers, with the divider ratio,
    VREFI and the code 0 trip points in V.

    The trip points after DEC low and after DEC high are keyed True and False,
    by the DEC edge that they start. A trip point at either end of its span was
    not found."""
    ratio, = one_marker(markers, "ratio", 1, name)
    vrefi, = one_marker(markers, "vrefi", 1, name)

    # Collect the brackets of each search
    brackets = {}
    for key, labels in (("trip", [-1, 0, 1]), ("held", [-1, 1])):
        found = markers.get(key, [])
        if any(len(values) != 3 for values in found):
            raise BlockError(f"{name}: a '{key}' marker does not hold 3 numbers")
        for values in found:
            label = int(values[0]) if key == "trip" else int(math.copysign(1, values[0]))
            brackets[(key, label)] = values[1:]
        if sorted(label for (search, label) in brackets if search == key) != labels or len(found) != len(labels):
            raise BlockError(f"{name}: '{key}' markers of {[values[0] for values in found]}, not {labels}")

    # Check each bracket against its span
    low, high = brackets[("trip", 0)]
    centre = (low + high) / 2
    points = {}
    for (key, label), (low, high) in brackets.items():
        start, stop = (-WIDE_SPAN_V, WIDE_SPAN_V) if (key, label) == ("trip", 0) else \
            (centre - SIDE_SPAN_V, centre + SIDE_SPAN_V)
        points[(key, label)] = bracket_midpoint(low, high, start, stop, f"{name}: {key} {label}")

    # A first cycle above the trial (held +1) leaves DEC low
    after_low, after_high = points[("held", 1)], points[("held", -1)]
    return {"ratio": ratio, "vrefi": vrefi, "trip_v": points[("trip", 0)],
            "trips_v": {True: after_low, False: after_high},
            # Positive: DEC stays high until VFB is above VREFI by this much,
            # so the loop holds VOUT high by twice it
            "offset_mv": points[("trip", 0)] * 1e3,
            "trim_step_mv": (points[("trip", 1)] - points[("trip", -1)]) / 2 * 1e3,
            # Positive: the decision leans to the level that DEC holds
            "hysteresis_mv": (after_high - after_low) * 1e3}


def measure_offset(runner):
    text = runner.run("offset", {"HELD_MV": f"{HELD_MV:g}"})
    offset = offset_from_markers(read_markers(text, "offset"))
    print(f"blocks: code 0 trip point {offset['offset_mv']:.3f} mV, {offset['trips_v'][True] * 1e3:.3f} mV after "
          f"DEC low and {offset['trips_v'][False] * 1e3:.3f} mV after DEC high", flush=True)
    return offset


def trim_curve_from_markers(markers, name="trim_curve"):
    """Trip points in mV of every code from -15 to +15."""
    found = markers.get("trip", [])
    codes = [int(values[0]) for values in found if len(values) == 3]
    if len(found) != 31 or codes != list(range(-15, 16)):
        raise BlockError(f"{name}: trip markers for codes {codes}, not -15 to +15")
    trips = [bracket_midpoint(low, high, -TRIM_SPAN_V, TRIM_SPAN_V, f"{name}: code {code:g}") * 1e3
             for code, low, high in found]
    return {"codes": list(range(-15, 16)), "trip_mv": trips}


def measure_trim_curve(runner):
    return trim_curve_from_markers(read_markers(runner.run("trim_curve", {}), "trim_curve"))


# Decision delay

def delay_cycles(overdrives_mv=OVERDRIVES_MV, setting_mv=SETTING_MV):
    """Cycles of the delay run as (DEC rises, overdrive in mV, measured).

    Each measured decision follows one the other way at the setting overdrive,
    so that DEC starts from the other level even when the measured decision
    before did not resolve. The closing pair gives every output and DEC one
    more edge each way, so that no measure runs out of waveform."""
    cycles = [(True, setting_mv, False)]
    for overdrive in overdrives_mv:
        cycles += [(False, setting_mv, False), (True, overdrive, True),
                   (True, setting_mv, False), (False, overdrive, True)]
    cycles += [(False, setting_mv, False), (True, setting_mv, False)]
    return cycles


def rail_pwl(cycles, trips_v, ratio, vrefi):
    """VOUT of the cycles, each step 100 ps long and starting 1.55 ns before the cycle's clock source rises.

    A decision for DEC high takes its overdrive about trips_v[True], the trip
    point after DEC low, and one for DEC low about trips_v[False], so that the
    hysteresis stays out of the delays."""
    def level(rising, overdrive_mv):
        difference = trips_v[rising] + (-overdrive_mv if rising else overdrive_mv) * 1e-3
        return (vrefi + difference) / ratio

    points = [(0.0, level(*cycles[0][:2]))]
    for index in range(1, len(cycles)):
        start = FIRST_RISE_NS + PERIOD_NS * index - 1.55
        points += [(start, level(*cycles[index - 1][:2])), (start + 0.1, level(*cycles[index][:2]))]
    return " ".join(f"{time:.4f}n {value:.7f}" for time, value in points)


def delay_measures(cycles, vdd):
    """Control lines that measure the cycles and print their markers.

    The marker 'cycle' holds the raw measures, so that a failed one shows, and
    'timing' the same times from the cycle's rising CLK edge in ps, which keep
    the digits that echo drops from absolute times."""
    half = f"{vdd / 2:.6g}"
    lines = []
    for index in range(len(cycles)):
        lines += measure_lines(f"r{index}", f"when v(clk)={half} rise={index + 1}")
        lines += measure_lines(f"f{index}", f"when v(clk)={half} fall={index + 1}")
    for index, (rising, overdrive, measured) in enumerate(cycles):
        if not measured:
            continue
        falling, other = ("outn", "outp") if rising else ("outp", "outn")
        start = f"td=$&r{index}"
        lines += measure_lines(f"o{index}", f"when v({falling})={half} fall=1 {start}")
        lines += measure_lines(f"w{index}", f"when v({other})={half} fall=1 {start}")
        lines += measure_lines(f"d{index}", f"when v(dec)={half} {'rise' if rising else 'fall'}=1 {start}")
        lines.append(f"let p{index} = r{index} - {SAMPLE_BEFORE_PS}p")
        lines += measure_lines(f"a{index}", f"find v(vfb) at=$&p{index}")
        lines += measure_lines(f"b{index}", f"find v(vrefi) at=$&p{index}")
        lines += measure_lines(f"z{index}", f"find v(dec) at=$&r{index}")
        names = [f"f{index}", f"r{index + 1}", f"o{index}", f"w{index}", f"d{index}"]
        lines.append(f"echo {MARKER} cycle {index} $&r{index} " + " ".join(f"$&{name}" for name in names)
                     + f" $&a{index} $&b{index} $&z{index}")
        lines += [f"let {name}_ps = ({name} - r{index})*1e12" for name in names]
        lines.append(f"let input{index}_mv = (a{index} - b{index})*1e3")
        lines.append(f"echo {MARKER} timing {index} " + " ".join(f"$&{name}_ps" for name in names)
                     + f" $&input{index}_mv $&z{index}")
        if overdrive == REFERENCE_MV:
            lines += measure_lines(f"c{index}", f"when v(cm)={vdd - REGENERATION_DROP_V:.6g} fall=1 {start}")
            lines.append(f"let c{index}_ps = (c{index} - r{index})*1e12")
            lines.append(f"echo {MARKER} integration {index} $&c{index} $&c{index}_ps")
    return "\n".join(lines)


def delays_from_markers(markers, cycles, trips_v, vdd, name="delay"):
    """Delay table, CLK to output at the reference overdrive and the integration time in ns, the lowest
    and highest input error at the CLK edge up to the reference overdrive in mV, and the decisions that
    went the wrong way.

    A decision is unresolved (None) when its output does not cross half VIN
    before CLK falls, or DEC does not cross before the next rising edge. A
    decision the wrong way leaves DEC as it was, so it is recorded as None too."""
    wanted = [index for index, cycle in enumerate(cycles) if cycle[2]]
    for key, count in (("cycle", 10), ("timing", 8)):
        found = markers.get(key, [])
        if any(len(values) != count for values in found):
            raise BlockError(f"{name}: a '{key}' marker does not hold {count} numbers")
        if sorted(int(values[0]) for values in found) != wanted:
            raise BlockError(f"{name}: '{key}' markers of cycles {[values[0] for values in found]}, not {wanted}")
    rows = {int(values[0]): values[1:] for values in markers["timing"]}

    # Time each measured decision
    table = {(rising, overdrive): None for rising, overdrive, measured in cycles if measured}
    output_ns, input_error_mv, wrong = {}, [], []
    for index in wanted:
        rising, overdrive, _ = cycles[index]
        stop, following, output, other, dec, input_mv, dec_start = rows[index]
        if not 0 < stop < following:
            raise BlockError(f"{name}: CLK edges of cycle {index} out of order")
        if (dec_start > vdd / 2) == rising:
            raise BlockError(f"{name}: DEC was not set the other way before cycle {index}")
        if overdrive <= REFERENCE_MV:
            intended_mv = -overdrive if rising else overdrive
            input_error_mv.append(input_mv - trips_v[rising] * 1e3 - intended_mv)
        if other < output and other < stop:
            wrong.append((rising, overdrive))
            continue
        if output < stop:
            output_ns[(rising, overdrive)] = output * 1e-3
            if 0 < dec < following:
                table[(rising, overdrive)] = dec * 1e-3

    overdrives = sorted({overdrive for _, overdrive, measured in cycles if measured})
    delay = {"overdrive_mv": overdrives,
             "clk_to_dec_rise_ns": [table[(True, overdrive)] for overdrive in overdrives],
             "clk_to_dec_fall_ns": [table[(False, overdrive)] for overdrive in overdrives]}
    reference = [output_ns.get((rising, REFERENCE_MV)) for rising in (True, False)]
    if None in reference:
        raise BlockError(f"{name}: a decision at {REFERENCE_MV:g} mV did not resolve")

    # Take the integration time at the reference overdrive
    found = markers.get("integration", [])
    expected = [index for index in wanted if cycles[index][1] == REFERENCE_MV]
    if any(len(values) != 3 for values in found) or sorted(int(values[0]) for values in found) != expected:
        raise BlockError(f"{name}: integration markers of cycles {[values[0] for values in found]}, not {expected}")
    integration_ps = [values[2] for values in found]
    if min(integration_ps) <= 0:
        raise BlockError(f"{name}: integration ends before the CLK edge")
    return (delay, max(reference), float(np.mean(integration_ps)) * 1e-3,
            (min(input_error_mv), max(input_error_mv)), wrong)


def measure_delay(runner, offset):
    cycles = delay_cycles()
    values = {"VOUT_PWL": rail_pwl(cycles, offset["trips_v"], offset["ratio"], offset["vrefi"]),
              "STOP": f"{FIRST_RISE_NS + PERIOD_NS * len(cycles):g}n", "STEP": f"{STEP_PS}p",
              "SENTINEL": f"{SENTINEL:g}", "MEASURES": delay_measures(cycles, runner.vdd)}
    text = runner.run("delay", values)
    delay, output_ns, integration_ns, input_error_mv, wrong = delays_from_markers(
        read_markers(text, "delay"), cycles, offset["trips_v"], runner.vdd)
    for rising, overdrive in wrong:
        print(f"blocks: the {overdrive:g} mV decision for DEC {'high' if rising else 'low'} went the wrong way "
              f"and is recorded as unresolved", flush=True)
    print(f"blocks: VFB - VREFI {SAMPLE_BEFORE_PS} ps before CLK differs from the trip point and overdrive by "
          f"{input_error_mv[0]:.3f} to {input_error_mv[1]:.3f} mV up to {REFERENCE_MV:g} mV", flush=True)
    return {"delay": delay, "clk_to_out_ns": output_ns, "integration_ns": integration_ns}


# Noise

def integrated_noise(frequency_hz, density, integration_s):
    """Input noise in V rms of an integration over integration_s, from a density in V/sqrt(Hz).

    The integration weights the spectrum by sinc^2(f t), whose noise bandwidth
    is 1/(2 t). The integral runs over the given frequencies, in ln f."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency_hz.ndim != 1 or frequency_hz.shape != density.shape or len(frequency_hz) < 2:
        raise BlockError("noise spectrum of the wrong shape")
    if not np.all(np.isfinite(frequency_hz)) or frequency_hz[0] <= 0 or np.any(np.diff(frequency_hz) <= 0):
        raise BlockError("noise frequencies are not positive and rising")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)) or not integration_s > 0:
        raise BlockError("noise density or integration time is not a positive number")
    power = density ** 2 * np.sinc(frequency_hz * integration_s) ** 2 * frequency_hz
    return float(math.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(np.log(frequency_hz)))))


def measure_noise(runner, offset, delay):
    # Hand check at tt: each input device carries 54 uA with gm about 0.5 mS
    # (the transconductance of the run), so two devices at 8kT/(3 gm) give
    # 6.6 nV/sqrt(Hz), or 165 uV rms over 1/(2 t_int) = 0.62 GHz. The kit's
    # channel noise in this bias is 1.6 times that density (10.8 nV/sqrt(Hz)
    # in the run), which makes some 270 uV rms against the 263 uV computed.
    integration_s = delay["integration_ns"] * 1e-9
    spectrum = runner.folder / "noise_spectrum.txt"
    spectrum.unlink(missing_ok=True)
    values = {"TRIP": f"{offset['trip_v']:.6g}", "X_LEVEL": f"{runner.vdd - INTERNAL_DROP_V:.6g}",
              "POINTS": NOISE_POINTS, "START": f"{NOISE_START_HZ:g}", "STOP": f"{10 / integration_s:.4g}",
              "SPECTRUM": spectrum.name}
    text = runner.run("noise", values)
    markers = read_markers(text, "noise")
    current_p, current_n = one_marker(markers, "bias", 2, "noise")
    one_marker(markers, "spectrum", 0, "noise")
    if not (current_p < 0 and current_n < 0):
        raise BlockError("noise: the input pair draws no current from XP and XN")

    # Weight the input density by the integration
    table = read_table(spectrum, 3)
    noise_v = integrated_noise(table[:, 0], table[:, 1], integration_s)
    density = float(np.interp(1e8, table[:, 0], table[:, 1]))
    print(f"blocks: input pair at {-current_p * 1e6:.1f} and {-current_n * 1e6:.1f} uA, "
          f"{density * 1e9:.2f} nV/sqrt(Hz) at 100 MHz", flush=True)
    method = (f"input pair held in evaluation (CLK high, XP and XN held at VIN - {INTERNAL_DROP_V:g} V, inputs at "
              f"the code 0 trip point); .noise density of the differential drain current referred to VFB, "
              f"weighted by sinc^2(f t_int) (noise bandwidth 1/(2 t_int)) from {NOISE_START_HZ / 1e6:g} MHz to "
              f"10/t_int; t_int = {delay['integration_ns']:.3f} ns is CLK to the output common mode "
              f"{REGENERATION_DROP_V:g} V below VIN at {REFERENCE_MV:g} mV in the delay run")
    return {"noise_uv_rms": noise_v * 1e6, "noise_method": method}


# Pass array

def vout_grid():
    count = round((VOUT_STOP_V - VOUT_START_V) / VOUT_STEP_V) + 1
    return np.round(np.linspace(VOUT_START_V, VOUT_STOP_V, count), 6)


def supplies(vdd):
    return {"low": vdd - SUPPLY_STEP_V, "mid": vdd, "high": vdd + SUPPLY_STEP_V}


def passarray_controls(vdd, grid):
    """Control lines of the DC sweeps: unit 0 on and all off at three supplies, then all on at 1.37 V."""
    lines = []
    for label, supply in supplies(vdd).items():
        for state, level in (("off", 0), ("on", supply)):
            lines += [f"alter vin dc = {supply:.6g}", f"alter ven0 dc = {level:.6g}",
                      f"dc vout {grid[0]:.6g} {grid[-1]:.6g} {VOUT_STEP_V:g}",
                      f"wrdata sweep_{label}_{state}.txt i(vout)",
                      f"echo {MARKER} sweep_{label}_{state}", "setplot const", "destroy all"]

    # A sweep of one point gives a scalar, so this one has two
    pins = [f"EN{unit}" for unit in range(UNITS)] + ["DEC"]
    lines += [f"alter vin dc = {vdd:.6g}"] + [f"alter v{pin.lower()} dc = {vdd:.6g}" for pin in pins]
    lines += [f"dc vout {ARRAY_VOUT_V:g} {ARRAY_VOUT_V + VOUT_STEP_V:g} {VOUT_STEP_V:g}",
              "let array_current = i(vout)[0]", f"echo {MARKER} array $&array_current", "setplot const",
              "destroy all"]
    lines += [f"alter v{pin.lower()} dc = 0" for pin in pins]
    return "\n".join(lines)


def switching_controls(vdd):
    """Control lines timing unit 0 from EN0 at half VIN to its current at half its final value."""
    half = f"{vdd / 2:.6g}"
    lines = []
    lines += measure_lines("enable_on", f"when v(en0)={half} rise=1")
    lines += measure_lines("enable_off", f"when v(en0)={half} fall=1")
    lines += measure_lines("current_off", "find i(vout) at=0.9n")
    lines += measure_lines("current_on", "find i(vout) at=2.9n")
    lines.append("let current_half = (current_off + current_on)/2")
    lines += measure_lines("unit_on", "when i(vout)=$&current_half rise=1 td=$&enable_on")
    lines += measure_lines("unit_off", "when i(vout)=$&current_half fall=1 td=$&enable_off")
    lines.append(f"echo {MARKER} switching $&enable_on $&unit_on $&enable_off $&unit_off $&current_off $&current_on")
    return "\n".join(lines)


def unit_from_sweeps(folder, grid):
    """Unit 0's current less the all-off current at each supply, and the all-off current at 1.4 V, in mA."""
    currents = {}
    for label in supplies(0):
        sweeps = {}
        for state in ("off", "on"):
            table = read_table(Path(folder) / f"sweep_{label}_{state}.txt", 2, len(grid))
            if np.max(np.abs(table[:, 0] - grid)) > 1e-6:
                raise BlockError(f"sweep_{label}_{state}: VOUT points differ from the grid")
            sweeps[state] = table[:, 1]
        currents[label] = (sweeps["on"] - sweeps["off"]) * 1e3
        if label == "mid":
            leakage_ma = float(np.interp(VOUT_DC_V, grid, sweeps["off"])) * 1e3
    return currents, leakage_ma


def measure_passarray(runner):
    grid = vout_grid()
    high = f"{runner.vdd:.6g}"
    sources, pins = enable_sources({"EN0": f"dc 0 pwl(0 0 1n 0 1.1n {high} 3n {high} 3.1n 0)"})
    for label in supplies(0):
        for state in ("off", "on"):
            (runner.folder / f"sweep_{label}_{state}.txt").unlink(missing_ok=True)
    values = {"EN_SOURCES": sources, "EN_PINS": pins, "VDD": high,
              "SWEEPS": passarray_controls(runner.vdd, grid), "SWITCHING": switching_controls(runner.vdd)}
    text = runner.run("passarray", values)

    # Read the sweeps and the switching times
    markers = read_markers(text, "passarray")
    for label in supplies(0):
        for state in ("off", "on"):
            one_marker(markers, f"sweep_{label}_{state}", 0, "passarray")
    array_a, = one_marker(markers, "array", 1, "passarray")
    enable_on, unit_on, enable_off, unit_off, current_off, current_on = one_marker(markers, "switching", 6,
                                                                                    "passarray")
    currents, leakage_ma = unit_from_sweeps(runner.folder, grid)
    if not current_on > 10 * abs(current_off):
        raise BlockError("passarray: unit 0 does not turn on in the switching run")
    if not (unit_on > enable_on and unit_off > enable_off):
        raise BlockError("passarray: unit current changes before its enable edge")
    return {"unit": {"vout_v": [float(value) for value in grid],
                     "current_ma": [float(value) for value in currents["mid"]],
                     "current_low_ma": [float(value) for value in currents["low"]],
                     "current_high_ma": [float(value) for value in currents["high"]],
                     "leakage_ma": leakage_ma, "array_ma_1v37": array_a * 1e3},
            "unit_on_ns": (unit_on - enable_on) * 1e9, "unit_off_ns": (unit_off - enable_off) * 1e9}


# Output node

def measure_vout(runner):
    high = f"{runner.vdd:.6g}"
    sources, pins = enable_sources({f"EN{unit}": high for unit in range(CAPACITANCE_UNITS_ON)})
    values = {"EN_SOURCES": sources, "EN_PINS": pins, "VDD": high, "UNITS_ON": f"0 to {CAPACITANCE_UNITS_ON - 1}"}
    text = runner.run("vout", values)
    markers = read_markers(text, "vout")
    frequency_low, frequency_high = one_marker(markers, "frequency", 2, "vout")
    if abs(frequency_low - 1e6) > 1 or abs(frequency_high - 1e8) > 100:
        raise BlockError(f"vout: AC points at {frequency_low} and {frequency_high} Hz, not 1 and 100 MHz")
    cout_low, cout_high = one_marker(markers, "cout", 2, "vout")
    outcap_low, outcap_high = one_marker(markers, "outcap", 2, "vout")
    ratio, divider_a = one_marker(markers, "divider", 2, "vout")
    level_off, sink_off, level_on, sink_on = one_marker(markers, "sink", 4, "vout")
    if abs(level_off) > 1e-6 or abs(level_on - runner.vdd) > 1e-6:
        raise BlockError(f"vout: sink run at DIS {level_off} and {level_on} V")
    print(f"blocks: output capacitor alone {outcap_low * 1e12:.1f} pF at 1 MHz", flush=True)
    return {"cout_pf": cout_high * 1e12, "cout_1mhz_pf": cout_low * 1e12, "outcap_pf": outcap_high * 1e12,
            "divider_ratio": ratio, "divider_ua": divider_a * 1e6,
            "sink_ma": sink_on * 1e3, "sink_off_ua": sink_off * 1e6}


# Parameter file

NUMBERS = {
    "offset_mv": (-50.0, 50.0),
    "trim_step_mv": (-10.0, 10.0),
    "hysteresis_mv": (-10.0, 10.0),
    "clk_to_out_ns": (0.01, 5.0),
    "noise_uv_rms": (1.0, 10000.0),
    "unit_on_ns": (0.001, 5.0),
    "unit_off_ns": (0.001, 5.0),
    "cout_pf": (100.0, 2000.0),
    "cout_1mhz_pf": (100.0, 2000.0),
    "outcap_pf": (100.0, 2000.0),
    "divider_ratio": (0.3, 0.7),
    "divider_ua": (1.0, 200.0),
    "sink_ma": (0.01, 20.0),
    "sink_off_ua": (-1.0, 100.0),
    "vdd": (1.0, 2.5),
    "temp": (-60.0, 175.0),
}
TEXTS = ["noise_method", "corner"]
DELAY_LISTS = {"overdrive_mv": (0.01, 1000.0), "clk_to_dec_rise_ns": (0.01, 5.0), "clk_to_dec_fall_ns": (0.01, 5.0)}
UNIT_LISTS = {"vout_v": (0.5, 2.5), "current_ma": (-10.0, 10.0), "current_low_ma": (-10.0, 10.0),
              "current_high_ma": (-10.0, 10.0)}
UNIT_NUMBERS = {"leakage_ma": (-0.1, 0.1), "array_ma_1v37": (0.1, 200.0)}


def check_number(name, value, limits):
    low, high = limits
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BlockError(f"parameter {name} is not a finite number: {value!r}")
    if not low <= value <= high:
        raise BlockError(f"parameter {name} = {value} lies outside {low} to {high}")


def check_list(name, values, limits, length=None, nullable=False):
    if not isinstance(values, list) or not values:
        raise BlockError(f"parameter {name} is not a list of numbers")
    if length is not None and len(values) != length:
        raise BlockError(f"parameter {name} has {len(values)} entries, not {length}")
    for index, value in enumerate(values):
        if not (nullable and value is None):
            check_number(f"{name}[{index}]", value, limits)


def check_keys(name, table, expected):
    if not isinstance(table, dict):
        raise BlockError(f"{name} is not a table")
    missing, unknown = sorted(set(expected) - set(table)), sorted(set(table) - set(expected))
    if missing or unknown:
        raise BlockError(f"{name}: missing keys {missing}, unknown keys {unknown}")


def validate(parameters):
    """Raise BlockError unless every parameter is there, of its type and in its unit's range."""
    check_keys("parameters", parameters, list(NUMBERS) + TEXTS + ["delay", "unit"])
    for name, limits in NUMBERS.items():
        check_number(name, parameters[name], limits)
    for name in TEXTS:
        if not isinstance(parameters[name], str) or not parameters[name].strip():
            raise BlockError(f"parameter {name} is not a text")

    # Check the delay table
    delay = parameters["delay"]
    check_keys("delay", delay, DELAY_LISTS)
    overdrives = delay["overdrive_mv"]
    check_list("delay.overdrive_mv", overdrives, DELAY_LISTS["overdrive_mv"])
    if any(following <= value for value, following in zip(overdrives, overdrives[1:])):
        raise BlockError("delay.overdrive_mv does not rise")
    for name in ("clk_to_dec_rise_ns", "clk_to_dec_fall_ns"):
        check_list(f"delay.{name}", delay[name], DELAY_LISTS[name], len(overdrives), nullable=True)

    # Check the unit table
    unit = parameters["unit"]
    check_keys("unit", unit, list(UNIT_LISTS) + list(UNIT_NUMBERS))
    vout = unit["vout_v"]
    check_list("unit.vout_v", vout, UNIT_LISTS["vout_v"])
    steps = np.diff(vout)
    if len(vout) < 2 or np.any(steps <= 0) or np.max(steps) > VOUT_STEP_V * 1.001:
        raise BlockError(f"unit.vout_v does not rise in steps of at most {VOUT_STEP_V * 1e3:g} mV")
    if vout[0] > VOUT_START_V + 1e-9 or vout[-1] < VOUT_STOP_V - 1e-9:
        raise BlockError(f"unit.vout_v does not cover {VOUT_START_V} to {VOUT_STOP_V} V")
    for name in ("current_ma", "current_low_ma", "current_high_ma"):
        check_list(f"unit.{name}", unit[name], UNIT_LISTS[name], len(vout))
    for name, limits in UNIT_NUMBERS.items():
        check_number(f"unit.{name}", unit[name], limits)
    return parameters


def load_parameters(path):
    """Load a model_parameters.json and validate it."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BlockError(f"cannot read {path}: {error}") from None
    try:
        parameters = json.loads(text)
    except ValueError as error:
        raise BlockError(f"{path} is not JSON: {error}") from None
    return validate(parameters)


# Tester conditions

TESTER_VDD = 1.8
TESTER_TEMP = 27.0


def tester_header(text):
    """The corner's header with its temperature and supply set to the tester's, 27 C and 1.8 V.

    The process, resistor and capacitor corners and the seed stay as they are,
    so the runs see the same die at the conditions where its code is found."""
    lines = text.splitlines()
    found = {"temp": 0, "vdd": 0}
    for index, line in enumerate(lines):
        words = line.split()
        if words[:1] == [".temp"]:
            lines[index] = f".temp {TESTER_TEMP:g}"
            found["temp"] += 1
        elif words[:1] == [".param"] and len(words) == 2 and words[1].startswith("vdd="):
            lines[index] = f".param vdd={TESTER_VDD:g}"
            found["vdd"] += 1
    if found != {"temp": 1, "vdd": 1}:
        raise BlockError(f"the corner header sets the temperature {found['temp']} times and vdd {found['vdd']} "
                         f"times, not once each")
    return "\n".join(lines) + "\n"


def measure_at_tester(header, netlist, workdir, corner):
    """Run every block deck on the corner's die at 27 C and 1.8 V, in workdir/tester."""
    folder = Path(workdir) / "tester"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        text = Path(header).read_text()
    except OSError as error:
        raise BlockError(f"cannot read the corner header {header}: {error}") from None
    path = folder / "header.spice"
    path.write_text(tester_header(text))
    return measure(path, netlist, folder, TESTER_VDD, TESTER_TEMP, f"{corner} at 27 C and 1.8 V")


# Corner run

def measure(header, netlist, workdir, vdd, temp, corner=None):
    """Run every block deck of one corner, write workdir/model_parameters.json and return the parameters."""
    corner = corner or os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise BlockError("no corner name: pass corner or set SIGNOFF_CORNER")
    runner = Runner(header, netlist, workdir, float(vdd))

    print(f"blocks: offset search at {corner}", flush=True)
    offset = measure_offset(runner)
    print("blocks: delay run about the trip points", flush=True)
    delay = measure_delay(runner, offset)
    print(f"blocks: noise run, integration time {delay['integration_ns']:.3f} ns", flush=True)
    noise = measure_noise(runner, offset, delay)
    print("blocks: pass array sweeps and switching", flush=True)
    passarray = measure_passarray(runner)
    print("blocks: output node", flush=True)
    vout = measure_vout(runner)

    # Validate before writing
    parameters = {name: offset[name] for name in ("offset_mv", "trim_step_mv", "hysteresis_mv")}
    parameters.update({"delay": delay["delay"], "clk_to_out_ns": delay["clk_to_out_ns"], **noise, **passarray,
                       **vout, "vdd": float(vdd), "temp": float(temp), "corner": corner})
    validate(parameters)
    path = Path(workdir) / "model_parameters.json"
    path.write_text(json.dumps(parameters, indent=1) + "\n")
    times = ", ".join(f"{name} {seconds:.1f}" for name, seconds in runner.cpu_s.items())
    print(f"blocks: {sum(runner.cpu_s.values()):.1f} CPU-s in the decks ({times}), parameters in {path}",
          flush=True)
    return parameters


def figures(parameters):
    """The main parameters by name, for signoff's output."""
    unit, delay = parameters["unit"], parameters["delay"]
    result = {name: parameters[name]
              for name in ("offset_mv", "trim_step_mv", "hysteresis_mv", "clk_to_out_ns", "noise_uv_rms")}
    for overdrive in (1.0, REFERENCE_MV):
        if overdrive in delay["overdrive_mv"]:
            index = delay["overdrive_mv"].index(overdrive)
            for edge in ("rise", "fall"):
                value = delay[f"clk_to_dec_{edge}_ns"][index]
                if value is not None:
                    result[f"dec_{edge}_{overdrive:g}mv_ns"] = value
    at_dc = int(np.argmin(np.abs(np.array(unit["vout_v"]) - VOUT_DC_V)))
    for name in ("current_ma", "current_low_ma", "current_high_ma"):
        result[name.replace("current", "unit")] = unit[name][at_dc]
    result["leakage_ma"] = unit["leakage_ma"]
    result["array_ma_1v37"] = unit["array_ma_1v37"]
    for name in ("unit_on_ns", "unit_off_ns", "cout_pf", "cout_1mhz_pf", "outcap_pf", "divider_ratio", "divider_ua",
                 "sink_ma", "sink_off_ua"):
        result[name] = parameters[name]
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"error: the block runs need signoff's SIGNOFF_* variables: {error}", file=sys.stderr)
        return 2
    # Run the trim transfer curve alone when asked, for the trim yield of make model
    if argv == ["--trim-curve"]:
        try:
            curve = measure_trim_curve(Runner(header, netlist, workdir, vdd))
        except BlockError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        curve.update({"vdd": vdd, "temp": temp, "corner": corner})
        (workdir / "trim_curve.json").write_text(json.dumps(curve, indent=1) + "\n")
        print(f"trim_low_mv = {curve['trip_mv'][0]:.6g}")
        print(f"trim_high_mv = {curve['trip_mv'][-1]:.6g}")
        return 0
    if argv:
        print(f"error: unknown arguments {argv}", file=sys.stderr)
        return 2

    try:
        parameters = measure(header, netlist, workdir, vdd, temp, corner)
    except BlockError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures(parameters).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
