import os
import sys

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]
import klayout.db as db

sys.modules["pya"] = db
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm1": (126, 0),
    "v1": (19, 0), "v2": (29, 0), "v3": (49, 0), "v4": (66, 0), "v5": (125, 0),
}
METAL = {1: "m1", 2: "m2", 3: "m3", 4: "m4", 5: "m5", 6: "tm1"}

layout = db.Layout()
layout.dbu = 0.001
devices = {}


def snap(value):
    return round(value / 0.005) * 0.005


class Pen:
    def __init__(self, cell, trans=db.DTrans()):
        self.cell = cell
        self.trans = trans

    def moved(self, dx, dy, mirror=False):
        step = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(dx, dy))
        return Pen(self.cell, self.trans * step)

    def box(self, name, x1, y1, x2, y2):
        shape = db.DBox(x1, y1, x2, y2).transformed(self.trans)
        self.cell.shapes(layout.layer(*LAYERS[name])).insert(shape)

    def square(self, name, x, y, size):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def hwire(self, level, x1, x2, y, width=0.3):
        x1, x2 = min(x1, x2), max(x1, x2)
        self.box(METAL[level], x1 - width / 2, y - width / 2, x2 + width / 2, y + width / 2)

    def vwire(self, level, x, y1, y2, width=0.3):
        y1, y2 = min(y1, y2), max(y1, y2)
        self.box(METAL[level], x - width / 2, y1 - width / 2, x + width / 2, y2 + width / 2)

    def via(self, x, y, low, high, flat=False):
        for level in range(low, high + 1):
            if level == 1 and flat:
                self.box("m1", x - 0.2, y - 0.13, x + 0.2, y + 0.13)
            elif level == 1:
                self.box("m1", x - 0.13, y - 0.2, x + 0.13, y + 0.2)
            elif level == 6:
                self.square("tm1", x, y, 1.64)
            elif level == 5 and high == 6:
                self.square("m5", x, y, 0.62)
            else:
                self.square(METAL[level], x, y, 0.38)
        for level in range(low, high):
            self.square("v%d" % level, x, y, 0.42 if level == 5 else 0.19)

    def label(self, level, x, y, text):
        point = self.trans * db.DPoint(x, y)
        layer = layout.layer(LAYERS[METAL[level]][0], 25)
        self.cell.shapes(layer).insert(db.DText(text, db.DTrans(db.DVector(point.x, point.y))))

    def place(self, child, x, y):
        self.cell.insert(db.DCellInstArray(child.cell_index(), self.trans * db.DTrans(db.DVector(x, y))))

    def mos(self, kind, x, y, width, length, fingers=1):
        key = (kind, width, length, fingers)
        if key not in devices:
            params = {"w": "%gu" % width, "l": "%gu" % length, "ng": fingers}
            devices[key] = layout.create_cell(kind, "SG13_dev", params)
        self.place(devices[key], x, y)

    def pcell(self, kind, x, y, **params):
        self.place(layout.create_cell(kind, "SG13_dev", params), x, y)


def strip(x, k, length):
    return x + k * (length + 0.38) + 0.15


def gate(x, k, length):
    left = x + 0.34 + k * (length + 0.38)
    return left, left + length


def contact(pen, x, y):
    pen.square("cont", x, y, 0.16)


def contacts_along(pen, x1, x2, y, pitch=0.4):
    count = int((x2 - x1 - 0.16) / pitch) + 1
    start = snap((x1 + x2) / 2 - (count - 1) * pitch / 2)
    for i in range(count):
        contact(pen, start + i * pitch, y)


def long_head(pen, x1, x2, edge, sign):
    """Poly head beyond a wide gate, contacted along its width."""
    near, far = edge + sign * 0.18, edge + sign * 0.48
    pen.box("poly", x1, min(near, far), x2, max(near, far))
    contacts_along(pen, x1 + 0.07, x2 - 0.07, edge + sign * 0.33, pitch=0.36)


def small_head(pen, xc, gate_end, yc, left=None, right=None, cx=None):
    pen.box("poly", xc - 0.065, min(gate_end, yc), xc + 0.065, max(gate_end, yc))
    pen.box("poly", xc - 0.15 if left is None else left, yc - 0.15,
            xc + 0.15 if right is None else right, yc + 0.15)
    contact(pen, xc if cx is None else cx, yc)


def tap_rail(pen, x1, x2, yc, kind):
    pen.box("activ", x1, yc - 0.3, x2, yc + 0.3)
    pen.box("m1", x1 + 0.05, yc - 0.25, x2 - 0.05, yc + 0.25)
    contacts_along(pen, x1 + 0.1, x2 - 0.1, yc)
    if kind == "p":
        pen.box("psd", x1 - 0.1, yc - 0.4, x2 + 0.1, yc + 0.4)


def tap_column(pen, xc, y1, y2, kind):
    pen.box("activ", xc - 0.3, y1, xc + 0.3, y2)
    pen.box("m1", xc - 0.25, y1 - 0.1, xc + 0.25, y2 + 0.1)
    count = int((y2 - y1 - 0.36) / 0.4) + 1
    start = snap((y1 + y2) / 2 - (count - 1) * 0.2)
    for i in range(count):
        contact(pen, xc, start + i * 0.4)
    if kind == "p":
        pen.box("psd", xc - 0.4, y1 - 0.1, xc + 0.4, y2 + 0.1)


def guard_ring(pen, x1, y1, x2, y2, kind):
    """Tap ring 0.6 um wide whose inner edge is the given box."""
    tap_rail(pen, x1 - 0.6, x2 + 0.6, y1 - 0.3, kind)
    tap_rail(pen, x1 - 0.6, x2 + 0.6, y2 + 0.3, kind)
    tap_column(pen, x1 - 0.3, y1, y2, kind)
    tap_column(pen, x2 + 0.3, y1, y2, kind)
    if kind == "n":
        pen.box("nwell", x1 - 0.9, y1 - 0.9, x2 + 0.9, y2 + 0.9)


# BAND LEVEL FRAME
# One level of the switch band, drawn upward from the shared substrate rail at y = 0.
# The DN level is the same drawing mirrored about that rail.
NY0 = 2.6
YP = 6.2
YHN = 2.27
YHP = 10.655
G1, G2, G3, G4 = 1.0, 1.55, 11.4, 11.95
RAIL = 12.9
GAP = 5.4
SX = (4.0, 7.4, 10.8)
GX = 15.5
BX = (GX + 7.0, GX + 11.5)
BAND_END = 31.0

# GATE BUFFER
buffer_cell = layout.create_cell("cp_gate_buffer")
pen = Pen(buffer_cell)
pen.mos("nmos", 0, NY0, 2, 0.13)
pen.mos("pmos", 0, YP, 4, 0.13)
pen.mos("nmos", 1.6, NY0, 4, 0.13, 2)
pen.mos("pmos", 1.6, YP, 8, 0.13, 2)

pen.box("poly", 0.34, NY0 + 2.18, 0.47, YP - 0.18)
pen.box("poly", 1.94, NY0 + 2.18, 2.07, YP - 0.18)
pen.box("poly", 2.45, NY0 + 2.18, 2.58, YP - 0.18)
pen.box("poly", -0.82, GAP - 0.15, 0.47, GAP + 0.15)
pen.box("poly", 1.0, GAP - 0.15, 2.58, GAP + 0.15)
contact(pen, -0.67, GAP)
contact(pen, 1.15, GAP)

pen.box("m1", -0.8, 3.4, -0.54, GAP + 0.13)
pen.box("m1", 0.58, NY0, 0.74, YP + 4)
pen.box("m1", 0.58, GAP - 0.13, 1.28, GAP + 0.13)
pen.box("m1", 2.18, NY0, 2.34, YP + 4)
for x in (0.07, 1.67, 2.69):
    pen.box("m1", x, 0, x + 0.16, NY0 + 2)
    pen.box("m1", x, YP, x + 0.16, RAIL)


def replica(pen, x):
    pen.mos("nmos", x, NY0, 2, 0.13)
    pen.mos("pmos", x, YP, 4, 0.13)
    for s in (x + 0.15, x + 0.66):
        pen.box("m1", s - 0.08, NY0, s + 0.08, YP + 4)

    # nmos gate on vdd, pmos gate on vss
    small_head(pen, x + 0.405, NY0 - 0.18, YHN, left=x - 0.7, right=x + 0.47, cx=x - 0.55)
    pen.via(x - 0.55, YHN, 1, 3)
    pen.vwire(3, x - 0.55, YHN, RAIL)
    pen.via(x - 0.55, RAIL, 1, 3)
    small_head(pen, x + 0.405, YP + 4.18, YHP, left=x + 0.34, right=x + 1.5, cx=x + 1.35)
    pen.via(x + 1.35, YHP, 1, 3)
    pen.vwire(3, x + 1.35, 0, YHP)
    pen.via(x + 1.35, 0, 1, 3)

    pen.via(x + 0.15, GAP, 1, 3)
    pen.via(x + 0.66, 4.8, 1, 2)
    pen.hwire(2, x + 0.66, x + 2.0, 4.8)
    pen.via(x + 2.0, 4.8, 2, 3)


def switch_group(pen, x, removal_width, nets):
    """Removal, switch and dummy columns, nmos under pmos, strips joined across the gap."""
    gate_net, gate_bar = nets
    lines = {gate_net: (G1, G3), gate_bar: (G2, G4)}
    columns = [(x, 2, removal_width, gate_bar, gate_net),
               (x + 1.6, 2, 4, gate_net, gate_bar),
               (x + 3.2, 1, 2, gate_bar, gate_net)]
    for left, nwidth, pwidth, ngate, pgate in columns:
        pen.mos("nmos", left, NY0, nwidth, 0.13)
        pen.mos("pmos", left, YP, pwidth, 0.13)
        for s in (left + 0.15, left + 0.66):
            pen.box("m1", s - 0.08, NY0, s + 0.08, YP + pwidth)
        xc = left + 0.405
        small_head(pen, xc, NY0 - 0.18, YHN)
        pen.via(xc, YHN, 1, 3, flat=True)
        pen.vwire(3, xc, lines[ngate][0], YHN)
        pen.via(xc, lines[ngate][0], 2, 3)
        small_head(pen, xc, YP + pwidth + 0.18, YHP)
        pen.via(xc, YHP, 1, 3, flat=True)
        pen.vwire(3, xc, YHP, lines[pgate][1])
        pen.via(xc, lines[pgate][1], 2, 3)

    # gate lines and their risers
    for y in (G1, G3):
        pen.hwire(2, x + 0.25, x + 4.8, y)
        pen.via(x + 4.8, y, 2, 3)
    for y in (G2, G4):
        pen.hwire(2, x + 0.25, x + 5.4, y)
        pen.via(x + 5.4, y, 2, 3)
    pen.vwire(3, x + 4.8, G1, G3)
    pen.vwire(3, x + 5.4, G2, G4)

    # source node, output and dump bars in the gap
    pen.box("m1", x + 0.58, GAP - 0.15, x + 1.83, GAP + 0.15)
    pen.box("m1", x + 2.18, GAP - 0.15, x + 3.94, GAP + 0.15)
    pen.box("m1", x - 0.95, GAP - 0.15, x + 0.23, GAP + 0.15)
    for dx in (1.2, 2.8, -0.8):
        pen.via(x + dx, GAP, 1, 3)


# TOP CELL
top = layout.create_cell("cp_core")
pen = Pen(top)

# NMOS SOURCES
# Copied row: dummy, A A, B B, B B, A A, dummy (A = xmdc on ncs, B = xmnc on b2).
# Fixed row below: dummy, xmdf and xmnf sharing their vss strip, dummy.
NPITCH = 12.38
FY, CY = 2.1, 13.6
MX = 4 * NPITCH
pen.mos("nmos", 0, CY, 75, 12, 10)
pen.mos("nmos", MX, FY, 20, 12, 2)
for dummy_x in (MX - 13.68, MX + 26.06):
    pen.mos("nmos", dummy_x, FY, 10, 12)

copied_tracks = {"vss": CY + 1.2, "ncs": CY + 3.75, "b2": CY + 6.3}
for k in range(11):
    net = {2: "ncs", 8: "ncs", 4: "b2", 6: "b2"}.get(k, "vss")
    pen.via(strip(0, k, 12), copied_tracks[net], 1, 4 if net == "ncs" else 2)
pen.hwire(2, strip(0, 0, 12), strip(0, 10, 12), copied_tracks["b2"], 0.4)
pen.hwire(4, GX + 1.2, strip(0, 8, 12), copied_tracks["ncs"])
for k in range(10):
    long_head(pen, *gate(0, k, 12), CY + 7.5, 1)
pen.box("m1", gate(0, 1, 12)[0], CY + 7.7, gate(0, 8, 12)[1], CY + 7.96)
for k, s in ((0, 0), (9, 10)):
    x1, x2 = gate(0, k, 12)
    sx = strip(0, s, 12)
    pen.box("m1", min(x1, sx - 0.08), CY + 7.7, max(x2, sx + 0.08), CY + 7.96)
    pen.box("m1", sx - 0.08, CY + 7.5, sx + 0.08, CY + 7.96)

for k in range(2):
    long_head(pen, *gate(MX, k, 12), FY, -1)
pen.box("m1", gate(MX, 0, 12)[0], FY - 0.46, gate(MX, 1, 12)[1], FY - 0.2)
for dummy_x in (MX - 13.68, MX + 26.06):
    long_head(pen, *gate(dummy_x, 0, 12), FY, -1)
    pen.box("m1", dummy_x + 0.07, FY - 0.46, dummy_x + 12.61, FY - 0.2)
    for k in range(2):
        sx = strip(dummy_x, k, 12)
        pen.box("m1", sx - 0.08, FY - 0.46, sx + 0.08, FY)
        pen.via(sx, FY + 1.5, 1, 2)
pen.via(strip(MX, 1, 12), FY + 1.5, 1, 2)
pen.via(strip(MX, 0, 12), FY + 5, 1, 3)
pen.vwire(3, strip(MX, 0, 12), FY + 5, copied_tracks["ncs"])
pen.via(strip(MX, 0, 12), copied_tracks["ncs"], 3, 4)
pen.via(strip(MX, 2, 12), FY + 8, 1, 3)
pen.vwire(3, strip(MX, 2, 12), FY + 8, copied_tracks["b2"])
pen.via(strip(MX, 2, 12), copied_tracks["b2"], 2, 3)

NRIGHT = 10 * NPITCH + 0.3
guard_ring(pen, -1.5, FY - 1.5, NRIGHT + 1.5, CY + 9, "p")
for y in (FY + 1.5, copied_tracks["vss"]):
    pen.hwire(2, -1.8, NRIGHT + 1.8, y, 0.4)
    pen.via(-1.8, y, 1, 2)
    pen.via(NRIGHT + 1.8, y, 1, 2)

# PMOS SOURCES
# 24 drain-sharing finger pairs in ABCCBA order four times (A = xmuc/xmuf on pcs,
# B = xmac/xmaf on a1, C = xmbc/xmbf on b1); the six middle pairs are the fixed parts.
YAXIS = 38.0
PY = 2 * YAXIS - CY - 7.5
ORDER = "ABCCBA" * 4
FIXED = range(9, 15)
DRAIN = {"A": "pcs", "B": "a1", "C": "b1"}
pen.mos("pmos", 0, PY, 600, 2.1, 50)

ptracks = {"vdd": PY + 1.2, "pcs": PY + 3.75, "a1": PY + 6.5, "b1": PY + 9.5}
for k in range(51):
    net = DRAIN[ORDER[k // 2 - 1]] if k % 2 == 0 and 0 < k < 50 else "vdd"
    pen.via(strip(0, k, 2.1), ptracks[net], 1, 4 if net == "pcs" else 2)
for net in ("a1", "b1"):
    pen.hwire(2, strip(0, 0, 2.1), strip(0, 50, 2.1), ptracks[net], 0.4)
pen.hwire(4, strip(0, 2, 2.1), strip(0, 48, 2.1), ptracks["pcs"])
for k in range(50):
    fixed = 0 < k < 49 and (k - 1) // 2 in FIXED
    long_head(pen, *gate(0, k, 2.1), PY if fixed else PY + 12, -1 if fixed else 1)
pen.box("m1", gate(0, 1, 2.1)[0], PY + 12.2, gate(0, 48, 2.1)[1], PY + 12.46)
pen.box("m1", gate(0, 19, 2.1)[0], PY - 0.46, gate(0, 30, 2.1)[1], PY - 0.2)
for k, s in ((0, 0), (49, 50)):
    x1, x2 = gate(0, k, 2.1)
    sx = strip(0, s, 2.1)
    pen.box("m1", min(x1, sx - 0.08), PY + 12.2, max(x2, sx + 0.08), PY + 12.46)
    pen.box("m1", sx - 0.08, PY + 12, sx + 0.08, PY + 12.46)

PRIGHT = 50 * 2.48 + 0.3
guard_ring(pen, -1.5, PY - 1.5, PRIGHT + 1.5, PY + 13.5, "n")
pen.hwire(2, -1.8, PRIGHT + 1.8, ptracks["vdd"], 0.4)
pen.via(-1.8, ptracks["vdd"], 1, 2)
pen.via(PRIGHT + 1.8, ptracks["vdd"], 1, 2)

# SWITCH BAND
tap_rail(pen, 0.5, BAND_END, YAXIS, "p")
levels = {"up": pen.moved(0, YAXIS), "dn": pen.moved(0, YAXIS, mirror=True)}
for side, level in levels.items():
    tap_rail(level, 0.5, BAND_END, RAIL, "n")
    level.box("nwell", 0.2, YP - 0.31, BAND_END + 0.3, RAIL + 0.6)
    gates = ("gup", "gupb") if side == "up" else ("gdn", "gdnb")
    switch_group(level, GX, 3.5 if side == "up" else 4.125, gates)
    for bx, y, riser in zip(BX, (GAP, 6.6), (4.8, 5.4)):
        level.place(buffer_cell, bx, 0)
        level.via(bx + 2.26, y, 1, 2)
        level.hwire(2, GX + riser, bx + 2.26, y)
        level.via(GX + riser, y, 2, 3)
        level.via(bx - 0.67, 3.6, 1, 2)
    inputs = ("up", "upb") if side == "up" else ("dn", "dnb")
    for bx, name in zip(BX, inputs):
        level.label(2, bx - 0.67, 3.6, name)
    for bx, name in zip(BX, gates):
        level.label(1, bx + 2.26, 8.0, name)

replica(levels["up"], SX[0])
replica(levels["up"], SX[1])
replica(levels["dn"], SX[2])

# band supplies to the rings
pen.vwire(1, 0.9, YAXIS + RAIL, PY - 1.8)
pen.via(1.7, YAXIS - RAIL, 1, 2)
pen.vwire(2, 1.7, YAXIS - RAIL, YAXIS + RAIL)
pen.via(1.7, YAXIS + RAIL, 1, 2)
pen.via(2.5, YAXIS, 1, 2)
pen.vwire(2, 2.5, YAXIS, CY + 9.3)
pen.via(2.5, CY + 9.3, 1, 2)

# switch nodes, output and dump node
pen.vwire(3, GX + 1.2, YAXIS + GAP, ptracks["pcs"])
pen.via(GX + 1.2, ptracks["pcs"], 3, 4)
pen.vwire(3, GX + 1.2, YAXIS - GAP, copied_tracks["ncs"])
pen.via(GX + 1.2, copied_tracks["ncs"], 3, 4)
pen.vwire(3, GX + 2.8, YAXIS - GAP, YAXIS + GAP)
pen.vwire(3, GX - 0.8, YAXIS - GAP, YAXIS + GAP)

# replica inputs
for x, y1, y2 in ((SX[0], YAXIS + GAP, ptracks["a1"]), (SX[1], YAXIS + GAP, ptracks["b1"]),
                  (SX[2], YAXIS - GAP, copied_tracks["b2"])):
    pen.vwire(3, x + 0.15, y1, y2)
    pen.via(x + 0.15, y2, 2, 3)

# CAPACITORS AND RESISTORS
CAP_Y = 75.0
DUMP_X, DUMP_Y = 41.0, 14.0
RES_Y = 76.0
ROUTE_Y = 71.0
pen.pcell("cmim", 1.0, CAP_Y, w="51.6u", l="51.6u")
pen.pcell("cmim", 58.0, CAP_Y, w="51.6u", l="51.6u")
pen.pcell("cmim", DUMP_X, DUMP_Y, w="36.5u", l="36.5u")
pen.pcell("rppd", 55.0, RES_Y, w="1u", l="38u")
pen.pcell("rppd", 112.0, RES_Y, w="1u", l="38u")

# r1 and r2 to the top plates
r1x, r2x, r2c = SX[0] + 2.0, SX[1] + 2.0, SX[2] + 2.0
pen.vwire(3, r1x, YAXIS + 4.8, ROUTE_Y + 2)
pen.via(r1x, ROUTE_Y + 2, 3, 6)
pen.box("tm1", r1x - 0.82, ROUTE_Y + 2, r1x + 0.82, CAP_Y + 0.5)
pen.vwire(3, r2x, YAXIS + 4.8, ROUTE_Y)
pen.vwire(3, r2c, YAXIS - 4.8, ROUTE_Y)
for x in (r2x, r2c):
    pen.via(x, ROUTE_Y, 3, 4)
pen.hwire(4, r2x, 64.0, ROUTE_Y)
pen.via(64.0, ROUTE_Y, 4, 6)
pen.box("tm1", 64.0 - 0.82, ROUTE_Y, 64.0 + 0.82, CAP_Y + 0.5)

# gate lines through the nulling resistors to the bottom plates
BOTTOM_HEAD, TOP_HEAD = RES_Y - 0.28, RES_Y + 38.28
pen.via(55.5, PY + 12.33, 1, 3)
pen.vwire(3, 55.5, PY + 12.33, BOTTOM_HEAD)
pen.via(105.0, CY + 7.83, 1, 3)
pen.vwire(3, 105.0, CY + 7.83, ROUTE_Y - 1)
pen.hwire(3, 105.0, 112.5, ROUTE_Y - 1)
pen.vwire(3, 112.5, ROUTE_Y - 1, BOTTOM_HEAD)
for x, plate_edge in ((55.5, 53.2), (112.5, 110.2)):
    pen.via(x, BOTTOM_HEAD, 1, 3)
    pen.via(x, TOP_HEAD, 1, 5)
    pen.hwire(5, plate_edge - 0.3, x, TOP_HEAD, 0.6)

# dump node to its capacitor, whose bottom plate lands on the vss ring below it
pen.via(GX - 0.8, YAXIS, 3, 4)
pen.hwire(4, GX - 0.8, DUMP_X - 2.5, YAXIS)
pen.via(DUMP_X - 2.5, YAXIS, 4, 6)
pen.box("tm1", DUMP_X - 3.32, YAXIS - 0.82, DUMP_X + 0.5, YAXIS + 0.82)
pen.via(60.0, CY + 9.3, 1, 5)

# PORT LABELS
pen.label(3, GX + 2.8, YAXIS, "vcp")
pen.label(3, 55.5, PY + 14, "pg")
pen.label(3, 105.0, YAXIS + 14, "ng")
pen.label(1, 60.0, PY - 0.33, "pfix")
pen.label(1, MX + 12.38, FY - 0.33, "nfix")
pen.label(3, r1x, PY - 3, "r1")
pen.label(3, r2x, PY - 3, "r2")
pen.label(4, 30.0, YAXIS, "vdump")
pen.label(1, 60.0, PY - 1.8, "vdd")
pen.label(1, 60.0, FY - 1.8, "vss")
pen.label(3, GX + 1.2, PY - 3, "pcs")
pen.label(3, GX + 1.2, CY + 12, "ncs")

if __name__ == "__main__":
    out = sys.argv[1]
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout.write(out)
    if len(sys.argv) > 2:
        import klayout.lay as lay

        view = lay.LayoutView()
        view.load_layout(out)
        view.max_hier()
        view.set_config("background-color", "#ffffff")
        view.zoom_fit()
        view.save_image(sys.argv[2], 800, 720)
