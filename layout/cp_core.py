import argparse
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

    def moved(self, offset, dy, mirror=False):
        step = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(offset, dy))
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
        trans = self.trans * db.DTrans(db.DVector(x, y))
        self.cell.insert(db.DCellInstArray(child.cell_index(), trans))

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


# poly head past a long gate
def long_head(pen, x1, x2, edge, sign):
    near, far = edge + sign * 0.18, edge + sign * 0.48
    pen.box("poly", x1, min(near, far), x2, max(near, far))
    contacts_along(pen, x1 + 0.07, x2 - 0.07, edge + sign * 0.33, pitch=0.36)


# contacted pad on a short gate's extension
def small_head(pen, center, gate_end, y, left=None, right=None, contact_x=None):
    pen.box("poly", center - 0.065, min(gate_end, y), center + 0.065, max(gate_end, y))
    pen.box("poly", center - 0.15 if left is None else left, y - 0.15,
            center + 0.15 if right is None else right, y + 0.15)
    contact(pen, center if contact_x is None else contact_x, y)


def tap_rail(pen, x1, x2, yc, kind):
    pen.box("activ", x1, yc - 0.3, x2, yc + 0.3)
    pen.box("m1", x1 + 0.05, yc - 0.25, x2 - 0.05, yc + 0.25)
    contacts_along(pen, x1 + 0.1, x2 - 0.1, yc)
    if kind == "p":
        pen.box("psd", x1 - 0.1, yc - 0.4, x2 + 0.1, yc + 0.4)


def tap_column(pen, center, y1, y2, kind):
    pen.box("activ", center - 0.3, y1, center + 0.3, y2)
    pen.box("m1", center - 0.25, y1 - 0.1, center + 0.25, y2 + 0.1)
    count = int((y2 - y1 - 0.36) / 0.4) + 1
    start = snap((y1 + y2) / 2 - (count - 1) * 0.2)
    for i in range(count):
        contact(pen, center, start + i * 0.4)
    if kind == "p":
        pen.box("psd", center - 0.4, y1 - 0.1, center + 0.4, y2 + 0.1)


# tap ring around a box
def guard_ring(pen, x1, y1, x2, y2, kind):
    tap_rail(pen, x1 - 0.6, x2 + 0.6, y1 - 0.3, kind)
    tap_rail(pen, x1 - 0.6, x2 + 0.6, y2 + 0.3, kind)
    tap_column(pen, x1 - 0.3, y1, y2, kind)
    tap_column(pen, x2 + 0.3, y1, y2, kind)
    if kind == "n":
        pen.box("nwell", x1 - 0.9, y1 - 0.9, x2 + 0.9, y2 + 0.9)


# BAND LEVEL FRAME
# One level of the switch band, drawn upward from the shared substrate rail at y = 0.
# The DN level is the same drawing mirrored about that rail.
NMOS_Y = 2.6
PMOS_Y = 6.2
NMOS_HEAD_Y = 2.27
PMOS_HEAD_Y = 10.655
LOW_LINES = (1.0, 1.55)
HIGH_LINES = (11.4, 11.95)
NTAP_Y = 12.9
GAP_Y = 5.4
REPLICA_X = (4.0, 7.4, 10.8)
GROUP_X = 15.5
BUFFER_X = (GROUP_X + 7.0, GROUP_X + 11.5)
ALIGN_X = GROUP_X + 16.5
BAND_END = 37.0

# GATE BUFFER
# Input inverter left, output inverter right; gates bridge the gap between the rows.
buffer_cell = layout.create_cell("cp_gate_buffer")
pen = Pen(buffer_cell)
pen.mos("nmos", 0, NMOS_Y, 2, 0.13)
pen.mos("pmos", 0, PMOS_Y, 4, 0.13)
pen.mos("nmos", 1.6, NMOS_Y, 4, 0.13, 2)
pen.mos("pmos", 1.6, PMOS_Y, 8, 0.13, 2)

pen.box("poly", 0.34, NMOS_Y + 2.18, 0.47, PMOS_Y - 0.18)
pen.box("poly", 1.94, NMOS_Y + 2.18, 2.07, PMOS_Y - 0.18)
pen.box("poly", 2.45, NMOS_Y + 2.18, 2.58, PMOS_Y - 0.18)
pen.box("poly", -0.82, GAP_Y - 0.15, 0.47, GAP_Y + 0.15)
pen.box("poly", 1.0, GAP_Y - 0.15, 2.58, GAP_Y + 0.15)
contact(pen, -0.67, GAP_Y)
contact(pen, 1.15, GAP_Y)

# input, mid, output and rails
pen.box("m1", -0.8, 3.4, -0.54, GAP_Y + 0.13)
pen.box("m1", 0.58, NMOS_Y, 0.74, PMOS_Y + 4)
pen.box("m1", 0.58, GAP_Y - 0.13, 1.28, GAP_Y + 0.13)
pen.box("m1", 2.18, NMOS_Y, 2.34, PMOS_Y + 4)
for x in (0.07, 1.67, 2.69):
    pen.box("m1", x, 0, x + 0.16, NMOS_Y + 2)
    pen.box("m1", x, PMOS_Y, x + 0.16, NTAP_Y)


# GATE ALIGNER
# Two inverters as the buffers' input stage, each driving the other's input: A's output
# reaches B's gate on Metal1 in the gap, B's output returns to A's input strip on Metal2.
def aligner(pen, x):
    for left in (x, x + 2.4):
        pen.mos("nmos", left, NMOS_Y, 2, 0.13)
        pen.mos("pmos", left, PMOS_Y, 4, 0.13)
        pen.box("poly", left + 0.34, NMOS_Y + 2.18, left + 0.47, PMOS_Y - 0.18)
        pen.box("poly", left - 0.82, GAP_Y - 0.15, left + 0.47, GAP_Y + 0.15)
        contact(pen, left - 0.67, GAP_Y)
        pen.box("m1", left + 0.58, NMOS_Y, left + 0.74, PMOS_Y + 4)
        pen.box("m1", left + 0.07, 0, left + 0.23, NMOS_Y + 2)
        pen.box("m1", left + 0.07, PMOS_Y, left + 0.23, NTAP_Y)
    pen.box("m1", x + 0.58, GAP_Y - 0.13, x + 1.86, GAP_Y + 0.13)
    pen.box("m1", x - 0.8, 3.4, x - 0.54, GAP_Y + 0.13)
    pen.via(x - 0.67, 3.9, 1, 2)
    pen.via(x + 3.06, 3.9, 1, 2)
    pen.hwire(2, x - 0.67, x + 3.06, 3.9)


# REPLICA SWITCH
def replica(pen, x):
    pen.mos("nmos", x, NMOS_Y, 2, 0.13)
    pen.mos("pmos", x, PMOS_Y, 4, 0.13)
    for s in (x + 0.15, x + 0.66):
        pen.box("m1", s - 0.08, NMOS_Y, s + 0.08, PMOS_Y + 4)

    # nmos gate on vdd, pmos gate on vss
    small_head(pen, x + 0.405, NMOS_Y - 0.18, NMOS_HEAD_Y,
               left=x - 0.7, right=x + 0.47, contact_x=x - 0.55)
    pen.via(x - 0.55, NMOS_HEAD_Y, 1, 3)
    pen.vwire(3, x - 0.55, NMOS_HEAD_Y, NTAP_Y)
    pen.via(x - 0.55, NTAP_Y, 1, 3)
    small_head(pen, x + 0.405, PMOS_Y + 4.18, PMOS_HEAD_Y,
               left=x + 0.34, right=x + 1.5, contact_x=x + 1.35)
    pen.via(x + 1.35, PMOS_HEAD_Y, 1, 3)
    pen.vwire(3, x + 1.35, 0, PMOS_HEAD_Y)
    pen.via(x + 1.35, 0, 1, 3)

    # source side, then output towards its capacitor
    pen.via(x + 0.15, GAP_Y, 1, 3)
    pen.via(x + 0.66, 4.8, 1, 2)
    pen.hwire(2, x + 0.66, x + 2.0, 4.8)
    pen.via(x + 2.0, 4.8, 2, 3)


# SWITCH GROUP
# Removal, switch and dummy columns, each an nmos under a pmos whose strips line up,
# so that one Metal1 strap per strip makes the transmission gates.
def switch_group(pen, x, nets):
    gate_net, gate_bar = nets
    lines = {gate_net: (LOW_LINES[0], HIGH_LINES[0]), gate_bar: (LOW_LINES[1], HIGH_LINES[1])}
    columns = [(x, 2, 4, gate_bar, gate_net),
               (x + 1.6, 2, 4, gate_net, gate_bar),
               (x + 3.2, 1, 2, gate_bar, gate_net)]
    for left, nwidth, pwidth, ngate, pgate in columns:
        pen.mos("nmos", left, NMOS_Y, nwidth, 0.13)
        pen.mos("pmos", left, PMOS_Y, pwidth, 0.13)
        for s in (left + 0.15, left + 0.66):
            pen.box("m1", s - 0.08, NMOS_Y, s + 0.08, PMOS_Y + pwidth)
        center = left + 0.405
        # The head pads lie flat: upright ones end 0.13 um from the strips (M1.b).
        small_head(pen, center, NMOS_Y - 0.18, NMOS_HEAD_Y)
        pen.via(center, NMOS_HEAD_Y, 1, 3, flat=True)
        pen.vwire(3, center, lines[ngate][0], NMOS_HEAD_Y)
        pen.via(center, lines[ngate][0], 2, 3)
        small_head(pen, center, PMOS_Y + pwidth + 0.18, PMOS_HEAD_Y)
        pen.via(center, PMOS_HEAD_Y, 1, 3, flat=True)
        pen.vwire(3, center, PMOS_HEAD_Y, lines[pgate][1])
        pen.via(center, lines[pgate][1], 2, 3)

    # gate lines and their risers
    for net, riser in zip(nets, (4.8, 5.4)):
        for y in lines[net]:
            pen.hwire(2, x + 0.25, x + riser, y)
            pen.via(x + riser, y, 2, 3)
        pen.vwire(3, x + riser, *lines[net])

    # source node, output and dump bars in the gap
    pen.box("m1", x + 0.58, GAP_Y - 0.15, x + 1.83, GAP_Y + 0.15)
    pen.box("m1", x + 2.18, GAP_Y - 0.15, x + 3.94, GAP_Y + 0.15)
    pen.box("m1", x - 0.95, GAP_Y - 0.15, x + 0.23, GAP_Y + 0.15)
    for offset in (1.2, 2.8, -0.8):
        pen.via(x + offset, GAP_Y, 1, 3)


# TOP CELL
top = layout.create_cell("cp_core")
pen = Pen(top)

# NMOS SOURCES
# Copied row: dummy, A A, B B, B B, A A, dummy (A = xmdc on ncs, B = xmnc on b2).
# Fixed row below: dummy, xmdf and xmnf sharing their vss strip, dummy.
NMOS_PITCH = 12.38
FIXED_Y, COPIED_Y = 2.1, 13.6
FIXED_X = 4 * NMOS_PITCH
pen.mos("nmos", 0, COPIED_Y, 75, 12, 10)
pen.mos("nmos", FIXED_X, FIXED_Y, 20, 12, 2)
for dummy_x in (FIXED_X - 13.68, FIXED_X + 26.06):
    pen.mos("nmos", dummy_x, FIXED_Y, 10, 12)

# drain and source tracks
copied_tracks = {"vss": COPIED_Y + 1.2, "ncs": COPIED_Y + 3.75, "b2": COPIED_Y + 6.3}
for k in range(11):
    net = {2: "ncs", 8: "ncs", 4: "b2", 6: "b2"}.get(k, "vss")
    pen.via(strip(0, k, 12), copied_tracks[net], 1, 4 if net == "ncs" else 2)
pen.hwire(2, strip(0, 0, 12), strip(0, 10, 12), copied_tracks["b2"], 0.4)
# pcs and ncs run on Metal4: full-length Metal2 tracks over the gates gave them 4 to 5 fF more.
pen.hwire(4, GROUP_X + 1.2, strip(0, 8, 12), copied_tracks["ncs"])

# gate buses, ng above the copied row and nfix below the fixed row
for k in range(10):
    long_head(pen, *gate(0, k, 12), COPIED_Y + 7.5, 1)
pen.box("m1", gate(0, 1, 12)[0], COPIED_Y + 7.7, gate(0, 8, 12)[1], COPIED_Y + 7.96)
for k, outer in ((0, 0), (9, 10)):
    x1, x2 = gate(0, k, 12)
    strip_x = strip(0, outer, 12)
    pen.box("m1", min(x1, strip_x - 0.08), COPIED_Y + 7.7, max(x2, strip_x + 0.08), COPIED_Y + 7.96)
    pen.box("m1", strip_x - 0.08, COPIED_Y + 7.5, strip_x + 0.08, COPIED_Y + 7.96)

for k in range(2):
    long_head(pen, *gate(FIXED_X, k, 12), FIXED_Y, -1)
pen.box("m1", gate(FIXED_X, 0, 12)[0], FIXED_Y - 0.46, gate(FIXED_X, 1, 12)[1], FIXED_Y - 0.2)
for dummy_x in (FIXED_X - 13.68, FIXED_X + 26.06):
    long_head(pen, *gate(dummy_x, 0, 12), FIXED_Y, -1)
    pen.box("m1", dummy_x + 0.07, FIXED_Y - 0.46, dummy_x + 12.61, FIXED_Y - 0.2)
    for k in range(2):
        strip_x = strip(dummy_x, k, 12)
        pen.box("m1", strip_x - 0.08, FIXED_Y - 0.46, strip_x + 0.08, FIXED_Y)
        pen.via(strip_x, FIXED_Y + 1.5, 1, 2)

# fixed row drains up to the copied row's tracks
pen.via(strip(FIXED_X, 1, 12), FIXED_Y + 1.5, 1, 2)
pen.via(strip(FIXED_X, 0, 12), FIXED_Y + 5, 1, 3)
pen.vwire(3, strip(FIXED_X, 0, 12), FIXED_Y + 5, copied_tracks["ncs"])
pen.via(strip(FIXED_X, 0, 12), copied_tracks["ncs"], 3, 4)
pen.via(strip(FIXED_X, 2, 12), FIXED_Y + 8, 1, 3)
pen.vwire(3, strip(FIXED_X, 2, 12), FIXED_Y + 8, copied_tracks["b2"])
pen.via(strip(FIXED_X, 2, 12), copied_tracks["b2"], 2, 3)

# guard ring and vss tracks
NMOS_RIGHT = 10 * NMOS_PITCH + 0.3
guard_ring(pen, -1.5, FIXED_Y - 1.5, NMOS_RIGHT + 1.5, COPIED_Y + 9, "p")
for y in (FIXED_Y + 1.5, copied_tracks["vss"]):
    pen.hwire(2, -1.8, NMOS_RIGHT + 1.8, y, 0.4)
    pen.via(-1.8, y, 1, 2)
    pen.via(NMOS_RIGHT + 1.8, y, 1, 2)

# PMOS SOURCES
# 24 drain-sharing finger pairs in ABCCBA order four times (A = xmuc/xmuf on pcs,
# B = xmac/xmaf on a1, C = xmbc/xmbf on b1); the six middle pairs are the fixed parts.
# The row mirrors the nmos copied row about the band's axis, so that pcs and ncs climb
# the same length from their switch groups.
AXIS_Y = 38.0
PMOS_ROW_Y = 2 * AXIS_Y - COPIED_Y - 7.5
ORDER = "ABCCBA" * 4
FIXED_PAIRS = range(9, 15)
DRAIN = {"A": "pcs", "B": "a1", "C": "b1"}
pen.mos("pmos", 0, PMOS_ROW_Y, 600, 2.1, 50)

# drain and source tracks
pmos_tracks = {"vdd": PMOS_ROW_Y + 1.2, "pcs": PMOS_ROW_Y + 3.75,
               "a1": PMOS_ROW_Y + 6.5, "b1": PMOS_ROW_Y + 9.5}
for k in range(51):
    net = DRAIN[ORDER[k // 2 - 1]] if k % 2 == 0 and 0 < k < 50 else "vdd"
    pen.via(strip(0, k, 2.1), pmos_tracks[net], 1, 4 if net == "pcs" else 2)
for net in ("a1", "b1"):
    pen.hwire(2, strip(0, 0, 2.1), strip(0, 50, 2.1), pmos_tracks[net], 0.4)
pen.hwire(4, strip(0, 2, 2.1), strip(0, 48, 2.1), pmos_tracks["pcs"])

# gate buses, pfix below and pg above; dummies tied to their outer strips
for k in range(50):
    fixed = 0 < k < 49 and (k - 1) // 2 in FIXED_PAIRS
    long_head(pen, *gate(0, k, 2.1), PMOS_ROW_Y if fixed else PMOS_ROW_Y + 12, -1 if fixed else 1)
pen.box("m1", gate(0, 1, 2.1)[0], PMOS_ROW_Y + 12.2, gate(0, 48, 2.1)[1], PMOS_ROW_Y + 12.46)
pen.box("m1", gate(0, 19, 2.1)[0], PMOS_ROW_Y - 0.46, gate(0, 30, 2.1)[1], PMOS_ROW_Y - 0.2)
for k, outer in ((0, 0), (49, 50)):
    x1, x2 = gate(0, k, 2.1)
    strip_x = strip(0, outer, 2.1)
    pen.box("m1", min(x1, strip_x - 0.08), PMOS_ROW_Y + 12.2,
            max(x2, strip_x + 0.08), PMOS_ROW_Y + 12.46)
    pen.box("m1", strip_x - 0.08, PMOS_ROW_Y + 12, strip_x + 0.08, PMOS_ROW_Y + 12.46)

# guard ring and vdd track
PMOS_RIGHT = 50 * 2.48 + 0.3
guard_ring(pen, -1.5, PMOS_ROW_Y - 1.5, PMOS_RIGHT + 1.5, PMOS_ROW_Y + 13.5, "n")
pen.hwire(2, -1.8, PMOS_RIGHT + 1.8, pmos_tracks["vdd"], 0.4)
pen.via(-1.8, pmos_tracks["vdd"], 1, 2)
pen.via(PMOS_RIGHT + 1.8, pmos_tracks["vdd"], 1, 2)

# SWITCH BAND
tap_rail(pen, 0.5, BAND_END, AXIS_Y, "p")
levels = {"up": pen.moved(0, AXIS_Y), "dn": pen.moved(0, AXIS_Y, mirror=True)}
for side, level in levels.items():
    tap_rail(level, 0.5, BAND_END, NTAP_Y, "n")
    level.box("nwell", 0.2, PMOS_Y - 0.31, BAND_END + 0.3, NTAP_Y + 0.6)
    gates = ("gup", "gupb") if side == "up" else ("gdn", "gdnb")
    switch_group(level, GROUP_X, gates)
    for buffer_x, y, riser in zip(BUFFER_X, (GAP_Y, 6.6), (4.8, 5.4)):
        level.place(buffer_cell, buffer_x, 0)
        level.via(buffer_x + 2.26, y, 1, 2)
        level.hwire(2, GROUP_X + riser, buffer_x + 2.26, y)
        level.via(GROUP_X + riser, y, 2, 3)
        level.via(buffer_x - 0.67, 3.6, 1, 2)
    # true middle node to A's input and B's output on Metal3, complement to A's output on Metal2
    aligner(level, ALIGN_X)
    level.via(BUFFER_X[0] + 0.66, 9.5, 1, 3)
    level.hwire(3, BUFFER_X[0] + 0.66, ALIGN_X + 3.06, 9.5)
    level.via(ALIGN_X + 3.06, 9.5, 1, 3)
    level.via(BUFFER_X[1] + 0.66, 8.6, 1, 2)
    level.hwire(2, BUFFER_X[1] + 0.66, ALIGN_X + 0.66, 8.6)
    level.via(ALIGN_X + 0.66, 8.6, 1, 2)
    inputs = ("up", "upb") if side == "up" else ("dn", "dnb")
    for buffer_x, name in zip(BUFFER_X, inputs):
        level.label(2, buffer_x - 0.67, 3.6, name)
    for buffer_x, name in zip(BUFFER_X, gates):
        level.label(1, buffer_x + 2.26, 8.0, name)

replica(levels["up"], REPLICA_X[0])
replica(levels["up"], REPLICA_X[1])
replica(levels["dn"], REPLICA_X[2])

# band supplies to the rings
pen.vwire(1, 0.9, AXIS_Y + NTAP_Y, PMOS_ROW_Y - 1.8)
pen.via(1.7, AXIS_Y - NTAP_Y, 1, 2)
pen.vwire(2, 1.7, AXIS_Y - NTAP_Y, AXIS_Y + NTAP_Y)
pen.via(1.7, AXIS_Y + NTAP_Y, 1, 2)
pen.via(2.5, AXIS_Y, 1, 2)
pen.vwire(2, 2.5, AXIS_Y, COPIED_Y + 9.3)
pen.via(2.5, COPIED_Y + 9.3, 1, 2)

# switch nodes, output and dump node
pen.vwire(3, GROUP_X + 1.2, AXIS_Y + GAP_Y, pmos_tracks["pcs"])
pen.via(GROUP_X + 1.2, pmos_tracks["pcs"], 3, 4)
pen.vwire(3, GROUP_X + 1.2, AXIS_Y - GAP_Y, copied_tracks["ncs"])
pen.via(GROUP_X + 1.2, copied_tracks["ncs"], 3, 4)
pen.vwire(3, GROUP_X + 2.8, AXIS_Y - GAP_Y, AXIS_Y + GAP_Y)
pen.vwire(3, GROUP_X - 0.8, AXIS_Y - GAP_Y, AXIS_Y + GAP_Y)

# replica inputs
for x, y1, y2 in ((REPLICA_X[0], AXIS_Y + GAP_Y, pmos_tracks["a1"]),
                  (REPLICA_X[1], AXIS_Y + GAP_Y, pmos_tracks["b1"]),
                  (REPLICA_X[2], AXIS_Y - GAP_Y, copied_tracks["b2"])):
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
r1_x, r2_x, r2_copy_x = REPLICA_X[0] + 2.0, REPLICA_X[1] + 2.0, REPLICA_X[2] + 2.0
pen.vwire(3, r1_x, AXIS_Y + 4.8, ROUTE_Y + 2)
pen.via(r1_x, ROUTE_Y + 2, 3, 6)
pen.box("tm1", r1_x - 0.82, ROUTE_Y + 2, r1_x + 0.82, CAP_Y + 0.5)
pen.vwire(3, r2_x, AXIS_Y + 4.8, ROUTE_Y)
pen.vwire(3, r2_copy_x, AXIS_Y - 4.8, ROUTE_Y)
for x in (r2_x, r2_copy_x):
    pen.via(x, ROUTE_Y, 3, 4)
pen.hwire(4, r2_x, 64.0, ROUTE_Y)
pen.via(64.0, ROUTE_Y, 4, 6)
pen.box("tm1", 64.0 - 0.82, ROUTE_Y, 64.0 + 0.82, CAP_Y + 0.5)

# gate lines through the nulling resistors to the bottom plates
# The ng riser leaves the bus at x = 105, short of the dummy bar over the last finger.
BOTTOM_HEAD, TOP_HEAD = RES_Y - 0.28, RES_Y + 38.28
pen.via(55.5, PMOS_ROW_Y + 12.33, 1, 3)
pen.vwire(3, 55.5, PMOS_ROW_Y + 12.33, BOTTOM_HEAD)
pen.via(105.0, COPIED_Y + 7.83, 1, 3)
pen.vwire(3, 105.0, COPIED_Y + 7.83, ROUTE_Y - 1)
pen.hwire(3, 105.0, 112.5, ROUTE_Y - 1)
pen.vwire(3, 112.5, ROUTE_Y - 1, BOTTOM_HEAD)
for x, plate_edge in ((55.5, 53.2), (112.5, 110.2)):
    pen.via(x, BOTTOM_HEAD, 1, 3)
    pen.via(x, TOP_HEAD, 1, 5)
    pen.hwire(5, plate_edge - 0.3, x, TOP_HEAD, 0.6)

# dump node to its capacitor, whose bottom plate lands on the vss ring below it
pen.via(GROUP_X - 0.8, AXIS_Y, 3, 4)
pen.hwire(4, GROUP_X - 0.8, DUMP_X - 2.5, AXIS_Y)
pen.via(DUMP_X - 2.5, AXIS_Y, 4, 6)
pen.box("tm1", DUMP_X - 3.32, AXIS_Y - 0.82, DUMP_X + 0.5, AXIS_Y + 0.82)
pen.via(60.0, COPIED_Y + 9.3, 1, 5)

# NCS CAPACITOR
# Over the right end of the nmos copied row; bottom plate on the ncs track below it, top
# plate out to the vss track on TopMetal1.
NCS_CAP_X, NCS_CAP_Y = 86.0, 14.3
pen.pcell("cmim", NCS_CAP_X, NCS_CAP_Y, w="9u", l="9u")
pen.via(NCS_CAP_X + 4.5, copied_tracks["ncs"], 4, 5)
pen.via(98.0, copied_tracks["vss"], 2, 6)
pen.box("tm1", NCS_CAP_X + 7.0, copied_tracks["vss"] - 0.9, 98.9, copied_tracks["vss"] + 0.9)

# PORT LABELS
pen.label(3, GROUP_X + 2.8, AXIS_Y, "vcp")
pen.label(3, 55.5, PMOS_ROW_Y + 14, "pg")
pen.label(3, 105.0, AXIS_Y + 14, "ng")
pen.label(1, 60.0, PMOS_ROW_Y - 0.33, "pfix")
pen.label(1, FIXED_X + 12.38, FIXED_Y - 0.33, "nfix")
pen.label(3, r1_x, PMOS_ROW_Y - 3, "r1")
pen.label(3, r2_x, PMOS_ROW_Y - 3, "r2")
pen.label(4, 30.0, AXIS_Y, "vdump")
pen.label(1, 60.0, PMOS_ROW_Y - 1.8, "vdd")
pen.label(1, 60.0, FIXED_Y - 1.8, "vss")

# switch nodes, named for the extracted netlist
pen.label(3, GROUP_X + 1.2, PMOS_ROW_Y - 3, "pcs")
pen.label(3, GROUP_X + 1.2, COPIED_Y + 12, "ncs")

if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--png")
    args = parser.parse_args()
    os.makedirs(os.path.dirname(args.gds) or ".", exist_ok=True)
    layout.write(args.gds)
    if args.png:
        import klayout.lay as lay

        view = lay.LayoutView()
        view.load_layout(args.gds)
        view.max_hier()
        view.set_config("background-color", "#ffffff")
        view.zoom_fit()
        view.save_image(args.png, 800, 720)
