# sb_core layout: OTA, replica filter, replica and sink bank from the kit's PCells, to build/gds/sb_core.gds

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


def place(cell, x, y, rotation=0, mirror=False):
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(rotation, mirror, um(x), um(y))))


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


def hwire(layer, x1, x2, y, width=0.3):
    rect(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(layer, x, y1, y2, width=0.3):
    rect(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def drop(x, y):
    """Metal1 to Metal3 on one spot; the Metal2 pad keeps the M2.d minimum area."""
    via(x, y, "Metal1", "Metal2")
    via(x, y, "Metal2", "Metal3")
    rect("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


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
        # the riser runs on to the drain, and down to the filter as rep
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
REP_X = REPLICA_X + 12.0
VG_X = REPLICA_X + 6.0

# vss trunk across the OTA, tied to the row's rail only by the link in col6's slot
TRUNK = (-41.0, -39.0)
rect("Metal1", 175.0, TRUNK[0], 455.0, TRUNK[1])
for tie_x in range(178, 440, 22):
    place(pcell("ptap1", w="20u", l="0.6u"), tie_x, -40.3)
place(pcell("ptap1", w="12u", l="0.6u"), 442.0, -40.3)
rect("Metal1", 176.0, TRUNK[1], 177.0, 0.0)
pin("Metal1", "vss", 176.5, -8.0)

# input pair, common centroid: four 40/4 instances of each side, ABBA over BAAB, so both
# sides share one centroid in x and y. A is M1 (gate vg, drain f1) and B is M2 (gate flt,
# drain f2). The lower row is the upper one turned by 180 degrees, with A and B swapped, so
# both sides have the same buses, stubs and contacts.
PAIR_PITCH = 19.0
PAIR_X = REP_X - (3 * PAIR_PITCH + 17.82) / 2
PAIR_END = PAIR_X + 3 * PAIR_PITCH + 17.82
PAIR_ROWS = [(-15.0, "ABBA", {"f1": -7.5, "f2": -10.0, "tail": -12.5}),
             (-29.0, "BAAB", {"tail": -21.5, "f1": -24.0, "f2": -26.5})]
VG_LINE, INP_LINE = -16.25, -17.75
TAIL_X, F1_X, F2_X = PAIR_X - 1.0, PAIR_END + 1.0, PAIR_END + 2.5
gates = {"A": [], "B": []}
for row, (y, order, buses) in enumerate(PAIR_ROWS):
    for k, side in enumerate(order):
        device = Mos("nmos", 40, 4, 4, PAIR_X + k * PAIR_PITCH, y)
        drain = "f1" if side == "A" else "f2"
        for index in (1, 3):
            via(device.stripe(index), buses[drain], "Metal1", "Metal2")
        for index in (0, 2, 4):
            via(device.stripe(index), buses["tail"], "Metal1", "Metal2")

        # gates meet in the channel between the rows, A on the vg line and B on the flt line
        contact_x = device.stripe(1) if row == 0 else device.stripe(3)
        contact_y = device.strap("bottom") if row == 0 else device.strap("top")
        line = VG_LINE if side == "A" else INP_LINE
        gate_contact(contact_x, contact_y)
        vwire("Metal2", contact_x, contact_y, line)
        via(contact_x, line, "Metal2", "Metal3")
        gates[side].append(contact_x)
    hwire("Metal2", TAIL_X, PAIR_END - 0.15, buses["tail"], 0.4)
for side, line in (("A", VG_LINE), ("B", INP_LINE)):
    hwire("Metal3", min(gates[side]), max(gates[side]), line)

# vg from the gate line; rep leaves for the filter on Metal2, and flt comes back on Metal4 and
# drops onto the B line, crossing the vg line
rect("Metal3", VG_X - 0.25, GATE_LINE[1], VG_X + 0.25, VG_LINE)
REP_Y = -1.0
FLT_Y = -2.6
vwire("Metal4", REP_X, FLT_Y, INP_LINE, 0.5)
via(REP_X, INP_LINE, "Metal3", "Metal4")
pin("Metal3", "vg", VG_X, -2.0)

# pair drains run on to the folding devices; the rows meet on Metal3 past the pair's end
for net, column in (("f1", F1_X), ("f2", F2_X)):
    for y, _, buses in PAIR_ROWS:
        via(column, buses[net], "Metal2", "Metal3")
    vwire("Metal3", column, PAIR_ROWS[0][2][net], PAIR_ROWS[1][2][net])

# substrate tie over the pair, joined to the trunk beside it
place(pcell("ptap1", w=f"{PAIR_END - PAIR_X:.2f}u", l="0.6u"), PAIR_X, -3.9)
hwire("Metal1", 188.5, PAIR_X + 1.0, -3.6, 0.26)
vwire("Metal1", 188.5, -3.6, TRUNK[1], 1.0)

# tail M5 under the pair
m5 = Mos("nmos", 32, 2, 8, REP_X - 9.67, -37.0)
for index in range(0, 9, 2):
    m5.extend(index, TRUNK[1])
for index in range(1, 8, 2):
    via(m5.stripe(index), -35.0, "Metal1", "Metal2")
hwire("Metal2", TAIL_X, m5.stripe(7), -35.0, 0.4)
vwire("Metal3", TAIL_X, PAIR_ROWS[0][2]["tail"], -35.0)
for y in (PAIR_ROWS[0][2]["tail"], PAIR_ROWS[1][2]["tail"], -35.0):
    via(TAIL_X, y, "Metal2", "Metal3")

# nbias: M5's gate bus, on to M10 and M12 below the trunk
NBIAS_X = 307.5
nbias_y = m5.strap("top")
for index in range(1, 8, 2):
    gate_contact(m5.stripe(index), nbias_y)
hwire("Metal2", m5.stripe(1), NBIAS_X, nbias_y)
pin("Metal2", "nbias", m5.stripe(1), nbias_y)

# PMOS well: folding sources M3 and M4, bias diodes M11 and M13, output source M7, cascodes
rect("NWell", 268.0, -33.5, 396.5, -2.4)
rect("Metal1", 268.5, -4.2, 455.0, -2.8)
for tie_x in range(270, 392, 12):
    place(pcell("ntap1", w="4u", l="1u"), tie_x, -4.0)
pin("Metal1", "vdd", 269.5, -3.5)
VDD_Y = -3.5
for tie_x in (272.0, 284.0, 296.0):
    place(pcell("ntap1", w="4u", l="1u"), tie_x, -33.2)
rect("Metal1", 268.5, -33.2, 300.0, -32.2)
vwire("Metal1", 268.9, VDD_Y, -32.7, 0.6)

# M3 and M4 as two 16/8 halves each, ABBA, on the pair's drain buses
fold = []
for k, side in enumerate("ABBA"):
    device = Mos("pmos", 16, 8, 1, 270.0 + 9.7 * k, -21.0)
    device.extend(0, VDD_Y)
    via(device.stripe(1), PAIR_ROWS[0][2]["f1" if side == "A" else "f2"], "Metal1", "Metal2")
    pd_y = device.strap("bottom")
    gate_contact(device.x + 4.34, pd_y)
    fold.append(device)
for net in ("f1", "f2"):
    hwire("Metal2", PAIR_X + 4.23, fold[-1].stripe(1), PAIR_ROWS[0][2][net], 0.4)

# M11, the pd diode
m11 = Mos("pmos", 15, 4, 2, 310.0, -12.5)
for index in (0, 2):
    m11.extend(index, VDD_Y)
PD_X = m11.stripe(1)
via(PD_X, -8.75, "Metal1", "Metal2")
gate_contact(PD_X, m11.strap("bottom"))
vwire("Metal2", PD_X, -8.75, pd_y)
hwire("Metal2", fold[0].x + 4.34, PD_X, pd_y)

# M13, the pc diode
m13 = Mos("pmos", 2, 4, 1, 321.0, -7.0)
m13.extend(0, VDD_Y)
PC_X = m13.stripe(1)
via(PC_X, -6.0, "Metal1", "Metal2")
pc_top = m13.strap("bottom")
gate_contact(m13.x + 2.34, pc_top)
vwire("Metal2", PC_X, -6.0, pc_top)
hwire("Metal2", m13.x + 2.34, PC_X, pc_top)

# M7, the output source
OUT_X = 394.5
m7 = Mos("pmos", 112, 4, 14, 331.0, -13.0)
pg_y = m7.strap("bottom")
for index in range(0, 15, 2):
    m7.extend(index, VDD_Y)
for index in range(1, 14, 2):
    via(m7.stripe(index), -9.0, "Metal1", "Metal2")
    gate_contact(m7.stripe(index), pg_y)
hwire("Metal2", m7.stripe(1), OUT_X, -9.0, 0.4)

# cascodes M3c and M4c on the lower pair row's drain buses
CASCODE_BUSES = {"d1": -28.5, "n1": -30.5}
m3c = Mos("pmos", 16, 1, 2, 284.3, -31.0)
m4c = Mos("pmos", 16, 1, 2, 290.6, -31.0)
for device, source, drain in ((m3c, "f1", "d1"), (m4c, "f2", "n1")):
    for index in (0, 2):
        via(device.stripe(index), PAIR_ROWS[1][2][source], "Metal1", "Metal2")
    via(device.stripe(1), CASCODE_BUSES[drain], "Metal1", "Metal2")
    pc_y = device.strap("bottom")
    gate_contact(device.stripe(1), pc_y)
for net in ("f1", "f2"):
    hwire("Metal2", PAIR_X + 4.23, m4c.stripe(2), PAIR_ROWS[1][2][net], 0.4)
hwire("Metal2", m3c.stripe(1), PC_X, pc_y)

# NMOS mirror below the trunk: each side is its rppd then its device, the same
# way round, so both sides see the same wiring
MIRROR_PITCH = 17.5
mirror = []
for k in range(2):
    x = 279.0 + k * MIRROR_PITCH
    device = Mos("nmos", 9, 4, 1, x, -52.0)
    place(pcell("rppd", w="1u", l="11.345u", b=5, ps="0.7u"), x - 1.0, -43.8, rotation=2)
    hwire("Metal1", x - 1.5, device.stripe(0), -43.52)
    vwire("Metal1", x - 10.0, -43.52, TRUNK[0], 0.5)
    mirror.append(device)
m8, m9 = mirror
D1_X, N1_X = m8.stripe(1), m9.stripe(1)
mirror_y = m8.strap("bottom")
m9.strap("bottom")
for device in mirror:
    gate_contact(device.x + 2.34, mirror_y)
hwire("Metal2", m8.x + 2.34, m9.x + 2.34, mirror_y)
via(D1_X, -45.0, "Metal1", "Metal2")
vwire("Metal2", D1_X, -45.0, mirror_y)
via(D1_X, -45.0, "Metal2", "Metal3")
drop(N1_X, -45.0)
hwire("Metal2", D1_X, m3c.stripe(1), CASCODE_BUSES["d1"], 0.4)
hwire("Metal2", m4c.stripe(1), N1_X, CASCODE_BUSES["n1"], 0.4)
for column, net in ((D1_X, "d1"), (N1_X, "n1")):
    via(column, CASCODE_BUSES[net], "Metal2", "Metal3")
vwire("Metal3", D1_X, CASCODE_BUSES["d1"], -45.0)
vwire("Metal3", N1_X, CASCODE_BUSES["n1"], -55.0)

# M10 (pd) and M12 (pc) from nbias
m10 = Mos("nmos", 27, 4, 3, 310.0, -52.0)
m12 = Mos("nmos", 8, 4, 1, 326.0, -52.0)
for device in (m10, m12):
    device.extend(0, TRUNK[0])
m10.extend(2, TRUNK[0])
for index in (1, 3):
    via(m10.stripe(index), -47.5, "Metal1", "Metal2")
hwire("Metal2", PD_X, m10.stripe(3), -47.5, 0.4)
m10.strap("bottom")
m12.strap("bottom")
for x in (m10.stripe(1), m10.stripe(2), m12.x + 2.34):
    gate_contact(x, mirror_y)
hwire("Metal2", NBIAS_X, m12.x + 2.34, mirror_y)
vwire("Metal3", NBIAS_X, nbias_y, mirror_y)
for y in (nbias_y, mirror_y):
    via(NBIAS_X, y, "Metal2", "Metal3")
via(m12.stripe(1), -46.0, "Metal1", "Metal2")
hwire("Metal2", PC_X, m12.stripe(1), -46.0)

# pd and pc down from the well on Metal3
vwire("Metal3", PD_X, -17.0, -47.5)
via(PD_X, -17.0, "Metal2", "Metal4", 2, 2)
via(PD_X, -47.5, "Metal2", "Metal3")
vwire("Metal3", PC_X, pc_top, -46.0)
for y in (pc_top, pc_y, -46.0):
    via(PC_X, y, "Metal2", "Metal3")

# M6, the output driver, gate on n1
m6 = Mos("nmos", 24, 1, 4, 380.0, -49.0)
for index in (0, 2, 4):
    m6.extend(index, TRUNK[0])
n1_gate_y = m6.strap("bottom")
for index in (1, 3):
    via(m6.stripe(index), -45.0, "Metal1", "Metal2")
    gate_contact(m6.stripe(index), n1_gate_y)
hwire("Metal2", m6.stripe(1), OUT_X, -45.0, 0.4)
hwire("Metal2", m6.stripe(1), m6.stripe(3), n1_gate_y)
N1_Y = -55.0
via(N1_X, N1_Y, "Metal2", "Metal3")
hwire("Metal2", N1_X, 383.0, N1_Y)
vwire("Metal2", 383.0, N1_Y, n1_gate_y)

# nulling resistor Rz, n1 at the top and cz at the bottom
RZ_X = 370.0
place(pcell("rppd", w="1u", l="2u", b=0), RZ_X, -59.0)
via(RZ_X + 0.5, -56.72, "Metal1", "Metal2")
vwire("Metal2", RZ_X + 0.5, N1_Y, -56.72)
vwire("Metal1", RZ_X + 0.5, -59.28, -61.0, 0.5)

# out: the Metal3 vertical joining M7's and M6's drains, down to the Miller capacitor
vwire("Metal3", OUT_X, -9.0, -61.5)
for y in (-9.0, -45.0):
    via(OUT_X, y, "Metal2", "Metal3")
via(OUT_X, -61.5, "Metal3", "Metal5", 2, 2)
pin("Metal3", "out", OUT_X, -30.0)

# start-up corner: filter resistor Rf with the switch across it, bypass resistor and inverter
# Both rhigh resistors hang from their contacts below the vdd rail.
place(pcell("rhigh", w="0.5u", l="27.235u", b=11, ps="0.7u"), 398.5, -6.3, mirror=True)
place(pcell("rhigh", w="0.5u", l="29.585u", b=21, ps="0.7u"), 414.5, -6.3, mirror=True)
RES_Y = -6.02
RF_PD_X, RF_PG_X = 398.75, 411.95
VDD_RES_X, BYP_RES_X = 414.75, 439.95
PG_X = 413.3
vwire("Metal1", VDD_RES_X, RES_Y, VDD_Y, 0.46)

# pg: M7's gates, Rf, the switch and Cf
via(RF_PG_X, RES_Y, "Metal1", "Metal2")
vwire("Metal2", RF_PG_X, RES_Y, pg_y)
hwire("Metal2", m7.stripe(1), PG_X, pg_y)
vwire("Metal3", PG_X, pg_y, -61.0)

# pd to Rf and the switch on Metal4
PD_Y = -17.0
switch_x = 403.0
via(RF_PD_X, RES_Y, "Metal1", "Metal4", 2, 2)
vwire("Metal4", RF_PD_X, RES_Y, PD_Y, 0.6)
hwire("Metal4", PD_X, switch_x + 0.15, PD_Y, 0.6)

# switch under Rf, just above the trunk
switch = Mos("nmos", 2, 0.5, 1, switch_x, -38.4)
hold_y = switch.strap("top")
gate_contact(switch.x + 0.59, hold_y)
via(switch.stripe(0), -37.4, "Metal1", "Metal4", 2, 2)
vwire("Metal4", switch.stripe(0), -37.4, PD_Y, 0.6)
via(switch.stripe(1), -37.4, "Metal1", "Metal2")
hwire("Metal2", switch.stripe(1), PG_X, -37.4)
for y in (pg_y, -37.4):
    via(PG_X, y, "Metal2", "Metal3")

# inverter: Minv_p in its own well under the vdd rail, Minv_n below it
rect("NWell", 442.0, -10.0, 450.0, -2.4)
place(pcell("ntap1", w="4u", l="1u"), 444.0, -4.0)
inv_p = Mos("pmos", 1, 0.5, 1, 445.5, -7.0)
inv_n = Mos("nmos", 0.5, 0.5, 1, 445.5, -20.5)
inv_p.extend(0, VDD_Y)
inv_n.extend(0, TRUNK[1])
HOLD_X = inv_p.stripe(1)
vwire("Metal1", HOLD_X, inv_p.y, inv_n.top(), 0.16)
BYP_GATE_X = 444.4
byp_top = inv_p.strap("bottom", left=BYP_GATE_X - 0.3)
byp_bottom = inv_n.strap("top", left=BYP_GATE_X - 0.3)
for y in (byp_top, byp_bottom):
    gate_contact(BYP_GATE_X, y)
vwire("Metal2", BYP_GATE_X, byp_top, byp_bottom)
via(BYP_RES_X, RES_Y, "Metal1", "Metal2")
vwire("Metal2", BYP_RES_X, RES_Y, -9.0)
BYP_X = 448.0
hwire("Metal2", BYP_RES_X, BYP_X, -9.0)

# hold from the inverter to the switch's gate
via(HOLD_X, -20.25, "Metal1", "Metal2")
vwire("Metal2", HOLD_X, -20.25, hold_y)
hwire("Metal2", switch.x + 0.59, HOLD_X, hold_y)

# Miller capacitor: four 35.25 x 141 um MIMs in parallel, because one MIM may not exceed
# 5625 um2 (MIM.g). Their bottom plates (out) touch, and one TopMetal1 sheet joins the tops (cz).
CAP_TOP = -63.6
for k in range(4):
    place(pcell("cmim", w="35.25u", l="141u"), 249.6 + 36.45 * k, CAP_TOP - 141.0)
rect("Metal5", 249.0, CAP_TOP - 141.6, 394.8, CAP_TOP + 0.6)
rect("TopMetal1", 249.585, CAP_TOP - 141.06, 394.215, CAP_TOP + 0.06)
rect("Metal5", 394.0, CAP_TOP, 394.85, -61.15)
place(pcell("via_stack", b_layer="Metal1", t_layer="TopMetal1", vn_columns=2, vn_rows=2, vt1_columns=1, vt1_rows=1),
      RZ_X + 0.5, -61.0)
rect("TopMetal1", RZ_X + 0.5 - 0.82, CAP_TOP - 3.0, RZ_X + 0.5 + 0.82, -61.0)

# filter and bypass capacitors beside it
place(pcell("cmim", w="58u", l="58u"), 396.6, CAP_TOP - 58.0)
place(pcell("cmim", w="41u", l="41u"), 413.6, -165.0)
place(pcell("via_stack", b_layer="Metal3", t_layer="TopMetal1", vn_columns=2, vn_rows=2, vt1_columns=1, vt1_rows=1),
      PG_X, -61.0)
rect("TopMetal1", PG_X - 0.82, CAP_TOP - 3.0, PG_X + 0.82, -61.0)

# vdd to Cf's bottom plate on Metal5
via(450.0, VDD_Y, "Metal1", "Metal5", 2, 2)
vwire("Metal5", 450.0, VDD_Y, CAP_TOP, 1.0)

# byp down to Cbyp's top plate on Metal4, under Cf
via(BYP_X, -9.0, "Metal2", "Metal4", 2, 2)
vwire("Metal4", BYP_X, -9.0, -140.0, 0.6)
hwire("Metal4", 406.0, BYP_X, -140.0, 0.6)
place(pcell("via_stack", b_layer="Metal4", t_layer="TopMetal1", vn_columns=2, vn_rows=2, vt1_columns=1, vt1_rows=1),
      406.0, -140.0)
rect("TopMetal1", 405.18, -140.82, 416.6, -139.18)

# vss to Cbyp's bottom plate on Metal4
via(452.0, -40.0, "Metal1", "Metal4", 2, 2)
vwire("Metal4", 452.0, -40.0, -167.8, 0.6)
via(452.0, -167.8, "Metal4", "Metal5", 2, 2)
rect("Metal5", 451.0, -168.3, 453.0, -165.0)

# replica filter
class Channel:
    """Metal3 tracks, one or more nets each, reached from the devices by Metal2 stubs."""

    def __init__(self, tracks):
        self.tracks = tracks
        self.ends = {}

    def stub(self, net, x, y):
        vwire("Metal2", x, y, self.tracks[net])
        via(x, self.tracks[net], "Metal2", "Metal3")
        self.reach(net, x)

    def reach(self, net, x):
        self.ends.setdefault(net, []).append(x)

    def draw(self):
        for net, ends in self.ends.items():
            hwire("Metal3", min(ends), max(ends), self.tracks[net])


def top_via(x, y, bottom):
    place(pcell("via_stack", b_layer=bottom, t_layer="TopMetal1", vn_columns=2, vn_rows=2, vt1_columns=1, vt1_rows=1),
          x, y)


def cap_tab(x, y, cap_top, bottom="Metal3"):
    """A MIM's top plate brought down to a lower metal beside it."""
    top_via(x, y, bottom)
    rect("TopMetal1", x - 0.82, cap_top - 1.0, x + 0.82, y + 0.82)


# filter capacitor: each 108 x 108 um half is three 36 x 108 um MIMs, because one MIM may not
# exceed 5625 um2 (MIM.g). The bottom plates (vss) touch, and one TopMetal1 sheet is flt. The
# MIMs sit at their least space, so that the sheet keeps 8 um from Cc's top plate (cz).
FLT_CAP_X, FLT_CAP_TOP = 22.4, CAP_TOP
for k in range(6):
    place(pcell("cmim", w="36u", l="108u"), FLT_CAP_X + 36.6 * k, FLT_CAP_TOP - 108.0)
FLT_CAP_RIGHT = FLT_CAP_X + 36.6 * 5 + 36.0
rect("Metal5", FLT_CAP_X - 0.6, FLT_CAP_TOP - 108.6, FLT_CAP_RIGHT + 0.6, FLT_CAP_TOP + 0.6)
rect("TopMetal1", FLT_CAP_X - 0.015, FLT_CAP_TOP - 108.06, FLT_CAP_RIGHT + 0.015, FLT_CAP_TOP + 0.06)

# flt spine past the vss link, then on to the B line
SPINE_X = 180.5
rect("TopMetal1", SPINE_X - 1.0, FLT_CAP_TOP - 1.0, SPINE_X + 1.0, FLT_Y + 0.82)
top_via(SPINE_X, FLT_Y, "Metal4")
hwire("Metal4", SPINE_X, REP_X, FLT_Y, 0.5)

# resistors, rep at the top right and flt at the bottom right
RES_RIGHT = 164.0
RES_CONTACT = RES_RIGHT + 0.28
stripes = [-3.0, -5.5, -8.0, -10.5]
for y in stripes:
    place(pcell("rppd", w="1u", l="120u", b=0), RES_RIGHT, y - 0.5, rotation=1)
for upper, lower in ((stripes[0], stripes[1]), (stripes[2], stripes[3])):
    vwire("Metal1", RES_RIGHT - 120.28, upper, lower)
vwire("Metal1", RES_CONTACT, stripes[1], stripes[2])
vwire("Metal1", RES_CONTACT, stripes[0], REP_Y)
via(RES_CONTACT, REP_Y, "Metal1", "Metal2")
drop(RES_CONTACT, stripes[3])
FLT_TRACK = stripes[3]
hwire("Metal3", RES_CONTACT, SPINE_X, FLT_TRACK)
top_via(SPINE_X, FLT_TRACK, "Metal3")

# switches: rep and flt upwards, gates, gin and bo down to the channel
xi = Mos("nmos", 1, 0.5, 1, 163.0, -13.0)
xsw = Mos("nmos", 2, 0.25, 1, 166.0, -14.0)
xo = Mos("nmos", 4, 0.5, 1, 169.0, -16.0)
REP_BAR = -11.6
for device in (xi, xsw):
    device.extend(0, REP_BAR)
hwire("Metal1", xi.stripe(0), xsw.stripe(0), REP_BAR)
via(xi.stripe(0), REP_BAR, "Metal1", "Metal2")
vwire("Metal2", xi.stripe(0), REP_BAR, REP_Y)
hwire("Metal2", xi.stripe(0), REP_X, REP_Y)
pin("Metal2", "rep", 200.0, REP_Y)
for device in (xsw, xo):
    device.extend(1, FLT_TRACK)
    drop(device.stripe(1), FLT_TRACK)
switch_gates = []
for device, net in ((xi, "pre"), (xsw, "byp"), (xo, "pre")):
    contact_x = device.x - 0.5
    gate_y = device.strap("bottom", left=contact_x - 0.3)
    gate_contact(contact_x, gate_y)
    switch_gates.append((net, contact_x, gate_y))
GIN_Y = -13.7
xi.extend(1, GIN_Y - 0.1)
via(xi.stripe(1), GIN_Y, "Metal1", "Metal2")
BO_BAR = -17.5
xo.extend(0, BO_BAR)
via(xo.stripe(0), BO_BAR, "Metal1", "Metal2")

# buffer loads: xl1 to xl3 and xl4 to xl6 in two like columns, stacked as in a sink slot
LOAD_X = (34.0, 98.2)
LOAD_TIE = -40.3
load_risers = []
for column, top_net in zip(LOAD_X, ("ld", "bo")):
    upper = Mos("nmos", 48, 2, 6, column + 48.0, -26.8)
    middle = Mos("nmos", 24, 10, 6, column, -32.6)
    lower = Mos("nmos", 24, 10, 6, column, -38.4)
    riser = column + 63.2
    straps = [device.strap("top", right=riser + 0.3) for device in (lower, middle, upper)]
    for y in straps:
        gate_contact(riser, y)
    for index in (0, 2, 4, 6):
        lower.extend(index, LOAD_TIE + 0.3)
        middle.extend(index, -33.4)
        upper.extend(index, -27.6)
    for index in (1, 3, 5):
        lower.extend(index, -33.1)
        middle.extend(index, -27.3)
        upper.extend(index, BO_BAR + 0.15)
    rect("Metal1", column + 0.07, -33.4, column + 62.51, -33.1)
    rect("Metal1", column + 10.45, -27.6, column + 62.51, -27.3)
    if top_net == "ld":
        hwire("Metal1", upper.stripe(1), riser, BO_BAR)
        via(riser, BO_BAR, "Metal1", "Metal2")
        vwire("Metal2", riser, BO_BAR, straps[0])
    else:
        hwire("Metal1", upper.stripe(1), xo.stripe(0), BO_BAR)
        vwire("Metal2", riser, straps[2], straps[0])
    load_risers.append(riser)

# ties under and over the loads, because xl1's top is 20 um from the bank rail's ties (LU.b)
for tie_y in (LOAD_TIE, -16.6):
    place(pcell("ptap1", w=f"{LOAD_X[1] + 62.58 - LOAD_X[0]:.2f}u", l="0.6u"), LOAD_X[0], tie_y)
hwire("Metal1", 0.8, LOAD_X[0] + 1.0, -16.3)
VSS_BAR = (-40.6, -38.65)
rect("Metal1", 0.3, VSS_BAR[0], 175.3, VSS_BAR[1])

# nbias runs between two vss lines over the loads' vss bar, because on a track beside pre it
# picked up 25 fF, and the end of the precharge kicked the gate line by 2% through the OTA's bias
NBIAS_Y = -39.6
bias = Channel({"nbias": NBIAS_Y})
for y in (NBIAS_Y + 0.8, NBIAS_Y - 0.8):
    hwire("Metal3", 0.3, 183.3, y)
    for x in (20.0, 170.0):
        drop(x, y)

# channel between the loads and the buffer
strip = Channel({"vdd": -41.2, "pre": -42.0, "byp": -42.8, "pre2": -43.6, "preb": -44.4, "gin": -44.4,
                 "ld": -45.2, "bo": -46.0, "pg": -46.0, "live_n": -46.8})
for net, x, y in switch_gates:
    strip.stub(net, x, y)
strip.stub("gin", xi.stripe(1), GIN_Y)
strip.stub("bo", xo.stripe(0), BO_BAR)
for riser in load_risers:
    strip.stub("ld", riser, straps[0])

# replica-live copy beside the vss link, its gate on the rep line above it and its drain down to
# the channel, so that only live_n runs to the timer logic
xlv = Mos("nmos", 0.5, 5, 1, 177.2, -8.0)
hwire("Metal1", 176.5, xlv.stripe(0), -7.75)
copy_gate_y = xlv.strap("top")
gate_contact(180.0, copy_gate_y)
vwire("Metal2", 180.0, copy_gate_y, REP_Y)
via(xlv.stripe(1), -7.75, "Metal1", "Metal2")
strip.stub("live_n", xlv.stripe(1), -7.75)

# buffer well
BUF_TOP = -49.6
WELL = (99.5, 174.6)
VDD_RAIL = -47.7
rect("NWell", WELL[0], -60.74, WELL[1], -46.96)
rect("Metal1", WELL[0] + 0.2, VDD_RAIL - 0.47, WELL[1] - 0.2, VDD_RAIL + 0.47)
for tie_x in range(100, 172, 12):
    place(pcell("ntap1", w="4u", l="1u"), tie_x, VDD_RAIL - 0.5)
via(WELL[0] + 0.4, VDD_RAIL, "Metal1", "Metal2")
strip.stub("vdd", WELL[0] + 0.4, VDD_RAIL)
TAIL_BUS, DRAIN_BUS = BUF_TOP - 7.5, BUF_TOP - 2.5


def top_gate(device):
    contact_x = device.x + device.fingers * (device.length + 0.38) + 0.85
    y = device.strap("top", right=contact_x + 0.3)
    gate_contact(contact_x, y)
    return contact_x, y


xt2 = Mos("pmos", 4, 2, 1, 101.0, BUF_TOP - 4)
xt5 = Mos("pmos", 1, 0.5, 1, 105.3, BUF_TOP - 1)
xt1 = Mos("pmos", 24, 2, 6, 108.0, BUF_TOP - 4)
xb1 = Mos("pmos", 80, 2, 8, 124.5, BUF_TOP - 10)
xb2 = Mos("pmos", 80, 2, 8, 145.5, BUF_TOP - 10)
xgu = Mos("pmos", 1, 0.5, 1, 170.2, BUF_TOP - 1)
xpu = Mos("pmos", 1, 0.5, 1, 172.6, BUF_TOP - 1)
for device in (xt2, xt5, xgu, xpu):
    device.extend(0, VDD_RAIL)
    via(device.stripe(1), BUF_TOP - 0.5, "Metal1", "Metal2")
for device, drain, gate in ((xt2, "pg", "pg"), (xt5, "pg", "pre2"), (xgu, "gin", "pre2"), (xpu, "bo", "pre2")):
    strip.stub(drain, device.stripe(1), BUF_TOP - 0.5)
    strip.stub(gate, *top_gate(device))
for index in (0, 2, 4, 6):
    xt1.extend(index, VDD_RAIL)
for index in (1, 3, 5):
    xt1.extend(index, TAIL_BUS - 0.15)
    via(xt1.stripe(index), TAIL_BUS, "Metal1", "Metal2")
strip.stub("pg", *top_gate(xt1))
for device, drain, gate in ((xb1, "ld", "gin"), (xb2, "bo", "bo")):
    for index in (0, 2, 4, 6, 8):
        via(device.stripe(index), TAIL_BUS, "Metal1", "Metal2")
    for index in (1, 3, 5, 7):
        via(device.stripe(index), DRAIN_BUS, "Metal1", "Metal2")
    hwire("Metal2", device.stripe(1), device.stripe(7), DRAIN_BUS, 0.4)
    strip.stub(drain, device.stripe(1), DRAIN_BUS)
    strip.stub(gate, *top_gate(device))
hwire("Metal2", xt1.stripe(1), xb2.stripe(8), TAIL_BUS, 0.4)

# tail enable and load discharge
MISC_VSS = -58.8
xt6 = Mos("nmos", 4, 0.5, 1, 80.0, BUF_TOP - 4)
xt4 = Mos("nmos", 8, 2, 2, 84.0, BUF_TOP - 4)
xt3 = Mos("nmos", 4, 0.5, 1, 91.0, BUF_TOP - 4)
for device, index in ((xt6, 0), (xt4, 0), (xt4, 2)):
    device.extend(index, MISC_VSS)
hwire("Metal1", 0.3, xt4.stripe(2), MISC_VSS)
for device, channel, net in ((xt6, strip, "preb"), (xt4, bias, "nbias"), (xt3, strip, "pre2")):
    channel.stub(net, *top_gate(device))
for device, index, net in ((xt6, 1, "ld"), (xt3, 1, "pg")):
    via(device.stripe(index), BUF_TOP - 2.0, "Metal1", "Metal2")
    strip.stub(net, device.stripe(index), BUF_TOP - 2.0)
for device, index in ((xt4, 1), (xt3, 0)):
    via(device.stripe(index), BUF_TOP - 2.0, "Metal1", "Metal2")
hwire("Metal2", xt4.stripe(1), xt3.stripe(0), BUF_TOP - 2.0)

# nbias and vdd from the OTA
ENTRY_X = 184.0
hwire("Metal2", ENTRY_X, m5.stripe(1), nbias_y)
bias.stub("nbias", ENTRY_X, nbias_y)
VDD_ENTRY = (266.6, -44.0)
rect("Metal1", VDD_ENTRY[0] - 0.3, -33.2, 268.6, -32.2)
vwire("Metal1", VDD_ENTRY[0], -32.7, -36.0, 0.6)
via(VDD_ENTRY[0], -36.0, "Metal1", "Metal2")
vwire("Metal2", VDD_ENTRY[0], -36.0, VDD_ENTRY[1])
hwire("Metal2", ENTRY_X + 1.0, VDD_ENTRY[0], VDD_ENTRY[1])
via(ENTRY_X + 1.0, VDD_ENTRY[1], "Metal2", "Metal3")
vwire("Metal3", ENTRY_X + 1.0, VDD_ENTRY[1], strip.tracks["vdd"])
strip.reach("vdd", ENTRY_X + 1.0)

# timer logic under the filter capacitor. The NMOS row's vss rail is tied to the capacitor's
# bottom plate, and the PMOS row and its vdd rail are kept to the lower edge, away from flt.
LOGIC_TRACKS = {"nbias": -179.2, "vss": -180.0, "hold2": -180.8, "pre": -181.6, "preb": -182.4, "hold1": -183.2,
                "pre2": -184.0, "slow": -184.8, "byp": -185.6, "en": -186.4, "enb": -187.2, "dsrc": -188.0,
                "hsrc": -188.8, "nb": -189.6, "nser": -190.4, "bsrc": -191.2, "live_n": -192.0, "lthr": -192.8,
                "live": -193.6, "t1src": -194.4}
logic = Channel(LOGIC_TRACKS)
N_TOP, P_TOP = -175.4, -195.8
LOGIC_VSS, LOGIC_VDD = -174.0, -199.2
GATES = [("nmos", 1, 8, "t1src", "nbias", "vss"), ("nmos", 2, 0.5, "slow", "hold1", "vss"),
         ("pmos", 0.5, 8, "slow", "vss", "vdd"), ("pmos", 2, 0.5, "pre", "slow", "vdd"),
         ("nmos", 1, 0.5, "pre", "slow", "vss"), ("pmos", 2, 0.5, "preb", "pre", "vdd"),
         ("nmos", 1, 0.5, "preb", "pre", "vss"), ("pmos", 2, 0.5, "pre2", "preb", "vdd"),
         ("nmos", 1, 0.5, "pre2", "preb", "vss"), ("pmos", 1, 0.5, "enb", "preb", "vdd"),
         ("nmos", 1, 0.5, "enb", "preb", "dsrc"), ("nmos", 1, 8, "dsrc", "nbias", "vss"),
         ("pmos", 1, 0.5, "en", "enb", "vdd"), ("nmos", 1, 0.5, "en", "enb", "vss"),
         ("nmos", 1, 8, "hsrc", "nbias", "vss"), ("nmos", 1, 0.5, "hold2", "en", "hsrc"),
         ("pmos", 1, 0.5, "nb", "en", "vdd"), ("pmos", 1, 0.5, "nb", "hold2", "vdd"),
         ("nmos", 1, 0.5, "nb", "en", "nser"), ("nmos", 1, 1, "nser", "hold2", "vss"),
         ("pmos", 0.5, 2, "byp", "nb", "vdd"), ("nmos", 1, 0.5, "byp", "nb", "bsrc"),
         ("nmos", 1, 8, "bsrc", "nbias", "vss"), ("nmos", 1, 0.5, "hold1", "live", "t1src"),
         ("nmos", 1, 4, "lthr", "nbias", "vss"), ("pmos", 1, 2, "lthr", "lthr", "vdd"),
         ("pmos", 1, 2, "live_n", "lthr", "vdd"), ("pmos", 1, 0.5, "live", "live_n", "vdd"),
         ("nmos", 1, 0.5, "live", "live_n", "vss")]
x = 12.0
for kind, width, length, drain, gate, source in GATES:
    row_top = N_TOP if kind == "nmos" else P_TOP
    device = Mos(kind, width, length, 1, x, row_top - width)
    contact_x = x + length + 1.23
    gate_y = device.strap("bottom" if kind == "nmos" else "top", right=contact_x + 0.3)
    gate_contact(contact_x, gate_y)
    logic.stub(gate, contact_x, gate_y)
    middle = row_top - width / 2
    via(device.stripe(1), middle, "Metal1", "Metal2")
    logic.stub(drain, device.stripe(1), middle)
    if source in ("vdd", "vss"):
        device.extend(0, LOGIC_VSS if kind == "nmos" else LOGIC_VDD)
    else:
        via(device.stripe(0), middle, "Metal1", "Metal2")
        logic.stub(source, device.stripe(0), middle)
    x = contact_x + 0.9
LOGIC_END = x
place(pcell("ptap1", w=f"{LOGIC_END - 12.0:.2f}u", l="0.6u"), 12.0, LOGIC_VSS - 0.3)
rect("Metal1", 0.3, LOGIC_VSS - 0.3, LOGIC_END, LOGIC_VSS + 0.3)
for tie_x in (30.0, 70.0, 110.0):
    via(tie_x, LOGIC_VSS, "Metal1", "Metal5", 2, 2)
    rect("Metal5", tie_x - 0.5, LOGIC_VSS, tie_x + 0.5, FLT_CAP_TOP - 108.0)
via(10.5, LOGIC_VSS, "Metal1", "Metal2")
logic.stub("vss", 10.5, LOGIC_VSS)
rect("NWell", 10.0, LOGIC_VDD - 0.74, LOGIC_END, P_TOP + 0.6)
for tie_x in range(11, int(LOGIC_END) - 4, 12):
    place(pcell("ntap1", w="4u", l="1u"), tie_x, LOGIC_VDD - 0.5)
TIMER_X = 162.4
rect("Metal1", 2.2, LOGIC_VDD - 0.47, TIMER_X - 1.1, LOGIC_VDD + 0.47)

# timer capacitors, xct2 and xct1 on a vdd plate and xcg and xcd on a vss plate
TIMER_BOTTOM = -204.6
# 1.6 um apart, for the TopMetal1 space (TM1.b), and 15 um clear of Cc's top plate
timers = [("hold2", 22, TIMER_X), ("hold1", 14, TIMER_X + 23.6), ("byp", 17, TIMER_X + 44.8),
          ("enb", 6, TIMER_X + 63.4)]
plates = {net: TIMER_BOTTOM + size + 0.6 for net, size, _ in timers}
for net, size, left in timers:
    place(pcell("cmim", w=f"{size}u", l=f"{size}u"), left, TIMER_BOTTOM)
    plate = TIMER_BOTTOM + size
    centre = left + size / 2
    if net == "enb":
        vwire("Metal2", centre, LOGIC_TRACKS[net], plate + 2.0)
        via(centre, LOGIC_TRACKS[net], "Metal2", "Metal3")
        logic.reach(net, centre)
        cap_tab(centre, plate + 2.0, plate, bottom="Metal2")
    else:
        logic.reach(net, centre)
        cap_tab(centre, LOGIC_TRACKS[net], plate)
rect("Metal5", TIMER_X + 22.0, TIMER_BOTTOM - 0.6, TIMER_X + 23.6, plates["hold1"])
rect("Metal5", TIMER_X + 61.8, TIMER_BOTTOM - 0.6, TIMER_X + 63.4, plates["enb"])
via(TIMER_X - 1.6, LOGIC_VDD, "Metal1", "Metal5", 2, 2)
rect("Metal5", TIMER_X - 2.1, LOGIC_VDD - 0.5, TIMER_X - 0.4, LOGIC_VDD + 0.5)
rect("Metal5", TIMER_X + 59.6, plates["byp"], TIMER_X + 61.6, FLT_CAP_TOP - 108.6)

# left edge: vss from the bank rail with nbias over it, a vss line, and the nets between the
# two channels
rect("Metal1", 0.3, LOGIC_VSS, 1.3, 0.0)
vwire("Metal2", 0.8, NBIAS_Y, LOGIC_TRACKS["nbias"])
for channel in (bias, logic):
    via(0.8, channel.tracks["nbias"], "Metal2", "Metal3")
    channel.reach("nbias", 0.8)
vwire("Metal2", 2.0, NBIAS_Y - 0.8, LOGIC_TRACKS["vss"])
via(2.0, NBIAS_Y - 0.8, "Metal2", "Metal3")
via(2.0, LOGIC_TRACKS["vss"], "Metal2", "Metal3")
logic.reach("vss", 2.0)
vwire("Metal2", 3.2, strip.tracks["vdd"], LOGIC_VDD, 0.6)
via(3.2, strip.tracks["vdd"], "Metal2", "Metal3")
via(3.2, LOGIC_VDD, "Metal1", "Metal2")
strip.reach("vdd", 3.2)
for k, net in enumerate(("pre", "byp", "pre2", "preb", "live_n")):
    column = 4.4 + k
    vwire("Metal2", column, strip.tracks[net], LOGIC_TRACKS[net])
    for channel in (strip, logic):
        via(column, channel.tracks[net], "Metal2", "Metal3")
        channel.reach(net, column)

# the filter capacitor's bottom plate to vss
hwire("Metal1", 0.8, 20.5, -100.0, 0.6)
via(20.5, -100.0, "Metal1", "Metal5", 2, 2)
rect("Metal5", 20.0, -100.5, FLT_CAP_X, -99.5)

for channel in (bias, strip, logic):
    channel.draw()

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/sb_core.gds")
