"""Known-answer tests of scripts/takeback_post.py (the takeback bench, R6).

Each test writes a waveform file as ngspice's wrdata gives it, with answers known by construction:
the sequencer hands over as rtl/sequencer.sv does (test_post.sequence), the bench clock sticks at
tev = 150 us, PG falls 30 us later with the sequencer's outputs, the ring restarts 12 us after that
and PG rises again at 260 us.
"""

import numpy as np
import pytest

from test_post import NS, ramps, run, sequence, write

TEV, FALL, RESTART, AGAIN = 150e-6, 180e-6, 192e-6, 260e-6
RING = 24e-6


def takeback_waves(stuck_high=True, sel_stays=False, dips=(1.2, 1.3), again=True, tev=TEV):
    t = np.unique(np.concatenate([np.linspace(0, 450e-6, 90001), TEV + np.linspace(-1e-6, 1e-6, 401)]))
    w = sequence(t, 14e-6, 40e-6, 1.5)
    after_ev, after_fall = t >= TEV, t >= FALL
    w["v(bench_clk)"] = np.where(after_ev, 1.5 if stuck_high else 0.0, w["v(bench_clk)"])
    w["v(xdut.seq_clk)"] = np.where(after_ev, w["v(bench_clk)"], w["v(xdut.seq_clk)"])
    down = ramps(t, [(FALL, False)], 0.0, 1.0)                  # 1 before FALL, 0 after
    for name in ("v(xdut.seq_clk)", "v(xdut.ring_stop)") + (() if sel_stays else ("v(xdut.sel)",)):
        w[name] = w[name] * down
    w["v(pg)"] = w["v(pg)"] * down + (ramps(t, [(AGAIN, True)], 0.0, 1.0) * 1.5 if again else 0.0)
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
        code, got, _ = run("takeback_post.py", tmp_path / "k.dat")
        assert code == 0
        assert got["handed"] == 1 and got["seq_faults"] == 0
        assert got["pg_fall_us"] == pytest.approx(30, abs=0.01)
        assert got["ring_restart_us"] == pytest.approx(42, abs=0.01)
        assert got["vout_least"] == pytest.approx(1.2, abs=1e-3)
        assert got["pg_rise_again"] == 1


def test_takeback_least_vout_in_both_orders(tmp_path):
    for dips in ((1.2, 1.3), (1.3, 1.2)):
        write(tmp_path / "k.dat", takeback_waves(dips=dips))
        assert run("takeback_post.py", tmp_path / "k.dat")[1]["vout_least"] == pytest.approx(1.2, abs=1e-3)


def test_takeback_misses(tmp_path):
    write(tmp_path / "k.dat", takeback_waves(again=False))          # PG stays low
    code, got, _ = run("takeback_post.py", tmp_path / "k.dat")
    assert got["pg_rise_again"] == 0 and got["pg_fall_us"] == pytest.approx(30, abs=0.01)
    write(tmp_path / "k.dat", takeback_waves(sel_stays=True))       # SEL not reset with PG
    code, got, _ = run("takeback_post.py", tmp_path / "k.dat")
    assert code == 0 and got["seq_faults"] >= 1 and got["pg_fall_us"] is None
    write(tmp_path / "k.dat", takeback_waves(tev=30e-6))            # event before the handover
    code, got, _ = run("takeback_post.py", tmp_path / "k.dat")
    assert got["handed"] == 0 and got["pg_fall_us"] is None


def test_takeback_missing_or_garbled_input_fails(tmp_path):
    code, got, _ = run("takeback_post.py", tmp_path / "none.dat")
    assert code == 2 and got == {}
    waves = takeback_waves()
    del waves["v(ntev)"]
    write(tmp_path / "k.dat", waves)
    code, got, _ = run("takeback_post.py", tmp_path / "k.dat")
    assert code == 2 and got == {}
    (tmp_path / "g.dat").write_text("time v(vout)\n0 1.5\nx y\n")
    assert run("takeback_post.py", tmp_path / "g.dat")[0] == 2
