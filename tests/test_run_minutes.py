"""Tests of scripts/run_minutes.py: the core-minutes of a signoff run from its run folders."""
import os
import sys
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import run_minutes as rm  # noqa: E402


def make_run(folder, rel, name="run.log"):
    d = folder / rel
    d.mkdir(parents=True, exist_ok=True)
    (d / (name + ".cmd")).write_text("cd x && ngspice -b run.sp\n")
    (d / name).write_text("done\n")
    return d / name


def fake_stat(table):
    """A stat that returns known (birth, mtime) for each log, and the .cmd's time."""
    def stat(paths):
        out = {}
        for p in paths:
            p = str(p)
            if p.endswith(".cmd"):
                out[p] = (None, table[p[:-4]][2])
            else:
                out[p] = table[p][:2]
        return out
    return stat


def test_known_sum_and_cores(tmp_path):
    out = tmp_path / "wold_charge"
    a = make_run(out, "spec/steady/tt_1")
    b = make_run(out, "spec/steady/ss_1")
    c = make_run(out, "spec/flow/tt")
    table = {str(a): (1000.0, 1000.0 + 180, 990.0),      # 3 minutes
             str(b): (1000.0, 1000.0 + 300, 990.0),      # 5 minutes
             str(c): (2000.0, 2000.0 + 90, 1990.0)}      # 1.5 minutes on 2 cores
    groups, approx = rm.core_minutes([out], {"flow": 2}, stat=fake_stat(table))
    assert not approx
    assert groups["wold_charge:spec/steady"] == [2, pytest.approx(8.0)]
    assert groups["wold_charge:spec/flow"] == [1, pytest.approx(3.0)]


def test_fault_runs_grouped_apart(tmp_path):
    out = tmp_path / "wold_charge"
    a = make_run(out, "faults/pgood_short/spec/pgood/tt")
    b = make_run(out, "spec/pgood/tt")
    table = {str(a): (0.0, 60.0, 0.0), str(b): (0.0, 120.0, 0.0)}
    groups, _ = rm.core_minutes([out], stat=fake_stat(table))
    assert groups["wold_charge:faults/pgood_short"][1] == pytest.approx(1.0)
    assert groups["wold_charge:spec/pgood"][1] == pytest.approx(2.0)


def test_no_birth_time_uses_cmd_and_says_so(tmp_path):
    out = tmp_path / "w"
    a = make_run(out, "spec/por/tt")
    table = {str(a): (None, 400.0, 100.0)}             # 5 minutes from the .cmd
    groups, approx = rm.core_minutes([out], stat=fake_stat(table))
    assert approx and groups["w:spec/por"][1] == pytest.approx(5.0)


def test_real_files(tmp_path):
    out = tmp_path / "w"
    a = make_run(out, "spec/ring/tt")
    now = time.time()
    os.utime(a, (now + 120, now + 120))                 # written two minutes after it was made
    groups, _ = rm.core_minutes([out])
    assert 1.9 < groups["w:spec/ring"][1] < 2.1


def test_backwards_fails(tmp_path):
    out = tmp_path / "w"
    a = make_run(out, "spec/ring/tt")
    with pytest.raises(rm.RunTimeError):
        rm.core_minutes([out], stat=fake_stat({str(a): (500.0, 400.0, 0.0)}))


def test_empty_and_missing_fail(tmp_path):
    with pytest.raises(rm.RunTimeError):
        rm.core_minutes([tmp_path])
    with pytest.raises(rm.RunTimeError):
        rm.core_minutes([tmp_path / "nowhere"])
    d = tmp_path / "x" / "spec" / "a" / "b"
    d.mkdir(parents=True)
    (d / "run.log.cmd").write_text("cd . && true\n")
    with pytest.raises(rm.RunTimeError):
        rm.core_minutes([tmp_path / "x"])


def test_bad_cores_word():
    with pytest.raises(rm.RunTimeError):
        rm.parse_cores(["flow"])
    assert rm.parse_cores(["flow=2"]) == {"flow": 2}


def test_main_exit_codes(tmp_path, capsys):
    assert rm.main([str(tmp_path)]) == 1
    out = tmp_path / "w"
    make_run(out, "spec/ring/tt")
    assert rm.main([str(out)]) == 0
    assert "whole check:" in capsys.readouterr().out
