"""calstep_ldo model bench"""

import json
import os
import sys
import time
from pathlib import Path

from model import blocks
from model.build import loop_from
from model.loop import Conditions, ModelError, trim_code

LOAD_MA = 10.0
CYCLES = 310
WINDOW_NS = (500.0, 1500.0)
SEED = 1


def regulate(loop, vdd, code):
    """Ripple, mean and spare units at 10 mA, and the ripple with comparator noise.

    ripple_mv leaves the noise out, as the transistor testbench must, because
    ngspice's devices are silent in transient. ripple_with_noise_mv adds the
    noise estimated from .noise, a seeded draw at every decision. A loop that
    makes fewer than two limit cycles in the window does not regulate, so it
    gets no ripple figure.
    """
    quiet = loop.run(CYCLES, Conditions(load_ma=LOAD_MA, vin_v=vdd, code=code, noise=False))
    noisy = loop.run(CYCLES, Conditions(load_ma=LOAD_MA, vin_v=vdd, code=code, noise=True, seed=SEED))
    figures = {
        "limit_cycles": quiet.limit_cycles(*WINDOW_NS),
        "mean_v": quiet.mean_v(*WINDOW_NS),
        "spare_units": loop.counted_units - quiet.mean_units(*WINDOW_NS),
    }
    if figures["limit_cycles"] < 2:
        print(f"model: {figures['limit_cycles']} limit cycles at {LOAD_MA:g} mA, no ripple figure", flush=True)
        return figures
    figures["ripple_mv"] = quiet.ripple_mv(*WINDOW_NS)
    figures["ripple_with_noise_mv"] = noisy.ripple_mv(*WINDOW_NS)
    return figures


def main():
    started = time.process_time()
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError) as error:
        print(f"error: the model bench runs under signoff, which sets SIGNOFF_*: {error}", file=sys.stderr)
        return 2

    # Measure the blocks on transistors
    print(f"model: block runs at {corner}, {vdd} V, {temp} C", flush=True)
    try:
        parameters = blocks.measure(header, netlist, workdir, vdd, temp)
        loop = loop_from(parameters)
    except (blocks.BlockError, ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Search the trim code on this die at 27 C, 1.8 V and 5 mA, then hold it
    try:
        if (vdd, temp) == (blocks.TESTER_VDD, blocks.TESTER_TEMP):
            tester_loop = loop
        else:
            print("model: block runs at 27 C and 1.8 V for the trim search", flush=True)
            tester_loop = loop_from(blocks.measure_at_tester(header, netlist, workdir, corner))
    except (blocks.BlockError, ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("model: trim search at 5 mA, 27 C and 1.8 V", flush=True)
    code, errors = trim_code(tester_loop, vin_v=blocks.TESTER_VDD)
    print(f"model: code {code}, error {errors[code] * 1e3:.2f} mV", flush=True)
    figures = regulate(loop, vdd, code)
    figures["trim_code"] = code

    (workdir / "model_figures.json").write_text(json.dumps(figures, indent=1) + "\n")
    print("block parameters, from transistor runs of this corner:")
    for name, value in blocks.figures(parameters).items():
        print(f"{name} = {value:.6g}")
    print("model figures, from the loop model on those parameters:")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"model: {time.process_time() - started:.1f} CPU-s in Python", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
