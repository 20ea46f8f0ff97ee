# sb_core layout: OTA, replica and sink bank from the kit's PCells, written to build/gds/sb_core.gds

import os

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
    "Metal1.pin": (8, 2), "Metal2.pin": (10, 2), "Metal3.pin": (30, 2),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25), "Metal3.text": (30, 25),
}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("sb_core")
cells = {}


def um(value):
    return int(round(value * 1000))


def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(
        pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(name, "SG13_dev", params)
        if cells[key] is None:
            raise RuntimeError(f"no PCell {name} in SG13_dev; is KLAYOUT_PATH set to the kit's klayout folder?")
    return cells[key]


def place(cell, x, y):
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(pya.Point(um(x), um(y)))))


def via(x, y, bottom, upper, columns=1, rows=1):
    place(pcell("via_stack", b_layer=bottom, t_layer=upper, vn_columns=columns, vn_rows=rows), x, y)


def pin(layer, name, x, y, width=0.3, height=0.3):
    rect(layer + ".pin", x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    for purpose in (".pin", ".text"):
        top.shapes(layout.layer(*LAYERS[layer + purpose])).insert(pya.Text(name, pya.Trans(pya.Point(um(x), um(y)))))


class Mos:
    """One kit transistor placed with its active area's lower left corner at (x, y)."""

    def __init__(self, kind, width, length, fingers, x, y):
        self.length = length
        self.finger = width / fingers
        self.fingers = fingers
        self.x = x
        self.y = y
        place(pcell(kind, w=f"{width:g}u", l=f"{length:g}u", ng=fingers), x, y)

    def stripe(self, index):
        """Centre of source or drain stripe index (even: source, odd: drain)."""
        return self.x + 0.15 + index * (self.length + 0.38)

    def top(self):
        return self.y + self.finger

    def gate_span(self):
        return self.x + 0.34, self.x + 0.34 + (self.fingers - 1) * (self.length + 0.38) + self.length

    def strap(self, side, left=None, right=None):
        """Poly strap joining every finger beyond one end of the active area; returns the strap's centre line."""
        first, last = self.gate_span()
        left = first if left is None else left
        right = last if right is None else right
        if side == "bottom":
            rect("GatPoly", left, self.y - 0.74, right, self.y - 0.14)
            return self.y - 0.46
        rect("GatPoly", left, self.top() + 0.14, right, self.top() + 0.74)
        return self.top() + 0.46

    def extend(self, index, to):
        """Metal1 stripe carried from the active area to a bar or rail at height to."""
        centre = self.stripe(index)
        edge = self.y if to < self.y else self.top()
        rect("Metal1", centre - 0.08, edge, centre + 0.08, to)


def gate_contact(x, y):
    # the contact's own Metal1 is under the minimum area (M1.d)
    via(x, y, "GatPoly", "Metal1")
    rect("Metal1", x - 0.2, y - 0.13, x + 0.2, y + 0.13)
    via(x, y, "Metal1", "Metal2")


# sink row
PITCH = 24.0
SLOTS = ["dummy"] + [f"col{k}" for k in range(8)] + ["replica"] + [f"col{k}" for k in range(8, 16)] + ["dummy"]
ROW_TOP = 23.2
GATE_LINE = (9.5, 10.0)
REPLICA_X = SLOTS.index("replica") * PITCH

# vss rail along the row: Metal1 under the sources, with Metal4 and Metal5 straps over M2b
LAYERS.update({"Metal4": (50, 0), "Metal5.pin": (67, 2), "Metal5.text": (67, 25)})
RAIL_TOP = 1.2
STRAP_TOP = 8.0
rect("Metal1", 0, 0, len(SLOTS) * PITCH, RAIL_TOP)
for layer in ("Metal4", "Metal5"):
    rect(layer, 0, 0, len(SLOTS) * PITCH, STRAP_TOP)

for slot, role in enumerate(SLOTS):
    x = slot * PITCH
    column = x + 12.0
    place(pcell("ptap1", w="22u", l="0.6u"), x + 1.0, 0.3)

    # rail to straps: the same three stacks in every slot, around the places where the replica's
    # slot has rep on Metal2 (12 um in) and vg on Metal3 (6 um in), and clear of the tie strap
    for offset, columns in ((3.72, 8), (9.05, 12), (14.5, 10)):
        via(x + offset, RAIL_TOP / 2, "Metal1", "Metal5", columns=columns, rows=3)

    # M2b, M2a and M1 from the rail up
    m2b = Mos("nmos", 8, 10, 2, x + 1.47, 2.6)
    m2a = Mos("nmos", 8, 10, 2, x + 1.47, 8.34)
    m1 = Mos("nmos", 16, 2, 2, x + 9.47, 14.04)

    # gates: short straps on the slot's centre line and a Metal2 riser, because poly over
    # the field costs about five times the capacitance of Metal2
    pads = [device.strap("bottom", left=column - 0.7, right=column + 0.7) for device in (m2b, m2a, m1)]
    for pad in pads:
        gate_contact(column, pad)

    # M2b source to the rail, series nodes on Metal1 bars
    for index in (0, 2):
        m2b.extend(index, 0.8)
        m2a.extend(index, 7.2)
        m1.extend(index, 12.9)
    rect("Metal1", x + 1.54, 7.2, x + 22.46, 7.5)
    m2b.extend(1, 7.5)
    rect("Metal1", x + 9.54, 12.9, x + 14.46, 13.2)
    m2a.extend(1, 13.2)

    # substrate tie beside M1, strapped to the rail on Metal2
    place(pcell("ptap1", w="1u", l="6u"), x + 16.5, 15.0)
    via(x + 17.0, 18.0, "Metal1", "Metal2")
    via(x + 17.0, 0.6, "Metal1", "Metal2")
    rect("Metal2", x + 16.85, 0.5, x + 17.15, 18.1)

    # drain of M1
    via(column, 21.8, "Metal1", "Metal2")
    if role.startswith("col"):
        rect("Metal2", column - 0.15, pads[0] - 0.1, column + 0.15, pads[-1] + 0.1)
        via(column, sum(GATE_LINE) / 2, "Metal2", "Metal3")
        rect("Metal2", column - 0.15, 21.7, column + 0.15, ROW_TOP)
        pin("Metal2", role, column, ROW_TOP - 0.25, height=0.5)
    elif role == "replica":
        # the riser runs on to the drain, and down to the OTA as rep
        rect("Metal2", column - 0.15, -1.1, column + 0.15, 21.9)
    else:
        # dummy: drain, gates and source on vss
        rect("Metal2", column - 0.15, pads[0] - 0.1, column + 0.15, 22.7)
        rect("Metal2", column - 0.15, 22.4, x + 17.15, 22.7)
        rect("Metal2", x + 16.85, 18.0, x + 17.15, 22.7)

# ties to the macro's vss over both dummies and the replica
for slot in (0, SLOTS.index("replica"), len(SLOTS) - 1):
    pin("Metal5", "vss", slot * PITCH + 12.0, STRAP_TOP / 2, width=4.0, height=STRAP_TOP - 1.0)

# gate line across the sinks
rect("Metal3", PITCH + 11.7, GATE_LINE[0], 17 * PITCH + 12.3, GATE_LINE[1])

# OTA under the row
# rep and vg come down from the replica slot on Metal3
REP_X = REPLICA_X + 12.0
VG_X = REPLICA_X + 6.0
D1_X = 200.0
N1_X = 225.0
via(REP_X, -1.0, "Metal2", "Metal3")
rect("Metal3", REP_X - 0.25, -1.1, REP_X + 0.25, -14.56)
rect("Metal3", VG_X - 0.25, GATE_LINE[1], VG_X + 0.25, -3.64)
pin("Metal3", "rep", REP_X, -2.0)
pin("Metal3", "vg", VG_X, -2.0)

# input pair, common centroid: four 20/2 instances of each side in the order ABBAABBA,
# A being M1 (gate on vg, drain d1) and B being M2 (gate on rep, drain n1)
PAIR_X = 192.5
pair = []
for k, side in enumerate("ABBAABBA"):
    device = Mos("nmos", 20, 2, 2, PAIR_X + k * 6.56, -14.0)
    pair.append((side, device))
    if side == "A":
        gate_contact(device.stripe(1), device.strap("top"))
    else:
        gate_contact(device.stripe(1), device.strap("bottom"))
a_drains = [device.stripe(1) for side, device in pair if side == "A"]
b_drains = [device.stripe(1) for side, device in pair if side == "B"]
tails = [device.stripe(index) for _, device in pair for index in (0, 2)]

# tail M5
m5 = Mos("nmos", 16, 2, 4, 247.0, -14.0)
gate_contact(m5.stripe(1), m5.strap("bottom"))
for index in (0, 2, 4):
    m5.extend(index, -16.5)
rect("Metal2", m5.stripe(1) - 0.15, -14.46, m5.stripe(1) + 0.15, -17.54)

# pair buses on Metal2: gates at the straps, drains and tail across the active area
BUS = 0.2
rect("Metal2", a_drains[0] - 0.3, -3.54 - 0.15, a_drains[-1] + 0.3, -3.54 + 0.15)
via(VG_X, -3.54, "Metal2", "Metal3")
rect("Metal2", b_drains[0] - 0.3, -14.46 - 0.15, b_drains[-1] + 0.3, -14.46 + 0.15)
via(REP_X, -14.46, "Metal2", "Metal3")
for level, drains in ((-9.0, a_drains), (-6.5, b_drains)):
    rect("Metal2", drains[0] - 0.3, level - BUS, drains[-1] + 0.3, level + BUS)
    for drain in drains:
        via(drain, level, "Metal1", "Metal2")
for tail in tails + [m5.stripe(1), m5.stripe(3)]:
    via(tail, -12.5, "Metal1", "Metal2")
rect("Metal2", tails[0] - 0.3, -12.5 - BUS, m5.stripe(3) + 0.3, -12.5 + BUS)

# vss rail of the OTA, tied to the bank's rail
rect("Metal1", 175.0, -17.0, 262.0, -16.0)
for tie_x in (180.0, 205.0, 230.0):
    place(pcell("ptap1", w="20u", l="0.6u"), tie_x, -16.8)
rect("Metal1", 176.0, -17.0, 177.0, 0.0)
pin("Metal1", "vss", 176.5, -8.0)

# output sink M7, gate strap on the nbias bus
m7 = Mos("nmos", 128, 2, 32, 180.36, -22.0)
nbias_y = m7.strap("top")
for index in range(1, 32, 2):
    gate_contact(m7.stripe(index), nbias_y)
    via(m7.stripe(index), -20.0, "Metal1", "Metal2")
for index in range(0, 33, 2):
    m7.extend(index, -16.5)
rect("Metal2", m7.stripe(1) - 0.3, nbias_y - 0.15, m7.stripe(31) + 0.3, nbias_y + 0.15)
rect("Metal2", m7.stripe(1) - 0.3, -20.0 - BUS, m7.stripe(31) + 0.3, -20.0 + BUS)
pin("Metal2", "nbias", m7.stripe(1), nbias_y)

# PMOS row in one well: mirror M3, M4 and output M6, straps on top
rect("NWell", 183.5, -35.0, 263.0, -24.6)
m3 = Mos("pmos", 16, 2, 4, 185.0, -30.0)
m4 = Mos("pmos", 16, 2, 4, 197.0, -30.0)
m6 = Mos("pmos", 148, 1, 37, 210.0, -30.0)
for device in (m3, m4, m6):
    strap_y = device.strap("top")
    for index in range(1, device.fingers + 1, 2):
        if index < device.fingers:
            gate_contact(device.stripe(index), strap_y)
        via(device.stripe(index), -28.0, "Metal1", "Metal2")
    for index in range(0, device.fingers + 1, 2):
        device.extend(index, -32.0)

# d1: M3 diode and both mirror gates
rect("Metal2", m3.stripe(1) - 0.3, strap_y - 0.15, m4.stripe(3) + 0.3, strap_y + 0.15)
rect("Metal2", m3.stripe(1) - 0.3, -28.0 - BUS, m3.stripe(3) + 0.3, -28.0 + BUS)
rect("Metal2", m3.stripe(1) - 0.15, -28.0, m3.stripe(1) + 0.15, strap_y)

# n1: M4 drain, M6 gate and the nulling resistor
rect("Metal2", m4.stripe(1) - 0.3, -28.0 - BUS, 208.65, -28.0 + BUS)
rect("Metal2", 208.35, -28.0 - BUS, 208.65, strap_y + 0.15)
rect("Metal2", 208.35, strap_y - 0.15, 265.15, strap_y + 0.15)

# out: M6 drains
rect("Metal2", m6.stripe(1) - 0.3, -28.0 - BUS, m6.stripe(37) + 0.3, -28.0 + BUS)

# vdd rail with well ties
rect("Metal1", 183.5, -34.6, 263.0, -31.6)
for tie_x in range(186, 260, 10):
    place(pcell("ntap1", w="4u", l="1u"), tie_x, -33.6)
pin("Metal1", "vdd", 184.5, -33.1)

# Metal3 between the pair and the PMOS row
for x, upper, lower in ((D1_X, -9.0, strap_y), (N1_X, -6.5, strap_y), (250.0, -20.0, -28.0)):
    rect("Metal3", x - 0.25, upper + 0.1, x + 0.25, lower - 0.1)
    via(x, upper, "Metal2", "Metal3")
    via(x, lower, "Metal2", "Metal3")
pin("Metal3", "out", 250.0, -24.0)

# nulling resistor, n1 at the top and cz at the bottom
place(pcell("rppd", w="1u", l="8u", b=0), 264.5, -33.82)
via(265.0, strap_y, "Metal1", "Metal2")
rect("Metal1", 264.6, -36.5, 265.4, -34.0)
place(pcell("via_stack", b_layer="Metal1", t_layer="TopMetal1", vn_columns=2, vn_rows=2, vt1_columns=1, vt1_rows=1),
      265.0, -36.0)

# Miller capacitor: two 50 x 100 um MIMs in parallel, because one MIM may not exceed 5625 um2
for mim_x in (282.0, 334.0):
    place(pcell("cmim", w="50u", l="100u"), mim_x, -127.0)
rect("Metal5", 332.0, -127.6, 334.0, -26.4)
rect("TopMetal1", 264.2, -37.0, 384.0, -35.0)
rect("Metal5", 276.0, -29.0, 282.0, -27.0)
rect("Metal3", 249.75, -28.25, 278.5, -27.75)
via(278.0, -28.0, "Metal3", "Metal5", 2, 2)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/sb_core.gds")
