#!/usr/bin/env python3
"""Figures of the start-up bench, from the waveforms that benches/startup.sp writes.

Reads $SIGNOFF_DIR/startup.dat and SIGNOFF_VDD, and prints "name = value" lines:

  vin_dev_mv     largest |VIN - SIGNOFF_VDD| from the time VIN first comes within 1 mV of the
                 stated voltage (light-on settled) to the handover (or the end): the light must hold the stated input
                 while the ring runs the stage (second plan review, case 3). Above 5 mV, every
                 figure below but sel_falls has no value.
  t_handover_ms  time at which SEL first rose; no value if SEL fell again after rising (R9)
  sel_falls      falls of SEL after its first rise
  vth_rise_ring  VOUT at which PG first rose (a decision made on the ring's clock)
  pg_held        1 if PG rose and stayed high from the handover to the end of the run, SEL never
                 fell, and the run went on at least HOLD_AFTER past the handover; 0 otherwise
  vout_end       VOUT at the end of the run

Exits non-zero, printing nothing, when its input is missing or garbled.
"""

import sys

import numpy as np

from waves import crossings, run_post

VIN_TOLERANCE = 5e-3
SETTLED = 1e-3
HOLD_AFTER = 1e-3
NEEDED = ["v(vin)", "v(vout)", "v(xdut.sel)", "v(pg)"]


def figures(data, vdd):
    t, vin, vout = data["time"], data["v(vin)"], data["v(vout)"]
    sel, pg = data["v(xdut.sel)"], data["v(pg)"]
    rises, falls = crossings(t, sel, vout / 2, True), crossings(t, sel, vout / 2, False)
    handover = rises[0] if len(rises) else None
    out = {"sel_falls": int(np.sum(falls > handover)) if handover is not None else 0}
    lit = np.where(vin >= vdd - SETTLED)[0]
    names = ("t_handover_ms", "vth_rise_ring", "pg_held", "vout_end")
    if not len(lit):
        return {"vin_dev_mv": None} | out | dict.fromkeys(names)
    stop = handover if handover is not None else t[-1]
    span = (t >= t[lit[0]]) & (t <= stop)
    out["vin_dev_mv"] = float(np.max(np.abs(vin[span] - vdd))) * 1e3
    if out["vin_dev_mv"] > VIN_TOLERANCE * 1e3:
        return out | dict.fromkeys(names)
    out["t_handover_ms"] = handover * 1e3 if handover is not None and out["sel_falls"] == 0 else None
    pg_rises = crossings(t, pg, vout / 2, True)
    out["vth_rise_ring"] = float(np.interp(pg_rises[0], t, vout)) if len(pg_rises) else None
    held = 0
    if handover is not None and out["sel_falls"] == 0 and len(pg_rises) and t[-1] >= handover + HOLD_AFTER:
        after = t >= handover
        held = int(bool(np.all(pg[after] > vout[after] / 2)))
    out["pg_held"] = held
    out["vout_end"] = float(vout[-1])
    return out


if __name__ == "__main__":
    sys.exit(run_post(sys.argv, "startup_post", "startup.dat", NEEDED, ["VDD"], figures))
