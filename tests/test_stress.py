"""scripts/stress.py: largest terminal-to-terminal voltage of the 1.8 V devices of a run."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "stress.py"


def write_raw(path, names, rows, binary=True, declared_points=None):
    """An ngspice raw file: names[0] is time, the others node voltages; rows is points x vars."""
    rows = np.asarray(rows, dtype=float)
    head = ["Title: test case", "Date: today", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}",
            f"No. Points: {rows.shape[0] if declared_points is None else declared_points}",
            "Variables:"]
    for i, n in enumerate(names):
        head.append(f"\t{i}\t{n}\t{'time' if i == 0 else 'voltage'}")
    with open(path, "wb") as f:
        if binary:
            f.write(("\n".join(head) + "\nBinary:\n").encode())
            f.write(rows.astype("<f8").tobytes())
        else:
            f.write(("\n".join(head) + "\nValues:\n").encode())
            for k, r in enumerate(rows):
                f.write(f" {k}\t{r[0]:.15e}\n".encode())
                for v in r[1:]:
                    f.write(f"\t{v:.15e}\n".encode())


def run(folder, *args):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True,
                          env=env, cwd=ROOT)


def figure(r):
    assert r.returncode == 0, r.stderr
    lines = r.stdout.splitlines()
    assert len(lines) == 2 and lines[0].startswith("vdev_max = ")
    assert "=" not in lines[1]  # the second line is words, not a figure
    return float(lines[0].split("=")[1]), lines[1]


def fails(r, words):
    assert r.returncode != 0
    assert "vdev_max" not in r.stdout
    assert words in r.stderr, r.stderr


# The two-level case: waveforms over t = 0..1 s.
T = np.linspace(0.0, 1.0, 101)
N1 = np.where(T <= 0.7, 0.3 - T, -0.4 + (T - 0.7) * 0.4 / 0.3)
WAVES = {"v(in)": 1.2 * T, "v(vdd)": np.full_like(T, 1.8), "v(xdut.mid)": T,
         "v(xdut.xin.n1)": N1, "v(xdut.hv)": np.full_like(T, -3.0)}


def two_level(tmp_path, drop=None, binary=True):
    shutil.copy(CASES / "stress_two_level.sp", tmp_path / "run.sp")
    shutil.copy(CASES / "stress_cells.spice", tmp_path / "stress_cells.spice")
    names = ["time"] + [n for n in WAVES if n != drop]
    rows = np.column_stack([T] + [WAVES[n] for n in names[1:]])
    write_raw(tmp_path / "stress.raw", names, rows, binary=binary)
    return tmp_path


def test_two_levels_known_answer(tmp_path):
    value, words = figure(run(two_level(tmp_path)))
    assert abs(value - 2.2) < 1e-6
    assert "xdut.xin.xma" in words and "g-s" in words and "700000.000 us" in words
    assert "2 devices" in words  # the 5 V device and the resistor are not counted


def test_ascii_raw_same_answer(tmp_path):
    value, _ = figure(run(two_level(tmp_path, binary=False)))
    assert abs(value - 2.2) < 1e-6


def test_raw_named_on_command_line(tmp_path):
    two_level(tmp_path)
    (tmp_path / "stress.raw").rename(tmp_path / "other.raw")
    value, _ = figure(run(tmp_path, "other.raw"))
    assert abs(value - 2.2) < 1e-6


def unequal(tmp_path, first, second):
    """Two top-level devices: xa with 1.0 V across, xb with 1.5 V across."""
    lines = {"xa": "XA a 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15",
             "xb": "XB 0 b 0 0 sky130_fd_pr__pfet_01v8 w=1 l=0.15"}
    (tmp_path / "run.sp").write_text(
        f"* two devices\n{lines[first]}\n{lines[second]}\n.end\n")
    t = np.linspace(0, 1e-6, 11)
    write_raw(tmp_path / "stress.raw", ["time", "v(a)", "v(b)"],
              np.column_stack([t, 1.0 * t / t[-1], -1.5 * t / t[-1]]))
    return run(tmp_path, "--under", "")


def test_picks_the_larger_in_either_order(tmp_path):
    for order in (("xa", "xb"), ("xb", "xa")):
        value, words = figure(unequal(tmp_path, *order))
        assert abs(value - 1.5) < 1e-9
        assert words.startswith("worst device: xb ")


def ip_and_bench(tmp_path, first, second):
    """The IP's device (under xdut) with 1.0 V across and the bench's own with 1.5 V across."""
    lines = {"ip": "Xdut a 0 cell", "bench": "XCK 0 b 0 0 sky130_fd_pr__pfet_01v8 w=1 l=0.15"}
    (tmp_path / "run.sp").write_text(
        "* the IP and a bench device\n.subckt cell p q\nXM p q q q sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
        f".ends\n{lines[first]}\n{lines[second]}\n.end\n")
    t = np.linspace(0, 1e-6, 11)
    write_raw(tmp_path / "stress.raw", ["time", "v(a)", "v(b)"],
              np.column_stack([t, 1.0 * t / t[-1], -1.5 * t / t[-1]]))


def test_judges_the_ip_alone_in_either_order(tmp_path):
    for order in (("ip", "bench"), ("bench", "ip")):
        ip_and_bench(tmp_path, *order)
        value, words = figure(run(tmp_path))
        assert abs(value - 1.0) < 1e-9 and words.startswith("worst device: xdut.xm ")
        assert "1 devices of 1.8 V checked (those under xdut)" in words
        value, words = figure(run(tmp_path, "--under", ""))
        assert abs(value - 1.5) < 1e-9 and words.startswith("worst device: xck ")


def test_no_ip_device_fails(tmp_path):
    unequal(tmp_path, "xa", "xb")
    fails(run(tmp_path), "under xdut")


def test_answer_does_not_depend_on_chunks(tmp_path, monkeypatch, capsys):
    # Rows are read a few at a time here, so the worst value is met in a later chunk.
    sys.path.insert(0, str(ROOT / "scripts"))
    import stress
    monkeypatch.setattr(stress, "CHUNK_VALUES", 7)
    monkeypatch.setenv("SIGNOFF_DIR", str(two_level(tmp_path)))
    assert stress.main([]) == 0
    out = capsys.readouterr().out.splitlines()
    assert abs(float(out[0].split("=")[1]) - 2.2) < 1e-6 and "700000.000 us" in out[1]


def test_missing_raw_fails(tmp_path):
    two_level(tmp_path)
    (tmp_path / "stress.raw").unlink()
    fails(run(tmp_path), "raw file")


def test_missing_netlist_fails(tmp_path):
    two_level(tmp_path)
    (tmp_path / "run.sp").unlink()
    fails(run(tmp_path), "netlist")


def test_missing_include_fails(tmp_path):
    two_level(tmp_path)
    (tmp_path / "stress_cells.spice").unlink()
    fails(run(tmp_path), "stress_cells.spice")


def test_missing_node_fails(tmp_path):
    fails(run(two_level(tmp_path, drop="v(xdut.xin.n1)")), "xdut.xin.n1")


def test_cut_off_raw_fails(tmp_path):
    raw = two_level(tmp_path) / "stress.raw"
    raw.write_bytes(raw.read_bytes()[:-100])
    fails(run(tmp_path), "cut off")


def test_cut_off_ascii_raw_fails(tmp_path):
    raw = two_level(tmp_path, binary=False) / "stress.raw"
    raw.write_bytes(raw.read_bytes()[:-500])
    fails(run(tmp_path), "cut off")


def test_garbled_header_fails(tmp_path):
    raw = two_level(tmp_path) / "stress.raw"
    raw.write_bytes(raw.read_bytes().replace(b"No. Points: 101", b"No. Points: lots"))
    fails(run(tmp_path), "No. Points")


def test_garbled_values_fail(tmp_path):
    raw = two_level(tmp_path) / "stress.raw"
    data = bytearray(raw.read_bytes())
    data[-8 * 30:-8 * 29] = np.array([np.nan]).tobytes()
    raw.write_bytes(bytes(data))
    fails(run(tmp_path), "garbled")


def test_garbage_file_fails(tmp_path):
    two_level(tmp_path)
    (tmp_path / "stress.raw").write_bytes(bytes(range(256)) * 8)
    fails(run(tmp_path), "garbled")


def test_no_device_fails(tmp_path):
    two_level(tmp_path)
    (tmp_path / "run.sp").write_text("* nothing\nR1 vdd 0 1k\n.end\n")
    fails(run(tmp_path), "no 1.8 V MOS device")


def test_undefined_subcircuit_fails(tmp_path):
    two_level(tmp_path)
    (tmp_path / "run.sp").write_text("* unknown cell\nX1 a b mystery\n.end\n")
    fails(run(tmp_path), "mystery")


def test_real_ngspice_raw(tmp_path):
    """ngspice writes the raw files (binary and ascii) of kit inverters two levels down; the
    figure must equal the largest pair voltage taken from ngspice's own wrdata table."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for this test"
    shutil.copy(CASES / "stress_ngspice.sp", tmp_path / "run.sp")
    r = subprocess.run([ngspice, "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                       timeout=300)
    assert r.returncode == 0 and (tmp_path / "stress.raw").exists(), r.stdout + r.stderr
    d = np.loadtxt(tmp_path / "nodes.txt")
    v = {n: d[:, 2 * i + 1] for i, n in
         enumerate(["in", "out", "vdd", "xdut.b", "xdut.xs1.m", "xdut.xs2.m"])}
    v["0"] = np.zeros(len(d))
    # sky130_fd_sc_hd__inv_1: X0 VGND A Y VNB nfet, X1 VPWR A Y VPB pfet (d g s b)
    expected = 0.0
    for a, y in [("in", "xdut.xs1.m"), ("xdut.xs1.m", "xdut.b"), ("xdut.b", "xdut.xs2.m"),
                 ("xdut.xs2.m", "out")]:
        for dev in (("0", a, y, "0"), ("vdd", a, y, "vdd")):
            for i in range(4):
                for j in range(i + 1, 4):
                    expected = max(expected, np.max(np.abs(v[dev[i]] - v[dev[j]])))
    assert 1.7 < expected < 2.5
    for raw in ("stress.raw", "stress_ascii.raw"):
        value, words = figure(run(tmp_path, raw))
        assert abs(value - expected) < 2e-6, (raw, value, expected)
        assert "8 devices" in words


# --takeback (benches/stress_takeback.sp): the window from 0 to 100 us, t_clk 5 us, tev 20 us. PG
# low until 3 us (it rises on the ring before the bench clock starts), high to 50.0 us, low from
# 50.1 us: PG crosses VOUT / 2 at 50.05 us, 30.05 us after tev. RING_STOP low until 8.0 us, high
# from 8.1 us (it crosses at 8.05 us, 3.05 us after t_clk) to 50.0 us, low from 50.1 us. RING_LS
# (0 / 1.7 V) rises at 10 us (before the fall: not counted), then at 61, 63, ..., 99 us (20 rising
# edges) and falls at 11, 62, 64, ..., 98 us (19 after the fall), ending high. The IP's one device
# sees node a: 1.25 t / 100 us (1.25 V at the end, in the takeback's part from tev - 10 us = 10 us
# on), with a 1.6 V bump at 7 us, in the handover's part (before tev) alone.
TB_T = np.round(np.linspace(0.0, 100e-6, 1001), 12)


def tb_waves():
    us = TB_T * 1e6
    high = np.full_like(TB_T, 1.7)
    pg = np.where((us >= 3.0 - 1e-9) & (us <= 50.0 + 1e-9), 1.7, 0.0)
    stop = np.where((us >= 8.1 - 1e-9) & (us <= 50.0 + 1e-9), 1.7, 0.0)
    ring = np.where((us >= 10.05) & (us < 11.05), 1.7, 0.0)
    late = (us > 60.05) & (np.mod(us - 60.05, 2.0) >= 1.0)
    ring = np.where(late, 1.7, ring)
    a = np.where(np.abs(us - 7.0) < 1e-6, 1.6, 1.25 * TB_T / TB_T[-1])
    return {"v(a)": a, "v(pg)": pg, "v(vout)": high, "v(xdut.ring_stop)": stop,
            "v(xdut.ring_ls)": ring, "v(xdut.vmax)": high, "v(ntclk)": np.full_like(TB_T, 5e-6),
            "v(ntev)": np.full_like(TB_T, 20e-6)}


def takeback_case(tmp_path, change=None, drop=None):
    (tmp_path / "run.sp").write_text(
        "* one IP device\n.subckt cell p q\nXM p q q q sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
        ".ends\nXdut a 0 cell\n.end\n")
    waves = tb_waves()
    if change:
        change(waves)
    names = ["time"] + [n for n in waves if n != drop]
    write_raw(tmp_path / "stress.raw", names,
              np.column_stack([TB_T] + [waves[n] for n in names[1:]]))
    return run(tmp_path, "--takeback")


def tb_fails(r, words):
    assert r.returncode != 0 and "vdev_max" not in r.stdout and "pg_fall_us" not in r.stdout
    assert words in r.stderr, r.stderr


def test_takeback_known_answer(tmp_path):
    r = takeback_case(tmp_path)
    assert r.returncode == 0, r.stderr
    lines = r.stdout.splitlines()
    assert len(lines) == 7 and lines[0].startswith("vdev_max = ")
    assert abs(float(lines[0].split("=")[1]) - 1.25) < 1e-6  # the takeback's part: not the bump
    assert "100.000 us" in lines[1]
    assert lines[2].startswith("vdev_handover = ")
    assert abs(float(lines[2].split("=")[1]) - 1.6) < 1e-6  # the bump, before tev
    assert "7.000 us" in lines[3] and "in the handover" in lines[3]
    assert lines[4] == "pg_fall_us = 30.050"  # a falling edge, from tev (not from 0: 50.050)
    assert lines[5] == "ring_edges = 20"  # rising edges after the fall (falling ones: 19)
    assert lines[6] == "handover_us = 3.050"  # RING_STOP's rise, from t_clk (not from 0: 8.050)


def test_takeback_parts_in_either_order(tmp_path):
    """The bump moved after tev - 10 us belongs to the takeback's part, and the handover's part
    then reads the ramp's last point before tev (1.25 x 19.9 / 100)."""
    def late_bump(w):
        us = TB_T * 1e6
        w["v(a)"] = np.where(np.abs(us - 70.0) < 1e-6, 1.6, 1.25 * TB_T / TB_T[-1])
    r = takeback_case(tmp_path, late_bump)
    assert r.returncode == 0, r.stderr
    lines = r.stdout.splitlines()
    assert abs(float(lines[0].split("=")[1]) - 1.6) < 1e-6 and "70.000 us" in lines[1]
    assert abs(float(lines[2].split("=")[1]) - 1.25 * 0.199) < 1e-6 and "19.900 us" in lines[3]


def test_takeback_without_the_option_prints_two_lines(tmp_path):
    takeback_case(tmp_path)
    value, _ = figure(run(tmp_path))
    assert abs(value - 1.6) < 1e-6  # the whole window


def test_takeback_pg_never_falls_fails(tmp_path):
    def keep_pg(w):
        w["v(pg)"] = np.where(TB_T * 1e6 >= 3.0 - 1e-9, 1.7, 0.0)
    tb_fails(takeback_case(tmp_path, keep_pg), "PG did not fall")


def test_takeback_pg_fell_before_tev_fails(tmp_path):
    def early(w):
        w["v(pg)"] = np.where((TB_T > 12e-6) & (TB_T < 14e-6), 0.0, w["v(pg)"])
    tb_fails(takeback_case(tmp_path, early), "PG was low between the bench clock's start and tev")


def test_takeback_pg_low_at_t_clk_fails(tmp_path):
    def late_pg(w):
        w["v(pg)"] = np.where(TB_T < 6e-6, 0.0, w["v(pg)"])
    tb_fails(takeback_case(tmp_path, late_pg), "PG was low between the bench clock's start")


def test_takeback_not_on_the_ring_at_t_clk_fails(tmp_path):
    def early_stop(w):
        w["v(xdut.ring_stop)"] = np.where(TB_T * 1e6 <= 50.0 + 1e-9, 1.7, 0.0)
    tb_fails(takeback_case(tmp_path, early_stop), "RING_STOP was high at t_clk")


def test_takeback_not_handed_over_fails(tmp_path):
    def no_stop(w):
        w["v(xdut.ring_stop)"] = np.zeros_like(TB_T)
    tb_fails(takeback_case(tmp_path, no_stop), "RING_STOP was low at tev")


def test_takeback_ring_silent_fails(tmp_path):
    def one_edge(w):
        w["v(xdut.ring_ls)"] = np.where(TB_T * 1e6 < 62.0, w["v(xdut.ring_ls)"], 1.7)
    tb_fails(takeback_case(tmp_path, one_edge), "1 rising RING_LS edges")


def test_takeback_tev_outside_window_fails(tmp_path):
    def late(w):
        w["v(ntev)"] = np.full_like(TB_T, 150e-6)
    tb_fails(takeback_case(tmp_path, late), "does not hold t_clk")


def test_takeback_t_clk_before_window_fails(tmp_path):
    def early(w):
        w["v(ntclk)"] = np.full_like(TB_T, -1e-6)
    tb_fails(takeback_case(tmp_path, early), "does not hold t_clk")


def test_takeback_t_clk_after_tev_fails(tmp_path):
    def swapped(w):
        w["v(ntclk)"], w["v(ntev)"] = w["v(ntev)"], w["v(ntclk)"]
    tb_fails(takeback_case(tmp_path, swapped), "does not hold t_clk")


def test_takeback_missing_node_fails(tmp_path):
    tb_fails(takeback_case(tmp_path, drop="v(xdut.ring_ls)"), "xdut.ring_ls")


def test_takeback_missing_t_clk_fails(tmp_path):
    tb_fails(takeback_case(tmp_path, drop="v(ntclk)"), "ntclk")


def test_takeback_garbled_values_fail(tmp_path):
    def nan(w):
        w["v(pg)"] = w["v(pg)"].copy()
        w["v(pg)"][700] = np.nan
    tb_fails(takeback_case(tmp_path, nan), "not finite")
