#!/usr/bin/env python3
"""Figures of the takeback bench (review finding R6), from the waveforms that benches/takeback.sp
writes.

Reads $SIGNOFF_DIR/takeback.dat (VOUT, PG, SEL, SEQ_CLK, RING_STOP, BENCH_CLK, RING_LS, VMAX and
the event time tev as the node NTEV), SIGNOFF_FCLK and SIGNOFF_TB_CASE, and prints "name = value"
lines. Cases 1-3 (an event at tev after the handover):

  handed          1 if RING_STOP was high at tev (the bench clock had the stage), else 0; at 0 every
                  figure below has no value
  pg_fall_us      PG's first fall after tev, from tev
  ring_restart_us the first falling RING_LS edge after that fall (the ring clocks the stage again),
                  from tev
  vout_least      the least VOUT from tev to the end
  pg_rise_again   1 if PG rose again after its fall from a fresh decision on the ring, else 0. A
                  rise counts only if it comes no earlier than the first rising RING_LS edge that
                  follows a falling RING_LS edge after PG's fall: a whole stage-clock cycle on the
                  ring, the comparator's reset phase (RING_LS low) and then its decision edge
                  (RING_LS rising), both after the fall; and only if VOUT is at least VRISE_MIN at
                  the rise. A rise before that cycle (a stale decision, R18) does not count, nor
                  does a later one after it unless PG fell again in between.
  seq_faults      departures of the sequencer's outputs from rtl/sequencer.sv: up to tev and after
                  PG's fall (waves.sequence_faults on each part; after the fall the sequencer starts
                  again from reset), SEL or RING_STOP falling between tev and PG's fall, and SEL,
                  SEQ_CLK or RING_STOP still high 1 us after PG fell (the reset is asynchronous:
                  all three fall at once); each is written to standard error. (From tev the bench
                  clock itself may end with a short pulse, which SEQ_CLK passes on, rightly.) With any, pg_fall_us, ring_restart_us and pg_rise_again have no value.

Case 0 (no event, the bench clock absent from power-up, the ring alone clocks the stage; row
ring_hold), over the settled window, the last HOLD_PERIODS whole periods of the ring (from the
rising RING_LS edge HOLD_PERIODS before the last one, to the last):
  vout_hold       the least VOUT
  vout_slope_mv_ms VOUT's slope, a least-squares line through the window (printed: a settled level
                  shows a slope near zero, a sliding one a large negative slope)
  pg_held         1 if PG stayed high over the whole window and SEL, SEQ_CLK and RING_STOP stayed
                  low over the whole run (no handover without the bench clock), else 0
A run with fewer than 2 HOLD_PERIODS rising RING_LS edges after PG's first rise gives these no
value (the window then starts less than HOLD_PERIODS ring periods, ~4.5 R_o C_L, after PG rose).
Every figure of the other kind is none.

VRISE_MIN = 1.08 V: PG's nominal rising threshold 1.10 V less the 20 mV the comparator's offset is
budgeted (cells/pgood.spice: 3-sigma 10 mV of the 20), so that a right decision on a part inside
that budget always counts, while a rise with VOUT below it cannot come from a right decision.

Exits non-zero, printing nothing, when its input is missing or garbled, or SIGNOFF_TB_CASE is not
0, 1, 2 or 3.
"""

import sys

import numpy as np

from waves import Garbled, crossings, first_after, run_post, sequence_faults

LOGIC_FLOOR = 0.45     # as the start-up bench: below ~0.9 V of VOUT the logic is unpowered
RESET_WITHIN = 1e-6    # the sequencer's outputs follow PG's fall within this
EDGE = 10e-9           # the stuck switch acts within a few ns of tev
VRISE_MIN = 1.08       # V: PG's rising threshold less its offset budget (header)
HOLD_PERIODS = 20      # case 0: the settled window, in periods of the ring (R_o C_L ~ 4.4 of them)
NEEDED = ["v(vout)", "v(pg)", "v(xdut.sel)", "v(xdut.seq_clk)", "v(xdut.ring_stop)", "v(bench_clk)",
          "v(xdut.ring_ls)", "v(xdut.vmax)", "v(ntev)"]


def part(data, keep):
    return {name: v[keep] for name, v in data.items()}


def faults_of(data, level, fclk):
    return sequence_faults(data["time"], data["v(pg)"], data["v(xdut.sel)"], data["v(xdut.seq_clk)"],
                           data["v(xdut.ring_stop)"], data["v(bench_clk)"], data["v(xdut.ring_ls)"],
                           level, data["v(xdut.vmax)"] / 2, fclk)


TAKEBACK = ("handed", "pg_fall_us", "ring_restart_us", "vout_least", "pg_rise_again", "seq_faults")
HOLD = ("vout_hold", "vout_slope_mv_ms", "pg_held")


def fresh_rise(t, pg, level, ring_ls, ring_level, vout, t_fall):
    """The first rise of PG after t_fall that follows a whole stage-clock cycle on the ring (a
    falling, then a rising RING_LS edge, both after t_fall) with VOUT >= VRISE_MIN at the rise;
    None when PG's first rise after t_fall comes before that cycle (PG then stays up from a stale
    decision) or there is none. A rise that comes before the cycle and stays is never counted."""
    rises = crossings(t, pg, level, True)
    falls = crossings(t, pg, level, False)
    ring_fall = first_after(crossings(t, ring_ls, ring_level, False), t_fall)
    if ring_fall is None:
        return None
    decision = first_after(crossings(t, ring_ls, ring_level, True), ring_fall)
    if decision is None:
        return None
    for rise in rises[rises > t_fall]:
        if rise >= decision and float(np.interp(rise, t, vout)) >= VRISE_MIN:
            return rise
        if rise < decision:
            # PG came up before a fresh decision: only a later fall and rise may count
            if first_after(falls, rise) is None:
                return None
    return None


def hold_figures(data):
    t, vout, pg = data["time"], data["v(vout)"], data["v(pg)"]
    out = dict.fromkeys(TAKEBACK) | dict.fromkeys(HOLD)
    level = np.maximum(vout / 2, LOGIC_FLOOR)
    pg_up = crossings(t, pg, level, True)
    edges = crossings(t, data["v(xdut.ring_ls)"], data["v(xdut.vmax)"] / 2, True)
    if not len(pg_up) or np.sum(edges > pg_up[0]) < 2 * HOLD_PERIODS:
        print("takeback_post: case 0 needs 2 x %d ring periods after PG's rise" % HOLD_PERIODS, file=sys.stderr)
        return out
    start, stop = edges[-1 - HOLD_PERIODS], edges[-1]
    win = (t >= start) & (t <= stop)
    out["vout_hold"] = float(np.min(vout[win]))
    out["vout_slope_mv_ms"] = float(np.polyfit(t[win], vout[win], 1)[0])   # V/s = mV/ms
    held = bool(np.all(pg[win] > level[win]))
    for name in ("sel", "seq_clk", "ring_stop"):
        if np.any(data["v(xdut.%s)" % name][t > t[0]] > level[t > t[0]]):
            print(f"takeback_post: {name.upper()} rose without the bench clock", file=sys.stderr)
            held = False
    out["pg_held"] = int(held)
    return out


def figures(data, fclk, tb_case):
    if tb_case not in (0, 1, 2, 3):
        raise Garbled(f"tb_case {tb_case:g} is not 0, 1, 2 or 3")
    if tb_case == 0:
        return hold_figures(data)
    return takeback_figures(data, fclk) | dict.fromkeys(HOLD)


def takeback_figures(data, fclk):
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
    out["pg_rise_again"] = int(fresh_rise(t, pg, level, data["v(xdut.ring_ls)"], data["v(xdut.vmax)"] / 2,
                                          vout, t_fall) is not None)
    return out


if __name__ == "__main__":
    sys.exit(run_post(sys.argv, "takeback_post", "takeback.dat", NEEDED, ["FCLK", "TB_CASE"], figures))
