# sb_dac layout: unit array in its dummy ring, with switches, drivers and follower, written to build/gds/sb_dac.gds

import os

import pya

LAYERS = {
    "GatPoly": (5, 0), "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0),
    "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4"]
CUTS = ["Via1", "Via2", "Via3"]

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("sb_dac")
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


def place(cell, x, y, mirror=False, rotation=0):
    trans = pya.Trans(rotation, mirror, um(x), um(y))
    top.insert(pya.CellInstArray(cell.cell_index(), trans))


def via(x, y, lower, upper):
    """Single cuts from metal lower to metal upper, each metal with a 0.38 um pad (M2.d area)."""
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last + 1):
        rect(METALS[level], x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    for level in range(first, last):
        rect(CUTS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def hwire(layer, x1, x2, y, width=0.2):
    rect(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(layer, x, y1, y2, width=0.2):
    rect(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def label(net, x, y, pin=True):
    purposes = (".pin", ".text") if pin else (".text",)
    if pin:
        rect("Metal4.pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    for purpose in purposes:
        top.shapes(layout.layer(*LAYERS["Metal4" + purpose])).insert(pya.Text(net, pya.Trans(pya.Point(um(x), um(y)))))


# unit array
# A unit is three 0.5/10 PMOS stacked 0.86 um apart under one merged poly gate, in series as a
# serpentine: vdd at the lower left, then right, left, and the drain at the upper right.
# Rows alternate in mirror image, so each pair shares a vdd bus over an N-well tie strip and
# each other pair meets at the gate contacts.
PITCH_X = 11.5
ROW_HEIGHT = 4.3
SITE_COLUMNS, SITE_ROWS = 12, 16
COLUMNS, ROWS = SITE_COLUMNS + 2, SITE_ROWS + 2
OUTPUTS = ["iout", "g0", "g1", "g2", "g3", "g4", "g5", "pbias"]
TRACK_X = {net: 1.2 + 0.6 * k for k, net in enumerate(OUTPUTS)}
GATE_Y, OUT_Y = 2.72, 1.97


def site_y(row, local):
    """Global y of a local unit coordinate in ring row row (0 is the lower dummy row)."""
    base = row * ROW_HEIGHT
    return base + 1.1 + local if row % 2 else base + 3.2 - local


def unit_rect(layer, column, row, x1, y1, x2, y2):
    x = column * PITCH_X
    rect(layer, x + x1, site_y(row, y1), x + x2, site_y(row, y2))


def assign_sites():
    """Role of every inner site (column, row): a group, the fixed units, the reference or a spare."""
    centre = ((SITE_COLUMNS - 1) / 2, (SITE_ROWS - 1) / 2)
    roles = {}

    def partner(site):
        return SITE_COLUMNS - 1 - site[0], SITE_ROWS - 1 - site[1]

    # reference block in the middle, point-symmetric about the centre
    for column in range(2, 10):
        for row in range(5, 11):
            roles[(column, row)] = "pbias"
    roles[(1, 7)] = roles[(10, 8)] = "pbias"

    # spares at row ends, where the ring continues
    for row in range(3):
        roles[(0, row)] = roles[partner((0, row))] = "dummy"
    roles[(0, 3)], roles[partner((0, 3))] = "dummy", "iout"

    # the one-unit group next to the reference, its mirror site fixed
    roles[(5, 4)], roles[partner((5, 4))] = "g0", "iout"

    # every other group in mirror pairs, dealt out by distance so each group spans the array
    def distance(site):
        return ((site[0] - centre[0]) * PITCH_X) ** 2 + ((site[1] - centre[1]) * ROW_HEIGHT) ** 2

    free = sorted((site for site in ((c, r) for r in range(SITE_ROWS) for c in range(SITE_COLUMNS))
                   if site not in roles and site < partner(site)), key=lambda site: (distance(site), site))
    needs = {f"g{bit}": 2 ** bit // 2 for bit in range(1, 6)}
    needs["iout"] = (72 - 2) // 2
    total = sum(needs.values())
    if total != len(free):
        raise RuntimeError(f"{len(free)} free site pairs for {total} pairs of units")
    dealt = {net: 0 for net in needs}
    for index, site in enumerate(free):
        net = max(needs, key=lambda each: (needs[each] * (index + 1) / total - dealt[each], needs[each]))
        dealt[net] += 1
        roles[site] = roles[partner(site)] = net
    return roles


ROLES = assign_sites()

# group centroids, printed for the documents
for net in OUTPUTS:
    sites = [site for site, role in ROLES.items() if role == net]
    cx = sum((c - (SITE_COLUMNS - 1) / 2) * PITCH_X for c, _ in sites) / len(sites)
    cy = sum((r - (SITE_ROWS - 1) / 2) * ROW_HEIGHT for _, r in sites) / len(sites)
    print(f"centroid {net}: {len(sites)} units at ({cx:+.2f}, {cy:+.2f}) um")

lowest = {}
for row in range(ROWS):
    for column in range(COLUMNS):
        inner = (column - 1, row - 1)
        role = ROLES.get(inner, "dummy")
        x = column * PITCH_X
        if role == "dummy":
            # one device over the unit's outline, so the ring adds one device a site
            place(pcell("pmos", w="2.22u", l="10u", ng=1), x, site_y(row, 0.0), mirror=row % 2 == 0)
        else:
            for level, y0 in enumerate((0.0, 0.86, 1.72)):
                place(pcell("pmos", w="0.5u", l="10u", ng=1), x, site_y(row, y0), mirror=row % 2 == 0)
        unit_rect("GatPoly", column, row, 0.34, -0.18, 10.34, 2.40)
        place(pcell("via_stack", b_layer="GatPoly", t_layer="Metal1"), x + 5.34, site_y(row, GATE_Y))

        # series nodes and the source
        unit_rect("Metal1", column, row, 10.45, 0.0, 10.61, 1.36)
        unit_rect("Metal1", column, row, 0.07, 0.86, 0.23, 2.22)
        unit_rect("Metal1", column, row, 0.07, -0.9, 0.23, 0.5)
        if role == "dummy":
            # every node and the gate on vdd
            unit_rect("Metal1", column, row, 0.07, -0.9, 0.23, 2.97)
            unit_rect("Metal1", column, row, 0.07, 2.47, 5.64, 2.97)
            unit_rect("Metal1", column, row, 10.45, -0.9, 10.61, 2.22)
            continue

        # drain to its net's track on Metal3
        track = x + TRACK_X[role]
        y = site_y(row, OUT_Y)
        via(x + 10.53, y, "Metal1", "Metal2")
        hwire("Metal2", track, x + 10.53, y)
        via(track, y, "Metal2", "Metal3")
        key = (column, role)
        lowest[key] = min(lowest.get(key, y), y)

# vdd buses over N-well tie strips, joined by the vdd link on the right
VDD_X = 162.0
ARRAY_RIGHT = (COLUMNS - 1) * PITCH_X + 10.68
vdd_rows = [row * ROW_HEIGHT for row in range(1, ROWS, 2)]
for axis in vdd_rows:
    place(pcell("ntap1", w=f"{ARRAY_RIGHT:.2f}u", l="1u"), 0.0, axis - 0.5)
    rect("Metal1", ARRAY_RIGHT - 1.0, axis - 0.3, VDD_X + 0.19, axis + 0.3)
    via(VDD_X, axis, "Metal1", "Metal4")
rect("NWell", -0.4, site_y(0, 2.4) - 0.5, ARRAY_RIGHT + 0.4, site_y(ROWS - 1, 2.4) + 0.5)

# gate buses, one per row of used sites, joined on Metal2 at the left
LINE_X = -2.0
line_ys = []
for row in range(1, ROWS - 1):
    used = [column for column in range(COLUMNS) if ROLES.get((column - 1, row - 1), "dummy") != "dummy"]
    if not used:
        continue
    y = site_y(row, GATE_Y)
    rect("Metal1", used[0] * PITCH_X + 5.04, y - 0.25, used[-1] * PITCH_X + 5.64, y + 0.25)
    start = used[0] * PITCH_X + 5.04 + 0.2
    via(start, y, "Metal1", "Metal2")
    hwire("Metal2", LINE_X, start, y)
    line_ys.append(y)
vwire("Metal2", LINE_X, min(line_ys), max(line_ys))

# output buses above the array on Metal2, each net's tracks rising to its own
BUS_Y0 = ROWS * ROW_HEIGHT + 1.6
bus_y = {net: BUS_Y0 + 0.6 * k for k, net in enumerate(OUTPUTS)}
bus_span = {}
for (column, net), y in lowest.items():
    x = column * PITCH_X + TRACK_X[net]
    vwire("Metal3", x, y, bus_y[net])
    via(x, bus_y[net], "Metal2", "Metal3")
    low, high = bus_span.get(net, (x, x))
    bus_span[net] = (min(low, x), max(high, x))

# periphery
# Every device sends its source-side and drain-side stripes down and its gate up on Metal2 to
# a channel of Metal3 tracks, one track a net. Nets that meet in more than one channel, or
# reach the array, the resistors or the capacitor, are joined by a Metal4 link at their own x.


class Device:
    def __init__(self, kind, width, length, fingers, even, odd, gate, x):
        self.kind, self.width, self.length, self.fingers = kind, width, length, fingers
        self.nets = (even, odd, gate)
        self.x = x
        self.finger = width / fingers
        self.right = x + 0.3 + fingers * (length + 0.38)

    def stripe(self, index):
        return self.x + 0.15 + index * (self.length + 0.38)

    def draw(self, y):
        """Places the device with its active area's lower edge at y; returns its pins."""
        even, odd, gate = self.nets
        place(pcell(self.kind, w=f"{self.width:g}u", l=f"{self.length:g}u", ng=self.fingers), self.x, y)
        top_edge = y + self.finger
        evens = list(range(0, self.fingers + 1, 2))
        odds = list(range(1, self.fingers + 1, 2))

        # gate strap above the active area, contacts at the odd stripes
        rect("GatPoly", self.x + 0.34, top_edge + 0.14, self.stripe(odds[-1]) + 0.32, top_edge + 0.78)
        gate_y = top_edge + 0.46
        for index in odds:
            place(pcell("via_stack", b_layer="GatPoly", t_layer="Metal1"), self.stripe(index), gate_y)
            via(self.stripe(index), gate_y, "Metal1", "Metal2")
        hwire("Metal2", self.stripe(odds[0]), self.stripe(odds[-1]), gate_y, 0.3)

        # source side on Metal2 just below, drain side on Metal1 further down
        for index in evens:
            rect("Metal1", self.stripe(index) - 0.08, y - 0.6, self.stripe(index) + 0.08, y + 0.2)
            via(self.stripe(index), y - 0.45, "Metal1", "Metal2")
        hwire("Metal2", self.stripe(evens[0]), self.stripe(evens[-1]), y - 0.45, 0.3)
        for index in odds:
            rect("Metal1", self.stripe(index) - 0.08, y - 1.65, self.stripe(index) + 0.08, y + 0.2)
        hwire("Metal1", self.stripe(odds[0]), self.stripe(odds[-1]), y - 1.5, 0.3)
        via(self.stripe(odds[0]), y - 1.5, "Metal1", "Metal2")
        return [(even, self.stripe(0), y - 0.45, "down"), (odd, self.stripe(1), y - 1.5, "down"),
                (gate, self.stripe(1), gate_y, "up")]


class Tap:
    def __init__(self, kind, net, x, width=2.0):
        self.kind, self.net, self.x, self.width = kind, net, x, width
        self.finger = 1.0
        self.right = x + width

    def draw(self, y):
        place(pcell(self.kind, w=f"{self.width:g}u", l="1u"), self.x, y)
        via(self.x + self.width / 2, y + 0.5, "Metal1", "Metal2")
        return [(self.net, self.x + self.width / 2, y + 0.5, "down")]


def row_of(entries, start):
    """Devices left to right from x = start, 2 um apart."""
    placed, x = [], start
    for entry in entries:
        kind = entry[0]
        if kind in ("ptap1", "ntap1"):
            item = Tap(kind, entry[1], x)
        else:
            item = Device(*entry[:7], x)
        placed.append(item)
        x = item.right + 2.0
    return placed


SWITCH_W = {0: 1, 1: 1, 2: 1, 3: 1, 4: 2, 5: 4}
nmos_entries, pmos_entries = [], []
for bit in range(6):
    nmos_entries += [("ptap1", "vss"),
                     ("nmos", 0.5, 0.13, 1, "vss", f"tb{bit}", f"t{bit}"),
                     ("nmos", 0.5, 0.13, 1, "vss", f"tbuf{bit}", f"tb{bit}")]
    pmos_entries += [("ntap1", "vdd"),
                     ("pmos", 1, 0.13, 1, "vdd", f"tb{bit}", f"t{bit}"),
                     ("pmos", 1, 0.13, 1, "vdd", f"tbuf{bit}", f"tb{bit}"),
                     ("pmos", SWITCH_W[bit], 0.13, 1, f"g{bit}", "iout", f"tb{bit}"),
                     ("pmos", SWITCH_W[bit], 0.13, 1, f"g{bit}", "dump", f"tbuf{bit}")]
nmos_entries += [("ptap1", "vss"), ("nmos", 1, 4, 1, "vss", "dump", "dump"),
                 ("ptap1", "vss"), ("nmos", 40, 0.5, 8, "drive", "vdd", "shift"), ("ptap1", "vss")]
pmos_entries += [("ntap1", "vdd"), ("pmos", 1, 2, 1, "vdd", "shift", "line"), ("ntap1", "vdd")]

nmos_row = row_of(nmos_entries, 2.0)
pmos_row = row_of(pmos_entries, 2.0)
well_right = pmos_row[-1].right
shift_row = row_of([("ntap1", "shift"), ("pmos", 20, 0.5, 2, "shift", "vss", "pbias")], well_right + 4.0)

TRACK = 0.6


def channel_nets(pins, direction):
    return sorted({net for net, _, _, side in pins if side == direction})


def row_pins(items, y):
    pins = []
    for item in items:
        pins += item.draw(y)
    return pins


def preview(items):
    """The nets that a row sends down and up, before it is drawn."""
    pins = []
    for item in items:
        if isinstance(item, Tap):
            pins.append((item.net, 0, 0, "down"))
        else:
            even, odd, gate = item.nets
            pins += [(even, 0, 0, "down"), (odd, 0, 0, "down"), (gate, 0, 0, "up")]
    return pins


# channel heights, from the nets each row sends into them
n_preview = preview(nmos_row)
p_preview = preview(pmos_row + shift_row)
channels_order = [("n_down", channel_nets(n_preview, "down")), ("n_up", channel_nets(n_preview, "up")),
                  ("p_down", channel_nets(p_preview, "down")), ("p_up", channel_nets(p_preview, "up"))]
n_height = max(item.finger for item in nmos_row)
p_height = max(item.finger for item in pmos_row + shift_row)

# channels and rows from the output buses up
channel_y = {}
y = max(bus_y.values()) + 1.0
for name, nets in channels_order:
    if name == "n_up":
        y += n_height + 0.78 + 0.6
    if name == "p_down":
        y += 1.0
    channel_y[name] = {net: y + TRACK * k for k, net in enumerate(nets)}
    y += TRACK * len(nets)
    if name == "n_down":
        n_base = y + 0.6 + 1.65
        y = n_base
    if name == "p_down":
        p_base = y + 0.6 + 1.65
        y = p_base + p_height + 0.78 + 0.6

pins = [(pin, "n") for pin in row_pins(nmos_row, n_base)] + [(pin, "p") for pin in row_pins(pmos_row + shift_row, p_base)]

# wells of the PMOS row: one on vdd, one of its own for the shift device
rect("NWell", pmos_row[0].x - 0.6, p_base - 0.6, well_right + 0.6, p_base + p_height + 0.4)
rect("NWell", shift_row[0].x - 0.6, p_base - 0.6, shift_row[-1].right + 0.6, p_base + p_height + 0.4)

# pins down or up into their channel
spans = {}
for (net, x, y, side), row in pins:
    name = f"{row}_{side}"
    track_y = channel_y[name][net]
    vwire("Metal2", x, y, track_y)
    via(x, track_y, "Metal2", "Metal3")
    low, high = spans.get((name, net), (x, x))
    spans[(name, net)] = (min(low, x), max(high, x))

# links: Metal4 at one x a net
LINKS = {"line": LINE_X, "comp": -3.0, "vss": -4.0, "vdd": VDD_X}
right_nets = OUTPUTS + ["drive", "dump", "shift"] + [f"{kind}{bit}" for kind in ("t", "tb", "tbuf") for bit in range(6)]
for k, net in enumerate(right_nets):
    LINKS[net] = 164.0 + 0.8 * k

ends = {net: [] for net in LINKS}
for (name, net), (low, high) in spans.items():
    track_y = channel_y[name][net]
    x = LINKS.get(net)
    if x is None:
        hwire("Metal3", low, high, track_y)
        continue
    hwire("Metal3", min(low, x), max(high, x), track_y)
    via(x, track_y, "Metal3", "Metal4")
    ends[net].append(track_y)

# output buses to their links
for net in OUTPUTS:
    low, high = bus_span[net]
    hwire("Metal2", low, LINKS[net], bus_y[net])
    via(LINKS[net], bus_y[net], "Metal2", "Metal4")
    ends[net].append(bus_y[net])

# line trunk to its link, vdd buses already stacked onto theirs
via(LINE_X, max(line_ys), "Metal2", "Metal4")
ends["line"].append(max(line_ys))
ends["vdd"] += vdd_rows

# resistors below the array, laid along x; each end goes to its link on Metal3
RESISTORS = [(160.0, 0.0, -4.0, "vss", "drive"), (150.0, 10.0, -8.0, "comp", "pbias")]
for length, left, y, left_net, right_net in RESISTORS:
    place(pcell("rppd", w="1u", l=f"{length:g}u", b=0), left + length, y, rotation=1)
    terminal_y = y + 0.5
    for net, x in ((left_net, left - 0.28), (right_net, left + length + 0.28)):
        via(x, terminal_y, "Metal1", "Metal3")
        hwire("Metal3", x, LINKS[net], terminal_y)
        via(LINKS[net], terminal_y, "Metal3", "Metal4")
        ends[net].append(terminal_y)

# loop capacitor: top plate on comp through TopMetal1, bottom plate on vdd through Metal5
MIM_Y = -52.0
place(pcell("cmim", w="38u", l="38u"), 0.0, MIM_Y)
rect("TopMetal1", -4.0, MIM_Y + 18.0, 2.0, MIM_Y + 20.0)
place(pcell("via_stack", b_layer="Metal4", t_layer="TopMetal1"), LINKS["comp"], MIM_Y + 19.0)
ends["comp"].append(MIM_Y + 19.0)
rect("Metal5", 38.0, MIM_Y + 10.0, VDD_X + 0.35, MIM_Y + 11.0)
place(pcell("via_stack", b_layer="Metal4", t_layer="Metal5"), VDD_X, MIM_Y + 10.5)
ends["vdd"].append(MIM_Y + 10.5)

PORTS = ["vdd", "vss", "pbias", "iout", "drive", "line"] + [f"t{bit}" for bit in range(6)]
NAMED = ["shift", "comp", "dump"]
for net, points in ends.items():
    if len(points) < 2 and net not in PORTS:
        raise RuntimeError(f"net {net} has a link with {len(points)} ends")
    vwire("Metal4", LINKS[net], min(points), max(points))
    if net in PORTS or net in NAMED:
        label(net, LINKS[net], max(points), pin=net in PORTS)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/sb_dac.gds")
