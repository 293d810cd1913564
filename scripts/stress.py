#!/usr/bin/env python3
"""Largest voltage across any two terminals of any 1.8 V MOS device over a transient run.

Post script of the stress bench. It reads the deck as run ($SIGNOFF_DIR/run.sp) and the files it
.includes (the project's cells and the kit's standard cells; the kit's model files are skipped),
flattens the hierarchy from the top-level X instances as ngspice names it (xdut.xcg.node; top-level
nodes plain; 0 and gnd are ground), and collects every sky130_fd_pr__[np]fet_01v8* device
(and the kit cells' special_[np]fet_01v8*) with its d, g, s, b nets. It then reads the ngspice
raw file (binary or ascii) and prints

    vdev_max = <max over time, devices and terminal pairs of |V(a) - V(b)|>

and one line naming the device, the terminal pair and the time. Only the devices under the
instance path given by --under are judged (default xdut, the IP in every whole-converter bench; the
bench's own cells, such as its clock inverters, are not the IP); '--under ""' takes every device.
Any missing or damaged input
(netlist, raw file, a terminal node not in the raw file, a cut-off or garbled raw file, no device)
is an error: a message on stderr, exit status 1, no figure.

    python3 scripts/stress.py [RAW] [--netlist DECK] [--under INSTANCE] [--takeback]
RAW defaults to stress.raw and DECK to run.sp; relative names are taken in $SIGNOFF_DIR when set.

--takeback (benches/stress_takeback.sp, whose raw file starts before the bench clock starts, at
the time held by the node NTCLK, and runs past its stop, at the time held by NTEV): the figures
count only if the run shows a handover and a takeback, read from the same raw file with VOUT / 2
as PG's and RING_STOP's logic level and VMAX / 2 as RING_LS's: the window starting before t_clk,
PG high from t_clk to tev, RING_STOP low at the last point before t_clk (the stage on the ring when
the clock started) and high at the last point before tev (on the bench clock when it stopped), PG
falling after tev, and at least RING_EDGES rising RING_LS edges after PG's fall (the ring clocks
the stage again). Anything else is an error, with no figure. The window is then read in two parts,
each with its figure and its device line:
    vdev_max = <from TAKEBACK_LEAD before tev to the end: the takeback>
    vdev_handover = <from the start to tev: the handover>
and three more lines:
    pg_fall_us = <PG's first fall after tev, from tev>
    ring_edges = <rising RING_LS edges from PG's fall to the end>
    handover_us = <RING_STOP's first rise after t_clk, from t_clk>
Python 3 with numpy, and scripts/waves.py beside it.
"""

import argparse
import os
import re
import sys

import numpy as np

from waves import crossings

MOS = re.compile(r"^sky130_fd_pr__(special_)?[np]fet_01v8(_\w+)?$")
KIT_PRIMITIVE = "sky130_fd_pr__"
GROUND = {"0", "gnd"}
TERMINALS = ("d", "g", "s", "b")
CHUNK_VALUES = 4_000_000  # pair voltages held at once (rows x pairs): bounds the memory
RING_EDGES = 2  # --takeback: rising RING_LS edges after PG's fall that show the ring running
TAKEBACK_NODES = ("pg", "vout", "xdut.ring_stop", "xdut.ring_ls", "xdut.vmax", "ntclk", "ntev")
TAKEBACK_LEAD = 10e-6  # --takeback: vdev_max's part of the window opens this long before tev


class StressError(Exception):
    """An input that gives no trustworthy figure."""


# ---------------------------------------------------------------------------- netlist

def is_model_file(path):
    """The kit's device models (sky130A/libs.tech/...): no circuit to flatten."""
    return "/libs.tech/" in os.path.abspath(path).replace(os.sep, "/")


def tokens(line):
    """Split a card into words, keeping {..}, '..' and ".." together; 'a = b' becomes 'a=b'."""
    line = re.sub(r"\s*=\s*", "=", line)
    out, cur, depth, quote = [], "", 0, None
    for ch in line:
        if quote:
            cur += ch
            if ch == quote:
                quote = None
        elif ch in "'\"":
            quote = ch
            cur += ch
        elif ch == "{":
            depth += 1
            cur += ch
        elif ch == "}":
            depth -= 1
            cur += ch
        elif ch.isspace() and depth == 0:
            if cur:
                out.append(cur)
            cur = ""
        else:
            cur += ch
    if cur:
        out.append(cur)
    return out


def cards(path):
    """The logical lines of a SPICE file: continuations joined, comments dropped."""
    try:
        with open(path, errors="replace") as f:
            raw = f.read().splitlines()
    except OSError as e:
        raise StressError(f"cannot read netlist {path}: {e.strerror}")
    out = []
    for line in raw:
        line = re.split(r"\s\$|;|//", line, maxsplit=1)[0].rstrip()
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if out:
                out[-1] += " " + s[1:]
            continue
        out.append(s)
    return out


class Netlist:
    def __init__(self):
        self.subckts = {}      # name -> (ports, [instances])
        self.top = []          # instances of the top level
        self.globals = set()

    def read(self, path, depth=0, body=None):
        if depth > 20:
            raise StressError(f"includes nested too deep at {path}")
        body = self.top if body is None else body
        stack = []
        in_control = False
        for card in cards(path):
            low = card.lower()
            words = tokens(card)
            key = words[0].lower()
            if in_control:
                in_control = key != ".endc"
                continue
            if key == ".control":
                in_control = True
            elif key == ".end":
                break
            elif key in (".include", ".inc"):
                if len(words) < 2:
                    raise StressError(f"{path}: .include without a file")
                inc = words[1].strip("'\"")
                inc = os.path.join(os.path.dirname(os.path.abspath(path)), inc)
                if not is_model_file(inc):
                    if not os.path.isfile(inc):
                        raise StressError(f"{path}: included file {inc} is missing")
                    self.read(inc, depth + 1, body)
            elif key == ".lib":
                continue  # the kit's models
            elif key == ".subckt":
                w = tokens(low)
                if len(w) < 2:
                    raise StressError(f"{path}: .subckt without a name")
                ports = [p for p in w[2:] if "=" not in p and p != "params:"]
                stack.append(body)
                body = []
                self.subckts[w[1]] = (ports, body)
            elif key == ".ends":
                if not stack:
                    raise StressError(f"{path}: .ends without .subckt")
                body = stack.pop()
            elif key == ".global":
                self.globals.update(tokens(low)[1:])
            elif key[0] in "xm":
                body.append(tokens(low))
        if stack:
            raise StressError(f"{path}: .subckt without .ends")

    def devices(self):
        """[(instance path, model, (d, g, s, b) nets)] of every 1.8 V MOS, flattened."""
        found = []

        def net(name, prefix, ports):
            if name in GROUND:
                return "0"
            if name in ports:
                return ports[name]
            if name in self.globals:
                return name
            return prefix + name

        def walk(instances, prefix, ports, depth):
            if depth > 50:
                raise StressError(f"subcircuits nested too deep at {prefix}")
            for w in instances:
                name = w[0]
                if name[0] == "m":
                    if len(w) < 6:
                        raise StressError(f"MOS {prefix}{name} has fewer than four terminals")
                    if MOS.match(w[5]):
                        found.append((prefix + name, w[5],
                                      tuple(net(n, prefix, ports) for n in w[1:5])))
                    continue
                args = []
                for t in w[1:]:
                    if "=" in t or t == "params:":
                        break
                    args.append(t)
                if len(args) < 1:
                    raise StressError(f"instance {prefix}{name} names no subcircuit")
                model, nodes = args[-1], [net(n, prefix, ports) for n in args[:-1]]
                if MOS.match(model):
                    if len(nodes) < 4:
                        raise StressError(f"MOS {prefix}{name} has fewer than four terminals")
                    found.append((prefix + name, model, tuple(nodes[:4])))
                elif model in self.subckts:
                    sub_ports, sub_body = self.subckts[model]
                    if len(sub_ports) != len(nodes):
                        raise StressError(
                            f"instance {prefix}{name} gives {len(nodes)} nodes to {model}, "
                            f"which has {len(sub_ports)} ports")
                    walk(sub_body, f"{prefix}{name}.", dict(zip(sub_ports, nodes)), depth + 1)
                elif model.startswith(KIT_PRIMITIVE):
                    continue  # the kit's resistors, capacitors, diodes, other voltage classes
                else:
                    raise StressError(f"instance {prefix}{name}: subcircuit {model} is not defined")

        walk(self.top, "", {}, 0)
        return found


# ---------------------------------------------------------------------------- raw file

class Plot:
    """One plot of an ngspice raw file: names, and a reader of the data by rows."""

    def __init__(self, name, variables, points, data):
        self.name, self.variables, self.points, self.data = name, variables, points, data


def read_raw(path):
    try:
        f = open(path, "rb")
    except OSError as e:
        raise StressError(f"cannot read raw file {path}: {e.strerror}")
    size = os.path.getsize(path)
    plots = []
    with f:
        while True:
            header = {}
            variables = []
            line = f.readline()
            while line and not line.strip():
                line = f.readline()
            if not line:
                break
            while True:
                if not line:
                    raise StressError(f"raw file {path} is cut off in a header")
                text = line.decode("latin-1").rstrip("\r\n")
                if text in ("Binary:", "Values:"):
                    break
                if text.startswith(("\t", " ")) and "Variables" in header:
                    parts = text.split()
                    if len(parts) < 3 or not parts[0].isdigit():
                        raise StressError(f"raw file {path}: garbled variable line {text!r}")
                    variables.append((parts[1].lower(), parts[2].lower()))
                elif ":" in text:
                    k, v = text.split(":", 1)
                    header[k.strip()] = v.strip()
                else:
                    raise StressError(f"raw file {path}: garbled header line {text!r}")
                line = f.readline()
            try:
                nvars = int(header["No. Variables"])
                npoints = int(header["No. Points"])
            except (KeyError, ValueError):
                raise StressError(f"raw file {path}: header lacks No. Variables / No. Points")
            if nvars != len(variables) or nvars < 1:
                raise StressError(f"raw file {path}: {len(variables)} variables listed, "
                                  f"{nvars} declared")
            flags = header.get("Flags", "real").lower()
            if "complex" in flags:
                raise StressError(f"raw file {path}: complex data; a transient run is needed")
            if text == "Binary:":
                start = f.tell()
                need = npoints * nvars * 8
                if size - start < need:
                    raise StressError(f"raw file {path} is cut off: {size - start} bytes of data, "
                                      f"{need} declared")
                data = np.memmap(path, dtype="<f8", mode="r", offset=start,
                                 shape=(npoints, nvars)) if npoints else np.zeros((0, nvars))
                f.seek(start + need)
            else:
                data = read_ascii_values(f, path, npoints, nvars)
            plots.append(Plot(header.get("Plotname", ""), variables, npoints, data))
    if not plots:
        raise StressError(f"raw file {path} holds no plot")
    return plots


def read_ascii_values(f, path, npoints, nvars):
    data = np.empty((npoints, nvars))
    words = []
    for p in range(npoints):
        while len(words) < nvars + 1:
            line = f.readline()
            if not line:
                raise StressError(f"raw file {path} is cut off at point {p} of {npoints}")
            words += line.split()
        try:
            if int(words[0]) != p:
                raise ValueError
            data[p] = [float(w.split(b",")[0]) for w in words[1:nvars + 1]]
        except ValueError:
            raise StressError(f"raw file {path}: garbled values at point {p}")
        words = words[nvars + 1:]
    return data


def voltage_columns(plot):
    """{node: column} of the node voltages of a plot (v(x) or a plain name of type voltage)."""
    cols = {}
    for i, (name, kind) in enumerate(plot.variables):
        if kind != "voltage":
            continue
        m = re.fullmatch(r"v\((.+)\)", name)
        cols[m.group(1) if m else name] = i
    return cols


# ---------------------------------------------------------------------------- the figure

def worst_stress(devices, plots, windows=((-np.inf, np.inf),)):
    """[(value, device index, terminal pair, time)] of the largest terminal-to-terminal voltage in
    each time window (lo <= t < hi); a window with no point is an error."""
    pairs = {}  # (net a, net b) -> (first device index, terminal a, terminal b)
    for k, (_, _, nets) in enumerate(devices):
        for i in range(4):
            for j in range(i + 1, 4):
                a, b = nets[i], nets[j]
                if a != b:
                    pairs.setdefault((a, b), (k, TERMINALS[i], TERMINALS[j]))
    nets = sorted({n for p in pairs for n in p})
    bests = [(0.0, None, None) for _ in windows]  # value, pair, time
    for plot in plots:
        cols = voltage_columns(plot)
        missing = [n for n in nets if n != "0" and n not in cols]
        if missing:
            users = [devices[pairs[p][0]][0] for p in pairs if p[0] in missing or p[1] in missing]
            raise StressError(
                f"{len(missing)} terminal nodes are not in the raw file ({plot.name}), e.g. "
                f"{', '.join(missing[:5])} (device {users[0]})")
        if plot.points == 0:
            raise StressError(f"raw file plot {plot.name!r} has no points")
        tcol = next((i for i, (n, kind) in enumerate(plot.variables) if kind == "time"), 0)
        idx = {n: i for i, n in enumerate(nets)}
        take = [cols.get(n, tcol) for n in nets]  # ground: any column, zeroed below
        zero = [idx["0"]] if "0" in idx else []
        keys = list(pairs)
        pa = np.array([idx[a] for a, _ in keys])
        pb = np.array([idx[b] for _, b in keys])
        step = max(1, min(plot.points, CHUNK_VALUES // max(1, len(keys))))
        last_t = -np.inf
        for r0 in range(0, plot.points, step):
            rows = np.asarray(plot.data[r0:r0 + step])
            t = rows[:, tcol]
            v = rows[:, take]
            if not (np.all(np.isfinite(v)) and np.all(np.isfinite(t))):
                raise StressError(f"raw file is garbled: values not finite near point {r0}")
            if t[0] < last_t or np.any(np.diff(t) < 0):
                raise StressError(f"raw file is garbled: time runs backwards near point {r0}")
            last_t = t[-1]
            if zero:
                v[:, zero] = 0.0
            d = np.abs(v[:, pa] - v[:, pb])
            for w, (lo, hi) in enumerate(windows):
                rs = np.nonzero((t >= lo) & (t < hi))[0]
                if len(rs) == 0:
                    continue
                flat = int(np.argmax(d[rs]))
                r, c = divmod(flat, d.shape[1])
                if d[rs[r], c] > bests[w][0] or bests[w][1] is None:
                    bests[w] = (float(d[rs[r], c]), keys[c], float(t[rs[r]]))
    out = []
    for (lo, hi), (value, pair, time) in zip(windows, bests):
        if pair is None:
            raise StressError(f"no point of the raw file in the window from {lo * 1e6:.3f} to "
                              f"{hi * 1e6:.3f} us")
        k, ta, tb = pairs[pair]
        out.append((value, k, (ta, tb, pair), time))
    return out


def takeback(plots):
    """(t_clk, tev, PG's first fall after tev from tev, rising RING_LS edges after it, RING_STOP's
    first rise after t_clk from t_clk) of a run through a handover and a takeback."""
    plot = plots[0]
    cols = voltage_columns(plot)
    missing = [n for n in TAKEBACK_NODES if n not in cols]
    if missing:
        raise StressError(f"--takeback: the raw file has no {', '.join(missing)}")
    if plot.points < 3:
        raise StressError("--takeback: fewer than three points in the raw file")
    tcol = next((i for i, (n, kind) in enumerate(plot.variables) if kind == "time"), 0)
    data = np.asarray(plot.data)
    t = data[:, tcol]
    v = {n: data[:, cols[n]] for n in TAKEBACK_NODES}
    if not all(np.all(np.isfinite(x)) for x in list(v.values()) + [t]) or np.any(np.diff(t) < 0):
        raise StressError("--takeback: values not finite, or time runs backwards")
    level, ring_level = v["vout"] / 2, v["xdut.vmax"] / 2
    tclk, tev = float(v["ntclk"][0]), float(v["ntev"][0])
    if not t[0] < tclk < tev < t[-1]:
        raise StressError(f"--takeback: the window ({t[0] * 1e6:.3f} to {t[-1] * 1e6:.3f} us) "
                          f"does not hold t_clk ({tclk * 1e6:.3f} us) and after it tev "
                          f"({tev * 1e6:.3f} us)")
    on = (t >= tclk) & (t < tev)
    if np.any(v["pg"][on] < level[on]):
        raise StressError("--takeback: PG was low between the bench clock's start and tev")
    j = int(np.argmax(t >= tclk)) - 1
    if not v["xdut.ring_stop"][j] < level[j]:
        raise StressError("--takeback: RING_STOP was high at t_clk: the stage was not on the "
                          "ring when the bench clock started")
    k = int(np.argmax(t >= tev)) - 1
    if not v["xdut.ring_stop"][k] > level[k]:
        raise StressError("--takeback: RING_STOP was low at tev: the stage was not on the bench "
                          "clock when it stopped")
    stops = crossings(t, v["xdut.ring_stop"], level, True)
    t_stop = float(stops[stops > t[j]][0])
    falls = crossings(t, v["pg"], level, False)
    falls = falls[falls > tev]
    if len(falls) == 0:
        raise StressError("--takeback: PG did not fall after the bench clock stopped")
    t_fall = float(falls[0])
    n = int(np.sum(crossings(t, v["xdut.ring_ls"], ring_level, True) > t_fall))
    if n < RING_EDGES:
        raise StressError(f"--takeback: {n} rising RING_LS edges after PG's fall, fewer than "
                          f"{RING_EDGES}: the ring did not take the stage back")
    return tclk, tev, (t_fall - tev) * 1e6, n, (t_stop - tclk) * 1e6


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("raw", nargs="?", default="stress.raw", help="ngspice raw file (stress.raw)")
    ap.add_argument("--netlist", default="run.sp", help="the deck as run (run.sp)")
    ap.add_argument("--under", default="xdut",
                    help="judge only devices under this instance path (default xdut, the IP); '' for all")
    ap.add_argument("--takeback", action="store_true",
                    help="the run must show a handover and a takeback (see the header); read the "
                         "window in two parts and print their events too")
    a = ap.parse_args(argv)
    where = os.environ.get("SIGNOFF_DIR", "")

    def place(p):
        return p if os.path.isabs(p) or not where else os.path.join(where, p)

    try:
        deck, raw = place(a.netlist), place(a.raw)
        if not os.path.isfile(deck):
            raise StressError(f"netlist {deck} is missing"
                              + ("" if where else " (SIGNOFF_DIR is not set)"))
        if not os.path.isfile(raw):
            raise StressError(f"raw file {raw} is missing")
        net = Netlist()
        net.read(deck)
        devices = net.devices()
        under = a.under.lower()
        if under:
            devices = [d for d in devices if d[0].startswith(under + ".")]
        if not devices:
            raise StressError(f"no 1.8 V MOS device (sky130_fd_pr__[np]fet_01v8*) in {deck}"
                              + (f" under {under}" if under else ""))
        plots = [p for p in read_raw(raw) if "transient" in p.name.lower()]
        if not plots:
            raise StressError(f"raw file {raw} holds no transient plot")
        events = takeback(plots) if a.takeback else None
        if events:
            tev = events[1]
            worst = worst_stress(devices, plots, ((tev - TAKEBACK_LEAD, np.inf), (-np.inf, tev)))
        else:
            worst = worst_stress(devices, plots)
    except StressError as e:
        print(f"stress: error: {e}", file=sys.stderr)
        return 1
    except (ValueError, IndexError, KeyError) as e:
        print(f"stress: error: unreadable input ({type(e).__name__}: {e})", file=sys.stderr)
        return 1
    scope = (f"; {len(devices)} devices of 1.8 V checked"
             + (f" (those under {a.under.lower()})" if a.under else ""))
    for (value, k, (ta, tb, (na, nb)), time), figure, part in zip(
            worst, ("vdev_max", "vdev_handover"), ("", " in the handover (before tev)")):
        name, model, _ = devices[k]
        print(f"{figure} = {value:.6f}")
        print(f"worst device{part}: {name} ({model}), terminals {ta}-{tb} ({na} to {nb}), "
              f"{value:.4f} V at {time * 1e6:.3f} us" + scope)
    if events:
        print(f"pg_fall_us = {events[2]:.3f}")
        print(f"ring_edges = {events[3]}")
        print(f"handover_us = {events[4]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
