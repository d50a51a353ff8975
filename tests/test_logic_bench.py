"""Controller logic bench runner"""

import shutil

import pytest
from project_modules import load

logic = load("benches/logic.py")

OUTPUT = """calstep_ctrl against the reference model, seed 7
case saturation: 163 decisions, reset at 2100 ps, release at 2900 ps, 167 cycles, 0 failures
bench done: 29998 cycles, 3 mismatched bits, 1 property misses
failures = 4
ctrl_check_tb.sv:651: $finish called at 149992500 (1ps)
"""

STUB = """module stub_tb;
    initial begin
        $display("case stub");
        BODY
        $finish;
    end
endmodule
"""


@pytest.fixture
def stub(tmp_path):
    """Return a function that writes a stub testbench with the given body and runs it through the runner."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed")

    def run(body, wall_limit_s=60):
        source = tmp_path / "stub_tb.sv"
        source.write_text(STUB.replace("BODY", body))
        return logic.run_bench("stub_tb", [source], "failures", tmp_path, wall_limit_s)

    return run


def test_known_line_parses():
    print("case known figure line", flush=True)
    assert logic.figure(OUTPUT, "failures") == 4
    assert logic.figure("unknown_outputs = 0\n", "unknown_outputs") == 0
    assert logic.figure("failures = 17\nunknown_outputs = 2\n", "unknown_outputs") == 2


@pytest.mark.parametrize("text", [
    OUTPUT.replace("failures = 4\n", ""),
    OUTPUT.replace("failures = 4", "failures = x"),
    OUTPUT.replace("failures = 4", "failures = 4 bits"),
    OUTPUT.replace("failures = 4", "failures = -4"),
    OUTPUT.replace("failures = 4", "failures: 4"),
    OUTPUT.replace("failures = 4", "failures = 4\nfailures = 4"),
    OUTPUT.replace("failures = 4", "failures = 0\nfailures = 4"),
    "",
], ids=["missing", "garbled", "trailing", "negative", "colon", "repeated", "repeated_unequal", "empty"])
def test_bad_line_fails(text):
    print("case bad figure line", flush=True)
    with pytest.raises(logic.BenchError):
        logic.figure(text, "failures")


def test_stub_figure(stub):
    print("case stub testbench with a figure", flush=True)
    assert stub('$display("failures = 3");') == 3


def test_compile_error_fails(stub):
    print("case stub testbench that does not compile", flush=True)
    with pytest.raises(logic.BenchError, match="iverilog failed"):
        stub('$display("failures = 0") nonsense;')


def test_fatal_fails(stub):
    print("case stub testbench that stops on an error", flush=True)
    with pytest.raises(logic.BenchError, match="vvp failed"):
        stub('$display("failures = 0");\n$fatal(1, "error: stub");')


def test_missing_line_fails(stub):
    print("case stub testbench without a figure", flush=True)
    with pytest.raises(logic.BenchError, match="no 'failures = N' line"):
        stub('$display("done");')


def test_hung_simulation_fails(stub):
    print("case stub testbench that never finishes", flush=True)
    with pytest.raises(logic.BenchError, match="stopped after"):
        stub("forever #1;", wall_limit_s=1)


def test_main_prints_no_figure_on_error(tmp_path, monkeypatch, capsys):
    print("case runner with one bad testbench", flush=True)
    good = tmp_path / "good_tb.sv"
    good.write_text(STUB.replace("stub_tb", "good_tb").replace("BODY", '$display("failures = 0");'))
    bad = tmp_path / "bad_tb.sv"
    bad.write_text(STUB.replace("stub_tb", "bad_tb").replace("BODY", '$display("unknown_outputs = 1 2");'))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "TESTBENCHES", [("good_tb", [good], "failures"),
                                               ("bad_tb", [bad], "unknown_outputs")])
    assert logic.main() == 1
    output = capsys.readouterr().out
    assert "failures = 0" not in output
    assert "unknown_outputs" not in output

    # Check the known figures of both testbenches when they are clean
    bad.write_text(STUB.replace("stub_tb", "bad_tb").replace("BODY", '$display("unknown_outputs = 5");'))
    assert logic.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-2:] == ["failures = 0", "unknown_outputs = 5"]
    assert sum(line.strip().startswith("failures") for line in lines) == 1
