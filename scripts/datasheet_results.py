#!/usr/bin/env python3
"""Datasheet results table from a sign-off run."""

import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ["calstep_ldo", "comparator", "trim", "srlatch"]
COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

# What each bench simulates
VIEWS = {
    "model": "model, on block runs of the corner",
    "logic": "RTL in Icarus",
    "flow": "routed controller",
    "decision": "extracted comparator, trim and latch",
    "strike_window": "extracted comparator, trim and latch",
    "offset": "extracted comparator, trim and latch",
}
WHOLE_REGULATOR = "transistors, comparator, trim and latch extracted"
DRAWN = "extracted"


class ResultsError(Exception):
    """A sign-off table that is missing or garbled."""


def config_parts(config_path):
    """A configuration and the locked file that it includes, or an empty one."""
    config = tomllib.loads(config_path.read_text())
    include = config.get("include")
    return config, tomllib.loads((ROOT / include).read_text()) if include else {}


def rows_of(config_path):
    """Row name, figure and about text of each [[spec]] of a configuration and its includes."""
    config, locked = config_parts(config_path)
    return config.get("kind"), list(config.get("spec", [])) + locked.get("spec", [])


def read_table(path):
    """The rows of signoff's table.md as dictionaries."""
    if not path.is_file():
        raise ResultsError(f"missing {path}")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ResultsError(f"{path}: no rows")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != COLUMNS:
        raise ResultsError(f"{path}: columns {header}, expected {COLUMNS}")
    if not re.fullmatch(r"\|(\s*-+\s*\|)+", lines[1]):
        raise ResultsError(f"{path}: no separator line under the header")
    table = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(COLUMNS):
            raise ResultsError(f"{path}: garbled row {line!r}")
        table.append(dict(zip(COLUMNS, cells)))
    return table


def view_of(kind, figure):
    if kind == "analog":
        return DRAWN
    bench = figure.split(".")[0]
    return VIEWS.get(bench, WHOLE_REGULATOR)


def status_of(text):
    """signoff's status without its view, which the view column gives."""
    words = text.replace(" on the schematic", "").replace(" on the layout", "")
    if not words:
        raise ResultsError(f"empty status {text!r}")
    return words


def goal_entries(config_path):
    """The [[goal]] entries of a configuration, each with whose it is and the corners of its rows."""
    config, locked = config_parts(config_path)
    specs = config.get("spec", []) + locked.get("spec", [])
    corners = {spec["name"]: spec.get("corners") for spec in specs}
    entries = {}
    for goal, whose in ([(goal, "project's own") for goal in config.get("goal", [])] +
                        [(goal, "specification") for goal in locked.get("goal", [])]):
        names = re.findall(r"spec\.(\w+)", goal.get("value", ""))
        where = sorted({corner for row in names for corner in (corners.get(row) or ["every corner"])})
        entries[goal["figure"]] = {"about": f"goal of the {whose}", "where": ", ".join(where) or "every corner"}
    return entries


def goals_of(folder, name):
    """The goal items of a configuration's report.json, as datasheet rows."""
    path = folder / name / "report.json"
    if not path.is_file():
        raise ResultsError(f"missing {path}")
    try:
        items = json.loads(path.read_text())["checks"]["goals"]["items"]
    except (ValueError, KeyError, TypeError) as error:
        raise ResultsError(f"{path}: no goal items: {error}")
    entries = goal_entries(ROOT / "signoff" / f"{name}.toml")
    rows = []
    for item in items:
        match = re.fullmatch(r"(\S+) \((.+)\)", item.get("text", ""))
        if not match or "name" not in item or "status" not in item:
            raise ResultsError(f"{path}: garbled goal item {item!r}")
        entry = entries.get(item["name"])
        if entry is None:
            raise ResultsError(f"{name}: no [[goal]] has the figure {item['name']!r}")
        rows.append({"config": name, "name": item["name"], "about": entry["about"],
                     "limit": match.group(2), "worst": match.group(1), "unit": "", "where": entry["where"],
                     "view": "model against transistors", "status": "met" if item["status"] == "pass" else "missed"})
    return rows


def spec_of(candidates, row, config):
    """The [[spec]] of a table row, by its about text and, where rows share one, by its corner."""
    if len(candidates) > 1:
        corner = row["Where"].split()[0].rstrip(",") if row["Where"] else ""
        candidates = [spec for spec in candidates if corner in spec.get("corners", [corner])]
    if len(candidates) != 1:
        raise ResultsError(f"{config}: {len(candidates)} [[spec]] rows match {row['Row']!r} at {row['Where']!r}")
    return candidates[0]


def results(folder, configs=CONFIGS, goals=("calstep_ldo",)):
    """Rows for the datasheet: one per row of every configuration's table, then the goals."""
    out = []
    for name in configs:
        kind, specs = rows_of(ROOT / "signoff" / f"{name}.toml")
        by_about = {}
        for spec in specs:
            by_about.setdefault(spec.get("about", ""), []).append(spec)
        for row in read_table(folder / name / "spec" / "table.md"):
            spec = spec_of(by_about.get(row["Row"], []), row, name)
            out.append({"config": name, "name": spec["name"], "about": row["Row"], "limit": row["Limit"],
                        "worst": row["Worst"], "unit": row["Unit"], "where": row["Where"],
                        "view": view_of(kind, spec["figure"]), "status": status_of(row["Status"])})
    for name in goals:
        out += goals_of(folder, name)
    return out


def render(rows, run):
    lines = [
        ".. Generated by scripts/datasheet_results.py from the sign-off tables of one run; rerun it rather than",
        "   editing this file.",
        "",
        f"Every figure below is from the {run}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Limit",
        "     - Worst",
        "     - Where",
        "     - View",
        "     - Status",
    ]
    for row in rows:
        unit = f" {row['unit']}" if row["unit"] else ""
        limit = row["limit"] + (unit if row["limit"] not in ("no limit", "") else "")
        lines += [
            f"   * - {row['name']} ({row['config']}): {row['about']}",
            f"     - {limit}",
            f"     - {row['worst']}{unit}",
            f"     - {row['where']}",
            f"     - {row['view']}",
            f"     - {row['status']}",
        ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="build/signoff of the run, holding one folder per configuration")
    parser.add_argument("run", help="the run's name, for example 'CI run of commit 1234abc'")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "results.rst")
    arguments = parser.parse_args(argv)
    try:
        rows = results(arguments.folder)
    except (ResultsError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    arguments.out.write_text(render(rows, arguments.run))
    print(f"wrote {len(rows)} rows to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
