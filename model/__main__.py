"""The model at one operating point, from the command line.

    python3 -m model PARAMS.json --vin 0.40 --iload 1e-6 --fsw 250e3

Prints "name = number" lines:
  vout            output voltage (V)
  ripple_mv       output ripple, peak to peak (mV)
  eff_pct         100 Vout I_load / Pin (nan when Pin is 0)
  pin_uw, pout_uw input power Vin 4 I_1 and output power Vout I_load (uW)
  i_out_ua        I_load + I_drv (uA);  i_drv_na  the drivers' current from VMAX = Vout (nA)
  r_sslK_ohm, r_fslK_ohm, r_oK_ohm, r_pK_ohm   each stage's terms (ohm, referred to the output;
                                               r_pK_ohm is inf without plate parasitic)
  r_1_ohm         R_1 at the input;  r_1_out_ohm  16 R_1, referred to the output
  r_cl_ohm        R_CL
  ron_<switch>_ohm  each switch's R_on at VMAX = Vout
  ron_clamped, drive_clamped   1 when Vout lies outside that table's VMAX grid (end value held)
Exits 2 on a missing or garbled parameter file or a bad argument, 1 when no Vout carries the load.
"""
import argparse
import sys

from .params import SWITCHES, ParamsError, load_params
from .wold_model import NoSolution, solve


def lines(r):
    out = [("vout", r["vout"]), ("ripple_mv", 1e3 * r["ripple_pp"]), ("eff_pct", 100 * r["eff"]),
           ("pin_uw", 1e6 * r["pin"]), ("pout_uw", 1e6 * r["pout"]),
           ("i_out_ua", 1e6 * r["i_out"]), ("i_drv_na", 1e9 * r["i_drv"])]
    for name in ("r_ssl", "r_fsl", "r_o", "r_p"):
        out += [("%s%d_ohm" % (name, k + 1), r[name][k]) for k in range(3)]
    out += [("r_1_ohm", r["r_1"]), ("r_1_out_ohm", r["r_1_out"]), ("r_cl_ohm", r["r_cl"])]
    out += [("ron_%s_ohm" % s, r["ron"][s]) for s in SWITCHES]
    out += [("ron_clamped", int(r["ron_clamped"])), ("drive_clamped", int(r["drive_clamped"]))]
    return ["%s = %.6g" % (name, value) for name, value in out]


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m model",
                                 description="wold-charge's cascaded loss model at one point")
    ap.add_argument("params", help="parameter file (JSON, as the model bench writes it)")
    ap.add_argument("--vin", type=float, required=True, help="input voltage, V")
    ap.add_argument("--iload", type=float, required=True, help="load current, A")
    ap.add_argument("--fsw", type=float, required=True, help="switching frequency, Hz")
    a = ap.parse_args(argv)
    try:
        r = solve(load_params(a.params), vin=a.vin, iload=a.iload, fsw=a.fsw)
    except NoSolution as e:
        print("model: %s" % e, file=sys.stderr)
        return 1
    except ValueError as e:                     # ParamsError and out-of-range arguments
        print("model: %s" % e, file=sys.stderr)
        return 2
    print("\n".join(lines(r)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
