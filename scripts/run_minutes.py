#!/usr/bin/env python3
"""Core-minutes of a signoff run, from its run folders (printed at the end of .ci/run).

signoff starts every tool (an ngspice deck, a command bench, DRC, LVS, extraction, a fault's
rerun) through one call that writes the command line to LOG.cmd and then, once a core is free,
opens LOG and streams the tool's output into it until the tool ends. So a run's own time is

    t_run = mtime(LOG) - birth(LOG)

(birth: the file's creation time, `stat -c %W`). Where the file system keeps no birth time, the
time LOG.cmd was written stands in for it; that also counts any wait for a free core, so the sum
is then an upper bound, and the output says so. A run's core-minutes are t_run x its cores: one,
as signoff's start-up file and every bench deck set one ngspice thread, except the benches named
with --cores (the sequencer's OpenROAD flow runs on two).

Runs are grouped by their place in the out folder: spec/BENCH for a bench's runs (every corner,
condition and mismatch sample), faults/NAME for a planted fault's runs, and the first two folder
levels for the rest. Exits 1 if no run is found or a run's times cannot be read or go backwards.

    python3 scripts/run_minutes.py build/signoff/wold_charge build/signoff/power_stage --cores flow=2
"""
import argparse
import subprocess
import sys
from pathlib import Path


class RunTimeError(Exception):
    pass


def find_runs(folders):
    """Every (LOG, LOG.cmd) pair below the folders, sorted."""
    runs = []
    for folder in folders:
        folder = Path(folder)
        if not folder.is_dir():
            raise RunTimeError(f"{folder}: no such run folder")
        for cmd in folder.rglob("*.cmd"):
            log = cmd.with_name(cmd.name[:-len(".cmd")])
            if not log.is_file():
                raise RunTimeError(f"{cmd}: its log {log.name} is missing (a run that never started)")
            runs.append((folder, log, cmd))
    if not runs:
        raise RunTimeError("no run found in " + ", ".join(str(f) for f in folders))
    return sorted(runs)


def stat_times(paths):
    """{path: (birth or None, mtime)} by one `stat` call (birth 0 or '-' means not kept)."""
    out = subprocess.run(["stat", "-c", "%W %Y %n", "--", *map(str, paths)], capture_output=True, text=True)
    if out.returncode != 0:
        raise RunTimeError(f"stat failed: {out.stderr.strip()}")
    times = {}
    for line in out.stdout.splitlines():
        birth, mtime, name = line.split(" ", 2)
        times[name] = (None if birth in ("0", "-") else float(birth), float(mtime))
    return times


def group_of(folder, log):
    parts = log.relative_to(folder).parts[:-1]
    if len(parts) >= 2 and parts[0] in ("spec", "faults"):
        key = "/".join(parts[:2])
    else:
        key = "/".join(parts[:2]) or log.name
    return f"{Path(folder).name}:{key}"


def bench_of(folder, log):
    parts = log.relative_to(folder).parts
    return parts[1] if len(parts) > 2 and parts[0] == "spec" else None


def core_minutes(folders, cores=None, stat=stat_times):
    """({group: [runs, core-minutes]}, approximate) for the runs below the folders."""
    cores = cores or {}
    runs = find_runs(folders)
    times = stat([p for _, log, cmd in runs for p in (log, cmd)])
    groups, approximate = {}, False
    for folder, log, cmd in runs:
        try:
            birth, end = times[str(log)]
            _, cmd_time = times[str(cmd)]
        except KeyError:
            raise RunTimeError(f"{log}: no time read") from None
        if birth is None:
            birth, approximate = cmd_time, True
        if end < birth:
            raise RunTimeError(f"{log}: ends {birth - end:.0f} s before it starts")
        n = cores.get(bench_of(folder, log), 1)
        entry = groups.setdefault(group_of(folder, log), [0, 0.0])
        entry[0] += 1
        entry[1] += (end - birth) / 60 * n
    return groups, approximate


def parse_cores(words):
    cores = {}
    for word in words or []:
        name, _, n = word.partition("=")
        if not name or not n.isdigit() or int(n) < 1:
            raise RunTimeError(f"--cores {word!r}: give BENCH=N")
        cores[name] = int(n)
    return cores


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folders", nargs="+", help="signoff out folders (build/signoff/NAME)")
    parser.add_argument("--cores", action="append", help="BENCH=N: the bench's runs use N cores")
    args = parser.parse_args(argv)
    try:
        groups, approximate = core_minutes(args.folders, parse_cores(args.cores))
    except RunTimeError as error:
        print(f"run_minutes: {error}", file=sys.stderr)
        return 1
    width = max(len(g) for g in groups)
    print(f"{'runs of':<{width}}  {'runs':>5}  {'core-min':>9}")
    for group, (n, minutes) in sorted(groups.items(), key=lambda kv: -kv[1][1]):
        print(f"{group:<{width}}  {n:>5}  {minutes:>9.1f}")
    total = sum(m for _, m in groups.values())
    runs = sum(n for n, _ in groups.values())
    print(f"whole check: {total:.1f} core-minutes in {runs} runs"
          + (" (upper bound: no birth times, the wait for a core is counted)" if approximate else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
