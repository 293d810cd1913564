r"""Cascaded loss model of the wold-charge 1:4 series-parallel stage.

After "Switched-Capacitor Boost Converter Design and Modeling for Indoor Optical Energy Harvesting
with Integrated Photodiodes", Section II-B: each stage's output resistance is made up of its
slow-switching (eq. 2) and fast-switching (eq. 3) limits, added in quadrature. Each stage also
has a shunt R_p(k) (eq. 4) for the power lost in its capacitor's plate parasitics. The paper
shows the cascade as Fig. 4, and the copy of the text used here has no figures. The topology
below is this project's reading of that figure's caption and of the section's text. N - 1 = 3
stages, and resistances are referred to the output unless named:

          R_1 (ohm at the input)
    Vin --/\/\-- [1:4] -- V_0 --R_o,1-- V_1 --R_o,2-- V_2 --R_o,3-- V_3 --R_CL-- Vout --> I_out
                                         |             |             |
                                       R_p(1)        R_p(2)        R_p(3)
                                         |             |             |
                                        VSS           VSS           VSS

    I_out = I_load + I_drv(Vout)      clock_gen runs on VMAX = Vout, so it loads the output
    V_3 = Vout + R_CL I_out           I_3 = I_out + V_3 / R_p(3)
    V_2 = V_3 + R_o,3 I_3             I_2 = I_3 + V_2 / R_p(2)
    V_1 = V_2 + R_o,2 I_2             I_1 = I_2 + V_1 / R_p(1)
    V_0 = V_1 + R_o,1 I_1             and the ideal transformer requires V_0 = 4 (Vin - R_1 4 I_1)

Stage k holds flying capacitor C_k and the switches that charge and stack it
(cells/power_stage.spice):
    stage 1: top1 (TOP1-VIN), bot1 (BOT1-VSS), s1 (VIN-BOT1)
    stage 2: top2, bot2, tg12 (TOP1-BOT2)
    stage 3: top3, bot3, tg23 (TOP2-BOT3), out (TOP3-VOUT)
In each phase, each flying capacitor and each switch carries the output charge q = I_out / f_sw
once, so a_c = a_r = 1 throughout.

R_1 is the input source's output resistance at the pin, R_src: in the model bench's transistor
reference, the hold of the input (100 Ohm) in parallel with the cell's series 1 kOhm. The
reference holds the input because the cell alone cannot at 20 kHz: the stage's charge bursts swing
VIN by ~0.3 V on C_IN, and the capacitors then charge to a level well above the mean input, which no
resistance in series with the mean can describe (docs/design-notes.md, note 36).

The output's switching ripple: each series phase joins the stack (the flying capacitors in series,
C_s = 1 / sum 1/C_ST,k, charged in the parallel phase) to the load capacitance C_L, which alone feeds
the load in the parallel phase. With q = I_out / f_sw a cycle, in the slow-switching limit VOUT falls
by q / (2 C_L) in the parallel phase, jumps at the series phase's start, and falls by
q / (2 (C_L + C_s)) through the series phase to the level R_SSL sets. So
    ripple_pp = q/2 (1/C_L + 1/(C_L + C_s)),
and the mean lies below that level by q/8 (1/C_L - 1/(C_L + C_s)) = R_CL I_out.

Each R_on is a table over VMAX, and so are the driver's charge a cycle and its static current.
They are taken at VMAX = Vout and solved self-consistently (review finding R2). Values between
grid points are interpolated linearly. Outside a table the end value is held, and the result
says so (ron_clamped, drive_clamped).

solve() finds Vout as the upper root of V_0 - 4 (Vin - 4 R_1 I_1) on (0, 4 Vin] (scipy's brentq).
With plate parasitics R_p(k) falls as Vout^2, so this mismatch also rises as Vout tends to 0.
A second, lower root can then exist. It is no operating point. Between the two roots the source
exceeds the losses and Vout rises; above the upper root the losses exceed the source and Vout
falls back. The upper root is the stable one. If the mismatch is positive everywhere, no Vout
carries the load, and solve() raises NoSolution.
"""
import math

import numpy as np
from scipy.optimize import brentq, minimize_scalar

from .params import SWITCHES, check_params

N = 4                                   # conversion ratio 1:N
STAGE_SWITCHES = {
    1: ("top1", "bot1", "s1"),
    2: ("top2", "bot2", "tg12"),
    3: ("top3", "bot3", "tg23", "out"),
}
A_C = 1.0                               # charge multiplier of each flying capacitor
A_R = 1.0                               # charge multiplier of each switch
GRID = 400                              # points on (0, N Vin] searched for the upper root

assert sorted(s for k in STAGE_SWITCHES for s in STAGE_SWITCHES[k]) == sorted(SWITCHES)


class NoSolution(ValueError):
    pass


def table(x, xs, ys):
    """Linear interpolation in (xs, ys), holding the end value outside; (value, outside)."""
    return float(np.interp(x, xs, ys)), bool(x < xs[0] or x > xs[-1])


def r_on(params, vmax):
    """Each switch's R_on at VMAX (its table, measured in place); ({switch: ohm}, outside)."""
    ron, outside = {}, False
    for s in SWITCHES:
        ron[s], out = table(vmax, params["ron"]["vmax_v"], params["ron"][s])
        outside = outside or out
    return ron, outside


def i_drv(params, vmax, f_sw):
    """The drivers' current from VMAX: i_static(VMAX) + q_cycle(VMAX) f_sw; (amps, outside)."""
    d = params["drive"]
    q_cycle, out_q = table(vmax, d["vmax_v"], d["q_cycle_c"])
    i_static, out_i = table(vmax, d["vmax_v"], d["i_static_a"])
    return i_static + q_cycle * f_sw, out_q or out_i


def r_ssl(c_st_k, f_sw, a_c=A_C):
    """Eq. 2, one flying capacitor: R_SSL,k = a_c^2 / (C_ST,k f_sw)."""
    return a_c ** 2 / (c_st_k * f_sw)


def r_fsl(r_switches, a_r=A_R):
    """Eq. 3, one stage's switches: R_FSL,k = 2 sum_i R_i a_r,i^2."""
    return 2.0 * sum(r * a_r ** 2 for r in r_switches)


def r_o(r_ssl_k, r_fsl_k):
    """R_o,k = sqrt(R_SSL,k^2 + R_FSL,k^2): the two limits in quadrature (the paper's [7])."""
    return math.hypot(r_ssl_k, r_fsl_k)


def r_p(k, vout, vin, f_sw, cp_k):
    """Eq. 4: R_p(k) = Vout^2 / P_C with P_C = f_sw Cp_k (k Vin)^2; infinite without Cp_k."""
    p_c = f_sw * cp_k * (k * vin) ** 2
    return vout ** 2 / p_c if p_c > 0 else math.inf


def r_1(r_src):
    """R_1, ohms at the input: the source's output resistance at the pin."""
    return r_src


def c_stack(c_st):
    """C_s = 1 / sum 1/C_ST,k: the flying capacitors in series, as the series phase joins them."""
    return 1.0 / sum(1.0 / c for c in c_st)


def r_cl(c_load, c_s, f_sw):
    """R_CL = (1/C_L - 1/(C_L + C_s)) / (8 f_sw): the mean output lies R_CL I_out below the level
    that the series phase ends at (the ripple's share of the mean)."""
    return (1.0 / c_load - 1.0 / (c_load + c_s)) / (8.0 * f_sw)


def ripple_pp(i_out, f_sw, c_load, c_s):
    """Output ripple, peak to peak: q/2 (1/C_L + 1/(C_L + C_s)), q = I_out / f_sw a cycle."""
    q = i_out / f_sw
    return q / 2.0 * (1.0 / c_load + 1.0 / (c_load + c_s))


def cascade(params, vin, i_load, f_sw, vout):
    """Every term, node voltage and current of the cascade at a given Vout (= VMAX), and the
    mismatch V_0 - N (Vin - R_1 N I_1) that vanishes at the operating point."""
    ron, ron_outside = r_on(params, vout)                   # R_i(VMAX = Vout), R2
    i_drive, drive_outside = i_drv(params, vout, f_sw)
    stages = (1, 2, 3)
    rssl = {k: r_ssl(params["c_st_f"][k - 1], f_sw) for k in stages}                  # eq. 2
    rfsl = {k: r_fsl(ron[s] for s in STAGE_SWITCHES[k]) for k in stages}              # eq. 3
    ro = {k: r_o(rssl[k], rfsl[k]) for k in stages}
    rp = {k: r_p(k, vout, vin, f_sw, params["cp_f"][k - 1]) for k in stages}          # eq. 4
    r1 = r_1(params["r_src_ohm"])
    rcl = r_cl(params["c_load_f"], c_stack(params["c_st_f"]), f_sw)

    i_out = i_load + i_drive
    v, i = {}, {}
    v[3] = vout + rcl * i_out
    i[3] = i_out + v[3] / rp[3]
    v[2] = v[3] + ro[3] * i[3]
    i[2] = i[3] + v[2] / rp[2]
    v[1] = v[2] + ro[2] * i[2]
    i[1] = i[2] + v[1] / rp[1]
    v[0] = v[1] + ro[1] * i[1]
    v_ideal = N * (vin - r1 * N * i[1])                     # the ideal 1:N transformer

    return {
        "vout": vout, "vin": vin, "iload": i_load, "fsw": f_sw,
        "r_ssl": [rssl[k] for k in stages], "r_fsl": [rfsl[k] for k in stages],
        "r_o": [ro[k] for k in stages], "r_p": [rp[k] for k in stages],
        "r_1": r1, "r_1_out": N * N * r1, "r_cl": rcl,
        "i_drv": i_drive, "i_out": i_out, "i_stage": [i[k] for k in stages],
        "v_node": [v[k] for k in (0, 1, 2, 3)], "i_in": N * i[1],
        "ron": ron, "ron_clamped": ron_outside, "drive_clamped": drive_outside,
        "mismatch": v[0] - v_ideal,
    }


def _finite(value, name, least, strict):
    value = float(value)
    if not math.isfinite(value) or (value <= least if strict else value < least):
        raise ValueError("%s = %r is out of range" % (name, value))
    return value


def solve(params, vin, iload, fsw):
    """The operating point at input Vin (V), load current iload (A), switching frequency fsw (Hz):
    the cascade's dict at the solved Vout, with ripple_pp, pin, pout and eff (Pout / Pin; nan when
    Pin is 0). Raises NoSolution when no Vout in (0, N Vin] carries the load."""
    p = check_params(params)
    vin = _finite(vin, "vin", 0.0, True)
    iload = _finite(iload, "iload", 0.0, False)
    fsw = _finite(fsw, "fsw", 0.0, True)

    def mismatch(vout):
        return cascade(p, vin, iload, fsw, vout)["mismatch"]

    top = N * vin
    grid = top * np.arange(1, GRID + 1) / GRID
    values = np.full(GRID, np.nan)
    values[-1] = mismatch(top)
    if values[-1] < 0:
        raise RuntimeError("mismatch %g < 0 at Vout = N Vin: a loss term is negative" % values[-1])
    if values[-1] == 0:
        return _operating_point(p, vin, iload, fsw, top)     # lossless and unloaded
    for j in range(GRID - 2, -1, -1):                       # downwards: the first sign change
        values[j] = mismatch(grid[j])
        if values[j] < 0:
            lo, hi = grid[j], grid[j + 1]
            break
    else:
        # The mismatch may dip below 0 between two grid points near the heaviest load.
        m = int(np.argmin(values))
        a, b = grid[max(m - 1, 0)], grid[min(m + 1, GRID - 1)]
        dip = minimize_scalar(mismatch, bounds=(a, b), method="bounded",
                              options={"xatol": 1e-9 * top})
        if not dip.fun < 0:
            raise NoSolution(
                "no operating point at Vin = %g V, f_sw = %g Hz, I_load = %g A: the losses "
                "exceed the source at every Vout in (0, %g V] (the load is too heavy)"
                % (vin, fsw, iload, top))
        lo, hi = dip.x, b
    vout = brentq(mismatch, lo, hi, xtol=1e-14, rtol=4 * np.finfo(float).eps, maxiter=200)
    return _operating_point(p, vin, iload, fsw, vout)


def _operating_point(p, vin, iload, fsw, vout):
    """The cascade at the solved Vout, with the ripple, the powers and the efficiency."""
    r = cascade(p, vin, iload, fsw, vout)
    r["ripple_pp"] = ripple_pp(r["i_out"], fsw, p["c_load_f"], c_stack(p["c_st_f"]))
    r["pin"] = vin * r["i_in"]                               # Pin = Vin 4 I_1
    r["pout"] = vout * iload
    r["eff"] = r["pout"] / r["pin"] if r["pin"] > 0 else math.nan
    r["corner"] = p["corner"]
    return r


def worst_error_pct(pairs):
    """The largest |model - tr| / |tr| over (model, tr) pairs, in percent."""
    pairs = list(pairs)
    if not pairs:
        raise ValueError("no (model, transistor) pairs to compare")
    worst = 0.0
    for model, tr in pairs:
        model, tr = float(model), float(tr)
        if not (math.isfinite(model) and math.isfinite(tr)) or tr == 0:
            raise ValueError("cannot compare model %r with transistor %r" % (model, tr))
        worst = max(worst, 100.0 * abs(model - tr) / abs(tr))
    return worst
