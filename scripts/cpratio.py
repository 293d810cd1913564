#!/usr/bin/env python3
"""Bottom-plate ratio of the flying capacitors, from the extracted power_stage netlist.

    python3 scripts/cpratio.py [NETLIST]        (default: $SIGNOFF_NETLIST)

Reads the subcircuit power_stage in NETLIST (Magic's extraction, as signoff writes it) and, for
each flying capacitor k = 1..3:
  C_ST,k  the MIM capacitance between TOPk and BOTk: every sky130_fd_pr__cap_mim_m3_1 there,
          2 fF/um2 x w x l x m (the kit's model is a bare area capacitor);
  Cp,k    the extracted wiring capacitance between BOTk and VSS (the substrate): every capacitor
          element between the two. Junction capacitance of the switches is in their device models
          (ad, as, pd, ps), not in the netlist's capacitors, and is not counted here.
Prints, one "name = number" a line:
  botK_cp_ff    Cp,k in fF
  botK_pct      100 Cp,k / C_ST,k
  cst_pf        C_ST of the first flying capacitor, pF
  ratio_pct     the worst (largest) of the three botK_pct
Exits non-zero when the netlist is missing, has no power_stage, has a value it cannot read, lacks
a flying capacitor's MIM, or holds no capacitor from any bottom plate to VSS (a schematic, not an
extraction).
"""
import os
import re
import sys

MIM = "sky130_fd_pr__cap_mim_m3_1"
MIM_F_PER_UM2 = 2e-15
GROUND = {"vss", "0", "vsubs", "gnd"}
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


class NetlistError(Exception):
    pass


def value(text):
    """A SPICE number with an optional scale suffix ('1.9f', '2e-15', '61.1')."""
    m = NUMBER.match(text.strip().lower())
    if not m:
        raise NetlistError("cannot read the value %r" % text)
    return float(m.group(1)) * SUFFIX.get(m.group(2), 1.0)


def subckt_lines(text, name):
    """The element lines of subcircuit name, continuation lines joined, comments dropped."""
    lines, cur = [], None
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if cur is not None:
                cur += " " + s[1:]
            continue
        if cur is not None:
            lines.append(cur)
        cur = s
    if cur is not None:
        lines.append(cur)
    body, inside = [], False
    for s in lines:
        w = s.split()
        if w[0].lower() == ".subckt" and len(w) > 1 and w[1].lower() == name:
            if inside or body:
                raise NetlistError("subcircuit %s is defined twice" % name)
            inside = True
        elif inside and w[0].lower() == ".ends":
            return body
        elif inside:
            body.append(s)
    if inside:
        raise NetlistError("subcircuit %s has no .ends" % name)
    raise NetlistError("no subcircuit %s in the netlist" % name)


def plate_figures(text):
    """{k: (C_ST,k, Cp,k)} in farads for k = 1, 2, 3."""
    cst = {k: 0.0 for k in (1, 2, 3)}
    cp = {k: 0.0 for k in (1, 2, 3)}
    ncap = 0
    for s in subckt_lines(text, "power_stage"):
        w = s.split()
        kind = w[0][0].lower()
        if kind == "c":
            if len(w) < 4:
                raise NetlistError("short capacitor line: %s" % s)
            a, b = w[1].lower(), w[2].lower()
            c = value(w[3].split("=")[-1])
            for k in cst:
                if {a, b} & {"bot%d" % k} and ({a, b} - {"bot%d" % k}) <= GROUND and a != b:
                    cp[k] += c
                    ncap += 1
        elif kind == "x" and any(t.lower() == MIM for t in w):
            nets = [t.lower() for t in w[1:3]]
            params = dict(t.lower().split("=", 1) for t in w if "=" in t)
            try:
                c = MIM_F_PER_UM2 * value(params["w"]) * value(params["l"]) * \
                    value(params.get("m", params.get("mult", "1")))
            except KeyError:
                raise NetlistError("MIM without w or l: %s" % s)
            for k in cst:
                if set(nets) == {"top%d" % k, "bot%d" % k}:
                    cst[k] += c
    for k in cst:
        if cst[k] <= 0:
            raise NetlistError("no MIM capacitor between TOP%d and BOT%d" % (k, k))
    if ncap == 0:
        raise NetlistError("no capacitor from a bottom plate to VSS: not an extracted netlist")
    return {k: (cst[k], cp[k]) for k in cst}


def main(argv):
    path = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_NETLIST", "")
    if not path:
        print("cpratio: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 2
    try:
        with open(path) as f:
            text = f.read()
        fig = plate_figures(text)
    except (OSError, NetlistError) as e:
        print("cpratio: %s: %s" % (path, e), file=sys.stderr)
        return 1
    pct = {}
    for k, (cst, cp) in sorted(fig.items()):
        pct[k] = 100.0 * cp / cst
        print("bot%d_cp_ff = %.4g" % (k, cp * 1e15))
        print("bot%d_pct = %.4g" % (k, pct[k]))
    print("cst_pf = %.5g" % (fig[1][0] * 1e12))
    print("ratio_pct = %.4g" % max(pct.values()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
