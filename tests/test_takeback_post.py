"""Known-answer tests of scripts/takeback_post.py (the takeback bench, R6).

Each test writes a waveform file as ngspice's wrdata gives it, with answers known by construction:
the sequencer hands over as rtl/sequencer.sv does (test_post.sequence), the bench clock sticks at
tev = 150 us, PG falls 30 us later with the sequencer's outputs, the ring restarts 12 us after that
(RING_LS falls at 192 us, rises at 204 us) and PG rises again at 260 us. Case 0 (the ring alone):
VOUT falls exponentially to a known level, PG high.
"""

import numpy as np
import pytest

from test_post import NS, ramps, run, sequence, write

TEV, FALL, RESTART, AGAIN = 150e-6, 180e-6, 192e-6, 260e-6
RING = 24e-6


def takeback_waves(stuck_high=True, sel_stays=False, dips=(1.2, 1.3), again=True, tev=TEV, again_at=AGAIN):
    t = np.unique(np.concatenate([np.linspace(0, 450e-6, 90001), TEV + np.linspace(-1e-6, 1e-6, 401)]))
    w = sequence(t, 14e-6, 40e-6, 1.5)
    after_ev, after_fall = t >= TEV, t >= FALL
    w["v(bench_clk)"] = np.where(after_ev, 1.5 if stuck_high else 0.0, w["v(bench_clk)"])
    w["v(xdut.seq_clk)"] = np.where(after_ev, w["v(bench_clk)"], w["v(xdut.seq_clk)"])
    down = ramps(t, [(FALL, False)], 0.0, 1.0)                  # 1 before FALL, 0 after
    for name in ("v(xdut.seq_clk)", "v(xdut.ring_stop)") + (() if sel_stays else ("v(xdut.sel)",)):
        w[name] = w[name] * down
    w["v(pg)"] = w["v(pg)"] * down + (ramps(t, [(again_at, True)], 0.0, 1.0) * 1.5 if again else 0.0)
    ring = sorted([(f, False) for f in np.arange(RESTART, t[-1], RING)]
                  + [(f + RING / 2, True) for f in np.arange(RESTART, t[-1] - RING / 2, RING)])
    w["v(xdut.ring_ls)"] = np.where(after_fall, ramps(t, ring, 0.0, 1.0) * 1.5, w["v(xdut.ring_ls)"])
    # VOUT 1.5 V with two dips after the event, the deeper one first or second
    vout = np.full_like(t, 1.5)
    for centre, least in zip((200e-6, 300e-6), dips):
        vout = np.minimum(vout, 1.5 - (1.5 - least) * np.clip(1 - abs(t - centre) / 10e-6, 0, 1))
    w["v(vout)"], w["v(xdut.vmax)"] = vout, vout
    w["v(ntev)"] = np.full_like(t, tev)
    return {"time": t} | w


def test_takeback_known_answer(tmp_path):
    for stuck_high in (True, False):
        write(tmp_path / "k.dat", takeback_waves(stuck_high=stuck_high))
        code, got, _ = run("takeback_post.py", tmp_path / "k.dat", tb_case=1)
        assert code == 0
        assert got["handed"] == 1 and got["seq_faults"] == 0
        assert got["pg_fall_us"] == pytest.approx(30, abs=0.01)
        assert got["ring_restart_us"] == pytest.approx(42, abs=0.01)
        assert got["vout_least"] == pytest.approx(1.2, abs=1e-3)
        assert got["pg_rise_again"] == 1


def test_takeback_least_vout_in_both_orders(tmp_path):
    for dips in ((1.2, 1.3), (1.3, 1.2)):
        write(tmp_path / "k.dat", takeback_waves(dips=dips))
        assert run("takeback_post.py", tmp_path / "k.dat", tb_case=1)[1]["vout_least"] == pytest.approx(1.2, abs=1e-3)


def test_takeback_misses(tmp_path):
    write(tmp_path / "k.dat", takeback_waves(again=False))          # PG stays low
    code, got, _ = run("takeback_post.py", tmp_path / "k.dat", tb_case=1)
    assert got["pg_rise_again"] == 0 and got["pg_fall_us"] == pytest.approx(30, abs=0.01)
    write(tmp_path / "k.dat", takeback_waves(sel_stays=True))       # SEL not reset with PG
    code, got, _ = run("takeback_post.py", tmp_path / "k.dat", tb_case=1)
    assert code == 0 and got["seq_faults"] >= 1 and got["pg_fall_us"] is None
    write(tmp_path / "k.dat", takeback_waves(tev=30e-6))            # event before the handover
    code, got, _ = run("takeback_post.py", tmp_path / "k.dat", tb_case=1)
    assert got["handed"] == 0 and got["pg_fall_us"] is None


def test_takeback_missing_or_garbled_input_fails(tmp_path):
    code, got, _ = run("takeback_post.py", tmp_path / "none.dat", tb_case=1)
    assert code == 2 and got == {}
    waves = takeback_waves()
    del waves["v(ntev)"]
    write(tmp_path / "k.dat", waves)
    code, got, _ = run("takeback_post.py", tmp_path / "k.dat", tb_case=1)
    assert code == 2 and got == {}
    (tmp_path / "g.dat").write_text("time v(vout)\n0 1.5\nx y\n")
    assert run("takeback_post.py", tmp_path / "g.dat", tb_case=1)[0] == 2


def test_takeback_rise_only_from_a_fresh_decision(tmp_path):
    # R18: PG up again 0.2 us after its fall, before any ring edge, and staying up: not counted
    write(tmp_path / "k.dat", takeback_waves(again_at=FALL + 0.2e-6))
    code, got, _ = run("takeback_post.py", tmp_path / "k.dat", tb_case=1)
    assert code == 0 and got["pg_rise_again"] == 0 and got["pg_fall_us"] == pytest.approx(30, abs=0.01)
    # after the ring's first falling edge (192 us) but before its rising one (204 us): not counted
    write(tmp_path / "k.dat", takeback_waves(again_at=200e-6))
    assert run("takeback_post.py", tmp_path / "k.dat", tb_case=1)[1]["pg_rise_again"] == 0
    # just after the first rising edge after a falling one: counted
    write(tmp_path / "k.dat", takeback_waves(again_at=204.2e-6))
    assert run("takeback_post.py", tmp_path / "k.dat", tb_case=1)[1]["pg_rise_again"] == 1


def test_takeback_rise_needs_vout_above_the_threshold(tmp_path):
    waves = takeback_waves()
    t = waves["time"]
    sag = np.where((t > 250e-6) & (t < 270e-6), 1.05, waves["v(vout)"])   # 1.05 V at the rise
    waves["v(vout)"], waves["v(xdut.vmax)"] = sag, sag
    write(tmp_path / "k.dat", waves)
    assert run("takeback_post.py", tmp_path / "k.dat", tb_case=1)[1]["pg_rise_again"] == 0
    sag = np.where((t > 250e-6) & (t < 270e-6), 1.09, waves["v(vout)"])   # 1.09 V: above 1.08
    waves["v(vout)"] = sag
    write(tmp_path / "k.dat", waves)
    assert run("takeback_post.py", tmp_path / "k.dat", tb_case=1)[1]["pg_rise_again"] == 1


def hold_waves(level=1.30, start=1.50, tau=40e-6, stop=500e-6, pg_drop=None, sel_at=None):
    """Case 0: no bench clock; VOUT from start to level with time constant tau, PG up at 20 us
    (down again at pg_drop), SEL, SEQ_CLK and RING_STOP low (SEL up at sel_at). The ring's period
    is 10 us, rising at 7, 17, ... us: 48 rising edges after PG's rise by 500 us."""
    t = np.linspace(0, stop, 50001)
    vout = level + (start - level) * np.exp(-t / tau)
    pg = ramps(t, [(20e-6, True)] + ([(pg_drop, False)] if pg_drop else []), 0.0, 1.0) * vout
    zero = np.zeros_like(t)
    ring = ramps(t, sorted([(f, False) for f in np.arange(2e-6, stop, 10e-6)]
                           + [(f + 5e-6, True) for f in np.arange(2e-6, stop - 5e-6, 10e-6)]), 0.0, 1.0) * vout
    sel = ramps(t, [(sel_at, True)], 0.0, 1.0) * vout if sel_at else zero
    return {"time": t, "v(vout)": vout, "v(pg)": pg, "v(xdut.sel)": sel, "v(xdut.seq_clk)": zero,
            "v(xdut.ring_stop)": zero, "v(bench_clk)": zero, "v(xdut.ring_ls)": ring,
            "v(xdut.vmax)": vout, "v(ntev)": np.full_like(t, 100e-6)}


def window_line(level, start, tau, lo=297e-6, hi=497e-6):
    tw = np.linspace(lo, hi, 2001)
    return np.polyfit(tw, level + (start - level) * np.exp(-tw / tau), 1)[0]


def test_hold_known_answer(tmp_path):
    # settled window: the 20 ring periods from the rising edge at 297 us to the last, at 497 us;
    # least VOUT at its end, 1.30 + 0.20 exp(-12.4) = 1.3000008 V
    write(tmp_path / "h.dat", hold_waves())
    code, got, _ = run("takeback_post.py", tmp_path / "h.dat", tb_case=0)
    assert code == 0
    assert got["vout_hold"] == pytest.approx(1.30, abs=1e-5)
    assert got["pg_held"] == 1 and got["pg_rise_again"] is None and got["handed"] is None
    slope = window_line(1.30, 1.50, 40e-6)                                       # -0.44 mV/ms
    assert got["vout_slope_mv_ms"] == pytest.approx(slope, rel=0.01) and -0.6 < slope < -0.3
    # a rail still sliding: 1.5 V falling to 1.0 V with tau 200 us: least at 497 us, slope negative
    write(tmp_path / "h.dat", hold_waves(level=1.0, tau=200e-6))
    got = run("takeback_post.py", tmp_path / "h.dat", tb_case=0)[1]
    assert got["vout_hold"] == pytest.approx(1.0 + 0.5 * np.exp(-497e-6 / 200e-6), abs=2e-4)
    slope = window_line(1.0, 1.5, 200e-6)
    assert got["vout_slope_mv_ms"] == pytest.approx(slope, rel=0.01) and got["vout_slope_mv_ms"] < -100
    # a rail still rising: the same slope with the sign turned
    write(tmp_path / "h.dat", hold_waves(level=1.5, start=1.0, tau=200e-6))
    got = run("takeback_post.py", tmp_path / "h.dat", tb_case=0)[1]
    assert got["vout_hold"] == pytest.approx(1.5 - 0.5 * np.exp(-297e-6 / 200e-6), abs=2e-4)
    assert got["vout_slope_mv_ms"] == pytest.approx(-slope, rel=0.01)


def test_hold_misses(tmp_path):
    write(tmp_path / "h.dat", hold_waves(pg_drop=400e-6))          # PG lost inside the window
    assert run("takeback_post.py", tmp_path / "h.dat", tb_case=0)[1]["pg_held"] == 0
    write(tmp_path / "h.dat", hold_waves(pg_drop=200e-6))          # PG lost before the window
    assert run("takeback_post.py", tmp_path / "h.dat", tb_case=0)[1]["pg_held"] == 0
    write(tmp_path / "h.dat", hold_waves(sel_at=60e-6))            # SEL up with no bench clock
    assert run("takeback_post.py", tmp_path / "h.dat", tb_case=0)[1]["pg_held"] == 0
    write(tmp_path / "h.dat", hold_waves(stop=400e-6))             # 38 ring periods after PG: too few
    code, got, _ = run("takeback_post.py", tmp_path / "h.dat", tb_case=0)
    assert code == 0 and got["vout_hold"] is None and got["pg_held"] is None


def test_hold_missing_or_garbled_input_fails(tmp_path):
    assert run("takeback_post.py", tmp_path / "none.dat", tb_case=0)[0] == 2
    waves = hold_waves()
    del waves["v(pg)"]
    write(tmp_path / "h.dat", waves)
    code, got, _ = run("takeback_post.py", tmp_path / "h.dat", tb_case=0)
    assert code == 2 and got == {}
    write(tmp_path / "h.dat", hold_waves())
    assert run("takeback_post.py", tmp_path / "h.dat", tb_case=7)[0] == 2       # no such case
    assert run("takeback_post.py", tmp_path / "h.dat")[0] == 2                  # case not given
