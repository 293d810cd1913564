#!/usr/bin/env python3
"""The sequencer through the kit's stock OpenROAD flow (ORFS, sky130hd), in build/flow.

    python3 scripts/flow.py                     (make flow)

Runs $FLOW_HOME's Makefile (default /opt/orfs/flow) on rtl/sequencer.sv with the design's
configuration and constraints in flow/sequencer/ (CORNERS slow fast, 5 % derate, two cores),
WORK_HOME build/flow, emptied first. Then times the routed block with its extraction at each
corner alone (flow/sequencer/sta_corner.tcl), and prints, one "name = number" a line:
  violations       detailed-route DRC errors plus antenna violations (nets), from the route
                   stage's metrics
  setup_slack_ns   worst setup slack over both corners (the clock gates' data checks included)
  hold_slack_ns    worst hold slack over both corners
Exits non-zero and prints no figure when the flow or a timing run fails, or a figure can't be
read. Logs: build/flow/flow.log, build/flow/sta_slow.log, build/flow/sta_fast.log.
"""
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "flow" / "sequencer"
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "sky130hd" / "sequencer" / "base"
ROUTE_METRICS = WORK / "logs" / "sky130hd" / "sequencer" / "base" / "5_2_route.json"
HD_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_n40C_1v28.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
DRC_KEY = "detailedroute__route__drc_errors"
ANTENNA_KEY = "detailedroute__antenna__violating__nets"
SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")


class FlowError(Exception):
    pass


def read_violations(text):
    """DRC errors plus antenna-violating nets, from the route stage's metrics (JSON text)."""
    try:
        metrics = json.loads(text)
    except ValueError as err:
        raise FlowError("route metrics are not JSON: %s" % err)
    if not isinstance(metrics, dict):
        raise FlowError("route metrics are not a JSON object")
    total = 0
    for key in (DRC_KEY, ANTENNA_KEY):
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError("route metrics: %s is %r, not a count" % (key, value))
        total += value
    return total


def read_slacks(text):
    """(setup, hold) worst slack in ns from one timing run's log (report_worst_slack lines)."""
    found = {}
    for line in text.splitlines():
        m = SLACK.match(line.strip())
        if not m:
            continue
        kind = m.group(1)
        if kind in found:
            raise FlowError("worst slack %s is printed twice" % kind)
        try:
            value = float(m.group(2))
        except ValueError:
            raise FlowError("worst slack %s: %r is not a number" % (kind, m.group(2)))
        if not math.isfinite(value):
            raise FlowError("worst slack %s is %s: nothing timed" % (kind, m.group(2)))
        found[kind] = value
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError("no worst slack %s line" % kind)
    return found["max"], found["min"]


def worst(per_corner):
    """{corner: (setup, hold)} -> (worst setup, worst hold) over the corners."""
    if not per_corner:
        raise FlowError("no corner was timed")
    return (min(s for s, _ in per_corner.values()), min(h for _, h in per_corner.values()))


def run(cmd, log, env):
    with open(log, "w") as out:
        p = subprocess.run(cmd, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    if p.returncode != 0:
        raise FlowError("%s failed (exit %d), see %s" % (cmd[0], p.returncode, log))


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (flow_home / "Makefile").is_file():
        raise FlowError("no ORFS Makefile in %s" % flow_home)
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError("%s is not on PATH" % tool)
    shutil.rmtree(WORK, ignore_errors=True)
    (WORK / "home" / "run").mkdir(parents=True, mode=0o700)
    env = dict(os.environ)
    # Yosys's abc can hang with a long TMPDIR. KLayout writes its settings under HOME, and Qt its
    # runtime folder: both kept in build/flow. ORFS sets its own FLOW_HOME from -C.
    env.update(TMPDIR="/tmp", HOME=str(WORK / "home"), XDG_RUNTIME_DIR=str(WORK / "home" / "run"),
               PDK_ROOT=str(pdk_root))
    env.pop("FLOW_HOME", None)
    start = time.time()
    run(["make", "-C", str(flow_home), "DESIGN_CONFIG=%s" % (DESIGN / "config.mk"),
         "WORK_HOME=%s" % WORK, "SEQ_ROOT=%s" % ROOT, "NUM_CORES=2"], WORK / "flow.log", env)
    flow_s = time.time() - start

    if not ROUTE_METRICS.is_file():
        raise FlowError("no route metrics at %s" % ROUTE_METRICS)
    violations = read_violations(ROUTE_METRICS.read_text())
    per_corner = {}
    for corner, lib in CORNERS.items():
        lib_path = pdk_root / HD_LIB / lib
        if not lib_path.is_file():
            raise FlowError("no Liberty file %s" % lib_path)
        log = WORK / ("sta_%s.log" % corner)
        run(["openroad", "-exit", "-no_init", "-threads", "2", str(DESIGN / "sta_corner.tcl")], log,
            dict(env, SEQ_LIB=str(lib_path), SEQ_RESULTS=str(RESULTS)))
        per_corner[corner] = read_slacks(log.read_text())
    setup, hold = worst(per_corner)
    for corner, (s, h) in per_corner.items():
        print("corner %s: setup slack %.4f ns, hold slack %.4f ns" % (corner, s, h))
    print("flow run: %.0f s (ORFS), %.0f s in all" % (flow_s, time.time() - start))
    print("violations = %d" % violations)
    print("setup_slack_ns = %.4f" % setup)
    print("hold_slack_ns = %.4f" % hold)


if __name__ == "__main__":
    try:
        main()
    except FlowError as err:
        print("flow: %s" % err, file=sys.stderr)
        sys.exit(1)
