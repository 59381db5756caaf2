import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path[:0] = [os.path.join(KIT, "python"), os.path.join(KIT, "python/pycell4klayout-api/source/python")]

import klayout.db as db

# The kit's PCell code imports pya, which is klayout.db outside the GUI.
sys.modules["pya"] = db
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25)}
METALS = ["m1", "m2", "m3", "m4", "m5"]
VIAS = ["via1", "via2", "via3", "via4"]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("cp_bias")


# DRAWING HELPERS

def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def horizontal(layer, x1, x2, y, width=0.3):
    box(layer, x1, y - width / 2, x2, y + width / 2)


def vertical(layer, x, y1, y2, width=0.3):
    box(layer, x - width / 2, y1, x + width / 2, y2)


def via(x, y, low, high):
    for level in range(low, high + 1):
        box(METALS[level - 1], x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    for level in range(low, high):
        box(VIAS[level - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def contact(x, y):
    box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def label(layer, text, x, y):
    top.shapes(layout.layer(*TEXT[layer])).insert(db.DText(text, db.DTrans(x, y)))


def ring(x1, y1, x2, y2, ptap, width=0.5):
    outer = (x1 - width, y1 - width, x2 + width, y2 + width)
    sides = [(outer[0], outer[1], outer[2], y1), (outer[0], y2, outer[2], outer[3]),
             (outer[0], y1, x1, y2), (x2, y1, outer[2], y2)]
    for side in sides:
        box("activ", *side)
        box("m1", *side)
        if ptap:
            box("psd", side[0] - 0.1, side[1] - 0.1, side[2] + 0.1, side[3] + 0.1)

    # contacts every 0.5 um
    middle = width / 2
    count = int((outer[2] - outer[0] - 0.4) / 0.5)
    start = (outer[0] + outer[2]) / 2 - count * 0.25
    for k in range(count + 1):
        contact(start + 0.5 * k, y1 - middle)
        contact(start + 0.5 * k, y2 + middle)
    count = int((y2 - y1 - 0.4) / 0.5)
    start = (y1 + y2) / 2 - count * 0.25
    for k in range(count + 1):
        contact(x1 - middle, start + 0.5 * k)
        contact(x2 + middle, start + 0.5 * k)


# DEVICES

class Device:
    def __init__(self, pcell, params, x, y, rotate=False):
        cell = layout.create_cell(pcell, "SG13_dev", params)
        trans = db.DCplxTrans(1.0, 90.0 if rotate else 0.0, False, x, y)
        top.insert(db.DCellInstArray(cell.cell_index(), trans))

        def boxes(layer):
            found = {s.bbox().to_dtype(layout.dbu).transformed(trans) for s in cell.each_shape(layout.layer(*layer))}
            return sorted(found, key=lambda b: (b.left, b.bottom))

        self.strips = [b for b in boxes(LAYERS["m1"]) if b.height() > 0.25 or b.width() > 0.25]
        self.gates = boxes(LAYERS["poly"])
        active = boxes(LAYERS["activ"]) or [cell.dbbox().transformed(trans)]
        self.bottom = min(b.bottom for b in active)
        self.top = max(b.top for b in active)

    def strip_x(self, k):
        return self.strips[k].center().x

    def rails(self, strips, y):
        for k in strips:
            strip = self.strips[k]
            box("m1", strip.left, y, strip.right, strip.bottom)

    def tie_dummy(self, finger, strip):
        gate = self.gates[finger]
        x = gate.center().x
        y = self.bottom - 0.56
        box("poly", gate.left, y - 0.2, gate.right, self.bottom)
        contact(x, y)
        rail = self.strips[strip]
        box("m1", min(rail.left, x - 0.13), y - 0.13, max(rail.right, x + 0.13), y + 0.13)


def nmos(w, l, ng, x, y):
    return Device("nmos", {"w": f"{w}u", "l": f"{l}u", "ng": ng}, x, y)


def pmos(w, l, ng, x, y, rotate=False):
    return Device("pmos", {"w": f"{w}u", "l": f"{l}u", "ng": ng}, x, y, rotate)


def gate_bar(gates, top_y, m1_from=None, m1_to=None):
    # The bar runs 0.4 um above the gate ends so that it clears the dummy gates it passes over.
    y = top_y + 0.6
    for gate in gates:
        box("poly", gate.left, top_y, gate.right, y)
        contact(gate.center().x, y)
    box("poly", gates[0].left, y - 0.2, gates[-1].right, y + 0.2)
    left = gates[0].center().x - 0.13 if m1_from is None else m1_from
    right = gates[-1].center().x + 0.13 if m1_to is None else m1_to
    box("m1", left, y - 0.13, right, y + 0.13)
    return y


# MATCHED NMOS ROW
# Fingers: dummy, xmo x4, xm1 x2, xmo x4, dummy, then xmn5 and a dummy at half width.
sinks = nmos(48, 2, 12, 0.0, 0.0)
xmn5_pair = nmos(4, 2, 2, 29.46, 2.0)
a_y = gate_bar(sinks.gates[1:11] + xmn5_pair.gates[:1], sinks.top, m1_to=31.5)
sinks.tie_dummy(0, 0)
sinks.tie_dummy(11, 12)
xmn5_pair.tie_dummy(1, 2)
sinks.rails([0, 1, 3, 5, 7, 9, 11, 12], -1.5)
xmn5_pair.rails([1, 2], -1.5)
ring(-1.0, -1.5, 36.0, 5.6, ptap=True)

# sink drains
for k in (2, 4, 8, 10):
    via(sinks.strip_x(k), 1.0, 1, 2)
horizontal("m2", sinks.strip_x(2), sinks.strip_x(10), 1.0)
via(sinks.strip_x(6), 3.0, 1, 3)
via(xmn5_pair.strip_x(0), 3.0, 1, 3)

# CASCODES AND DIODES
cascode_top = 24.6
xmoc = nmos(64, 1, 4, 3.0, cascode_top - 16)
xm1c = nmos(16, 1, 2, 10.0, cascode_top - 8)
xm2 = nmos(16, 1, 2, 15.0, cascode_top - 8)
xmn5c = nmos(4, 1, 1, 29.46, cascode_top - 4)
xmcn = nmos(2, 2, 1, 19.0, 9.0)
xmnf = nmos(2.5, 12, 1, 22.5, 9.0)
ring(-1.0, 7.1, 36.0, 26.0, ptap=True)

# Join the two rings in Metal1: LVS refuses a tap that meets its net only through the substrate.
box("m1", -1.5, 6.1, 36.5, 6.6)
box("psd", -1.6, 6.1, 36.6, 6.6)

vcn_bar_y = gate_bar(xmoc.gates + xm1c.gates, cascode_top)
gate_bar(xm2.gates, cascode_top, m1_to=17.6)
gate_bar(xmn5c.gates, cascode_top, m1_from=30.11, m1_to=30.49)

# o to the xmoc sources
for k in (0, 2, 4):
    via(xmoc.strip_x(k), 9.2, 1, 2)
horizontal("m2", xmoc.strip_x(0), xmoc.strip_x(4), 9.2)
via(5.91, 1.0, 2, 3)
via(5.91, 9.2, 2, 3)
vertical("m3", 5.91, 1.0, 9.2)

# isink out at the left edge
for k in (1, 3):
    via(xmoc.strip_x(k), 10.2, 1, 2)
horizontal("m2", -2.0, xmoc.strip_x(3), 10.2)
label("m2", "isink", -1.8, 10.2)

# m1 to the xm1c sources
for k in (0, 2):
    via(xm1c.strip_x(k), 17.2, 1, 2)
horizontal("m2", xm1c.strip_x(0), sinks.strip_x(6), 17.2)
via(sinks.strip_x(6), 17.2, 2, 3)
vertical("m3", sinks.strip_x(6), 3.0, 17.2)

# f1 to the xmn5c source
via(xmn5c.strip_x(0), 21.2, 1, 3)
vertical("m3", xmn5_pair.strip_x(0), 3.0, 21.2)

# a to the xm2 sources
for k in (0, 2):
    via(xm2.strip_x(k), 17.6, 1, 2)
horizontal("m2", xm2.strip_x(0), xm2.strip_x(2), 17.6)
via(xm2.strip_x(1), 17.6, 2, 3)
via(xm2.strip_x(1), a_y, 1, 3)
vertical("m3", xm2.strip_x(1), a_y, 17.6)
via(31.3, a_y, 1, 2)

# c from the xm2 drain
via(xm2.strip_x(1), 23.5, 1, 3)
vertical("m3", xm2.strip_x(1), 23.5, 32.0)
via(xm2.strip_x(1), 32.0, 2, 3)

# vcn track
vcn_y = 25.9
vcn_x = 7.57
via(vcn_x, vcn_bar_y, 1, 2)
vertical("m2", vcn_x, vcn_bar_y, vcn_y)
via(30.3, vcn_bar_y, 1, 2)
vertical("m2", 30.3, vcn_bar_y, vcn_y)
horizontal("m2", vcn_x, 30.3, vcn_y)
via(vcn_x, vcn_y, 2, 3)
via(xmcn.strip_x(1), vcn_y, 2, 3)
vertical("m3", xmcn.strip_x(1), 11.6, vcn_y)

# xmcn and xmnf diodes
xmcn_bar_y = gate_bar(xmcn.gates, xmcn.top, m1_from=19.71, m1_to=xmcn.strips[1].right)
box("m1", xmcn.strips[1].left, xmcn.top, xmcn.strips[1].right, xmcn_bar_y + 0.13)
via(xmcn.strip_x(1), xmcn_bar_y, 1, 3)
xmnf_bar_y = gate_bar(xmnf.gates, xmnf.top, m1_from=23.2, m1_to=xmnf.strips[1].right)
box("m1", xmnf.strips[1].left, xmnf.top, xmnf.strips[1].right, xmnf_bar_y + 0.13)
via(xmnf.strip_x(1), xmnf_bar_y, 1, 3)
xmcn.rails([0], 7.1)
xmnf.rails([0], 7.1)

# b track
b_y = 26.7
via(xm1c.strip_x(1), 18.2, 1, 3)
vertical("m3", xm1c.strip_x(1), 18.2, b_y)
via(xm1c.strip_x(1), b_y, 2, 3)
via(17.4, vcn_bar_y, 1, 3)
vertical("m3", 17.4, vcn_bar_y, b_y)
via(17.4, b_y, 2, 3)
horizontal("m2", 10.33, 41.1, b_y)

# PMOS MIRROR
# Fingers: dummy, xmp1 | xmp2, xmp3, xmp3, xmp2 | xmp1, dummy | xmp4, dummy.
mirror_y = 30.0
mirror_left = pmos(16, 1, 2, 1.0, mirror_y)
mirror_middle = pmos(32, 1, 4, 4.66, mirror_y)
mirror_right = pmos(16, 1, 2, 11.08, mirror_y)
xmp4_pair = pmos(8, 1, 2, 14.74, mirror_y + 4)
box("psd", 0.82, mirror_y - 0.3, 17.98, mirror_y + 8.3)
c_y = gate_bar(mirror_left.gates[1:] + mirror_middle.gates + mirror_right.gates[:1] + xmp4_pair.gates[:1], mirror_y + 8)
mirror_left.tie_dummy(0, 0)
mirror_right.tie_dummy(1, 2)
xmp4_pair.tie_dummy(1, 2)
mirror_left.rails([0, 1], 28.5)
mirror_middle.rails([1, 3], 28.5)
mirror_right.rails([1, 2], 28.5)
xmp4_pair.rails([1, 2], 28.5)
ring(0.0, 28.5, 18.8, 39.5, ptap=False)

# mirror drains
for k in (0, 4):
    via(mirror_middle.strip_x(k), 31.0, 1, 2)
horizontal("m2", mirror_middle.strip_x(0), mirror_middle.strip_x(4), 31.0)
via(mirror_middle.strip_x(4), 31.0, 2, 3)
via(mirror_middle.strip_x(4), b_y, 2, 3)
vertical("m3", mirror_middle.strip_x(4), b_y, 31.0)

via(mirror_left.strip_x(2), 32.0, 1, 3)
via(mirror_right.strip_x(0), 32.0, 1, 2)
horizontal("m2", mirror_left.strip_x(2), xm2.strip_x(1), 32.0)
via(mirror_left.strip_x(2), c_y, 1, 3)
vertical("m3", mirror_left.strip_x(2), 32.0, c_y)

via(mirror_middle.strip_x(2), 33.0, 1, 3)
vertical("m3", vcn_x, vcn_y, 33.0)

nfix_y = 36.5
via(xmp4_pair.strip_x(0), nfix_y, 1, 2)
horizontal("m2", xmp4_pair.strip_x(0), xmnf.strip_x(1), nfix_y)
via(xmnf.strip_x(1), nfix_y, 2, 3)
vertical("m3", xmnf.strip_x(1), xmnf_bar_y, nfix_y)
label("m2", "nfix", 20.0, nfix_y)

# XMPF AND START-UP
# xmpf lies on its side: source strip below, drain strip above.
xms = pmos(0.15, 10, 1, 22.0, 30.0)
xmpf = pmos(12, 2.1, 1, 34.0, 33.0, rotate=True)
ring(20.3, 28.5, 35.5, 39.5, ptap=False)

# rings joined in Metal1
box("m1", 19.3, 28.0, 19.8, 40.0)
box("nwell", -1.0, 27.5, 36.5, 40.5)

# xmpf diode and source
drain = xmpf.strips[1]
box("poly", 34.0, 33.34, 34.9, 35.44)
contact(34.6, 34.39)
box("m1", 34.45, 34.24, 34.75, drain.top)
box("m1", drain.left, drain.bottom, 34.75, drain.top)
box("m1", 22.07, 28.5, 22.3, xmpf.strips[0].top)

# pfix
via(xmn5c.strip_x(1), 22.0, 1, 3)
via(xmn5c.strip_x(1), drain.center().y, 1, 3)
vertical("m3", xmn5c.strip_x(1), 22.0, drain.center().y)
label("m3", "pfix", xmn5c.strip_x(1), 30.0)

# xms gate to vss, drain to b
box("poly", 26.85, 30.3, 27.15, 31.15)
contact(27.0, 31.0)
via(27.0, 31.0, 1, 2)
horizontal("m2", 27.0, 36.25, 31.0)
via(36.25, 31.0, 2, 3)
via(36.25, 20.0, 1, 3)
vertical("m3", 36.25, 20.0, 31.0)
via(xms.strip_x(1), xms.strips[1].center().y, 1, 3)
via(xms.strip_x(1), b_y, 2, 3)
vertical("m3", xms.strip_x(1), b_y, xms.strips[1].center().y)

# RESISTOR
# xr1 as two 35 um pieces in series: a at the foot of the first, vss at the foot of the second.
resistor_y = 4.88
for x in (38.0, 39.5):
    Device("rppd", {"w": "0.5u", "l": "35u"}, x, resistor_y)
box("m1", 38.02, resistor_y + 35.13, 39.98, resistor_y + 35.43)
via(38.25, a_y, 1, 2)
horizontal("m2", 31.3, 38.25, a_y)
box("m1", 39.6, -2.0, 39.9, a_y + 0.15)
box("m1", 36.0, -2.0, 47.0, -1.5)

# CAPACITOR
# The top plate (TopMetal1) reaches b through a Metal5 island beside the bottom plate.
Device("cmim", {"w": "36.5u", "l": "36.5u"}, 43.2, 2.0)
via(41.1, b_y, 2, 5)
box("m5", 40.79, b_y - 0.31, 41.41, b_y + 0.31)
box("topvia1", 40.89, b_y - 0.21, 41.31, b_y + 0.21)
box("topmetal1", 40.28, b_y - 0.82, 43.5, b_y + 0.82)
box("m5", 45.5, -2.0, 46.5, 2.0)
via(46.0, -1.75, 1, 5)

label("m1", "vss", -1.25, -1.0)
label("m1", "vdd", -0.25, 34.0)

if __name__ == "__main__":
    gds = sys.argv[1]
    os.makedirs(os.path.dirname(gds) or ".", exist_ok=True)
    layout.write(gds)

    # picture
    if "--png" in sys.argv:
        import klayout.lay as lay

        view = lay.LayoutView()
        view.load_layout(gds, False)
        view.load_layer_props(os.path.join(KIT, "tech/sg13g2.lyp"))
        view.set_config("background-color", "#ffffff")
        view.max_hier()
        view.zoom_fit()
        view.save_image(sys.argv[sys.argv.index("--png") + 1], 800, 420)
