import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api/source/python")]

import klayout.db as db

sys.modules["pya"] = db
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "EXTBlock": (111, 0), "Metal1.text": (8, 25), "Metal3.text": (30, 25),
}
DIFFUSION = 0.38
TAP = 1.0
RING_GAP = 0.7
BAR = 0.62

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("cp_opamp")


# GEOMETRY HELPERS

def box(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*LAYERS[layer])).insert(
        db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def hwire(layer, x0, x1, y):
    box(layer, min(x0, x1) - 0.15, y - 0.15, max(x0, x1) + 0.15, y + 0.15)


def vwire(layer, x, y0, y1):
    box(layer, x - 0.15, min(y0, y1) - 0.15, x + 0.15, max(y0, y1) + 0.15)


def cut(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(x, y):
    cut("Metal1", x, y, 0.3)
    cut("Via1", x, y, 0.19)
    cut("Metal2", x, y, 0.3)


def via2(x, y):
    cut("Metal2", x, y, 0.3)
    cut("Via2", x, y, 0.19)
    cut("Metal3", x, y, 0.3)


def stack(x, y):
    via1(x, y)
    via2(x, y)
    box("Metal2", x - 0.25, y - 0.15, x + 0.25, y + 0.15)


def label(layer, x, y, text):
    top.shapes(layout.layer(*LAYERS[layer + ".text"])).insert(db.DText(text, x, y))


def place(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


class Mos:
    def __init__(self, kind, w, l, ng, x, y):
        self.l, self.ng, self.x, self.y = l, ng, x, y
        self.top = y + w / ng
        place(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng}, x, y)

    def strip(self, i):
        return self.x + 0.15 + i * (self.l + DIFFUSION)

    def center(self, i):
        return self.x + 0.34 + i * (self.l + DIFFUSION) + self.l / 2

    def bar_y(self, side):
        return self.y - 0.38 if side == "bottom" else self.top + 0.38

    def gate_bar(self, first, last, side="bottom"):
        y = self.bar_y(side)
        if side == "bottom":
            poly = (self.y - BAR, self.y - 0.1)
        else:
            poly = (self.top + 0.1, self.top + BAR)
        box("GatPoly", self.center(first) - self.l / 2, poly[0], self.center(last) + self.l / 2, poly[1])
        for i in range(first, last + 1):
            cut("Cont", self.center(i), y, 0.16)
        box("Metal1", self.center(first) - 0.15, y - 0.15, self.center(last) + 0.15, y + 0.15)
        return y

    def tie(self, i, gate, side="bottom"):
        """Joins strip i to the contact of one gate on that side."""
        y = self.bar_y(side)
        x = self.strip(i)
        edge = self.y if side == "bottom" else self.top
        box("Metal1", x - 0.08, edge, x + 0.08, y)
        box("Metal1", min(x, self.center(gate)) - 0.15, y - 0.15, max(x, self.center(gate)) + 0.15, y + 0.15)

    def jog(self, x, track):
        """Drops the bottom gate bar to an M2 track below it."""
        box("Metal1", x - 0.15, track - 0.15, x + 0.15, self.bar_y("bottom"))
        via1(x, track)

    def taps(self, strips, y):
        for i in strips:
            via1(self.strip(i), y)


def ring(kind, x0, y0, x1, y1):
    """Tap ring of width TAP around the inner box, with Metal1 all round."""
    place(kind, {"w": f"{x1 - x0 + 2 * TAP:.3f}u", "l": f"{TAP}u"}, x0 - TAP, y0 - TAP)
    place(kind, {"w": f"{x1 - x0 + 2 * TAP:.3f}u", "l": f"{TAP}u"}, x0 - TAP, y1)
    for x in (x0 - TAP, x1):
        place(kind, {"w": f"{TAP}u", "l": f"{y1 - y0 - 0.6:.3f}u"}, x, y0 + 0.3)
        box("Activ", x, y0 - TAP, x + TAP, y1 + TAP)
        box("Metal1", x + 0.08, y0 - TAP + 0.08, x + TAP - 0.08, y1 + TAP - 0.08)
    for y in (y0 - TAP, y1):
        box("Metal1", x0 - TAP + 0.08, y + 0.08, x1 + TAP - 0.08, y + TAP - 0.08)
    if kind == "ptap1":
        box("pSD", x0 - TAP - 0.03, y0 - TAP - 0.03, x0 + 0.03, y1 + TAP + 0.03)
        box("pSD", x1 - 0.03, y0 - TAP - 0.03, x1 + TAP + 0.03, y1 + TAP + 0.03)
        box("pSD", x0 - TAP - 0.03, y0 - TAP - 0.03, x1 + TAP + 0.03, y0 + 0.03)
        box("pSD", x0 - TAP - 0.03, y1 - 0.03, x1 + TAP + 0.03, y1 + TAP + 0.03)
    return x0 - TAP / 2, x1 + TAP / 2, y0 - TAP / 2, y1 + TAP / 2


# SINKS
# Four rows A B B A of two 5 um fingers each, drains in the middle, thin dummy rows above and below.
sink_x = -16.53
strap_x = -17.6
trunk = {"fn1": -1.5, "fn2": 1.5}
sinks = []
y = 0.0
for finger, net in [(2, None), (5, "fn1"), (5, "fn2"), (5, "fn2"), (5, "fn1"), (2, None)]:
    row = Mos("nmos", 2 * finger, 16, 2, sink_x, y)
    bar = row.gate_bar(0, 1)
    hwire("Metal2", -18.8, 18.8, y + 0.5)
    via1(-18.8, y + 0.5)
    via1(18.8, y + 0.5)
    if net:
        row.taps([0, 2], y + 0.5)
        box("Metal1", strap_x - 0.15, bar - 0.15, row.center(0), bar + 0.15)
        via1(row.strip(1), y + 2.5)
        hwire("Metal2", row.strip(1), trunk[net], y + 2.5)
        via2(trunk[net], y + 2.5)
    else:
        row.taps([0, 1, 2], y + 0.5)
        row.tie(1, 0)
    sinks.append(row)
    y = row.top + 1.4

box("Metal1", strap_x - 0.15, sinks[1].bar_y("bottom") - 0.15, strap_x + 0.15, sinks[4].bar_y("bottom") + 0.15)
stack(strap_x, sinks[4].bar_y("bottom"))
sink_ring = ring("ptap1", -18.3, sinks[0].y - BAR - RING_GAP, 18.3, sinks[-1].top + RING_GAP)

# BIAS RESISTORS
# Each 170 um resistor is five 34 um pieces in series; xrb2 on the left ends at vbn, xrb1 on the right at vdd.
res_y = -2.0
res_low = res_y - 0.28
res_high = res_y + 34 + 0.28
heads = {}
for side, x_first in ((-1, -20.5), (1, 20.0)):
    xs = [x_first + side * 0.9 * k for k in range(5)]
    for x in xs:
        place("rppd", {"w": "0.5u", "l": "34u"}, x, res_y)
    for k in range(4):
        y_head = res_high if k % 2 == 0 else res_low
        left, right = sorted((xs[k], xs[k + 1]))
        box("Metal1", left + 0.02, y_head - 0.15, right + 0.48, y_head + 0.15)
    heads[side] = [x + 0.25 for x in xs]

    # One pSD and one EXTBlock box over each group: the heads' own boxes stop 0.04 um apart, under the 0.31 um spacing.
    for layer in ("pSD", "EXTBlock"):
        box(layer, min(xs) - 0.18, res_y - 0.61, max(xs) + 0.68, res_y + 34.61)

via1(heads[-1][0], res_low)
via1(heads[1][0], res_low)
hwire("Metal2", heads[-1][0], heads[1][0], res_low)

# BIAS AND BOOST NMOS
y5 = sink_ring[3] + TAP / 2 + 1.7
vbn_track = y5 - 1.0
t0, t1, t2 = y5 + 0.35, y5 + 0.95, y5 + 1.55
xmtn = Mos("nmos", 2, 1, 2, -1.53, y5)
xmn5 = Mos("nmos", 16, 2, 2, -8.26, y5)
xmn6 = Mos("nmos", 16, 2, 2, 3.2, y5)
xma1 = Mos("nmos", 4, 1, 1, -10.94, y5)
xma2 = Mos("nmos", 4, 1, 1, 9.26, y5)
xmb0 = Mos("nmos", 4, 1, 1, -13.62, y5)
xmb1 = Mos("nmos", 4, 1, 1, -16.30, y5)
xmb3 = Mos("nmos", 2, 1, 1, -18.98, y5)

hwire("Metal2", -18.83, 18.83, t0)
for dev, strips in ((xmtn, [0, 2]), (xma1, [0]), (xma2, [1]), (xmb0, [0]), (xmb1, [0]), (xmb3, [0])):
    dev.taps(strips, t0)
for x in (-18.7, 18.7):
    via2(x, t0)
    stack(x, sink_ring[3])

xmtn.gate_bar(0, 1)
xmtn.jog(0.0, vbn_track)
stack(0.0, t1)
for dev in (xmb0, xmb1, xmb3):
    dev.gate_bar(0, 0)
    dev.jog(dev.center(0), vbn_track)
xmb0.tie(1, 0)
hwire("Metal2", heads[-1][-1], 0.0, vbn_track)
via1(heads[-1][-1], res_high)
vwire("Metal2", heads[-1][-1], res_high, vbn_track)
via2(strap_x, vbn_track)
vwire("Metal3", strap_x, sinks[4].bar_y("bottom"), vbn_track)

via1(xmb1.strip(1), t1)
hwire("Metal2", xmb1.strip(1), -21.6, t1)
via2(-21.6, t1)
via1(xmb3.strip(1), t2)
hwire("Metal2", xmb3.strip(1), -21.0, t2)
via2(-21.0, t2)

# Mirror-image halves: xmn5 and xma1 on the left, xmn6 and xma2 on the right.
for cascode, boost, gate, drain, fn, g in ((xmn5, xma1, 0, 1, "fn1", -9.41), (xmn6, xma2, 1, 0, "fn2", 9.41)):
    cascode.gate_bar(0, 1)
    via1(cascode.center(gate), y5 - 0.38)
    hwire("Metal2", cascode.center(gate), g, y5 - 0.38)
    via2(g, y5 - 0.38)
    cascode.taps([0, 2], y5 + 4.38)
    stack(cascode.strip(1), y5 + 7.5)
    boost.gate_bar(0, 0, "top")
    via1(boost.center(0), y5 + 4.38)
    hwire("Metal2", boost.center(0), trunk[fn], y5 + 4.38)
    via2(trunk[fn], y5 + 4.38)
    stack(boost.strip(drain), t1)

# N INPUT PAIR
# Each input device is two halves of two fingers around a tail diffusion, in one row
# tail fp1 tail fp2 tail fp2 tail fp1 tail: gates A A B B B B A A with the tail in the middle.
y4 = xmn5.top + 0.88 + TAP + RING_GAP + BAR
npair = Mos("nmos", 16, 1, 8, -5.67, y4)
n_ring = ring("ptap1", -8.55, y4 - BAR - RING_GAP, 8.55, npair.top + BAR + RING_GAP)
for x in (-7.85, 6.17):
    dummy = Mos("nmos", 2, 1, 1, x, y4)
    dummy.gate_bar(0, 0)
    dummy.tie(0, 0)
    dummy.tie(1, 0)
    box("Metal1", -8.7 if x < 0 else dummy.strip(1), y4 - 0.53, dummy.strip(0) if x < 0 else 8.7, y4 - 0.23)

# P INPUT PAIR
# The ntap ring stands 1.66 um above the ptap ring so that its buried layer keeps 0.5 um from it (NBL.f).
y3 = n_ring[3] + TAP / 2 + 1.66 + TAP + RING_GAP + BAR
ppair = Mos("pmos", 32, 1, 8, -5.67, y3)
p_ring = ring("ntap1", -8.55, y3 - BAR - RING_GAP, 8.55, ppair.top + BAR + RING_GAP)

# One pSD box over the pair and its dummies, whose own boxes would stand 0.14 um apart.
box("pSD", -8.03, y3 - 0.3, 8.03, ppair.top + 0.3)
for x in (-7.85, 6.17):
    dummy = Mos("pmos", 4, 1, 1, x, y3)
    dummy.gate_bar(0, 0)
    dummy.tie(0, 0)
    dummy.tie(1, 0)
    box("Metal1", -8.7 if x < 0 else dummy.strip(1), y3 - 0.53, dummy.strip(0) if x < 0 else 8.7, y3 - 0.23)

# Tails, drains and gates of both pairs
tracks = {npair: (0.35, 1.0, 1.65), ppair: (0.5, 1.5, 2.5)}
drains = {npair: (-2.5, 2.5), ppair: (-1.5, 1.5)}
for pair in (npair, ppair):
    y_tail, y_a, y_b = tracks[pair]
    pair.taps([0, 2, 4, 6, 8], pair.y + y_tail)
    hwire("Metal2", pair.strip(0), pair.strip(8), pair.y + y_tail)
    via2(0.0, pair.y + y_tail)
    pair.taps([1, 7], pair.y + y_a)
    hwire("Metal2", pair.strip(1), pair.strip(7), pair.y + y_a)
    via2(drains[pair][0], pair.y + y_a)
    pair.taps([3, 5], pair.y + y_b)
    hwire("Metal2", pair.strip(3), drains[pair][1], pair.y + y_b)
    via2(drains[pair][1], pair.y + y_b)
    pair.gate_bar(0, 1, "top")
    pair.gate_bar(6, 7, "top")
    a = pair.bar_y("top")
    via1(pair.strip(1), a)
    via1(pair.strip(7), a)
    hwire("Metal2", pair.strip(1), pair.strip(7), a)
    via2(-3.5, a)
    b = pair.gate_bar(2, 5)
    via1(pair.center(5), b)
    hwire("Metal2", pair.center(5), 3.5, b)
    via2(3.5, b)

# Pair rings to the supply drops
for x in (-9.05, 9.05):
    via1(x, npair.y + 1.0)
    hwire("Metal2", x, 18.7 if x > 0 else -18.7, npair.y + 1.0)
    via2(18.7 if x > 0 else -18.7, npair.y + 1.0)
    via1(x, y3 + 2.1)
    hwire("Metal2", x, 18.5 if x > 0 else -18.5, y3 + 2.1)
    via2(18.5 if x > 0 else -18.5, y3 + 2.1)

# CASCODES, LOADS AND BIAS PMOS
y2 = p_ring[3] + TAP / 2 + 1.58
xmtp = Mos("pmos", 4, 1, 2, -1.53, y2)
xmp5 = Mos("pmos", 16, 1, 2, -7.26, y2)
xmp6 = Mos("pmos", 16, 1, 2, 4.2, y2)
xml1 = Mos("pmos", 2, 1, 1, -10.94, y2)
xml2 = Mos("pmos", 2, 1, 1, 9.26, y2)
xmb2 = Mos("pmos", 8, 1, 2, -14.72, y2)
xmb4 = Mos("pmos", 0.7, 1, 1, -17.3, y2)
vbp_track = y2 - 1.0
vbpc_track = y2 - 0.38

hwire("Metal2", -18.5, 18.5, y2 + 0.35)
for dev, strips in ((xmb4, [0]), (xmb2, [0, 2]), (xml1, [0]), (xmtp, [0, 2]), (xml2, [1])):
    dev.taps(strips, y2 + 0.35)
for x in (-18.5, 18.5):
    via2(x, y2 + 0.35)

xmb4.gate_bar(0, 0)
xmb4.tie(1, 0)
via1(xmb4.center(0), vbpc_track)
for dev, gate in ((xmp5, 0), (xmp6, 1)):
    dev.gate_bar(0, 1)
    via1(dev.center(gate), vbpc_track)
hwire("Metal2", -21.0, xmp6.center(1), vbpc_track)
via2(-21.0, vbpc_track)

xmb2.gate_bar(0, 1)
xmb2.tie(1, 0)
xmb2.jog(xmb2.strip(1), vbp_track)
for dev in (xml1, xml2):
    dev.gate_bar(0, 0)
    dev.jog(dev.center(0), vbp_track)
xmtp.gate_bar(0, 1)
xmtp.jog(0.0, vbp_track)
hwire("Metal2", -21.6, xml2.center(0), vbp_track)
via2(-21.6, vbp_track)

stack(0.0, y2 + 1.0)
stack(xml1.strip(1), y2 + 1.0)
stack(xml2.strip(0), y2 + 1.0)
for dev, x in ((xmp5, -2.5), (xmp6, 2.5)):
    dev.taps([0, 2], y2 + 4.0)
    hwire("Metal2", dev.strip(0), x, y2 + 4.0)
    hwire("Metal2", dev.strip(2), x, y2 + 4.0)
    via2(x, y2 + 4.0)
    stack(dev.strip(1), y2 + 7.0)

# MIRROR
# Fingers D A A B B B B A A D in one row: sources on vdd, a drain between each pair of like fingers.
y1 = xmp5.top + 0.78 + TAP + RING_GAP + BAR
mirror = Mos("pmos", 80, 4, 10, -22.05, y1)
m_ring = ring("ntap1", -22.75, y1 - BAR - RING_GAP, 22.75, mirror.top + BAR + RING_GAP)
gate = mirror.gate_bar(1, 8)
stack(-5.73, gate)
for dummy in (0, 9):
    mirror.gate_bar(dummy, dummy, "top")
    mirror.tie(dummy, dummy, "top")
    mirror.tie(dummy + 1, dummy, "top")
for y_vdd in (y1 + 0.5, y1 + 7.5):
    mirror.taps([0, 1, 3, 5, 7, 9, 10], y_vdd)
    hwire("Metal2", -23.25, 23.25, y_vdd)
    via1(-23.25, y_vdd)
    via1(23.25, y_vdd)
for y_fp1, y_fp2 in ((y1 + 2.0, y1 + 3.5), (y1 + 5.0, y1 + 6.5)):
    mirror.taps([2, 8], y_fp1)
    hwire("Metal2", mirror.strip(2), mirror.strip(8), y_fp1)
    mirror.taps([4, 6], y_fp2)
    hwire("Metal2", mirror.strip(4), mirror.strip(6), y_fp2)
via2(-2.5, y1 + 2.0)
via2(2.5, y1 + 3.5)
for x in (-18.5, 18.5):
    stack(x, m_ring[2])
box("NWell", -24.1, p_ring[2] - TAP / 2 - 0.74, 24.1, m_ring[3] + TAP / 2 + 0.4)

# xrb1 to the mirror ring
stack(heads[1][-1], res_high)
vwire("Metal3", heads[1][-1], res_high, y1 + 3.1)
via2(heads[1][-1], y1 + 3.1)
hwire("Metal2", 23.25, heads[1][-1], y1 + 3.1)
via1(23.25, y1 + 3.1)

# TRUNKS
for x, y_from, y_to in (
        (-5.73, y5 + 7.5, gate), (5.73, y5 + 7.5, y2 + 7.0),
        (-9.41, y5 - 0.38, y2 + 1.0), (9.41, y5 - 0.38, y2 + 1.0),
        (-2.5, npair.y + 1.0, y1 + 2.0), (2.5, npair.y + 1.65, y1 + 3.5),
        (-1.5, sinks[1].y + 2.5, ppair.y + 1.5), (1.5, sinks[2].y + 2.5, ppair.y + 2.5),
        (0.0, t1, npair.y + 0.35), (0.0, ppair.y + 0.5, y2 + 1.0),
        (-3.5, npair.bar_y("top"), ppair.bar_y("top")), (3.5, npair.bar_y("bottom"), ppair.bar_y("bottom")),
        (-21.6, t1, vbp_track), (-21.0, t2, vbpc_track),
        (-18.7, sink_ring[3], npair.y + 1.0), (18.7, sink_ring[3], npair.y + 1.0),
        (-18.5, y3 + 2.1, m_ring[2]), (18.5, y3 + 2.1, m_ring[2])):
    vwire("Metal3", x, y_from, y_to)

# PORTS
label("Metal1", m_ring[0], y1 + 4.0, "vdd")
label("Metal1", sink_ring[0], sinks[2].y, "vss")
label("Metal3", -3.5, (npair.top + ppair.y) / 2, "inp")
label("Metal3", 3.5, (npair.top + ppair.y) / 2, "inn")
label("Metal3", 5.73, (npair.top + ppair.y) / 2, "out")

layout.write(sys.argv[1])

# PICTURE
if "--png" in sys.argv:
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(sys.argv[1])
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(sys.argv[sys.argv.index("--png") + 1], 800, 1300)
