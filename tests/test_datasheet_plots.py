"""Tests of scripts/datasheet_plots.py's readers: the printed figures of a command bench's log,
the values a run recorded; a missing or garbled input must fail."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_plots as dp  # noqa: E402


def test_printed_reads_name_number_lines(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("model bench: note\nvout_tr_20k = 1.0087\nvout_tr_2m = 1.5244\nerr = none\n")
    assert dp.printed(log) == {"vout_tr_20k": 1.0087, "vout_tr_2m": 1.5244}
    with pytest.raises(dp.PlotError):
        dp.printed(tmp_path / "missing.log")


def test_row_value_and_missing_row(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\nefficiency,tt fclk=250000.0,39.5,%,schematic\n"
        "efficiency,ss_cold fclk=250000.0,41.0,%,schematic\nvout_min,tt x,,V,schematic\n")
    assert dp.row_value(tmp_path, "efficiency", "tt") == 39.5
    assert dp.row_value(tmp_path, "efficiency", "ss_cold") == 41.0
    with pytest.raises(dp.PlotError):
        dp.row_value(tmp_path, "vout_min", "tt")        # no number
    with pytest.raises(dp.PlotError):
        dp.row_value(tmp_path, "ripple", "tt")          # no such row


def test_missing_run_folder_fails(tmp_path):
    assert dp.main([str(tmp_path / "nothing"), "--label", "x", "--out", str(tmp_path)]) == 2
    assert dp.main([str(tmp_path), "--label", "x", "--out", str(tmp_path)]) == 2   # empty folder
