#!/usr/bin/env python3
"""Write a Yosys-mapped netlist (write_json) as a SPICE subcircuit of sky130_fd_sc_hd cells.

Each cell is instantiated with its pins in the order of its .subckt line in the kit's SPICE file;
VPWR/VPB go to the power port, VGND/VNB to the ground port, and constant bits to the HI/LO outputs
of one sky130_fd_sc_hd__conb_1 (no ideal sources). Anything the kit file can't resolve (a cell it
lacks, a supply pin other than those four, an input left open, an undefined bit) is an error: the
script then exits non-zero and leaves no netlist behind.

    seq2spice.py --kit sky130_fd_sc_hd.spice --top sequencer \
        --ports "VOUT VSS PG RING_LS BENCH_CLK SEQ_CLK SEL RING_STOP" -o out.spice in.json

Python 3 standard library only.
"""

import argparse
import json
import os
import re
import sys
import tempfile
from collections import Counter

POWER_PINS = ("VPWR", "VPB")
GROUND_PINS = ("VGND", "VNB")
TIE_CELL = "sky130_fd_sc_hd__conb_1"


class NetlistError(Exception):
    """The input can't be written as a correct netlist."""


def read_kit_pins(path):
    """Return {cell: [pins in .subckt order]} from a SPICE library file (handles '+' lines)."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise NetlistError(f"cannot read the kit's SPICE file {path}: {e.strerror}")
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    pins = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [w for w in words[2:] if "=" not in w]
    if not pins:
        raise NetlistError(f"no .subckt in the kit's SPICE file {path}")
    return pins


def spice_name(name):
    """A SPICE-safe node or instance name: [A-Za-z0-9_] only (cnt[2] -> cnt_2)."""
    s = re.sub(r"[^A-Za-z0-9_]+", "_", name.lstrip("\\")).strip("_")
    return s or "n"


class Names:
    """Unique names, compared without case as ngspice does."""

    def __init__(self):
        self.used = set()

    def take(self, name):
        key = name.lower()
        if key in self.used:
            raise NetlistError(f"name {name} is used twice")
        self.used.add(key)
        return name

    def fresh(self, base):
        name, i = base, 1
        while name.lower() in self.used:
            i += 1
            name = f"{base}_{i}"
        return self.take(name)


def convert(design, kit_pins, top, ports, power, ground, sources):
    """Return the SPICE text of module `top` of a Yosys JSON design."""
    try:
        modules = design["modules"]
        mod = modules[top]
        mod_ports = mod["ports"]
        cells = mod["cells"]
        netnames = mod.get("netnames", {})
    except (KeyError, TypeError):
        raise NetlistError(f"not a Yosys JSON netlist with a module {top}")
    if power not in ports or ground not in ports:
        raise NetlistError(f"the port list must hold the supplies {power} and {ground}")
    signal_ports = [p for p in ports if p not in (power, ground)]
    if sorted(signal_ports) != sorted(mod_ports):
        raise NetlistError(
            f"ports {' '.join(signal_ports)} do not match module {top}'s ports "
            f"{' '.join(mod_ports)}")

    names = Names()
    for p in ports:
        names.take(p)
    net = {}  # Yosys bit number -> node name
    for p in signal_ports:
        bits = mod_ports[p].get("bits", [])
        if len(bits) != 1 or not isinstance(bits[0], int):
            raise NetlistError(f"port {p} must be one bit wired to a net")
        if bits[0] in net:
            raise NetlistError(f"ports {net[bits[0]]} and {p} are the same net")
        net[bits[0]] = p
    # Name the other nets after the design's own (public) names where it has them.
    for nname in sorted(netnames):
        info = netnames[nname]
        if info.get("hide_name", 1):
            continue
        bits = info.get("bits", [])
        for i, b in enumerate(bits):
            if isinstance(b, int) and b not in net:
                net[b] = names.fresh(spice_name(nname if len(bits) == 1 else f"{nname}_{i}"))

    def node(bit):
        if isinstance(bit, int):
            if bit not in net:
                net[bit] = names.fresh(f"n{bit}")
            return net[bit]
        if bit in ("0", "1"):
            return tie[bit]
        raise NetlistError(f"undefined bit {bit!r} in the netlist")

    # Constants come from one tie cell; its nets are named before any cell needs them.
    consts = {b for c in cells.values() for bits in c.get("connections", {}).values()
              for b in bits if b in ("0", "1")}
    tie = {}
    if consts:
        tie = {"1": names.fresh("tie_hi"), "0": names.fresh("tie_lo")}

    lines = []
    drivers = {}
    counts = Counter()
    inst_names = Names()
    for cname, cell in cells.items():
        ctype = cell.get("type")
        if not isinstance(ctype, str):
            raise NetlistError(f"cell {cname} has no type")
        if ctype not in kit_pins:
            raise NetlistError(f"cell {cname}: {ctype} is not in the kit's SPICE file")
        conns = cell.get("connections", {})
        dirs = dict(cell.get("port_directions", {}))
        dirs.update({p: v.get("direction") for p, v in
                     modules.get(ctype, {}).get("ports", {}).items()})
        unknown = set(conns) - set(kit_pins[ctype])
        if unknown:
            raise NetlistError(f"cell {cname}: {ctype} has no pin {' '.join(sorted(unknown))}")
        outs = [p for p in kit_pins[ctype] if dirs.get(p) == "output" and p in conns]
        first_out = node(conns[outs[0]][0]) if outs and len(conns[outs[0]]) == 1 else None
        inst = inst_names.fresh("X" + (first_out if first_out else f"u{len(lines) + 1}"))
        words = [inst]
        for pin in kit_pins[ctype]:
            if pin in POWER_PINS:
                words.append(power)
            elif pin in GROUND_PINS:
                words.append(ground)
            elif pin in conns:
                bits = conns[pin]
                if len(bits) != 1:
                    raise NetlistError(f"cell {cname} pin {pin} is {len(bits)} bits wide")
                words.append(node(bits[0]))
                if dirs.get(pin) == "output" and isinstance(bits[0], int):
                    drivers.setdefault(bits[0], (ctype, inst))
            elif dirs.get(pin) == "output":
                words.append(names.fresh(f"nc_{inst[1:]}_{pin}"))
            else:
                raise NetlistError(f"cell {cname}: pin {pin} of {ctype} (an input or a supply"
                                   " other than VPWR/VPB/VGND/VNB) is not connected")
        words.append(ctype)
        lines.append(" ".join(words))
        counts[ctype] += 1
    if tie:
        words = [inst_names.fresh("Xtie")]
        for pin in kit_pins.get(TIE_CELL, []):
            words.append(power if pin in POWER_PINS else ground if pin in GROUND_PINS
                         else tie["1"] if pin == "HI" else tie["0"] if pin == "LO" else None)
        if TIE_CELL not in kit_pins or None in words:
            raise NetlistError(f"{TIE_CELL} (HI, LO) is not in the kit's SPICE file")
        words.append(TIE_CELL)
        lines.append(" ".join(words))
        counts[TIE_CELL] += 1
    if not lines:
        raise NetlistError(f"module {top} has no cells")

    out = [f"* {top}: generated by scripts/seq2spice.py; do not edit.",
           f"* from {sources}",
           "* cells: sky130_fd_sc_hd, pins in the order of the kit's .subckt lines;"
           f" VPWR/VPB -> {power}, VGND/VNB -> {ground}.",
           "* " + str(sum(counts.values())) + " cells: "
           + ", ".join(f"{n} {t.replace('sky130_fd_sc_hd__', '')}" for t, n in sorted(counts.items()))]
    for p in signal_ports:
        if mod_ports[p]["direction"] == "output":
            b = mod_ports[p]["bits"][0]
            if b not in drivers:
                raise NetlistError(f"output {p} is driven by no cell")
            out.append(f"* {p} is driven by {drivers[b][0]} ({drivers[b][1]})")
    out.append(f".subckt {top} {' '.join(ports)}")
    out += lines
    out.append(f".ends {top}")
    return "\n".join(out) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("netlist", help="Yosys write_json netlist")
    ap.add_argument("-o", "--output", required=True, help="SPICE file to write")
    ap.add_argument("--kit", required=True, help="the kit's sky130_fd_sc_hd.spice")
    ap.add_argument("--top", required=True, help="module to write")
    ap.add_argument("--ports", required=True, help="subcircuit ports in order, supplies included")
    ap.add_argument("--power", default="VOUT", help="port for VPWR and VPB (default VOUT)")
    ap.add_argument("--ground", default="VSS", help="port for VGND and VNB (default VSS)")
    ap.add_argument("--source", help="the RTL the netlist was synthesised from (for the header)")
    a = ap.parse_args(argv)
    try:
        try:
            with open(a.netlist) as f:
                design = json.load(f)
        except OSError as e:
            raise NetlistError(f"cannot read {a.netlist}: {e.strerror}")
        except (json.JSONDecodeError, UnicodeDecodeError) as e:
            raise NetlistError(f"{a.netlist} is not valid JSON: {e}")
        sources = a.netlist + (f" (Yosys netlist of {a.source})" if a.source else "")
        sources += f" and {a.kit}"
        try:
            text = convert(design, read_kit_pins(a.kit), a.top, a.ports.split(),
                           a.power, a.ground, sources)
        except (KeyError, TypeError, AttributeError, ValueError, IndexError) as e:
            raise NetlistError(f"{a.netlist} is not a Yosys netlist as expected "
                               f"({type(e).__name__}: {e})")
    except NetlistError as e:
        # No netlist at all rather than a wrong or stale one.
        if os.path.exists(a.output):
            os.remove(a.output)
        print(f"seq2spice: error: {e}", file=sys.stderr)
        return 1
    d = os.path.dirname(os.path.abspath(a.output))
    fd, tmp = tempfile.mkstemp(dir=d, prefix=".seq2spice.")
    with os.fdopen(fd, "w") as f:
        f.write(text)
    os.chmod(tmp, 0o644)
    os.replace(tmp, a.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
