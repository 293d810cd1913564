"""power_stage layout: the 1:4 series-parallel stage of wold-charge, drawn with klayout.db.

    $PYTHON_EXE layout/power_stage.py build/layout/power_stage.gds

Drawn as cells/power_stage.spice has it (sky130A layers; the kit's PCells do not load here):
  - caps (top):  C1 C2 C3 (6 x 6 units each) and C_IN (9 x 6) of cap_mim_m3_1, 61.1 x 61.1 um a unit,
                 side by side; one merged metal3 bottom plate per capacitor, nothing beneath it
                 (R11); the units' top plates tied by metal4 strips under a metal5 strap.
  - buses (mid): metal4 straps VSS VIN VOUT WELL3 BOT1 TOP1 BOT2 TOP2 BOT3 TOP3, each only as
                 long as its landings need, and BOT1..BOT3 (TOP1..TOP3) made as long as the
                 longest of them. Every flying cap reaches its two
                 buses by the same pair of 20 um metal5 straps at the same offsets (equal plate
                 wiring: the three stages see the same plate parasitics).
  - switches (bottom): under their capacitors, each in the well its body needs: NMOS with the body
                 on a terminal other than VSS in an isolated p-well (deep n-well and its n-well
                 ring on the switch's upper terminal or on VMAX, below), PMOS in an n-well on its
                 own net, the native 5 V NMOS (XHT1, XHT2, XN3) on the substrate in thick oxide
                 (HVI). Each terminal rises on a metal3 stub to its bus.
  - gate lines (below the switches): metal2 PH_P PH_S PH_SB VMAX, 0.5 wide, each as long as its
                 landings need; each gate drops on a short metal3 stub to its line.
Units: um. Every coordinate sits on the 5 nm grid.
"""
import sys
import klayout.db as db

L = {  # sky130A GDS layer/datatype
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44), "hvi": (75, 20), "met2.label": (69, 5), "met4.label": (71, 5),
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("power_stage")
idx = {k: layout.layer(*v) for k, v in L.items()}


def g(v):
    """Snap to the 5 nm grid."""
    return round(v / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    top.shapes(idx[layer]).insert(db.DBox(g(min(x0, x1)), g(min(y0, y1)), g(max(x0, x1)), g(max(y0, y1))))


def cuts(layer, size, x0, y0, x1, y1, pitch):
    """An array of square cuts centred in the box (x0, y0, x1, y1), at least one each way."""
    nx = max(1, int((x1 - x0 - size) / pitch) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch) + 1)
    ox = (x0 + x1 - (nx - 1) * pitch) / 2
    oy = (y0 + y1 - (ny - 1) * pitch) / 2
    for i in range(nx):
        for j in range(ny):
            cx, cy = g(ox + i * pitch), g(oy + j * pitch)
            box(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


# ---------------------------------------------------------------- floor plan (y, um)
Y0 = 6.0                                  # bottom of every switch's diffusion
# Gate lines run just below the devices, so that each gate's metal3 stub is ~2-4 um long: the
# drawn lines' capacitance is driver load, and at start-up it took the kick (notes 31, 34).
GATE_BUS = {"PH_P": 3.9, "PH_S": 1.4, "PH_SB": -1.1, "VMAX": -3.6}  # metal2, 0.5 wide, 2 um apart
PLATE_BUS = {n: 70.0 + 8 * i for i, n in enumerate(
    ["VSS", "VIN", "VOUT", "WELL3", "BOT1", "TOP1", "BOT2", "TOP2", "BOT3", "TOP3"])}  # metal4, 4 wide
Y_CAP = 165.0                             # lowest row of MIM units
UNIT, GAP = 61.1, 1.0                     # MIM unit side; capm spacing 0.84 min
PITCH = UNIT + GAP

stubs = []   # (x, y, net): a metal3 stub from a device pad at (x, y) up to the net's bus
spans = {}   # net: [x0, x1], the reach of its bus


def pad_stub(x, y, net):
    """metal2 pad and via2 at (x, y); the metal3 stub is drawn once its bus is known."""
    box("met2", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    stubs.append((x, y, net))
    reach(net, x - 1.0, x + 1.0)


def reach(net, x0, x1):
    s = spans.setdefault(net, [x0, x1])
    s[0], s[1] = min(s[0], x0), max(s[1], x1)


def tap(x, y, kind, net, h=1.0):
    """A tap 0.5 wide and h tall (kind 'p' in a p-well, 'n' in an n-well) rising to net; as tall
    as the tallest device beside it, so that no diffusion lies 15 um from its tap (LU.3)."""
    box("tap", x, y, x + 0.5, y + h)
    box("psdm" if kind == "p" else "nsdm", x - 0.125, y - 0.125, x + 0.625, y + h + 0.125)
    n = max(1, int((h - 0.3 - 0.17) / 0.36) + 1)
    c0 = y + (h - (n - 1) * 0.36) / 2
    for i in range(n):
        cy = c0 + i * 0.36
        box("licon", x + 0.165, cy - 0.085, x + 0.335, cy + 0.085)
        box("mcon", x + 0.165, cy - 0.085, x + 0.335, cy + 0.085)
    box("li", x + 0.165, c0 - 0.165, x + 0.335, c0 + (n - 1) * 0.36 + 0.165)
    box("met1", x + 0.105, c0 - 0.145, x + 0.395, c0 + (n - 1) * 0.36 + 0.145)
    box("met1", x + 0.075, y + 0.3, x + 0.425, y + 0.7)
    box("via1", x + 0.175, y + 0.425, x + 0.325, y + 0.575)
    pad_stub(x + 0.25, y + 0.5, net)
    return (x - 0.125, y - 0.125, x + 0.625, y + h + 0.125)


def mos(x, w, l, kind, lvt, d, gate, s):
    """One-finger MOS: source strip left, drain strip right, gate contact below the diffusion.
    Source and drain are 0.29 um long (ad = as = 0.29 w, pd = ps = 2 w + 0.58, as the schematic).
    kind 'v' is the native nfet_05v0_nvt: NSDM and LVTN in HVI (no LVID), poly 0.25 past the
    diffusion (0.13 for the 1.8 V devices)."""
    y, sd = Y0, 0.29
    xd = x + 2 * sd + l
    box("diff", x, y, xd, y + w)
    box("psdm" if kind == "p" else "nsdm", x - 0.125, y - 0.125, xd + 0.125, y + w + 0.125)
    if lvt or kind == "v":
        box("lvtn", x - 0.18, y - 0.18, xd + 0.18, y + w + 0.18)
    if kind == "v":
        box("hvi", x - 0.4, y - 1.2, xd + 0.4, y + w + 0.6)
    xg = x + sd + l / 2
    hp = max(0.25, l / 2)
    box("poly", x + sd, y - 0.6, x + sd + l, y + w + (0.25 if kind == "v" else 0.13))
    box("poly", xg - hp, y - 0.85, xg + hp, y - 0.35)                  # gate pad
    box("licon", xg - 0.085, y - 0.685, xg + 0.085, y - 0.515)
    box("npc", xg - 0.185, y - 0.785, xg + 0.185, y - 0.415)
    box("li", xg - 0.165, y - 0.72, xg + 0.165, y - 0.48)
    box("mcon", xg - 0.085, y - 0.685, xg + 0.085, y - 0.515)
    box("met1", xg - 0.2, y - 0.8, xg + 0.2, y - 0.4)
    box("via1", xg - 0.075, y - 0.675, xg + 0.075, y - 0.525)
    box("met2", x - 3.8, y - 0.8, xg + 0.2, y - 0.4)                   # gate jog, left
    pad_stub(x - 3.5, y - 0.6, gate)
    n = max(1, int((w - 0.12 - 0.17) / 0.36) + 1)                       # contacts along w
    c0 = y + (w - (n - 1) * 0.36) / 2
    for cx, net, side in ((x + sd / 2, s, -1), (xd - sd / 2, d, +1)):
        for i in range(n):
            cy = c0 + i * 0.36
            box("licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
            box("mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        box("li", cx - 0.085, c0 - 0.165, cx + 0.085, c0 + (n - 1) * 0.36 + 0.165)
        box("met1", cx - 0.145, min(c0 - 0.145, y + w / 2 - 0.25), cx + 0.145,
            max(c0 + (n - 1) * 0.36 + 0.145, y + w / 2 + 0.25))
        yj = c0 + (n - 1) * 0.36 if side < 0 else c0                    # source high, drain low
        box("met1", cx + side * 0.175, yj - 0.2, cx - side * 0.145, yj + 0.2)  # via1 landing
        box("via1", cx - 0.075, yj - 0.075, cx + 0.075, yj + 0.075)
        xs = x - 1.5 if side < 0 else xd + 1.5
        box("met2", min(cx - 0.165, xs), yj - 0.2, max(cx + 0.165, xs), yj + 0.2)
        pad_stub(xs, yj, net)
    return (x - 0.18, y - 0.85, xd + 0.18, y + w + 0.18), xd


def group(x, well, net, devices, dnw="VMAX"):
    """Devices side by side from x with their body tap first. well: 'sub' (p-substrate, VSS),
    'iso' (isolated p-well on net, its deep n-well's ring tapped to dnw) or 'nwell'. Returns the
    next free x."""
    x0 = x + (4.0 if well == "iso" else 1.0)
    h = max(1.0, max(d[0] for d in devices))
    bb = list(tap(x0, Y0, "n" if well == "nwell" else "p", net, h))
    xc = x0 + 0.5 + 4.5
    for i, dev in enumerate(devices):
        if i:                                   # a tap between devices too (LU.3)
            tap(xc - 2.5, Y0, "n" if well == "nwell" else "p", net, h)
            xc += 2.5
        b, xd = mos(xc, *dev)
        bb = [min(bb[0], b[0]), min(bb[1], b[1]), max(bb[2], b[2]), max(bb[3], b[3])]
        xc = xd + 7.0
    if well == "nwell":
        box("nwell", bb[0] - 1.0, bb[1] - 1.0, bb[2] + 1.0, bb[3] + 1.0)
        return bb[2] + 1.0 + 10.0
    if well == "iso":
        h = [bb[0] - 1.0, bb[1] - 1.0, bb[2] + 1.0, bb[3] + 1.0]          # p-well hole in the ring
        dn = [h[0] - 1.5, h[1] - 1.5, h[2] + 1.5, h[3] + 1.5]             # deep n-well
        box("dnwell", *dn)
        o = [dn[0] - 0.5, dn[1] - 0.5, dn[2] + 0.5, dn[3] + 0.5]          # n-well ring, 2 um wide
        box("nwell", o[0], o[1], h[0], o[3])
        box("nwell", h[2], o[1], o[2], o[3])
        box("nwell", h[0], o[1], h[2], h[1])
        box("nwell", h[0], h[3], h[2], o[3])
        tap(dn[0] + 0.25, Y0, "n", dnw)
        return o[2] + 10.0
    return bb[2] + 10.0


def mim(bx, cols, rows, top_net, bot_net):
    """A capacitor of cols x rows MIM units on one merged metal3 plate, and its two metal5 straps
    (top at bx + 20, bottom at bx + 320, 20 um wide) down to the buses. The top plates are tied by
    three 2 um metal4 strips a unit row, not a metal4 sheet: Magic counts metal4 over the plate as
    metal4-metal3 overlap (84 aF/um2) on top of the MIM device, which a sheet made 4.5 % of C_ST."""
    wx = cols * PITCH - GAP + 2.0
    ytop = Y_CAP + rows * PITCH - GAP + 1.0
    xt, xb = bx + 20.0, bx + 320.0
    box("met3", bx, Y_CAP - 1.0, bx + wx, ytop)                          # bottom plate
    box("met3", xb - 1.0, Y_CAP - 13.0, xb + 21.0, Y_CAP - 1.0)            # its tongue to metal4
    for j in range(rows):
        uy = Y_CAP + j * PITCH
        for i in range(cols):
            ux = bx + 1.0 + i * PITCH
            box("capm", ux, uy, ux + UNIT, uy + UNIT)
        for yr in (uy + 8.0, uy + UNIT / 2, uy + UNIT - 8.0):            # top-plate strips
            box("met4", bx + 0.5, yr - 1.0, bx + wx - 0.5, yr + 1.0)
            for i in range(cols):                    # no via3 under the strap's via4 (Magic)
                ux = bx + 1.0 + i * PITCH
                if i == 0:
                    cuts("via3", 0.2, xt + 21.0, yr - 0.5, ux + UNIT - 3.0, yr + 0.5, 2.0)
                else:
                    cuts("via3", 0.2, ux + 3.0, yr - 0.5, ux + UNIT - 3.0, yr + 0.5, 2.0)
            cuts("via4", 0.8, xt + 0.5, yr - 0.6, xt + 19.5, yr + 0.6, 1.6)
    box("met5", xt, PLATE_BUS[top_net] - 2.0, xt + 20.0, ytop - 1.0)     # top strap over the strips
    box("met4", xb, Y_CAP - 12.0, xb + 20.0, Y_CAP - 3.0)                  # bottom plate to metal4
    cuts("via3", 0.2, xb + 0.5, Y_CAP - 11.5, xb + 19.5, Y_CAP - 3.5, 1.0)
    cuts("via4", 0.8, xb + 0.5, Y_CAP - 11.5, xb + 19.5, Y_CAP - 3.5, 1.6)
    box("met5", xb, PLATE_BUS[bot_net] - 2.0, xb + 20.0, Y_CAP - 3.0)
    for xs, net in ((xt, top_net), (xb, bot_net)):
        yb = PLATE_BUS[net]
        cuts("via4", 0.8, xs + 0.5, yb - 1.6, xs + 19.5, yb + 1.6, 1.6)
        reach(net, xs, xs + 20.0)


# ---------------------------------------------------------------- capacitors
CX = [0.0, 390.0, 780.0, 1170.0]
for k in range(3):
    mim(CX[k], 6, 6, "TOP%d" % (k + 1), "BOT%d" % (k + 1))              # C1..C3: 36 units, 270 pF
mim(CX[3], 9, 6, "VIN", "VSS")                                         # C_IN: 54 units, 405 pF

# ---------------------------------------------------------------- switches, under their caps
# (kind: n, p or v for the native NMOS; lvt, drain, gate, source) with w, l as in
# cells/power_stage.spice.
N, P, V = "n", "p", "v"
# Each stacking switch TOP(k-1)-BOTk sits under Ck, beside BOTk's bottom switch, so that every
# BOTk bus stays under its own capacitor.
# Deep n-wells: each must sit at or above its p-well in both phases and at start-up, or a vertical
# PNP (p-well, deep n-well, substrate) takes charge to the substrate. VMAX does not do that from
# light-on: it lags VIN by up to 0.27 V in the first microsecond and stays near VIN while the series
# phase lifts BOT2 to ~2 VIN and BOT3 to ~3 VIN. So:
#   XN12, XN23 (p-well on BOT2, BOT3): on their upper terminal, TOP1 and TOP2; TOPk >= BOT(k+1) in
#     both phases (equal through the switch in the series phase, VIN against 0 in the parallel one).
#   XMT1..3 (p-well on VIN): on VIN itself, no bias at all; TOPk would lie below VIN while C_k charges.
#   XMS1 (p-well on BOT1 <= VIN): on VMAX, the stage's one tie to it; BOT1 rose at most 59 mV above
#     VMAX from 0 V to the handover at tt (docs/design-notes.md, "Deep n-wells on VMAX at start-up").
x = CX[0] + 10.0
x = group(x, "iso", "VIN", [(8, 0.15, N, True, "TOP1", "PH_P", "VIN")], dnw="VIN")    # XMT1
x = group(x, "sub", "VSS", [(4, 0.15, N, True, "BOT1", "PH_P", "VSS")])                 # XMB1
x = group(x, "iso", "BOT1", [(8, 0.15, N, True, "BOT1", "PH_S", "VIN")])                # XMS1
x = group(x, "nwell", "VIN", [(8, 0.35, P, True, "BOT1", "PH_P", "VIN")])               # XHB1
x = CX[1] + 10.0
x = group(x, "iso", "VIN", [(8, 0.15, N, True, "TOP2", "PH_P", "VIN")], dnw="VIN")    # XMT2
x = group(x, "sub", "VSS", [(4, 0.15, N, True, "BOT2", "PH_P", "VSS"),                  # XMB2
                            (2, 0.9, V, False, "TOP1", "PH_P", "VIN")])                 # XHT1
x = group(x, "iso", "BOT2", [(8, 0.15, N, True, "TOP1", "PH_S", "BOT2")], dnw="TOP1")   # XN12
x = group(x, "nwell", "TOP1", [(36, 0.35, P, True, "TOP1", "PH_SB", "BOT2")])           # XP12
x = CX[2] + 10.0
x = group(x, "iso", "VIN", [(8, 0.15, N, True, "TOP3", "PH_P", "VIN")], dnw="VIN")    # XMT3
x = group(x, "sub", "VSS", [(4, 0.15, N, True, "BOT3", "PH_P", "VSS"),                  # XMB3
                            (2, 0.9, V, False, "VOUT", "PH_S", "TOP3"),                 # XN3
                            (2, 0.9, V, False, "TOP2", "PH_P", "VIN")])                 # XHT2
x = group(x, "iso", "BOT3", [(4, 0.15, N, True, "TOP2", "PH_S", "BOT3")], dnw="TOP2")   # XN23
x = group(x, "nwell", "TOP2", [(12, 0.35, P, True, "TOP2", "PH_SB", "BOT3")])           # XP23
x = group(x, "nwell", "WELL3", [(8, 0.15, P, False, "TOP3", "PH_SB", "VOUT"),           # XP3
                                (0.42, 0.5, P, False, "WELL3", "VOUT", "TOP3"),         # XPW1
                                (0.42, 0.5, P, False, "WELL3", "TOP3", "VOUT"),         # XPW2
                                (2, 2, P, True, "TOP3", "PH_SB", "VOUT")])              # XHT3

# ---------------------------------------------------------------- buses, stubs, labels
for nets in (["BOT1", "BOT2", "BOT3"], ["TOP1", "TOP2", "TOP3"]):     # equal plate wiring
    longest = max(spans[n][1] - spans[n][0] for n in nets)
    for n in nets:
        spans[n][0] = spans[n][1] - longest
for net, y in GATE_BUS.items():
    x0, x1 = spans[net]
    box("met2", x0, y - 0.25, x1, y + 0.25)
    top.shapes(idx["met2.label"]).insert(db.DText(net, db.DTrans(db.DVector(g(x0 + 0.5), y))))
for net, y in PLATE_BUS.items():
    x0, x1 = spans[net]
    box("met4", x0, y - 2.0, x1, y + 2.0)
    if net in ("VSS", "VIN", "VOUT"):
        top.shapes(idx["met4.label"]).insert(db.DText(net, db.DTrans(db.DVector(g(x0 + 1.0), y))))
for xs, ys, net in stubs:
    if net in GATE_BUS:
        yb = GATE_BUS[net]
        box("via2", xs - 0.1, yb - 0.1, xs + 0.1, yb + 0.1)
    else:
        yb = PLATE_BUS[net]
        box("via3", xs - 0.1, yb - 0.1, xs + 0.1, yb + 0.1)
    box("met3", xs - 0.3, min(ys, yb) - 0.3, xs + 0.3, max(ys, yb) + 0.3)

layout.write(sys.argv[1] if len(sys.argv) > 1 else "power_stage.gds")
