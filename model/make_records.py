"""Records of make model"""

import argparse
import datetime
import json
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model import blocks
from model.build import loop_from
from model.loop import ARRAY_UNITS, ModelError
from model.records import load_step_sweep, proportional_split, rejection_db, strike_sweep, tones, trim_yield

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
SPLITS = [4, 6, 8]
NO_LOAD_BAND_V = (1.37, 1.43)
TONE_MHZ = [0.2, 0.5, 1.0, 2.0, 3.0, 5.0, 7.0, 10.0, 15.0, 20.0, 30.0, 50.0]
LIMITS = {"ripple_mv": 40.0, "undershoot_mv": 250.0, "excursion_mv": 25.0, "rejection_db": 15.0,
          "window_pct": 20.0, "trimmed_typical_mv": 2.0, "trimmed_mv": 5.0}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RecordError(Exception):
    """A run that make model needs is missing or garbled."""


def tree():
    """The commit the records come from, marked when the work tree differs from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"cannot read the commit: {error}")
    return commit + (" with uncommitted changes" if dirty else "")


def parameters_of(runs, folder, run):
    path = runs / folder / "spec" / "model" / run / "model_parameters.json"
    return blocks.load_parameters(path)


def trim_code_of(runs, corner):
    """The code that the model testbench found on this corner's die at 27 C and 1.8 V."""
    path = runs / corner / "spec" / "model" / corner / "model_figures.json"
    try:
        code = json.loads(path.read_text())["trim_code"]
    except (OSError, ValueError, KeyError) as error:
        raise RecordError(f"no trim code in {path}: {error}")
    if not isinstance(code, int) or not -15 <= code <= 15:
        raise RecordError(f"{path}: trim code {code!r} is not an integer from -15 to +15")
    return code


def log_values(path, name, text=None):
    """Every value printed as 'name = number' in a run log, or in its text if given."""
    if text is None:
        if not path.is_file():
            raise RecordError(f"missing run log {path}")
        text = path.read_text()
    values = []
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*(\S+)\s*", line)
        if match:
            if not re.fullmatch(NUMBER, match.group(1)):
                raise RecordError(f"{path}: garbled {name} line: {line!r}")
            values.append(float(match.group(1)))
    return values


def one_value(path, name, text=None):
    values = log_values(path, name, text)
    if len(values) != 1:
        raise RecordError(f"{path}: expected one {name} line, found {len(values)}")
    return values[0]


def trim_curve_of(runs, temp):
    path = runs / "trim_curve" / "spec" / "trim_curve" / f"tt_temp_{temp}" / "trim_curve.json"
    if not path.is_file():
        raise RecordError(f"missing trim curve {path}")
    try:
        curve = json.loads(path.read_text())["trip_mv"]
    except (ValueError, KeyError) as error:
        raise RecordError(f"{path}: garbled trim curve: {error}")
    if len(curve) != 31 or not all(isinstance(value, (int, float)) for value in curve):
        raise RecordError(f"{path}: a trim curve holds 31 numbers")
    return curve


def offset_population(runs):
    """Offsets, divider errors at VFB and search targets of the mismatch set at typical."""
    samples = sorted((runs / "offset" / "spec" / "offset").glob("tt_sample_*"))
    if not samples:
        raise RecordError("no offset samples in the run folder")
    names = ("untrimmed_mv", "trimmed_mv", "divider_mv", "target_mv")
    values = {name: [] for name in names}
    for sample in samples:
        log = sample / "run.log"
        if not log.is_file():
            raise RecordError(f"missing run log {log}")
        text = log.read_text()
        for name in names:
            values[name].append(one_value(log, name, text))
    return {name: np.array(value) for name, value in values.items()}


def strike_phases(runs, corner):
    """Sensitive phases of the strike window testbench, each sweep apart, and the window figures."""
    log = runs / f"strike_{corner}" / "spec" / "strike_window" / corner / "run.log"
    phases = {"0": [], "1": []}
    pattern = re.compile(rf"sweep ({NUMBER}) sensitive phase ({NUMBER}) ps before the rising edge")
    if not log.is_file():
        raise RecordError(f"missing run log {log}")
    for line in log.read_text().splitlines():
        match = pattern.search(line)
        if match:
            phases[str(int(float(match.group(1))))].append(float(match.group(2)))
    return phases, {name: one_value(log, name) for name in ("window_pct", "window_low_pct", "window_high_pct")}


def plot(path, draw):
    figure, axes = plt.subplots(figsize=(6.0, 3.4), dpi=100)
    draw(axes)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the model's long records on block runs of make model.")
    parser.add_argument("runs", type=Path, help="folder of the signoff sim runs of make model")
    parser.add_argument("--figures", type=Path, default=ROOT / "doc" / "figures")
    parser.add_argument("--report", type=Path, default=ROOT / "doc" / "model_records.rst")
    arguments = parser.parse_args(argv)
    runs = arguments.runs.resolve()
    run_name = f"make model, tree {tree()}, {datetime.date.today().isoformat()}"
    records = {"run": run_name, "corners": {}}
    misses = []

    try:
        for corner in CORNERS:
            print(f"corner {corner}: loop from its block runs", flush=True)
            parameters = parameters_of(runs, corner, corner)
            loop = loop_from(parameters)
            vdd = parameters["vdd"]
            code = trim_code_of(runs, corner)
            entry = {"trim_code": code}

            print(f"corner {corner}: spectrum", flush=True)
            frequency, amplitude, strongest = tones(loop, vdd, code)
            entry["tones"] = strongest
            entry["spectrum"] = (frequency, amplitude)

            print(f"corner {corner}: strike at every cycle of the limit cycle", flush=True)
            period, struck = strike_sweep(loop, vdd, code)
            phases, window = strike_phases(runs, corner)
            entry["limit_cycle"] = period
            entry["strikes"] = struck
            entry["excursion_mv"] = max(value for _, _, value in struck)
            entry["window"] = window
            entry["sensitive_phases"] = phases

            print(f"corner {corner}: supply tone against frequency", flush=True)
            entry["rejection"] = [(frequency_mhz, rejection_db(loop, vdd, code, frequency_mhz))
                                  for frequency_mhz in TONE_MHZ]

            print(f"corner {corner}: load step at every phase", flush=True)
            step_period, steps = load_step_sweep(loop, vdd, code)
            entry["step_period"] = step_period
            entry["steps"] = steps
            entry["undershoot_mv"] = max(value for _, value in steps)

            print(f"corner {corner}: proportional groups of {', '.join(map(str, SPLITS))}", flush=True)
            entry["splits"] = {split: proportional_split(loop_from(parameters, split), vdd, code) for split in SPLITS}
            records["corners"][corner] = entry

            for name, value in (("excursion_mv", entry["excursion_mv"]), ("undershoot_mv", entry["undershoot_mv"]),
                                ("window_pct", window["window_pct"])):
                if value > LIMITS[name]:
                    misses.append(f"{corner} {name} {value:.3g} against {LIMITS[name]:g}")
            at_2mhz = dict(entry["rejection"])[2.0]
            if at_2mhz < LIMITS["rejection_db"]:
                misses.append(f"{corner} rejection at 2 MHz {at_2mhz:.3g} dB against {LIMITS['rejection_db']:g} dB")

        # Trim yield at typical, with the step at both temperature ends
        print("trim yield over a drawn population", flush=True)
        population = offset_population(runs)
        untrimmed = population["untrimmed_mv"]
        divider = (float(population["divider_mv"].mean()), float(population["divider_mv"].std(ddof=1)))
        aim = float((population["target_mv"] - population["divider_mv"]).mean())
        curves = {name: trim_curve_of(runs, temp) for name, temp in (("27", "27.0"), ("-40", "-40.0"),
                                                                     ("125", "125.0"))}
        offset, code, residual = trim_yield(float(untrimmed.mean()), float(untrimmed.std(ddof=1)), curves,
                                            divider_mv=divider, aim_mv=aim)
        records["trim"] = {
            "samples": len(untrimmed), "mean_mv": float(untrimmed.mean()), "sigma_mv": float(untrimmed.std(ddof=1)),
            "divider_mean_mv": divider[0], "divider_sigma_mv": divider[1], "aim_mv": aim,
            "range_mv": {name: (curve[0], curve[-1]) for name, curve in curves.items()}, "dies": len(offset),
            "yield_2mv_27": float(np.mean(np.abs(residual["27"]) <= LIMITS["trimmed_typical_mv"])),
            "yield_5mv": {name: float(np.mean(np.abs(values) <= LIMITS["trimmed_mv"]))
                          for name, values in residual.items()},
            "untrimmed_beyond_5mv": float(np.mean(np.abs(offset) > LIMITS["trimmed_mv"])),
            "codes_at_end": float(np.mean(np.abs(code) == 15)),
            "set_trimmed_mv": float(np.max(np.abs(population["trimmed_mv"]))),
        }
    except (RecordError, ModelError, blocks.BlockError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    write_figures(records, untrimmed, offset, residual, arguments.figures)
    write_report(records, misses, arguments.report)
    json_path = runs / "records.json"
    json_path.write_text(json.dumps(records, default=lambda value: value.tolist() if hasattr(value, "tolist")
                                    else str(value), indent=1))
    print(f"records of {run_name}: {len(misses)} misses", flush=True)
    for miss in misses:
        print(f"miss: {miss}")
    return 0


def write_figures(records, untrimmed, offset, residual, folder):
    folder.mkdir(parents=True, exist_ok=True)
    corners = records["corners"]

    def spectrum(axes):
        for corner, entry in corners.items():
            frequency, amplitude = entry["spectrum"]
            keep = frequency > 0
            axes.semilogx(frequency[keep], 20 * np.log10(np.maximum(amplitude[keep], 1e-6)), lw=0.6, label=corner)
        axes.set_xlabel("frequency (MHz)")
        axes.set_ylabel("VOUT tone (dB mV peak)")
        axes.set_title("Model: VOUT spectrum at 10 mA")
        axes.legend(fontsize=7)
    plot(folder / "model_spectrum.png", spectrum)

    def corner_lines(series, limit, xlabel, ylabel, title, log_x=False):
        """Draw one line a corner, with the limit dashed."""
        def draw(axes):
            for corner, entry in corners.items():
                x, y = zip(*series(entry))
                (axes.semilogx if log_x else axes.plot)(x, y, "o-", ms=3, label=corner)
            axes.axhline(limit, color="k", lw=0.8, ls="--")
            axes.set_xlabel(xlabel)
            axes.set_ylabel(ylabel)
            axes.set_title(title)
            axes.legend(fontsize=7)
        return draw

    plot(folder / "model_strike_excursion.png",
         corner_lines(lambda entry: [(cycle, value) for cycle, _, value in entry["strikes"]], LIMITS["excursion_mv"],
                      "struck cycle within the limit cycle", "VOUT excursion (mV)",
                      "Model: one flipped decision at every cycle of the limit cycle"))

    def window(axes):
        for row, (corner, entry) in enumerate(corners.items()):
            for sweep, marker in (("0", "v"), ("1", "^")):
                phases = entry["sensitive_phases"][sweep]
                axes.plot(phases, [row + (0.15 if sweep == "1" else -0.15)] * len(phases), marker, ms=4,
                          label=f"{corner} {'VOUT low' if sweep == '0' else 'VOUT high'}")
        axes.set_yticks(range(len(corners)), list(corners))
        axes.set_xlim(2500, 0)
        axes.set_xlabel("strike time before the rising CLK edge (ps)")
        axes.set_title("Strike window testbench, 50 fC: sensitive phases\n"
                       "(down: VOUT 5 mV low, OUTP struck; up: VOUT 5 mV high, OUTN struck)", fontsize=9)
    plot(folder / "strike_window_phases.png", window)

    def trim(axes):
        bins = np.linspace(-16, 16, 65)
        axes.hist(offset, bins=bins, density=True, alpha=0.4, label="model population, untrimmed")
        axes.hist(residual["27"], bins=bins, density=True, alpha=0.6, label="model population, trimmed, 27 C")
        axes.plot(untrimmed, np.full(len(untrimmed), 0.01), "k|", ms=12, label="mismatch set, untrimmed")
        for limit in (-LIMITS["trimmed_mv"], -LIMITS["trimmed_typical_mv"], LIMITS["trimmed_typical_mv"],
                      LIMITS["trimmed_mv"]):
            axes.axvline(limit, color="k", lw=0.6, ls="--")
        axes.set_xlabel("input offset (mV)")
        axes.set_title("Offset before and after trim")
        axes.legend(fontsize=7)
    plot(folder / "trim_yield.png", trim)

    plot(folder / "model_supply_rejection.png",
         corner_lines(lambda entry: entry["rejection"], LIMITS["rejection_db"], "supply tone (MHz)", "rejection (dB)",
                      "Model: rejection of a 50 mV supply tone at 10 mA", log_x=True))
    plot(folder / "model_load_step.png",
         corner_lines(lambda entry: entry["steps"], LIMITS["undershoot_mv"],
                      "step start within the 1 mA limit cycle (ns)", "undershoot (mV)",
                      "Model: 1 to 5 mA step in 20 ns at every phase"))


def write_report(records, misses, path):
    corners = records["corners"]
    trim = records["trim"]
    lines = [
        ".. Generated by make model (model/make_records.py); rerun it rather than editing this file.",
        "",
        "Model records",
        "=============",
        "",
        f"These records come from the loop model with parameters from the block runs of each corner "
        f"({records['run']}). They are model figures, not transistor figures.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Trim code",
        "     - Limit cycle (cycles)",
        "     - Strongest tones (MHz, mV peak)",
        "     - Worst strike excursion (mV)",
        "     - Strike window, testbench (%)",
        "     - Rejection, 0.2 to 50 MHz (dB)",
        "     - Worst undershoot (mV)",
    ]
    for corner, entry in corners.items():
        tones_text = ", ".join(f"{frequency:.2f}: {level:.2f}" for frequency, level in entry["tones"][:3])
        rejection = [value for _, value in entry["rejection"]]
        lines += [
            f"   * - {corner}",
            f"     - {entry['trim_code']}",
            f"     - {entry['limit_cycle'] or 'no repeat in 200'}",
            f"     - {tones_text}",
            f"     - {entry['excursion_mv']:.2f}",
            f"     - {entry['window']['window_pct']:.1f}",
            f"     - {min(rejection):.1f} to {max(rejection):.1f}",
            f"     - {entry['undershoot_mv']:.1f}",
        ]
    lines += [
        "",
        f"Trim yield over {trim['dies']} drawn dies. The untrimmed offset is drawn from the mean "
        f"({trim['mean_mv']:.2f} mV) and sigma ({trim['sigma_mv']:.2f} mV) of the {trim['samples']} samples of the "
        f"offset testbench at tt, and the divider's error at VFB apart from it, from their mean "
        f"({trim['divider_mean_mv']:.3f} mV) and sigma ({trim['divider_sigma_mv']:.3f} mV). Each die takes the code "
        f"that the search on the mean output finds, which aims the trip point at the die's divider error "
        f"{trim['aim_mv']:+.2f} mV for the loop's bias, and keeps it at -40 and 125 C. The trip point of every "
        f"code comes from tt without mismatch (codes -15 and +15 at {trim['range_mv']['27'][0]:.1f} and "
        f"{trim['range_mv']['27'][1]:.1f} mV at 27 C, {trim['range_mv']['-40'][0]:.1f} and "
        f"{trim['range_mv']['-40'][1]:.1f} mV at -40 C, {trim['range_mv']['125'][0]:.1f} and "
        f"{trim['range_mv']['125'][1]:.1f} mV at 125 C). The comparator's offset at the held code lies within "
        f"2 mV at 27 C on {100 * trim['yield_2mv_27']:.2f} % of the dies, and within 5 mV on "
        f"{100 * trim['yield_5mv']['-40']:.2f} % at -40 C and {100 * trim['yield_5mv']['125']:.2f} % at 125 C. "
        f"Before trim {100 * trim['untrimmed_beyond_5mv']:.1f} % lie beyond 5 mV, and "
        f"{100 * trim['codes_at_end']:.2f} % need a code at the end of the range.",
        "",
        "Proportional group",
        "------------------",
        "",
        f"The array keeps {ARRAY_UNITS} equal units, of which the proportional group follows DEC and the rest "
        "are counted. Each group is run on the same block parameters and trim code as above: ripple and spare "
        "counted units at 10 mA, the settled cycle at no load against the 1.37 to 1.43 V band, and the worst "
        "undershoot of a 1 to 5 mA step over 20 timings of the limit cycle at 1 mA.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Group",
        "     - Ripple at 10 mA (mV)",
        "     - Spare units",
        "     - No-load cycle (V)",
        "     - Worst undershoot (mV)",
    ]
    for corner, entry in corners.items():
        for split, figures in entry["splits"].items():
            low, high = figures["no_load_v"]
            outside = " (outside)" if low < NO_LOAD_BAND_V[0] or high > NO_LOAD_BAND_V[1] else ""
            lines += [
                f"   * - {corner}",
                f"     - {split}",
                f"     - {figures['ripple_mv']:.1f}",
                f"     - {figures['spare_units']:.1f}",
                f"     - {low:.3f} to {high:.3f}{outside}",
                f"     - {figures['undershoot_mv']:.1f}",
            ]
    lines += [
        "",
        "Misses",
        "------",
        "",
    ]
    lines += [f"- {miss}" for miss in misses] or ["None of the records above misses its limit."]
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
