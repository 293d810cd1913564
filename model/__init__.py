"""wold-charge's cascaded loss model (model/wold_model.py) and its parameter file (model/params.py).

    from model import load_params, solve, worst_error_pct
    p = load_params("model/params_tt.json")
    r = solve(p, vin=0.40, iload=1e-6, fsw=250e3)       # r["vout"], r["eff"], r["r_o"], ...

Command line: python3 -m model PARAMS.json --vin 0.40 --iload 1e-6 --fsw 250e3
Curves:       python3 -m model.sweep [PARAMS.json] --png PATH
"""
from .params import SWITCHES, ParamsError, check_params, load_params
from .wold_model import (N, STAGE_SWITCHES, NoSolution, cascade, i_drv, r_1, r_cl, r_fsl, r_o,
                         r_on, r_p, r_ssl, ripple_pp, solve, worst_error_pct)

__all__ = ["SWITCHES", "ParamsError", "check_params", "load_params", "N", "STAGE_SWITCHES",
           "NoSolution", "cascade", "i_drv", "r_1", "r_cl", "r_fsl", "r_o", "r_on", "r_p", "r_ssl",
           "ripple_pp", "solve", "worst_error_pct"]
