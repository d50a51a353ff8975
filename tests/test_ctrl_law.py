"""calstep_ctrl control law in Icarus against the model's law"""

import random
import re
import shutil
import subprocess
from pathlib import Path

import pytest

import project_modules  # noqa: F401
from model.controller import HIGH, LOW, RUN_LIMIT, UNITS, Controller, law

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "calstep_ctrl.sv"
TESTBENCH = ROOT / "tests" / "ctrl_tb.sv"

PERIOD_PS = 5000

FINISH = re.compile(r"^\S+: \$finish called at \d+ \(1ps\)$")


class OutputError(Exception):
    """Testbench output that is missing, garbled or unknown."""


def parse(text, expected):
    """Read the testbench output. Return the reset state and the per-cycle counts and dis."""
    lines = [line.split() for line in text.splitlines()
             if line.strip() and not FINISH.match(line)]

    def state(words, where):
        if len(words) != 2:
            raise OutputError(f"{where}: expected en and dis, got {words}")
        en, dis = words
        if len(en) != UNITS or len(dis) != 1:
            raise OutputError(f"{where}: wrong width in {words}")
        if set(en + dis) - set("01"):
            raise OutputError(f"{where}: unknown output bit in en={en} dis={dis}")
        count = en.count("1")
        if en != "0" * (UNITS - count) + "1" * count:
            raise OutputError(f"{where}: en is not a thermometer: {en}")
        return count, dis == "1"

    if len(lines) != expected + 3:
        raise OutputError(f"expected {expected + 3} lines, got {len(lines)}")
    if lines[0][:2] != ["decisions", str(expected)]:
        raise OutputError(f"bad header {lines[0]}")
    if lines[1][0] != "reset":
        raise OutputError(f"bad reset line {lines[1]}")
    reset = state(lines[1][1:], "reset")
    counts, discharges = [], []
    for index, words in enumerate(lines[2:-1]):
        if words[:2] != ["cycle", str(index)]:
            raise OutputError(f"expected cycle {index}, got {words}")
        count, dis = state(words[2:], f"cycle {index}")
        counts.append(count)
        discharges.append(dis)
    if lines[-1] != ["done", str(expected)]:
        raise OutputError(f"bad last line {lines[-1]}")
    return reset, counts, discharges


def sunk(discharges, index):
    """Whether decision index was sampled with the sink on."""
    return any(discharges[earlier] for earlier in (index - 1, index - 2) if earlier >= 0)


def steps_of(counts):
    return [after - before for before, after in zip([0] + counts[:-1], counts)]


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    """Compile the testbench once and return a function that runs one decision sequence."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed")
    folder = tmp_path_factory.mktemp("ctrl_law")
    binary = folder / "ctrl_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "ctrl_tb", "-o", str(binary), str(RTL), str(TESTBENCH)],
                   check=True, capture_output=True, text=True)
    serial = iter(range(1_000_000))

    def simulate(name, decisions, apply_ps=1000, release_ps=4000):
        print(f"case {name}: {len(decisions)} decisions, apply {apply_ps} ps, release {release_ps} ps", flush=True)
        path = folder / f"decisions_{next(serial)}.txt"
        path.write_text("".join(f"{decision}\n" for decision in decisions))
        result = subprocess.run(["vvp", "-n", str(binary), f"+decisions={path}", f"+apply_ps={apply_ps}",
                                 f"+release_ps={release_ps}"], capture_output=True, text=True, timeout=60)
        if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
            raise OutputError(f"vvp failed: {result.stdout}{result.stderr}")
        return parse(result.stdout, len(decisions))

    return simulate


def loop_decisions(cycles=540):
    """Decisions of a simple regulator loop: start-up at 10 mA, then 1 mA, then 10 mA again."""
    capacitance, unit, period, reference, supply = 600e-12, 0.4e-3, 5e-9, 1.4, 1.8
    voltage, decisions, counts = 0.0, [], [0, 0, 0]
    for cycle in range(cycles):
        load = 1e-3 if 160 <= cycle < 300 else 10e-3
        decision = LOW if voltage < reference else HIGH
        decisions.append(decision)

        # Use triode units and the proportional units after the latch
        # Hold the count of two decisions back for the first half cycle and of one back for the second,
        # since the count steps at the falling edge.
        current = unit * min(1.0, (supply - voltage) / 0.4)
        held = 0.5 * (counts[-3] + counts[-2])
        total = held * current + 0.6 * 6 * current * decision - load
        voltage = max(0.0, voltage + total * period / capacitance)
        counts = [0, 0] + law(decisions)[0]
    return decisions


def low_runs(decisions):
    """Return (end index, length) of every run of low decisions."""
    runs, length = [], 0
    for index, decision in enumerate(decisions + [HIGH]):
        if decision == LOW:
            length += 1
        elif length:
            runs.append((index - 1, length))
            length = 0
    return runs


def eight_step_allowed(decisions, index):
    """An upward step of more than one unit needs three lows, and sixteen if a high came before."""
    history = decisions[:index + 1]
    if history[-3:] != [LOW] * 3:
        return False
    if HIGH not in history:
        return True
    return len(history) >= 17 and history[-17:] == [LOW] * 17


def down_eight_allowed(decisions, index):
    """A downward step of more than one unit needs an eight-step up just before it."""
    history = decisions[:index + 1]
    if history[-1] != HIGH or index == 0 or history[-2] != LOW:
        return False
    return eight_step_allowed(decisions, index - 1)


def high_runs(decisions):
    """Return (end index, length) of every run of high decisions."""
    return low_runs([1 - decision for decision in decisions])


# Parser

GOOD = """decisions 3 apply_ps 1000 release_ps 4000
reset {zero} 0
cycle 0 {zero} 1
cycle 1 {one} 0
cycle 2 {zero} 0
done 3
tests/ctrl_tb.sv:92: $finish called at 27501 (1ps)
""".format(zero="0" * UNITS, one="0" * (UNITS - 1) + "1")


def test_parser_reads_known_output():
    print("case parser known output", flush=True)
    reset, counts, discharges = parse(GOOD, 3)
    assert reset == (0, False)
    assert counts == [0, 1, 0]
    assert discharges == [True, False, False]


@pytest.mark.parametrize("text, expected", [
    (GOOD.replace("done 3\n", ""), 3),
    (GOOD, 4),
    ("", 3),
    (GOOD.replace("cycle 1", "cycle 2"), 3),
    (GOOD.replace("0" * (UNITS - 1) + "1", "0" * (UNITS - 2) + "x1"), 3),
    (GOOD.replace("0" * (UNITS - 1) + "1", "0" * (UNITS - 2) + "10"), 3),
    (GOOD.replace("0" * (UNITS - 1) + "1", "0" * (UNITS - 2) + "1"), 3),
    (GOOD.replace("reset " + "0" * UNITS + " 0", "reset " + "0" * UNITS + " z"), 3),
], ids=["no_done", "short", "empty", "cycle_order", "unknown", "broken_thermometer", "narrow",
        "unknown_dis"])
def test_parser_rejects_bad_output(text, expected):
    print("case parser bad output", flush=True)
    with pytest.raises(OutputError):
        parse(text, expected)


def test_law_model_known_steps():
    print("case law model", flush=True)
    assert steps_of(law([LOW] * 5)[0]) == [1, 1, 8, 8, 8]
    counts, _ = law([LOW] * 3 + [HIGH] * 2 + [LOW] * 18)
    assert steps_of(counts) == [1, 1, 8, -10, 0] + [1] * 16 + [8, 8]
    counts, discharges = law([LOW] * 8 + [HIGH] + [LOW] + [HIGH] * 20)
    assert steps_of(counts) == [1, 1, 8, 8, 8, 8, 8, 8, -16, 1] + [-1] * 20
    assert discharges == [False] * 25 + [True] * 5
    assert counts[25] == 19


def test_law_model_takes_the_unit_count():
    print("case law model at other unit counts", flush=True)
    assert Controller().units == UNITS
    assert law([LOW] * 9)[0][-1] == UNITS
    for units in (56, 60):
        counts, _ = law([LOW] * 12 + [HIGH], units=units)
        assert max(counts) == units and counts[-1] == units - 16

        # Clip the start-up eight-steps at the given count
        controller = Controller(units=units)
        assert [controller.step(LOW)[0] for _ in range(10)][-2:] == [min(58, units), units]
    with pytest.raises(ValueError):
        Controller(units=0)


def test_bad_decision_file_fails(run):
    with pytest.raises(OutputError):
        run("garbled decisions", [LOW, 2, LOW])


# Law

def test_start_up_pattern_does_not_recur(run):
    decisions = loop_decisions()
    _, counts, discharges = run("regulator loop", decisions)
    assert (counts, discharges) == law(decisions)

    steps = steps_of(counts)
    first_high = decisions.index(HIGH)
    for index, step in enumerate(steps):
        if step > 1:
            assert eight_step_allowed(decisions, index), f"eight-step up at decision {index}"
        if step < -1:
            assert down_eight_allowed(decisions, index), f"eight-step down at decision {index}"

    # Check that start-up's eight-steps up do not come back at 10 mA before the load falls
    recurring = [index for index in range(first_high, 160) if steps[index] > 1]
    assert not recurring, f"eight-steps up at decisions {recurring} in regulation at 10 mA"

    # Check that the discharge stays off in regulation once the overshoot has been recovered
    settled = decisions.index(LOW, first_high)
    discharging = [index for index in range(settled, 160) if discharges[index]]
    assert not discharging, f"dis on at decisions {discharging} in regulation at 10 mA"

    # Check that the sequence holds the cases that the law must ride through
    # The limit cycle at 10 mA gives the runs of three to fifteen lows, and the
    # return from 1 mA the run of more than sixteen.
    runs = [(end, length) for end, length in low_runs(decisions) if end > first_high]
    assert sum(1 for _, length in runs if 3 <= length < RUN_LIMIT) >= 10, runs
    assert any(length > RUN_LIMIT for _, length in runs), runs
    for end, length in runs:
        start = end - length + 1
        for index in range(start, start + min(length, RUN_LIMIT)):
            expected = 0 if sunk(discharges, index) else 1
            assert steps[index] == expected or counts[index] == UNITS, f"step {steps[index]} at decision {index}"
    assert any(step == 8 for step in steps[first_high:]), "no eight-step after re-arming"


PREFIX = [LOW] * 5
PREFIX_STEPS = [1, 1, 8, 8, 8, -16]
SETTLED = {
    "runs_7": [(HIGH, 7), (LOW, 7)],
    "runs_3_to_7": [(level, length) for length in range(3, 8) for level in (HIGH, LOW)],
    "runs_7_joined": [(HIGH, 1), (LOW, 7), (HIGH, 7), (LOW, 1), (HIGH, 7), (LOW, 7)],
}


def expand(runs):
    return [level for level, length in runs for _ in range(length)]


# Every settled pattern begins with a high decision, which takes back the last two eight-steps of the prefix
@pytest.mark.parametrize("pattern", sorted(SETTLED))
def test_no_eight_step_with_one_wrong_decision(run, pattern):
    period = expand(SETTLED[pattern])
    settled = PREFIX + period * 2
    for position in range(len(period)):
        flipped = period.copy()
        flipped[position] = 1 - flipped[position]
        decisions = settled + flipped + period * 2
        _, counts, discharges = run(f"{pattern} flip {position}", decisions)
        assert (counts, discharges) == law(decisions)
        steps = steps_of(counts)
        assert steps[:len(PREFIX_STEPS)] == PREFIX_STEPS
        late = steps[len(PREFIX_STEPS):]
        assert all(step in (-1, 1) for step in late), f"{pattern} flip {position}: steps {late}"
        assert not any(discharges), f"{pattern} flip {position}: dis on"


def test_fifteen_joined_highs_step_singly(run):
    period = expand([(HIGH, 1), (LOW, 7), (HIGH, 7), (LOW, 1), (HIGH, 7), (LOW, 7)])
    flipped = period.copy()
    flipped[15] = HIGH
    start = len(PREFIX) + 2 * len(period)
    decisions = PREFIX + period * 2 + flipped + period * 2
    _, counts, discharges = run("runs of 7 joined into fifteen highs", decisions)
    assert (counts, discharges) == law(decisions)
    assert max(length for _, length in high_runs(decisions[len(PREFIX):])) == 15
    steps = steps_of(counts)
    assert steps[:len(PREFIX_STEPS)] == PREFIX_STEPS
    assert steps[start + 8:start + 23] == [-1] * 15
    assert min(counts[start + 8:start + 23]) > 0
    assert all(step in (-1, 1) for step in steps[len(PREFIX_STEPS):])
    assert not any(discharges)


EIGHT_RUNS = expand([(HIGH, 1), (LOW, 8), (HIGH, 8), (LOW, 1), (HIGH, 8), (LOW, 8)])


def flipped_eight_runs(index):
    """Return the decisions of runs of eight with decision index of the third period flipped, and its start."""
    flipped = EIGHT_RUNS.copy()
    flipped[index] = LOW if flipped[index] == HIGH else HIGH
    return PREFIX + EIGHT_RUNS * 2 + flipped + EIGHT_RUNS, len(PREFIX) + 2 * len(EIGHT_RUNS)


def test_seventeen_lows_after_flip_do_step_by_eight(run):
    decisions, start = flipped_eight_runs(0)
    _, counts, _ = run("runs of 8 joined by a flip", decisions)
    steps = steps_of(counts)
    assert counts == law(decisions)[0]
    late = range(len(PREFIX), len(steps))
    assert [index for index in late if steps[index] > 1] == [start + 8]

    # Check that the first high after that eight-step takes back sixteen units
    assert [index for index in late if steps[index] < -1] == [len(PREFIX), start + 9]

    # Check the unflipped control without any eight-step
    decisions = PREFIX + EIGHT_RUNS * 4
    _, counts, _ = run("runs of 8 unflipped", decisions)
    steps = steps_of(counts)
    assert steps[:len(PREFIX_STEPS)] == PREFIX_STEPS
    assert all(step in (-1, 1) for step in steps[len(PREFIX_STEPS):])


def test_seventeen_highs_after_flip_step_singly(run):
    decisions, start = flipped_eight_runs(17)
    _, counts, discharges = run("runs of 8 joined into seventeen highs", decisions)
    steps = steps_of(counts)
    assert (counts, discharges) == law(decisions)
    late = range(len(PREFIX_STEPS), len(steps))
    assert all(steps[index] in (-1, 1) or sunk(discharges, index) or counts[index] == 0 for index in late)

    # Turn dis on at the sixteenth high and off at the next low
    assert steps[start + 9:start + 26] == [-1] * 17
    assert [index for index, on in enumerate(discharges) if on] == [start + 24, start + 25]
    assert counts[start + 24] > 0
    assert steps[start + 26:start + 29] == [0, 0, 1]


@pytest.mark.parametrize("release_ps", [500, 2000, 3000, 4900])
def test_eight_steps_from_reset(run, release_ps):
    decisions = [LOW] * 9 + [HIGH] * 40 + [LOW] * 19
    reset, counts, discharges = run("eight-steps from reset", decisions, release_ps=release_ps)
    assert reset == (0, False)
    steps = steps_of(counts)

    # End the ninth low's eight-step exactly at the top
    assert steps[:9] == [1, 1, 8, 8, 8, 8, 8, 8, 8]
    assert counts[8] == UNITS
    assert steps[9:49] == [-16] + [-1] * 39
    assert counts[48] == 3
    assert steps[49:65] == [0, 0] + [1] * 14
    assert steps[65:68] == [8, 8, 8]
    assert discharges == [False] * 24 + [True] * 25 + [False] * 19
    assert (counts, discharges) == law(decisions)


def test_first_high_after_start_up_takes_back_sixteen(run):
    decisions = [LOW] * 6 + [HIGH] * 5 + [LOW] * 3 + [HIGH] * 3
    _, counts, _ = run("start-up eight-steps then highs", decisions)
    steps = steps_of(counts)
    assert steps[:6] == [1, 1, 8, 8, 8, 8]
    assert counts[5] == 34
    assert steps[6:11] == [-16, -1, -1, -1, -1]
    assert steps[11:14] == [1, 1, 1]
    assert steps[14:17] == [-1, -1, -1]
    assert counts == law(decisions)[0]


@pytest.mark.parametrize("length", [20, 40])
def test_long_high_runs_step_singly(run, length):
    decisions = [LOW] * 12 + [HIGH] + [LOW] * 2 + [HIGH] * length + [LOW] + [HIGH] * 3
    _, counts, discharges = run(f"high run of {length}", decisions)
    steps = steps_of(counts)
    assert counts[11] == UNITS
    assert steps[12:15] == [-16, 1, 1]
    assert counts[14] == 44
    end = 15 + length
    assert steps[15:end] == [-1] * length
    assert counts[end - 1] == 44 - length
    assert steps[end:end + 4] == [0, -1, -1, -1]

    # Turn dis on at the sixteenth high at a non-zero count, off at the first low
    assert discharges == [False] * 30 + [True] * (length - 15) + [False] * 4
    assert counts[30] == 28
    assert (counts, discharges) == law(decisions)


def test_eight_steps_after_sixteen_lows(run):
    decisions = [LOW] * 3 + [HIGH] + [LOW] * 15 + [HIGH] + [LOW] * 18
    _, counts, _ = run("re-arm after sixteen lows", decisions)
    steps = steps_of(counts)
    assert steps[:4] == [1, 1, 8, -10]
    assert steps[4:19] == [1] * 15
    assert steps[19] == -1
    assert steps[20:36] == [1] * 16
    assert steps[36:38] == [8, 8]
    assert counts == law(decisions)[0]


def test_saturation(run):
    decisions = [LOW] * 20 + [HIGH] * 70 + [LOW] * 70 + [HIGH] * 3
    _, counts, discharges = run("saturation", decisions)
    assert (counts, discharges) == law(decisions)
    assert counts[7] == 50
    assert counts[8:20] == [UNITS] * 12

    # Take back sixteen after the clipped eight-step, then step singly down to zero and hold there
    assert counts[20] == UNITS - 16
    assert steps_of(counts)[21:63] == [-1] * 42
    assert counts[62:90] == [0] * 28
    assert discharges == [False] * 35 + [True] * 55 + [False] * 73

    # Hold for the two sunk lows, re-arm at the sixteenth and clip the last eight-step to four
    assert counts[90:92] == [0, 0]
    assert counts[105:112] == [14, 22, 30, 38, 46, 54, UNITS]
    assert steps_of(counts)[111] == 4
    assert counts[111:160] == [UNITS] * 49
    assert counts[160:] == [UNITS - 16, UNITS - 17, UNITS - 18]
    assert min(counts) == 0 and max(counts) == UNITS


def test_discharge(run):
    # Reach sixteen highs at zero count from reset
    decisions = [HIGH] * 20 + [LOW] + [HIGH]
    _, counts, discharges = run("discharge from reset", decisions)
    assert counts[:20] == [0] * 20
    assert discharges[:20] == [False] * 15 + [True] * 5
    assert (counts[20], discharges[20]) == (0, False)
    assert (counts[21], discharges[21]) == (0, False)

    # Count the highs at any count
    decisions = [LOW] * 6 + [HIGH] * 16 + [LOW]
    _, counts, discharges = run("discharge at a non-zero count", decisions)
    assert counts[5] == 34 and counts[6] == 18
    assert discharges == [False] * 21 + [True, False]
    assert counts[21:23] == [3, 3]
    assert (counts, discharges) == law(decisions)

    # Keep dis off for fifteen highs
    decisions = [LOW] * 6 + [HIGH] * 15 + [LOW]
    _, counts, discharges = run("fifteen highs without discharge", decisions)
    assert not any(discharges)
    assert (counts, discharges) == law(decisions)

    # Restart the run after a low decision
    decisions = [HIGH] * 10 + [LOW, HIGH] + [HIGH] * 15 + [HIGH]
    _, counts, discharges = run("discharge run broken by a low", decisions)
    assert counts[10:12] == [1, 0]
    assert not any(discharges[:26])
    assert discharges[26:] == [True, True]
    assert (counts, discharges) == law(decisions)


def random_decisions(seed, length=300):
    generator = random.Random(seed)
    decisions, level = [], LOW
    while len(decisions) < length:
        decisions += [level] * generator.randint(1, 10)
        level = 1 - level
    return decisions[:length]


@pytest.mark.parametrize("apply_ps", [0, 2, 2300, 2499, 2500, 2501, 4998, 5002, 7499])
def test_decision_at_clock_edges(run, apply_ps):
    decisions = [LOW] * 5 + random_decisions(apply_ps)
    _, counts, _ = run("decision near a clock edge", decisions, apply_ps=apply_ps)
    steps = steps_of(counts)
    previous = [0] + counts[:-1]
    for index, step in enumerate(steps):
        clipped = (step > 1 and counts[index] == UNITS) or (step < -1 and counts[index] == 0)
        assert step in (-16, -1, 0, 1, 8) or clipped, (index, step)
        assert step != 0 or previous[index] in (0, UNITS), (index, step)

    # Check the latency: a decision is taken at the next rising edge, whatever the falling edge between
    if apply_ps < PERIOD_PS:
        assert counts == law(decisions)[0]
    else:
        assert counts == law([HIGH] + decisions[:-1])[0]


RELEASES = sorted(set(range(0, PERIOD_PS, 250)) | {1, 2499, 2501, 4999})


@pytest.mark.parametrize("release_ps", RELEASES)
def test_no_unknown_after_reset(run, release_ps):
    decisions = [LOW] * 4 + random_decisions(release_ps, 100)
    reset, counts, discharges = run("unknown outputs", decisions, release_ps=release_ps)
    assert reset == (0, False)
    assert (counts, discharges) == law(decisions)


def test_lows_sampled_with_sink_on_add_no_unit(run):
    decisions = [LOW] * 4 + [HIGH] * 20 + [LOW] * 3 + [HIGH] * 2
    _, counts, discharges = run("lows after the sink", decisions)
    assert (counts, discharges) == law(decisions)
    assert [index for index, on in enumerate(discharges) if on] == list(range(19, 24))
    steps = steps_of(counts)

    # Hold the count for the low that turns the sink off and for the one sampled before it went off
    assert steps[24:27] == [0, 0, 1]
    assert steps[27:29] == [-1, 0]
    assert counts[26] == 1


def biased_runs(seed, length):
    """Decisions in runs whose bias wanders, so that the count saturates at both ends."""
    generator = random.Random(seed)
    decisions = []
    while len(decisions) < length:
        bias = generator.choice([0.05, 0.3, 0.5, 0.7, 0.95])
        decisions += [LOW if generator.random() < bias else HIGH for _ in range(generator.randint(5, 120))]
    return decisions[:length]


@pytest.mark.parametrize("seed, release_ps", [(1, 500), (2, 2500), (3, 4900), (4, 4000)])
def test_random_sequences_match_model(run, seed, release_ps):
    decisions = biased_runs(seed, 3000)
    reset, counts, discharges = run(f"random runs, seed {seed}", decisions, release_ps=release_ps)
    assert reset == (0, False)
    model_counts, model_discharges = law(decisions)
    mismatches = [index for index in range(len(decisions))
                  if (counts[index], discharges[index]) != (model_counts[index], model_discharges[index])]
    assert not mismatches, f"first mismatch at decision {mismatches[0]}"
    assert UNITS in counts and 0 in counts[counts.index(UNITS):], "the sequence does not reach both ends"
    assert any(discharges)
