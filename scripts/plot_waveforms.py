#!/usr/bin/env python3
"""Waveform plots for the datasheet."""

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF = ROOT / "build" / "signoff"

PLOTS = {
    "regulator": {
        "signals": ["v(vout)", "v(dec)"],
        "analysis": 1,
        "window": (0.5e-6, 2.5e-6),
        "title": "10 mA, released to no load at 1.5 us",
    },
    "startup": {
        "signals": ["v(vout)"],
        "analysis": 1,
        "window": None,
        "title": "Start-up from reset at 10 mA",
    },
    "loadstep": {
        "signals": ["v(vout)"],
        "analysis": 1,
        "window": None,
        "title": "Load steps between 1 and 5 mA",
        "at_end": True,
    },
}


def run_deck(bench, corner, work):
    # Take the deck that signoff run or signoff sim wrote last
    candidates = [SIGNOFF / "calstep_ldo" / "spec" / bench / corner,
                  SIGNOFF / f"calstep_ldo.sim.{bench}" / "spec" / bench / corner]
    found = [folder for folder in candidates if (folder / "run.sp").is_file()]
    if not found:
        sys.exit(f"no run.sp for {bench} at {corner}: run signoff sim for it first")
    source = max(found, key=lambda folder: (folder / "run.sp").stat().st_mtime)
    if work.exists():
        shutil.rmtree(work)
    shutil.copytree(source, work)

    # Write the waveforms right after the plotted analysis
    # The first transient of a whole-regulator deck is its trim search.
    deck = (work / "run.sp").read_text().splitlines()
    signals = " ".join(PLOTS[bench]["signals"])
    analyses = [index for index, line in enumerate(deck) if line.lower().startswith("tran ")]
    wanted = PLOTS[bench]["analysis"]
    if len(analyses) <= wanted:
        sys.exit(f"{bench}: run.sp has {len(analyses)} transients, analysis {wanted} is missing")
    # A run that stops and resumes is written at the end of its control block
    if PLOTS[bench].get("at_end"):
        ends = [index for index, line in enumerate(deck) if line.strip().lower() == ".endc"]
        if len(ends) != 1:
            sys.exit(f"{bench}: run.sp has {len(ends)} .endc lines, expected one")
        deck.insert(ends[0], f"wrdata waves.txt {signals}")
    else:
        deck.insert(analyses[wanted] + 1, f"wrdata waves.txt {signals}")
    deck.insert(analyses[0], "set num_threads=1")
    (work / "run.sp").write_text("\n".join(deck) + "\n")

    print(f"running {bench} at {corner} in {work}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
    (work / "plot.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (work / "waves.txt").is_file():
        sys.exit(f"{bench}: ngspice failed, see {work / 'plot.log'}")
    return np.loadtxt(work / "waves.txt")


def plot(bench, corner, data, output):
    setup = PLOTS[bench]
    time = data[:, 0]
    if setup["window"]:
        keep = (time >= setup["window"][0]) & (time <= setup["window"][1])
        data, time = data[keep], time[keep]
    with_dec = len(setup["signals"]) > 1

    # Draw VOUT, with DEC below it where saved
    if with_dec:
        figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0),
                                             gridspec_kw={"height_ratios": [3, 1]})
    else:
        figure, top = plt.subplots(figsize=(6.4, 3.2))
        bottom = top
    top.plot(time * 1e6, data[:, 1], linewidth=0.8)
    top.axhline(1.4, color="gray", linewidth=0.5, linestyle="--")
    top.set_ylabel("VOUT (V)")
    top.set_title(f"{setup['title']}, {corner}")
    if with_dec:
        bottom.plot(time * 1e6, data[:, 3], linewidth=0.6, color="tab:orange")
        bottom.set_ylabel("DEC (V)")
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"wrote {output}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(PLOTS))
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()

    work = ROOT / "build" / "plots" / f"{args.bench}_{args.corner}"
    data = run_deck(args.bench, args.corner, work)
    output = ROOT / "doc" / "figures" / f"{args.bench}_{args.corner}.png"
    output.parent.mkdir(exist_ok=True)
    plot(args.bench, args.corner, data, output)


if __name__ == "__main__":
    main()
