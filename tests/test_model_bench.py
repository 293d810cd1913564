"""Tests of the model bench's readers (scripts/model_bench.py): the lines its decks echo, the
switch resistances and the drive's charge figured from them, the bench cell's values. Known
answers by construction; a missing or garbled input must fail."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench as mb  # noqa: E402


def ron_rows(r_of):
    """RON lines for R_on = r_of(switch, vmax): the far node's source current steps by DSTEP / R."""
    where = {"top1": (1, "t1"), "top2": (1, "t2"), "top3": (1, "t3"), "bot1": (1, "b1"),
             "bot2": (1, "b2"), "bot3": (1, "b3"), "s1": (0, "b1"), "tg12": (0, "b2"),
             "tg23": (0, "b3"), "out": (0, "t3")}
    rows = []
    for pp in (1, 0):
        for vm in mb.VMAX_RON:
            for d in (0, mb.DSTEP):
                row = {"pp": pp, "vm": vm, "d": d}
                for src in ("t1", "t2", "t3", "b1", "b2", "b3"):
                    row[src] = 3e-9                      # leakage of the switches that are off
                for s, (phase, src) in where.items():
                    if phase == pp and d:
                        row[src] -= mb.DSTEP / r_of(s, vm)   # the source takes the step's current
                rows.append(row)
    return rows


def test_values_reads_echoed_lines():
    text = "junk\nCAP cst1=2.7e-10\nRON pp=1 vm=1.5 d=0 t1=-1e-9\nCAP cp1=2.4e-12 cl=4e-10\n"
    assert mb.values(text, "CAP") == [{"cst1": 2.7e-10}, {"cp1": 2.4e-12, "cl": 4e-10}]
    with pytest.raises(mb.BenchError):
        mb.values(text, "DRV")
    with pytest.raises(ValueError):
        mb.values("CAP cst1=nan?x\n", "CAP")


def test_ron_table_known_answer():
    # unequal switches, falling with VMAX: the table returns each one's own value
    ohms = {s: 100.0 * (k + 1) for k, s in enumerate(mb.SWITCHES)}
    table = mb.ron_table(ron_rows(lambda s, vm: ohms[s] / vm))
    for s in mb.SWITCHES:
        assert table[s] == pytest.approx([ohms[s] / vm for vm in mb.VMAX_RON], rel=1e-9)
    assert table["out"][0] > table["out"][-1]          # 1/VMAX: falls, not rises, along the grid


def test_ron_table_missing_point_fails():
    rows = [r for r in ron_rows(lambda s, vm: 300.0) if not (r["pp"] == 0 and r["vm"] == 1.2 and r["d"])]
    with pytest.raises(mb.BenchError):
        mb.ron_table(rows)
    flat = ron_rows(lambda s, vm: 1e30)                 # no current step at all
    with pytest.raises(mb.BenchError):
        mb.ron_table(flat)


def test_drive_fit_known_answer():
    # I = I_s + q f with q = 1 pC + 0.5 pC/V x VMAX and I_s = 10 nA x VMAX; ngspice's source
    # current is negative when it supplies
    rows = []
    for vm in mb.VMAX_DRV:
        q, i_s = 1e-12 + 0.5e-12 * vm, 10e-9 * vm
        for f in (250e3, 1e6):
            rows.append({"vm": vm, "f": f, "i": -(i_s + q * f)})
    q, ist = mb.drive_fit(rows)
    assert q == pytest.approx([1e-12 + 0.5e-12 * vm for vm in mb.VMAX_DRV], rel=1e-9)
    assert ist == pytest.approx([10e-9 * vm for vm in mb.VMAX_DRV], rel=1e-6)


def test_drive_fit_slow_logic_takes_the_250k_charge():
    # the charge a cycle 4 % larger at 1 MHz than at 250 kHz, no static current: the fit would give
    # a negative static current; the charge a cycle is then the 250 kHz one
    rows = []
    for vm in mb.VMAX_DRV:
        rows += [{"vm": vm, "f": 250e3, "i": -0.6e-12 * 250e3}, {"vm": vm, "f": 1e6, "i": -0.624e-12 * 1e6}]
    q, ist = mb.drive_fit(rows)
    assert q == pytest.approx([0.6e-12] * len(mb.VMAX_DRV), rel=1e-9)
    assert ist == [0.0] * len(mb.VMAX_DRV)
    rows[1]["i"] = -5 * rows[0]["i"] * 4                # static far below zero: not a fit
    with pytest.raises(mb.BenchError):
        mb.drive_fit(rows)


def test_drive_fit_bad_input_fails():
    rows = [{"vm": vm, "f": 250e3, "i": -1e-7} for vm in mb.VMAX_DRV]
    with pytest.raises(mb.BenchError):
        mb.drive_fit(rows)                              # no 1 MHz point
    rows += [{"vm": vm, "f": 1e6, "i": -0.5e-7} for vm in mb.VMAX_DRV]
    with pytest.raises(mb.BenchError):
        mb.drive_fit(rows)                              # less current at the higher rate


def test_cell_values_and_numbers():
    inc = ROOT / "benches" / "photodiode.inc"
    assert mb.cell_param(inc, "CJ", 3) == pytest.approx(75e-12)
    assert mb.cell_param(inc, "RS", 3) == pytest.approx(1e3)
    with pytest.raises(mb.BenchError):
        mb.cell_param(inc, "CX", 3)
    assert mb.spice_number("2.5meg") == pytest.approx(2.5e6)
    assert mb.spice_number("1.9f") == pytest.approx(1.9e-15)
    with pytest.raises(mb.BenchError):
        mb.spice_number("1.9x!")


def test_kit_cell_missing_fails(tmp_path):
    lib = tmp_path / "lib.spice"
    lib.write_text(".subckt cell_a A Y\nR1 A Y 1\n.ends\n")
    assert "cell_a" in mb.kit_subckts(lib, ["cell_a"])
    with pytest.raises(mb.BenchError):
        mb.kit_subckts(lib, ["cell_b"])


def test_bench_without_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(mb.BenchError):
        mb.main([])
