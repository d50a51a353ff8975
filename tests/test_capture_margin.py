"""DEC capture margins against known tables"""

from pathlib import Path

import pytest
from project_modules import load

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = (ROOT / "tests" / "cases" / "flop_constraints.lib").read_text()

capture = load("benches/capture_margin.py")


def log(setup, hold, clock="clk_slew_ns = 0.01"):
    lines = [clock]
    lines += [f"setup_case {code} {time} {slew} {rising}" for code, time, slew, rising in setup]
    lines += [f"hold_case {code} {time} {slew} {rising}" for code, time, slew, rising in hold]
    return "\n".join(lines) + "\n"


SETUP = [(-15, 2.5, 0.01, 1), (-15, 2.6, 0.01, 0), (0, 2.7, 0.01, 1), (0, 2.8, 0.01, 0), (15, 2.9, 0.01, 1),
         (15, 3.0, 0.01, 0)]
HOLD = [(-15, 0.4, 0.01, 1), (-15, 0.5, 0.01, 0), (0, 0.6, 0.01, 1), (0, 0.7, 0.01, 0), (15, 0.8, 0.01, 1),
        (15, 0.9, 0.01, 0)]


def test_interpolation_known_answers():
    print("case interpolation of the setup tables", flush=True)
    fall = capture.constraint(LIBERTY, "setup_rising", "fall")
    rise = capture.constraint(LIBERTY, "setup_rising", "rise")
    assert capture.interpolate(fall, 0.01, 0.01) == pytest.approx(0.3)
    assert capture.interpolate(fall, 5.0, 5.0) == pytest.approx(1.0)
    assert capture.interpolate(fall, 0.01, 1.255) == pytest.approx(0.55)
    assert capture.interpolate(fall, 1.255, 0.01) == pytest.approx(0.2)
    assert capture.interpolate(rise, 2.0, 2.5) == pytest.approx(0.4)


def test_margins_known_answer():
    print("case setup and hold margins", flush=True)
    clock, setup, hold = capture.read_log(log(SETUP, HOLD))
    setup_margin, hold_margin = capture.margins(LIBERTY, clock, setup, hold)
    # 2.5 ns less the rising setup of 0.2 ns, and 0.4 ns less the rising hold of 0.05 ns
    assert setup_margin == pytest.approx(2.3)
    assert hold_margin == pytest.approx(0.35)


@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_worst_case_in_either_order(order):
    print(f"case worst of unequal cases, {order}", flush=True)
    setup = [(0, 2.0, 0.01, 0), (0, 2.0, 0.01, 1)] + SETUP[2:]
    hold = [(0, 0.1, 0.01, 0), (0, 0.1, 0.01, 1)] + HOLD[2:]
    if order == "reverse":
        setup, hold = setup[::-1], hold[::-1]
    clock, setup, hold = capture.read_log(log(setup, hold))
    setup_margin, hold_margin = capture.margins(LIBERTY, clock, setup, hold)
    # The falling DEC has the larger setup (0.3 ns), the falling hold is -0.1 ns
    assert setup_margin == pytest.approx(1.7)
    assert hold_margin == pytest.approx(0.05)


@pytest.mark.parametrize("text", [
    "",
    log(SETUP, HOLD, clock=""),
    log(SETUP[:5], HOLD),
    log(SETUP, HOLD).replace("hold_case 15 0.9", "hold_case 15 x0.9"),
    log(SETUP, HOLD, clock="clk_slew_ns = fast"),
], ids=["empty", "no_clock", "short", "garbled_case", "garbled_clock"])
def test_bad_log_fails(text):
    print("case bad decision log", flush=True)
    with pytest.raises(capture.MarginError):
        capture.read_log(text)


def test_bad_liberty_fails():
    print("case bad Liberty", flush=True)
    clock, setup, hold = capture.read_log(log(SETUP, HOLD))
    with pytest.raises(capture.MarginError):
        capture.margins(LIBERTY.replace("setup_rising", "setup_falling"), clock, setup, hold)
    with pytest.raises(capture.MarginError):
        capture.margins(LIBERTY.replace('cell ("sky130_fd_sc_hd__dfxtp_1")', 'cell ("other")'), clock, setup, hold)
    with pytest.raises(capture.MarginError):
        capture.margins(LIBERTY, clock, [(0, 2.5, 6.0, 1)] + setup[1:], hold)


def test_liberty_by_corner():
    print("case Liberty by corner", flush=True)
    assert capture.liberty_name("ss", -40) == "sky130_fd_sc_hd__ss_n40C_1v60.lib"
    assert capture.liberty_name("ss", 125) == "sky130_fd_sc_hd__ss_100C_1v60.lib"
    assert capture.liberty_name("ff", -40) == "sky130_fd_sc_hd__ff_n40C_1v95.lib"
    assert capture.liberty_name("sf", 125) == "sky130_fd_sc_hd__tt_025C_1v80.lib"
    with pytest.raises(capture.MarginError):
        capture.liberty_name("nokit", 27)
