#!/usr/bin/env python3
"""Figures of the start-up bench, from the waveforms that benches/startup.sp writes.

Reads $SIGNOFF_DIR/startup.dat and SIGNOFF_VDD, and prints "name = value" lines:

  vin_over_mv    largest VIN - SIGNOFF_VDD from light-on (t = 0) to the handover (or the end),
                 negative if VIN never reaches the stated voltage: the light must not lift
                 the input above the stated voltage while the ring runs the stage (second plan
                 review, case 3). Above 5 mV, every figure below but sel_falls has no value. Dips
                 below the stated voltage are the stage's own draw on the cell (the first parallel
                 phases share C_IN with three empty flying capacitors): they make start-up harder,
                 never easier, and are not held against the run.
  t_handover_ms  time at which SEL first rose; no value if SEL fell again after rising (R9)
  sel_falls      falls of SEL after its first rise
  seq_faults     departures of the sequencer's outputs (SEL, SEQ_CLK, RING_STOP) from the sequence
                 of rtl/sequencer.sv (waves.sequence_faults; each is written to standard error);
                 with any, t_handover_ms and pg_held have no value
  vin_dark_mv    the light's own level: the open-circuit voltage of an unloaded copy of the sized
                 cell, less SIGNOFF_VDD, averaged over the run (the cell sits this far above the
                 stated voltage before the stage draws; about +1.3 mV by its sizing)
  vth_rise_ring  VOUT at which PG first rose (a decision made on the ring's clock)
  pg_held        1 if PG rose and stayed high from the handover to the end of the run, SEL never
                 fell, the run went on at least HOLD_AFTER past the handover, and VOUT was no longer
                 falling at the end (its mean over the last SETTLED_PERIODS bench periods at most
                 FALL_TOLERANCE below its mean over the SETTLED_PERIODS before: a rail still
                 sliding down could lose PG after the run); 0 otherwise
  vout_end       VOUT at the end of the run

With SIGNOFF_RESTART = 1 (the restart row, R7: the run starts at VOUT = 0.6 V with PG, SEL and
RING_STOP forced high) it also prints
  restart_clear_us  when PG, SEL and RING_STOP had all fallen (the power-on reset cleared them)
and reads every figure above from that moment on; if they never all fall, nothing is measured.

Exits non-zero, printing nothing, when its input is missing or garbled.
"""

import os
import sys

import numpy as np

from waves import crossings, mean, run_post, sequence_faults

VIN_TOLERANCE = 5e-3
HOLD_AFTER = 0.18e-3  # 45 bench periods: the handover gap, RING_STOP and 10 R_o C_L (benches/startup.sp)
SETTLED_PERIODS = 10
FALL_TOLERANCE = 1e-3  # V
LOGIC_FLOOR = 0.45   # SEL and PG count as high above max(VOUT / 2, this): below ~0.9 V of VOUT the
                     # sequencer and the latch are unpowered and their outputs float near 0.1 V
NEEDED = ["v(vin)", "v(vout)", "v(xdut.sel)", "v(pg)", "v(xdut.seq_clk)", "v(xdut.ring_stop)", "v(bench_clk)",
          "v(xdut.ring_ls)", "v(xdut.vmax)", "v(vopen)"]


def cleared(t, lines, level):
    """The first time at which every one of lines is below level (the forced start has cleared),
    or None."""
    low = np.all([v <= level for v in lines], axis=0)
    return float(t[np.argmax(low)]) if np.any(low) else None


def figures(data, vdd, fclk, restart=0.0):
    if restart:
        # R7's restart case: the run starts with PG, SEL and RING_STOP forced high at VOUT = 0.6 V.
        # The power-on reset must clear them; every figure is then read from that moment on, as a
        # start-up from there. If they never clear, nothing is measured.
        level = np.maximum(data["v(vout)"] / 2, LOGIC_FLOOR)
        t0 = cleared(data["time"], [data[n] for n in ("v(pg)", "v(xdut.sel)", "v(xdut.ring_stop)")], level)
        out = {"restart_clear_us": None if t0 is None else t0 * 1e6}
        if t0 is None:
            print("startup_post: PG, SEL and RING_STOP never all fell after the forced start", file=sys.stderr)
            return out | dict.fromkeys(("sel_falls", "vin_dark_mv", "seq_faults", "vin_over_mv", "t_handover_ms",
                                        "vth_rise_ring", "pg_held", "vout_end"))
        keep = data["time"] >= t0
        data = {name: v[keep] for name, v in data.items()}
        return out | figures(data, vdd, fclk)
    t, vin, vout = data["time"], data["v(vin)"], data["v(vout)"]
    sel, pg = data["v(xdut.sel)"], data["v(pg)"]
    level = np.maximum(vout / 2, LOGIC_FLOOR)
    rises, falls = crossings(t, sel, level, True), crossings(t, sel, level, False)
    handover = rises[0] if len(rises) else None
    out = {"sel_falls": int(np.sum(falls > handover)) if handover is not None else 0}
    out["vin_dark_mv"] = (mean(t, data["v(vopen)"], t[0], t[-1]) - vdd) * 1e3
    faults = sequence_faults(t, pg, sel, data["v(xdut.seq_clk)"], data["v(xdut.ring_stop)"], data["v(bench_clk)"],
                             data["v(xdut.ring_ls)"], level, data["v(xdut.vmax)"] / 2, fclk)
    for fault in faults:
        print(f"startup_post: sequencer: {fault}", file=sys.stderr)
    out["seq_faults"] = len(faults)
    names = ("t_handover_ms", "vth_rise_ring", "pg_held", "vout_end")
    stop = handover if handover is not None else t[-1]
    span = t <= stop
    out["vin_over_mv"] = float(np.max(vin[span] - vdd)) * 1e3
    if out["vin_over_mv"] > VIN_TOLERANCE * 1e3:
        return out | dict.fromkeys(names)
    sequenced = handover is not None and out["sel_falls"] == 0 and not faults
    out["t_handover_ms"] = handover * 1e3 if sequenced else None
    pg_rises = crossings(t, pg, level, True)
    out["vth_rise_ring"] = float(np.interp(pg_rises[0], t, vout)) if len(pg_rises) else None
    held = 0
    if sequenced and len(pg_rises) and t[-1] >= handover + HOLD_AFTER:
        after = t >= handover
        span = SETTLED_PERIODS / fclk
        last, before = mean(t, vout, t[-1] - span, t[-1]), mean(t, vout, t[-1] - 2 * span, t[-1] - span)
        held = int(bool(np.all(pg[after] > level[after])) and last >= before - FALL_TOLERANCE)
    out["pg_held"] = held if not faults else None
    out["vout_end"] = float(vout[-1])
    return out


if __name__ == "__main__":
    # SIGNOFF_RESTART is set only for the restart row (R7); elsewhere the run starts from 0 V.
    restart = os.environ.get("SIGNOFF_RESTART", "0")
    try:
        restart = float(restart)
    except ValueError:
        print(f"startup_post: SIGNOFF_RESTART must be a number, not {restart!r}", file=sys.stderr)
        sys.exit(2)
    sys.exit(run_post(sys.argv, "startup_post", "startup.dat", NEEDED, ["VDD", "FCLK"],
                      lambda data, vdd, fclk: figures(data, vdd, fclk, restart)))
