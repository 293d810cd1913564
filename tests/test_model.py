"""model/: the cascaded loss model, its parameter file, its command line and its sweep."""
import copy
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

import model  # noqa: E402
from model import (NoSolution, ParamsError, cascade, check_params, load_params, solve,  # noqa: E402
                   worst_error_pct)
from model.__main__ import main as model_main  # noqa: E402

VIN, ILOAD, FSW = 0.40, 1e-6, 250e3
TIGHT = 1e-9                            # relative: solver precision, far below any factor of 2
# R_CL of the test files (C_L 400 pF, three 270 pF flying capacitors: C_s 90 pF) at FSW, by hand:
# (1/400p - 1/490p) / (8 x 250 kHz) = 229.6 Ohm.
R_CL_SSL = (1 / 400e-12 - 1 / 490e-12) / (8 * FSW)


def case(name):
    return load_params(CASES / ("model_%s.json" % name))


def raw(name):
    return json.loads((CASES / ("model_%s.json" % name)).read_text())


def figures(stdout):
    figs = {}
    for line in stdout.splitlines():
        name, _, val = line.partition(" = ")
        figs[name] = float(val)
    return figs


def cli(*args):
    """python3 -m model ARGS in a process of its own: (exit code, figures, standard error)."""
    p = subprocess.run([sys.executable, "-m", "model", *map(str, args)], capture_output=True,
                       text=True, cwd=ROOT)
    return p.returncode, figures(p.stdout), p.stderr


def cli_here(capsys, *args):
    """The same command line, run in this process (faster)."""
    rc = model_main([str(a) for a in args])
    out = capsys.readouterr()
    return rc, figures(out.out), out.err


# --- known answers ---------------------------------------------------------------------------

@pytest.mark.parametrize("vin", [0.35, 0.40, 0.45])
def test_ideal_limit(vin):
    # No load, no plate parasitic, no drive, 1 mOhm switches: the ideal 1:4 transformer.
    r = solve(case("ideal"), vin=vin, iload=0.0, fsw=FSW)
    assert r["vout"] == pytest.approx(4 * vin, rel=1e-12)
    assert r["pin"] == 0.0 and math.isnan(r["eff"])
    # 1 nA of load moves Vout by the output resistance only: 3/(C f) + R_CL + 16 R_1.
    r = solve(case("ideal"), vin=vin, iload=1e-9, fsw=FSW)
    r_out = 3 / (270e-12 * FSW) + R_CL_SSL + 16 * 520.8333333333334
    assert 4 * vin - r["vout"] == pytest.approx(1e-9 * r_out, rel=1e-6)


def test_ssl_alone():
    # R_on ~ 0, Cp = 0: Vout = 4 Vin - (3/(C f) + R_CL + 16 R_1) I_out, I_out = I_load + I_drv.
    r = solve(case("ssl"), vin=VIN, iload=ILOAD, fsw=FSW)
    i_drv = 20e-9 + 0.35e-12 * FSW                          # 107.5 nA
    i_out = ILOAD + i_drv
    r_ssl = 1 / (270e-12 * FSW)                             # 14.815 kOhm a stage
    r_cl = R_CL_SSL                                         # 231 Ohm
    r_1 = 520.8333333333334                                 # the file's source resistance
    assert r["r_ssl"] == pytest.approx([r_ssl] * 3, rel=TIGHT)
    assert r["r_cl"] == pytest.approx(r_cl, rel=TIGHT)
    assert r["r_1"] == pytest.approx(r_1, rel=TIGHT)
    assert r["r_1_out"] == pytest.approx(16 * r_1, rel=TIGHT)
    assert r["i_drv"] == pytest.approx(i_drv, rel=TIGHT)
    assert r["r_p"] == [math.inf] * 3
    vout = 4 * VIN - (3 * r_ssl + r_cl + 16 * r_1) * i_out  # 1.5403 V
    assert r["vout"] == pytest.approx(vout, rel=TIGHT)
    assert abs(r["mismatch"]) < 1e-12
    q = i_out / FSW
    assert r["ripple_pp"] == pytest.approx(q / 2 * (1 / 400e-12 + 1 / 490e-12), rel=TIGHT)  # 10.0 mV
    assert r["pin"] == pytest.approx(VIN * 4 * i_out, rel=TIGHT)
    assert r["eff"] == pytest.approx(vout * ILOAD / (VIN * 4 * i_out), rel=TIGHT)
    assert not r["ron_clamped"] and not r["drive_clamped"]


def test_fsl_alone():
    # 1 F capacitors: R_o,k = R_FSL,k = 2 sum of stage k's R_on (a_r = 1).
    r = solve(case("fsl"), vin=VIN, iload=ILOAD, fsw=FSW)
    assert r["r_fsl"] == pytest.approx([2 * 5000, 2 * 1000, 2 * 500], rel=TIGHT)
    assert r["r_o"] == pytest.approx([10000, 2000, 1000], rel=1e-9)
    assert r["vout"] == pytest.approx(4 * VIN - 13000 * ILOAD, rel=TIGHT)
    # C_L = 1 F and C_s = 1/3 F: q/2 (1 + 3/4)
    assert r["ripple_pp"] == pytest.approx(ILOAD / FSW / 2 * 1.75, rel=TIGHT)


def test_quadrature():
    # Stage k with R_SSL,k and R_FSL,k of one size: R_o,k = sqrt(2) times either, not twice.
    p = raw("fsl")
    p["c_st_f"] = [1 / (10000 * FSW), 1 / (2000 * FSW), 1 / (1000 * FSW)]
    r = solve(p, vin=VIN, iload=ILOAD, fsw=FSW)
    assert r["r_ssl"] == pytest.approx(r["r_fsl"], rel=TIGHT)
    assert r["r_o"] == pytest.approx([math.sqrt(2) * x for x in (10000, 2000, 1000)], rel=TIGHT)
    assert r["vout"] == pytest.approx(4 * VIN - math.sqrt(2) * 13000 * ILOAD, rel=TIGHT)


def test_known_rp():
    # model_fsl.json's switches (R_o = 10k, 2k, 1k) and 30 pF on capacitor 2 alone:
    #   g = f Cp (2 Vin)^2 = 4.8 uW, R_p(2) = Vout^2 / g at node 2, below R_o,3:
    #   Vout + R_o,3 I + (R_o,1 + R_o,2)(I + g (Vout + R_o,3 I) / Vout^2) = 4 Vin
    #   V^3 - 1.587 V^2 + 0.0576 V + 5.76e-5 = 0: roots 1.549810, 0.038164 and < 0.
    r = solve(case("rp"), vin=VIN, iload=ILOAD, fsw=FSW)
    assert r["vout"] == pytest.approx(1.5498102, abs=1e-7)
    roots = np.roots([1, -(4 * VIN - 13000 * ILOAD), 12000 * 4.8e-6, 12000 * 4.8e-6 * 1000 * ILOAD])
    assert r["vout"] == pytest.approx(max(roots.real), rel=TIGHT)   # the upper root, not 0.038 V
    g = FSW * 30e-12 * (2 * VIN) ** 2
    assert r["r_p"][0] == math.inf and r["r_p"][2] == math.inf
    assert r["r_p"][1] == pytest.approx(r["vout"] ** 2 / g, rel=TIGHT)
    i_shunt = (r["vout"] + 1000 * ILOAD) * g / r["vout"] ** 2
    assert r["i_stage"] == pytest.approx([ILOAD + i_shunt, ILOAD + i_shunt, ILOAD], rel=TIGHT)
    assert r["pin"] == pytest.approx(VIN * 4 * (ILOAD + i_shunt), rel=TIGHT)


def test_rp_takes_k_squared():
    # The same shunt on capacitor 3 costs (3/2)^2 as much power and sits below R_o,3 too.
    p = raw("rp")
    p["cp_f"] = [0.0, 0.0, 30e-12]
    r = solve(p, vin=VIN, iload=ILOAD, fsw=FSW)
    g = FSW * 30e-12 * (3 * VIN) ** 2
    v = r["vout"]
    assert v + 13000 * (ILOAD + v * g / v ** 2) == pytest.approx(4 * VIN, rel=TIGHT)
    assert v < solve(case("rp"), vin=VIN, iload=ILOAD, fsw=FSW)["vout"] - 0.01


def test_upper_root_is_taken():
    # With plate parasitics the mismatch also rises towards Vout = 0; the answer is the upper root.
    p = case("plausible")
    r = solve(p, vin=VIN, iload=ILOAD, fsw=FSW)
    above = np.linspace(r["vout"] * (1 + 1e-6), 4 * VIN, 200)
    assert all(cascade(p, VIN, ILOAD, FSW, v)["mismatch"] > 0 for v in above)
    assert cascade(p, VIN, ILOAD, FSW, 0.9 * r["vout"])["mismatch"] < 0
    assert cascade(p, VIN, ILOAD, FSW, 1e-3)["mismatch"] > 0


def test_narrow_dip_between_grid_points(monkeypatch):
    # Just below the heaviest load (19.07 uA here) the mismatch is below 0 only on a short span
    # around 0.33 V; a 6-point grid (0.267, 0.533, ... V) misses it and the minimum search must
    # find it.
    p, heavy = case("plausible"), 19.06e-6
    fine = solve(p, vin=VIN, iload=heavy, fsw=FSW)["vout"]
    monkeypatch.setattr(model.wold_model, "GRID", 6)
    grid = 4 * VIN * np.arange(1, 7) / 6
    assert all(cascade(p, VIN, heavy, FSW, v)["mismatch"] > 0 for v in grid)
    assert solve(p, vin=VIN, iload=heavy, fsw=FSW)["vout"] == pytest.approx(fine, rel=TIGHT)


# --- self-consistency: R_on and the drive at VMAX = Vout (R2) -------------------------------------

def test_ron_self_consistent():
    # Each R_on = 10k - 4k VMAX, all ten alike: R_o,total = 20 R_on = 200k - 80k Vout, so
    # Vout = 4 Vin - (200k - 80k Vout) I  ->  Vout = (1.6 - 0.2) / (1 - 0.08) = 1.521739 V.
    r = solve(case("selfcons"), vin=VIN, iload=ILOAD, fsw=FSW)
    assert r["vout"] == pytest.approx(1.4 / 0.92, rel=TIGHT)
    assert r["ron"]["tg12"] == pytest.approx(10000 - 4000 * r["vout"], rel=TIGHT)
    assert not r["ron_clamped"]
    # Falling with VMAX: above the answer with R_on held at its value at VMAX = Vin, below the
    # answer with R_on held at its value at VMAX = 4 Vin.
    for vmax, sign in ((VIN, 1), (4 * VIN, -1)):
        p = raw("selfcons")
        for s in model.SWITCHES:
            p["ron"][s] = [10000 - 4000 * vmax] * 2
        assert sign * (r["vout"] - solve(p, vin=VIN, iload=ILOAD, fsw=FSW)["vout"]) > 1e-3


def test_ron_outside_table_holds_and_says():
    # The same line known from 0.2 to 1.0 V only: at Vout > 1 V, R_on holds 6 kOhm, flagged.
    p = raw("selfcons")
    p["ron"]["vmax_v"] = [0.2, 1.0]
    for s in model.SWITCHES:
        p["ron"][s] = [9200.0, 6000.0]
    r = solve(p, vin=VIN, iload=ILOAD, fsw=FSW)
    assert r["vout"] == pytest.approx(4 * VIN - 20 * 6000 * ILOAD, rel=TIGHT)
    assert r["ron_clamped"]


def test_drive_self_consistent():
    # i_static = 20 nA/V x VMAX, q_cycle = 0.4 pC/V x VMAX: I_drv = 120 nA/V x Vout at 250 kHz.
    # Vout = 4 Vin - R (I + k Vout)  ->  Vout = (4 Vin - R I) / (1 + R k), R = 57.78 kOhm.
    p = raw("ssl")
    p["drive"] = {"vmax_v": [0.0, 2.0], "q_cycle_c": [0.0, 0.8e-12], "i_static_a": [0.0, 40e-9]}
    r = solve(p, vin=VIN, iload=ILOAD, fsw=FSW)
    big_r = 3 / (270e-12 * FSW) + R_CL_SSL + 16 * 520.8333333333334
    k = 20e-9 + 0.4e-12 * FSW
    assert r["vout"] == pytest.approx((4 * VIN - big_r * ILOAD) / (1 + big_r * k), rel=TIGHT)
    assert r["i_drv"] == pytest.approx(k * r["vout"], rel=TIGHT)
    assert not r["drive_clamped"]


def test_heavy_load_has_no_solution():
    with pytest.raises(NoSolution):
        solve(case("plausible"), vin=VIN, iload=20e-6, fsw=FSW)
    with pytest.raises(NoSolution):
        solve(case("plausible"), vin=VIN, iload=ILOAD, fsw=1e3)     # R_SSL = 11 MOhm


@pytest.mark.parametrize("kw", [{"vin": 0.0}, {"vin": -0.4}, {"fsw": 0.0}, {"iload": -1e-6},
                                {"fsw": math.nan}])
def test_bad_condition_is_refused(kw):
    args = {"vin": VIN, "iload": ILOAD, "fsw": FSW, **kw}
    with pytest.raises(ValueError):
        solve(case("plausible"), **args)


# --- the worst of the model's errors -------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_in_either_order(order):
    pairs = [(1.0, 1.1), (2.0, 1.6), (1.5, 1.5)][::order]  # 9.09 %, 25 % (of tr, not 20 % of model)
    assert worst_error_pct(pairs) == pytest.approx(25.0, rel=1e-12)
    below = [(0.9, 1.0), (1.04, 1.0)][::order]              # model below tr counts as much
    assert worst_error_pct(below) == pytest.approx(10.0, rel=1e-12)


@pytest.mark.parametrize("pairs", [[], [(1.0, 0.0)], [(math.nan, 1.0)], [(1.0, math.inf)]])
def test_worst_error_refuses_what_it_cannot_compare(pairs):
    with pytest.raises(ValueError):
        worst_error_pct(pairs)


# --- the parameter file --------------------------------------------------------------------------

def test_plausible_case_loads():
    p = case("plausible")
    assert p["c_st_f"] == [270e-12] * 3 and p["corner"] == "tt"
    assert "not a measurement" in p["generated_by"]
    r = solve(p, vin=VIN, iload=ILOAD, fsw=FSW)
    assert 1.2 < r["vout"] < 1.6 and 0.2 < r["eff"] < 0.7


def _set(path, value):
    def edit(p):
        *head, last = path
        for key in head:
            p = p[key]
        if value is DELETE:
            del p[last]
        else:
            p[last] = value
    return edit


DELETE = object()
GARBLES = {
    "missing_cp": _set(["cp_f"], DELETE),
    "missing_switch": _set(["ron", "tg23"], DELETE),
    "missing_drive_key": _set(["drive", "q_cycle_c"], DELETE),
    "unknown_key": _set(["c_st"], [270e-12] * 3),
    "short_cst": _set(["c_st_f"], [270e-12] * 2),
    "long_cp": _set(["cp_f"], [2.3e-12] * 4),
    "short_ron": _set(["ron", "top1"], [400.0] * 6),
    "short_drive": _set(["drive", "i_static_a"], [20e-9] * 3),
    "text_value": _set(["r_src_ohm"], "91R"),
    "null_value": _set(["c_st_f"], [270e-12, None, 270e-12]),
    "bool_value": _set(["c_load_f"], True),
    "list_for_number": _set(["r_src_ohm"], [91.0]),
    "zero_cst": _set(["c_st_f"], [270e-12, 0.0, 270e-12]),
    "negative_rsrc": _set(["r_src_ohm"], -1.0),
    "zero_cload": _set(["c_load_f"], 0.0),
    "negative_cp": _set(["cp_f"], [2.3e-12, -1e-15, 2.3e-12]),
    "zero_ron": _set(["ron", "bot2"], [400.0, 300.0, 200.0, 0.0, 150.0, 120.0, 100.0]),
    "negative_ron": _set(["ron", "out"], [-400.0] * 7),
    "flat_vmax": _set(["ron", "vmax_v"], [0.6, 0.8, 1.0, 1.0, 1.4, 1.6, 1.8]),
    "falling_vmax": _set(["drive", "vmax_v"], [1.8, 1.4, 1.1, 0.8]),
    "empty_vmax": _set(["drive", "vmax_v"], []),
    "negative_charge": _set(["drive", "q_cycle_c"], [2.2e-13, -2.9e-13, 3.5e-13, 4.4e-13]),
    "empty_corner": _set(["corner"], ""),
    "ron_not_object": _set(["ron"], [1.0, 2.0]),
}


@pytest.mark.parametrize("name", sorted(GARBLES))
def test_garbled_parameters_fail(tmp_path, capsys, name):
    p = raw("plausible")
    GARBLES[name](p)
    with pytest.raises(ParamsError):
        check_params(copy.deepcopy(p))
    path = tmp_path / "params.json"
    path.write_text(json.dumps(p))
    with pytest.raises(ParamsError):
        load_params(path)
    rc, figs, err = cli_here(capsys, path, "--vin", VIN, "--iload", ILOAD, "--fsw", FSW)
    assert rc == 2 and "vout" not in figs and "model:" in err


@pytest.mark.parametrize("text", ["", "not json", "[1, 2, 3]",
                                  (CASES / "model_plausible.json").read_text().replace(
                                      "2.3e-12, 2.3e-12, 2.3e-12", "2.3e-12, NaN, 2.3e-12")])
def test_garbled_text_fails(tmp_path, text):
    path = tmp_path / "params.json"
    path.write_text(text)
    with pytest.raises(ParamsError):
        load_params(path)


@pytest.mark.parametrize("name", ["model_garbled.json", "model_badvalue.json",
                                  "model_no_such_file.json", "seq2spice_small.json"])
def test_bad_parameter_file_fails(capsys, name):
    with pytest.raises(ParamsError):
        load_params(CASES / name)
    rc, figs, err = cli_here(capsys, CASES / name, "--vin", VIN, "--iload", ILOAD,
                             "--fsw", FSW)
    assert rc == 2 and "vout" not in figs and "model:" in err


# --- the command line and the sweep -----------------------------------------------------------

def test_command_line():
    rc, f, err = cli(CASES / "model_ssl.json", "--vin", "0.40", "--iload", "1e-6", "--fsw", "250e3")
    assert rc == 0, err
    r = solve(case("ssl"), vin=VIN, iload=ILOAD, fsw=FSW)
    assert f["vout"] == pytest.approx(r["vout"], rel=1e-5)
    assert f["ripple_mv"] == pytest.approx(1e3 * r["ripple_pp"], rel=1e-5)
    assert f["eff_pct"] == pytest.approx(100 * r["eff"], rel=1e-5)
    assert f["r_ssl2_ohm"] == pytest.approx(14814.8, rel=1e-5)
    assert f["r_cl_ohm"] == pytest.approx(R_CL_SSL, rel=1e-5)
    assert f["r_1_ohm"] == pytest.approx(520.833, rel=1e-5)
    assert f["r_1_out_ohm"] == pytest.approx(8333.33, rel=1e-5)
    assert f["i_drv_na"] == pytest.approx(107.5, rel=1e-5)
    assert f["r_p3_ohm"] == math.inf
    assert f["drive_clamped"] == 0 and f["ron_clamped"] == 0
    for k in (1, 2, 3):
        assert {"r_fsl%d_ohm" % k, "r_o%d_ohm" % k, "r_p%d_ohm" % k} <= set(f)


def test_command_line_no_solution():
    rc, f, err = cli(CASES / "model_plausible.json", "--vin", "0.40", "--iload", "20e-6",
                     "--fsw", "250e3")
    assert rc == 1 and "vout" not in f and "too heavy" in err


def test_sweep(tmp_path):
    png, table = tmp_path / "sweep.png", tmp_path / "sweep.csv"
    p = subprocess.run([sys.executable, "-m", "model.sweep", str(CASES / "model_plausible.json"),
                        "--png", str(png), "--csv", str(table)], capture_output=True, text=True,
                       cwd=ROOT)
    assert p.returncode == 0, p.stderr
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    rows = table.read_text().splitlines()
    assert len(rows) == 1 + 2 * (41 + 31)
    first = dict(zip(rows[0].split(","), rows[1].split(",")))
    assert first["sweep"] == "fsw" and float(first["fsw_hz"]) == pytest.approx(1e3)
    assert first["status"] == "no solution" and first["vout_v"] == ""   # 1 uA at 1 kHz
    at = [dict(zip(rows[0].split(","), r.split(","))) for r in rows[1:]]
    point = [r for r in at if r["sweep"] == "load" and r["vin_v"] == "0.4"
             and float(r["iload_a"]) == pytest.approx(1e-6)]
    assert len(point) == 1
    assert float(point[0]["vout_v"]) == pytest.approx(
        solve(case("plausible"), vin=VIN, iload=ILOAD, fsw=FSW)["vout"], rel=1e-9)


def test_sweep_missing_params_fails(tmp_path):
    p = subprocess.run([sys.executable, "-m", "model.sweep", str(CASES / "model_no_such_file.json"),
                        "--png", str(tmp_path / "s.png"), "--csv", str(tmp_path / "s.csv")],
                       capture_output=True, text=True, cwd=ROOT)
    assert p.returncode != 0 and not (tmp_path / "s.png").exists()


def _paper_vout(params, fsw, vin=0.3, r_load=10e6):
    """VOUT of the Section IV-B converter into its 10 MOhm load (the load current iterated)."""
    vout = 0.05
    for _ in range(60):
        vout = solve(params, vin, vout / r_load, fsw)["vout"]
    return vout


def test_paper_section_ivb_reading_of_cp():
    """The original's C_p = 28 pF (Section IV-B), whose model cuts the boost ratio from 4 to about 3
    at 0.3 V: read as the three capacitors together (9.33 pF each) the model gives a ratio near 3;
    read as 28 pF on each capacitor it has no operating point (datasheet, port section)."""
    together = case("paper_ivb")
    for fsw in (100e3, 1e6):
        ratio = _paper_vout(together, fsw) / 0.3
        assert 2.9 < ratio < 3.2, (fsw, ratio)
    none = copy.deepcopy(raw("paper_ivb"))
    none["cp_f"] = [0.0, 0.0, 0.0]
    assert _paper_vout(check_params(none), 1e6) / 0.3 > 3.9
    each = copy.deepcopy(raw("paper_ivb"))
    each["cp_f"] = [28e-12] * 3
    for fsw in (1e3, 1e4, 1e5, 1e6, 5e6):
        with pytest.raises(NoSolution):
            _paper_vout(check_params(each), fsw)
