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
    env.setdefault("fclk", 250e3)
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


def sequence(t, t_pg, t_sel, high, fclk=250e3, ring_period=24e-6, vmax=None):
    """PG, BENCH_CLK, RING_LS and the sequencer's outputs as rtl/sequencer.sv makes them: BENCH_CLK
    rises at (k + 1/4) periods (the benches' pulse); PG rises at t_pg; RING_LS falls at t_sel - 5 ns
    and SEL rises at t_sel; SEQ_CLK follows BENCH_CLK from the second falling edge after SEL;
    RING_STOP rises at the third rising edge after that, and RING_LS then parks high. The caller
    picks t_sel at least 6 rising edges after t_pg. Lines swing 0..high (VOUT) or 0..vmax."""
    period = 1 / fclk
    vmax = high if vmax is None else vmax
    stop = t[-1]
    rises = (np.arange(0, stop / period + 1) + 0.25) * period
    falls = rises + period / 2
    en = falls[falls > t_sel][1]
    t_stop = rises[rises > en][2] + 5 * NS
    bench = [(r, True) for r in rises if r < stop] + [(f, False) for f in falls if f < stop]
    seq = [(r, True) for r in rises if en < r < stop] + [(f, False) for f in falls if en < f < stop]
    ring_falls = np.arange(t_sel - 5 * NS - 20 * ring_period, t_stop, ring_period)
    ring = sorted([(f, False) for f in ring_falls if f > 0] + [(f + ring_period / 2, True) for f in ring_falls if 0 < f + ring_period / 2 < t_stop])
    return {"v(pg)": ramps(t, [(t_pg, True)], 0.0, 1.0) * high,
            "v(bench_clk)": ramps(t, sorted(bench), 0.0, 1.0) * high,
            "v(xdut.seq_clk)": (ramps(t, sorted(seq), 0.0, 1.0) if seq else np.zeros_like(t)) * high,
            "v(xdut.sel)": ramps(t, [(t_sel, True)], 0.0, 1.0) * high,
            "v(xdut.ring_stop)": ramps(t, [(t_stop, True)], 0.0, 1.0) * high,
            "v(xdut.ring_ls)": ramps(t, ring, 0.0, 1.0) * vmax}


def steady_waves(dead_ps, dead_psb, dead_sp, period=4e-6, stop=450e-6, handover=40e-6):
    """Phases with dead times (ns) known at the scripts' levels: NMOS lines cross 0.4 V, the PMOS
    line VMAX - 0.4 V = 1.1 V, a fixed share of each 1 ns ramp from its start. PG rises 6.5
    periods before the handover, and the sequencer's lines follow its RTL."""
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
               "v(xdut.ph_p)": ramps(t, p, 0.0, 1.5),
               "v(xdut.ph_s)": ramps(t, s, 0.0, 1.5),
               "v(xdut.ph_sb)": 1.5 - ramps(t, sb, 0.0, 1.5),
               "v(xdut.vmax)": np.full_like(t, 1.5)}
    return columns | sequence(t, handover - 6.5 * period, handover, 1.5, 1 / period)


def test_steady_known_answer(tmp_path):
    write(tmp_path / "s.dat", steady_waves(7, 9, 11))
    code, got, _ = run("steady_post.py", tmp_path / "s.dat", vdd=0.40, fclk=250e3)
    assert code == 0
    assert got["t_handover_us"] == pytest.approx(40, abs=0.02)
    assert got["sel_falls"] == 0 and got["seq_faults"] == 0
    assert got["vin_mean"] == pytest.approx(0.40, abs=1e-6)
    assert got["vin_ripple_mv"] == pytest.approx(0, abs=1e-6)
    assert got["vout"] == pytest.approx(1.5, abs=1e-4)
    assert got["ripple_mv"] == pytest.approx(10, rel=1e-3)
    assert got["pin_uw"] == pytest.approx(1.6, rel=2e-3)       # 0.40 V x mean(6, 2 uA)
    assert got["pout_uw"] == pytest.approx(1.5, rel=1e-3)
    assert got["eff_pct"] == pytest.approx(93.75, rel=3e-3)
    assert got["dead_ns"] == pytest.approx(6, abs=0.02)       # SB off -> P on = 11 - 5 ns


def test_steady_input_ripple_known_answer(tmp_path):
    waves = steady_waves(7, 9, 11)
    t = waves["time"]
    waves["v(vin)"] = 0.40 + np.where((t % 4e-6) < 2e-6, 0.003, -0.005)   # 8 mV p-p, mean 0.399 V
    write(tmp_path / "s.dat", waves)
    code, got, _ = run("steady_post.py", tmp_path / "s.dat", vdd=0.40, fclk=250e3)
    assert code == 0 and got["vin_ripple_mv"] == pytest.approx(8, rel=1e-3)
    assert got["vin_mean"] == pytest.approx(0.399, abs=2e-5)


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
    write(tmp_path / "s.dat", steady_waves(7, 9, 11, handover=200e-6))   # window (290 us on) starts < 10 R_o C_L after
    code, got, _ = run("steady_post.py", tmp_path / "s.dat", vdd=0.40, fclk=250e3)
    assert code == 0 and got["t_handover_us"] == pytest.approx(200, abs=0.02) and got["vout"] is None


def test_steady_sel_falling_again_is_no_handover(tmp_path):
    waves = steady_waves(7, 9, 11)
    t = waves["time"]
    waves["v(xdut.sel)"] = np.where((t > 40e-6) & (t < 50e-6) | (t > 60e-6), 1.5, 0.0)
    write(tmp_path / "s.dat", waves)
    code, got, _ = run("steady_post.py", tmp_path / "s.dat", vdd=0.40, fclk=250e3)
    assert code == 0 and got["sel_falls"] == 1 and got["t_handover_us"] is None and got["vout"] is None


def startup_waves(handover=1.5e-3, stop=2.6e-3, vin_error=0.001, sel_drop=False, vout_end=1.5):
    t = np.linspace(0, stop, 26001)
    vout = np.interp(t, [0, 2e-3, stop], [0, 1.5, vout_end])
    vin = np.where(t < 10e-6, t / 10e-6 * 0.35, 0.35 + vin_error * np.sin(2 * np.pi * t / 1e-4))
    waves = {"time": t, "v(vin)": vin, "v(vout)": vout, "v(xdut.vmax)": np.maximum(vout, vin),
             "v(vopen)": np.full_like(t, 0.3513)}
    for name, line in sequence(t, 1.2e-3, handover, 1.0).items():
        waves[name] = line * vout          # VOUT-level lines; RING_LS on VMAX = VOUT here
    if sel_drop:
        waves["v(xdut.sel)"] = np.where((t > handover + 1e-4) & (t < handover + 2e-4), 0.0, waves["v(xdut.sel)"])
    return waves


def test_startup_known_answer(tmp_path):
    write(tmp_path / "u.dat", startup_waves())
    code, got, _ = run("startup_post.py", tmp_path / "u.dat", vdd=0.35)
    assert code == 0
    assert got["t_handover_ms"] == pytest.approx(1.5, abs=2e-4)
    assert got["vth_rise_ring"] == pytest.approx(0.9, abs=2e-3)   # VOUT at 1.2 ms on a 0.75 V/ms ramp
    assert got["pg_held"] == 1 and got["sel_falls"] == 0 and got["seq_faults"] == 0
    assert got["vin_over_mv"] == pytest.approx(1.0, abs=0.01)
    assert got["vin_dark_mv"] == pytest.approx(1.3, abs=1e-6)
    assert got["vout_end"] == pytest.approx(1.5)


def test_startup_misses(tmp_path):
    write(tmp_path / "u.dat", startup_waves(stop=1.67e-3))             # ended < 0.18 ms after handover
    assert run("startup_post.py", tmp_path / "u.dat", vdd=0.35)[1]["pg_held"] == 0
    write(tmp_path / "u.dat", startup_waves(stop=1.69e-3))             # 0.19 ms, VOUT still rising: held
    assert run("startup_post.py", tmp_path / "u.dat", vdd=0.35)[1]["pg_held"] == 1
    write(tmp_path / "u.dat", startup_waves(vout_end=1.45))             # VOUT still falling 3.3 mV a 40 us at the end
    assert run("startup_post.py", tmp_path / "u.dat", vdd=0.35)[1]["pg_held"] == 0
    write(tmp_path / "u.dat", startup_waves(vout_end=1.4995))           # 0.03 mV a 40 us: settled
    assert run("startup_post.py", tmp_path / "u.dat", vdd=0.35)[1]["pg_held"] == 1
    write(tmp_path / "u.dat", startup_waves(sel_drop=True))             # SEL fell with PG high: no RTL does that
    code, got, _ = run("startup_post.py", tmp_path / "u.dat", vdd=0.35)
    assert got["sel_falls"] == 1 and got["seq_faults"] >= 1 and got["t_handover_ms"] is None and got["pg_held"] is None
    waves = startup_waves()                                             # PG fell: the sequencer resets, rightly
    t = waves["time"]
    gone = (t > 1.8e-3) & (t < 1.9e-3)
    for name in ("v(pg)", "v(xdut.sel)", "v(xdut.seq_clk)", "v(xdut.ring_stop)"):
        waves[name] = np.where(gone, 0.0, waves[name])
    write(tmp_path / "u.dat", waves)
    code, got, _ = run("startup_post.py", tmp_path / "u.dat", vdd=0.35)
    assert got["seq_faults"] == 0 and got["pg_held"] == 0
    write(tmp_path / "u.dat", startup_waves(vin_error=0.008))          # the light did not hold 0.35 V
    code, got, _ = run("startup_post.py", tmp_path / "u.dat", vdd=0.35)
    assert got["vin_over_mv"] == pytest.approx(8, abs=0.01) and got["t_handover_ms"] is None and got["pg_held"] is None


def restart_waves(clear=2e-6, stuck=None):
    """startup_waves with R7's forced start: PG, SEL and RING_STOP high at 0.6 V of VOUT until
    clear (stuck: that line stays high until 0.1 ms)."""
    waves = startup_waves()
    t = waves["time"]
    waves["v(vout)"] = np.maximum(waves["v(vout)"], 0.6)
    for name in ("v(pg)", "v(xdut.sel)", "v(xdut.ring_stop)"):
        until = 1e-4 if name == stuck else clear
        waves[name] = np.where(t < until, 0.6, waves[name])
    return waves


def test_startup_restart_known_answer(tmp_path):
    write(tmp_path / "u.dat", restart_waves())
    code, got, _ = run("startup_post.py", tmp_path / "u.dat", vdd=0.35, restart=1)
    assert code == 0
    assert got["restart_clear_us"] == pytest.approx(2.0, abs=0.2)
    assert got["t_handover_ms"] == pytest.approx(1.5, abs=2e-4)
    assert got["seq_faults"] == 0 and got["pg_held"] == 1
    # read without the restart setting, the forced start is a sequencer fault
    code, got, _ = run("startup_post.py", tmp_path / "u.dat", vdd=0.35)
    assert got["seq_faults"] >= 1 and got["t_handover_ms"] is None


def test_startup_restart_misses(tmp_path):
    write(tmp_path / "u.dat", restart_waves(stuck="v(xdut.ring_stop)"))   # cleared only at 0.1 ms
    code, got, _ = run("startup_post.py", tmp_path / "u.dat", vdd=0.35, restart=1)
    assert got["restart_clear_us"] == pytest.approx(100, abs=0.2) and got["t_handover_ms"] == pytest.approx(1.5, abs=2e-4)
    waves = restart_waves()
    waves["v(xdut.sel)"] = np.full_like(waves["time"], 0.6)                # SEL never falls
    write(tmp_path / "u.dat", waves)
    code, got, _ = run("startup_post.py", tmp_path / "u.dat", vdd=0.35, restart=1)
    assert code == 0 and got["restart_clear_us"] is None and got["t_handover_ms"] is None
    code, got, _ = run("startup_post.py", tmp_path / "u.dat", vdd=0.35, restart="yes")
    assert code == 2 and got == {}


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


sys.path.insert(0, str(ROOT / "scripts"))
from waves import sequence_faults  # noqa: E402


def sequence_case(change=None):
    """A 400 us run at 250 kHz: PG at 14 us, SEL at 40 us (6.5 periods later); change(t, lines)
    edits the lines. Returns the faults that waves.sequence_faults finds."""
    t = np.linspace(0, 400e-6, 80001)
    lines = sequence(t, 14e-6, 40e-6, 1.5)
    if change:
        change(t, lines)
    return sequence_faults(t, lines["v(pg)"], lines["v(xdut.sel)"], lines["v(xdut.seq_clk)"],
                           lines["v(xdut.ring_stop)"], lines["v(bench_clk)"], lines["v(xdut.ring_ls)"],
                           0.75, 0.75, 250e3)


def test_sequence_as_the_rtl_has_no_fault():
    assert sequence_case() == []


def _early_sel(t, lines):          # SEL 3.5 periods after PG: a counter that double-counted
    lines.update(sequence(t, 26e-6, 40e-6, 1.5))


def _sel_off_ring_edge(t, lines):  # SEL 2 us after the ring's falling edge
    lines["v(xdut.sel)"] = ramps(t, [(42e-6, True)], 0.0, 1.5)


def _runt(t, lines):               # one SEQ_CLK pulse cut to 200 ns
    cut = (t > 101.2e-6) & (t < 103e-6)
    lines["v(xdut.seq_clk)"] = np.where(cut, 0.0, lines["v(xdut.seq_clk)"])


def _missing_pulse(t, lines):      # one SEQ_CLK pulse missing
    gone = (t > 100.5e-6) & (t < 103.5e-6)
    lines["v(xdut.seq_clk)"] = np.where(gone, 0.0, lines["v(xdut.seq_clk)"])


def _early_stop(t, lines):         # RING_STOP one period early
    lines["v(xdut.ring_stop)"] = ramps(t, [(53e-6 + 5e-9, True)], 0.0, 1.5)


def _stop_falls(t, lines):
    lines["v(xdut.ring_stop)"] = np.where(t > 300e-6, 0.0, lines["v(xdut.ring_stop)"])


def _seq_clk_before_sel(t, lines):
    lines["v(xdut.seq_clk)"] = np.maximum(lines["v(xdut.seq_clk)"], ramps(t, [(33e-6, True), (35e-6, False)], 0.0, 1.5))


def _sel_before_pg(t, lines):
    lines["v(xdut.sel)"] = np.maximum(lines["v(xdut.sel)"], ramps(t, [(5e-6, True), (6e-6, False)], 0.0, 1.5))


def _stop_without_sel(t, lines):   # RING_STOP up 20 us after PG with SEL never rising
    lines["v(xdut.sel)"] = np.zeros_like(t)
    lines["v(xdut.seq_clk)"] = np.zeros_like(t)
    lines["v(xdut.ring_stop)"] = ramps(t, [(34e-6, True)], 0.0, 1.5)


def test_sequence_with_pg_high_from_the_start_has_no_fault():
    t = np.linspace(0, 400e-6, 80001)
    lines = sequence(t, 0.0, 40e-6, 1.5)
    lines["v(pg)"] = np.full_like(t, 1.5)
    assert sequence_faults(t, lines["v(pg)"], lines["v(xdut.sel)"], lines["v(xdut.seq_clk)"], lines["v(xdut.ring_stop)"],
                           lines["v(bench_clk)"], lines["v(xdut.ring_ls)"], 0.75, 0.75, 250e3) == []


@pytest.mark.parametrize("change, words", [
    (_early_sel, "SEL rose 3.50 bench periods after PG"),
    (_sel_off_ring_edge, "falling RING_LS edge"),
    (_runt, "runt pulse"),
    (_missing_pulse, "SEQ_CLK rose"),
    (_early_stop, "RING_STOP rose 1.00 bench periods"),
    (_stop_falls, "RING_STOP fell"),
    (_seq_clk_before_sel, "SEQ_CLK was high before SEL rose"),
    (_sel_before_pg, "SEL was high before PG rose"),
    (_stop_without_sel, "RING_STOP was high before SEL rose"),
])
def test_sequence_faults_found(change, words):
    faults = sequence_case(change)
    assert any(words in fault for fault in faults), faults
