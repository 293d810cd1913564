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


def sequence_faults(t, pg, sel, seq_clk, ring_stop, bench_clk, ring_ls, level, ring_level, fclk):
    """Departures of the sequencer's outputs from the sequence of rtl/sequencer.sv, read in a
    whole-converter run's waveforms (the kit's flip-flops can mis-simulate while the figures
    still look right, so every run that holds the sequencer is checked by its outputs).

    level: the logic threshold of the VOUT-domain lines (a number or an array like t);
    ring_level: the same for RING_LS (VMAX domain). Checked from light-on to the end of the run,
    or to PG's first fall after its first rise (the sequencer is then reset, rightly):
      - SEL, SEQ_CLK and RING_STOP stay low until PG rises, and RING_STOP until SEL rises;
      - SEL rises at least 5 bench periods after PG (2 synchroniser and 4 counted rising edges:
        the 6th rising edge at the earliest), within 0.5 us of a falling RING_LS edge, and does
        not fall again;
      - SEQ_CLK stays low until 1.4-2.6 bench periods after SEL's rise (two falling edges of the
        synchroniser, then the next rising edge); from its first rise it follows every rising
        BENCH_CLK edge, and no high pulse is shorter than 0.4 period (no runt);
      - RING_STOP rises 1.9-2.2 bench periods after SEQ_CLK's first rise and does not fall.
    Returns a list of plain sentences, empty when the outputs follow the sequence."""
    period = 1 / fclk
    level = np.broadcast_to(level, t.shape)
    lines = {"SEL": sel, "SEQ_CLK": seq_clk, "RING_STOP": ring_stop}
    faults = []
    pg_up = crossings(t, pg, level, True)
    if pg[0] > level[0]:                 # PG high from the first point: it rose at the start
        pg_up = np.insert(pg_up, 0, t[0])
    t_pg = pg_up[0] if len(pg_up) else t[-1]
    pg_down = crossings(t, pg, level, False)
    pg_down = pg_down[pg_down > t_pg]
    stop = pg_down[0] if len(pg_down) else np.inf
    end = min(stop, t[-1])
    before = t < t_pg
    for name, v in lines.items():
        if np.any(v[before] > level[before]):
            faults.append(f"{name} was high before PG rose")
    if not len(pg_up):
        return faults

    def edges(v, lev, rising):
        found = crossings(t, v, lev, rising)
        return found[(found > t_pg) & (found < stop)]

    sel_up, sel_down = edges(sel, level, True), edges(sel, level, False)
    t_sel = sel_up[0] if len(sel_up) else stop
    waiting = (t > t_pg) & (t < min(t_sel, stop))
    if np.any(ring_stop[waiting] > level[waiting]):
        faults.append("RING_STOP was high before SEL rose")
    if not len(sel_up):
        if np.any(seq_clk[(t > t_pg) & (t <= stop)] > level[(t > t_pg) & (t <= stop)]):
            faults.append("SEQ_CLK was high with SEL low")
        return faults
    if t_sel - t_pg < 5 * period:
        faults.append(f"SEL rose {(t_sel - t_pg) / period:.2f} bench periods after PG (at least 5)")
    ring_falls = crossings(t, ring_ls, ring_level, False)
    ring_falls = ring_falls[ring_falls <= t_sel]
    if not len(ring_falls) or t_sel - ring_falls[-1] > 0.5e-6:
        faults.append("SEL did not rise at a falling RING_LS edge")
    if len(sel_down) and sel_down[0] > t_sel:
        faults.append("SEL fell after its rise")
    seq_up, seq_down = edges(seq_clk, level, True), edges(seq_clk, level, False)
    if np.any(seq_clk[(t > t_pg) & (t < t_sel)] > level[(t > t_pg) & (t < t_sel)]):
        faults.append("SEQ_CLK was high before SEL rose")
    if not len(seq_up):
        if end - t_sel > 3 * period:
            faults.append("SEQ_CLK never rose after SEL")
        return faults
    t_seq = seq_up[0]
    if not 1.4 <= (t_seq - t_sel) / period <= 2.6:
        faults.append(f"SEQ_CLK first rose {(t_seq - t_sel) / period:.2f} bench periods after SEL (1.4-2.6)")
    bench_up = edges(bench_clk, level, True)
    bench_up = bench_up[bench_up > t_seq - 0.25 * period]
    if len(bench_up) != len(seq_up):
        faults.append(f"SEQ_CLK rose {len(seq_up)} times for {len(bench_up)} rising BENCH_CLK edges")
    highs = [down - up for up in seq_up for down in seq_down[seq_down > up][:1]]
    if highs and min(highs) < 0.4 * period:
        faults.append(f"SEQ_CLK gave a runt pulse of {min(highs) * 1e9:.1f} ns")
    stop_up, stop_down = edges(ring_stop, level, True), edges(ring_stop, level, False)
    if len(stop_up):
        if not 1.9 <= (stop_up[0] - t_seq) / period <= 2.2:
            faults.append(f"RING_STOP rose {(stop_up[0] - t_seq) / period:.2f} bench periods after SEQ_CLK (1.9-2.2)")
        if len(stop_down) and stop_down[-1] > stop_up[0]:
            faults.append("RING_STOP fell after its rise")
    elif end - t_seq > 2.5 * period:
        faults.append("RING_STOP never rose")
    return faults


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
