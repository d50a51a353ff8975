#!/usr/bin/env python3
"""Controller logic bench in Icarus"""

import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "calstep_ctrl.sv"
BENCHES = ROOT / "benches" / "logic"

# The testbenches stop themselves by simulated cycle count; this limit only
# catches a simulator that hangs or crashes.
WALL_LIMIT_S = 600

TESTBENCHES = [
    ("ctrl_check_tb", [RTL, BENCHES / "ctrl_reference.sv", BENCHES / "ctrl_check_tb.sv"], "failures"),
    ("ctrl_reset_tb", [RTL, BENCHES / "ctrl_reset_tb.sv"], "unknown_outputs"),
]


class BenchError(Exception):
    """A testbench that did not compile, did not finish or printed no clean figure."""


def figure_lines(text, name):
    return [line for line in text.splitlines() if re.match(rf"\s*{re.escape(name)}(?![A-Za-z0-9_])", line)]


def figure(text, name):
    """Return the count of the one line 'name = N' in a testbench's output."""
    lines = figure_lines(text, name)
    if not lines:
        raise BenchError(f"no '{name} = N' line")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} lines of {name}")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[0])
    if not match:
        raise BenchError(f"garbled line {lines[0]!r}")
    return int(match.group(1))


def compile_bench(top, sources, work):
    binary = work / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(binary)] + [str(source) for source in sources]
    print(f"{top}: compiling", flush=True)
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=WALL_LIMIT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{top}: iverilog did not run: {error}") from error
    if result.returncode != 0:
        raise BenchError(f"{top}: iverilog failed:\n{result.stdout}{result.stderr}")
    return binary


def simulate(top, binary, work, name, wall_limit_s):
    """Run vvp, echo its progress and return its whole output."""
    print(f"{top}: running", flush=True)
    start = time.monotonic()
    try:
        process = subprocess.Popen(["vvp", "-n", str(binary)], cwd=work, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise BenchError(f"{top}: vvp did not run: {error}") from error

    # Kill the simulator at the wall-clock limit
    timed_out = threading.Event()

    def stop():
        timed_out.set()
        process.kill()

    timer = threading.Timer(wall_limit_s, stop)
    timer.start()
    lines = []
    try:
        for line in process.stdout:
            lines.append(line)

            # Keep the figure line for the end, so that it is printed once
            if not figure_lines(line, name):
                print(f"  {line}", end="", flush=True)
        process.wait()
    finally:
        timer.cancel()
    text = "".join(lines)
    (work / f"{top}.log").write_text(text)

    if timed_out.is_set():
        raise BenchError(f"{top}: vvp stopped after {wall_limit_s} s")
    if process.returncode != 0 or "FATAL" in text:
        raise BenchError(f"{top}: vvp failed with exit code {process.returncode}")
    print(f"{top}: finished in {time.monotonic() - start:.1f} s", flush=True)
    return text


def run_bench(top, sources, name, work, wall_limit_s=WALL_LIMIT_S):
    """Compile and run one testbench and return its figure."""
    binary = compile_bench(top, sources, work)
    return figure(simulate(top, binary, work, name, wall_limit_s), name)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)
    figures = {}
    try:
        for top, sources, name in TESTBENCHES:
            figures[name] = run_bench(top, sources, name, work)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1

    usage = os.times()
    print(f"simulation CPU time {usage.children_user + usage.children_system:.1f} s", flush=True)
    for name, value in figures.items():
        print(f"{name} = {value}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
