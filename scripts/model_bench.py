#!/usr/bin/env python3
"""The loss model's command bench: block simulations give the model its parameters, the model
(model/) gives Vout, and a transistor reference gives Vout at the same points (row model_agree;
review findings R1 and R2).

    python3 scripts/model_bench.py            (run by signoff: bench "model", cells power_stage and
                                               clock_gen; $SIGNOFF_HEADER, $SIGNOFF_NETLIST,
                                               $SIGNOFF_DIR, $SIGNOFF_VDD set; the load from
                                               $SIGNOFF_ILOAD, default 1 uA)

Every parameter is simulated here, at the run's corner, on the netlists signoff supplies (power_stage
as its Magic extraction, clock_gen as its schematic):
  1. caps    (ac, 1 MHz): C_ST of each flying capacitor (one plate driven, the other held), Cp of
             each capacitor's two plates to everything else (both driven alike: wiring, junctions,
             gate overlap of the switches, with the switches off at their parallel-phase bias), the
             stage's input capacitance C_IN and the bench load's 400 pF MIM.
  2. ron     (op): each of the ten switches in place, at its own terminal voltages of its phase
             (parallel: TOPk at VIN, BOTk at 0; series: BOT1 at VIN, TOPk and BOT(k+1) at (k+1) VIN,
             TOP3 at VOUT), gates at VMAX or 0, VMAX = VOUT on a grid: R_on = dV / dI for a 5 mV
             step of the switch's far node (the leakage of the switches that are off cancels).
  3. drive   (tran): clock_gen driving the stage's gates on the bench clock, SEL and POR_OK high
             from a kit tie cell; its mean current from VOUT at 250 kHz and 1 MHz gives the charge
             per cycle and the static current, at each VMAX of a grid.
R_1 is the reference's source resistance: its hold of the input (100 Ohm) in parallel with the
cell's series resistance (read from benches/photodiode.inc).
The parameters go to params.json in the run folder (model/ reads them); the model solves Vout with
R_on(VMAX = Vout) self-consistently at 20 kHz, 250 kHz and 2 MHz.
  4. tr      (tran, two passes each, as the steady bench's light sizing, R10): power_stage and
             clock_gen on the bench clock with SEL tied high, the photodiode cell and the load, at the
             three frequencies, each starting from .ic at the model's Vout (R14); Vout is the mean
             over the last whole periods.
Prints, "name = number":
  ron_<switch>_ohm    each switch's R_on at VMAX = the model's Vout at 250 kHz (R1)
  ron_max_ohm         the largest of them
  cst_pf, cp_pf (worst stage), cin_pf, cload_pf, qdrv_pc (charge a cycle at the model's Vout)
  vout_model_20k, vout_tr_20k, err_20k_pct, and the same for 250k and 2m
  vin_tr_<f>          the reference's mean VIN (must be within 5 mV of the condition)
  err_pct             the worst of the three |model - tr| / tr; no value (and no vout_model_<f>)
                      where the model finds no operating point that carries the load
Exits non-zero when a simulation fails, a value is missing, or the reference's input is off.
"""
import json
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import NoSolution, load_params, solve, worst_error_pct  # noqa: E402

KIT_HD = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
KIT_CELLS = ["sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_4"]
SPICEINIT = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
             "set ngbehavior=hsa\n")
# VMAX grid of the R_on and drive tables (V): from below the 20 kHz point to the device rating.
VMAX_RON = [0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8]
VMAX_DRV = [0.8, 1.1, 1.4, 1.8]
FREQS = [("20k", 20e3), ("250k", 250e3), ("2m", 2e6)]
DSTEP = 5e-3
# The reference's hold of the input (Ohm).
RHOLD = 100.0
SWITCHES = ["top1", "top2", "top3", "bot1", "bot2", "bot3", "s1", "tg12", "tg23", "out"]
# Whole periods a reference run lasts (pass 1, pass 2) and averages over (pass 2's last).
# R_o C_L is ~5.6 periods at 20 kHz, ~8 at 250 kHz and 2 MHz (R_o ~ 700, 80 and 10 kOhm).
TR_PERIODS = {"20k": (16, 30, 8), "250k": (40, 80, 20), "2m": (100, 200, 50)}


class BenchError(Exception):
    pass


def env(name, default=None):
    v = os.environ.get(name, default)
    if v is None:
        raise BenchError("%s is not set (run as signoff's command bench)" % name)
    return v


def kit_subckts(path, names):
    """The kit's subcircuits named, copied from its SPICE library at run time."""
    text = open(path).read()
    out = []
    for n in names:
        m = re.search(r"^\.subckt\s+%s\s.*?^\.ends" % re.escape(n), text, re.M | re.S | re.I)
        if not m:
            raise BenchError("kit cell %s not found in %s" % (n, path))
        out.append(m.group(0))
    return "\n".join(out) + "\n"


def cell_param(path, element, key):
    """A value from the bench's photodiode include: element line's field (e.g. CJ ... 75p)."""
    for line in open(path):
        f = line.split()
        if f and f[0].upper() == element.upper():
            return spice_number(f[key])
    raise BenchError("%s not found in %s" % (element, path))


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    m = re.match(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$",
                 text.strip().lower())
    if not m:
        raise BenchError("cannot read the number %r" % text)
    return float(m.group(1)) * SUFFIX.get(m.group(2), 1.0)


class Sim:
    """Writes decks into the run folder and runs ngspice on them, one thread each."""

    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.head = ".include %s\n.include %s\n" % (header, netlist)
        with open(os.path.join(folder, ".spiceinit"), "w") as f:
            f.write(SPICEINIT)

    def run(self, name, title, body, control):
        deck = "%s\n%s%s\n.control\n%s\n.endc\n.end\n" % (title, self.head, body, control)
        path = os.path.join(self.folder, name + ".sp")
        with open(path, "w") as f:
            f.write(deck)
        log = os.path.join(self.folder, name + ".log")
        p = subprocess.run(["ngspice", "-b", "-o", log, path], cwd=self.folder,
                           stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT, timeout=1500)
        text = open(log).read() if os.path.exists(log) else ""
        bad = [ln for ln in text.splitlines()
               if re.search(r"\berror\b|singular|timestep too small|aborted", ln, re.I)
               and "no error" not in ln.lower()]
        if p.returncode != 0 or bad:
            raise BenchError("ngspice failed on %s (exit %d): %s" % (path, p.returncode,
                                                                       "; ".join(bad[:3])))
        return text


def values(text, tag):
    """Lines 'TAG k=v k=v ...' that a deck echoed, as dicts of floats."""
    rows = []
    for ln in text.splitlines():
        f = ln.split()
        if f and f[0] == tag:
            row = {}
            for item in f[1:]:
                k, _, v = item.partition("=")
                row[k] = float(v)
            rows.append(row)
    if not rows:
        raise BenchError("the deck printed no %s line" % tag)
    return rows


# The extracted stage with its phase lines on PHP, PHS, PHSB and each plate node tied through 1 mOhm
# to a source of its own (T1..T3, B1..B3), whose current the decks read.
STAGE_HELD = """XPS VIN VOUT VMAX 0 PHP PHS PHSB power_stage
RT1 T1 xps.top1 1m
RT2 T2 xps.top2 1m
RT3 T3 xps.top3 1m
RB1 B1 xps.bot1 1m
RB2 B2 xps.bot2 1m
RB3 B3 xps.bot3 1m
"""


# ---- 1. capacitances ---------------------------------------------------------------------------
def sim_caps(sim, vin, vmax):
    """C_ST, Cp (both plates to all else) for each stage, C_IN and the load's MIM, by ac at 1 MHz."""
    body = """
VVIN VIN 0 dc {vin} ac 0
VVO VOUT 0 dc {vm}
VVM VMAX 0 dc {vm}
VPP PHP 0 dc 0
VPS PHS 0 dc 0
VPB PHSB 0 dc {vm}
VT1 T1 0 dc {vin} ac 0
VT2 T2 0 dc {vin} ac 0
VT3 T3 0 dc {vin} ac 0
VB1 B1 0 dc 0 ac 0
VB2 B2 0 dc 0 ac 0
VB3 B3 0 dc 0 ac 0
VL NL 0 dc {vm} ac 0
{stage}* the bench load's decoupling, as the reference and the whole-converter benches draw it
XCL NL 0 sky130_fd_pr__cap_mim_m3_1 w=447.06 l=447.06
""".format(vin=vin, vm=vmax, stage=STAGE_HELD)
    w = 2 * math.pi * 1e6
    ctl = ["set num_threads=1"]
    cases = []
    for k in (1, 2, 3):
        cases.append(("cst%d" % k, ["VB%d" % k], "VT%d" % k))
        cases.append(("cp%d" % k, ["VT%d" % k, "VB%d" % k], None))
    cases.append(("cin", ["VVIN"], None))
    cases.append(("cl", ["VL"], None))
    for name, driven, sense in cases:
        for s in driven:
            ctl.append("alter %s acmag = 1" % s)
        ctl.append("ac lin 1 1meg 1meg")
        if sense:
            ctl.append("let c = abs(imag(i(%s))) / %g" % (sense, w))
        else:
            ctl.append("let c = abs(imag(%s)) / %g" % (" + ".join("i(%s)" % s for s in driven), w))
        ctl.append("echo CAP %s=$&c" % name)
        for s in driven:
            ctl.append("alter %s acmag = 0" % s)
    text = sim.run("caps", "model bench: capacitances of the extracted stage", body, "\n".join(ctl))
    row = {}
    for r in values(text, "CAP"):
        row.update(r)
    for key in ["cst1", "cst2", "cst3", "cp1", "cp2", "cp3", "cin", "cl"]:
        if not row.get(key, 0) > 0:
            raise BenchError("capacitance %s not measured" % key)
    return row


# ---- 2. switch resistances in place ------------------------------------------------------------
def sim_ron(sim, vin):
    """R_on of the ten switches at their own terminal voltages, VMAX = VOUT on VMAX_RON."""
    body = """
.param vm=1.5 d=0 vin={vin}
* phase levels: parallel (pp=1) or series (pp=0)
.param pp=1
VVIN VIN 0 {{vin}}
VVO VOUT 0 {{vm}}
VVM VMAX 0 {{vm}}
VPP PHP 0 {{pp*vm}}
VPS PHS 0 {{(1-pp)*vm}}
VPB PHSB 0 {{pp*vm}}
* far nodes: parallel TOPk = VIN - d, BOTk = d; series BOT1 = VIN - d, TOPk = (k+1) VIN,
* BOT2 = 2 VIN - d, BOT3 = 3 VIN - d, TOP3 = VOUT + d
VT1 T1 0 {{pp*(vin-d) + (1-pp)*2*vin}}
VT2 T2 0 {{pp*(vin-d) + (1-pp)*3*vin}}
VT3 T3 0 {{pp*(vin-d) + (1-pp)*(vm+d)}}
VB1 B1 0 {{pp*d + (1-pp)*(vin-d)}}
VB2 B2 0 {{pp*d + (1-pp)*(2*vin-d)}}
VB3 B3 0 {{pp*d + (1-pp)*(3*vin-d)}}
{stage}""".format(vin=vin, stage=STAGE_HELD)
    ctl = ["set num_threads=1"]
    for pp in (1, 0):
        for vm in VMAX_RON:
            for d in (0, DSTEP):
                ctl += ["alterparam pp = %d" % pp, "alterparam vm = %g" % vm,
                        "alterparam d = %g" % d, "reset", "op"]
                ctl += ["let i%s = i(%s)" % (s.lower(), s)
                        for s in ["VT1", "VT2", "VT3", "VB1", "VB2", "VB3"]]
                ctl.append("echo RON pp=%d vm=%g d=%g t1=$&ivt1 t2=$&ivt2 t3=$&ivt3 "
                           "b1=$&ivb1 b2=$&ivb2 b3=$&ivb3" % (pp, vm, d))
    text = sim.run("ron", "model bench: switch resistances in place", body, "\n".join(ctl))
    return ron_table(values(text, "RON"))


def ron_table(rows):
    """{switch: [R_on at each VMAX of VMAX_RON]} from the RON lines: each switch's current step
    for the DSTEP step of its far node, in its phase (pp 1 parallel, 0 series)."""
    table = {s: [] for s in SWITCHES}
    # switch -> (phase, source whose current carries it)
    where = {"top1": (1, "t1"), "top2": (1, "t2"), "top3": (1, "t3"),
             "bot1": (1, "b1"), "bot2": (1, "b2"), "bot3": (1, "b3"),
             "s1": (0, "b1"), "tg12": (0, "b2"), "tg23": (0, "b3"), "out": (0, "t3")}
    for vm in VMAX_RON:
        for s in SWITCHES:
            pp, src = where[s]
            pair = [r for r in rows if r["pp"] == pp and abs(r["vm"] - vm) < 1e-9]
            i0 = [r[src] for r in pair if r["d"] == 0]
            i1 = [r[src] for r in pair if r["d"] > 0]
            if len(i0) != 1 or len(i1) != 1:
                raise BenchError("R_on of %s at VMAX %g: operating points missing" % (s, vm))
            di = abs(i1[0] - i0[0])
            if not di > 0:
                raise BenchError("R_on of %s at VMAX %g: no current step" % (s, vm))
            table[s].append(DSTEP / di)
    return table


# ---- 3. the drivers' charge per cycle ----------------------------------------------------------
def bench_clock(vsup_node, out_node):
    return """
VCK CKS 0 pulse(0 1.8 {{0.25/fclk}} 2n 2n {{0.5/fclk-2n}} {{1/fclk}})
RCK CKS CK0 1k
XCK1 CK0 0 0 {s} {s} CK1 sky130_fd_sc_hd__inv_1
XCK2 CK1 0 0 {s} {s} {o} sky130_fd_sc_hd__inv_4
""".format(s=vsup_node, o=out_node)


def sim_drive(sim, vin, kit):
    """clock_gen's mean current from VOUT at 250 kHz and 1 MHz for each VMAX of VMAX_DRV."""
    body = """
.param vm=1.5 fclk=250k vin={vin}
VVIN VIN 0 {{vin}}
* the stage's VOUT and clock_gen's VOUT pin from separate sources: the second is the drive's
VVO VOUT 0 {{vm}}
VVOC VOUTC 0 {{vm}}
XTIE 0 0 VOUT VOUT HI LO sky130_fd_sc_hd__conb_1
{clock}
XCG VIN VOUTC VMAX 0 LO SEQ_CLK HI HI PH_P PH_S PH_SB CLK_ST RING_LS clock_gen
XPS VIN VOUT VMAX 0 PH_P PH_S PH_SB power_stage
{kit}
.ic v(VMAX)={{vm}} v(xps.top1)={{vin}} v(xps.top2)={{vin}} v(xps.top3)={{vin}}
+ v(xps.bot1)=0 v(xps.bot2)=0 v(xps.bot3)=0
""".format(vin=vin, clock=bench_clock("VOUT", "SEQ_CLK"), kit=kit)
    ctl = ["set num_threads=1"]
    for vm in VMAX_DRV:
        for fclk, nper in ((250e3, 5), (1e6, 8)):
            t0, t1 = 2 / fclk, nper / fclk
            ctl += ["alterparam vm = %g" % vm, "alterparam fclk = %g" % fclk, "reset",
                    "tran 2n %g uic" % t1,
                    "meas tran ic avg i(VVOC) from=%g to=%g" % (t0, t1),
                    "echo DRV vm=%g f=%g i=$&ic" % (vm, fclk), "destroy all"]
    text = sim.run("drive", "model bench: the drivers' charge per cycle", body, "\n".join(ctl))
    return drive_fit(values(text, "DRV"))


def drive_fit(rows):
    """The charge a cycle and the static current at each VMAX of VMAX_DRV, from the mean supply
    current at 250 kHz and 1 MHz (DRV lines; i is the source's current, negative when it
    supplies): q = (I(1 MHz) - I(250 kHz)) / 750 kHz, I_static = I(250 kHz) - q 250 kHz; where
    that static current comes out below zero, none, and q = I(250 kHz) / 250 kHz."""
    q, ist = [], []
    for vm in VMAX_DRV:
        i = {r["f"]: -r["i"] for r in rows if abs(r["vm"] - vm) < 1e-9}
        if set(i) != {250e3, 1e6}:
            raise BenchError("drive current at VMAX %g missing" % vm)
        qc = (i[1e6] - i[250e3]) / (1e6 - 250e3)
        if not qc > 0:
            raise BenchError("drive charge at VMAX %g not positive (%g C)" % (vm, qc))
        static = i[250e3] - qc * 250e3
        if static < -0.5 * i[250e3]:
            raise BenchError("drive at VMAX %g: static current %g A far below zero: the two runs "
                             "do not fit a charge a cycle" % (vm, static))
        if static < 0:
            # The charge a cycle grows a little with the rate where the logic is slow (VMAX 0.8 V,
            # ss 0 C: -10 nA of 150 nA): no static current, and the charge a cycle taken at the
            # operating rate, 250 kHz.
            static, qc = 0.0, i[250e3] / 250e3
        q.append(qc)
        ist.append(static)
    return q, ist


# ---- 4. the transistor reference ---------------------------------------------------------------
def sim_reference(sim, vin, iload, tag, fclk, vout0, kit, pd_inc):
    """power_stage + clock_gen on the bench clock, SEL high, photodiode cell and load: mean Vout.

    Pass 1 holds the dark cell's output at vin through 100 Ohm (RHOLD) and measures the
    converter's mean draw and the diode's current; pass 2 lights the cell to carry that draw (its
    diode sized to a quarter of it, as the steady bench's light, R10) and keeps the hold, so that
    the input's mean stays at vin and the hold takes only the stage's ripple. The cell alone cannot
    hold the input at 20 kHz: the stage's charge bursts swing VIN by ~0.3 V on C_IN, and the
    capacitors then charge to a level well above the mean input (docs/design-notes.md, note 36).
    The source seen by the stage is RHOLD in parallel with the cell's series 1 kOhm: R_1.
    Returns the last pass's mean VOUT, the mean over the window before it, and the mean VIN."""
    n1, n2, nav = TR_PERIODS[tag]
    T = 1.0 / fclk
    body = """
.include {pd}
.param vdd={vin} iload={iload} fclk={fclk}
.param rhold=100 pd_iph=0 pd_area=1 vout0=1
XPD VCELL 0 wc_photodiode iph={{pd_iph}} area={{pd_area}}
VHOLD NH 0 {{vdd}}
RHOLD NH VCELL {{rhold}}
VPIN VCELL VIN 0
XTIE 0 0 VOUT VOUT HI LO sky130_fd_sc_hd__conb_1
{clock}
XCG VIN VOUT VMAX 0 LO SEQ_CLK HI HI PH_P PH_S PH_SB CLK_ST RING_LS clock_gen
XPS VIN VOUT VMAX 0 PH_P PH_S PH_SB power_stage
VLS VOUT NLD 0
XLD NLD 0 wc_load iload={{iload}}
XCL VOUT 0 sky130_fd_pr__cap_mim_m3_1 w=447.06 l=447.06
{kit}
BVT NVT 0 V=8.617333e-5*(temper + 273.15)
RVT NVT 0 1meg
.ic v(VOUT)={{vout0}} v(VMAX)={{vout0}} v(VIN)={{vdd}} v(VCELL)={{vdd}}
+ v(xps.top1)={{vdd}} v(xps.top2)={{vdd}} v(xps.top3)={{vdd}}
+ v(xps.bot1)=0 v(xps.bot2)=0 v(xps.bot3)=0
""".format(pd=pd_inc, vin=vin, iload=iload, fclk=fclk,
           clock=bench_clock("VOUT", "SEQ_CLK"), kit=kit)

    def one_pass(name, rhold, iph, area, v0, nper, navg):
        t2 = nper * T
        a, b = t2 - navg * T, t2 - 2 * navg * T
        ctl = """set num_threads=1
alterparam rhold = {rh:g}
alterparam pd_iph = {iph:g}
alterparam pd_area = {area:g}
alterparam vout0 = {v0:g}
reset
save v(VIN) i(VPIN) v(VCELL) @d.xpd.dpd[id] v(VOUT) v(NVT)
tran {st:g} {t2:g} uic
meas tran vo avg v(VOUT) from={a:g} to={t2:g}
meas tran vo_prev avg v(VOUT) from={b:g} to={a:g}
meas tran vi avg v(VIN) from={a:g} to={t2:g}
meas tran ic avg i(VPIN) from={a:g} to={t2:g}
meas tran id avg @d.xpd.dpd[id] from={a:g} to={t2:g}
meas tran vc avg v(VCELL) from={a:g} to={t2:g}
meas tran vt avg v(NVT) from={a:g} to={t2:g}
echo TR vout=$&vo vprev=$&vo_prev vin=$&vi iconv=$&ic idiode=$&id vcell=$&vc vt=$&vt
""".format(rh=rhold, iph=iph, area=area, v0=v0, st=T / 100, t2=t2, a=a, b=b)
        text = sim.run("tr_%s_%s" % (tag, name),
                       "model bench: transistor reference at %s, %s" % (tag, name), body, ctl)
        return values(text, "TR")[-1]

    # Pass 1: the cell dark, its output held at vin through 100 Ohm.
    p = one_pass("p1", RHOLD, 0, 1, vout0, n1, n1 // 2)
    # Pass 2: the cell lit to carry the converter's draw (its diode sized to a quarter of it, as
    # the steady bench does), the hold left on, so that it carries only the stage's ripple.
    area = 0.25 * p["iconv"] / p["idiode"] * math.exp(-1e3 * p["iconv"] / p["vt"])
    iph = 1.25 * p["iconv"] + (p["vcell"] + 1e3 * p["iconv"]) / 100e6
    r = one_pass("p2", RHOLD, iph, area, p["vout"], n2, nav)
    if abs(r["vin"] - vin) > 5e-3:
        raise BenchError("reference at %s: mean VIN %.4f V, more than 5 mV from %g V"
                         % (tag, r["vin"], vin))
    return r


def measure_params(sim, vin, corner, kit, pd_inc, mode):
    """Steps 1 to 3: the model's parameters at this corner, written to params.json and read back
    through the model's own loader (which checks them)."""
    caps = sim_caps(sim, vin, 1.5)
    ron = sim_ron(sim, vin)
    q, ist = sim_drive(sim, vin, kit)
    r_cell = cell_param(pd_inc, "RS", 3)
    params = {
        "generated_by": "scripts/model_bench.py (signoff bench %s), corner %s, Vin %g V: "
                        "block simulations of the extracted power_stage and clock_gen"
                        % (mode, corner, vin),
        "corner": corner,
        "c_st_f": [caps["cst1"], caps["cst2"], caps["cst3"]],
        "cp_f": [caps["cp1"], caps["cp2"], caps["cp3"]],
        "c_load_f": caps["cl"],
        "r_src_ohm": 1.0 / (1.0 / RHOLD + 1.0 / r_cell),
        "ron": dict([("vmax_v", VMAX_RON)] + [(s, ron[s]) for s in SWITCHES]),
        "drive": {"vmax_v": VMAX_DRV, "q_cycle_c": q, "i_static_a": ist},
    }
    ppath = os.path.join(sim.folder, "params.json")
    with open(ppath, "w") as f:
        json.dump(params, f, indent=1)
    return load_params(ppath), ron, q, caps


def print_switches(vm, ron):
    """Each switch's R_on at VMAX = vm (R1), and the largest."""
    rons = {s: float(_interp(vm, VMAX_RON, ron[s])) for s in SWITCHES}
    print("ron_vmax_v = %.4g" % vm)
    for s in SWITCHES:
        print("ron_%s_ohm = %.4g" % (s, rons[s]))
    print("ron_max_ohm = %.4g" % max(rons.values()))


def main(argv):
    mode = "switches" if "--switches" in argv else "model"
    folder = env("SIGNOFF_DIR")
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    vin = float(env("SIGNOFF_VDD"))
    iload = float(os.environ.get("SIGNOFF_ILOAD", "1e-6"))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    for path in (header, netlist, KIT_HD):
        if not os.path.exists(path):
            raise BenchError("%s is missing" % path)
    pd_inc = os.path.join(ROOT, "benches", "photodiode.inc")
    sim = Sim(folder, header, netlist)
    kit = kit_subckts(KIT_HD, KIT_CELLS)
    params, ron, q, caps = measure_params(sim, vin, corner, kit, pd_inc, mode)

    m250 = solve(params, vin=vin, iload=iload, fsw=250e3)
    vm = m250["vout"]
    print_switches(vm, ron)
    print("cst_pf = %.5g" % (1e12 * min(params["c_st_f"])))
    print("cp_pf = %.4g" % (1e12 * max(params["cp_f"])))
    print("cin_pf = %.5g" % (1e12 * caps["cin"]))
    print("cload_pf = %.5g" % (1e12 * params["c_load_f"]))
    print("qdrv_pc = %.4g" % (1e12 * float(_interp(vm, VMAX_DRV, q))))
    print("vout_model_250k = %.5g" % vm)
    if mode == "switches":
        return

    pairs, unsolved = [], []
    for tag, fclk in FREQS:
        try:
            m = solve(params, vin=vin, iload=iload, fsw=fclk)
        except NoSolution as e:
            # The model finds no Vout that carries the load: the reference still runs, from the
            # 20 kHz budget's floor (0.92 V, R2), to show what the transistors do; no error is
            # figured for this point, so err_pct has no value.
            print("model bench: %s" % e, file=sys.stderr)
            m = None
            unsolved.append(tag)
        r = sim_reference(sim, vin, iload, tag, fclk, m["vout"] if m else 0.92, kit, pd_inc)
        if tag != "250k" and m:
            print("vout_model_%s = %.5g" % (tag, m["vout"]))
        print("vout_tr_%s = %.5g" % (tag, r["vout"]))
        print("vin_tr_%s = %.5g" % (tag, r["vin"]))
        print("drift_tr_%s_mv = %.4g" % (tag, 1e3 * (r["vout"] - r["vprev"])))
        if m:
            print("err_%s_pct = %.4g" % (tag, 100 * abs(m["vout"] - r["vout"]) / r["vout"]))
            pairs.append((m["vout"], r["vout"]))
    if unsolved:
        print("model bench: no model operating point at %s: err_pct has no value"
              % ", ".join(unsolved), file=sys.stderr)
        return
    print("err_pct = %.4g" % worst_error_pct(pairs))


def _interp(x, xs, ys):
    import numpy as np
    return np.interp(x, xs, ys)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, OSError, ValueError, KeyError, subprocess.TimeoutExpired) as e:
        print("model bench: %s" % e, file=sys.stderr)
        sys.exit(1)
