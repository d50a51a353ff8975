"""Report reading of the flow bench"""

from pathlib import Path

import pytest
from project_modules import load

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

flow = load("flow/run_flow.py")


def case(name):
    return (CASES / name).read_text()


def test_corner_log_known_answer():
    print("case slack and clock to output of one corner", flush=True)
    assert flow.worst_slacks(case("flow_timing_slow.log")) == pytest.approx((-0.9587, 1.0193))
    assert flow.clock_to_output(case("flow_timing_slow.log")) == pytest.approx(2.2068)
    assert flow.worst_slacks(case("flow_timing_fast.log")) == pytest.approx((1.5126, 0.3149))


@pytest.mark.parametrize("order", ["slow first", "fast first"])
def test_worst_corner_in_either_order(order):
    print(f"case worst of two corners, {order}", flush=True)
    slacks = {
        "slow": flow.worst_slacks(case("flow_timing_slow.log")),
        "fast": flow.worst_slacks(case("flow_timing_fast.log")),
    }
    if order == "fast first":
        slacks = dict(reversed(list(slacks.items())))
    # Setup binds at the slow corner and hold at the fast one
    assert flow.worst_of(slacks) == pytest.approx((-0.9587, 0.3149))


def test_power_known_answer():
    print("case total power in uW", flush=True)
    assert flow.power_uw(case("flow_power.rpt")) == pytest.approx(1603.0)


def test_route_violations_known_answer():
    print("case DRC report with three violations, and a clean one", flush=True)
    assert flow.route_violations(case("flow_route_drc.rpt")) == 3
    assert flow.route_violations("") == 0


@pytest.mark.parametrize("text", [
    "worst slack max -0.9587\n",
    "worst slack max INF\nworst slack min 1.0193\n",
    "worst slack max -0.9587\nworst slack max 0.1\nworst slack min 1.0193\n",
])
def test_garbled_slacks_fail(text):
    print("case slack lines missing, garbled or repeated", flush=True)
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(text)


def test_garbled_reports_fail():
    print("case clock to output, power and DRC reports garbled", flush=True)
    with pytest.raises(flow.FlowError):
        flow.clock_to_output(case("flow_timing_slow.log").replace("clock to output", "clock to"))
    with pytest.raises(flow.FlowError):
        flow.power_uw(case("flow_power.rpt").replace("Total  ", "Sum    "))
    lines = case("flow_route_drc.rpt").splitlines()
    with pytest.raises(flow.FlowError):
        flow.route_violations("\n".join(lines[:-1]))
    with pytest.raises(flow.FlowError):
        flow.route_violations("\n".join(lines + ["Number of violations = 3"]))
    with pytest.raises(flow.FlowError):
        flow.worst_of({})


def test_missing_report_fails(tmp_path):
    print("case missing DRC report", flush=True)
    with pytest.raises(flow.FlowError):
        flow.read_report(tmp_path / "5_route_drc.rpt")


def test_failed_flow_prints_no_figures(tmp_path, monkeypatch, capsys):
    print("case flow that stops, and one that leaves no layout", flush=True)
    flow_home = tmp_path / "orfs"
    flow_home.mkdir()
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "out"))
    monkeypatch.setenv("NUM_CORES", "1")
    for recipe in ("exit 3", "true"):
        (flow_home / "Makefile").write_text(f"all:\n\t{recipe}\n")
        with pytest.raises(flow.FlowError):
            flow.main()
        assert "_ns =" not in capsys.readouterr().out


def test_core_count_from_the_runner(monkeypatch):
    print("case thread count outside 1 and 2", flush=True)
    monkeypatch.setenv("NUM_CORES", "4")
    with pytest.raises(flow.FlowError):
        flow.cores()
    monkeypatch.setenv("NUM_CORES", "1")
    assert flow.cores() == "1"
