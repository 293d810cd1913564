#!/usr/bin/env python3
"""Figures of the dead-time bench, from the waveforms that benches/deadtime.sp writes.

Reads $SIGNOFF_DIR/deadtime.dat (ngspice wrdata, one time column, a header of vector names) and
prints "name = value" lines:

  dead_ns  least dead time between PH_P and each series phase, on both edges, at the switches'
           turn-on levels (R3), from PH_P's falling edge number SKIP_EDGES on (the first periods
           hold the bootstrap nodes' first charge sharing); the measure is the steady bench's
           (steady_post.dead_times); no value with fewer edges than that
  edges    falling edges of PH_P from that edge on

Exits non-zero, printing nothing, when its input is missing or garbled.
"""

import sys

from steady_post import NMOS_ON, dead_times
from waves import crossings, run_post

SKIP_EDGES = 2
NEEDED = ["v(ph_p)", "v(ph_s)", "v(ph_sb)", "v(vmax)"]


def figures(data):
    t, p = data["time"], data["v(ph_p)"]
    edges = crossings(t, p, NMOS_ON, False)
    if len(edges) < SKIP_EDGES:
        return {"dead_ns": None, "edges": 0}
    start = edges[SKIP_EDGES - 1]
    dead = dead_times(t, p, data["v(ph_s)"], data["v(ph_sb)"], data["v(vmax)"], start)
    return {"dead_ns": dead * 1e9 if dead is not None else None, "edges": len(edges) - SKIP_EDGES + 1}


if __name__ == "__main__":
    sys.exit(run_post(sys.argv, "deadtime_post", "deadtime.dat", NEEDED, [], figures))
