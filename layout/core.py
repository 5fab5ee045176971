#!/usr/bin/env python3
"""nova-merge: layout of the drawn core, nova_core (gdstk).

The devices are drawn from the kit's layers and rules by a few small functions: a MOS finger row
(mos_row), a MIM capacitor and a 2 x 2 array of them (mim, mim4), a high-resistance poly resistor
(res_hpo), via stacks and substrate / n-well taps (via_stack, tap), and port labels (label). Each
function draws flat into the cell it is given, so every port label ends up in the top cell, and
returns where its nets can be reached (Pins), for the wiring of the level above.

    python3 layout/core.py --devices DIR   one small test cell a device kind: DIR/dev_*.gds and the
                                           hand-written schematic of each, DIR/dev_*.spice; their
                                           checks: `make devices` (signoff on layout/devices.toml)

    python3 layout/core.py [--out GDS]    the core, nova_core (`make layout`: build/gds/nova_core.gds);
                                           its checks: signoff run signoff/core.toml

The core is assembled from the same functions (core_cell): its devices in horizontal bands about the
tank axis, tp's side on the left and tn's on the right, every net on a met4 line in a channel a side,
the DC-blocking MIMs outside the channels. Device sizes come from the schematics of its three
sub-blocks (cells/nova_gm.spice, nova_quad.spice, nova_tune.spice); the arrangement and the nets are
this script's, and LVS compares them with the schematic.

Geometry is computed in integer nanometres (the kit's grid is 5 nm); function parameters are in um.
Layers come from the kit's KLayout layer map; rules from Magic's sky130A.tech and the kit's KLayout
deck (SKY130 periphery rules, named beside each constant).
"""
import argparse
import datetime
import os

import gdstk

# ---- Layers: (GDS layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)   # poly resistor body marker
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)      # MIM top plate, cap_mim_m3_1
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)       # p+ poly resistor implant, res_high_po
METAL = {"li": LI, "met1": MET1, "met2": MET2, "met3": MET3, "met4": MET4}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# ---- Rules (nm)
GRID = 5                  # x.1b: manufacturing grid
DIFF_SPACE = 270          # difftap.3
GATE_MIN_W = 420          # difftap.2: transistor width
SD_STRIPE = 290           # stripe between two gates: licon + 2 x licon.11 (0.055), rounded up
SD_END = 290              # stripe at a diffusion end: licon + licon.11 + licon.5c (0.06); poly.7 0.25
POLY_SPACE = 210          # poly.2
POLY_EXT = 155            # poly.8 (0.13): poly past the diffusion up to the gate bar, so that the
                          # bar's licons keep licon.9 + psdm.5a (0.235) from p+ diffusion
LICON_W = 170             # licon.1
LICON_SPACE = 170         # licon.2
LICON_DIFF_ENC = 60       # licon.5c (licon.5a 0.04 the other way)
LICON_TAP_ENC_END = 120   # licon.7 (Magic): tap around its licon, one direction
LICON_POLY_ENC = 50       # licon.8
LICON_POLY_ENC_END = 80   # licon.8a: one direction
NPC_ENC = 100             # licon.15: npc around a poly licon
LI_SPACE = 170            # li.3
LI_ENC_END = 80           # li.5: 0.08 on two opposite sides of a licon
MCON_W = 170              # ct.1
MCON_SPACE = 190          # ct.2
M1_ENC_MCON = 30          # m1.4
M1_ENC_MCON_END = 60      # m1.5: two opposite sides
M1_SPACE = 140            # m1.2
VIA1_W = 150              # via.1a
VIA1_SPACE = 170          # via.2
VIA1_ENC = 55             # via.4a, m2.4
VIA1_ENC_END = 85         # via.5a, m2.5: two opposite sides
M2_SPACE = 140            # m2.2 (m2.3ab: 0.28 beside metal over 3 um wide)
VIA2_W = 200              # via2.1a
VIA2_SPACE = 200          # via2.2
VIA2_ENC = 85             # via2.4a on met2 (two sides); m3.4 0.065 on met3: 0.085 all round
M3_SPACE = 300            # m3.2 (m3.3cd: 0.4 beside metal over 3 um wide)
VIA3_W = 200              # via3.1
VIA3_SPACE = 200          # via3.2
VIA3_ENC = 90             # via3.5 on met3 (two sides); m4.3 0.065 on met4: 0.09 all round
IMPLANT_ENC = 125         # nsd.5a / psd.5a: nsdm, psdm around diffusion and taps
NWELL_ENC = 180           # difftap.8 (p+ diffusion), difftap.10 (n+ tap)
TAP_H = 290               # a tap strip: licon + 2 x licon.5c
CAPM_MIN = 1000           # capm.1
CAPM_M3_ENC = 200         # capm.3: 0.14; 0.2 as the kit's generator draws it
CAPM_VIA3_ENC = 200       # capm.4: 0.14 (Magic: 0.08 + via3.4)
M3_PLATE_SPACE = 1200     # capm.2b: between bottom plates; capm.11 (1.34 capm to other met3) follows
MIM_VIA3_SPACE = 400      # via3 at a 0.6 um pitch on a top plate (via3.2 allows 0.2)
MIM_TAB = 1500            # plate terminal past the plate, for the wiring above
RES_SLOT_W = 190          # licon.1b: licon on a p+ poly resistor
RES_SLOT_L = 2000         # licon.1c
RES_SLOT_ENC = 80         # licon.8a, li.5 around a resistor licon
RES_HEAD = 2160           # licon.1c + li.5 (Magic): contact head past the resistor body
RES_IMPL_ENC = 200        # rpm.3: rpm, psdm and npc around the resistor poly
RPM_MIN = 1270            # rpm.1a
RES_GAP = 500             # between serpentine sections: poly.2 0.21 (precision resistors), li, met1

# Row wiring (nm): met2 source/drain tracks over the fingers, met2 gate buses past the gate bars,
# met3 at both row ends joining each gate's top and bottom bus.
BUS_W = 480               # a via1 (0.26 with via.4a) or a via2 (0.37 with via2.4a, m3.4)
BUS_SPACE = 300
VERT_W = 480
TRACK_MAX = 1000
TRACK_END = 100           # a met2 track past the diffusion (via.5a, m2.5: 0.085 past a via1)


def nm(um):
    """um -> integer nm on the 5 nm grid."""
    v = round(um * 1000)
    if v % GRID:
        raise ValueError(f"{um} um is off the {GRID} nm grid")
    return v


def snap(v):
    return v // GRID * GRID


def grow(b, dx, dy=None):
    dy = dx if dy is None else dy
    return (b[0] - dx, b[1] - dy, b[2] + dx, b[3] + dy)


def box(cell, layer, x0, y0, x1, y1):
    """A rectangle, nm."""
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"empty box on {layer}: {x0} {y0} {x1} {y1}")
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                             layer=layer[0], datatype=layer[1]))


def cuts(cell, layer, x0, y0, x1, y1, w, space, h=None, max_y=None):
    """As many w x h cuts at this spacing as fit in the box, centred on the grid. Returns their bbox."""
    h = h or w
    nx = (x1 - x0 + space) // (w + space)
    ny = (y1 - y0 + space) // (h + space)
    if max_y:
        ny = min(ny, max_y)
    if nx < 1 or ny < 1:
        raise ValueError(f"no room for a cut on {layer}: {x1 - x0} x {y1 - y0} nm")
    ox = x0 + snap((x1 - x0 - nx * w - (nx - 1) * space) // 2)
    oy = y0 + snap((y1 - y0 - ny * h - (ny - 1) * space) // 2)
    for i in range(nx):
        for j in range(ny):
            x, y = ox + i * (w + space), oy + j * (h + space)
            box(cell, layer, x, y, x + w, y + h)
    return (ox, oy, ox + nx * w + (nx - 1) * space, oy + ny * h + (ny - 1) * space)


class Pins:
    """Where each net can be reached: net -> [(metal, (x0, y0, x1, y1) nm)]."""

    def __init__(self):
        self.at = {}

    def add(self, net, metal, b):
        self.at.setdefault(net, []).append((metal, tuple(b)))

    def merge(self, other):
        for net, items in other.at.items():
            self.at.setdefault(net, []).extend(items)


def label(cell, net, metal, x, y):
    """A port label on metal (li, met1 .. met4) at a point (nm) that lies on it."""
    layer, texttype = TEXT[metal]
    cell.add(gdstk.Label(net, (x / 1000, y / 1000), layer=layer, texttype=texttype))


def label_pins(cell, pins, nets):
    """Label each of these nets once, at the middle of its first pin."""
    for net in nets:
        metal, b = pins.at[net][0]
        label(cell, net, metal, snap((b[0] + b[2]) // 2), snap((b[1] + b[3]) // 2))


# ---- Via stacks and taps

STACK = ["li", "met1", "met2", "met3", "met4"]
CUT = [(MCON, MCON_W, MCON_SPACE, M1_ENC_MCON_END),   # cut above STACK[i]: layer, size, space,
       (VIA1, VIA1_W, VIA1_SPACE, VIA1_ENC_END),      # enclosure on all sides by both metals
       (VIA2, VIA2_W, VIA2_SPACE, VIA2_ENC),
       (VIA3, VIA3_W, VIA3_SPACE, VIA3_ENC)]


def via_stack(cell, b, lo="li", hi="met4"):
    """Metal lo .. hi over the box b (nm), with a full cut array between each pair."""
    i0, i1 = STACK.index(lo), STACK.index(hi)
    for i in range(i0, i1 + 1):
        box(cell, METAL[STACK[i]], *b)
    for i in range(i0, i1):
        layer, size, space, enc = CUT[i]
        cuts(cell, layer, *grow(b, -enc), size, space)


def _contacts(cell, lc, m1_ends="x"):
    """li over a licon array's bbox lc (0.08 past its ends along m1_ends), mcons inside lc, and met1
    over them (0.06 past their ends, 0.03 beside). Returns the met1 box."""
    li = grow(lc, LI_ENC_END, 0) if m1_ends == "x" else grow(lc, 0, LI_ENC_END)
    box(cell, LI, *li)
    mc = cuts(cell, MCON, *lc, MCON_W, MCON_SPACE)
    if m1_ends == "x":
        m1 = grow(mc, M1_ENC_MCON_END, M1_ENC_MCON)
    else:
        m1 = grow(mc, M1_ENC_MCON, M1_ENC_MCON_END)
    box(cell, MET1, *m1)
    return m1


def tap(cell, x0, y0, x1, kind, net, pins):
    """A horizontal tap strip, x0 .. x1 with its lower edge at y0 (nm): kind 'p' is p+ in the
    substrate, 'n' is n+ (in an n-well that the caller draws). Licons, li, mcons, met1 along it.
    Returns the met1 box, which is added to pins under net."""
    t = (x0, y0, x1, y0 + TAP_H)
    box(cell, TAP, *t)
    box(cell, PSDM if kind == "p" else NSDM, *grow(t, IMPLANT_ENC))
    lc = cuts(cell, LICON, *grow(t, -LICON_TAP_ENC_END, -LICON_DIFF_ENC), LICON_W, LICON_SPACE, max_y=1)
    m1 = _contacts(cell, lc, "x")
    pins.add(net, "met1", m1)
    return m1


# ---- MOS rows

def _via1(cell, x0, x1, y0, y1):
    """via1s where a met1 column x0..x1 crosses a met2 track y0..y1 (nm). Returns their bbox."""
    return cuts(cell, VIA1, x0 + VIA1_ENC, y0 + VIA1_ENC, x1 - VIA1_ENC, y1 - VIA1_ENC, VIA1_W, VIA1_SPACE)


def _gate_bar(cell, x0, x1, y0, npc):
    """The poly bar joining a unit's fingers at one end, x0..x1 with its lower edge at y0 (nm):
    licons along it (their npc box goes into npc), li, mcons and a met1 bar. Returns the met1 box."""
    h = LICON_W + 2 * LICON_POLY_ENC_END
    box(cell, POLY, x0, y0, x1, y0 + h)
    lc = cuts(cell, LICON, x0 + LICON_POLY_ENC, y0 + LICON_POLY_ENC_END, x1 - LICON_POLY_ENC,
              y0 + h - LICON_POLY_ENC_END, LICON_W, LICON_SPACE, max_y=1)
    npc.append(grow(lc, NPC_ENC))
    return _contacts(cell, lc, "x")


def _sd_stripe(cell, xc, y0, y1, reach):
    """Contacts of a source/drain stripe centred at xc over a diffusion y0..y1 (nm); its met1 is
    0.26 wide (a via1 with via.4a) and reaches `reach` past the diffusion. Returns the met1 box."""
    lc = cuts(cell, LICON, xc - LICON_W // 2, y0 + LICON_DIFF_ENC, xc + LICON_W // 2, y1 - LICON_DIFF_ENC,
              LICON_W, LICON_SPACE)
    _contacts(cell, lc, "y")
    m1 = (xc - VIA1_W // 2 - VIA1_ENC, y0 - reach, xc + VIA1_W // 2 + VIA1_ENC, y1 + reach)
    box(cell, MET1, *m1)
    return m1


def mos_units(devices, pattern, bulk, dummy_nf):
    """The units of a row pattern: [(stripe nets left to right, gate net, is dummy)]. A device's nf
    is split evenly over its letters; an even unit has its source outside. An odd unit is turned so
    that it shares its first stripe with the unit before, or else its last with the unit after."""
    count = {c: pattern.count(c) for c in devices}
    units = []
    for n, c in enumerate(pattern):
        if c == "d":
            units.append(([bulk] * (dummy_nf + 1), bulk, True))
            continue
        dev = devices[c]
        nfu, rest = divmod(dev["nf"], count[c])
        if rest or not nfu:
            raise ValueError(f"{c}: nf = {dev['nf']} does not split over {count[c]} units")
        a, b = dev["s"], dev["d"]
        if nfu % 2:
            left = units[-1][0][-1] if units and not units[-1][2] else None
            nxt = devices.get(pattern[n + 1]) if n + 1 < len(pattern) else None
            if left == b or (left != a and nxt and a in (nxt["s"], nxt["d"])):
                a, b = b, a
        units.append(([a if i % 2 == 0 else b for i in range(nfu + 1)], dev["g"], False))
    return units


def mos_row(cell, x, y, kind, wf, l, devices, pattern, bulk, dummy_nf=2):
    """A row of MOS finger units, kind 'n' (nfet_01v8) or 'p' (pfet_01v8), finger width wf and length
    l (um), from a pattern such as "dABBAd": a letter is one unit of that device, 'd' a group of
    dummy_nf dummy fingers whose drain, gate and source are all on bulk.
    devices = {'A': dict(d=.., g=.., s=.., nf=..), ...}.
    A unit shares its end stripe with the unit before where the two nets are equal (dummies never
    do), or sits on its own diffusion. Every finger's gate poly is contacted at both ends by a poly
    bar under a met1 bar. Wiring: a met2 track for each source/drain net over the fingers; a met2
    bus for each gate above and below, joined in met3 at both row ends; a tap strip above and below
    (p+ for 'n'; n+ for 'p', in the row's n-well), on bulk, to which the dummies are tied in met1.
    (x, y) um is the lower left corner of the first diffusion. Returns (pins, bbox nm)."""
    X, Y, W, L = nm(x), nm(y), nm(wf), nm(l)
    if W < GATE_MIN_W:
        raise ValueError("finger width under difftap.2")
    units = mos_units(devices, pattern, bulk, dummy_nf)
    # a gate bar reaches past its outer fingers when one licon does not fit over the fingers; two
    # bars keep poly.2 apart, and their li (li.5 past the licons) li.3
    ext = max(0, -(-(LICON_W + 2 * LICON_POLY_ENC - L) // 2))
    ext = -(-ext // GRID) * GRID
    bar_gap = max(POLY_SPACE, LI_SPACE + 2 * (LI_ENC_END - LICON_POLY_ENC))

    # columns along x: ['s', net, width, unit] stripes, ['g', unit] gates, ['gap'] diffusion breaks
    cols = []
    for k, (nets, g, dummy) in enumerate(units):
        share = cols and not dummy and not units[k - 1][2] and cols[-1][1] == nets[0]
        if share:
            cols[-1][2] = max(SD_STRIPE, bar_gap + 2 * ext)
            cols[-1][3] = cols[-1][3] + (k,)
        else:
            if cols:
                cols.append(["gap"])
            cols.append(["s", nets[0], SD_END, (k,)])
        for i in range(1, len(nets)):
            cols.append(["g", k])
            cols.append(["s", nets[i], SD_END if i == len(nets) - 1 else SD_STRIPE, (k,)])
    stripes, fingers, islands = [], {}, []
    cx, start = X, X
    for c in cols:
        if c[0] == "s":
            stripes.append((cx + c[2] // 2, c[1], c[3]))
            cx += c[2]
        elif c[0] == "g":
            fingers.setdefault(c[1], []).append(cx)
            cx += L
        else:
            islands.append((start, cx))
            cx += DIFF_SPACE
            start = cx
    islands.append((start, cx))
    x_lo, x_hi = islands[0][0], islands[-1][1]
    for a, b in islands:
        box(cell, DIFF, a, Y, b, Y + W)

    # gates: fingers, a bar at each end, npc over the bar licons
    npc, bars = [], {}
    yb_top = Y + W + POLY_EXT
    yb_bot = Y - POLY_EXT - LICON_W - 2 * LICON_POLY_ENC_END
    for k, fx in fingers.items():
        for f in fx:
            box(cell, POLY, f, Y - POLY_EXT, f + L, Y + W + POLY_EXT)
        b0, b1 = fx[0] - ext, fx[-1] + L + ext
        bars[k] = (_gate_bar(cell, b0, b1, yb_top, npc), _gate_bar(cell, b0, b1, yb_bot, npc))
    for side in (lambda b: b[1] > Y, lambda b: b[1] < Y):
        sel = [b for b in npc if side(b)]
        box(cell, NPC, min(b[0] for b in sel), sel[0][1], max(b[2] for b in sel), sel[0][3])

    # source/drain stripes and their met2 tracks
    pins = Pins()
    # stripe met1 up to m1.2 short of the gate bars' met1 (their licons: POLY_EXT + licon.8a past
    # the diffusion, their met1 m1.4 below those)
    reach = POLY_EXT + LICON_POLY_ENC_END - M1_ENC_MCON - M1_SPACE
    m1s = [(_sd_stripe(cell, xc, Y, Y + W, reach), net, ks) for xc, net, ks in stripes]
    sd_nets = []
    for _, net, ks in m1s:
        if not units[ks[0]][2] and net not in sd_nets:
            sd_nets.append(net)
    t_lo = min(m[0][1] for m in m1s) + VIA1_ENC_END - VIA1_ENC
    t_hi = max(m[0][3] for m in m1s) - VIA1_ENC_END + VIA1_ENC
    pitch = snap((t_hi - t_lo + M2_SPACE) // max(1, len(sd_nets)))
    th = snap(min(TRACK_MAX, pitch - M2_SPACE))
    if sd_nets and th < VIA1_W + 2 * VIA1_ENC:
        raise ValueError(f"no room for {len(sd_nets)} met2 tracks over {wf} um fingers")
    for i, net in enumerate(sd_nets):
        y0 = t_lo + i * pitch + snap((pitch - M2_SPACE - th) // 2)
        tr = (x_lo - TRACK_END, y0, x_hi + TRACK_END, y0 + th)   # m2.5 past an end stripe's via1
        box(cell, MET2, *tr)
        pins.add(net, "met2", tr)
        for m1, n, ks in m1s:
            if n == net and not units[ks[0]][2]:
                _via1(cell, m1[0], m1[2], tr[1], tr[3])

    # gate buses above and below, joined in met3 at both row ends
    g_nets = []
    for nets, g, dummy in units:
        if not dummy and g not in g_nets:
            g_nets.append(g)
    top_m1 = max(b[0][3] for b in bars.values())
    bot_m1 = min(b[1][1] for b in bars.values())
    step = VERT_W + M3_SPACE
    xl = [x_lo - M3_SPACE - (i + 1) * step for i in range(len(g_nets))]
    xr = [x_hi + M3_SPACE + i * step for i in range(len(g_nets))]
    bus_x0, bus_x1 = min(xl + [x_lo]), max(xr + [x_hi - VERT_W]) + VERT_W
    buses = {}
    for i, g in enumerate(g_nets):
        yt = top_m1 + 2 * M2_SPACE + i * (BUS_W + BUS_SPACE)
        yb = bot_m1 - 2 * M2_SPACE - i * (BUS_W + BUS_SPACE) - BUS_W
        buses[g] = ((bus_x0, yt, bus_x1, yt + BUS_W), (bus_x0, yb, bus_x1, yb + BUS_W))
        for b in buses[g]:
            box(cell, MET2, *b)
            pins.add(g, "met2", b)
        for xa in (xl[i], xr[i]):
            box(cell, MET3, xa, yb, xa + VERT_W, yt + BUS_W)
            for b in buses[g]:
                cuts(cell, VIA2, *grow((xa, b[1], xa + VERT_W, b[3]), -VIA2_ENC), VIA2_W, VIA2_SPACE)
    # met1 stubs from each unit's bars to its gate's buses
    for k, (nets, g, dummy) in enumerate(units):
        if dummy:
            continue
        top, bot = bars[k]
        xc = snap((top[0] + top[2]) // 2)
        sx0, sx1 = xc - VIA1_W // 2 - VIA1_ENC, xc + VIA1_W // 2 + VIA1_ENC
        bt, bb = buses[g]
        v = _via1(cell, sx0, sx1, bt[1], bt[3])
        box(cell, MET1, sx0, top[1], sx1, v[3] + VIA1_ENC_END)
        v = _via1(cell, sx0, sx1, bb[1], bb[3])
        box(cell, MET1, sx0, v[1] - VIA1_ENC_END, sx1, bot[3])

    # taps above and below; dummies tied to them in met1
    y_top = max([b[0][3] for b in buses.values()] + [top_m1]) + 2 * M1_SPACE
    y_bot = min([b[1][1] for b in buses.values()] + [bot_m1]) - 2 * M1_SPACE - TAP_H
    tk = "p" if kind == "n" else "n"
    t1 = tap(cell, x_lo, y_top, x_hi, tk, bulk, pins)
    t2 = tap(cell, x_lo, y_bot, x_hi, tk, bulk, pins)
    for k, (nets, g, dummy) in enumerate(units):
        if dummy:
            xs = [m[0] for m in m1s if k in m[2]]
            box(cell, MET1, min(b[0] for b in xs), t2[1], max(b[2] for b in xs), t1[3])

    # implants and well
    box(cell, NSDM if kind == "n" else PSDM, *grow((x_lo, Y, x_hi, Y + W), IMPLANT_ENC))
    bbox = [bus_x0, y_bot - IMPLANT_ENC, bus_x1, y_top + TAP_H + IMPLANT_ENC]
    if kind == "p":
        nw = (x_lo - NWELL_ENC, y_bot - NWELL_ENC, x_hi + NWELL_ENC, y_top + TAP_H + NWELL_ENC)
        box(cell, NWELL, *nw)
        bbox = [min(bbox[0], nw[0]), nw[1], max(bbox[2], nw[2]), nw[3]]
    return pins, tuple(bbox)


# ---- MIM capacitors

def mim_body(cell, X, Y, Wc, Lc):
    """The plates of a cap_mim_m3_1 whose capm box is Wc x Lc nm with its lower left corner at (X, Y)
    nm: capm, the met3 bottom plate 0.2 um around it, via3 over the capm and met4 over the vias.
    Returns {'capm', 'plate', 'm4'} boxes (nm)."""
    if min(Wc, Lc) < CAPM_MIN:
        raise ValueError("MIM side under capm.1")
    capm = (X, Y, X + Wc, Y + Lc)
    box(cell, CAPM, *capm)
    plate = grow(capm, CAPM_M3_ENC)
    box(cell, MET3, *plate)
    v = cuts(cell, VIA3, *grow(capm, -CAPM_VIA3_ENC), VIA3_W, MIM_VIA3_SPACE)
    m4 = grow(v, VIA3_ENC)
    box(cell, MET4, *m4)
    return dict(capm=capm, plate=plate, m4=m4)


def mim(cell, x, y, w, l, top, bot, bot_side="W", top_side="E"):
    """A cap_mim_m3_1 of w x l um (the capm box, whose lower left corner is at (x, y) um): met3
    bottom plate 0.2 um around it with a terminal tab on bot_side, via3 over the capm, met4 over the
    vias with a terminal tab on top_side (sides 'W', 'E', 'S', 'N'). Returns (pins, plate bbox nm)."""
    d = mim_body(cell, nm(x), nm(y), nm(w), nm(l))
    plate, m4 = d["plate"], d["m4"]
    pins = Pins()
    pins.add(bot, "met3", _tab(cell, MET3, plate, bot_side, MIM_TAB))
    pins.add(top, "met4", _tab(cell, MET4, m4, top_side, MIM_TAB + (m4[0] - plate[0])))
    return pins, plate


def _tab(cell, layer, b, side, length, width=None):
    """A terminal strip out of box b on one side, the full side wide (or width, centred)."""
    x0, y0, x1, y1 = b
    if width:
        if side in "WE":
            y0, y1 = snap((y0 + y1 - width) // 2), snap((y0 + y1 - width) // 2) + width
        else:
            x0, x1 = snap((x0 + x1 - width) // 2), snap((x0 + x1 - width) // 2) + width
    t = {"W": (x0 - length, y0, x0, y1), "E": (x1, y0, x1 + length, y1),
         "S": (x0, y0 - length, x1, y0), "N": (x0, y1, x1, y1 + length)}[side]
    box(cell, layer, *t)
    return t


def mim4(cell, x, y, w, l, nets):
    """A 2 x 2 common-centroid array of four equal MIMs, w x l um each, with distinct terminals:
    nets = [(top, bot)] for the lower left, lower right, upper left and upper right positions. Each
    bottom tab leaves on its outer left/right side, each top tab on its outer lower/upper side, so
    that the four see the same surroundings mirrored. (x, y) um is the lower left plate corner."""
    Wc, Lc = nm(w), nm(l)
    pitch_x = Wc + 2 * CAPM_M3_ENC + M3_PLATE_SPACE
    pitch_y = Lc + 2 * CAPM_M3_ENC + M3_PLATE_SPACE
    pins = Pins()
    for n, (top, bot) in enumerate(nets):
        i, j = n % 2, n // 2
        cx = nm(x) + CAPM_M3_ENC + i * pitch_x
        cy = nm(y) + CAPM_M3_ENC + j * pitch_y
        p, _ = mim(cell, cx / 1000, cy / 1000, w, l, top, bot, "WE"[i], "SN"[j])
        pins.merge(p)
    return pins, (nm(x), nm(y), nm(x) + pitch_x + Wc + 2 * CAPM_M3_ENC,
                  nm(y) + pitch_y + Lc + 2 * CAPM_M3_ENC)


# ---- Poly resistor

RES_W = (0.35, 0.69, 1.41, 2.85, 5.73)   # res_high_po's discrete widths (um)


def res_hpo(cell, x, y, w, l, a, b, sections=1):
    """A res_high_po of width w (one of RES_W) and body length l um, as `sections` vertical straight
    sections of l / sections joined in met1 head to head (a serpentine); each section extracts as
    one resistor, in series. The poly's lower left corner is at (x, y) um; a is on the first
    section's lower head, b on the last section's free head. Returns (pins, bbox nm)."""
    if w not in RES_W:
        raise ValueError(f"res_high_po comes in widths {RES_W}")
    X, Y, Wr = nm(x), nm(y), nm(w)
    ls = nm(l / sections)
    if ls * sections != nm(l):
        raise ValueError("l does not split evenly on the grid")
    heads = []
    for i in range(sections):
        x0 = X + i * (Wr + RES_GAP)
        box(cell, POLY, x0, Y, x0 + Wr, Y + 2 * RES_HEAD + ls)
        box(cell, POLYRES, x0, Y + RES_HEAD, x0 + Wr, Y + RES_HEAD + ls)
        hh = []
        for y0 in (Y, Y + RES_HEAD + ls):
            yo = y0 + RES_SLOT_ENC if y0 == Y else y0 + RES_HEAD - RES_SLOT_ENC - RES_SLOT_L
            lc = cuts(cell, LICON, x0 + RES_SLOT_ENC, yo, x0 + Wr - RES_SLOT_ENC, yo + RES_SLOT_L,
                      RES_SLOT_W, LICON_SPACE, h=RES_SLOT_L, max_y=1)
            box(cell, LI, *grow(lc, RES_SLOT_ENC))
            mc = cuts(cell, MCON, *lc, MCON_W, MCON_SPACE)
            m1 = grow(mc, M1_ENC_MCON, M1_ENC_MCON_END)
            box(cell, MET1, *m1)
            hh.append(m1)
        heads.append(hh)
    for i in range(sections - 1):          # tops of 0-1, bottoms of 1-2, ...
        e = 1 - i % 2
        h0, h1 = heads[i][e], heads[i + 1][e]
        box(cell, MET1, h0[0], min(h0[1], h1[1]), h1[2], max(h0[3], h1[3]))
    poly = (X, Y, X + sections * Wr + (sections - 1) * RES_GAP, Y + 2 * RES_HEAD + ls)
    impl = grow(poly, RES_IMPL_ENC)
    if impl[2] - impl[0] < RPM_MIN:
        d = -(-(RPM_MIN - (impl[2] - impl[0])) // (2 * GRID)) * GRID
        impl = grow(impl, d, 0)
    for layer in (RPM, PSDM, NPC):
        box(cell, layer, *impl)
    pins = Pins()
    pins.add(a, "met1", heads[0][0])
    pins.add(b, "met1", heads[-1][1 if sections % 2 else 0])
    return pins, impl


# ---- The core: placement and channel routing
#
# The core's devices sit in horizontal bands about the tank axis (x = 0): tp's side on the left, tn's on
# the right. Each net leaves its band on a horizontal spur (met1, met2, met3 or met4) to a vertical met4
# line of its own in a channel beside the core, one channel a side; the channel lines are the core's
# wiring and carry its port labels. A spur meets its line through a via stack (the line's metal only
# where it crosses its own net), so spurs cross other lines freely. The DC-blocking MIMs (Cdc) sit
# outside the channels, next to their two lines.

CH_SPACE = 600            # between channel lines and between spurs (m4.2 0.3, m3.3cd 0.4 beside wide metal)
SPUR_W = 500              # a tap's spur in met1: room for a via1 (0.26) and a via3 above (0.38)
ROUTE_SPACE = {"met1": 140, "met2": 140, "met3": 300, "met4": 300}


class Router:
    """The two channels. order[side] lists (net, width nm) from the core edge outward; a net may have
    a line on both sides (joined through the core). Every shape drawn here is kept with its net, and
    check() refuses two nets closer than their metal's spacing."""

    def __init__(self, cell, x_edge, order):
        self.cell, self.slots, self.span, self.shapes, self.outer = cell, {}, {}, [], {}
        for side, sign in (("L", -1), ("R", 1)):
            x = sign * x_edge
            for net, w in order[side]:
                self.slots[(side, net)] = (x - w, x) if side == "L" else (x, x + w)
                x += sign * (w + CH_SPACE)
            self.outer[side] = x

    def _draw(self, metal, b, net, drawn=False):
        """A shape of a net, kept for check(); drawn here unless the caller has drawn it."""
        if not drawn:
            box(self.cell, METAL[metal], *b)
        self.shapes.append((metal, tuple(b), net))

    def spur(self, net, side, metal, y0, y1, x_from):
        """A horizontal strip y0..y1 on metal from x_from to the net's line, and the via stack
        from metal up to the line's met4 where they cross."""
        vx0, vx1 = self.slots[(side, net)]
        if x_from > vx1:
            b = (vx0, y0, x_from, y1)
        else:
            b = (x_from, y0, vx1, y1)
        self._draw(metal, b, net)
        o = (vx0, y0, vx1, y1)
        if metal != "met4":
            via_stack(self.cell, o, metal, "met4")
            for m in STACK[STACK.index(metal) + 1:]:
                self._draw(m, o, net, drawn=True)
        lo, hi = self.span.get((side, net), (y0, y1))
        self.span[(side, net)] = (min(lo, y0), max(hi, y1))
        return b

    def finish(self):
        """Draw each line over its spurs' span. Returns {net: [line boxes]}."""
        lines = {}
        for (side, net), (y0, y1) in self.span.items():
            vx0, vx1 = self.slots[(side, net)]
            b = (vx0, y0, vx1, y1)
            self._draw("met4", b, net)
            lines.setdefault(net, []).append(b)
        return lines

    def check(self):
        """Two nets' shapes on one metal closer than its spacing: a list of findings."""
        bad = []
        by = {}
        for m, b, n in self.shapes:
            by.setdefault(m, []).append((b, n))
        for m, items in by.items():
            sp = ROUTE_SPACE[m]
            for i in range(len(items)):
                (a, na) = items[i]
                for j in range(i + 1, len(items)):
                    (b, nb) = items[j]
                    if na == nb:
                        continue
                    dx = max(a[0] - b[2], b[0] - a[2])
                    dy = max(a[1] - b[3], b[1] - a[3])
                    if max(dx, dy) < sp:
                        bad.append(f"{m}: {na} {a} and {nb} {b}")
        return bad


def place(cell, draw, x0=None, cx=None, x1=None, y0=0):
    """Draw a block into a scratch cell with draw(tmp) -> (pins, bbox nm), then move it into cell so
    that its bbox's left edge is x0 (or its centre cx, or its right edge x1) and its bottom y0 (nm).
    Returns the moved (pins, bbox)."""
    tmp = gdstk.Cell("tmp")
    pins, bb = draw(tmp)
    if x0 is not None:
        dx = x0 - bb[0]
    elif cx is not None:
        dx = snap(cx - (bb[0] + bb[2]) // 2)
    else:
        dx = x1 - bb[2]
    dy = y0 - bb[1]
    for p in tmp.polygons:
        p.translate(dx / 1000, dy / 1000)
        cell.add(p)
    moved = Pins()
    for net, items in pins.at.items():
        for metal, b in items:
            moved.add(net, metal, (b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy))
    return moved, (bb[0] + dx, bb[1] + dy, bb[2] + dx, bb[3] + dy)


def route_row(rt, pins, bbox, sides):
    """Spurs from a MOS row's pins: sides = {net: 'L', 'R' or 'LR'}. A met2 track or gate bus runs on
    at its own height; a tap strip (met1, too narrow for a via1) runs to the row's edge and then on
    SPUR_W wide."""
    for net, ss in sides.items():
        for metal, b in pins.at[net]:
            for side in ss:
                if metal == "met1":
                    yc = snap((b[1] + b[3]) // 2)
                    if side == "L":
                        box(rt.cell, MET1, bbox[0], b[1], b[0] + 100, b[3])
                        rt.spur(net, side, "met1", yc - SPUR_W // 2, yc + SPUR_W // 2, bbox[0])
                    else:
                        box(rt.cell, MET1, b[2] - 100, b[1], bbox[2], b[3])
                        rt.spur(net, side, "met1", yc - SPUR_W // 2, yc + SPUR_W // 2, bbox[2])
                else:
                    rt.spur(net, side, metal, b[1], b[3], b[0] + 100 if side == "L" else b[2] - 100)


def mim_tabs(rt, d, side, top, bot, tab_w, bot_at="low"):
    """A MIM's two terminals to its side's channel: the bottom plate on a met3 spur at its lower edge
    (bot_at 'low', or 'high'), the top plate on a met4 spur from the met4 at the other edge; the top
    net's line must be the first one that the met4 spur meets."""
    plate, m4 = d["plate"], d["m4"]
    if bot_at == "low":
        yb, yt = (plate[1], plate[1] + tab_w), (m4[3] - tab_w, m4[3])
    else:
        yb, yt = (plate[3] - tab_w, plate[3]), (m4[1], m4[1] + tab_w)
    xp = plate[0] + 100 if side == "L" else plate[2] - 100
    xm = m4[0] + 100 if side == "L" else m4[2] - 100
    rt.spur(bot, side, "met3", yb[0], yb[1], xp)
    rt.spur(top, side, "met4", yt[0], yt[1], xm)


def mim_2x2(cell, X, Y, Wc, Lc, bridge):
    """Four equal MIMs in parallel, 2 x 2 (capm lower left of the first at (X, Y) nm): the bottom
    plates joined by met3 and the top plates by met4 bridges across the gaps. Returns the four
    bodies (lower left, lower right, upper left, upper right) and the bbox of the plates."""
    px = Wc + 2 * CAPM_M3_ENC + M3_PLATE_SPACE
    py = Lc + 2 * CAPM_M3_ENC + M3_PLATE_SPACE
    ds = [mim_body(cell, X + i * px, Y + j * py, Wc, Lc) for j in (0, 1) for i in (0, 1)]
    for a, b in ((0, 1), (2, 3)):           # side by side
        for key, layer in (("plate", MET3), ("m4", MET4)):
            ya, yb = ds[a][key], ds[b][key]
            yc = (ya[1] + ya[3]) // 2
            box(cell, layer, ya[2] - 100, yc - bridge // 2, yb[0] + 100, yc + bridge // 2)
    for a, b in ((0, 2), (1, 3)):           # one above the other
        for key, layer in (("plate", MET3), ("m4", MET4)):
            xa, xb = ds[a][key], ds[b][key]
            xc = (xa[0] + xa[2]) // 2
            box(cell, layer, xc - bridge // 2, xa[3] - 100, xc + bridge // 2, xb[1] + 100)
    bb = (ds[0]["plate"][0], ds[0]["plate"][1], ds[3]["plate"][2], ds[3]["plate"][3])
    return ds, bb


# ---- nova_core. The sizes (finger width, fingers, L; MIM sides; resistor lengths) are read from the
# schematics of its three sub-blocks, where the reasons for them are given; the arrangement and every net
# are this script's, and LVS compares them with the schematic.

CELLS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells")
SUB_BLOCKS = ("nova_gm.spice", "nova_quad.spice", "nova_tune.spice")


def schematic_sizes(folder=CELLS):
    """{instance: {'nets': [...], 'model': name, param: value}} of the core's sub-block schematics."""
    out = {}
    for f in SUB_BLOCKS:
        text = open(os.path.join(folder, f)).read().replace("\n+", " ")
        for line in text.split("\n"):
            w = line.split()
            if not w or not w[0][0] in "Xx":
                continue
            nets = [t for t in w[1:] if "=" not in t]
            d = {"nets": nets[:-1], "model": nets[-1].replace("sky130_fd_pr__", "")}
            for t in w[1:]:
                if "=" in t:
                    k, v = t.split("=", 1)
                    d[k.lower()] = float(v)
            out[w[0]] = d
    return out


def n_row(wf, l, devices, pattern, bulk="vss", dummy_nf=2):
    return lambda c: mos_row(c, 0, 0, "n", wf, l, devices, pattern, bulk, dummy_nf)


def p_row(wf, l, devices, pattern, bulk, dummy_nf=2):
    return lambda c: mos_row(c, 0, 0, "p", wf, l, devices, pattern, bulk, dummy_nf)


def res_sections(l, longest=30.0):
    """The fewest straight sections, an odd number (so that the two ends sit at opposite ends), none
    over `longest` um, that split l evenly on the grid."""
    n = max(1, int(-(-l // longest)))
    n += 1 - n % 2
    while nm(l) % (n * GRID):
        n += 2
    return n


ROW_GAP = 2500            # between bands (nwell.2a 1.27 between wells of two nets, capm.2b_a 1.2)
MIM_EDGE = 2000           # a MIM plate's distance from the channel (capm.2b_a from the lines' met3 pads)

ORDER = {   # channel lines from the core outward: (net, width nm); wide lines for the tank and drains; vtf
            # outermost on the left, where vtune's filter capacitor meets it from outside the channel
    "L": [("tp", 3000), ("da1", 2000), ("db2", 2000), ("vg1p", 1000), ("vg2p", 1000), ("vg3p", 1000),
          ("x1p", 1000), ("x0p", 1000), ("sp", 2000), ("vtune", 1000), ("vb1", 1000), ("vb2", 1000),
          ("vb3", 1000), ("ven", 1000), ("g0", 1000), ("g1", 1000), ("c0", 1000), ("b0", 1000), ("vdd", 1500),
          ("vss", 2000), ("inp", 2000), ("gp", 2000), ("vtf", 1000)],
    "R": [("tn", 3000), ("da2", 2000), ("db1", 2000), ("vg1n", 1000), ("vg2n", 1000), ("vg3n", 1000),
          ("x1n", 1000), ("x0n", 1000), ("sn", 2000), ("vb1", 1000), ("vb2", 1000), ("vb3", 1000),
          ("ven", 1000), ("vbt", 1000), ("g0", 1000), ("g1", 1000), ("c1", 1000), ("b1", 1000), ("vdd", 1500),
          ("vss", 2000), ("inn", 2000), ("gn", 2000)],
}
SECTIONS = (1, 2, 3)      # the varactor sections of nova_tune, one gate level each
PORTS = "inp inn gp gn sp sn tp tn da1 da2 db1 db2 vtune b0 b1 vdd vss".split()


def res_band(cell, rt, S, used, groups, xc, y):
    """One band of resistors: groups = {'L' or 'R': [(instance, net of its lower end, net of its upper
    end)]}, each group from its side's channel inward. A resistor's lower end joins its side's channel on a
    met1 spur below the band, its upper end on one above, each on a level of its own a resistor (lower
    below, higher above for the inner ones), so that each spur passes the outer ones' ends. The band's
    lower edge is y (nm); returns the y above it for the next band."""
    n = max(len(g) for g in groups.values())
    jog = [1000 + k * 1100 for k in range(n)]
    y_res = y + jog[-1] + SPUR_W
    drawn = {}
    for sd, group in groups.items():
        x = -xc + 1500 if sd == "L" else xc - 1500
        for k, (name, a, b_) in enumerate(group):
            used.add(name)
            l = S[name]["l"]
            wr = float(S[name]["model"].rsplit("_", 1)[1].replace("p", "."))
            draw = lambda c, l=l, a=a, b_=b_, wr=wr: res_hpo(c, 0, 0, wr, l, a, b_, sections=res_sections(l))
            if sd == "L":
                pins, bb = place(cell, draw, x0=x, y0=y_res)
                x = bb[2] + 3000
            else:
                pins, bb = place(cell, draw, x1=x, y0=y_res)
                x = bb[0] - 3000
            if (sd == "L" and bb[2] > -1000) or (sd == "R" and bb[0] < 1000):
                raise ValueError(f"resistor group {sd} does not fit its half of the core")
            drawn[name] = (sd, k, a, b_, pins, bb)
    y_top_res = max(v[5][3] for v in drawn.values())
    for name, (sd, k, a, b_, pins, bb) in drawn.items():
        for net, level in ((a, y_res - jog[k]), (b_, y_top_res + jog[k])):
            (_, h), = pins.at[net]
            pad = grow(h, (SPUR_W - (h[2] - h[0])) // 2, 0)
            y0, y1 = level - SPUR_W // 2, level + SPUR_W // 2
            stub = (pad[0], min(pad[1], y0), pad[2], max(pad[3], y1))
            rt._draw("met1", stub, net)
            rt.spur(net, sd, "met1", y0, y1, stub[2] if sd == "L" else stub[0])
    return y_top_res + jog[-1] + SPUR_W + ROW_GAP


def core_cell(folder=CELLS):
    """nova_core, bottom to top: the transconductor row, the switch row, the Ccpl array, the fixed
    capacitance and varactor rows, the sections' Cc and the bank's MIMs, the resistors in two bands, the
    gate levels' decoupling and the divider switch, the bank's switches, pull-downs, pull-ups and code
    inverters; the two channels; the Cdc blocks and vtune's filter capacitor outside them. Returns
    (cell, router)."""
    S = schematic_sizes(folder)
    used = set()

    def dev(name, d, g, s):
        used.add(name)
        return dict(d=d, g=g, s=s, nf=int(S[name].get("m", 1)), name=name)

    def row(kind, devices, pattern, bulk="vss", dummy_nf=2):
        """A row of devices that share one finger width and L (as the schematic gives them)."""
        wl = {(S[v["name"]]["w"], S[v["name"]]["l"]) for v in devices.values()}
        if len(wl) != 1:
            raise ValueError(f"one row, several finger widths or lengths: {sorted(wl)}")
        (wf, l), = wl
        return lambda c: mos_row(c, 0, 0, kind, wf, l, devices, pattern, bulk, dummy_nf)

    def side(name):
        """A MIM's side (um), square in the schematic."""
        used.add(name)
        if S[name]["w"] != S[name]["l"]:
            raise ValueError(f"{name}: the core draws square MIMs")
        return nm(S[name]["w"])

    cc_w = max(side(f"XCc{k}p") for k in SECTIONS)
    xc = max(30000, cc_w + 2 * CAPM_M3_ENC + MIM_EDGE + M3_PLATE_SPACE // 2)
    cell = gdstk.Cell("nova_core")
    rt = Router(cell, xc, ORDER)
    y = 0

    def row_c(draw, sides, y0):
        pins, bb = place(cell, draw, cx=0, y0=y0)
        if bb[0] < -xc + 1000:
            raise ValueError(f"row {bb} wider than the core")
        route_row(rt, pins, bb, sides)
        return pins, bb

    def row_lr(draw_l, sides_l, draw_r, sides_r, y0):
        pl, bl = place(cell, draw_l, x0=-xc + 1000, y0=y0)
        pr, br = place(cell, draw_r, x1=xc - 1000, y0=y0)
        if bl[2] + ROW_GAP > br[0]:
            raise ValueError("left and right rows overlap")
        route_row(rt, pl, bl, sides_l)
        route_row(rt, pr, br, sides_r)
        return max(bl[3], br[3])

    # transconductor: MAcs, MBcs interdigitated in four units each (ABBAABBA), dummies at the ends
    gm, bgm = row_c(row("n", {"A": dev("XMAcs", "ta", "gp", "sp"), "B": dev("XMBcs", "tb", "gn", "sn")},
                        "dABBAABBAd"),
                    {"sp": "L", "gp": "L", "sn": "R", "gn": "R", "vss": "LR"}, y)
    y = bgm[3] + ROW_GAP
    # switches: MA1 MA2 MB1 MB2 in two units each, 1 2 3 4 4 3 2 1 (one centroid for all four)
    qd, bqd = row_c(row("n", {"1": dev("XMA1", "da1", "tn", "ta"), "2": dev("XMA2", "da2", "tp", "ta"),
                              "3": dev("XMB1", "db1", "tp", "tb"), "4": dev("XMB2", "db2", "tn", "tb")},
                        "d12344321d"),
                    {"da1": "L", "db2": "L", "tp": "L", "da2": "R", "db1": "R", "tn": "R", "vss": "LR"}, y)
    y = bqd[3] + ROW_GAP
    # tails ta, tb: met3 straps straight up from the transconductor's drain tracks to the switches' sources
    (_, ta0), (_, tb0) = gm.at["ta"][0], gm.at["tb"][0]
    (_, ta1), (_, tb1) = qd.at["ta"][0], qd.at["tb"][0]
    x_lo, x_hi = max(ta0[0], ta1[0]) + 1000, min(ta0[2], ta1[2]) - 1000
    n_st, st_w = 6, 1000
    pitch = snap((x_hi - x_lo - st_w) // (2 * n_st - 1))
    for k in range(2 * n_st):
        x0 = x_lo + k * pitch
        lo, hi = (ta0, ta1) if k % 2 == 0 else (tb0, tb1)
        box(cell, MET3, x0, lo[1], x0 + st_w, hi[3])
        for t in (lo, hi):
            cuts(cell, VIA2, *grow((x0, t[1], x0 + st_w, t[3]), -VIA2_ENC), VIA2_W, VIA2_SPACE)
        if k < 2:       # the tails are labelled too (not ports), so that a bench probes them by name
            label(cell, "ta" if k == 0 else "tb", "met3", x0 + st_w // 2, snap((lo[3] + hi[1]) // 2))

    # Ccpl: 2 x 2, the pair of each cell on a diagonal (Ca1 lower left, Ca2 upper right; Cb1 lower
    # right, Cb2 upper left): tp's plates in the left column, tn's in the right
    cw = side("XCa1")
    pitch_y = cw + 2 * CAPM_M3_ENC + M3_PLATE_SPACE
    xl = -(M3_PLATE_SPACE // 2 + CAPM_M3_ENC + cw)
    xr = M3_PLATE_SPACE // 2 + CAPM_M3_ENC
    y0 = y + CAPM_M3_ENC
    tab = min(6000, cw // 3)
    for j, (left, right) in enumerate(((("tp", "da1"), ("tn", "db1")), (("tp", "db2"), ("tn", "da2")))):
        d = mim_body(cell, xl, y0 + j * pitch_y, cw, cw)
        mim_tabs(rt, d, "L", left[0], left[1], tab)
        d = mim_body(cell, xr, y0 + j * pitch_y, cw, cw)
        mim_tabs(rt, d, "R", right[0], right[1], tab)
    y = y0 + pitch_y + cw + CAPM_M3_ENC + ROW_GAP

    # fixed tank capacitance: Mfp, Mfn (accumulation pfets in a well on vss), FGGF
    nf = int(S["XMfp"]["m"])
    _, b = row_c(row("p", {"F": dev("XMfp", "vss", "tp", "vss"), "G": dev("XMfn", "vss", "tn", "vss")},
                     "dFGGFd" if nf % 2 == 0 else "dFGd", "vss"), {"tp": "L", "tn": "R", "vss": "LR"}, y)
    y = b[3] + ROW_GAP
    # varactors: the three sections' Mv<k>p, Mv<k>n in one well on vtf, source and drain on vss, mirrored
    # about the tank axis (3p 2p 1p 1n 2n 3n), one unit a device
    var = {}
    for k in SECTIONS:
        var[f"{k}p"] = dev(f"XMv{k}p", "vss", f"vg{k}p", "vss")
        var[f"{k}n"] = dev(f"XMv{k}n", "vss", f"vg{k}n", "vss")
    letters = dict(zip(["3p", "2p", "1p", "1n", "2n", "3n"], "ABCDEF"))
    sides = {f"vg{k}p": "L" for k in SECTIONS}
    sides.update({f"vg{k}n": "R" for k in SECTIONS})
    sides.update({"vss": "LR", "vtf": "L"})
    _, b = row_c(row("p", {letters[u]: v for u, v in var.items()}, "dABCDEFd", "vtf"), sides, y)
    y = b[3] + ROW_GAP
    # each section's Cc (tank to gate), then the bank's MIMs of bit 1 and bit 0, one of each a side
    for cp, cn, bots in [(f"XCc{k}p", f"XCc{k}n", (f"vg{k}p", f"vg{k}n")) for k in SECTIONS] + [
            ("XC1p", "XC1n", ("x1p", "x1n")), ("XC0p", "XC0n", ("x0p", "x0n"))]:
        c = side(cp)
        if side(cn) != c:
            raise ValueError(f"{cp} and {cn} differ")
        tw = min(6000, snap(c // 3))
        y0 = y + CAPM_M3_ENC
        d = mim_body(cell, -xc + MIM_EDGE + CAPM_M3_ENC, y0, c, c)
        mim_tabs(rt, d, "L", "tp", bots[0], tw)
        d = mim_body(cell, xc - MIM_EDGE - CAPM_M3_ENC - c, y0, c, c)
        mim_tabs(rt, d, "R", "tn", bots[1], tw)
        y = y0 + c + CAPM_M3_ENC + ROW_GAP

    # resistors in two bands of two groups, each group from the channel inward, every end to its own side's
    # channel: its bottom end on a met1 spur below the band, its top end above it, on a level of its own a
    # resistor (lower below, higher above for the inner ones), so that each spur passes the outer ones' ends
    bands = [{"L": [(f"XRb{k}p", f"vg{k}p", f"vb{k}") for k in SECTIONS] + [("XRd3", "vdd", "vb3")],
              "R": [(f"XRb{k}n", f"vg{k}n", f"vb{k}") for k in SECTIONS] + [("XRd2", "vb3", "vb2")]},
             {"L": [("XRenp", "tp", "ven"), ("XRd1", "vb2", "vb1"), ("XRvt", "vtune", "vtf")],
              "R": [("XRenn", "tn", "ven"), ("XRd0", "vb1", "vbt")]}]
    for groups in bands:
        y = res_band(cell, rt, S, used, groups, xc, y)
    # the gate levels' decoupling Mb<k> in one row, and the divider's enable switch Men
    _, b = row_c(row("p", {"ABC"[k - 1]: dev(f"XMb{k}", "vss", f"vb{k}", "vss") for k in SECTIONS}, "dABCd", "vss",
                     dummy_nf=1), {**{f"vb{k}": "LR" for k in SECTIONS}, "vss": "LR"}, y)
    y = b[3] + ROW_GAP
    _, b = row_c(row("n", {"E": dev("XMen", "vbt", "ven", "vss")}, "dEd"),
                 {"vbt": "R", "ven": "LR", "vss": "LR"}, y)
    y = b[3] + ROW_GAP
    # band switches Ms1 and Ms0 in one row, ABA
    _, b = row_c(row("n", {"A": dev("XMs1", "x1p", "g1", "x1n"), "B": dev("XMs0", "x0p", "g0", "x0n")}, "dABAd"),
                 {"x1p": "L", "x0p": "L", "x1n": "R", "x0n": "R", "g0": "LR", "g1": "LR", "vss": "LR"}, y)
    y = b[3] + ROW_GAP
    # pull-downs Md, a row a side
    y = row_lr(row("n", {"A": dev("XMd1p", "x1p", "g1", "vss"), "B": dev("XMd0p", "x0p", "g0", "vss")}, "AB"),
               {"x1p": "L", "x0p": "L", "g1": "L", "g0": "L", "vss": "L"},
               row("n", {"A": dev("XMd0n", "x0n", "g0", "vss"), "B": dev("XMd1n", "x1n", "g1", "vss")}, "AB"),
               {"x1n": "R", "x0n": "R", "g1": "R", "g0": "R", "vss": "R"}, y) + ROW_GAP
    # pull-ups Mu: one device a row (1 um fingers leave room for two met2 tracks), two bands
    for k in (1, 0):
        xp, xn, g = f"x{k}p", f"x{k}n", f"g{k}"
        y = row_lr(row("p", {"A": dev(f"XMu{k}p", xp, g, "vdd")}, "A", "vdd"), {xp: "L", g: "L", "vdd": "L"},
                   row("p", {"A": dev(f"XMu{k}n", xn, g, "vdd")}, "A", "vdd"), {xn: "R", g: "R", "vdd": "R"},
                   y) + ROW_GAP
    # code inverters: the pfets of bit 0 on the left, of bit 1 on the right
    inv_l = {"A": dev("XMi0ap", "c0", "b0", "vdd"), "B": dev("XMi0bp", "g0", "c0", "vdd")}
    inv_r = {"A": dev("XMi1ap", "c1", "b1", "vdd"), "B": dev("XMi1bp", "g1", "c1", "vdd")}
    y = row_lr(row("p", inv_l, "AB", "vdd"), {"c0": "L", "g0": "L", "b0": "L", "vdd": "L"},
               row("p", inv_r, "AB", "vdd"), {"c1": "R", "g1": "R", "b1": "R", "vdd": "R"}, y) + ROW_GAP
    # and their nfets, one device a row
    for (nl, dl, gl), (nr, dr, gr) in ((("XMi0an", "c0", "b0"), ("XMi1an", "c1", "b1")),
                                       (("XMi0bn", "g0", "c0"), ("XMi1bn", "g1", "c1"))):
        y = row_lr(row("n", {"A": dev(nl, dl, gl, "vss")}, "A"), {dl: "L", gl: "L", "vss": "L"},
                   row("n", {"A": dev(nr, dr, gr, "vss")}, "A"), {dr: "R", gr: "R", "vss": "R"},
                   y) + ROW_GAP
    top = y
    # vdd's two lines, joined above everything by a strap across the core
    y = max(top, max(v[1] for v in rt.span.values())) + ROW_GAP
    for sd in "LR":
        rt.spur("vdd", sd, "met2", y, y + 2000, 0)

    # Cdc: four in parallel a side, 2 x 2 outside the channels next to their two lines
    cw = side("XCdcp1")
    if sorted(k for k in S if k.startswith("XCdc")) != [f"XCdc{s}{i}" for s in "np" for i in range(1, 5)]:
        raise ValueError("the core draws Cdc as four MIMs a side")
    span = 2 * (cw + 2 * CAPM_M3_ENC) + M3_PLATE_SPACE
    ybot = bqd[1]
    for sd, top_net, bot_net in (("L", "gp", "inp"), ("R", "gn", "inn")):
        if sd == "L":
            X = rt.outer["L"] - 2500 - span + CAPM_M3_ENC
        else:
            X = rt.outer["R"] + 2500 + CAPM_M3_ENC
        ds, bb = mim_2x2(cell, X, ybot + CAPM_M3_ENC, cw, cw, 4000)
        lo, hi = (ds[1], ds[3]) if sd == "L" else (ds[0], ds[2])
        edge = 2 if sd == "L" else 0
        sgn = -100 if sd == "L" else 100
        rt.spur(bot_net, sd, "met3", lo["plate"][1], lo["plate"][1] + 4000, lo["plate"][edge] + sgn)
        rt.spur(top_net, sd, "met4", hi["m4"][3] - 4000, hi["m4"][3], hi["m4"][edge] + sgn)
        if sd == "L":
            cdc_top = bb[3]

    # vtune's filter capacitor Cvt: four in parallel, 2 x 2 outside the left channel above Cdc, its top
    # plates on vtf (the outermost line, which it meets first: its line starts at this spur, above Cdc's)
    # and its bottom plates on vss
    vw = side("XCvt1")
    if sorted(k for k in S if k.startswith("XCvt")) != [f"XCvt{i}" for i in range(1, 5)]:
        raise ValueError("the core draws Cvt as four MIMs")
    span = 2 * (vw + 2 * CAPM_M3_ENC) + M3_PLATE_SPACE
    X = rt.outer["L"] - 2500 - span + CAPM_M3_ENC
    ds, bb = mim_2x2(cell, X, cdc_top + ROW_GAP + CAPM_M3_ENC, vw, vw, 4000)
    rt.spur("vss", "L", "met3", ds[1]["plate"][1], ds[1]["plate"][1] + 4000, ds[1]["plate"][2] - 100)
    rt.spur("vtf", "L", "met4", ds[3]["m4"][3] - 4000, ds[3]["m4"][3], ds[3]["m4"][2] - 100)

    used.update(("XCa2", "XCb1", "XCb2", "XC1n", "XC0n") + tuple(f"XCc{k}n" for k in SECTIONS)
                + tuple(k for k in S if k.startswith(("XCdc", "XCvt"))))
    if set(S) - used:
        raise SystemExit(f"the schematic has devices that the core does not draw: {sorted(set(S) - used)}")
    lines = rt.finish()
    bad = rt.check()
    if bad:
        raise SystemExit("routing conflicts:\n  " + "\n  ".join(bad[:40]))
    for net in PORTS:
        b = lines[net][0]
        label(cell, net, "met4", snap((b[0] + b[2]) // 2), snap((b[1] + b[3]) // 2))
    return cell, rt


# ---- Test cells, one a device kind, each with its hand-written schematic

def mos_line(name, d, g, s, b, kind, wf, l, nf):
    """A multi-finger MOSFET as the project writes it: finger width, nf = 1, m = mult = fingers, and
    each finger's share of the junctions (drain on the inner stripes; tools/junctions.py)."""
    nd, ns = (nf + 1) // 2, (nf + 2) // 2
    j = dict(ad=nd * wf * 0.29 / nf, as_=ns * wf * 0.29 / nf,
             pd=2 * nd * (wf + 0.29) / nf, ps=2 * ns * (wf + 0.29) / nf)
    return (f"X{name} {d} {g} {s} {b} sky130_fd_pr__{kind}fet_01v8 w={wf:g} l={l:g} nf=1 m={nf} "
            f"mult={nf} ad={j['ad']:.4g} as={j['as_']:.4g} pd={j['pd']:.4g} ps={j['ps']:.4g}")


def _sub_tap(cell, pins, bbox, net="vss", gap=1500, length=4000):
    """A p+ substrate tap on net, gap nm below bbox, for cells that have none of their own."""
    tap(cell, bbox[0], bbox[1] - gap - TAP_H, bbox[0] + length, "p", net, pins)


def _res_ends_up(cell, pins, bbox):
    """Test wiring of a resistor's ends to met4: a met1 -> met4 stack on end a, and an li strip from
    end b out past the implants to an li -> met4 stack (both ends labelled on met4)."""
    out = Pins()
    out.at["vss"] = pins.at["vss"]
    (_, a), (_, b) = pins.at["a"][0], pins.at["b"][0]
    sa = (a[0] - 400, a[1], a[2] + 400, a[1] + 1000)
    via_stack(cell, sa, "met1", "met4")
    out.add("a", "met4", sa)
    yc = snap((b[1] + b[3]) // 2)
    x1 = bbox[2] + 1000
    box(cell, LI, b[0], yc - 250, x1, yc + 250)
    sb = (x1, yc - 500, x1 + 1000, yc + 500)
    via_stack(cell, sb, "li", "met4")
    out.add("b", "met4", sb)
    return out


def dev_cells():
    """{name: (gdstk cell, schematic text)} for every test cell."""
    out = {}

    def done(name, cell, pins, ports, lines, about):
        label_pins(cell, pins, ports)
        sch = [f"* {name}: {about}", "* Test cell of layout/core.py (python3 layout/core.py --devices DIR).",
               f".subckt {name} {' '.join(ports)}"] + lines + [f".ends {name}", ""]
        out[name] = (cell, "\n".join(sch))

    # nfet: 4 fingers of 5 um, L 0.15, dummies and taps
    c = gdstk.Cell("dev_nfet")
    p, _ = mos_row(c, 0, 0, "n", 5, 0.15, {"A": dict(d="d", g="g", s="s", nf=4)}, "dAd", "vss")
    done("dev_nfet", c, p, ["d", "g", "s", "vss"],
         [mos_line("M1", "d", "g", "s", "vss", "n", 5, 0.15, 4)],
         "a 4-finger nfet_01v8, 5 um fingers, L 0.15, with end dummies")
    # nfet, long: 2 fingers of 1 um, L 2 (odd widths and lengths: the gate bar past one finger)
    c = gdstk.Cell("dev_nfet_l2")
    p, _ = mos_row(c, 0, 0, "n", 1, 2, {"A": dict(d="d", g="g", s="s", nf=2)}, "dAd", "vss", dummy_nf=1)
    done("dev_nfet_l2", c, p, ["d", "g", "s", "vss"],
         [mos_line("M1", "d", "g", "s", "vss", "n", 1, 2, 2)],
         "a 2-finger nfet_01v8, 1 um fingers, L 2, with one-finger end dummies")
    # nfet, one finger of 1 um at L 0.15 in each of two units that share a stripe
    c = gdstk.Cell("dev_nfet_1f")
    p, _ = mos_row(c, 0, 0, "n", 2, 0.15, {"A": dict(d="d", g="g", s="s", nf=1),
                                            "B": dict(d="e", g="h", s="s", nf=1)}, "dABd", "vss")
    done("dev_nfet_1f", c, p, ["d", "e", "g", "h", "s", "vss"],
         [mos_line("M1", "d", "g", "s", "vss", "n", 2, 0.15, 1),
          mos_line("M2", "e", "h", "s", "vss", "n", 2, 0.15, 1)],
         "two one-finger nfet_01v8 (2 um, L 0.15) sharing their source stripe, gates apart")
    # pfet in its own well (net w), 4 fingers of 10 um, L 0.5, with a substrate tap
    c = gdstk.Cell("dev_pfet")
    p, bb = mos_row(c, 0, 0, "p", 10, 0.5, {"A": dict(d="d", g="g", s="s", nf=4)}, "dAd", "w")
    _sub_tap(c, p, bb)
    done("dev_pfet", c, p, ["d", "g", "s", "w", "vss"],
         [mos_line("M1", "d", "g", "s", "w", "p", 10, 0.5, 4)],
         "a 4-finger pfet_01v8, 10 um fingers, L 0.5, in an n-well on net w, with end dummies")
    # the transconductor's form: two devices, own sources and drains, ABBA
    c = gdstk.Cell("dev_row2")
    p, _ = mos_row(c, 0, 0, "n", 5, 0.15, {"A": dict(d="ta", g="gp", s="sp", nf=8),
                                            "B": dict(d="tb", g="gn", s="sn", nf=8)}, "dABBAd", "vss")
    done("dev_row2", c, p, ["ta", "tb", "gp", "gn", "sp", "sn", "vss"],
         [mos_line("MA", "ta", "gp", "sp", "vss", "n", 5, 0.15, 8),
          mos_line("MB", "tb", "gn", "sn", "vss", "n", 5, 0.15, 8)],
         "two nfet_01v8 of 8 fingers (5 um, L 0.15) in one ABBA row, apart in every net")
    # the switches' form: two devices on one source, sharing diffusion, ABBA
    c = gdstk.Cell("dev_rowsw")
    p, _ = mos_row(c, 0, 0, "n", 5, 0.15, {"A": dict(d="da1", g="tn", s="ta", nf=4),
                                            "B": dict(d="da2", g="tp", s="ta", nf=4)}, "dABBAd", "vss")
    done("dev_rowsw", c, p, ["da1", "da2", "tn", "tp", "ta", "vss"],
         [mos_line("M1", "da1", "tn", "ta", "vss", "n", 5, 0.15, 4),
          mos_line("M2", "da2", "tp", "ta", "vss", "n", 5, 0.15, 4)],
         "two nfet_01v8 of 4 fingers (5 um, L 0.15) on one source, ABBA on one diffusion")
    # a 40-finger 5 um unit (the transconductor's size), for its area
    c = gdstk.Cell("dev_nfet40")
    p, _ = mos_row(c, 0, 0, "n", 5, 0.15, {"A": dict(d="d", g="g", s="s", nf=40)}, "dAd", "vss")
    done("dev_nfet40", c, p, ["d", "g", "s", "vss"],
         [mos_line("M1", "d", "g", "s", "vss", "n", 5, 0.15, 40)],
         "a 40-finger nfet_01v8, 5 um fingers, L 0.15, with end dummies")
    # MIM, 22 x 22 um
    c = gdstk.Cell("dev_mim")
    p, bb = mim(c, 0, 0, 22, 22, "top", "bot")
    _sub_tap(c, p, bb)
    done("dev_mim", c, p, ["top", "bot", "vss"],
         ["XC1 top bot sky130_fd_pr__cap_mim_m3_1 w=22 l=22"],
         "a 22 x 22 um cap_mim_m3_1, top plate on met4, bottom plate on met3")
    # 2 x 2 MIM array, the four Ccpl
    c = gdstk.Cell("dev_mim4")
    nets = [("ta1", "da1"), ("tb1", "db1"), ("ta2", "da2"), ("tb2", "db2")]
    p, bb = mim4(c, 0, 0, 22, 22, nets)
    _sub_tap(c, p, bb)
    done("dev_mim4", c, p, ["ta1", "tb1", "ta2", "tb2", "da1", "da2", "db1", "db2", "vss"],
         [f"XC{k} {t} {b} sky130_fd_pr__cap_mim_m3_1 w=22 l=22" for k, (t, b) in enumerate(nets)],
         "four 22 x 22 um cap_mim_m3_1 in a 2 x 2 array, distinct terminals")
    # resistors: a straight 0.35 x 53 um, a 3-section 0.35 x 154 um, a straight 2.85 x 20 um
    for name, w, l, n in (("dev_res", 0.35, 53, 1), ("dev_res3", 0.35, 154.5, 3), ("dev_resw", 2.85, 20, 1)):
        c = gdstk.Cell(name)
        p, bb = res_hpo(c, 0, 0, w, l, "a", "b", sections=n)
        _sub_tap(c, p, bb)
        p = _res_ends_up(c, p, bb)
        wn = f"{w:.2f}".replace(".", "p")
        if n == 1:
            lines = [f"XR1 a b vss sky130_fd_pr__res_high_po_{wn} l={l:g}"]
        else:
            mids = ["a"] + [f"m{i}" for i in range(1, n)] + ["b"]
            lines = [f"XR{i + 1} {mids[i]} {mids[i + 1]} vss sky130_fd_pr__res_high_po_{wn} l={l / n:g}"
                     for i in range(n)]
        done(name, c, p, ["a", "b", "vss"], lines,
             f"a res_high_po {w} um wide, {l} um long" + (f", in {n} sections" if n > 1 else ""))
    return out


def write(cell, path):
    """One cell to a GDS file, with a fixed time stamp so that equal layouts give equal files."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    lib.write_gds(path, timestamp=datetime.datetime(2020, 1, 1))


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--devices", metavar="DIR", help="write the test cells and their schematics to DIR")
    ap.add_argument("--out", default="build/gds/nova_core.gds", help="the core's GDS (default: %(default)s)")
    args = ap.parse_args()
    if args.devices:
        os.makedirs(args.devices, exist_ok=True)
        for name, (cell, sch) in dev_cells().items():
            write(cell, os.path.join(args.devices, name + ".gds"))
            with open(os.path.join(args.devices, name + ".spice"), "w") as f:
                f.write(sch)
            print(name)
        return
    cell, _ = core_cell()
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    write(cell, args.out)
    x0, y0 = cell.bounding_box()[0]
    x1, y1 = cell.bounding_box()[1]
    print(f"{args.out}: nova_core {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
