#!/usr/bin/env python3
"""The sequencer's logic benches in Icarus: the self-checking bench and the reset test.

    python3 scripts/seq_bench.py                (make seq-bench; signoff's bench "seq")

In $SIGNOFF_DIR when set, else build/seq, compiles (iverilog -g2012) and runs (vvp):
  rtl      benches/seq/seq_tb.sv with seq_model.sv around rtl/sequencer.sv, seeds 1, 2 and 3,
           300 cases each, tolerance 1 ns; benches/seq/seq_reset_tb.sv around rtl/sequencer.sv;
           the two kit cells that the RTL instantiates (its clock gates) as the kit's models
           (FUNCTIONAL, no delay)
  netlist  the same two benches (seed 4) around the synthesised netlist of `make seq-netlist`
           (build/sequencer/sequencer.json, or $SEQ_NETLIST_JSON), written as Verilog by Yosys,
           with the kit's cell models (FUNCTIONAL, unit delays), tolerance 5 ns
Prints a line for each run, the first failed checks, and two figures:
  failures          failed checks of the self-checking bench, over all its runs
  unknown_outputs   outputs unknown after reset (or high while PG is low), over both reset runs
Exits non-zero and prints no figure when a tool or file is missing, the netlist is older than
rtl/sequencer.sv, a compile or run fails, or a run's last line is not its figure, or disagrees
with the failures it printed. Tools: $IVERILOG, $VVP, $YOSYS (default iverilog, vvp, yosys).
Python 3 standard library only.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "seq"
RTL = ROOT / "rtl" / "sequencer.sv"
NETLIST_JSON = ROOT / "build" / "sequencer" / "sequencer.json"  # or $SEQ_NETLIST_JSON
CELL_MODELS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
CASES = 300
RTL_SEEDS = (1, 2, 3)
NETLIST_SEEDS = (4,)
SHOWN_FAILURES = 20
TIMEOUT_S = 600

CASES_LINE = re.compile(r"^cases (\d+): handovers completed (\d+); takebacks (\d+) \(")


class BenchError(Exception):
    pass


def read_figure(text, name, marker):
    """The count N of the run's last line `name = N`, checked against its `marker` lines.

    The figure must be the last non-empty line and printed once, a whole number, and equal to
    the number of lines that begin with marker (each failed check prints one)."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise BenchError("the run printed nothing")
    m = re.fullmatch(re.escape(name) + r" = (\d+)", lines[-1])
    if not m:
        raise BenchError("the last line is not `%s = N`: %r" % (name, lines[-1][:80]))
    if sum(1 for line in lines if line.startswith(name + " ")) != 1:
        raise BenchError("`%s` is printed more than once" % name)
    value = int(m.group(1))
    marked = sum(1 for line in lines if line.startswith(marker))
    if marked != value:
        raise BenchError("%s = %d, but %d %s lines" % (name, value, marked, marker))
    return value


def read_cases(text, cases):
    """(handovers, takebacks) from the bench's summary; the run must have done all its cases."""
    found = [CASES_LINE.match(line.strip()) for line in text.splitlines()]
    found = [m for m in found if m]
    if len(found) != 1:
        raise BenchError("%d case summaries, not one" % len(found))
    n, handovers, takebacks = (int(g) for g in found[0].groups())
    if n != cases or takebacks != cases:
        raise BenchError("%d cases and %d takebacks run, not %d" % (n, takebacks, cases))
    if handovers == 0:
        raise BenchError("no handover completed")
    return handovers, takebacks


def tool(var, default):
    path = shutil.which(os.environ.get(var, default))
    if path is None:
        raise BenchError("%s (%s) is not on PATH" % (os.environ.get(var, default), var))
    return path


def run(cmd, log, work):
    try:
        p = subprocess.run(cmd, cwd=work, capture_output=True, text=True, timeout=TIMEOUT_S,
                           env=dict(os.environ, TMPDIR="/tmp"))
    except subprocess.TimeoutExpired:
        raise BenchError("%s ran past %d s" % (Path(cmd[0]).name, TIMEOUT_S))
    Path(log).write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise BenchError("%s failed (exit %d), see %s" % (Path(cmd[0]).name, p.returncode, log))
    return p.stdout


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq").resolve()
    work.mkdir(parents=True, exist_ok=True)
    netlist_json = Path(os.environ.get("SEQ_NETLIST_JSON") or NETLIST_JSON)
    iverilog, vvp, yosys = tool("IVERILOG", "iverilog"), tool("VVP", "vvp"), tool("YOSYS", "yosys")
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / CELL_MODELS
    cell_files = [models / "primitives.v", models / "sky130_fd_sc_hd.v"]
    for f in [RTL, BENCH / "seq_tb.sv", BENCH / "seq_model.sv", BENCH / "seq_reset_tb.sv",
              netlist_json] + cell_files:
        if not f.is_file():
            raise BenchError("missing %s" % f)
    if netlist_json.stat().st_mtime < RTL.stat().st_mtime:
        raise BenchError("%s is older than %s: run make seq-netlist" % (netlist_json, RTL))
    netlist_v = work / "sequencer_netlist.v"
    run([yosys, "-q", "-p", "read_json %s; write_verilog -noattr %s" % (netlist_json, netlist_v)],
        work / "yosys_netlist.log", work)

    designs = {
        "rtl": (["-DFUNCTIONAL", "-DUNIT_DELAY="], [RTL] + cell_files, 1000, RTL_SEEDS),
        "netlist": (["-DFUNCTIONAL", "-DUNIT_DELAY=#1"], [netlist_v] + cell_files, 5000,
                    NETLIST_SEEDS),
    }
    failures = unknown = 0
    shown = []
    for design, (defines, sources, tol_ps, seeds) in designs.items():
        tb = work / ("seq_tb_%s.vvp" % design)
        run([iverilog, "-g2012", *defines, "-o", str(tb), str(BENCH / "seq_tb.sv"),
             str(BENCH / "seq_model.sv"), *map(str, sources)],
            work / ("compile_tb_%s.log" % design), work)
        for seed in seeds:
            log = work / ("seq_tb_%s_seed%d.log" % (design, seed))
            out = run([vvp, "-n", str(tb), "+seed=%d" % seed, "+cases=%d" % CASES,
                       "+tol_ps=%d" % tol_ps], log, work)
            try:
                n = read_figure(out, "failures", "FAIL")
                handovers, takebacks = read_cases(out, CASES)
            except BenchError as err:
                raise BenchError("%s: %s" % (log, err))
            failures += n
            shown += ["  %s seed %d: %s" % (design, seed, line) for line in out.splitlines()
                      if line.startswith("FAIL")][:SHOWN_FAILURES]
            print("bench %s, seed %d: %d cases, %d handovers completed, %d takebacks; "
                  "%d failed checks" % (design, seed, CASES, handovers, takebacks, n))
            print("".join("  " + line for line in out.splitlines()
                          if line.startswith("asynchronous takeback:")))
        rt = work / ("seq_reset_%s.vvp" % design)
        run([iverilog, "-g2012", *defines, "-o", str(rt), str(BENCH / "seq_reset_tb.sv"),
             *map(str, sources)], work / ("compile_reset_%s.log" % design), work)
        log = work / ("seq_reset_%s.log" % design)
        out = run([vvp, "-n", str(rt)], log, work)
        try:
            n = read_figure(out, "unknown_outputs", "BAD")
        except BenchError as err:
            raise BenchError("%s: %s" % (log, err))
        unknown += n
        shown += ["  %s reset: %s" % (design, line) for line in out.splitlines()
                  if line.startswith("BAD")][:SHOWN_FAILURES]
        print("reset test %s: 18 cases; %d outputs unknown or high after reset" % (design, n))
    for line in shown[:SHOWN_FAILURES]:
        print(line)
    print("failures = %d" % failures)
    print("unknown_outputs = %d" % unknown)


if __name__ == "__main__":
    try:
        main()
    except BenchError as err:
        print("seq_bench: %s" % err, file=sys.stderr)
        sys.exit(1)
