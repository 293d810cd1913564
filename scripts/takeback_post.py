#!/usr/bin/env python3
"""Figures of the takeback bench (review finding R6), from the waveforms that benches/takeback.sp
writes.

Reads $SIGNOFF_DIR/takeback.dat (VOUT, PG, SEL, SEQ_CLK, RING_STOP, BENCH_CLK, RING_LS, VMAX and
the event time tev as the node NTEV) and SIGNOFF_FCLK, and prints "name = value" lines:

  handed          1 if RING_STOP was high at tev (the bench clock had the stage), else 0; at 0 every
                  figure below has no value
  pg_fall_us      PG's first fall after tev, from tev
  ring_restart_us the first falling RING_LS edge after that fall (the ring clocks the stage again),
                  from tev
  vout_least      the least VOUT from tev to the end
  pg_rise_again   1 if PG rose again after its fall, else 0
  seq_faults      departures of the sequencer's outputs from rtl/sequencer.sv: up to tev and after
                  PG's fall (waves.sequence_faults on each part; after the fall the sequencer starts
                  again from reset), SEL or RING_STOP falling between tev and PG's fall, and SEL,
                  SEQ_CLK or RING_STOP still high 1 us after PG fell (the reset is asynchronous:
                  all three fall at once); each is written to standard error. (From tev the bench
                  clock itself may end with a short pulse, which SEQ_CLK passes on, rightly.) With any, pg_fall_us, ring_restart_us and pg_rise_again have no value.

Exits non-zero, printing nothing, when its input is missing or garbled.
"""

import sys

import numpy as np

from waves import crossings, first_after, run_post, sequence_faults

LOGIC_FLOOR = 0.45     # as the start-up bench: below ~0.9 V of VOUT the logic is unpowered
RESET_WITHIN = 1e-6    # the sequencer's outputs follow PG's fall within this
EDGE = 10e-9           # the stuck switch acts within a few ns of tev
NEEDED = ["v(vout)", "v(pg)", "v(xdut.sel)", "v(xdut.seq_clk)", "v(xdut.ring_stop)", "v(bench_clk)",
          "v(xdut.ring_ls)", "v(xdut.vmax)", "v(ntev)"]


def part(data, keep):
    return {name: v[keep] for name, v in data.items()}


def faults_of(data, level, fclk):
    return sequence_faults(data["time"], data["v(pg)"], data["v(xdut.sel)"], data["v(xdut.seq_clk)"],
                           data["v(xdut.ring_stop)"], data["v(bench_clk)"], data["v(xdut.ring_ls)"],
                           level, data["v(xdut.vmax)"] / 2, fclk)


def figures(data, fclk):
    t, vout, pg = data["time"], data["v(vout)"], data["v(pg)"]
    tev = float(data["v(ntev)"][0])
    if not t[0] < tev < t[-1]:
        return {"handed": 0, "pg_fall_us": None, "ring_restart_us": None, "vout_least": None,
                "pg_rise_again": None, "seq_faults": None}
    level = np.maximum(vout / 2, LOGIC_FLOOR)
    lev_at = float(np.interp(tev, t, level))
    out = {"handed": int(float(np.interp(tev, t, data["v(xdut.ring_stop)"])) > lev_at
                         and float(np.interp(tev, t, data["v(xdut.sel)"])) > lev_at)}
    out["vout_least"] = float(np.min(vout[t >= tev]))
    names = ("pg_fall_us", "ring_restart_us", "pg_rise_again")
    if not out["handed"]:
        print("takeback_post: the bench clock did not have the stage at tev (RING_STOP or SEL low)",
              file=sys.stderr)
        return out | dict.fromkeys(names) | {"seq_faults": None}
    t_fall = first_after(crossings(t, pg, level, False), tev)
    before = t < tev - EDGE      # up to the event, not its own edge on the bench clock
    faults = faults_of(part(data, before), level[before], fclk)
    end = t_fall if t_fall is not None else t[-1]
    held = (t > tev) & (t < end)
    for name in ("SEL", "RING_STOP"):
        if np.any(data["v(xdut.%s)" % name.lower()][held] < level[held]):
            faults.append(f"{name} fell before PG")
    if t_fall is not None:
        at = t_fall + RESET_WITHIN
        for name in ("SEL", "SEQ_CLK", "RING_STOP"):
            if float(np.interp(at, t, data["v(xdut.%s)" % name.lower()])) > float(np.interp(at, t, level)):
                faults.append(f"{name} was still high {RESET_WITHIN * 1e6:g} us after PG fell")
        after = t >= at
        if np.count_nonzero(after) >= 3:
            faults += [f"after the takeback: {f}" for f in faults_of(part(data, after), level[after], fclk)]
    for fault in faults:
        print(f"takeback_post: sequencer: {fault}", file=sys.stderr)
    out["seq_faults"] = len(faults)
    if faults or t_fall is None:
        return out | dict.fromkeys(names)
    restart = first_after(crossings(t, data["v(xdut.ring_ls)"], data["v(xdut.vmax)"] / 2, False), t_fall)
    out["pg_fall_us"] = (t_fall - tev) * 1e6
    out["ring_restart_us"] = None if restart is None else (restart - tev) * 1e6
    out["pg_rise_again"] = int(first_after(crossings(t, pg, level, True), t_fall) is not None)
    return out


if __name__ == "__main__":
    sys.exit(run_post(sys.argv, "takeback_post", "takeback.dat", NEEDED, ["FCLK"], figures))
