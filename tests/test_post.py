"""Known-answer tests of the bench post scripts (scripts/steady_post.py, scripts/startup_post.py).

Each test writes a waveform file like the one ngspice's wrdata gives (one time column, a header of
vector names), with answers known by construction, and runs the script as signoff does.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
NS = 1e-9


def run(script, path, **env):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / script), str(path)], capture_output=True, text=True,
                          env=os.environ | {f"SIGNOFF_{key.upper()}": str(value) for key, value in env.items()})
    values = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = None if value == "none" else float(value)
    return done.returncode, values, done.stdout


def write(path, columns):
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names), comments="")


def ramps(t, edges, low, high):
    """A line that steps between low and high through 1 ns ramps; edges: (start, rising)."""
    points = [(t[0], low if edges[0][1] else high)]
    for start, rising in edges:
        points += [(start, low if rising else high), (start + NS, high if rising else low)]
    points.append((t[-1], points[-1][1]))
    times, values = zip(*points)
    return np.interp(t, times, values)


def steady_waves(dead_ps, dead_psb, dead_sp, period=4e-6, stop=450e-6, handover=20e-6):
    """Phases with dead times (ns) known at the scripts' levels: NMOS lines cross 0.4 V, the PMOS
    line VMAX - 0.4 V = 1.1 V, a fixed share of each 1 ns ramp from its start."""
    edges = np.arange(0, stop, period)
    critical = []
    for k in edges:
        critical += [k + 2000 * NS, k + 3900 * NS]
    t = np.unique(np.concatenate([np.linspace(0, stop, 45001)] + [c + np.linspace(-30, 60, 901) * NS for c in critical]))
    t = t[(t >= 0) & (t <= stop)]
    up, down = 0.4 / 1.5 * NS, 1.1 / 1.5 * NS          # rising 0 -> 1.5 crosses 0.4; falling crosses 0.4
    p, s, sb = [], [], []
    for k in edges:
        p_fall, s_fall = k + 2000 * NS, k + 3900 * NS
        p += [(p_fall - down, False), (s_fall + dead_sp * NS - up, True)]
        s += [(p_fall + dead_ps * NS - up, True), (s_fall - down, False)]
        sb += [(p_fall + dead_psb * NS - up, True), (s_fall + 5 * NS - down, False)]   # SB turning on, off
    columns = {"time": t,
               "v(vin)": np.full_like(t, 0.40),
               "i(vpin)": np.where((t % period) < period / 2, 6e-6, 2e-6),
               "v(vout)": 1.5 + 0.005 * np.sin(2 * np.pi * t / period),
               "i(vls)": np.full_like(t, 1e-6),
               "v(xdut.sel)": np.where(t < handover, 0.0, 1.5),
               "v(xdut.ph_p)": ramps(t, p, 0.0, 1.5),
               "v(xdut.ph_s)": ramps(t, s, 0.0, 1.5),
               "v(xdut.ph_sb)": 1.5 - ramps(t, sb, 0.0, 1.5),
               "v(xdut.vmax)": np.full_like(t, 1.5)}
    return columns


def test_steady_known_answer(tmp_path):
    write(tmp_path / "s.dat", steady_waves(7, 9, 11))
    code, got, _ = run("steady_post.py", tmp_path / "s.dat", vdd=0.40, fclk=250e3)
    assert code == 0
    assert got["t_handover_us"] == pytest.approx(20, abs=0.02)
    assert got["sel_falls"] == 0
    assert got["vin_mean"] == pytest.approx(0.40, abs=1e-6)
    assert got["vout"] == pytest.approx(1.5, abs=1e-4)
    assert got["ripple_mv"] == pytest.approx(10, rel=1e-3)
    assert got["pin_uw"] == pytest.approx(1.6, rel=2e-3)       # 0.40 V x mean(6, 2 uA)
    assert got["pout_uw"] == pytest.approx(1.5, rel=1e-3)
    assert got["eff_pct"] == pytest.approx(93.75, rel=3e-3)
    assert got["dead_ns"] == pytest.approx(6, abs=0.02)       # SB off -> P on = 11 - 5 ns


def test_steady_least_dead_time_either_way(tmp_path):
    write(tmp_path / "s.dat", steady_waves(5, 9, 20))
    code, got, _ = run("steady_post.py", tmp_path / "s.dat", vdd=0.40, fclk=250e3)
    assert code == 0 and got["dead_ns"] == pytest.approx(5, abs=0.02)   # P off -> S on
    write(tmp_path / "s.dat", steady_waves(12, 8, 20))
    code, got, _ = run("steady_post.py", tmp_path / "s.dat", vdd=0.40, fclk=250e3)
    assert code == 0 and got["dead_ns"] == pytest.approx(8, abs=0.02)   # P off -> SB on


def test_steady_gives_no_value_off_the_stated_input_or_too_late(tmp_path):
    waves = steady_waves(7, 9, 11)
    waves["v(vin)"] = waves["v(vin)"] + 0.006
    write(tmp_path / "s.dat", waves)
    code, got, _ = run("steady_post.py", tmp_path / "s.dat", vdd=0.40, fclk=250e3)
    assert code == 0 and got["vin_mean"] == pytest.approx(0.406, abs=1e-6) and got["vout"] is None and got["eff_pct"] is None
    write(tmp_path / "s.dat", steady_waves(7, 9, 11, handover=150e-6))   # window starts < 10 R_o C_L after
    code, got, _ = run("steady_post.py", tmp_path / "s.dat", vdd=0.40, fclk=250e3)
    assert code == 0 and got["t_handover_us"] == pytest.approx(150, abs=0.02) and got["vout"] is None


def test_steady_sel_falling_again_is_no_handover(tmp_path):
    waves = steady_waves(7, 9, 11)
    t = waves["time"]
    waves["v(xdut.sel)"] = np.where((t > 20e-6) & (t < 30e-6) | (t > 40e-6), 1.5, 0.0)
    write(tmp_path / "s.dat", waves)
    code, got, _ = run("steady_post.py", tmp_path / "s.dat", vdd=0.40, fclk=250e3)
    assert code == 0 and got["sel_falls"] == 1 and got["t_handover_us"] is None and got["vout"] is None


def startup_waves(handover=1.5e-3, stop=2.6e-3, vin_error=0.001, sel_drop=False):
    t = np.linspace(0, stop, 26001)
    vout = np.interp(t, [0, 2e-3, stop], [0, 1.5, 1.5])
    vin = np.where(t < 10e-6, t / 10e-6 * 0.35, 0.35 + vin_error * np.sin(2 * np.pi * t / 1e-4))
    sel = np.where(t >= handover, vout, 0.0)
    if sel_drop:
        sel = np.where((t > handover + 1e-4) & (t < handover + 2e-4), 0.0, sel)
    return {"time": t, "v(vin)": vin, "v(vout)": vout, "v(xdut.sel)": sel, "v(pg)": np.where(t >= 1.2e-3, vout, 0.0)}


def test_startup_known_answer(tmp_path):
    write(tmp_path / "u.dat", startup_waves())
    code, got, _ = run("startup_post.py", tmp_path / "u.dat", vdd=0.35)
    assert code == 0
    assert got["t_handover_ms"] == pytest.approx(1.5, abs=2e-4)
    assert got["vth_rise_ring"] == pytest.approx(0.9, abs=2e-3)   # VOUT at 1.2 ms on a 0.75 V/ms ramp
    assert got["pg_held"] == 1 and got["sel_falls"] == 0
    assert got["vin_over_mv"] == pytest.approx(1.0, abs=0.01)
    assert got["vout_end"] == pytest.approx(1.5)


def test_startup_misses(tmp_path):
    write(tmp_path / "u.dat", startup_waves(stop=2.3e-3))              # ended < 1 ms after handover
    assert run("startup_post.py", tmp_path / "u.dat", vdd=0.35)[1]["pg_held"] == 0
    write(tmp_path / "u.dat", startup_waves(sel_drop=True))
    code, got, _ = run("startup_post.py", tmp_path / "u.dat", vdd=0.35)
    assert got["sel_falls"] == 1 and got["t_handover_ms"] is None and got["pg_held"] == 0
    write(tmp_path / "u.dat", startup_waves(vin_error=0.008))          # the light did not hold 0.35 V
    code, got, _ = run("startup_post.py", tmp_path / "u.dat", vdd=0.35)
    assert got["vin_over_mv"] == pytest.approx(8, abs=0.01) and got["t_handover_ms"] is None and got["pg_held"] is None


@pytest.mark.parametrize("script", ["steady_post.py", "startup_post.py"])
def test_missing_or_garbled_input_fails(tmp_path, script):
    env = {"vdd": 0.40, "fclk": 250e3}
    code, got, out = run(script, tmp_path / "absent.dat", **env)
    assert code != 0 and out == ""
    (tmp_path / "g.dat").write_text("time v(vin)\n0 0.4\n1e-6 zz\n")
    code, got, out = run(script, tmp_path / "g.dat", **env)
    assert code != 0 and out == ""
    waves = steady_waves(7, 9, 11) if script == "steady_post.py" else startup_waves()
    del waves["v(vout)"]
    write(tmp_path / "m.dat", waves)
    code, got, out = run(script, tmp_path / "m.dat", **env)
    assert code != 0 and out == ""
    write(tmp_path / "ok.dat", steady_waves(7, 9, 11) if script == "steady_post.py" else startup_waves())
    code, got, out = run(script, tmp_path / "ok.dat", vdd="nan-ish", fclk=250e3)
    assert code != 0 and out == ""


def test_steady_reads_a_repeated_time_point(tmp_path):
    # ngspice writes some breakpoints twice (seen in a steady run at 193 us): the answer stands.
    waves = steady_waves(7, 9, 11)
    i = len(waves["time"]) // 2
    write(tmp_path / "s.dat", {name: np.insert(v, i, v[i]) for name, v in waves.items()})
    code, got, _ = run("steady_post.py", tmp_path / "s.dat", vdd=0.40, fclk=250e3)
    assert code == 0
    assert got["vout"] == pytest.approx(1.5, abs=1e-4) and got["dead_ns"] == pytest.approx(6, abs=0.02)
    assert got["pin_uw"] == pytest.approx(1.6, rel=2e-3)


@pytest.mark.parametrize("script", ["steady_post.py", "startup_post.py"])
def test_time_going_backwards_fails(tmp_path, script):
    waves = steady_waves(7, 9, 11) if script == "steady_post.py" else startup_waves()
    i = len(waves["time"]) // 2
    waves["time"] = waves["time"].copy()
    waves["time"][i], waves["time"][i + 1] = waves["time"][i + 1], waves["time"][i]
    write(tmp_path / "b.dat", waves)
    code, got, out = run(script, tmp_path / "b.dat", vdd=0.40, fclk=250e3)
    assert code != 0 and out == ""


def test_startup_dips_below_the_stated_input_stand(tmp_path):
    # The stage's first parallel phases pull VIN down by tens of mV: not held against the run.
    waves = startup_waves()
    t = waves["time"]
    waves["v(vin)"] = waves["v(vin)"] - np.where((t > 50e-6) & (t < 60e-6), 0.060, 0.0)
    write(tmp_path / "u.dat", waves)
    code, got, _ = run("startup_post.py", tmp_path / "u.dat", vdd=0.35)
    assert code == 0 and got["vin_over_mv"] == pytest.approx(1.0, abs=0.01)
    assert got["t_handover_ms"] == pytest.approx(1.5, abs=2e-4) and got["pg_held"] == 1


def test_startup_input_held_below_the_stated_voltage_stands(tmp_path):
    # A cell whose 1 kOhm drops the input under the stage's draw never reaches the stated voltage.
    waves = startup_waves()
    waves["v(vin)"] = np.minimum(waves["v(vin)"], 0.35) - 0.004
    write(tmp_path / "u.dat", waves)
    code, got, _ = run("startup_post.py", tmp_path / "u.dat", vdd=0.35)
    assert code == 0 and got["vin_over_mv"] == pytest.approx(-4.0, abs=0.01)
    assert got["t_handover_ms"] == pytest.approx(1.5, abs=2e-4) and got["pg_held"] == 1


def test_startup_floating_logic_before_power_up_is_no_edge(tmp_path):
    # Before VOUT reaches ~0.9 V the sequencer and the PG latch are unpowered and their outputs
    # float near 0.1 V, above VOUT / 2 at first (seen in the whole-chip run at tt).
    waves = startup_waves()
    t, vout = waves["time"], waves["v(vout)"]
    early = vout < 0.3
    waves["v(xdut.sel)"] = np.where(early, 0.09, waves["v(xdut.sel)"])
    waves["v(pg)"] = np.where(early, 0.03, waves["v(pg)"])
    write(tmp_path / "u.dat", waves)
    code, got, _ = run("startup_post.py", tmp_path / "u.dat", vdd=0.35)
    assert code == 0 and got["sel_falls"] == 0
    assert got["t_handover_ms"] == pytest.approx(1.5, abs=2e-4)
    assert got["vth_rise_ring"] == pytest.approx(0.9, abs=2e-3) and got["pg_held"] == 1
