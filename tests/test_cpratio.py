"""Tests of scripts/cpratio.py (bottom-plate ratio from the extracted power_stage netlist)."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "cpratio.py"


def run(*args, env_netlist=None):
    env = dict(os.environ)
    env.pop("SIGNOFF_NETLIST", None)
    if env_netlist is not None:
        env["SIGNOFF_NETLIST"] = str(env_netlist)
    p = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True,
                       text=True, env=env)
    figs = {}
    for line in p.stdout.splitlines():
        name, _, val = line.partition(" = ")
        figs[name] = float(val)
    return p.returncode, figs, p.stderr


def test_known_answer():
    rc, f, err = run(CASES / "cpratio_known.spice")
    assert rc == 0, err
    assert f["bot1_cp_ff"] == pytest.approx(10.0)
    assert f["bot2_cp_ff"] == pytest.approx(20.0)       # 12 f + 0.008 p, node order either way
    assert f["bot3_cp_ff"] == pytest.approx(5.0)        # continued line
    assert f["cst_pf"] == pytest.approx(1.0)
    assert f["bot1_pct"] == pytest.approx(1.0)
    assert f["bot2_pct"] == pytest.approx(2.0)           # two MIM devices make C_ST
    assert f["bot3_pct"] == pytest.approx(0.5)
    assert f["ratio_pct"] == pytest.approx(2.0)          # the worst plate


@pytest.mark.parametrize("worst", [1, 3])
def test_worst_in_either_place(tmp_path, worst):
    # Swap plate names so that the largest Cp sits on BOT1, then on BOT3.
    text = (CASES / "cpratio_known.spice").read_text()
    text = text.replace("bot2", "PLATE").replace("bot%d" % worst, "bot2")
    text = text.replace("PLATE", "bot%d" % worst)
    text = text.replace("top2", "TPLATE").replace("top%d" % worst, "top2")
    text = text.replace("TPLATE", "top%d" % worst)
    case = tmp_path / "swapped.spice"
    case.write_text(text)
    rc, f, err = run(case)
    assert rc == 0, err
    assert f["bot%d_pct" % worst] == pytest.approx(2.0)
    assert f["ratio_pct"] == pytest.approx(2.0)


def test_reads_signoff_netlist():
    rc, f, err = run(env_netlist=CASES / "cpratio_known.spice")
    assert rc == 0, err
    assert f["ratio_pct"] == pytest.approx(2.0)


def test_missing_netlist_fails():
    rc, f, err = run(CASES / "no_such_netlist.spice")
    assert rc != 0 and "ratio_pct" not in f
    rc, f, err = run()                                   # SIGNOFF_NETLIST not set
    assert rc != 0 and "ratio_pct" not in f


@pytest.mark.parametrize("case", ["cpratio_badvalue.spice", "cpratio_truncated.spice",
                                  "seq2spice_small.json"])
def test_garbled_netlist_fails(case):
    rc, f, err = run(CASES / case)
    assert rc != 0 and "ratio_pct" not in f


def test_schematic_is_refused():
    # The hand-written schematic has no extracted plate capacitance.
    rc, f, err = run(ROOT / "cells" / "power_stage.spice")
    assert rc != 0 and "not an extracted netlist" in err
