"""The model's curves: Vout and efficiency against switching frequency and against load.

    python3 -m model.sweep [PARAMS.json] --png PATH [--csv PATH] [--iload A] [--fsw HZ]

PARAMS.json defaults to model/params_tt.json (the model bench's parameters at tt).
  against f_sw: 1 kHz to 10 MHz, 10 points a decade, at I_load = --iload (1 uA)
  against load: 10 nA to 10 uA, 10 points a decade, at f_sw = --fsw (250 kHz)
each at Vin 0.40 V and 0.45 V. The plot shows Vout at 0.40 V and efficiency at both, with the
specification's Vout floor (1.20 V) and efficiency limit (40 % at 0.45 V, 1 uA, 250 kHz).
Writes the PNG to --png and every point to a CSV, by default build/<PNG's name>.csv. A point
where no Vout carries the load has status "no solution" and no figures; a point whose Vout lies
outside an R_on or drive table has ron_clamped or drive_clamped 1 (end value held).
Exits non-zero on a missing or garbled parameter file, a missing matplotlib, or a curve with no
solved point at all.
"""
import argparse
import csv
import math
import os
import sys
from pathlib import Path

import numpy as np

from .params import ParamsError, load_params
from .wold_model import NoSolution, solve

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_PARAMS = ROOT / "model" / "params_tt.json"
FREQS = np.logspace(3, 7, 41)           # 1 kHz .. 10 MHz
LOADS = np.logspace(-8, -5, 31)         # 10 nA .. 10 uA
VINS = (0.40, 0.45)
VOUT_FLOOR = 1.20                       # specification: Vout floor
EFF_LIMIT_PCT = 40.0                    # specification: 0.45 V, 1 uA, 250 kHz
COLUMNS = ["sweep", "vin_v", "fsw_hz", "iload_a", "vout_v", "eff_pct", "ripple_mv", "pin_uw",
           "ron_clamped", "drive_clamped", "status"]


def point(params, sweep, vin, fsw, iload):
    row = {"sweep": sweep, "vin_v": vin, "fsw_hz": fsw, "iload_a": iload}
    try:
        r = solve(params, vin=vin, iload=iload, fsw=fsw)
    except NoSolution:
        row.update({c: "" for c in COLUMNS[4:-1]}, status="no solution")
        return row
    row.update(vout_v=r["vout"], eff_pct=100 * r["eff"], ripple_mv=1e3 * r["ripple_pp"],
               pin_uw=1e6 * r["pin"], ron_clamped=int(r["ron_clamped"]),
               drive_clamped=int(r["drive_clamped"]), status="ok")
    return row


def sweep_rows(params, iload, fsw):
    rows = []
    for vin in VINS:
        rows += [point(params, "fsw", vin, f, iload) for f in FREQS]
        rows += [point(params, "load", vin, fsw, i) for i in LOADS]
    return rows


def curve(rows, sweep, vin, field):
    """(x, y) of one curve; y is nan where there is no solution."""
    pick = [r for r in rows if r["sweep"] == sweep and r["vin_v"] == vin]
    x = np.array([r["fsw_hz"] if sweep == "fsw" else r["iload_a"] for r in pick])
    y = np.array([r[field] if r["status"] == "ok" else math.nan for r in pick], dtype=float)
    if not np.isfinite(y).any():
        raise NoSolution("no solved point on the %s curve at Vin = %g V" % (sweep, vin))
    return x, y


def plot(rows, png, title, iload, fsw):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(2, 2, figsize=(8, 6), dpi=90, sharex="col")
    for col, sweep in enumerate(("fsw", "load")):
        x, y = curve(rows, sweep, 0.40, "vout_v")
        ax[0][col].semilogx(x, y, "o-", ms=3, label="Vin 0.40 V")
        ax[0][col].axhline(VOUT_FLOOR, color="r", ls="--", lw=1, label="floor 1.20 V")
        ax[0][col].set_ylabel("Vout (V)")
        for vin in VINS:
            x, y = curve(rows, sweep, vin, "eff_pct")
            ax[1][col].semilogx(x, y, "o-", ms=3, label="Vin %.2f V" % vin)
        ax[1][col].axhline(EFF_LIMIT_PCT, color="r", ls="--", lw=1, label="limit 40 % (0.45 V)")
        ax[1][col].set_ylabel("efficiency (%)")
        mark = fsw if sweep == "fsw" else iload
        for a in ax[:, col]:
            a.axvline(mark, color="k", ls=":", lw=1)
            a.grid(True, which="both", lw=0.3)
            a.legend(fontsize=7)
    ax[0][0].set_title("against f_sw, I_load %g uA" % (1e6 * iload), fontsize=9)
    ax[0][1].set_title("against load, f_sw %g kHz" % (1e-3 * fsw), fontsize=9)
    ax[1][0].set_xlabel("f_sw (Hz)")
    ax[1][1].set_xlabel("I_load (A)")
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m model.sweep", description=__doc__.split("\n")[0])
    ap.add_argument("params", nargs="?", default=str(DEFAULT_PARAMS), help="parameter file")
    ap.add_argument("--png", required=True, help="plot to write")
    ap.add_argument("--csv", help="table to write (default build/<PNG's name>.csv)")
    ap.add_argument("--iload", type=float, default=1e-6, help="load of the f_sw sweep, A")
    ap.add_argument("--fsw", type=float, default=250e3, help="f_sw of the load sweep, Hz")
    ap.add_argument("--label", default="", help="the run the parameters came from, for the title")
    a = ap.parse_args(argv)
    csv_path = Path(a.csv) if a.csv else ROOT / "build" / (Path(a.png).stem + ".csv")
    try:
        import matplotlib  # noqa: F401
    except ImportError:
        print("model sweep: matplotlib is not installed (requirements.txt)", file=sys.stderr)
        return 2
    try:
        params = load_params(a.params)
        rows = sweep_rows(params, a.iload, a.fsw)
        title = "wold-charge model, %s, corner %s" % (os.path.basename(a.params), params["corner"])
        if a.label:
            title += "\nparameters from %s" % a.label
        for path in (csv_path, Path(a.png)):
            path.parent.mkdir(parents=True, exist_ok=True)
        with open(csv_path, "w", newline="") as f:
            w = csv.DictWriter(f, COLUMNS)
            w.writeheader()
            w.writerows(rows)
        plot(rows, a.png, title, a.iload, a.fsw)
    except (ParamsError, NoSolution, ValueError, OSError) as e:
        print("model sweep: %s" % e, file=sys.stderr)
        return 2
    unsolved = sum(r["status"] != "ok" for r in rows)
    clamped = sum(r["status"] == "ok" and (r["ron_clamped"] or r["drive_clamped"]) for r in rows)
    print("model sweep: %d points, %d with no operating point, %d outside a table (end value held)"
          % (len(rows), unsolved, clamped))
    print("model sweep: wrote %s and %s" % (a.png, csv_path))
    return 0


if __name__ == "__main__":
    sys.exit(main())
