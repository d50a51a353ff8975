#!/usr/bin/env python3
"""DEC capture margins against the kit's flop"""

import os
import re
import sys
from pathlib import Path

FLOP = "sky130_fd_sc_hd__dfxtp_1"
PIN = "D"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CASE = re.compile(rf"^(setup_case|hold_case) ({NUMBER}) ({NUMBER}) ({NUMBER}) ([01])$")
CLOCK = re.compile(rf"^clk_slew_ns = ({NUMBER})$")


class MarginError(Exception):
    """Input that is missing, garbled or outside the flop's tables."""


def liberty_name(process, temperature):
    """Return the kit Liberty file that stands for a corner.

    The kit has no Liberty of the skewed corners, so sf and fs take the typical one."""
    hot = temperature >= 27
    if process in ("sf", "fs"):
        process = "tt"
    names = {
        ("ss", False): "sky130_fd_sc_hd__ss_n40C_1v60.lib",
        ("ss", True): "sky130_fd_sc_hd__ss_100C_1v60.lib",
        ("tt", False): "sky130_fd_sc_hd__tt_025C_1v80.lib",
        ("tt", True): "sky130_fd_sc_hd__tt_025C_1v80.lib",
        ("ff", False): "sky130_fd_sc_hd__ff_n40C_1v95.lib",
        ("ff", True): "sky130_fd_sc_hd__ff_100C_1v95.lib",
    }
    if (process, hot) not in names:
        raise MarginError(f"no Liberty for process {process!r}")
    return names[(process, hot)]


def group(text, header):
    """Return the body of the first brace group that starts with header."""
    start = text.find(header)
    if start < 0:
        raise MarginError(f"no {header} in the Liberty")
    opening = text.index("{", start)
    depth = 0
    for index in range(opening, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[opening + 1:index]
    raise MarginError(f"{header} is not closed")


def numbers(text):
    return [float(value) for value in re.findall(NUMBER, text)]


def constraint(text, timing_type, edge):
    """Return (related indices, constrained indices, values by row) of one constraint table of the flop's D pin."""
    pin = group(group(text, f'cell ("{FLOP}")'), f'pin ("{PIN}")')
    for block in pin.split("timing ()")[1:]:
        if f'timing_type : "{timing_type}"' not in block:
            continue
        table = group(block, f"{edge}_constraint")
        first = re.search(r"index_1\s*\(\s*\"([^\"]*)\"", table)
        second = re.search(r"index_2\s*\(\s*\"([^\"]*)\"", table)
        rows = re.search(r"values\s*\((.*?)\)\s*;", table, re.S)
        if not (first and second and rows):
            raise MarginError(f"{timing_type} {edge} table is incomplete")
        related, constrained = numbers(first.group(1)), numbers(second.group(1))
        values = [numbers(row) for row in re.findall(r"\"([^\"]*)\"", rows.group(1))]
        if len(values) != len(related) or any(len(row) != len(constrained) for row in values):
            raise MarginError(f"{timing_type} {edge} table has the wrong shape")
        return related, constrained, values
    raise MarginError(f"no {timing_type} timing on pin {PIN} of {FLOP}")


def interpolate(table, related, constrained):
    """Bilinear interpolation inside the table's index range."""
    first, second, values = table

    def bracket(index, value):
        if not index[0] <= value <= index[-1]:
            raise MarginError(f"transition {value} ns lies outside {index[0]} to {index[-1]} ns")
        for position in range(len(index) - 1):
            if value <= index[position + 1]:
                return position, (value - index[position]) / (index[position + 1] - index[position])
        return len(index) - 2, 1.0

    row, x = bracket(first, related)
    column, y = bracket(second, constrained)
    low = values[row][column] * (1 - y) + values[row][column + 1] * y
    high = values[row + 1][column] * (1 - y) + values[row + 1][column + 1] * y
    return low * (1 - x) + high * x


def read_log(text):
    """Return the clock slew and the setup and hold cases that the decision deck printed."""
    clock, cases = None, {"setup_case": [], "hold_case": []}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith(("setup_case", "hold_case")):
            match = CASE.match(line)
            if not match:
                raise MarginError(f"garbled case line: {line!r}")
            kind, code, time, slew, rising = match.groups()
            cases[kind].append((float(code), float(time), float(slew), rising == "1"))
        elif line.startswith("clk_slew_ns"):
            match = CLOCK.match(line)
            if not match:
                raise MarginError(f"garbled clock line: {line!r}")
            clock = float(match.group(1))
    if clock is None:
        raise MarginError("no clk_slew_ns in the log")
    for kind, found in cases.items():
        if len(found) != 6:
            raise MarginError(f"expected 6 {kind} lines, found {len(found)}")
    return clock, cases["setup_case"], cases["hold_case"]


def margins(liberty, clock, setup_cases, hold_cases):
    """Return the worst setup margin and the worst hold margin, in ns."""
    tables = {(kind, edge): constraint(liberty, kind, edge)
              for kind in ("setup_rising", "hold_rising") for edge in ("rise", "fall")}
    setup = min(capture - interpolate(tables["setup_rising", "rise" if rising else "fall"], clock, slew)
                for _, capture, slew, rising in setup_cases)
    hold = min(delay - interpolate(tables["hold_rising", "rise" if rising else "fall"], clock, slew)
               for _, delay, slew, rising in hold_cases)
    return setup, hold


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    process = os.environ["SIGNOFF_PROCESS"]
    temperature = float(os.environ["SIGNOFF_TEMP"])
    name = liberty_name(process, temperature)
    print(f"reading {folder / 'run.log'} against {name}", flush=True)
    clock, setup_cases, hold_cases = read_log((folder / "run.log").read_text())
    liberty = (Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / name).read_text()
    setup, hold = margins(liberty, clock, setup_cases, hold_cases)
    print(f"capture_margin_ns = {setup:.4f}")
    print(f"hold_margin_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MarginError, KeyError, OSError, ValueError) as error:
        print(f"capture margin: {error}", file=sys.stderr)
        sys.exit(1)
