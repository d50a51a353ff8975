#!/usr/bin/env python3
"""Controller through the stock OpenROAD flow"""

import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
CONSTRAINTS = ROOT / "flow" / "constraint.sdc"
LIBERTY_DIR = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
TYPICAL = "sky130_fd_sc_hd__tt_025C_1v80.lib"
OUTPUTS = "en[*] dis"

# Crash guards, far above a normal run
FLOW_GUARD_S = 3600
TIMING_GUARD_S = 600

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
STAGE = re.compile(r"^Running (\S+), stage (\S+)")
SYNTH = re.compile(r"scripts/synth\.sh \S+ \S+/(\S+)\.log$")
MERGE = re.compile(r"\| tee \S+/(6_1_merge)\.log$")
STEP_TIME = re.compile(r"^Elapsed time: (\S+)\[h:\]min:sec")
WORST = re.compile(rf"^worst slack (max|min) ({NUMBER})$")
CLOCK_TO_OUTPUT = re.compile(rf"^clock to output ({NUMBER}) ns$")
POWER_TOTAL = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%$")
VIOLATION = re.compile(r"^violation type: \S.*$")
SOURCES = re.compile(r"^srcs:.*$")
BOX = re.compile(rf"^bbox = \(\s*{NUMBER},\s*{NUMBER}\s*\) - \(\s*{NUMBER},\s*{NUMBER}\s*\) on Layer \S+$")

# Timing of one corner on the routed design
# The constraints are read before the SPEF, so the port loads are annotated
# with it. The falling edge is taken from the clock itself, so the clock to
# output figure follows the SDC's waveform.
TIMING_TCL = """\
read_liberty {liberty}
read_db {odb}
set ::clock_tree_built 1
source {sdc}
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef {spef}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

set fall [[sta::find_clock clk] time fall]
set worst ""
foreach port [get_ports {{{outputs}}}] {{
    foreach path_end [find_timing_paths -path_delay max -to $port] {{
        set delay [expr {{[$path_end data_arrival_time] - $fall}}]
        if {{$worst eq "" || $delay > $worst}} {{
            set worst $delay
        }}
    }}
}}
if {{$worst eq ""}} {{
    error "no timed path to an output"
}}
puts [format "clock to output %.4f ns" [expr {{$worst * 1e9}}]]
"""

# Power at typical
# The typical view at 1.8 V stands for nominal VIN, where the supply current
# row of the specification is judged. The activity is that of a settled loop
# that steps up and down in turn: DEC toggles in every cycle and RST_N never.
# Of the 71 registers that wait for the decision, three toggle in each cycle
# (the top EN unit and the low bits of both run counters), and every register
# output is given 0.05, which rounds that rate up. The eight capture copies
# follow DEC but get the same 0.05, because at 1.0 OpenSTA passes their
# activity on through the choice of every EN bit, whose two inputs differ only
# at the top of the count, and reports about two fifths more power. Their own
# switching, a few percent of the total, is left out.
POWER_TCL = """\
read_liberty {liberty}
read_db {odb}
set ::clock_tree_built 1
source {sdc}
read_spef {spef}
set_power_activity -input_ports dec -activity 1.0
set_power_activity -input_ports rst_n -activity 0.0
set_power_activity -pins [all_registers -output_pins] -activity 0.05
report_power -digits 4
"""


class FlowError(Exception):
    """A flow step that failed, or a report that is missing or garbled."""


def worst_slacks(text):
    """Return (setup, hold) in ns from one corner's worst slack lines."""
    found = {}
    for line in text.splitlines():
        match = WORST.match(line.strip())
        if match:
            if match.group(1) in found:
                raise FlowError(f"two worst {match.group(1)} slack lines")
            found[match.group(1)] = float(match.group(2))
    for side in ("max", "min"):
        if side not in found:
            raise FlowError(f"no worst {side} slack line")
    return found["max"], found["min"]


def clock_to_output(text):
    """Return the clock to output delay in ns from one corner's log."""
    values = [float(match.group(1)) for match in map(CLOCK_TO_OUTPUT.match, text.splitlines()) if match]
    if len(values) != 1:
        raise FlowError(f"{len(values)} clock to output lines, expected one")
    return values[0]


def power_uw(text):
    """Return the total power in uW from a report_power table."""
    totals = [match for match in map(POWER_TOTAL.match, (line.strip() for line in text.splitlines())) if match]
    if len(totals) != 1:
        raise FlowError(f"{len(totals)} total rows in the power report, expected one")
    return float(totals[0].group(4)) * 1e6


def route_violations(text):
    """Count the violations in a detailed-route DRC report (empty when clean)."""
    count = 0
    expected = VIOLATION
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if expected is VIOLATION and VIOLATION.match(line):
            count += 1
            expected = SOURCES
        elif expected is SOURCES and SOURCES.match(line):
            expected = BOX
        elif expected is BOX and BOX.match(line):
            expected = VIOLATION
        else:
            raise FlowError(f"line {number} of the DRC report is not read: {line!r}")
    if expected is not VIOLATION:
        raise FlowError("the DRC report ends inside a violation")
    return count


def worst_of(corners):
    """Return (setup, hold), each the worst over {corner: (setup, hold)}."""
    if not corners:
        raise FlowError("no corner was timed")
    return min(setup for setup, _ in corners.values()), min(hold for _, hold in corners.values())


def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def cores():
    value = os.environ.get("NUM_CORES", "2")
    if value not in ("1", "2"):
        raise FlowError(f"NUM_CORES must be 1 or 2, not {value!r}")
    return value


def tool_environment(work):
    """Return the environment for the tools, with a home of their own in the work folder.

    KLayout and the OpenROAD GUI library write their settings under HOME,
    which may be empty or unset."""
    home = work / "home"
    home.mkdir(exist_ok=True)
    return dict(os.environ, HOME=str(home))


def run_make(work, folders, threads):
    """Run the stock flow to its final stage and print each step."""
    command = [
        "make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
        f"DESIGN_CONFIG={CONFIG}", f"PROJECT_ROOT={ROOT}", f"NUM_CORES={threads}",
        f"WORK_HOME={work}", f"RESULTS_DIR={folders['results']}", f"LOG_DIR={folders['logs']}",
        f"REPORTS_DIR={folders['reports']}", f"OBJECTS_DIR={folders['objects']}",
    ]
    log_path = work / "flow.log"
    print(f"flow: make in {work}, {threads} thread(s), log {log_path}", flush=True)
    start = time.monotonic()
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=work, env=tool_environment(work), stdout=log, stderr=subprocess.STDOUT,
                                   start_new_session=True)

    # Follow the log until make ends
    position = 0
    while True:
        code = process.poll()
        with open(log_path, "rb") as log:
            log.seek(position)
            chunk = log.read()
        if code is None:
            chunk = chunk[:chunk.rfind(b"\n") + 1]
        position += len(chunk)
        for line in chunk.decode(errors="replace").splitlines():
            line = line.strip()
            stage = STAGE.match(line) or SYNTH.search(line) or MERGE.search(line)
            if stage:
                print(f"flow: {stage.group(stage.lastindex)}", flush=True)
            step = STEP_TIME.match(line)
            if step:
                print(f"flow:   done in {step.group(1)}", flush=True)
        if code is not None:
            break
        if time.monotonic() - start > FLOW_GUARD_S:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"the flow ran past its {FLOW_GUARD_S} s guard")
        time.sleep(1)

    if code != 0:
        print("".join(log_path.read_text(errors="replace").splitlines(keepends=True)[-30:]), flush=True)
        raise FlowError(f"the flow stopped with exit code {code}")
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: finished in {wall / 60:.1f} min wall, {(usage.ru_utime + usage.ru_stime) / 60:.1f} min CPU", flush=True)


def run_openroad(work, name, script, threads):
    """Run one OpenROAD session on a script and return its output."""
    script_path = work / f"{name}.tcl"
    script_path.write_text(script)
    print(f"timing: {name}", flush=True)
    try:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", threads, "-exit", str(script_path)],
                                cwd=work, env=tool_environment(work), capture_output=True, text=True, errors="replace",
                                timeout=TIMING_GUARD_S)
    except subprocess.TimeoutExpired as error:
        raise FlowError(f"{name} ran past its {TIMING_GUARD_S} s guard") from error
    output = result.stdout + result.stderr
    (work / f"{name}.log").write_text(output)
    if result.returncode != 0 or re.search(r"^\[?ERROR|^Error", output, re.M):
        print(output[-3000:], flush=True)
        raise FlowError(f"{name} failed with exit code {result.returncode}")
    return output


def main():
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    threads = cores()
    for variable in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(variable):
            raise FlowError(f"{variable} is not set")
    pdk = Path(os.environ["PDK_ROOT"]) / LIBERTY_DIR

    # Start from an empty work folder
    if work.exists():
        shutil.rmtree(work)
    folders = {name: work / name for name in ("results", "logs", "reports", "objects")}
    for folder in folders.values():
        folder.mkdir(parents=True)

    run_make(work, folders, threads)

    # Collect the final layout and its reports
    odb = folders["results"] / "6_final.odb"
    spef = folders["results"] / "6_final.spef"
    for path in (odb, spef):
        if not path.is_file():
            raise FlowError(f"the flow left no {path.name}")
    violations = route_violations(read_report(folders["reports"] / "5_route_drc.rpt"))
    print(f"route: {violations} violation(s) in the final DRC report", flush=True)

    # Time each corner alone
    slacks = {}
    delays = {}
    for corner, liberty in CORNERS.items():
        script = TIMING_TCL.format(liberty=pdk / liberty, odb=odb, sdc=CONSTRAINTS, spef=spef, outputs=OUTPUTS)
        output = run_openroad(work, f"timing_{corner}", script, threads)
        slacks[corner] = worst_slacks(output)
        delays[corner] = clock_to_output(output)
        print(f"timing: {corner} setup {slacks[corner][0]:.4f} ns, hold {slacks[corner][1]:.4f} ns, "
              f"clock to output {delays[corner]:.4f} ns", flush=True)
    setup, hold = worst_of(slacks)

    power = power_uw(run_openroad(work, "power_typical", POWER_TCL.format(
        liberty=pdk / TYPICAL, odb=odb, sdc=CONSTRAINTS, spef=spef), threads))

    # Figures
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"power_uw = {power:.2f}")
    print(f"clk_to_en_ns = {delays['slow']:.4f}")
    for corner, (corner_setup, corner_hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {corner_setup:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError) as error:
        print(f"flow failed: {error}", flush=True)
        sys.exit(1)
