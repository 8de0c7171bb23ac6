"""SLOTA CSA core on the SKY130 layers: python layout/csa_core.py OUT.gds"""

import math
import sys
from pathlib import Path

import klayout.db as db

# Device sizes, as in cells/csa_core.spice. w is the total width and each finger is w/nf wide.
# rows splits a device into stacked rows of equal fingers.
DEVICES = {
    "m1": dict(model="pfet_lvt", w=160, l=0.5, nf=16),
    "m1r": dict(model="pfet_lvt", w=20, l=0.5, nf=2),
    "m3r": dict(model="nfet_lvt", w=20, l=0.5, nf=4),
    "m6r": dict(model="pfet", w=100, l=1, nf=10),
    "m4": dict(model="nfet", w=240, l=1.5, nf=32, rows=2),
    "m3": dict(model="nfet_lvt", w=40, l=0.5, nf=8),
    "m5": dict(model="pfet_lvt", w=80, l=0.5, nf=8),
    "m6": dict(model="pfet", w=250, l=1, nf=25),
    "msf": dict(model="nfet_lvt", w=20, l=0.5, nf=4),
    "msfs": dict(model="nfet", w=12, l=2, nf=1),
}
R4 = dict(w=2.85, l=38, count=4)  # res_high_po units in parallel, s4 to VSS
UNIT_W, UNIT_L = 0.42, 5.0  # Mf, Mf0 and Mpz units
STACK = 12  # units in series
MPZ_UNITS = 40  # parallel units at each Mpz position, half on each side of Mf
MF0_ROW = 6  # the stack position beside which Mf0 sits
CF_SIDE = 9.85  # MIM, square

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "rpm": (86, 20), "polyres": (66, 13),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
METALS = ["li", "met1", "met2", "met3", "met4"]
# cut sizes, and each metal's least width and area around a cut
CUT = {"mcon": 0.17, "via1": 0.15, "via2": 0.20, "via3": 0.20}
PAD = {"li": (0.17, 0.0561), "met1": (0.26, 0.083), "met2": (0.28, 0.0676), "met3": (0.33, 0.24), "met4": (0.33, 0.24)}
ABOVE = {"li": "mcon", "met1": "via1", "met2": "via2", "met3": "via3"}

SD = 0.30  # source/drain columns, and the diffusion between units in series
TRACK = 0.60  # pitch of the met2 bars of a row
BAR = 0.32
TRUNK = 0.70  # pitch of the met3 trunks, and of the met4 bars above and below the array
TAP = 0.41


def snap(x):
    return round(x / 0.005) * 0.005


def wider(x):
    return math.ceil(x / 0.01 - 1e-6) * 0.01


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.text = {key: self.layout.layer(*value) for key, value in LABELS.items()}

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.top.shapes(self.index[layer]).insert(db.DBox(x1, y1, x2, y2))

    def label(self, layer, text, x, y):
        self.top.shapes(self.text[layer]).insert(db.DText(text, snap(x), snap(y)))

    def cuts(self, layer, x1, y1, x2, y2, size=0.17, pitch=0.34):
        """As many cuts as fit in the box, centred. Returns the box that they fill."""
        nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        ox = snap((x1 + x2 - (nx - 1) * pitch - size) / 2)
        oy = snap((y1 + y2 - (ny - 1) * pitch - size) / 2)
        for i in range(nx):
            for j in range(ny):
                self.rect(layer, ox + i * pitch, oy + j * pitch, ox + i * pitch + size, oy + j * pitch + size)
        return ox, oy, ox + (nx - 1) * pitch + size, oy + (ny - 1) * pitch + size

    def pad(self, metal, x, y, vertical=True):
        width, area = PAD[metal]
        length = wider(max(width + 0.17, area / width))
        w, h = (width, length) if vertical else (length, width)
        self.rect(metal, x - w / 2, y - h / 2, x + w / 2, y + h / 2)

    def via(self, lower, upper, x, y, vertical=True):
        """One cut on each level from lower to upper at (x, y), with a pad on every metal between."""
        levels = METALS[METALS.index(lower):METALS.index(upper) + 1]
        for metal in levels:
            self.pad(metal, x, y, vertical)
        for metal in levels[:-1]:
            size = CUT[ABOVE[metal]]
            self.rect(ABOVE[metal], x - size / 2, y - size / 2, x + size / 2, y + size / 2)


class Nets:
    """Where each net reaches the routing: met2 bars and met4 bars that run to the net's trunk."""

    def __init__(self):
        self.bars = []  # (net, layer, y, xs): a bar at height y from the vias at xs to the net's trunk

    def add(self, net, layer, y, xs):
        self.bars.append((net, layer, y, list(xs)))


# Devices

def row(c, nets, x0, y0, model, fw, l, gates, columns, up, down, ceiling=0):
    """One row of fingers on one diffusion. gates holds the net of each finger, columns the net of each
    source/drain column. up and down list the nets whose met2 bars run above and below the row (None
    leaves a track free), the bars above starting over the tallest row of the band (ceiling)."""
    ceiling = max(ceiling, fw)
    pfet = model.startswith("pfet")
    nf = len(gates)
    pitch = l + SD
    length = nf * l + (nf + 1) * SD
    c.rect("diff", x0, y0, x0 + length, y0 + fw)
    c.rect("psdm" if pfet else "nsdm", x0 - 0.125, y0 - 0.125, x0 + length + 0.125, y0 + fw + 0.125)
    if model.endswith("lvt"):
        c.rect("lvtn", x0 - 0.18, y0 - 0.18, x0 + length + 0.18, y0 + fw + 0.18)

    def bar_y(net):
        if net in up:
            return y0 + ceiling + 0.9 + up.index(net) * TRACK + BAR / 2
        return y0 - 0.75 - down.index(net) * TRACK - BAR / 2

    reach = {}
    for i, net in enumerate(columns):
        cx = x0 + i * pitch + SD / 2
        _, ly1, _, ly2 = c.cuts("licon", cx - 0.085, y0 + 0.06, cx + 0.085, y0 + fw - 0.06)
        c.rect("li", cx - 0.085, ly1 - 0.08, cx + 0.085, ly2 + 0.08)
        _, my1, _, my2 = c.cuts("mcon", cx - 0.085, ly1 - 0.08, cx + 0.085, ly2 + 0.08, 0.17, 0.36)
        yb = bar_y(net)
        c.rect("met1", cx - 0.13, min(my1 - 0.06, yb - BAR / 2), cx + 0.13, max(my2 + 0.06, yb + BAR / 2))
        c.rect("via1", cx - 0.075, yb - 0.075, cx + 0.075, yb + 0.075)
        reach.setdefault(net, []).append(cx)

    strap = y0 + fw + 0.2
    c.rect("npc", x0 + SD - 0.05, strap - 0.02, x0 + length - SD + 0.05, strap + 0.35)
    first = 0
    for j in range(1, nf + 1):
        if j < nf and gates[j] == gates[first]:
            continue
        left, right = x0 + SD + first * pitch, x0 + SD + (j - 1) * pitch + l
        for k in range(first, j):
            px = x0 + SD + k * pitch
            c.rect("poly", px, y0 - 0.13, px + l, strap)
        c.rect("poly", left, strap, right, strap + 0.33)
        lx1, _, lx2, _ = c.cuts("licon", left + 0.05, strap + 0.08, right - 0.05, strap + 0.25)
        c.rect("li", lx1 - 0.08, strap + 0.08, lx2 + 0.08, strap + 0.25)
        gx = x0 + SD + ((first + j - 1) // 2) * pitch + l / 2
        c.rect("mcon", gx - 0.085, strap + 0.08, gx + 0.085, strap + 0.25)
        yb = bar_y(gates[first])
        c.rect("met1", gx - 0.13, strap + 0.02, gx + 0.13, yb + BAR / 2)
        c.rect("via1", gx - 0.075, yb - 0.075, gx + 0.075, yb + 0.075)
        reach.setdefault(gates[first], []).append(gx)
        first = j

    for net, xs in reach.items():
        nets.add(net, "met2", bar_y(net), xs)
    top = y0 + ceiling + 0.9 + (len(up) - 1) * TRACK + BAR if up else y0 + ceiling + 0.6
    bottom = y0 - 0.75 - (len(down) - 1) * TRACK - BAR if down else y0 - 0.2
    return x0 + length + 0.15, bottom, top


def resistors(c, nets, x0, y0, count, w, l, left, right):
    """res_high_po units side by side, bodies along x, from left to right. Returns (right end, top)."""
    head = 2.16
    pitch = w + 0.6
    length = l + 2 * head
    for i in range(count):
        y = y0 + i * pitch
        c.rect("poly", x0, y, x0 + length, y + w)
        c.rect("polyres", x0 + head, y, x0 + head + l, y + w)
        for hx in (x0, x0 + head + l):
            c.cuts("licon", hx + 0.08, y + 0.08, hx + head - 0.08, y + w - 0.08, 0.19, 0.71)
            c.rect("li", hx, y, hx + head, y + w)
            c.cuts("mcon", hx + 0.1, y + 0.1, hx + head - 0.1, y + w - 0.1, 0.17, 0.36)
            c.rect("met1", hx + 0.05, y + 0.05, hx + head - 0.05, y + w - 0.05)
    top = y0 + (count - 1) * pitch + w
    c.rect("rpm", x0 - 0.2, y0 - 0.2, x0 + length + 0.2, top + 0.2)
    c.rect("npc", x0 - 0.095, y0 - 0.095, x0 + length + 0.095, top + 0.095)
    c.rect("psdm", x0 - 0.11, y0 - 0.11, x0 + length + 0.11, top + 0.11)
    for hx, net, k in ((x0 + head / 2, left, 0), (x0 + length - head / 2, right, count - 1)):
        c.rect("met1", hx - 0.3, y0 + 0.05, hx + 0.3, top - 0.05)
        yb = y0 + k * pitch + w / 2
        c.rect("via1", hx - 0.075, yb - 0.075, hx + 0.075, yb + 0.075)
        nets.add(net, "met2", yb, [hx])
    return x0 + length + 0.15, top


def fingers(name):
    size = DEVICES[name]
    rows = size.get("rows", 1)
    return size["model"], snap(size["w"] / size["nf"]), size["l"], size["nf"] // rows, rows


def ring(c, nets, box, kind, net, exit_side="left", exit_y=None, exit_layer="met2"):
    """A tap ring just outside box, with li and met1 all round. Returns its outer box."""
    x1, y1, x2, y2 = box
    X1, Y1, X2, Y2 = x1 - TAP, y1 - TAP, x2 + TAP, y2 + TAP
    for r in ((X1, Y1, X2, y1), (X1, y2, X2, Y2), (X1, y1, x1, y2), (x2, y1, X2, y2)):
        c.rect("tap", *r)
    implant = "nsdm" if kind == "n" else "psdm"
    c.rect(implant, X1 - 0.125, Y1 - 0.125, X2 + 0.125, y1 + 0.125)
    c.rect(implant, X1 - 0.125, y2 - 0.125, X2 + 0.125, Y2 + 0.125)
    c.rect(implant, X1 - 0.125, y1 + 0.125, x1 + 0.125, y2 - 0.125)
    c.rect(implant, x2 - 0.125, y1 + 0.125, X2 + 0.125, y2 - 0.125)
    h = TAP / 2
    lines = [(X1 + 0.3, y1 - h, X2 - 0.3, y1 - h), (X1 + 0.3, y2 + h, X2 - 0.3, y2 + h),
             (x1 - h, y1 + 0.3, x1 - h, y2 - 0.3), (x2 + h, y1 + 0.3, x2 + h, y2 - 0.3)]
    for ax, ay, bx, by in lines:
        c.cuts("licon", ax - 0.085, ay - 0.085, bx + 0.085, by + 0.085)
        c.cuts("mcon", ax - 0.085, ay - 0.085, bx + 0.085, by + 0.085, 0.17, 0.36)
    for ax, ay, bx, by in ((x1 - h, y1 - h, x2 + h, y1 - h), (x1 - h, y2 + h, x2 + h, y2 + h),
                           (x1 - h, y1 - h, x1 - h, y2 + h), (x2 + h, y1 - h, x2 + h, y2 + h)):
        c.rect("li", ax - 0.085, ay - 0.085, bx + 0.085, by + 0.085)
        c.rect("met1", ax - 0.13, ay - 0.13, bx + 0.13, by + 0.13)
    if kind == "n":
        c.rect("nwell", X1 - 0.18, Y1 - 0.18, X2 + 0.18, Y2 + 0.18)
    if exit_side:
        ex = x1 - h if exit_side == "left" else x2 + h
        ey = y1 + 0.05 if exit_y is None else exit_y
        c.via("met1", exit_layer, ex, ey)
        nets.add(net, exit_layer, ey, [ex])
    return X1, Y1, X2, Y2


def group(c, nets, x, y, rows, body, kind, outer, exit_side="left"):
    """Rows stacked upwards from (x, y) in one tap ring (and an n-well and a substrate ring for pfets).
    Each row is (model, fw, l, gates, columns, up, down). Returns the outer box."""
    margin = 0.5
    inner_y = y + (1.5 if outer else 0) + TAP + margin
    cursor = inner_y
    right = x
    x0 = x + (1.5 if outer else 0) + TAP + margin + 0.2
    stripes = []
    for entry in rows:
        if cursor > inner_y:
            stripes.append(cursor + margin)
            cursor += 2 * margin + TAP
        if entry[0] == "res":
            end, top = resistors(c, nets, x0, cursor + 0.8, *entry[1:])
            right, cursor = max(right, end), top + 0.3
            continue
        # a band: rows side by side, those further right on the lower tracks, so that their bars
        # pass under the rows nearer the channel
        members = entry[1] if entry[0] == "band" else [entry]
        ups, downs = [member[5] for member in members], [member[6] for member in members]
        below = sum(map(len, downs))
        y0 = cursor + (0.75 + (below - 1) * TRACK + BAR if below else 0.3)
        ceiling = max(member[1] for member in members)
        left, top = x0, cursor
        for i, (model, fw, l, gates, columns, up, down) in enumerate(members):
            up = [None] * sum(map(len, ups[i + 1:])) + up
            down = [None] * sum(map(len, downs[i + 1:])) + down
            end, _, row_top = row(c, nets, left, y0, model, fw, l, gates, columns, up, down, ceiling)
            left, top = end + 1.5, max(top, row_top)
        right = max(right, left - 1.5)
        cursor = top
    box = (x0 - 0.2 - margin, inner_y - margin, right + margin, cursor + margin)
    X1, Y1, X2, Y2 = ring(c, nets, box, kind, body, exit_side)

    # tap stripes between the rows keep every diffusion near a tap
    implant = "nsdm" if kind == "n" else "psdm"
    for ys in stripes:
        c.rect("tap", box[0], ys, box[2], ys + TAP)
        c.rect(implant, box[0] - 0.125, ys - 0.125, box[2] + 0.125, ys + TAP + 0.125)
        yc = ys + TAP / 2
        c.cuts("licon", box[0] + 0.3, yc - 0.085, box[2] - 0.3, yc + 0.085)
        c.cuts("mcon", box[0] + 0.3, yc - 0.085, box[2] - 0.3, yc + 0.085, 0.17, 0.36)
        c.rect("li", box[0] - TAP / 2, yc - 0.085, box[2] + TAP / 2, yc + 0.085)
        c.rect("met1", box[0] - TAP / 2, yc - 0.13, box[2] + TAP / 2, yc + 0.13)
    if outer:
        gap = 0.18 + 0.35
        return ring(c, nets, (X1 - gap, Y1 - gap, X2 + gap, Y2 + gap), "p", "VSS", exit_side)
    return X1, Y1, X2, Y2


def alternate(nf, source, drain):
    return [source if i % 2 == 0 else drain for i in range(nf + 1)]


# The reset and pole-zero array

def array(c, nets, x, y):
    """Mpz in two halves with Mf and Mf0 between them, each group in its own n-well and ring.
    Position 1 (CORE, CFB) is at the top and position 12 (X, IN) at the bottom."""
    pitch_x = 0.72
    half = MPZ_UNITS // 2
    span = half * pitch_x - (pitch_x - UNIT_W)
    height = STACK * UNIT_L + (STACK + 1) * SD
    bottom = y + 3.0
    gate_bottom = [bottom + SD + (STACK - k) * (UNIT_L + SD) for k in range(1, STACK + 1)]
    node_y = [bottom + height - SD / 2] + [g - SD / 2 for g in gate_bottom]  # node k sits below position k
    mid = [g + UNIT_L / 2 for g in gate_bottom]
    margin = 0.5
    ring_gap = 1.27 + 2 * 0.18

    def column(cx, y1, y2, contacts):
        c.rect("diff", cx, y1, cx + UNIT_W, y2)
        for k in contacts:
            c.rect("licon", cx + 0.125, node_y[k] - 0.085, cx + 0.295, node_y[k] + 0.085)

    def implants(x1, y1, x2, y2):
        c.rect("psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        c.rect("lvtn", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)

    def gate_contacts(xc, ks):
        """Poly contacts at xc for the listed positions, joined by li and met1 lines."""
        for k in ks:
            c.cuts("licon", xc - 0.085, gate_bottom[k - 1] + 0.08, xc + 0.085, gate_bottom[k - 1] + UNIT_L - 0.08)
        y1, y2 = gate_bottom[ks[-1] - 1] + 0.08, gate_bottom[ks[0] - 1] + UNIT_L - 0.08
        c.rect("npc", xc - 0.185, y1 - 0.1, xc + 0.185, y2 + 0.1)
        c.rect("li", xc - 0.085, y1, xc + 0.085, y2)
        c.cuts("mcon", xc - 0.085, y1, xc + 0.085, y2, 0.17, 0.36)
        c.rect("met1", xc - 0.13, y1 - 0.03, xc + 0.13, y2 + 0.03)
        return y1, y2

    def strap(k, x1, x2):
        c.rect("li", x1 + 0.045, node_y[k] - 0.085, x2 - 0.045, node_y[k] + 0.085)
        c.cuts("mcon", x1 + 0.045, node_y[k] - 0.085, x2 - 0.045, node_y[k] + 0.085, 0.17, 0.36)
        c.rect("met1", x1 + 0.02, node_y[k] - 0.145, x2 - 0.02, node_y[k] + 0.145)

    stubs = []  # (net, x, y, upwards, on a vertical line)

    # half A: gate contacts on the left
    xa = x + 1.5 + TAP + margin + 0.5
    cols_a = [xa + j * pitch_x for j in range(half)]
    gc_a = xa - 0.32
    for k in range(STACK):
        c.rect("poly", gc_a - 0.165, gate_bottom[k], cols_a[-1] + UNIT_W + 0.13, gate_bottom[k] + UNIT_L)
    for cx in cols_a:
        column(cx, bottom, bottom + height, range(STACK + 1))
    implants(xa, bottom, cols_a[-1] + UNIT_W, bottom + height)
    for k in range(STACK + 1):
        c.rect("li", xa + 0.045, node_y[k] - 0.085, cols_a[-1] + UNIT_W - 0.045, node_y[k] + 0.085)
    _, g2 = gate_contacts(gc_a, list(range(1, STACK + 1)))
    strap(0, xa, cols_a[-1] + UNIT_W)
    strap(STACK, xa, cols_a[-1] + UNIT_W)
    box_a = (gc_a - 0.185 - margin, bottom - margin, cols_a[-1] + UNIT_W + margin, bottom + height + margin)
    ring_a = ring(c, nets, box_a, "n", "CORE", exit_side=None)
    c.rect("met1", cols_a[-1] + 0.08, node_y[0], cols_a[-1] + 0.34, box_a[3] + 0.1)
    stubs.append(("VGP", gc_a, g2 - 0.3, True, True))
    stubs.append(("X", xa + span / 2, node_y[STACK], False, False))
    stubs.append(("CORE", xa + span / 2, box_a[3] + TAP / 2, True, False))

    # Mf in its CFB well
    xf = ring_a[2] + ring_gap + TAP + margin + 0.2
    c.rect("diff", xf, bottom, xf + UNIT_W, bottom + height)
    for k in (0, STACK):
        c.rect("licon", xf + 0.125, node_y[k] - 0.085, xf + 0.295, node_y[k] + 0.085)
        c.rect("li", xf + 0.045, node_y[k] - 0.085, xf + UNIT_W - 0.045, node_y[k] + 0.085)
        c.rect("mcon", xf + 0.125, node_y[k] - 0.085, xf + 0.295, node_y[k] + 0.085)
    implants(xf, bottom, xf + UNIT_W, bottom + height)
    gc_f = xf + UNIT_W + 0.32
    for k in range(STACK):
        c.rect("poly", xf - 0.13, gate_bottom[k], gc_f + 0.165, gate_bottom[k] + UNIT_L)
    _, f2 = gate_contacts(gc_f, list(range(1, STACK + 1)))
    box_f = (xf - 0.2 - margin, bottom - margin, gc_f + 0.185 + margin, bottom + height + margin)
    c.rect("met1", xf + 0.08, node_y[0] - 0.145, xf + 0.34, box_f[3] + 0.1)
    c.rect("met1", xf + 0.08, node_y[STACK] - 0.3, xf + 0.34, node_y[STACK] + 0.145)
    ring_f = ring(c, nets, box_f, "n", "CFB", exit_side=None)
    stubs.append(("VGF", gc_f, f2 - 0.3, True, True))
    stubs.append(("CFB", box_f[0] + 0.1, box_f[3] + TAP / 2, True, False))
    in_x, in_y = xf + 0.21, node_y[STACK] - 0.08

    # Mf0 in its V1R well, level with position MF0_ROW
    xr = ring_f[2] + ring_gap + TAP + margin + 0.2
    k = MF0_ROW
    r1, r2 = node_y[k], node_y[k - 1]
    c.rect("diff", xr, r1 - SD / 2, xr + UNIT_W, r2 + SD / 2)
    for node in (k - 1, k):
        c.rect("licon", xr + 0.125, node_y[node] - 0.085, xr + 0.295, node_y[node] + 0.085)
        c.rect("mcon", xr + 0.125, node_y[node] - 0.085, xr + 0.295, node_y[node] + 0.085)
    implants(xr, r1 - SD / 2, xr + UNIT_W, r2 + SD / 2)
    gc_r = xr + UNIT_W + 0.32
    c.rect("poly", xr - 0.13, gate_bottom[k - 1], gc_r + 0.165, gate_bottom[k - 1] + UNIT_L)
    gate_contacts(gc_r, [k])
    c.rect("li", xr + 0.045, r2 - 0.085, xr + UNIT_W - 0.045, r2 + 0.085)
    c.rect("li", xr + 0.045, r1 - 0.085, gc_r + 0.085, r1 + 0.085)
    c.rect("li", gc_r - 0.085, r1 - 0.085, gc_r + 0.085, gate_bottom[k - 1] + 0.5)
    box_r = (xr - 0.2 - margin, r1 - SD / 2 - margin - 0.8, gc_r + 0.185 + margin, r2 + SD / 2 + margin + 0.8)
    c.rect("met1", xr + 0.08, r2 - 0.145, xr + 0.34, box_r[3] + 0.1)
    c.rect("met1", xr + 0.08, r1 - 0.145, xr + 0.34, r1 + 0.145)
    ring_r = ring(c, nets, box_r, "n", "V1R", exit_side=None)
    stubs.append(("VGFR", xr + 0.21, r1, False, True))
    stubs.append(("V1R", xr + 0.21 + 0.9, box_r[3] + TAP / 2, True, False))

    # half B: gate contacts on the right
    xb = ring_r[2] + ring_gap + TAP + margin + 0.2
    cols_b = [xb + j * pitch_x for j in range(half)]
    gc_b = cols_b[-1] + UNIT_W + 0.32
    for k in range(STACK):
        c.rect("poly", xb - 0.13, gate_bottom[k], gc_b + 0.165, gate_bottom[k] + UNIT_L)
    for cx in cols_b:
        column(cx, bottom, bottom + height, range(STACK + 1))
    implants(xb, bottom, cols_b[-1] + UNIT_W, bottom + height)
    for k in range(STACK + 1):
        c.rect("li", xb + 0.045, node_y[k] - 0.085, cols_b[-1] + UNIT_W - 0.045, node_y[k] + 0.085)
    gate_contacts(gc_b, list(range(1, STACK + 1)))
    strap(0, xb, cols_b[-1] + UNIT_W)
    strap(STACK, xb, cols_b[-1] + UNIT_W)
    box_b = (xb - margin, bottom - margin, gc_b + 0.185 + margin, bottom + height + margin)
    c.rect("met1", xb + 0.08, node_y[0], xb + 0.34, box_b[3] + 0.1)
    ring_b = ring(c, nets, box_b, "n", "CORE", exit_side=None)
    stubs.append(("VGP", gc_b, g2 - 0.3, True, True))
    stubs.append(("X", xb + span / 2, node_y[STACK], False, False))
    stubs.append(("CORE", xb + span / 2, box_b[3] + TAP / 2, True, False))

    # inner nodes of Mpz: from the last column of A to the first of B on met2, across the middle of
    # the position above, so that they pass over Mf's gate and not its nodes
    xa_last, xb_first = cols_a[-1] + UNIT_W / 2, cols_b[0] + UNIT_W / 2
    for k in range(1, STACK):
        for cx in (xa_last, xb_first):
            c.rect("mcon", cx - 0.085, node_y[k] - 0.085, cx + 0.085, node_y[k] + 0.085)
            c.rect("met1", cx - 0.13, node_y[k] - 0.145, cx + 0.13, mid[k - 1] + 0.16)
            c.rect("via1", cx - 0.075, mid[k - 1] - 0.075, cx + 0.075, mid[k - 1] + 0.075)
        c.rect("met2", xa_last - 0.13, mid[k - 1] - 0.16, xb_first + 0.13, mid[k - 1] + 0.16)

    outer = (ring_a[0] - 0.53, ring_a[1] - 0.53, ring_b[2] + 0.53, ring_b[3] + 0.53)
    outer_ring = ring(c, nets, outer, "p", "VSS", "right", outer[1] + height / 2, "met4")
    return dict(stubs=stubs, box=outer_ring, in_point=(in_x, in_y), top=outer_ring[3], bottom=outer_ring[1])


def capacitor(c, x, y):
    """Cf: the top plate (IN) on met4 through via3, the bottom plate (CFB) on met3 with a tab below.
    Magic counts met4 over met3 as wiring on top of the MIM model, although the top plate shields it,
    so met4 covers only a strip of via3 at the IN edge."""
    c.rect("capm", x, y, x + CF_SIDE, y + CF_SIDE)
    c.rect("met3", x - 0.14, y - 1.6, x + CF_SIDE + 0.14, y + CF_SIDE + 0.14)
    edge = x + CF_SIDE - 0.14
    c.cuts("via3", edge - 0.6, y + 0.14, edge, y + CF_SIDE - 0.14, 0.2, 0.4)
    c.rect("met4", edge - 0.665, y + 0.075, edge + 0.065, y + CF_SIDE - 0.075)
    return (x + CF_SIDE / 2, y - 1.1), (x + CF_SIDE, y + CF_SIDE / 2)


def m1_row():
    model, fw, l, nf, _ = fingers("m1")
    _, fw_r, l_r, nf_r, _ = fingers("m1r")
    assert (fw_r, l_r) == (fw, l) and nf % 4 == 0 and nf_r % 2 == 0
    side = nf // 2
    gates = ["VDD"] + ["IN"] * side + ["V1R"] * nf_r + ["IN"] * side + ["VDD"]
    columns = ["VDD"] + alternate(side, "VDD", "a") + alternate(nf_r, "VDD", "AR")[1:] + alternate(side, "VDD", "a")[1:] + ["VDD"]
    return model, fw, l, gates, columns, ["a", "AR", "V1R", "VDD", "IN"], []


def device_rows(name, columns, gate, up, down):
    model, fw, l, nf, rows = fingers(name)
    return [(model, fw, l, [gate] * nf, columns(nf), up, down) for _ in range(rows)]


def measure(build):
    """The box that build would draw at the origin."""
    return build(Canvas("scratch"), Nets(), 0, 0)


def route(c, nets, trunk_x, labels):
    """Bars to the trunks, the trunks themselves and the port labels."""
    reach = {}
    for net, layer, y, xs in nets.bars:
        if net == "IN":
            continue
        x = trunk_x[net]
        half = BAR / 2 if layer == "met2" else 0.2
        c.rect(layer, min(xs + [x]) - 0.19, y - half, max(xs + [x]) + 0.19, y + half)
        c.rect("via2" if layer == "met2" else "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        reach.setdefault(net, []).append(y)
    for net, ys in reach.items():
        x = trunk_x[net]
        low, high = min(ys) - 0.25, max(ys) + 0.25
        if high - low < 0.8:
            low, high = (low + high) / 2 - 0.4, (low + high) / 2 + 0.4
        c.rect("met3", x - 0.165, low, x + 0.165, high)
        if net in labels:
            c.label("met3", net, x, (min(ys) + max(ys)) / 2)


def stub(c, nets, net, x, y, to_y, vertical):
    """From inside the array up or down on met3 to a met4 bar at to_y."""
    c.via("met1", "met3", x, y, vertical)
    c.rect("met3", x - 0.165, min(y, to_y) - 0.2, x + 0.165, max(y, to_y) + 0.2)
    c.via("met3", "met4", x, to_y, vertical=False)
    nets.add(net, "met4", to_y, [x])


PORTS = "IN CORE CFB FOL X V1R AR VGFR VGF VGP VBN4 VBN3 VBP5 VBP6 VBNS VDD VSS".split()
TRUNKS = ["VSS", "VDD", "a", "b", "s4", "CORE", "CFB", "X", "FOL", "V1R", "AR", "VGFR", "VGF", "VGP",
          "VBN4", "VBN3", "VBP5", "VBP6", "VBNS"]


def right_stack(c, nets, x, y):
    """The sink with its degeneration, the cascode and the follower, and the output branch."""
    sink = [("res", R4["count"], R4["w"], R4["l"], "s4", "VSS")]
    sink += device_rows("m4", lambda nf: alternate(nf, "s4", "a"), "VBN4", ["a", "VBN4"], ["s4"])
    box = group(c, nets, x, y, sink, "VSS", "p", False)
    cascode = device_rows("m3", lambda nf: alternate(nf, "a", "CORE"), "VBN3", ["CORE", "VBN3"], ["a"])
    cascode += device_rows("m3r", lambda nf: alternate(nf, "AR", "V1R"), "VBN3", ["V1R", "VBN3"], ["AR"])
    follower = device_rows("msf", lambda nf: alternate(nf, "FOL", "VDD"), "CORE", ["VDD", "CORE"], ["FOL"])
    follower += device_rows("msfs", lambda nf: alternate(nf, "FOL", "VSS"), "VBNS", ["VBNS"], ["FOL", "VSS"])
    box = group(c, nets, x, box[3] + 1.0, [("band", cascode + follower)], "VSS", "p", False)
    source = device_rows("m5", lambda nf: alternate(nf, "b", "CORE"), "VBP5", ["CORE", "VBP5"], ["b"])
    source += device_rows("m6", lambda nf: alternate(nf, "VDD", "b"), "VBP6", ["b", "VBP6"], ["VDD"])
    replica = device_rows("m6r", lambda nf: alternate(nf, "VDD", "V1R"), "VBP6", ["V1R", "VBP6"], ["VDD"])
    return group(c, nets, x, box[3] + 1.0, [("band", source), ("band", replica)], "VDD", "n", True)


def bar_boxes(bars, trunk_x):
    return [(net, min(xs + [trunk_x[net]]) - 0.19, y - BAR / 2, max(xs + [trunk_x[net]]) + 0.19, y + BAR / 2)
            for net, layer, y, xs in bars if layer == "met2" and net in trunk_x]


def lowest(nets, trunk_x, build, low, high):
    """The lowest height from low up to high at which build's met2 bars clear those already placed."""
    placed = bar_boxes(nets.bars, trunk_x)
    probe = Nets()
    build(Canvas("scratch"), probe, 0)
    for step in range(int((high - low) / 0.1) + 1):
        y = snap(low + step * 0.1)
        moved = bar_boxes([(net, layer, by + y, xs) for net, layer, by, xs in probe.bars], trunk_x)
        if not any(a[0] != b[0] and a[1] < b[3] + 0.14 and b[1] < a[3] + 0.14 and a[2] < b[4] + 0.14 and b[2] < a[4] + 0.14
                   for a in moved for b in placed):
            return y
    return high


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/csa_core.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    c = Canvas("csa_core")
    nets = Nets()

    def input_group(c, nets, x, y):
        return group(c, nets, x, y, [m1_row()], "VDD", "n", True, exit_side="right")

    # M1 and M1R below the middle of the array, Cf beside them
    m1_size = measure(input_group)
    grid_size = measure(lambda c, nets, x, y: array(c, nets, x, y)["box"])
    in_x = measure(lambda c, nets, x, y: array(c, nets, x, y)["in_point"])[0]
    m1_x = snap(in_x - (m1_size[2] - m1_size[0]) / 2)
    m1_box = input_group(c, nets, m1_x, 0)
    bars_below = 2
    array_y = snap(m1_box[3] + 1.0 + bars_below * TRUNK + 1.0 - grid_size[1])
    grid = array(c, nets, 0, array_y)

    in_bar = next(bar for bar in nets.bars if bar[0] == "IN")
    cf_x = snap(m1_box[0] - 3.5 - CF_SIDE)
    cf_y = snap(in_bar[2] - CF_SIDE + 1.0)
    tab, _ = capacitor(c, cf_x, cf_y)
    c.via("met3", "met4", *tab, vertical=False)
    nets.add("CFB", "met4", tab[1], [tab[0]])
    plate_x = cf_x + CF_SIDE + 1.75
    c.via("met2", "met4", plate_x, in_bar[2], vertical=False)
    c.rect("met4", cf_x + CF_SIDE - 1.0, in_bar[2] - 0.2, plate_x + 0.2, in_bar[2] + 0.2)
    x_in, y_in = grid["in_point"]
    c.rect("via1", x_in - 0.075, y_in - 0.075, x_in + 0.075, y_in + 0.075)
    c.rect("met2", x_in - 0.13, in_bar[2] - BAR / 2, x_in + 0.13, y_in + 0.16)
    c.rect("met2", plate_x - 0.19, in_bar[2] - BAR / 2, max(in_bar[3] + [x_in]) + 0.19, in_bar[2] + BAR / 2)
    c.label("met2", "IN", x_in, (in_bar[2] + grid["bottom"]) / 2)

    # exits of the array: met3 stubs to met4 bars above and below it
    above = [net for net, _, _, up, _ in grid["stubs"] if up]
    below = [net for net, _, _, up, _ in grid["stubs"] if not up]
    rows_above = list(dict.fromkeys(above))
    rows_below = list(dict.fromkeys(below))
    for net, x, y, up, vertical in grid["stubs"]:
        to_y = grid["top"] + 1.0 + rows_above.index(net) * TRUNK if up else grid["bottom"] - 1.0 - rows_below.index(net) * TRUNK
        stub(c, nets, net, x, y, to_y, vertical)

    # the channel of trunks, then the other devices to its right
    channel = snap(max(grid["box"][2], m1_box[2]) + 1.5)
    trunk_x = {net: channel + i * TRUNK for i, net in enumerate(TRUNKS)}
    x = channel + len(TRUNKS) * TRUNK + 1.0
    y = lowest(nets, trunk_x, lambda c, nets, y: right_stack(c, nets, x, y), m1_box[1], m1_box[3] + 1.0)
    right_stack(c, nets, x, y)

    route(c, nets, trunk_x, PORTS)
    c.layout.write(str(out))


if __name__ == "__main__":
    main()
