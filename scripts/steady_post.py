#!/usr/bin/env python3
"""Figures of the steady bench, from the waveforms that benches/steady.sp writes.

Reads $SIGNOFF_DIR/steady.dat (ngspice wrdata, one time column, a header of vector names) and
the bench conditions from SIGNOFF_VDD and SIGNOFF_FCLK, and prints "name = value" lines:

  t_handover_us  time at which SEL first rose (handover to the bench clock); no value if SEL never
                 rose, or fell again after rising (review findings R4, R9)
  sel_falls      falls of SEL after its first rise
  seq_faults     departures of the sequencer's outputs (SEL, SEQ_CLK, RING_STOP) from the sequence
                 of rtl/sequencer.sv (waves.sequence_faults; each is written to standard error);
                 with any, every figure below has no value: a run whose flip-flops mis-simulated
                 proves nothing
  vin_mean       mean VIN over the window; the other figures have no value if it is more than 5 mV
                 from SIGNOFF_VDD (the light did not hold the stated input, R10)
  vin_ripple_mv  VIN peak to peak over the window: the stage's phase draw on C_IN (R12)
  vout           mean VOUT over the window
  ripple_mv      VOUT peak to peak over the window
  pin_uw         mean of v(VIN) * i(VIN pin) over the window (R5): the converter's input power
  pout_uw        mean of v(VOUT) * i(load)
  eff_pct        100 pout / pin
  dead_ns        least dead time over the window between PH_P and each series phase, on both
                 edges, at the switches' turn-on levels (R3)

The window is the last WINDOW_PERIODS whole periods of the run. It must start at least
SETTLE_RC output time constants after the handover (R4), or every figure but t_handover_us and
sel_falls has no value. Exits non-zero, printing nothing, when its input is missing or garbled.
"""

import sys

import numpy as np

from waves import crossings, first_after, mean, run_post, sequence_faults

WINDOW_PERIODS = 40
SETTLE_RC = 10
C_ST = 270e-12          # flying capacitor
C_LOAD = 400e-12        # the bench's decoupling
VIN_TOLERANCE = 5e-3    # R10
NMOS_ON = 0.4           # an nfet_01v8_lvt gate line counts as on above this (threshold ~0.5 V)
PMOS_ON_BELOW_VMAX = 0.4  # a PMOS gate line counts as on below VMAX - this
NEEDED = ["v(vin)", "i(vpin)", "v(vout)", "i(vls)", "v(xdut.sel)", "v(xdut.ph_p)", "v(xdut.ph_s)",
          "v(xdut.ph_sb)", "v(xdut.vmax)", "v(pg)", "v(xdut.seq_clk)", "v(xdut.ring_stop)", "v(bench_clk)",
          "v(xdut.ring_ls)"]


def dead_times(t, p, s, sb, vmax, start):
    """Least dead time after start: P off -> S on, P off -> SB on, S off -> P on, SB off -> P on."""
    p_off, p_on = crossings(t, p, NMOS_ON, False), crossings(t, p, NMOS_ON, True)
    s_on, s_off = crossings(t, s, NMOS_ON, True), crossings(t, s, NMOS_ON, False)
    sb_level = vmax - PMOS_ON_BELOW_VMAX
    sb_on, sb_off = crossings(t, sb, sb_level, False), crossings(t, sb, sb_level, True)
    gaps = []
    for off, on in ((p_off, s_on), (p_off, sb_on), (s_off, p_on), (sb_off, p_on)):
        for edge in off[off >= start]:
            following = first_after(on, edge)
            if following is not None:
                gaps.append(following - edge)
    return min(gaps) if gaps else None


def figures(data, vdd, fclk):
    t = data["time"]
    out = {}
    sel, vout = data["v(xdut.sel)"], data["v(vout)"]
    rises = crossings(t, sel, vout / 2, True)
    falls = crossings(t, sel, vout / 2, False)
    handover = rises[0] if len(rises) else None
    out["sel_falls"] = int(np.sum(falls > handover)) if handover is not None else 0
    out["t_handover_us"] = handover * 1e6 if handover is not None and out["sel_falls"] == 0 else None
    faults = sequence_faults(t, data["v(pg)"], sel, data["v(xdut.seq_clk)"], data["v(xdut.ring_stop)"],
                             data["v(bench_clk)"], data["v(xdut.ring_ls)"], vout / 2, data["v(xdut.vmax)"] / 2, fclk)
    for fault in faults:
        print(f"steady_post: sequencer: {fault}", file=sys.stderr)
    out["seq_faults"] = len(faults)
    stop = t[-1]
    start = stop - WINDOW_PERIODS / fclk
    settle = SETTLE_RC * 3 / (C_ST * fclk) * C_LOAD
    names = ("vin_mean", "vin_ripple_mv", "vout", "ripple_mv", "pin_uw", "pout_uw", "eff_pct", "dead_ns")
    if faults or out["t_handover_us"] is None or start < handover + settle or start <= t[0]:
        return out | dict.fromkeys(names)
    inside = (t >= start) & (t <= stop)
    out["vin_mean"] = mean(t, data["v(vin)"], start, stop)
    if abs(out["vin_mean"] - vdd) > VIN_TOLERANCE:
        return out | dict.fromkeys(names[1:])
    pin = mean(t, data["v(vin)"] * data["i(vpin)"], start, stop)
    pout = mean(t, vout * data["i(vls)"], start, stop)
    out["vout"] = mean(t, vout, start, stop)
    out["ripple_mv"] = float(np.ptp(vout[inside])) * 1e3
    out["vin_ripple_mv"] = float(np.ptp(data["v(vin)"][inside])) * 1e3
    out["pin_uw"] = pin * 1e6
    out["pout_uw"] = pout * 1e6
    out["eff_pct"] = 100 * pout / pin if pin > 0 else None
    dead = dead_times(t, data["v(xdut.ph_p)"], data["v(xdut.ph_s)"], data["v(xdut.ph_sb)"], data["v(xdut.vmax)"], start)
    out["dead_ns"] = dead * 1e9 if dead is not None else None
    return out


if __name__ == "__main__":
    sys.exit(run_post(sys.argv, "steady_post", "steady.dat", NEEDED, ["VDD", "FCLK"], figures))
