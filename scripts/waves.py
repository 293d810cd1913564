"""Reading and measuring the waveforms that the benches write with ngspice's wrdata.

The benches write one time column and a header of vector names (set wr_singlescale,
set wr_vecnames). ngspice may write a time point twice (at a breakpoint); the later row is kept. Everything here raises Garbled for input it cannot read; the post scripts turn
that into a non-zero exit with no figure.
"""

import os
import sys

import numpy as np


class Garbled(Exception):
    pass


def read(path, needed):
    """{vector name in lower case: array}, with 'time', holding at least the vectors needed."""
    try:
        with open(path) as stream:
            names = stream.readline().split()
            rows = np.loadtxt(stream, ndmin=2)
    except (OSError, ValueError) as error:
        raise Garbled(f"{path}: {error}") from None
    names = [name.lower() for name in names]
    if not names or names[0] != "time" or rows.shape[0] < 3 or rows.shape[1] != len(names):
        raise Garbled(f"{path}: expected a header 'time NAME ...' and {len(names)} columns of numbers")
    if not np.all(np.isfinite(rows)) or np.any(np.diff(rows[:, 0]) < 0):
        raise Garbled(f"{path}: values are not finite, or time goes backwards")
    # ngspice writes a time point twice at some breakpoints: keep the later row of each repeat.
    rows = rows[np.append(np.diff(rows[:, 0]) > 0, True)]
    if rows.shape[0] < 3:
        raise Garbled(f"{path}: fewer than three distinct time points")
    data = dict(zip(names, rows.T))
    if missing := [name for name in needed if name not in data]:
        raise Garbled(f"{path}: no column {', '.join(missing)}")
    return data


def crossings(t, v, level, rising):
    """Times at which v crosses level (a number, or an array like v) upwards or downwards."""
    level = np.broadcast_to(level, v.shape)
    above = v > level
    index = np.where(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    d0, d1 = v[index] - level[index], v[index + 1] - level[index + 1]
    return t[index] + (t[index + 1] - t[index]) * d0 / (d0 - d1)


def mean(t, v, start, stop):
    """Time average of v over [start, stop], by the trapezoid rule on the points inside."""
    inside = (t >= start) & (t <= stop)
    tt, vv = t[inside], v[inside]
    if len(tt) < 2:
        raise Garbled(f"no points between {start:g} and {stop:g} s")
    return float(np.sum((vv[1:] + vv[:-1]) * np.diff(tt)) / 2 / (tt[-1] - tt[0]))


def first_after(times, after):
    later = times[times > after]
    return later[0] if len(later) else None


def show(out):
    for name, value in out.items():
        print(f"{name} = {'none' if value is None else format(value, '.6g')}")


def run_post(argv, name, default_file, needed, conditions, figures):
    """A post script's main: read the waveform file (argv[1], or default_file in $SIGNOFF_DIR) and
    the conditions SIGNOFF_<NAME>, print figures(data, *conditions). Returns the exit code: 2, with
    nothing printed on standard output, for a missing or garbled input."""
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), default_file)
    try:
        values = [float(os.environ[f"SIGNOFF_{condition}"]) for condition in conditions]
    except (KeyError, ValueError) as error:
        print(f"{name}: {', '.join('SIGNOFF_' + c for c in conditions)} must be numbers ({error})", file=sys.stderr)
        return 2
    try:
        out = figures(read(path, needed), *values)
    except Garbled as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 2
    show(out)
    return 0
