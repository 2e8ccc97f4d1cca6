import os
import klayout.db as db

# SIZES (cells/mixer.spice, cells/nic.spice)
SWITCH_W, SWITCH_L, SWITCH_NG = 180, 0.13, 36  # XS0 to XS270
CD_SIDE, CD_UNITS = 68.8, 8  # XCDI_P and XCDI_N together
CCM_SIDE, CCM_UNITS = 73.5, 2  # XCI_P to XCQ_N, m per node
PAIR_W, PAIR_L, PAIR_NG = 1200, 0.13, 240  # XM1, XM2
PAIR_PARTS = 4
CS_SIDE, CS_UNITS = 71, 5  # XCS
RZ_W, RZ_L, RZ_UNITS = 2, 1.6, 8  # XRZ1 to XRZ8
TAIL_W, TAIL_NG = 800, 160  # XT1, XT2
TAIL_PARTS = 4
SINK_W, SINK_NG = 1100, 220  # XK1, XK2
SINK_PARTS = 4
SINK_DIODE_W, SINK_DIODE_NG = 95, 19  # XKD
LONG_L = 2  # XK1, XK2, XKD, XDUMP
REF_DIODE_W, REF_DIODE_NG = 20, 4  # XTD
CM_TAIL_W, CM_TAIL_NG = 160, 16  # XTA
CM_SIDE_W, CM_SIDE_NG = 60, 4  # XAP, XAN
CM_REF_W, CM_REF_NG = 78, 6  # XAR
CM_DUMP_W, CM_DUMP_NG = 80, 16  # XDUMP
BIAS_L = 0.5  # XTD, XT1, XT2, XTA, XAP, XAN, XAR
UNIT_W, UNIT_L = 2, 16.2  # every rppd unit but Rz
REF_UNITS = 4  # XRD1 to XRD4, in series
TAIL_UNITS = 10  # XRT1_1 to XRT1_10, in parallel, and the same for XRT2
CM_TAIL_UNITS = 2  # XRA1, XRA2, in parallel
NODE_UNITS = 2  # XRN1, XRN2, in series between P and N

OUT = os.environ.get("NPATH_GDS", "build/gds/npath_core.gds")

# LAYERS
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "NWell": (31, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN = {"Metal3": (30, 2), "Metal4": (50, 2), "Metal5": (67, 2), "TopMetal1": (126, 2)}
VIAS = {  # size, space, enclosure below, enclosure above
    "Via1": (0.19, 0.29, 0.05, 0.05), "Via2": (0.19, 0.29, 0.05, 0.05),
    "Via3": (0.19, 0.29, 0.05, 0.05), "Via4": (0.19, 0.29, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.1, 0.42),
}

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
assert db.Library.library_by_name("SG13_dev"), "the kit's PCells need KLAYOUT_PATH"
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
pin_layer = {name: layout.layer(*spec) for name, spec in PIN.items()}
top = layout.create_cell("npath_core")


def um(value):
    return int(round(value * 200)) * 5


def fmt(value):
    return f"{round(value, 4):g}u"


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def vias(cell, name, x1, y1, x2, y2, inset=None):
    size, space, enclosure, _ = VIAS[name]
    inset_x, inset_y = inset or (enclosure, enclosure)
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    span_x = x2 - x1 - 2 * inset_x
    span_y = y2 - y1 - 2 * inset_y
    count_x = max(1, int((span_x + space) // (size + space)))
    count_y = max(1, int((span_y + space) // (size + space)))
    assert span_x >= size - 1e-6 and span_y >= size - 1e-6, (name, x1, y1, x2, y2)
    start_x = (x1 + x2) / 2 - (count_x * size + (count_x - 1) * space) / 2
    start_y = (y1 + y2) / 2 - (count_y * size + (count_y - 1) * space) / 2
    for i in range(count_x):
        for j in range(count_y):
            x = round((start_x + i * (size + space)) * 200) / 200
            y = round((start_y + j * (size + space)) * 200) / 200
            box(cell, name, x, y, x + size, y + size)


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    assert cell is not None, name
    return cell


def place(parent, child, x, y, mirror_x=False, mirror_y=False):
    if mirror_x and mirror_y:
        trans = db.Trans(db.Trans.R180, um(x), um(y))
    elif mirror_x:
        trans = db.Trans(db.Trans.M90, um(x), um(y))
    elif mirror_y:
        trans = db.Trans(db.Trans.M0, um(x), um(y))
    else:
        trans = db.Trans(um(x), um(y))
    parent.insert(db.CellInstArray(child.cell_index(), trans))
    return trans


def label(text, name, x1, y1, x2, y2):
    top.shapes(pin_layer[name]).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
    top.shapes(pin_layer[name]).insert(db.Text(text, um((x1 + x2) / 2), um((y1 + y2) / 2)))


class Band:
    def __init__(self, x1, y1, x2, y2):
        self.x1, self.y1, self.x2, self.y2 = x1, y1, x2, y2

    def moved(self, dx, dy, mirror_y=False):
        ys = (-self.y2, -self.y1) if mirror_y else (self.y1, self.y2)
        return Band(self.x1 + dx, ys[0] + dy, self.x2 + dx, ys[1] + dy)


# MOS WITH BANDS
# Every device is one kit PCell with its own wiring: fingers to Metal2, sources and drains to
# two Metal3 bands over the channel, gates to a poly, Metal1, Metal2 and Metal3 strip below it,
# and a well or substrate tap above it, tied to the source band unless the bulk is apart.
def mos(kind, w, l, ng, tap="source"):
    name = f"{kind}_{w:g}_{l:g}_{ng}_{tap}"
    if layout.has_cell(name):
        return layout.cell(name), devices[name]
    cell = layout.create_cell(name)
    device = pcell(kind, w=fmt(w), l=fmt(l), ng=str(ng))
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    finger = w / ng
    contacts = db.Region(device.begin_shapes_rec(layer["Cont"]))
    columns = sorted({(b.bbox().left + b.bbox().right) / 2000 for b in contacts.each() if b.bbox().top <= um(finger)})
    gates = sorted({(b.bbox().left, b.bbox().right) for b in db.Region(device.begin_shapes_rec(layer["GatPoly"])).each_merged()})
    gates = [(a / 1000, b / 1000) for a, b in gates]
    x_left, x_right = columns[0] - 0.145, columns[-1] + 0.145
    mid = finger / 2

    # fingers
    # Each finger reaches Metal2 and Metal3 only over its own half, so that source and drain
    # stripes never run side by side (the switch drains are the RF node).
    if finger >= 4:
        halves = {"s": (mid + 0.5, finger - 0.25), "d": (0.25, mid - 0.5)}
    else:
        halves = {"s": (mid + 0.15, finger - 0.1), "d": (0.1, mid - 0.15)}
    for index, x in enumerate(columns):
        y1, y2 = halves["s" if index % 2 == 0 else "d"]
        for metal in ("Metal1", "Metal2"):
            box(cell, metal, x - 0.105, y1, x + 0.105, y2)
        vias(cell, "Via1", x - 0.105, y1, x + 0.105, y2, inset=(0.01, 0.05))
        vias(cell, "Via2", x - 0.105, y1, x + 0.105, y2, inset=(0.01, 0.05))
    box(cell, "Metal3", x_left, halves["d"][0], x_right, halves["d"][1])

    # gate strip
    box(cell, "GatPoly", gates[0][0] - 0.1, -0.56, gates[-1][1] + 0.1, -0.18)
    for a, b in gates:
        c = (a + b) / 2
        box(cell, "Cont", c - 0.08, -0.45, c + 0.08, -0.29)
    strip_left, strip_right = min(x_left, gates[0][0] - 0.2), max(x_right, gates[-1][1] + 0.2)
    for metal in ("Metal1", "Metal2", "Metal3"):
        box(cell, metal, strip_left, -0.515, strip_right, -0.225)
    for a, b in gates[::2]:
        c = (a + b) / 2
        vias(cell, "Via1", c - 0.145, -0.515, c + 0.145, -0.225)
        vias(cell, "Via2", c - 0.145, -0.515, c + 0.145, -0.225)
    bands = {
        "d": Band(x_left, halves["d"][0], x_right, halves["d"][1]),
        "g": Band(strip_left, -0.515, strip_right, -0.225),
    }

    # tap
    tap_cell = pcell("ntap1" if kind == "pmos" else "ptap1", w=fmt(x_right - x_left + 0.4), l="1u")
    tap_y = finger + 1.2
    cell.insert(db.CellInstArray(tap_cell.cell_index(), db.Trans(um(x_left - 0.2), um(tap_y))))
    pad = db.Region(tap_cell.begin_shapes_rec(layer["Metal1"])).bbox()
    m1 = (x_left - 0.2 + pad.left / 1000, tap_y + pad.bottom / 1000, x_left - 0.2 + pad.right / 1000, tap_y + pad.top / 1000)
    for metal in ("Metal2", "Metal3"):
        box(cell, metal, *m1)
    vias(cell, "Via1", *m1)
    vias(cell, "Via2", *m1)
    if kind == "pmos":
        box(cell, "NWell", x_left - 0.5, -0.31, x_right + 0.5, tap_y + 1.31)
    source_top = halves["s"][1]
    if tap == "source":
        source_top = m1[3]
    else:
        bands["b"] = Band(*m1)
    box(cell, "Metal3", x_left, halves["s"][0], x_right, source_top)
    bands["s"] = Band(x_left, halves["s"][0], x_right, source_top)
    bands["width"] = x_right - x_left
    devices[name] = bands
    return cell, bands


devices = {}


# a device placed in a parent cell, with its bands in the parent's coordinates
class Placed:
    def __init__(self, parent, kind, w, l, ng, x, y, tap="source", mirror_y=False):
        cell, bands = mos(kind, w, l, ng, tap)
        place(parent, cell, x, y, mirror_y=mirror_y)
        self.bands = {k: v.moved(x, y, mirror_y) for k, v in bands.items() if k != "width"}
        self.width = bands["width"]


# TRUNKS AND VERTICALS
class Trunks:
    def __init__(self, cell, trunks):
        self.cell = cell
        self.trunks = trunks  # name -> (x1, y1, x2, y2) on Metal5
        self.metal4 = []
        for name, (x1, y1, x2, y2) in trunks.items():
            box(cell, "Metal5", x1, y1, x2, y2)

    # Metal4 from a Metal3 band to the net's trunk, at x; the band is stretched to reach x
    def drop(self, band, net, x, width=0.8):
        x1, x2 = x - width / 2, x + width / 2
        if x1 < band.x1 or x2 > band.x2:
            box(self.cell, "Metal3", min(x1, band.x1), band.y1, max(x2, band.x2), band.y2)
        vias(self.cell, "Via3", x1, band.y1, x2, band.y2)
        trunk = self.trunks[net]
        assert trunk[0] <= x1 and x2 <= trunk[2], (net, x, trunk)
        vias(self.cell, "Via4", x1, trunk[1], x2, trunk[3])
        y_low = min(band.y1, trunk[1])
        y_high = max(band.y2, trunk[3])
        box(self.cell, "Metal4", x1, y_low, x2, y_high)
        self.metal4.append((net, x1, y_low, x2, y_high))

    # Metal4 between two trunks of one net
    def link(self, net_a, net_b, x, width=2.0):
        a, b = self.trunks[net_a], self.trunks[net_b]
        x1, x2 = x - width / 2, x + width / 2
        vias(self.cell, "Via4", x1, a[1], x2, a[3])
        vias(self.cell, "Via4", x1, b[1], x2, b[3])
        y_low, y_high = min(a[1], b[1]), max(a[3], b[3])
        box(self.cell, "Metal4", x1, y_low, x2, y_high)
        self.metal4.append((net_a, x1, y_low, x2, y_high))

    # whether a drop clears every other Metal4 line, or lies exactly on one of its own net
    def free(self, band, net, x, width):
        trunk = self.trunks[net]
        line = (net, x - width / 2, min(band.y1, trunk[1]), x + width / 2, max(band.y2, trunk[3]))
        return not any(self.clash(line, other) for other in self.metal4)

    @staticmethod
    def clash(a, b):
        near = a[1] < b[3] + 0.3 and b[1] < a[3] + 0.3 and a[2] < b[4] + 0.3 and b[2] < a[4] + 0.3
        stacked = a[0] == b[0] and abs(a[1] - b[1]) < 1e-6 and abs(a[3] - b[3]) < 1e-6
        return near and not stacked

    # Metal4 lines must clear each other, unless two of one net lie exactly on top of each other
    def check(self):
        for i, a in enumerate(self.metal4):
            for b in self.metal4[i + 1:]:
                if self.clash(a, b) and a[0] != b[0]:
                    raise AssertionError(f"Metal4 {a} against {b}")
                if self.clash(a, b) and min(a[4], b[4]) > max(a[2], b[2]):
                    raise AssertionError(f"Metal4 {a} half over {b}")


# FLOORPLAN
CENTER = 377.0
ROW1_Y = 5.0
ROW_PITCH = 10.0
ROW2_Y = 91.0
HUB_Y = 11.0
DEVICE_GAP = 4.0

# capacitor rows above the NIC, split by a lane for the feeds of the upper rows
ARRAY_Y = ROW2_Y + 42.0
LANE_X = 189.0  # lane centre line
LANE = 64.0
UNIT_GAP = 2.0
FEED = 6.0  # TopMetal1 feed width
SZ_END = LANE_X - 3.2

# trunks, bottom to top; SZ shares the top track with VSS, from the outer edge to the lane
TRUNKS = {
    "VSS_RAIL": (0.5, 2.5), "N": (45.0, 48.0), "P": (49.0, 52.0), "SG": (53.0, 54.2),
    "DUMP": (55.2, 56.4), "VBB": (57.4, 58.6), "VBP": (59.6, 60.8), "CS": (61.8, 63.0),
    "SA": (64.0, 65.2), "SD": (68.4, 69.6), "ST2": (70.6, 71.8),
    "ST1": (72.8, 74.0), "S2": (75.0, 77.0), "S1": (78.0, 80.0), "VDD": (81.0, 84.0),
    "VSS": (85.0, 88.0), "SZ": (85.0, 88.0),
}
half = layout.create_cell("npath_half")
spans = {name: (2.0, CENTER) for name in TRUNKS}
spans["VSS"] = (SZ_END + 1.0, CENTER)
spans["SZ"] = (2.0, SZ_END)
for name in ("S1", "S2", "SG", "VBP", "CS", "DUMP", "SA", "SD", "ST1", "ST2"):
    spans[name] = (2.0, CENTER - 40.0)
for name in ("P", "N"):
    spans[name] = (2.0, CENTER - 1.0)
trunks = Trunks(half, {name: (spans[name][0], y1, spans[name][1], y2) for name, (y1, y2) in TRUNKS.items()})


# SWITCHES
# Both switches of this half face the hub with their drains; the mirrored half gives the other two.
switch_width = mos("nmos", SWITCH_W, SWITCH_L, SWITCH_NG, tap="bulk")[1]["width"]
switch_x = CENTER - 1.0 - switch_width - 0.145
upper = Placed(half, "nmos", SWITCH_W, SWITCH_L, SWITCH_NG, switch_x, HUB_Y + 1.0, tap="bulk")
lower = Placed(half, "nmos", SWITCH_W, SWITCH_L, SWITCH_NG, switch_x, HUB_Y - 1.0, tap="bulk", mirror_y=True)
# The hub joins the two drain bands at the centre line only, clear of the gate strips.
for device in (upper, lower):
    band = device.bands["d"]
    box(half, "Metal4", band.x1, band.y1, CENTER, band.y2)
    vias(half, "Via3", band.x1, band.y1, band.x2, band.y2)
box(half, "Metal4", CENTER - 0.8, lower.bands["d"].y1, CENTER, upper.bands["d"].y2)
edge = upper.bands["s"].x1
for x in (edge + 4.0, edge + 12.0):
    trunks.drop(upper.bands["s"], "P", x, width=2.0)
trunks.drop(upper.bands["b"], "VSS", edge + 8.0, width=1.0)
trunks.drop(lower.bands["s"], "N", edge - 2.0, width=2.0)
for x in (edge + 4.0, edge + 12.0):
    trunks.drop(lower.bands["b"], "VSS_RAIL", x, width=1.0)
LO_END = edge - 6.0
for device in (upper, lower):
    band = device.bands["g"]
    box(half, "Metal3", LO_END, band.y1, band.x2, band.y2)
lo_labels = [(LO_END, b.y1, LO_END + 1.0, b.y2) for b in (upper.bands["g"], lower.bands["g"])]
trunks.link("VSS_RAIL", "VSS", CENTER - 29.0, width=2.0)


# DROPS ON A GRID
# Every net of a column has its own offset on a grid that all rows of the column share, so
# parts stacked in rows reach their trunks on Metal4 lines that never cross. Terminals on one
# net take the grid points in turn.
def grid(device, x0, period, offsets, terminals, width=0.8):
    band = device.bands["s"]
    by_net = {}
    for terminal, net in terminals:
        by_net.setdefault(net, []).append(terminal)
    for net, names in by_net.items():
        count = 0
        k = int((band.x1 - x0 - offsets[net]) // period)
        while True:
            x = x0 + offsets[net] + k * period
            k += 1
            if x + width / 2 > band.x2 - 0.2:
                break
            if x - width / 2 < band.x1 + 0.2 or not trunks.free(device.bands[names[count % len(names)]], net, x, width):
                continue
            trunks.drop(device.bands[names[count % len(names)]], net, x, width)
            count += 1
        assert count >= len(names), (net, band.x1, band.x2)


# verticals of a small device: drain left, gate centre, source right, and the well tap
# beside the gate when the bulk is apart
def narrow(device, d, g, s, b=None):
    band = device.bands["g"]
    trunks.drop(device.bands["d"], d, band.x1 - 1.4)
    trunks.drop(device.bands["g"], g, (band.x1 + band.x2) / 2)
    trunks.drop(device.bands["s"], s, band.x2 + 1.4)
    if b:
        trunks.drop(device.bands["b"], b, band.x1 + 0.7)


# NIC, ROWS ABOVE THE CHANNEL
# SOURCE RESISTORS
# One row of identical rppd units with a dummy at each end, tied to VDD, which LVS drops.
# Series units turn at alternate ends, so each chain is joined on alternate pads.
def chain(nets):
    units = []
    for i in range(len(nets) - 1):
        pair = (nets[i], nets[i + 1])
        units.append(pair if i % 2 == 0 else pair[::-1])
    return units


unit_cell = pcell("rppd", w=fmt(UNIT_W), l=fmt(UNIT_L), b="0")
ref_chain = chain(["VDD"] + [f"SD{i}" for i in range(1, REF_UNITS)] + ["SD"])
node_chain = chain(["P"] + [f"PN{i}" for i in range(1, NODE_UNITS)] + ["N"])
resistor_units = (
    [("VDD", "VDD")] + [("VDD", "ST1")] * TAIL_UNITS + [("VDD", "SA")] * CM_TAIL_UNITS
    + ref_chain + node_chain + [("VDD", "ST2")] * TAIL_UNITS + [("VDD", "VDD")]
)
UNIT_PITCH = UNIT_W + 1.0
unit_x, unit_y = 4.0, ROW2_Y + 0.8
pads = db.Region(unit_cell.begin_shapes_rec(layer["Metal1"])).each_merged()
pads = sorted([(p.bbox().left / 1000, p.bbox().bottom / 1000, p.bbox().right / 1000, p.bbox().top / 1000) for p in pads], key=lambda p: p[1])
unit_pads = {"top": pads[-1], "bottom": pads[0]}
for i in range(len(resistor_units)):
    place(half, unit_cell, unit_x + i * UNIT_PITCH, unit_y)
    for pad in unit_pads.values():
        ux = unit_x + i * UNIT_PITCH
        vias(half, "Via1", ux + pad[0], unit_y + pad[1], ux + pad[2], unit_y + pad[3])
for side, index, drop_x in (("top", 0, 0.3), ("bottom", 1, 1.7)):
    pad = unit_pads[side]
    first = 0
    for i in range(1, len(resistor_units) + 1):
        if i < len(resistor_units) and resistor_units[i][index] == resistor_units[first][index]:
            continue
        net = resistor_units[first][index]
        strip = (unit_x + first * UNIT_PITCH + pad[0], unit_y + pad[1], unit_x + (i - 1) * UNIT_PITCH + pad[2], unit_y + pad[3])
        for metal in ("Metal2", "Metal3"):
            box(half, metal, *strip)
        vias(half, "Via2", *strip)
        if net in TRUNKS:
            ends = {first, i - 1} if i - first > 4 else {first}
            for j in sorted(ends):
                trunks.drop(Band(*strip), net, unit_x + j * UNIT_PITCH + drop_x)
        first = i
resistor_right = unit_x + len(resistor_units) * UNIT_PITCH

# RZ
# Identical units in a row with a dummy at each end; the dummies are shorted to SZ.
RZ_PITCH = RZ_W + 1.0
rz_cell = pcell("rppd", w=fmt(RZ_W), l=fmt(RZ_L), b="0")
rz_x, rz_y = 10.0, ROW2_Y + 21.0
units = RZ_UNITS + 2
for i in range(units):
    place(half, rz_cell, rz_x + i * RZ_PITCH, rz_y)
pads = db.Region(rz_cell.begin_shapes_rec(layer["Metal1"])).each_merged()
pads = sorted([(p.bbox().left / 1000, p.bbox().bottom / 1000, p.bbox().right / 1000, p.bbox().top / 1000) for p in pads], key=lambda p: p[1])
bottom_pad, top_pad = pads[0], pads[-1]
left_end = rz_x - 1.0
right_end = rz_x + (units - 1) * RZ_PITCH + RZ_W + 1.0
for i in range(units):
    ux = rz_x + i * RZ_PITCH
    for pad in (bottom_pad, top_pad):
        vias(half, "Via1", ux + pad[0], rz_y + pad[1], ux + pad[2], rz_y + pad[3])
sz_strip = (left_end, rz_y + bottom_pad[1], right_end, rz_y + bottom_pad[3])
s2_strip = (rz_x + RZ_PITCH, rz_y + top_pad[1], rz_x + RZ_UNITS * RZ_PITCH + RZ_W, rz_y + top_pad[3])
for strip in (sz_strip, s2_strip):
    box(half, "Metal2", *strip)
    box(half, "Metal3", *strip)
    vias(half, "Via2", *strip)
for end, ux in ((left_end, rz_x), (right_end - 0.3, rz_x + (units - 1) * RZ_PITCH)):
    box(half, "Metal2", min(end, ux), rz_y + top_pad[1], max(end + 0.3, ux + RZ_W), rz_y + top_pad[3])
    box(half, "Metal2", end, rz_y + bottom_pad[1], end + 0.3, rz_y + top_pad[3])
# The Rz drops fall between the resistor row's own, whose units lie below.
trunks.drop(Band(*sz_strip), "SZ", rz_x + 3.0)
trunks.drop(Band(*sz_strip), "SZ", rz_x + 20.0)
trunks.drop(Band(*s2_strip), "S2", rz_x + 8.0)
trunks.drop(Band(*s2_strip), "S2", rz_x + 14.0)


# TAILS
# Four parts per tail stacked in one column, wells on VDD and sources on the rppd units.
TAIL_PART_W, TAIL_PART_NG = TAIL_W / TAIL_PARTS, TAIL_NG // TAIL_PARTS
tail_width = mos("pmos", TAIL_PART_W, BIAS_L, TAIL_PART_NG, tap="bulk")[1]["width"]


def tail(x, drain, source):
    offsets = {drain: 0.6, "VBP": 1.9, source: 3.2, "VDD": 4.5}
    for row in range(TAIL_PARTS):
        part = Placed(half, "pmos", TAIL_PART_W, BIAS_L, TAIL_PART_NG, x, ROW2_Y + row * ROW_PITCH, tap="bulk")
        grid(part, x, 6.0, offsets, [("d", drain), ("g", "VBP"), ("s", source), ("b", "VDD")])


x = resistor_right + DEVICE_GAP
tail(x, "S1", "ST1")
x += tail_width + DEVICE_GAP

# CROSS-COUPLED PAIR
# Four parts of each device, ABBA over BAAB, one well per part tied to its own source,
# and a dummy at each end of both rows.
PART_W, PART_NG = PAIR_W / PAIR_PARTS, PAIR_NG // PAIR_PARTS
PAIR_ROWS = ("ABBA", "BAAB")
PAIR_NETS = {"A": ("S1", "P", "N"), "B": ("S2", "N", "P")}
WELL_GAP = 3.0
# The ntap1 PCell draws nBuLay under each tap, so the VDD dummies keep 3.2 um from the parts (NBL.c).
DUMMY_GAP = 4.2
part_width = mos("pmos", PART_W, PAIR_L, PART_NG)[1]["width"]
dummy_width = mos("pmos", 2 * PART_W / PART_NG, PAIR_L, 2)[1]["width"]
pair_x = x
for row, pattern in enumerate(PAIR_ROWS):
    y = ROW2_Y + row * ROW_PITCH
    dummy = Placed(half, "pmos", 2 * PART_W / PART_NG, PAIR_L, 2, x, y)
    for terminal in "dgs":
        trunks.drop(dummy.bands[terminal], "VDD", x + dummy_width / 2)
    column_x = x + dummy_width + DUMMY_GAP
    for kind in pattern:
        part = Placed(half, "pmos", PART_W, PAIR_L, PART_NG, column_x, y)
        source, drain, gate = PAIR_NETS[kind]
        offsets = {"S1": 1.2, "S2": 3.6, "P": 6.0, "N": 8.4}
        trunks.drop(part.bands["s"], source, column_x + offsets[source])
        trunks.drop(part.bands["d"], drain, column_x + offsets[drain])
        trunks.drop(part.bands["g"], gate, column_x + offsets[gate])
        column_x += part_width + WELL_GAP
    column_x += DUMMY_GAP - WELL_GAP
    dummy = Placed(half, "pmos", 2 * PART_W / PART_NG, PAIR_L, 2, column_x, y)
    for terminal in "dgs":
        trunks.drop(dummy.bands[terminal], "VDD", column_x + dummy_width / 2)
x = column_x + dummy_width + DEVICE_GAP
tail(x, "S2", "ST2")

# BIAS AND CM DEVICES
# A row above the pair, each device over the free part of a pair column, where no pair
# vertical runs.
BIAS_DEVICES = [
    [("pmos", REF_DIODE_W, REF_DIODE_NG, ("VBP", "VBP", "SD", "VDD"))],
    [("pmos", CM_TAIL_W, CM_TAIL_NG, ("CS", "VBP", "SA", "VDD"))],
    [("pmos", CM_SIDE_W, CM_SIDE_NG, ("DUMP", "P", "CS", None)), ("pmos", CM_SIDE_W, CM_SIDE_NG, ("DUMP", "N", "CS", None))],
    [("pmos", CM_REF_W, CM_REF_NG, ("SG", "VBB", "CS", None))],
]
for column, group in enumerate(BIAS_DEVICES):
    x = pair_x + dummy_width + DUMMY_GAP + column * (part_width + WELL_GAP) + 11.5
    for kind, w, ng, (d, g, s, b) in group:
        device = Placed(half, kind, w, BIAS_L, ng, x, ROW2_Y + 2 * ROW_PITCH, tap="bulk" if b else "source")
        narrow(device, d, g, s, b)
        x += device.width + 5.0
    assert x - 5.0 + 1.8 < pair_x + dummy_width + DUMMY_GAP + (column + 1) * (part_width + WELL_GAP) - 0.5, column


# NIC, ROWS BELOW THE CHANNEL
# One row per sink part, a part of K1 and one of K2 side by side and swapped from row to row;
# XKD and XDUMP in a column of their own at the outer edge. They are drawn after the rows
# above, so that their grid skips the points where a vertical from above already runs.
diode_x = 4.0
diode = Placed(half, "nmos", SINK_DIODE_W, LONG_L, SINK_DIODE_NG, diode_x, ROW1_Y)
diode_offsets = {"SG": 0.6, "DUMP": 1.9, "VSS_RAIL": 3.2}
grid(diode, diode_x, 4.5, diode_offsets, [("d", "SG"), ("g", "SG"), ("s", "VSS_RAIL")])
dump = Placed(half, "nmos", CM_DUMP_W, LONG_L, CM_DUMP_NG, diode_x, ROW1_Y + ROW_PITCH)
grid(dump, diode_x, 4.5, diode_offsets, [("d", "DUMP"), ("g", "DUMP"), ("s", "VSS_RAIL")])

SINK_PART_W, SINK_PART_NG = SINK_W / SINK_PARTS, SINK_NG // SINK_PARTS
sink_width = mos("nmos", SINK_PART_W, LONG_L, SINK_PART_NG)[1]["width"]
sink_x = diode_x + diode.width + DEVICE_GAP
sink_offsets = {"P": 0.6, "N": 1.9, "SG": 3.2, "VSS_RAIL": 4.5}
for row in range(SINK_PARTS):
    order = ("P", "N") if row % 2 == 0 else ("N", "P")
    for column, drain in enumerate(order):
        x = sink_x + column * (sink_width + DEVICE_GAP)
        part = Placed(half, "nmos", SINK_PART_W, LONG_L, SINK_PART_NG, x, ROW1_Y + row * ROW_PITCH)
        grid(part, sink_x, 8.0, sink_offsets, [("d", drain), ("g", "SG"), ("s", "VSS_RAIL")])


# CAPACITORS
# TopMetal1 feeds run straight down over the NIC rows to their trunks. A feed from a top
# plate starts on the unit's own TopMetal1; one from a bottom plate starts on a Metal5 tab
# below the unit, with TopVia1 kept 2.4 um below the MIM and its TopMetal1 clear of the unit's.
def feed(net, x, top):
    y1, y2 = TRUNKS[net]
    box(half, "TopMetal1", x, y1 - 1.0, x + FEED, top)
    vias(half, "TopVia1", x, y1, x + FEED, y2, inset=(0.42, 0.1))


def plate_feed(net, x, plate_y):
    box(half, "Metal5", x, plate_y - 7.0, x + FEED, plate_y - 0.5)
    vias(half, "TopVia1", x, plate_y - 6.5, x + FEED, plate_y - 2.0, inset=(0.42, 0.42))
    feed(net, x, plate_y - 2.0)


# units of one row, half on each side of the lane
def split_row(side, count):
    pitch = side + UNIT_GAP
    left = [LANE_X - LANE / 2 - side - k * pitch for k in reversed(range(count // 2))]
    return left + [2 * LANE_X - x - side for x in reversed(left)]


# C_D
# Columns in the row pattern ABBA, each column one kind over both rows: A has its top plate
# on P and its bottom plate on N, B the reverse. Top plates of a column are joined on
# TopMetal1 and bottom plates on one Metal5 sheet. The two feeds of a column run side by
# side at its middle, and the right columns mirror the left ones, so P and N each get two
# top-plate and two bottom-plate feeds of one shape.
CD_PATTERN = "ABBA"
CD_NETS = {"A": ("P", "N"), "B": ("N", "P")}  # top plate, bottom plate
CD_ROWS = CD_UNITS // len(CD_PATTERN)
CD_PITCH = CD_SIDE + UNIT_GAP
cd_cell = pcell("cmim", w=fmt(CD_SIDE), l=fmt(CD_SIDE))
cd_top = ARRAY_Y + (CD_ROWS - 1) * CD_PITCH + CD_SIDE
for kind, ux in zip(CD_PATTERN, split_row(CD_SIDE, len(CD_PATTERN))):
    top_net, bottom_net = CD_NETS[kind]
    box(half, "Metal5", ux - 0.6, ARRAY_Y - 0.6, ux + CD_SIDE + 0.6, cd_top + 0.6)
    for row in range(CD_ROWS):
        uy = ARRAY_Y + row * CD_PITCH
        place(half, cd_cell, ux, uy)
        if row + 1 < CD_ROWS:
            box(half, "TopMetal1", ux + 20.0, uy + CD_SIDE - 0.5, ux + CD_SIDE - 20.0, uy + CD_PITCH + 0.5)
    near, far = ux + CD_SIDE / 2 - FEED - 1.5, ux + CD_SIDE / 2 + 1.5
    if ux > LANE_X:
        near, far = far, near
    feed(top_net, near, ARRAY_Y + 1.0)
    plate_feed(bottom_net, far, ARRAY_Y)

# C_CM
# P units left of the lane and N units right of it, bottom plates on one Metal5 sheet with
# a bridge over the lane. Each side's top plates reach the lane on TopMetal1.
ccm_y = cd_top + UNIT_GAP
ccm_top = ccm_y + CCM_SIDE
ccm_cell = pcell("cmim", w=fmt(CCM_SIDE), l=fmt(CCM_SIDE))
ccm_x = split_row(CCM_SIDE, 2 * CCM_UNITS)
for ux in ccm_x:
    place(half, ccm_cell, ux, ccm_y)
for units in (ccm_x[:CCM_UNITS], ccm_x[CCM_UNITS:]):
    box(half, "Metal5", units[0] - 0.6, ccm_y - 0.6, units[-1] + CCM_SIDE + 0.6, ccm_top + 0.6)
    for ux in units[:-1]:
        box(half, "TopMetal1", ux + CCM_SIDE - 0.5, ccm_y + 20.0, ux + CCM_SIDE + UNIT_GAP + 0.5, ccm_top - 20.0)
box(half, "Metal5", LANE_X - LANE / 2, ccm_y + 40.0, LANE_X + LANE / 2, ccm_y + 55.0)

# lane, left to right: P, SZ, VSS on Metal5, S1, N
# The lane is wider than its feeds need, so that P and N run far from SZ and S1, which
# would otherwise couple to one node only.
box(half, "Metal5", LANE_X - 2.0, TRUNKS["VSS"][0], LANE_X + 2.0, ccm_y + 55.0)
lane_edge = LANE_X - LANE / 2 + 3.0
box(half, "TopMetal1", lane_edge - 8.0, ccm_y + 5.0, lane_edge + FEED, ccm_y + 25.0)
feed("P", lane_edge, ccm_y + 25.0)
box(half, "TopMetal1", 2 * LANE_X - lane_edge - FEED, ccm_y + 5.0, 2 * LANE_X - lane_edge + 8.0, ccm_y + 25.0)
feed("N", 2 * LANE_X - lane_edge - FEED, ccm_y + 25.0)

# CS ROW
# Top plates joined on TopMetal1 and bottom plates on one Metal5 sheet (SZ). The middle unit
# feeds S1 and SZ down the lane.
CS_PITCH = CS_SIDE + UNIT_GAP
cs_y = ccm_top + UNIT_GAP
cs_cell = pcell("cmim", w=fmt(CS_SIDE), l=fmt(CS_SIDE))
cs_x = [LANE_X - CS_SIDE / 2 + (i - CS_UNITS // 2) * CS_PITCH for i in range(CS_UNITS)]
box(half, "Metal5", cs_x[0] - 0.6, cs_y - 0.6, cs_x[-1] + CS_SIDE + 0.6, cs_y + CS_SIDE + 0.6)
for i, ux in enumerate(cs_x):
    place(half, cs_cell, ux, cs_y)
    if i + 1 < CS_UNITS:
        box(half, "TopMetal1", ux + CS_SIDE - 0.5, cs_y + 20.0, ux + CS_PITCH + 0.5, cs_y + CS_SIDE - 20.0)
feed("S1", LANE_X + 3.0, cs_y + 1.0)
plate_feed("SZ", LANE_X - 3.0 - FEED, cs_y)
array_top = cs_y + CS_SIDE

trunks.check()


# TOP
place(top, half, 0, 0)
place(top, half, 2 * CENTER, 0, mirror_x=True)
width = 2 * CENTER


def mirrored(x1, y1, x2, y2):
    return (width - x2, y1, width - x1, y2)


def trunk_label(net, trunk, x):
    y1, y2 = TRUNKS[trunk]
    label(net, "Metal5", x, y1, x + 1.0, y2)


trunk_label("BBI_P", "P", 4.0)
trunk_label("BBQ_P", "P", width - 5.0)
trunk_label("BBI_N", "N", 4.0)
trunk_label("BBQ_N", "N", width - 5.0)
trunk_label("IB_NIC_I", "VBP", 4.0)
trunk_label("IB_NIC_Q", "VBP", width - 5.0)
trunk_label("VBB", "VBB", 4.0)
trunk_label("VDD", "VDD", 4.0)
trunk_label("VSS", "VSS_RAIL", 4.0)
label("RF", "Metal4", CENTER - 0.5, HUB_Y - 0.5, CENTER + 0.5, HUB_Y + 0.5)
label("LO0", "Metal3", *lo_labels[0])
label("LO180", "Metal3", *lo_labels[1])
label("LO90", "Metal3", *mirrored(*lo_labels[0]))
label("LO270", "Metal3", *mirrored(*lo_labels[1]))

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
print("wrote", OUT, "size", f"{width:g} x {array_top + 0.6:g}")
