"""Figures printed by an ngspice run"""

import math
import re

FIGURE = re.compile(r"^(\w+) =(.*)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class OutputError(Exception):
    """ngspice output with a figure that is missing, not a number or printed twice."""


def printed(output):
    """Return every printed figure by name. Raise OutputError on a non-numeric or repeated figure."""
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.group(1), match.group(2).strip()
        if not NUMBER.match(value) or not math.isfinite(float(value)):
            raise OutputError(f"{name} is not a number: {value!r}")
        if name in figures:
            raise OutputError(f"{name} is printed twice")
        figures[name] = float(value)
    return figures
