# MDAC core layout
import os
import sys

import gdstk

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
MET3_PIN = (70, 16)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)
LVTN = (125, 44)

PORTS = ("vinp vinn calp caln vrefp vrefn vcm vcmi ph1 ph2 smp smpcal tops amp c1out c2out "
         "dacp dacn dacz chtrk chhold rst ibias outp outn vdd vss").split()

GRID = 0.005
SD = 0.29          # source and drain length between fingers
PIN_PITCH = 0.6    # met2 pin columns
GAP = 1.0          # between elements of the row
MIM_GAP = 2.0      # between MIM plates' capm edges
LANE = 1.2         # over the inner dummy column, for the top-plate line

# Nets whose tracks sit nearest the row, in this order, to keep their pin columns short; the outputs and the
# C2 plates, which load the outputs while amplifying, come first
NEAR = ["outp", "outn", "sump", "sumn", "xarray_c2bp", "xarray_c2bn", "xota_fp", "xota_fn", "xarray_chbp",
        "xarray_chbn", "xota_pp", "xota_pn", "vcmfb", "xota_tail", "xarray_c1bp", "xarray_c1bn"]
# Top plates, which leave the channel for met4 straps over the ground track so that their pin columns cross
# no output track
STRAPPED = ["xarray_topp", "xarray_topn"]
DIGITAL = ["smp", "smpcal", "tops", "amp", "c1out", "c2out", "dacp", "dacn", "dacz", "chtrk", "chhold", "rst",
           "ph1", "ph2", "xcmfb_ph1b", "xcmfb_ph2b"] + ["xarray_%s_b" % n for n in
                                                       ("smp", "smpcal", "c1out", "c2out", "dacp", "dacn", "dacz", "rst")]


def snap(v):
    return round(round(v / GRID) * GRID, 4)


class Canvas:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.pins = []
        self.shields = set()
        self.mirrors = []

    def fx(self, x):
        for axis in reversed(self.mirrors):
            x = 2 * axis - x
        return x

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((self.fx(x0), self.fx(x1)))
        y0, y1 = sorted((y0, y1))
        self.cell.add(gdstk.rectangle(
            (snap(x0), snap(y0)),
            (snap(x1), snap(y1)),
            layer=layer[0], datatype=layer[1]))

    def square(self, layer, cx, cy, size):
        self.rect(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)

    def pin(self, x, net):
        self.pins.append((snap(self.fx(x)), net))

    def label(self, net, x0, y0, x1, y1):
        self.rect(MET3_PIN, x0, y0, x1, y1)
        self.cell.add(gdstk.Label(net, (snap(self.fx((x0 + x1) / 2)), snap((y0 + y1) / 2)),
                                  layer=MET3_LABEL[0], texttype=MET3_LABEL[1]))


canvas = None


# Contacts and vias

def mcon_row(x0, x1, y):
    n = max(1, int((x1 - x0 - 0.17) / 0.36) + 1)
    start = (x0 + x1) / 2 - (n - 1) * 0.36 / 2
    for i in range(n):
        canvas.square(MCON, start + i * 0.36, y, 0.17)


def licon_row(x0, x1, y, pitch=0.34):
    n = max(1, int((x1 - x0 - 0.17) / pitch) + 1)
    start = (x0 + x1) / 2 - (n - 1) * pitch / 2
    for i in range(n):
        canvas.square(LICON, start + i * pitch, y, 0.17)


def via1_pin(x, y, net):
    """Drop a met2 pin column from a met1 strap at height y to the row's base."""
    canvas.square(VIA1, x, y, 0.15)
    canvas.rect(MET2, x - 0.15, y + 0.16, x + 0.15, 0)
    canvas.pin(x, net)


def via_stack_m4_m2(x, y):
    """Connect met4 down to met2 at one point."""
    canvas.square(VIA3, x, y, 0.2)
    canvas.rect(MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    canvas.square(VIA2, x, y, 0.2)


# One MOS or an interdigitated pair

FLAVOURS = {
    "nfet_01v8": ("n", False),
    "pfet_01v8": ("p", False),
    "nfet_01v8_lvt": ("n", True),
    "pfet_01v8_lvt": ("p", True),
}


def mos(x, flavour, w, l, nf, d, g, s, b, stub=False):
    """Draw one device at x; returns the right edge."""
    return mos_fingers(x, flavour, w / nf, l, ["A"] * nf, {"A": d}, {"A": g}, s, b, stub)


def mos_pair(x, flavour, w, l, nf, d_a, d_b, g_a, g_b, s, b):
    """Draw two equal devices with interdigitated finger pairs in ABBA order and a common source."""
    blocks = ("ABBA" * nf)[:nf]
    order = [f for block in blocks for f in (block, block)]
    return mos_fingers(x, flavour, w / nf, l, order, {"A": d_a, "B": d_b}, {"A": g_a, "B": g_b}, s, b)


def mos_fingers(x, flavour, wf, l, order, drains, gates, s, b, stub=False):
    kind, lvt = FLAVOURS[flavour]
    nf = len(order)
    two_gates = len(set(gates.values())) > 1
    two_drains = len(set(drains.values())) > 1
    pitch = l + SD
    yd0 = 2.0
    yd1 = yd0 + wf
    xg_top = x + 0.45
    xg_bottom = xg_top + (PIN_PITCH if two_gates else 0)
    xd0 = max(xg_top, xg_bottom) + 0.6
    xd1 = xd0 + nf * l + (nf + 1) * SD

    # diffusion, implants and wells
    canvas.rect(DIFF, xd0, yd0, xd1, yd1)
    sd_implant, tap_implant = (NSDM, PSDM) if kind == "n" else (PSDM, NSDM)
    canvas.rect(sd_implant, xd0 - 0.125, yd0 - 0.125, xd1 + 0.125, yd1 + 0.125)
    top_tap = wf > 8
    well_top = yd1 + 2.83 if top_tap else yd1 + 0.2
    if kind == "p":
        canvas.rect(NWELL, xd0 - 0.2, 0.42, xd1 + 0.2, well_top)
    if lvt:
        canvas.rect(LVTN, xd0 - 0.18, yd0 - 0.18, xd1 + 0.18, yd1 + 0.18)

    # bulk ties, a second one above a wide device to keep every diffusion near a tap
    tap_rows = [0.6, yd1 + 2.2] if top_tap else [0.6]
    for yt in tap_rows:
        canvas.rect(TAP, xd0, yt, xd1, yt + 0.45)
        canvas.rect(tap_implant, xd0 - 0.125, yt - 0.125, xd1 + 0.125, yt + 0.575)
        licon_row(xd0 + 0.06, xd1 - 0.06, yt + 0.225)
        canvas.rect(LI, xd0, yt + 0.06, xd1, yt + 0.39)
        mcon_row(xd0 + 0.06, xd1 - 0.06, yt + 0.225)

    # gate fingers and their straps, top for A, bottom for B unless both share a gate
    top_strap = (yd1 + 0.37, yd1 + 0.72)
    bottom_strap = (yd0 - 0.72, yd0 - 0.37)
    fingers = {"top": [], "bottom": []}
    for i, dev in enumerate(order):
        gx = xd0 + SD + i * pitch
        side = "bottom" if two_gates and dev == "B" else "top"
        fingers[side].append(gx)
        if side == "top":
            canvas.rect(POLY, gx, yd0 - 0.13, gx + l, top_strap[1])
        else:
            canvas.rect(POLY, gx, bottom_strap[0], gx + l, yd1 + 0.13)
    for side, (y0, y1), xg in (("top", top_strap, xg_top), ("bottom", bottom_strap, xg_bottom)):
        if not fingers[side]:
            continue
        xr = fingers[side][-1] + l
        yc = (y0 + y1) / 2
        canvas.rect(POLY, xg - 0.25, y0, xr, y1)
        licon_row(xg - 0.085, xr - 0.085, yc, pitch=0.5)
        canvas.rect(NPC, xg - 0.3, y0 - 0.01, xr + 0.05, y1 + 0.01)
        canvas.rect(LI, xg - 0.165, yc - 0.085, xr, yc + 0.085)
        canvas.square(MCON, xg, yc, 0.17)
        canvas.rect(MET1, xg - 0.16, yc - 0.16, xg + 0.16, yc + 0.16)
        via1_pin(xg, yc, gates["A" if side == "top" else "B"])

    # source and drain columns
    nlicon = max(1, int((wf - 0.12 - 0.17) / 0.34) + 1)
    s_cols, d_cols = [], {"A": [], "B": []}
    for j in range(nf + 1):
        cx = xd0 + SD / 2 + j * pitch
        yc = (yd0 + yd1) / 2
        for k in range(nlicon):
            canvas.square(LICON, cx, yc + (k - (nlicon - 1) / 2) * 0.34, 0.17)
        li0 = yc - (nlicon - 1) * 0.17 - 0.165
        li1 = yc + (nlicon - 1) * 0.17 + 0.165
        if li1 - li0 < 0.4:
            li0, li1 = yc - 0.2, yc + 0.2
        canvas.rect(LI, cx - 0.085, li0, cx + 0.085, li1)
        nm = max(1, int((li1 - li0 - 0.17) / 0.36) + 1)
        my0 = (li0 + li1) / 2 - (nm - 1) * 0.18
        # A stub device keeps met1 only at the strap end of each finger, which removes most of the coupling
        # between drain and source. Its fingers carry little current, so the li column is enough.
        ks = range(nm)
        if stub and nm > 2:
            ks = range(nm - 2, nm) if j % 2 else range(2)
        for k in ks:
            canvas.square(MCON, cx, my0 + k * 0.36, 0.17)
        m0, m1 = my0 + ks[0] * 0.36 - 0.145, my0 + ks[-1] * 0.36 + 0.145
        if j % 2 == 0:
            s_cols.append(cx)
            canvas.rect(MET1, cx - 0.115, 1.2, cx + 0.115, m1)
        else:
            dev = order[j - 1]
            d_cols[dev].append(cx)
            if two_drains and dev == "B":
                canvas.rect(MET1, cx - 0.13, m0, cx + 0.13, yd1 + 0.855)
                canvas.square(VIA1, cx, yd1 + 0.695, 0.15)
                canvas.rect(MET2, cx - 0.13, yd1 + 0.535, cx + 0.13, yd1 + 1.8)
            else:
                canvas.rect(MET1, cx - 0.115, m0, cx + 0.115, yd1 + 1.3)

    # straps and pins at the right, each source and drain pin between bulk pins that shield it down the channel
    px = xd1 + 0.6
    shield_pin(px, b)
    px += PIN_PITCH
    canvas.rect(MET1, s_cols[0] - 0.115, 1.2, px + 0.2, 1.5)
    via1_pin(px, 1.35, s)
    px += PIN_PITCH
    shield_pin(px, b)
    px += PIN_PITCH
    canvas.rect(MET1, d_cols["A"][0] - 0.115, yd1 + 1.0, px + 0.2, yd1 + 1.3)
    via1_pin(px, yd1 + 1.15, drains["A"])
    if two_drains:
        px += PIN_PITCH
        shield_pin(px, b)
        px += PIN_PITCH
        canvas.rect(MET2, d_cols["B"][0] - 0.13, yd1 + 1.5, px + 0.15, yd1 + 1.8)
        canvas.rect(MET2, px - 0.15, yd1 + 1.8, px + 0.15, 0)
        canvas.pin(px, drains["B"])
    px += PIN_PITCH
    for yt in tap_rows:
        canvas.rect(MET1, xd0, yt + 0.04, px + 0.2, yt + 0.41)
        via1_pin(px, yt + 0.225, b)
    canvas.shields.add(canvas.pins[-1][0])
    return px + 0.45


def shield_pin(x, net):
    via1_pin(x, 0.825, net)
    canvas.shields.add(canvas.pins[-1][0])


# Capacitors

def mim_plate(cx, cy, size, lane=0.0):
    """Draw one MIM unit whose capm sits at (cx, cy); its plate has a 0.5 um strip below for vias. A lane
    at the right of the capm stays free of met4 for another net's line."""
    canvas.rect(CAPM, cx, cy, cx + size, cy + size)
    canvas.rect(MET3, cx - 0.14, cy - 0.5, cx + size + 0.14, cy + size + 0.14)
    n = int((size - 0.6) / 0.8) + 1
    start = cx + size / 2 - (n - 1) * 0.4
    edge = cx + size - 0.1 - lane
    for i in range(n):
        if start + i * 0.8 + 0.165 > edge:
            continue
        for k in range(n):
            canvas.square(VIA3, start + i * 0.8, cy + size / 2 - (n - 1) * 0.4 + k * 0.8, 0.2)
    canvas.rect(MET4, cx + 0.1, cy + 0.1, edge, cy + size - 0.1)


def plate_via2(x, cy):
    canvas.square(VIA2, x, cy - 0.335, 0.2)


def mim_row(x, units, size):
    """Draw MIM units side by side, each with its own top and bottom pin; units are (top, bottom)."""
    yb = 3.0
    cx = x + 0.6
    for top, bottom in units:
        mim_plate(cx, yb, size)
        plate_via2(cx + 0.5, yb)
        canvas.rect(MET2, cx + 0.35, yb - 0.15, cx + 0.65, 0)
        canvas.pin(cx + 0.5, bottom)
        xt = cx + size - 1.0
        canvas.rect(MET4, xt - 0.4, yb + 0.5, xt + 0.4, 0.9)
        via_stack_m4_m2(xt, 1.2)
        canvas.rect(MET2, xt - 0.15, 1.4, xt + 0.15, 0)
        canvas.pin(xt, top)

        # A ground column keeps the next element's gate pin off the top plate's column. On the CMFB's
        # floating vcmfb, 1 fF more from one phase than from the other moved VOCM by 4 mV.
        canvas.rect(MET2, xt + PIN_PITCH - 0.15, 1.4, xt + PIN_PITCH + 0.15, 0)
        canvas.pin(xt + PIN_PITCH, "vss")
        canvas.shields.add(canvas.pins[-1][0])
        cx += size + MIM_GAP
    return cx - MIM_GAP + 0.6


def mim_array(x, side):
    """Draw C1, C2 and CH of one side in a common-centroid 4 x 3 core ringed by dummy units."""
    unit = 7.75
    step = unit + MIM_GAP
    pattern = ["CCCC", "ABAB", "BABA"]
    top = "top" + side
    nets = {"A": ("xarray_" + top, "xarray_c1b" + side), "B": ("xarray_" + top, "xarray_c2b" + side),
            "C": ("xarray_chb" + side, "out" + side)}
    yb = 3.0
    x0 = x + 0.6
    cols, rows = 6, 5
    width = 0.6 + (cols - 1) * step + unit + 2.8
    canvas.mirrors.append(x + width / 2)

    def corner(i, k):
        return x0 + i * step, yb + k * step

    # units and bottom-plate columns
    for i in range(cols):
        column_nets = []
        for k in range(rows):
            core = 0 < i < cols - 1 and 0 < k < rows - 1
            name = pattern[k - 1][i - 1] if core else "D"
            cx, cy = corner(i, k)
            mim_plate(cx, cy, unit, LANE if i == 0 and k < rows - 1 else 0.0)
            bottom = nets[name][1] if core else "vss"
            if bottom not in column_nets:
                column_nets.append(bottom)
            column_nets_x = {n: cx + 0.8 + 2.0 * column_nets.index(n) for n in column_nets}
            plate_via2(column_nets_x[bottom], cy)
            if not core:
                canvas.square(VIA3, cx + 5.5, cy - 0.33, 0.2)
                canvas.rect(MET4, cx + 5.3, cy - 0.495, cx + 5.7, cy + 0.4)
        cx, _ = corner(i, 0)
        for n in column_nets:
            lx = cx + 0.8 + 2.0 * column_nets.index(n)
            ytop = max(corner(i, k)[1] for k in range(rows)
                       if (nets[pattern[k - 1][i - 1]][1] if 0 < i < cols - 1 and 0 < k < rows - 1 else "vss") == n)
            canvas.rect(MET2, lx - 0.15, ytop - 0.15, lx + 0.15, 0)
            canvas.pin(lx, n)

    # top plates of C1 and C2 chained along their rows and joined over the inner dummy column
    # Every fF from a top plate to the output is sampled at the reset level in the first cycle only and
    # raises the later cycles' gain by 0.1 %, so the lines keep off the gaps where the output's
    # bottom-plate columns run and away from the CH plates.
    left_x = corner(0, 0)[0] + unit - LANE + 0.6
    right_x = corner(cols - 1, 0)[0] - MIM_GAP / 2
    for k in (2, 3):
        cy = corner(0, k)[1]
        canvas.rect(MET4, left_x - 0.3, cy + 2.0, corner(cols - 2, 0)[0] + unit - 0.1, cy + unit - 2.0)
    canvas.rect(MET4, left_x - 0.3, 0.9, left_x + 0.3, corner(0, 3)[1] + unit - 2.0)
    via_stack_m4_m2(left_x, 1.2)
    canvas.rect(MET2, left_x - 0.15, 1.4, left_x + 0.15, 0)
    canvas.pin(left_x, nets["A"][0])

    # CH top plates chained along their row, out through the gap above it
    cy = corner(0, 1)[1]
    canvas.rect(MET4, corner(1, 1)[0] + 2.0, cy + 2.0, right_x + 0.4, cy + unit - 2.0)
    canvas.rect(MET4, right_x - 0.4, cy + 2.0, right_x + 0.4, cy + unit + 1.1)
    exit_x = corner(cols - 1, 0)[0] + unit + 1.8
    canvas.rect(MET4, right_x - 0.4, cy + unit + 0.5, exit_x + 0.4, cy + unit + 1.1)
    canvas.rect(MET4, exit_x - 0.4, cy + unit + 1.1, exit_x + 0.4, 0.9)
    via_stack_m4_m2(exit_x, 1.2)
    canvas.rect(MET2, exit_x - 0.15, 1.4, exit_x + 0.15, 0)
    canvas.pin(exit_x, nets["C"][0])
    canvas.mirrors.pop()
    return x + width


# Resistor

def res_high_po(x, length, a, b):
    """Draw one vertical 1 um res_high_po body of the given length between terminals a (bottom) and b."""
    w = 1.0
    x0 = x + 0.5
    y0 = 1.6
    head = 2.16
    y1 = y0 + head + length - 0.16 + head
    canvas.rect(POLY, x0, y0, x0 + w, y1)
    canvas.rect(POLYRES, x0, y0 + head - 0.08, x0 + w, y1 - head + 0.08)
    canvas.rect(RPM, x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y1 + 0.2)
    canvas.rect(PSDM, x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y1 + 0.2)
    canvas.rect(NPC, x0 - 0.1, y0 - 0.1, x0 + w + 0.1, y1 + 0.1)
    pins = []
    for ya, net in ((y0, a), (y1 - head, b)):
        canvas.rect(LICON, x0 + w / 2 - 0.095, ya + 0.08, x0 + w / 2 + 0.095, ya + head - 0.08)
        canvas.rect(LI, x0 + 0.2, ya, x0 + w - 0.2, ya + head)
        for k in range(5):
            canvas.square(MCON, x0 + w / 2, ya + 0.32 + k * 0.38, 0.17)
        canvas.rect(MET1, x0 + 0.2, ya + 0.1, x0 + w - 0.2, ya + head - 0.1)
        pins.append((ya + head / 2, net))
    ya, net = pins[0]
    canvas.rect(MET1, x0 + 0.2, ya, x0 + w + 0.9, ya + 0.32)
    via1_pin(x0 + w + 0.75, ya + 0.16, net)
    ya, net = pins[1]
    canvas.rect(MET1, x0 + 0.2, ya, x0 + w + 1.5, ya + 0.32)
    via1_pin(x0 + w + 1.35, ya + 0.16, net)
    return x0 + w + 2.0


# Routing channel below the row

def route(pins, bridges, labels, near_order=NEAR):
    """Run every net on its own met3 track below the row: supplies first, then the analog nets between
    ground shields, then the control nets. The top plates run on met4 over the ground track instead. A net
    that the other row shares also reaches its bridge."""
    pins = sorted(set(pins))
    by_net = {}
    for x, net in pins + bridges:
        by_net.setdefault(net, []).append(x)
    every = sorted(x for x, _ in pins + bridges)
    left, right = every[0] - 0.5, every[-1] + 0.5
    tracks = {}
    y = -1.2

    # supplies
    for net in ("vss", "vdd"):
        xs = by_net[net]
        tracks[net] = (min(xs) - 0.5, max(xs) + 0.5, y - 3.0, y)
        y -= 3.6

    # top-plate straps over the middle of the ground track
    ground_top = tracks["vss"][3]
    for net in STRAPPED:
        if net in by_net:
            tracks[net] = (min(by_net[net]) - 0.3, max(by_net[net]) + 0.3, ground_top - 1.8, ground_top - 1.2)

    # analog nets, packed into rows with a ground shield above and below every row
    shields = [y]
    rows = []
    quiet = sorted((n for n in by_net if n not in DIGITAL and n not in tracks and n not in NEAR),
                   key=lambda n: min(by_net[n]))

    def span(net):
        return min(by_net[net]) - 0.5, max(by_net[net]) + 0.5

    def free(row, spans):
        return all(x1 + 2.0 < a or b + 2.0 < x0 for x0, x1 in spans for a, b in row["spans"])

    def new_row(space):
        rows.append({"y": shields[-1] - 0.34 - space, "spans": []})
        shields.append(shields[-1] - 2 * (0.34 + space))
        return rows[-1]

    # a P-side net and its N-side twin share a row where they can, so that both sides see the same depth
    near = [n for n in near_order if n in by_net]
    groups = []
    for net in near + quiet:
        twin_of_last = (groups and len(groups[-1]) == 1 and net in near and groups[-1][0] in near
                        and near.index(net) % 2 == 1 and near.index(groups[-1][0]) == near.index(net) - 1)
        if twin_of_last and free({"spans": [span(groups[-1][0])]}, [span(net)]):
            groups[-1].append(net)
        else:
            groups.append([net])
    for group in groups:
        spans = [span(n) for n in group]
        row = next((r for r in rows if free(r, spans)), None) or new_row(1.2 if group[0] in NEAR else 0.6)
        for net, (x0, x1) in zip(group, spans):
            row["spans"].append((x0, x1))
            tracks[net] = (x0, x1, row["y"] - 0.34, row["y"])
    for ys in shields:
        canvas.rect(MET3, left, ys - 0.34, right, ys)
    y = shields[-1] - 1.0

    # control nets, packed
    slots = []
    for net in sorted((n for n in by_net if n not in tracks), key=lambda n: min(by_net[n])):
        xs = by_net[net]
        x0, x1 = min(xs) - 0.5, max(xs) + 0.5
        for slot in slots:
            if slot["end"] + 1.0 < x0:
                break
        else:
            slot = {"y": y, "end": -1e9}
            slots.append(slot)
            y -= 0.8
        slot["end"] = x1
        tracks[net] = (x0, x1, slot["y"] - 0.4, slot["y"])

    for net, (x0, x1, ya, yb) in tracks.items():
        canvas.rect(MET4 if net in STRAPPED else MET3, x0, ya, x1, yb)

    # pin columns; a shield column reaches as deep as its neighbours and ties the ground shields
    def depth(x, net):
        if net in STRAPPED:
            return ground_top + 0.6
        x0, x1, ya, yb = tracks[net]
        return (ya + yb) / 2 if yb - ya < 1 else yb - 0.3

    last_tie = -1e9
    for x, net in pins:
        yc = depth(x, net)
        if net in STRAPPED:
            canvas.rect(MET2, x - 0.15, yc - 0.2, x + 0.15, 0)
            via_stack_m4_m2(x, yc)
            canvas.rect(MET4, x - 0.2, tracks[net][2], x + 0.2, yc + 0.25)
            continue
        ylow = yc
        if x in canvas.shields:
            near = [depth(xn, n) for xn, n in pins if 0 < abs(xn - x) < PIN_PITCH + 0.1]
            ylow = min(near + [shields[-1] - 0.17])
        if net == "vss" and (x in canvas.shields or x - last_tie > 50 or x == by_net_last(pins, "vss")):
            last_tie = x
            for ys in shields:
                canvas.square(VIA2, x, ys - 0.17, 0.2)
            ylow = min(ylow, shields[-1] - 0.17)
        canvas.rect(MET2, x - 0.15, ylow - 0.2, x + 0.15, 0)
        canvas.square(VIA2, x, yc, 0.2)
    for net in labels:
        x0, _, ya, yb = tracks[net]
        canvas.label(net, x0 + 0.1, ya + 0.05, x0 + 0.6, yb - 0.05)
    return tracks, y


def by_net_last(pins, net):
    return max(x for x, n in pins if n == net)


# Devices

def tg(x, name, a, b, en, en_b):
    """mdac_tg: LVT n and p devices in parallel."""
    x = mos(x, "nfet_01v8_lvt", w=16, l=0.15, nf=2, d=a, g=en, s=b, b="vss") + GAP
    return mos(x, "pfet_01v8_lvt", w=40, l=0.35, nf=2, d=a, g=en_b, s=b, b="vdd") + GAP


def tg_ref(x, name, a, b, en, en_b):
    """mdac_tg_ref: the reference-level gate."""
    x = mos(x, "nfet_01v8_lvt", w=4, l=0.15, nf=1, d=a, g=en, s=b, b="vss") + GAP
    return mos(x, "pfet_01v8_lvt", w=14, l=0.35, nf=1, d=a, g=en_b, s=b, b="vdd") + GAP


def inverter(x, out, inp, wn, wp):
    x = mos(x, "nfet_01v8", w=wn, l=0.15, nf=1, d=out, g=inp, s="vss", b="vss") + GAP
    return mos(x, "pfet_01v8", w=wp, l=0.15, nf=1, d=out, g=inp, s="vdd", b="vdd") + GAP


def switches(x, side, group):
    """Input-side (sampling, DAC, track) or output-side (feedback, amplify, hold, reset) switches of one side,
    drawn from the outside in towards the centre."""
    a = "xarray_"
    c1b, c2b, top, chb = a + "c1b" + side, a + "c2b" + side, a + "top" + side, a + "chb" + side
    vin, cal, out, summ = "vin" + side, "cal" + side, "out" + side, "sum" + side
    ref_dacp, ref_dacn = ("vrefp", "vrefn") if side == "p" else ("vrefn", "vrefp")
    inputs = [
        lambda x: tg(x, "xss1", c1b, vin, "smp", a + "smp_b"),
        lambda x: tg(x, "xsc1", c1b, cal, "smpcal", a + "smpcal_b"),
        lambda x: tg_ref(x, "xsdp", c1b, ref_dacp, "dacp", a + "dacp_b"),
        lambda x: tg_ref(x, "xsdn", c1b, ref_dacn, "dacn", a + "dacn_b"),
        lambda x: tg(x, "xsdz", c1b, "vcm", "dacz", a + "dacz_b"),
        lambda x: tg(x, "xss2", c2b, vin, "smp", a + "smp_b"),
        lambda x: tg(x, "xsc2", c2b, cal, "smpcal", a + "smpcal_b"),
        lambda x: mos(x, "nfet_01v8_lvt", w=4, l=0.15, nf=1, d=chb, g="chtrk", s="vcmi", b="vss") + GAP,
    ]
    outputs = [
        lambda x: tg(x, "xso2", c2b, out, "c2out", a + "c2out_b"),
        lambda x: tg(x, "xso1", c1b, out, "c1out", a + "c1out_b"),
        lambda x: mos(x, "nfet_01v8_lvt", w=4, l=0.15, nf=1, d=top, g="tops", s="vcmi", b="vss") + GAP,
        lambda x: mos(x, "nfet_01v8_lvt", w=2, l=0.15, nf=1, d=top, g="amp", s=summ, b="vss") + GAP,
        lambda x: mos(x, "nfet_01v8_lvt", w=0.7, l=0.15, nf=1, d=chb, g="chhold", s=summ, b="vss") + GAP,
        lambda x: mos(x, "nfet_01v8_lvt", w=4, l=0.15, nf=1, d=summ, g="rst", s="vcmi", b="vss") + GAP,
    ]
    steps = inputs if group == "inputs" else outputs
    for step in steps:
        x = step(x)
    return x


def controls(x, signals):
    """Complement inverters."""
    for sig in signals:
        x = inverter(x, "xarray_" + sig + "_b", sig, wn=1, wp=2)
    return x


def ota_loads(x):
    """PMOS loads, interdigitated, and the tail."""
    o = "xota_"
    x = mos_pair(x, "pfet_01v8", w=480, l=1, nf=40, d_a=o + "pn", d_b=o + "pp", g_a="ibias", g_b="ibias",
                 s="vdd", b="vdd") + GAP  # xm11, xm12
    return mos(x, "pfet_01v8", w=660, l=0.5, nf=40, d=o + "tail", g=o + "vbt", s="vdd", b="vdd") + GAP  # xmt


def flipped(x, draw):
    """Draw an element mirrored in place, with its pins at the left."""
    global canvas
    real, canvas = canvas, Canvas("scratch")
    end = draw(x)
    canvas = real
    canvas.mirrors.append((x + end) / 2)
    draw(x)
    canvas.mirrors.pop()
    return end


def ota_half(x, side):
    """PMOS and NMOS cascodes of one output, the PMOS one outermost, both with their pins towards the
    CMFB so that the output runs only across the PMOS cascode."""
    o = "xota_"
    out, f, pc = ("outp", o + "fp", o + "pp") if side == "p" else ("outn", o + "fn", o + "pn")
    x = flipped(x, lambda x: mos(x, "pfet_01v8", w=900, l=0.5, nf=60, d=out, g=o + "vbpc", s=pc, b="vdd",
                                 stub=True) + GAP)  # xm10, xm9
    return flipped(x, lambda x: mos(x, "nfet_01v8", w=300, l=1, nf=30, d=out, g=o + "vbnc", s=f, b="vss",
                                    stub=True) + GAP)  # xm8, xm7


def ota_sinks(x):
    """Half of the fixed NMOS sinks, interdigitated; one half stands on each side of the input pair."""
    o = "xota_"
    return mos_pair(x, "nfet_01v8", w=98.5, l=1, nf=10, d_a=o + "fn", d_b=o + "fp", g_a=o + "vbn",
                    g_b=o + "vbn", s="vss", b="vss") + GAP  # xm3, xm4


def ota_core(x):
    """Interdigitated input pair and CM sinks between the two halves of the fixed sinks."""
    o = "xota_"
    x = ota_sinks(x)
    x = mos_pair(x, "pfet_01v8", w=100, l=0.3, nf=10, d_a=o + "fn", d_b=o + "fp", g_a="sumn", g_b="sump",
                 s=o + "tail", b=o + "tail") + GAP  # xm1, xm2
    x = mos_pair(x, "nfet_01v8", w=24, l=0.5, nf=10, d_a=o + "fn", d_b=o + "fp", g_a="vcmfb", g_b="vcmfb",
                 s="vss", b="vss") + GAP  # xm5_*, xm6_*
    return ota_sinks(x)


def ota_bias(x):
    """Bias diodes, cascode bias, replica branch, resistors and decoupling."""
    o = "xota_"
    x = mim_row(x, [("vcmref", "vss"), ("vcmref", "vss")], 7.75) + GAP  # xcd1, xcd2
    x = res_high_po(x, 13, o + "pr", "vdd") + GAP  # xrp
    x = mos(x, "pfet_01v8", w=30, l=0.5, nf=2, d=o + "vbpc", g=o + "vbpc", s=o + "pr", b="vdd") + GAP  # xmb6
    x = mos(x, "nfet_01v8", w=14.3, l=1, nf=2, d=o + "vbpc", g=o + "vbn", s="vss", b="vss") + GAP  # xmb5
    x = res_high_po(x, 17, o + "nr", "vss") + GAP  # xrn
    x = mos(x, "nfet_01v8", w=10, l=1, nf=1, d=o + "vbnc", g=o + "vbnc", s=o + "nr", b="vss") + GAP  # xmb4
    x = mos(x, "pfet_01v8", w=60, l=1, nf=4, d=o + "vbnc", g="ibias", s="vdd", b="vdd") + GAP  # xmb2
    x = mos(x, "pfet_01v8", w=30, l=0.5, nf=2, d=o + "vbt", g=o + "vbt", s="vdd", b="vdd") + GAP  # xmb8
    x = mos(x, "nfet_01v8", w=14.3, l=1, nf=2, d=o + "vbt", g=o + "vbn", s="vss", b="vss") + GAP  # xmb7
    x = mos(x, "nfet_01v8", w=14.3, l=1, nf=2, d=o + "vbn", g=o + "vbn", s="vss", b="vss") + GAP  # xmb3
    x = mos(x, "pfet_01v8", w=60, l=1, nf=4, d=o + "vbn", g="ibias", s="vdd", b="vdd") + GAP  # xmb1
    x = mos(x, "pfet_01v8", w=48, l=1, nf=4, d="ibias", g="ibias", s="vdd", b="vdd") + GAP  # xmb0
    x = mos(x, "pfet_01v8", w=192, l=1, nf=16, d=o + "rpn", g="ibias", s="vdd", b="vdd") + GAP  # xmr11
    x = mos(x, "pfet_01v8", w=360, l=0.5, nf=24, d="vcmref", g=o + "vbpc", s=o + "rpn", b="vdd") + GAP  # xmr9
    x = mos(x, "nfet_01v8", w=120, l=1, nf=8, d="vcmref", g=o + "vbnc", s=o + "rfn", b="vss") + GAP  # xmr7
    x = mos(x, "nfet_01v8", w=9.6, l=0.5, nf=4, d=o + "rfn", g="vcmref", s="vss", b="vss") + GAP  # xmr5_*
    x = mos(x, "nfet_01v8", w=78.8, l=1, nf=8, d=o + "rfn", g=o + "vbn", s="vss", b="vss") + GAP  # xmr3
    x = mos(x, "pfet_01v8", w=40, l=0.3, nf=4, d=o + "rfn", g="vcmi", s=o + "rtail", b=o + "rtail") + GAP  # xmr1
    return mos(x, "pfet_01v8", w=132, l=0.5, nf=8, d=o + "rtail", g=o + "vbt", s="vdd", b="vdd") + GAP  # xmrt


def cmfb(x, k):
    """One half of the switched-capacitor common-mode feedback, drawn from the outside in: its phase
    inverter, the refresh gates and the gates onto vcmfb, the capacitors, then the gates onto the output."""
    c = "xcmfb_"
    out = "outp" if k == 1 else "outn"

    def gate(plate, other, phase):
        wn, wp = (1, 2) if plate[1] == "o" else (0.42, 0.84)
        en = "ph%d" % phase

        def step(x):
            x = mos(x, "nfet_01v8_lvt", w=wn, l=0.15, nf=1, d=c + plate + str(k), g=en, s=other, b="vss") + GAP
            return mos(x, "pfet_01v8_lvt", w=wp, l=0.35, nf=1, d=c + plate + str(k), g=c + en + "b", s=other,
                       b="vdd") + GAP
        return step

    steps = [
        lambda x: inverter(x, c + "ph%db" % k, "ph%d" % k, wn=0.5, wp=1),
        gate("ao", "vcm", 1), gate("ap", "vcmref", 1), gate("bo", "vcm", 2), gate("bp", "vcmref", 2),
        gate("ap", "vcmfb", 2), gate("bp", "vcmfb", 1),
        lambda x: mim_row(x, [(c + "ap%d" % k, c + "ao%d" % k), (c + "bp%d" % k, c + "bo%d" % k),
                              ("vcmfb", out)], 4.85) + GAP,
        gate("ao", out, 2), gate("bo", out, 1),
    ]
    for step in steps:
        x = step(x)
    return x


# Floorplan

def switch_half(x, side, signals):
    x = controls(x, signals)
    x = switches(x, side, "inputs")
    x = mim_array(x, side) + GAP
    return switches(x, side, "outputs")


def draw_switch_row():
    """Capacitor arrays and their switches, P side left of the output short and N side its mirror image."""
    x = switch_half(0.0, "p", ("smp", "smpcal", "c1out", "c2out"))
    start = x
    x = tg(x, "xsro", "outp", "outn", "rst", "xarray_rst_b")
    centre = (start + x) / 2
    canvas.mirrors.append(centre)
    switch_half(0.0, "n", ("dacp", "dacn", "dacz", "rst"))
    canvas.mirrors.pop()
    return centre, 2 * centre


def draw_ota_row():
    """Bias, loads and tail, then the OTA halves with the CMFB beside its outputs around the input pair,
    the N half the mirror image of the P half."""
    x = ota_loads(ota_bias(0.0))
    start = x
    x = ota_half(cmfb(x, 1), "p")
    core = x
    x = ota_core(x)
    centre = (core + x) / 2
    canvas.mirrors.append(centre)
    ota_half(cmfb(start, 2), "n")
    canvas.mirrors.pop()
    return centre, 2 * centre - start


def pin_spans(pins):
    spans = {}
    for x, net in pins:
        x0, x1 = spans.get(net, (1e9, -1e9))
        spans[net] = (min(x0, x), max(x1, x))
    return spans


def twin(net):
    """The N-side net of a P-side one."""
    for p, n in (("outp", "outn"), ("sump", "sumn"), ("xota_fp", "xota_fn"), ("xota_pp", "xota_pn")):
        if net == p:
            return n
    return None


def place_bridges(upper, lower, upper_pins, lower_pins, centre):
    """Pick one met4 bridge position for every net of both rows, clear of the pins of that net; an N-side
    net takes the mirror image of its P-side twin's where it can."""
    taken = []
    bridges = {}
    for net in sorted(set(upper) & set(lower), key=lambda n: ((upper[n][0] + upper[n][1]) / 2, n)):
        lo = max(upper[net][0], lower[net][0])
        hi = min(upper[net][1], lower[net][1])
        if lo > hi:
            lo, hi = hi, lo
        near = [x for x, n in upper_pins + lower_pins if n == net]
        count = 6 if net in ("vdd", "vss") else 1
        chosen = []
        target = [lo + (hi - lo) * (i + 0.5) / count for i in range(count)]
        twins = [p for p in bridges if twin(p) == net]
        if twins:
            target = [2 * centre - x for x in bridges[twins[0]]]
        for t in target:
            best = None
            for step in range(4000):
                for cand in (t + step * 0.05, t - step * 0.05):
                    cand = snap(cand)
                    if not lo - 30 <= cand <= hi + 30:
                        continue
                    if any(abs(cand - b) < 1.2 for b in taken) or any(abs(cand - p) < 0.6 for p in near):
                        continue
                    best = cand
                    break
                if best is not None:
                    break
            if best is None:
                raise SystemExit("mdac: no room for the bridge of %s" % net)
            taken.append(best)
            chosen.append(best)
        bridges[net] = chosen
    return bridges


def copy_into(top, source, dx, mirror_at=None):
    for poly in source.polygons:
        poly = poly.copy()
        if mirror_at is not None:
            poly.mirror((0, 0), (1, 0))
            poly.translate(0, mirror_at)
        poly.translate(dx, 0)
        top.add(poly)
    for label in source.labels:
        x, y = label.origin
        if mirror_at is not None:
            y = mirror_at - y
        top.add(gdstk.Label(label.text, (snap(x + dx), snap(y)), layer=label.layer, texttype=label.texttype))


def build():
    global canvas

    # draw both rows in their own frames, devices above y = 0
    switch_canvas = canvas = Canvas("switch_row")
    switch_centre, switch_width = draw_switch_row()
    ota_canvas = canvas = Canvas("ota_row")
    ota_centre, ota_width = draw_ota_row()
    dx = snap(ota_centre - switch_centre)
    print("mdac: switch row %.1f um, OTA row %.1f um, %d pins" % (
        switch_width, ota_width, len(switch_canvas.pins) + len(ota_canvas.pins)))

    # place one bridge between the channels for each shared net, six for each supply
    upper_pins = [(snap(x + dx), n) for x, n in switch_canvas.pins]
    lower_pins = list(ota_canvas.pins)
    bridges = place_bridges(pin_spans(upper_pins), pin_spans(lower_pins), upper_pins, lower_pins, ota_centre)
    upper_labels = [n for n in PORTS if n in pin_spans(upper_pins)]
    lower_labels = [n for n in PORTS if n not in upper_labels]

    # route each row into its own channel
    # The summing nodes take the switch row's nearest tracks, so that their pin columns cross no output track.
    canvas = switch_canvas
    upper_tracks, upper_bottom = route(switch_canvas.pins,
                                       [(snap(b - dx), n) for n, bs in bridges.items() for b in bs], upper_labels,
                                       ["sump", "sumn"] + [n for n in NEAR if n not in ("sump", "sumn")])
    canvas = ota_canvas
    lower_tracks, lower_bottom = route(ota_canvas.pins, [(b, n) for n, bs in bridges.items() for b in bs],
                                       lower_labels)

    # mirror the OTA row under the switch row
    # Ground bridges land on the lower edge of the switch row's ground track, so that they stay
    # clear of the top-plate straps over its middle.
    top = fold("mdac", switch_canvas.cell, ota_canvas.cell, dx, bridges, (upper_tracks, upper_bottom),
               (lower_tracks, lower_bottom), low_nets=("vss",))
    write(top)


def fold(name, upper, lower, dx, bridges, upper_route, lower_route, low_nets=()):
    """Top cell with the lower row mirrored under the upper one, channels facing and 1 um apart."""
    (upper_tracks, upper_bottom), (lower_tracks, lower_bottom) = upper_route, lower_route
    top = gdstk.Cell(name)
    mirror_at = snap(upper_bottom - 1.0 + lower_bottom)
    copy_into(top, upper, dx)
    copy_into(top, lower, 0.0, mirror_at)
    for net, xs in bridges.items():
        _, _, ua, ub = upper_tracks[net]
        _, _, la, lb = lower_tracks[net]
        yu = (ua + ub) / 2 if ub - ua < 1 else ub - 0.3
        if net in low_nets:
            yu = ua + 0.3
        yl = mirror_at - ((la + lb) / 2 if lb - la < 1 else lb - 0.3)
        for x in xs:
            top.add(gdstk.rectangle((snap(x - 0.2), snap(yl - 0.2)), (snap(x + 0.2), snap(yu + 0.2)),
                                    layer=MET4[0], datatype=MET4[1]))
            for y in (yu, yl):
                top.add(gdstk.rectangle((snap(x - 0.1), snap(y - 0.1)), (snap(x + 0.1), snap(y + 0.1)),
                                        layer=VIA3[0], datatype=VIA3[1]))
    print("%s: %d bridges between the channels" % (name, sum(len(b) for b in bridges.values())))
    return top


def write(top):
    """Write a top cell to build/gds/NAME.gds."""
    name = top.name
    lib = gdstk.Library(name, unit=1e-6, precision=5e-9)
    lib.add(top)
    os.makedirs("build/gds", exist_ok=True)
    lib.write_gds(f"build/gds/{name}.gds")
    (x0, y0), (x1, y1) = top.bounding_box()
    print("%s: wrote build/gds/%s.gds, %.1f x %.1f um" % (name, name, x1 - x0, y1 - y0))


if __name__ == "__main__":
    sys.exit(build())
