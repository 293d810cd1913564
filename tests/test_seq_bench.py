"""Tests of the sequencer's logic readers: scripts/seq_bench.py (Icarus runs) and the figures of
scripts/flow.py (OpenROAD flow)."""
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / (name + ".py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


seq = load("seq_bench")
flow = load("flow")


def text(case):
    return (CASES / case).read_text()


# ---- seq_bench: the benches' last lines ----

def test_failures_known_answers():
    assert seq.read_figure(text("seq_tb_pass.log"), "failures", "FAIL") == 0
    assert seq.read_figure(text("seq_tb_fail.log"), "failures", "FAIL") == 3


def test_unknown_outputs_known_answer():
    assert seq.read_figure(text("seq_reset_bad.log"), "unknown_outputs", "BAD") == 2


@pytest.mark.parametrize("case", ["seq_tb_finish_line.log", "seq_tb_miscount.log",
                                  "seq_tb_garbled.log", "seq_reset_bad.log"])
def test_bad_failures_line_fails(case):
    # Not the last line; a count unlike the FAIL lines; a letter O for a zero; another figure.
    with pytest.raises(seq.BenchError):
        seq.read_figure(text(case), "failures", "FAIL")


def test_missing_figure_fails():
    with pytest.raises(seq.BenchError):
        seq.read_figure(text("seq_reset_timeout.log"), "unknown_outputs", "BAD")
    with pytest.raises(seq.BenchError):
        seq.read_figure("", "failures", "FAIL")


def test_figure_printed_twice_fails():
    with pytest.raises(seq.BenchError):
        seq.read_figure("failures = 0\nfailures = 0\n", "failures", "FAIL")


def test_cases_known_answer_and_short_run():
    assert seq.read_cases(text("seq_tb_fail.log"), 300) == (145, 300)
    with pytest.raises(seq.BenchError):
        seq.read_cases(text("seq_tb_short.log"), 300)        # 120 of 300 cases run
    with pytest.raises(seq.BenchError):
        seq.read_cases(text("seq_reset_bad.log"), 300)       # no case summary
    with pytest.raises(seq.BenchError):
        seq.read_cases(text("seq_tb_pass.log").replace("completed 187", "completed 0"), 300)


# ---- seq_bench: the whole runner, with stand-in tools ----

STUB = """\
#!{python}
import os, sys
args = sys.argv[1:]
if os.path.basename(sys.argv[0]) != "vvp":
    sys.exit(0)                                  # iverilog, yosys: nothing to do
bench = any(a.startswith("+seed=") for a in args)
case = os.environ["STUB_TB" if bench else "STUB_RESET"]
sys.stdout.write(open(case).read())
sys.exit(int(os.environ.get("STUB_EXIT", "0")))
"""


def run_runner(tmp_path, tb, reset, exit_code=0):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir(exist_ok=True)
    for name in ("iverilog", "vvp", "yosys"):
        stub = bin_dir / name
        stub.write_text(STUB.format(python=sys.executable))
        stub.chmod(0o755)
    netlist = tmp_path / "sequencer.json"
    netlist.write_text("{}")                       # newer than rtl/sequencer.sv
    env = dict(os.environ, IVERILOG=str(bin_dir / "iverilog"), VVP=str(bin_dir / "vvp"),
               YOSYS=str(bin_dir / "yosys"), SIGNOFF_DIR=str(tmp_path / "work"),
               SEQ_NETLIST_JSON=str(netlist), STUB_TB=str(CASES / tb),
               STUB_RESET=str(CASES / reset), STUB_EXIT=str(exit_code))
    p = subprocess.run([sys.executable, str(ROOT / "scripts" / "seq_bench.py")],
                       capture_output=True, text=True, env=env)
    figures = {}
    for line in p.stdout.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            figures[name] = int(value)
    return p.returncode, figures, p.stderr


def test_runner_sums_runs(tmp_path):
    # Four bench runs (rtl seeds 1-3, netlist seed 4) of 3 failures, two reset runs of 2.
    rc, figures, err = run_runner(tmp_path, "seq_tb_fail.log", "seq_reset_bad.log")
    assert rc == 0, err
    assert figures == {"failures": 12, "unknown_outputs": 4}


@pytest.mark.parametrize("tb, reset", [("seq_tb_finish_line.log", "seq_reset_bad.log"),
                                       ("seq_tb_short.log", "seq_reset_bad.log"),
                                       ("seq_tb_pass.log", "seq_reset_timeout.log")])
def test_runner_bad_run_prints_no_figure(tmp_path, tb, reset):
    rc, figures, err = run_runner(tmp_path, tb, reset)
    assert rc != 0 and figures == {}


def test_runner_failed_simulation_prints_no_figure(tmp_path):
    rc, figures, err = run_runner(tmp_path, "seq_tb_pass.log", "seq_reset_bad.log", exit_code=1)
    assert rc != 0 and figures == {}


def test_runner_missing_tool_fails(tmp_path):
    env = dict(os.environ, IVERILOG="no-such-iverilog", SIGNOFF_DIR=str(tmp_path))
    p = subprocess.run([sys.executable, str(ROOT / "scripts" / "seq_bench.py")],
                       capture_output=True, text=True, env=env)
    assert p.returncode != 0 and " = " not in p.stdout


# ---- flow: violations and slack ----

def test_violations_known_answer():
    # DRC errors 2 (not an iteration's 28 or 6) plus 1 antenna-violating net.
    assert flow.read_violations(text("seq_flow_route.json")) == 3


@pytest.mark.parametrize("case", ["seq_flow_route_noantenna.json", "seq_flow_route_text.json",
                                  "seq_flow_sta.log"])
def test_violations_bad_metrics_fail(case):
    with pytest.raises(flow.FlowError):
        flow.read_violations(text(case))


def test_slacks_known_answers():
    assert flow.read_slacks(text("seq_flow_sta.log")) == (1992.0444, 1.7667)
    assert flow.read_slacks(text("seq_flow_sta_negative.log")) == (-0.25, -0.0312)


@pytest.mark.parametrize("case", ["seq_flow_sta_inf.log", "seq_flow_sta_nomin.log",
                                  "seq_flow_route.json"])
def test_slacks_bad_log_fails(case):
    with pytest.raises(flow.FlowError):
        flow.read_slacks(text(case))


def test_slack_printed_twice_fails():
    with pytest.raises(flow.FlowError):
        flow.read_slacks(text("seq_flow_sta.log") + "worst slack min 0.5\n")


def test_worst_of_corners_either_order():
    # Setup worst at one corner and hold worst at the other, in both orders.
    a, b = (1992.0, 1.77), (1999.3, 0.18)
    assert flow.worst({"slow": a, "fast": b}) == (1992.0, 0.18)
    assert flow.worst({"fast": b, "slow": a}) == (1992.0, 0.18)
    assert flow.worst({"slow": (-0.3, 0.2), "fast": (5.0, -0.1)}) == (-0.3, -0.1)
    with pytest.raises(flow.FlowError):
        flow.worst({})
