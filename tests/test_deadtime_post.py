"""Known-answer tests of scripts/deadtime_post.py (the dead-time bench's figures).

Each test writes a waveform file like the one ngspice's wrdata gives (one time column, a header of
vector names), with dead times known by construction, and runs the script as signoff does.
"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from test_post import ramps, write  # the waveform writers of the other post scripts' tests

ROOT = Path(__file__).resolve().parents[1]
NS = 1e-9
VMAX = 1.5
UP, DOWN = 0.4 / VMAX * NS, 1.1 / VMAX * NS     # a 1 ns ramp 0 -> 1.5 V crosses 0.4 V, 1.5 -> 0 crosses 0.4 V


def run(path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "deadtime_post.py"), str(path)],
                          capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = None if value == "none" else float(value)
    return done.returncode, values, done.stdout


def waves(dead_ps, dead_psb, dead_sp, periods=6, period=4e-6, first=None):
    """Phases of a 6-period run whose dead times (ns) are known at the script's levels: P off ->
    S on dead_ps, P off -> SB on dead_psb, S off -> P on dead_sp, SB off 5 ns after S off (so
    SB off -> P on is dead_sp - 5). first: the three dead times of the first period alone."""
    stop = periods * period
    critical = [k * period + offset for k in range(periods) for offset in (1000 * NS, 3000 * NS)]
    t = np.unique(np.concatenate([np.linspace(0, stop, 24001)] + [c + np.linspace(-30, 60, 901) * NS for c in critical]))
    t = t[(t >= 0) & (t <= stop)]
    p, s, sb = [], [], []
    for k in range(periods):
        ps, psb, sp = first if (k == 0 and first) else (dead_ps, dead_psb, dead_sp)
        p_fall, s_fall = k * period + 1000 * NS, k * period + 3000 * NS
        p += [(p_fall - DOWN, False), (s_fall + sp * NS - UP, True)]
        s += [(p_fall + ps * NS - UP, True), (s_fall - DOWN, False)]
        sb += [(p_fall + psb * NS - UP, True), (s_fall + 5 * NS - DOWN, False)]
    return {"time": t,
            "v(ph_p)": ramps(t, p, 0.0, VMAX),
            "v(ph_s)": ramps(t, s, 0.0, VMAX),
            "v(ph_sb)": VMAX - ramps(t, sb, 0.0, VMAX),
            "v(vmax)": np.full_like(t, VMAX)}


def test_known_answer(tmp_path):
    write(tmp_path / "d.dat", waves(7, 9, 13))
    code, got, _ = run(tmp_path / "d.dat")
    assert code == 0
    assert got["dead_ns"] == pytest.approx(7, abs=0.02)      # P off -> S on
    assert got["edges"] == 5                                  # six falls of PH_P, from the second on


@pytest.mark.parametrize("dead, least", [((12, 8, 20), 8),    # P off -> SB on
                                         ((8, 12, 20), 8),    # the same values the other way round
                                         ((12, 14, 11), 6),   # SB off -> P on = 11 - 5
                                         ((6.5, 14, 20), 6.5)])
def test_least_dead_time_either_way(tmp_path, dead, least):
    write(tmp_path / "d.dat", waves(*dead))
    code, got, _ = run(tmp_path / "d.dat")
    assert code == 0 and got["dead_ns"] == pytest.approx(least, abs=0.02)


def test_first_period_is_left_out(tmp_path):
    # The first period's 1 ns dead time (bootstrap nodes still charging) is not judged.
    write(tmp_path / "d.dat", waves(7, 9, 13, first=(1, 1, 6)))
    code, got, _ = run(tmp_path / "d.dat")
    assert code == 0 and got["dead_ns"] == pytest.approx(7, abs=0.02)


def test_stopped_clock_gives_no_value(tmp_path):
    w = waves(7, 9, 13)
    w["v(ph_p)"] = np.full_like(w["time"], VMAX)
    write(tmp_path / "d.dat", w)
    code, got, _ = run(tmp_path / "d.dat")
    assert code == 0 and got["dead_ns"] is None and got["edges"] == 0


def test_missing_or_garbled_input_fails(tmp_path):
    code, _, out = run(tmp_path / "absent.dat")
    assert code != 0 and out == ""
    (tmp_path / "g.dat").write_text("time v(ph_p)\n0 0.4\n1e-6 zz\n")
    code, _, out = run(tmp_path / "g.dat")
    assert code != 0 and out == ""
    w = waves(7, 9, 13)
    del w["v(ph_sb)"]
    write(tmp_path / "m.dat", w)
    code, _, out = run(tmp_path / "m.dat")
    assert code != 0 and out == ""
