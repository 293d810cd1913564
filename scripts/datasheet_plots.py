#!/usr/bin/env python3
"""The datasheet's plots, from a recorded `signoff run` of signoff/wold_charge.toml.

    python3 scripts/datasheet_plots.py RUN_DIR --label "CI run of commit 1234abc" [--out docs]

RUN_DIR is the run's folder (build/signoff/wold_charge after `make signoff`). Writes, each plot
naming its run (the label) in its title:
  ds_vout_fsw.png    Vout against f_sw at 0.40 V, 1 uA: the model's line at each corner (its
                     parameters from the model bench's params.json) and the transistor reference's
                     points (vout_tr_20k, _250k, _2m printed by the model bench)
  ds_startup.png     start-up from 0 V at tt, 0.40 V, 0.1 uA: VOUT, VMAX, VIN, PG and SEL (the start-up
                     bench's startup.dat)
  ds_efficiency.png  efficiency against load at 0.45 V, 250 kHz: the model at tt (stage and clock_gen
                     only) and the whole converter's point at 1 uA (the steady run of row
                     efficiency, its eff_pct)
Exits non-zero when a file it needs is missing or a figure can't be read.
"""
import argparse
import csv
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from model import NoSolution, load_params, solve  # noqa: E402
from waves import Garbled, read  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
TR_POINTS = (("20k", 20e3), ("250k", 250e3), ("2m", 2e6))


class PlotError(Exception):
    pass


def printed(path):
    """The "name = number" lines of a command bench's log."""
    if not path.exists():
        raise PlotError(f"{path} is missing")
    out = {}
    for line in path.read_text().splitlines():
        m = re.match(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def one_folder(base, pattern):
    found = sorted(base.glob(pattern))
    if len(found) != 1:
        raise PlotError(f"expected one run folder {base / pattern}, found {len(found)}")
    return found[0]


def row_value(run, row, where_prefix):
    path = run / "spec" / "values.csv"
    if not path.exists():
        raise PlotError(f"{path} is missing")
    with open(path) as f:
        for r in csv.DictReader(f):
            if r["row"] == row and r["where"].startswith(where_prefix):
                try:
                    return float(r["value"])
                except ValueError:
                    raise PlotError(f"{path}: row {row} at {r['where']} has no number") from None
    raise PlotError(f"{path}: no row {row} at {where_prefix}")


def plot_vout_fsw(plt, run, label, out):
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    freqs = np.logspace(3, 7, 81)
    for corner in CORNERS:
        folder = one_folder(run / "spec" / "model", f"{corner}_*")
        params = load_params(folder / "params.json")
        line = []
        for f in freqs:
            try:
                line.append(solve(params, vin=0.40, iload=1e-6, fsw=f)["vout"])
            except NoSolution:
                line.append(np.nan)
        ax.semilogx(freqs, line, color=COLOURS[corner], label=f"model, {corner}")
        figs = printed(folder / "command.log")
        pts = [(f, figs[f"vout_tr_{tag}"]) for tag, f in TR_POINTS if f"vout_tr_{tag}" in figs]
        if not pts:
            raise PlotError(f"{folder}: no transistor reference point printed")
        ax.semilogx(*zip(*pts), "o", color=COLOURS[corner], label=f"transistors, {corner}")
    ax.axhline(1.20, color="grey", ls="--", lw=0.8, label="Vout floor 1.20 V")
    ax.set_xlabel("f_sw (Hz)")
    ax.set_ylabel("Vout (V)")
    ax.set_ylim(0, 1.7)
    ax.set_title(f"Vout against f_sw, Vin 0.40 V, 1 uA\n{label}", fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(out / "ds_vout_fsw.png")
    plt.close(fig)


def plot_startup(plt, run, label, out):
    folder = one_folder(run / "spec" / "startup", "tt_*iload_1e-07_vdd_0.4")
    try:
        d = read(folder / "startup.dat", ["v(vin)", "v(vout)", "v(xdut.vmax)", "v(pg)", "v(xdut.sel)"])
    except Garbled as e:
        raise PlotError(str(e)) from None
    t = d["time"] * 1e3
    step = max(1, len(t) // 20000)
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    for name, text in (("v(vout)", "VOUT"), ("v(xdut.vmax)", "VMAX"), ("v(vin)", "VIN"),
                       ("v(pg)", "PG"), ("v(xdut.sel)", "SEL")):
        ax.plot(t[::step], d[name][::step], lw=0.8, label=text)
    ax.set_xlabel("time (ms)")
    ax.set_ylabel("V")
    ax.set_title(f"Start-up from 0 V, tt, Vin 0.40 V, 0.1 uA (extracted stage)\n{label}", fontsize=9)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "ds_startup.png")
    plt.close(fig)


def plot_efficiency(plt, run, label, out):
    folder = one_folder(run / "spec" / "model", "tt_*")
    params = load_params(folder / "params.json")
    loads = np.logspace(-8, -5, 61)
    eff = []
    for i in loads:
        try:
            eff.append(100 * solve(params, vin=0.45, iload=i, fsw=250e3)["eff"])
        except NoSolution:
            eff.append(np.nan)
    point = printed(one_folder(run / "spec" / "steady", "tt_*iload_1e-06_vdd_0.45") / "post.log")
    if "eff_pct" not in point:
        raise PlotError("the steady run at tt, 0.45 V, 1 uA printed no eff_pct")
    point = point["eff_pct"]
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    ax.semilogx(loads, eff, color="tab:blue", label="model, tt (power stage and clock_gen)")
    ax.semilogx([1e-6], [point], "o", color="tab:red", label="whole converter, transistors, tt")
    ax.axhline(40, color="grey", ls="--", lw=0.8, label="limit 40 % at 1 uA")
    ax.set_xlabel("load (A)")
    ax.set_ylabel("efficiency (%)")
    ax.set_title(f"Efficiency against load, Vin 0.45 V, 250 kHz\n{label}", fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "ds_efficiency.png")
    plt.close(fig)


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run", type=Path)
    ap.add_argument("--label", required=True)
    ap.add_argument("--out", type=Path, default=ROOT / "docs")
    a = ap.parse_args(argv)
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError as e:
        print(f"datasheet_plots: {e}", file=sys.stderr)
        return 2
    try:
        if not a.run.is_dir():
            raise PlotError(f"{a.run} is not a run folder")
        a.out.mkdir(parents=True, exist_ok=True)
        plot_vout_fsw(plt, a.run, a.label, a.out)
        plot_startup(plt, a.run, a.label, a.out)
        plot_efficiency(plt, a.run, a.label, a.out)
    except (PlotError, ValueError, OSError) as e:
        print(f"datasheet_plots: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
