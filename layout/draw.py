import os

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DEVICES = os.path.join(ROOT, "build/gds/devices.gds")
OUTPUT = os.path.join(ROOT, "build/gds")

# SIZES
# Role, then kit device, W and L in um; the cell names follow layout/devices.py.
SIZES = {
    "ota_unit": ("pmos", 1, 10),
    "ota_pair": ("pmos", 7.5, 10),
    "ota_load": ("nmos", 2, 10),
    "ota_second": ("nmos", 1, 10),
    "ota_cc": ("cmim", 57, 57),
    "core_cas": ("nmos", 1, 1),
    "core_mir": ("nmos", 0.5, 10),
    "core_res": ("pmos", 1, 10),
    "core_fol": ("nmos", 1, 10),
    "core_snk": ("nmos", 0.3, 10),
    "core_ref": ("rppd", 0.5, 63),
    "core_rc": ("rhigh", 0.5, 100),
    "core_cc": ("cmim", 20, 20),
    "core_chp": ("cmim", 57.7, 57.7),
}
REFERENCE_SEGMENTS = 5

# MIRROR COLUMNS
# Letters from the top row down: D dummy, I the IBIAS diode, V the copy into Rref, B and G the amplifier copies,
# K the series chain from VD and O the series chain from IB_OTA. A chain runs down its first column and back up
# its second. Every unit is a cascode half (core_cas) beside a long half (core_mir).
MIRROR_COLUMNS = ["DBBBBBDD", "DIIIIIID", "DVVVVVVD", "DKKKKKKD", "DDKKKKKD", "DDVVVVVD", "DDIIIIID", "DGGGGGDD",
                  "DOOD"]
UNIT_NETS = {"I": ("IBIAS", "AI"), "V": ("VR", "AV"), "B": ("IB_BUF", "AB"), "G": ("IB_GAIN", "AG")}
CHAIN_TOPS = {"K": "VD", "O": "IB_OTA"}
CHANNEL = ["IBIAS", "AI", "AV", "VR", "VD", "IB_BUF", "IB_GAIN", "IB_OTA"]    # tracks above the array, bottom up

# LAYERS
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
CUT = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}

# RULES AND HABITS
GRID = 0.005
WIDTH = {1: 0.16, 2: 0.3, 3: 0.3, 4: 0.3, 5: 0.3, 6: 1.64}
CUT_SIZE = {1: 0.19, 2: 0.19, 3: 0.19, 4: 0.19, 5: 0.42}
PAD = {1: 0.4, 2: 0.4, 3: 0.4, 4: 0.4, 5: 0.8, 6: 1.7}
TAP = 0.36             # tap diffusion width, one contact plus 0.1 on each side
TAP_MARGIN = 1.0       # device diffusion to tap ring
WELL_MARGIN = 0.4      # NWell beyond the ntap ring
CONTACT_PITCH = 0.6


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def cell_name(kind, width, length):
    def text(value):
        return ("%.3f" % value).rstrip("0").rstrip(".").replace(".", "p")
    return "%s_%sx%s" % (kind, text(width), text(length))


library = gdstk.read_gds(DEVICES)
CELLS = {cell.name: cell for cell in library.cells}


def device_cell(role):
    name = cell_name(*SIZES[role])
    if name not in CELLS:
        raise SystemExit("%s (%s) is not in %s; run layout/devices.py" % (name, role, DEVICES))
    return CELLS[name]


def bounds(polygons):
    boxes = [polygon.bounding_box() for polygon in polygons]
    return (min(box[0][0] for box in boxes), min(box[0][1] for box in boxes),
            max(box[1][0] for box in boxes), max(box[1][1] for box in boxes))


def diffusion(role):
    polygons = device_cell(role).get_polygons(layer=ACTIV[0], datatype=ACTIV[1])
    return max((polygon.bounding_box() for polygon in polygons),
               key=lambda box: (box[1][0] - box[0][0]) * (box[1][1] - box[0][1]))


def size(role):
    box = diffusion(role)
    return box[1][0] - box[0][0], box[1][1] - box[0][1]


class Mos:
    """A placed transistor, with its diffusion strips named left and right."""

    def __init__(self, sheet, role, x, y):
        cell = device_cell(role)
        sheet.cell.add(gdstk.Reference(cell, (x, y)))
        self.sheet = sheet
        activ = diffusion(role)
        strips = sorted({polygon.bounding_box()[0][0] for polygon in cell.get_polygons(layer=METAL[1][0], datatype=0)})
        gate = bounds(cell.get_polygons(layer=POLY[0], datatype=POLY[1]))
        self.x0, self.y0 = x + activ[0][0], y + activ[0][1]
        self.x1, self.y1 = x + activ[1][0], y + activ[1][1]
        self.left = x + strips[0] + 0.08
        self.right = x + strips[-1] + 0.08
        self.gate_x0, self.gate_x1 = x + gate[0], x + gate[2]
        self.center = (self.gate_x0 + self.gate_x1) / 2

    def strip(self, side):
        return self.left if side == "left" else self.right

    def gate(self, side="below", x=None):
        """Poly pad with one contact beyond the diffusion; returns the contact's centre."""
        x = self.center if x is None else x
        if side == "below":
            y = self.y0 - 0.28
            self.sheet.box(POLY, x - 0.15, self.y0 - 0.43, x + 0.15, self.y0)
        else:
            y = self.y1 + 0.28
            self.sheet.box(POLY, x - 0.15, self.y1, x + 0.15, self.y1 + 0.43)
        self.sheet.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.sheet.box(METAL[1], x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        return x, y


class Cap:
    """A placed MIM capacitor; the plates are reached through tabs on its left side."""

    def __init__(self, sheet, role, x, y):
        cell = device_cell(role)
        sheet.cell.add(gdstk.Reference(cell, (x, y)))
        self.sheet = sheet
        self.mim = bounds(cell.get_polygons(layer=36, datatype=0))
        self.mim = (x + self.mim[0], y + self.mim[1], x + self.mim[2], y + self.mim[3])
        self.x0 = self.mim[0] - 0.6

    def bottom(self, y):
        """M5 tab off the bottom plate; returns the via point for a stack down."""
        self.sheet.box(METAL[5], self.x0 - 1.1, y - 0.4, self.x0 + 0.1, y + 0.4)
        return self.x0 - 0.7, y

    def top(self, y):
        """TopMetal1 tab off the top plate onto its own M5 island; returns the island's centre."""
        island = self.x0 - 2.0
        self.sheet.box(METAL[6], island - 0.85, y - 0.85, self.mim[0] + 1.5, y + 0.85)
        self.sheet.box(CUT[5], island - 0.21, y - 0.21, island + 0.21, y + 0.21)
        self.sheet.box(METAL[5], island - 0.4, y - 0.4, island + 0.4, y + 0.4)
        return island, y

    def top_below(self, x):
        """TopMetal1 tab off the top plate's lower edge onto an M5 island under the cap."""
        island = self.mim[1] - 0.6 - 2.0
        self.sheet.box(METAL[6], x - 0.85, island - 0.85, x + 0.85, self.mim[1] + 1.5)
        self.sheet.box(CUT[5], x - 0.21, island - 0.21, x + 0.21, island + 0.21)
        self.sheet.box(METAL[5], x - 0.4, island - 0.4, x + 0.4, island + 0.4)
        return x, island


class Sheet:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))), layer=layer[0], datatype=layer[1]))

    def wire(self, level, *points, width=None):
        half = (width or WIDTH[level]) / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.box(METAL[level], min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def via(self, x, y, lower, upper):
        lower, upper = min(lower, upper), max(lower, upper)
        if lower == upper:
            return
        for level in range(lower, upper):
            half = CUT_SIZE[level] / 2
            self.box(CUT[level], x - half, y - half, x + half, y + half)
        for level in range(lower, upper + 1):
            half = PAD[level] / 2
            self.box(METAL[level], x - half, y - half, x + half, y + half)

    def route(self, start, end, *points, lower=2):
        """Alternate vertical runs on metal `lower` and horizontal runs one level up, with vias at each turn.

        start and end are (x, y, level) terminals; points are the corners in between."""
        corners = [(start[0], start[1])] + list(points) + [(end[0], end[1])]
        self.via(start[0], start[1], start[2], lower if corners[1][0] == start[0] else lower + 1)
        for index, (a, b) in enumerate(zip(corners, corners[1:])):
            level = lower if a[0] == b[0] else lower + 1
            self.wire(level, a, b)
            if 0 < index:
                self.via(a[0], a[1], lower, lower + 1)
        last = lower if corners[-2][0] == end[0] else lower + 1
        self.via(end[0], end[1], end[2], last)

    def label(self, level, text, x, y):
        layer, _ = METAL[level]
        self.box((layer, 2), x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=2))

    def ring(self, x0, y0, x1, y1, well):
        """Tap ring whose inner edge is (x0, y0, x1, y1): ntap in an NWell, or ptap in pSD."""
        outer = (x0 - TAP, y0 - TAP, x1 + TAP, y1 + TAP)
        sides = [(outer[0], outer[1], outer[2], y0), (outer[0], y1, outer[2], outer[3]),
                 (outer[0], y0, x0, y1), (x1, y0, outer[2], y1)]
        for side in sides:
            self.box(ACTIV, *side)
            self.box(METAL[1], *side)
        middle = TAP / 2
        for y in (outer[1] + middle, y1 + middle):
            count = int((outer[2] - outer[0] - 2 * middle) / CONTACT_PITCH)
            for index in range(count + 1):
                self.contact(outer[0] + middle + index * (outer[2] - outer[0] - 2 * middle) / count, y)
        for x in (outer[0] + middle, x1 + middle):
            count = int((y1 - y0 - 0.6) / CONTACT_PITCH)
            for index in range(count + 1):
                self.contact(x, y0 + 0.3 + index * (y1 - y0 - 0.6) / count)
        if well:
            self.box(NWELL, outer[0] - WELL_MARGIN, outer[1] - WELL_MARGIN,
                     outer[2] + WELL_MARGIN, outer[3] + WELL_MARGIN)
        else:
            for side in sides:
                self.box(PSD, side[0] - 0.1, side[1] - 0.1, side[2] + 0.1, side[3] + 0.1)
        return outer

    def contact(self, x, y):
        self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def ptap_strip(self, left, y0, y1):
        """Contacted substrate tie, TAP wide, from y0 to y1."""
        self.box(ACTIV, left, y0, left + TAP, y1)
        self.box(METAL[1], left, y0, left + TAP, y1)
        self.box(PSD, left - 0.1, y0, left + TAP + 0.1, y1)
        count = int((y1 - y0 - 0.6) / CONTACT_PITCH)
        for index in range(count + 1):
            self.contact(left + TAP / 2, y0 + 0.3 + index * (y1 - y0 - 0.6) / count)

    def write(self):
        out = gdstk.Library(unit=1e-6, precision=1e-9)
        out.add(self.cell, *self.cell.dependencies(True))
        out.write_gds(os.path.join(OUTPUT, self.cell.name + ".gds"))
        box = self.cell.bounding_box()
        print("%-10s %.2f x %.2f um" % (self.cell.name, box[1][0] - box[0][0], box[1][1] - box[0][1]))


def other(side):
    return "right" if side == "left" else "left"


def snake(sheet, column, first, last, upper_side):
    """M1 jumpers joining the stacked devices column[first..last] in series, top to bottom."""
    side = other(upper_side)
    for row in range(first, last):
        x = column[row].strip(side)
        sheet.wire(1, (x, column[row + 1].y1), (x, column[row].y0))
        side = other(side)


def stub(sheet, device, side, ring_x):
    sheet.wire(1, (ring_x, middle(device)), (device.strip(side), middle(device)))


def stack(sheet, role, x, y, count, pitch):
    """count devices of one size, the top one with its diffusion's bottom at y."""
    return [Mos(sheet, role, x, y - row * pitch) for row in range(count)]


def dummy(sheet, device, side, edge):
    """Strips and gate of a dummy tied to the ring side at y = edge."""
    x, y = device.gate(side)
    end = device.y1 if side == "above" else device.y0
    for strip in (device.left, device.right):
        sheet.wire(1, (strip, end), (strip, edge))
    sheet.wire(1, (x, y), (x, edge))


def middle(device):
    return (device.y0 + device.y1) / 2


def resistor(sheet, role, x, y):
    """Places a straight resistor; returns the centres of its lower and upper Metal1 heads."""
    cell = device_cell(role)
    sheet.cell.add(gdstk.Reference(cell, (x, y)))
    heads = sorted((polygon.bounding_box() for polygon in cell.get_polygons(layer=METAL[1][0], datatype=0)),
                   key=lambda box: box[0][1])
    return [(x + (box[0][0] + box[1][0]) / 2, y + (box[0][1] + box[1][1]) / 2) for box in (heads[0], heads[-1])]


# LOOP AMPLIFIER
def loop_ota():
    sheet = Sheet("loop_ota")
    pitch = size("ota_load")[0] + 1.0

    # LOAD MIRROR, FOUR COLUMNS OF TEN, CHAINS A B A B
    load_pitch = size("ota_load")[1] + 1.0
    columns = [[Mos(sheet, "ota_load", column * pitch, (9 - row) * load_pitch) for row in range(10)]
               for column in range(4)]
    for column in columns:
        snake(sheet, column, 0, 9, "left")
        for device in column:
            device.gate("below")
    gate_bus = columns[0][0].y1 + 0.8
    for column in columns:
        sheet.via(column[0].center, columns[0][9].y0 - 0.28, 1, 2)
        sheet.wire(2, (column[0].center, columns[0][9].y0 - 0.28), (column[0].center, gate_bus))
        for device in column[:-1]:
            sheet.via(device.center, device.y0 - 0.28, 1, 2)
        sheet.via(column[0].center, gate_bus, 2, 3)
    sheet.wire(3, (columns[0][0].left, gate_bus), (columns[3][0].center, gate_bus))

    # chain A turns from column 0 to column 2 under the array on M1, chain B from 1 to 3 on M2
    bottom = columns[0][9].y0
    sheet.wire(1, (columns[0][9].left, bottom), (columns[0][9].left, bottom - 0.9),
               (columns[2][9].left, bottom - 0.9), (columns[2][9].left, bottom))
    for column in (columns[1], columns[3]):
        sheet.via(column[9].left, bottom + 0.3, 1, 2)
    sheet.wire(2, (columns[1][9].left, bottom + 0.3), (columns[1][9].left, bottom - 1.6),
               (columns[3][9].left, bottom - 1.6), (columns[3][9].left, bottom + 0.3))

    # SECOND STAGE ABOVE COLUMN 2
    second = Mos(sheet, "ota_second", columns[2][0].x0, gate_bus + 0.9)
    second_gate = second.gate("above", second.gate_x0 + 7.0)
    sheet.wire(1, (columns[2][0].left, columns[2][0].y1), (columns[2][0].left, second.y0))

    # SUBSTRATE RING
    load_ring = (columns[0][0].x0 - TAP_MARGIN - 0.2, bottom - 1.75 - TAP_MARGIN,
                 columns[3][0].x1 + TAP_MARGIN + 0.2, second_gate[1] + 0.43 + TAP_MARGIN)
    ring = sheet.ring(*load_ring, well=False)
    sheet.wire(1, (second.left, second.y1), (second.left, load_ring[3]))
    sheet.wire(1, (columns[3][0].left, columns[3][0].y1), (columns[3][0].left, load_ring[3]))
    sheet.label(1, "VSS", ring[0] + TAP / 2, (ring[1] + ring[3]) / 2)

    # PMOS REGION
    well_bottom = ring[3] + 2.6

    # BIAS, TAIL AND SECOND-STAGE LOAD, ONE COLUMN IN THE VDD WELL
    unit_pitch = size("ota_unit")[1] + 1.0
    unit_bottom = well_bottom + WELL_MARGIN + TAP + TAP_MARGIN + 0.43
    units = [Mos(sheet, "ota_unit", 0, unit_bottom + (9 - row) * unit_pitch) for row in range(10)]
    for device in units:
        device.gate("below")
        sheet.via(device.center, device.y0 - 0.28, 1, 2)
    vdd_ring = (units[0].x0 - TAP_MARGIN, units[9].y0 - 0.43 - TAP_MARGIN,
                units[0].x1 + TAP_MARGIN, units[0].y1 + 0.18 + TAP_MARGIN)
    outer = sheet.ring(*vdd_ring, well=True)
    sheet.label(1, "VDD", outer[0] + TAP / 2, (outer[1] + outer[3]) / 2)
    for row in (0, 1, 6, 7, 8, 9):
        stub(sheet, units[row], "left", vdd_ring[0])
    snake(sheet, units, 1, 5, "left")
    for row in (6, 7, 8):
        sheet.wire(1, (units[row].right, units[row + 1].y1), (units[row].right, units[row].y0))
    ib_top = outer[3] + 1.0
    sheet.wire(2, (units[0].center, units[9].y0 - 0.28), (units[0].center, ib_top))
    ib_tap = middle(units[0])
    sheet.via(units[0].right, ib_tap, 1, 2)
    sheet.wire(2, (units[0].center, ib_tap), (units[0].right, ib_tap))
    sheet.label(2, "IB", units[0].center, ib_top - 0.2)

    # INPUT PAIR, 2 x 4 COMMON CENTROID WITH DUMMY ROWS, SOURCE WELL
    pair_x = outer[2] + WELL_MARGIN + 2.0 + WELL_MARGIN + TAP + TAP_MARGIN
    pair_y = well_bottom + WELL_MARGIN + TAP + TAP_MARGIN + 0.43
    height = size("ota_pair")[1]
    rows_y = [pair_y + 3 * height + 2.2 + 1.2 + 1.0, pair_y + 2 * height + 2.2 + 1.2, pair_y + height + 2.2, pair_y]
    pair = [[Mos(sheet, "ota_pair", pair_x + column * pitch, y) for column in range(2)] for y in rows_y]
    m1a, m2a = pair[1]
    m2b, m1b = pair[2]
    pair_ring = (pair_x - TAP_MARGIN, pair_y - 0.43 - TAP_MARGIN,
                 pair_x + pitch + pair[0][1].x1 - pair[0][1].x0 + TAP_MARGIN, pair[0][0].y1 + 0.43 + TAP_MARGIN)
    outer = sheet.ring(*pair_ring, well=True)

    # dummies are off, every terminal on SRC
    for device in pair[0]:
        dummy(sheet, device, "above", pair_ring[3])
    for device in pair[3]:
        dummy(sheet, device, "below", pair_ring[1])

    # sources of the lower halves straight up to the dummy row
    for device in (m1a, m2a):
        sheet.wire(1, (device.left, device.y1), (device.left, pair[0][0].y0))

    # PAIRP1 in the gap between the halves on M1, PAIRN1 over it on M3
    gap = (m1a.y0 + m2b.y1) / 2
    sheet.wire(1, (m1a.right, m1a.y0), (m1a.right, gap), (m1b.left, gap), (m1b.left, m1b.y1))
    sheet.wire(1, (m2a.right, m2a.y0), (m2a.right, gap))
    sheet.wire(1, (m2b.left, m2b.y1), (m2b.left, gap))
    sheet.via(m2a.right, gap, 1, 3)
    sheet.via(m2b.left, gap, 1, 3)
    sheet.wire(3, (m2b.left, gap), (m2a.right, gap))

    # inputs: upper gates from above, lower gates from below, crossing under the lower half
    track_p = m2b.y0 - 0.9
    track_n = m2b.y0 - 1.5
    inp_upper = m1a.gate("above", m1a.gate_x0 + 3.0)
    inp_lower = m1b.gate("below", m1b.gate_x0 + 3.0)
    inn_upper = m2a.gate("above", m2a.gate_x0 + 7.0)
    inn_lower = m2b.gate("below", m2b.gate_x0 + 7.0)
    sheet.route((*inp_upper, 1), (*inp_lower, 1), (inp_upper[0], track_p), (inp_lower[0], track_p))
    sheet.route((*inn_upper, 1), (*inn_lower, 1), (inn_upper[0], track_n), (inn_lower[0], track_n))
    sheet.label(3, "INP", (inp_upper[0] + inp_lower[0]) / 2, track_p)
    sheet.label(3, "INN", (inn_upper[0] + inn_lower[0]) / 2, track_n)

    # TAIL INTO THE SOURCE RING
    tail = middle(units[5])
    sheet.route((units[5].right, tail, 1), (outer[0] + TAP / 2, tail, 1), lower=1)

    # MIRROR AND STAGE1 DOWN TO THE LOADS
    mirror_track = ring[3] + 0.7
    stage_track = ring[3] + 1.3
    out_track = ring[3] + 1.9
    top_left = columns[0][0].y1 - 0.3
    sheet.route((columns[0][0].left, top_left, 1), (m2b.right, middle(m2b), 1),
                (columns[0][0].left, mirror_track), (m2b.right, mirror_track))
    sheet.via(columns[0][0].left, gate_bus, 2, 3)
    sheet.route((columns[1][0].left, top_left, 1), (m1b.right, middle(m1b), 1),
                (columns[1][0].left, stage_track), (m1b.right, stage_track))
    sheet.route((*second_gate, 1), (second_gate[0], stage_track, 3))

    # OUT: second-stage loads, second-stage drain, capacitor
    out_tap = middle(units[9])
    sheet.route((units[9].right, out_tap, 1), (second.right, middle(second), 1),
                (units[9].right, out_track), (second.right, out_track))

    # MILLER CAPACITOR RIGHT OF THE PAIR
    cap = Cap(sheet, "ota_cc", max(outer[2], ring[2]) + 6.0, ring[1])
    bottom_plate = cap.bottom(out_track)
    sheet.wire(3, (second.right, out_track), bottom_plate)
    sheet.via(*bottom_plate, 3, 5)
    sheet.label(3, "OUT", (second.right + bottom_plate[0]) / 2, out_track)
    top_plate = cap.top(stage_track)
    sheet.wire(3, (m1b.right, stage_track), top_plate)
    sheet.via(*top_plate, 3, 5)
    return sheet


# MIRROR ARRAY
def mirror_array(sheet, x0, y0):
    """Columns of units from MIRROR_COLUMNS, each with a substrate strip on its left, and a channel above.

    Returns the tap ring's outer box, for every channel net its track's y and x extent, and the columns' x."""
    mir_width, mir_height = size("core_mir")
    cas_width, cas_height = size("core_cas")
    width = mir_width + 0.6 + cas_width
    column_pitch = width + 2 * TAP_MARGIN + TAP
    row_pitch = cas_height + 1.0
    rows = max(len(column) for column in MIRROR_COLUMNS)
    top_row = y0 + (rows - 1) * row_pitch
    gate_x = snap(width / 2)
    middle_y = min(mir_height, cas_height) / 2
    line_y = -0.45

    # chain order; every other unit of a chain is flipped so that the links are short jumpers
    order = {}
    for letter in CHAIN_TOPS:
        places = []
        columns = [index for index, marks in enumerate(MIRROR_COLUMNS) if letter in marks]
        for turn, column in enumerate(columns):
            found = [row for row, mark in enumerate(MIRROR_COLUMNS[column]) if mark == letter]
            places += [(column, row) for row in (found if turn % 2 == 0 else reversed(found))]
        for index, place in enumerate(places):
            order[place] = (letter, index, len(places))

    units = {}
    risers = {}
    for column, marks in enumerate(MIRROR_COLUMNS):
        cx = x0 + column * column_pitch
        strip = cx - TAP_MARGIN - TAP / 2
        for row, mark in enumerate(marks):
            cy = top_row - row * row_pitch
            if mark in CHAIN_TOPS and order[(column, row)][1] % 2 == 1:
                short = Mos(sheet, "core_cas", cx, cy)
                long = Mos(sheet, "core_mir", cx + cas_width + 0.6, cy)
                top, bottom, inner = short.left, long.right, (short.right, long.left)
            else:
                long = Mos(sheet, "core_mir", cx, cy)
                short = Mos(sheet, "core_cas", cx + mir_width + 0.6, cy)
                top, bottom, inner = short.right, long.left, (long.right, short.left)
            joint = (inner[0] + inner[1]) / 2
            level = cy + middle_y
            line = cy + line_y
            units[(column, row)] = (top, bottom, level)
            sheet.wire(1, (inner[0], level), (inner[1], level), width=0.4)
            long.gate("below", cx + gate_x)
            short.gate("below")
            sheet.wire(1, (cx + gate_x, line), (short.center, line))

            # dummies: every terminal on the substrate strip
            if mark == "D":
                sheet.wire(1, (bottom, cy), (bottom, line), (top, line), (top, cy))
                sheet.wire(1, (joint, level), (joint, line))
                sheet.wire(1, (strip, level), (bottom, level))
                continue

            sheet.via(cx + gate_x, line, 1, 2)
            risers.setdefault(("IBIAS", cx + gate_x), []).append(line)
            if mark in UNIT_NETS:
                top_net, middle_net = UNIT_NETS[mark]
                sheet.wire(1, (strip, level), (bottom, level))
                sheet.via(joint, level, 1, 2)
                risers.setdefault((middle_net, joint), []).append(level)
                if top_net == "IBIAS":
                    sheet.wire(1, (short.center, line), (top, line), (top, cy))
                else:
                    sheet.via(top, level, 1, 2)
                    risers.setdefault((top_net, top), []).append(level)
                continue

            letter, index, count = order[(column, row)]
            if index == 0:
                sheet.via(top, level, 1, 2)
                risers.setdefault((CHAIN_TOPS[letter], top), []).append(level)
            if index == count - 1:
                side = strip if bottom < joint else cx + width + TAP_MARGIN + TAP / 2
                sheet.wire(1, (side, level), (bottom, level))

    # CHAIN LINKS
    for place, (letter, index, count) in order.items():
        if index == count - 1:
            continue
        after = next(other for other, value in order.items() if value[:2] == (letter, index + 1))
        _, bottom, level = units[place]
        top, _, level_after = units[after]
        if place[0] == after[0]:
            sheet.wire(1, (bottom, level), (top, level_after))
        else:
            sheet.via(bottom, level, 1, 3)
            sheet.via(top, level_after, 1, 3)
            sheet.wire(3, (bottom, level), (top, level_after))

    # SUBSTRATE RING AND STRIPS
    last = x0 + (len(MIRROR_COLUMNS) - 1) * column_pitch
    inner = (x0 - TAP_MARGIN, y0 + line_y - 0.43 + 0.3 - TAP_MARGIN,
             last + width + TAP_MARGIN, top_row + cas_height + 0.18 + TAP_MARGIN)
    ring = sheet.ring(*inner, well=False)
    for column in range(1, len(MIRROR_COLUMNS)):
        sheet.ptap_strip(x0 + column * column_pitch - TAP_MARGIN - TAP, inner[1], inner[3])

    # CHANNEL
    tracks = {net: ring[3] + 1.0 + index * 0.6 for index, net in enumerate(CHANNEL)}
    spans = {}
    for (net, x), levels in risers.items():
        if net in tracks:
            sheet.wire(2, (x, min(levels)), (x, tracks[net]))
            sheet.via(x, tracks[net], 2, 3)
            spans.setdefault(net, []).append(x)
        else:
            sheet.wire(2, (x, min(levels)), (x, max(levels)))
    channel = {}
    for net, xs in spans.items():
        sheet.wire(3, (min(xs), tracks[net]), (max(xs), tracks[net]))
        channel[net] = (tracks[net], min(xs), max(xs))
    return ring, channel, [x0 + column * column_pitch for column in range(len(MIRROR_COLUMNS))]


# REPLICA AND PAIR
def pmos_array(sheet, x0, y0):
    """Three wells in a row, replica units 1 and 2 on VCM, the pair on M, replica units 3 and 4 on VCM.

    Each well holds a dummy, four units and a dummy. Returns the exits and the three ring boxes."""
    width, height = size("core_res")
    pitch = height + 1.0
    well_width = width + 2 * (TAP_MARGIN + TAP + WELL_MARGIN)
    top = y0 + WELL_MARGIN + TAP + TAP_MARGIN + 0.43 + 5 * pitch
    exit_top = top + height + 0.43 + TAP_MARGIN + TAP + WELL_MARGIN + 0.6
    exit_bottom = y0 - 0.6
    exits = {}
    rings = []
    for well in range(3):
        x = x0 + well * (well_width + 2.0) + WELL_MARGIN + TAP + TAP_MARGIN
        rows = stack(sheet, "core_res", x, top, 6, pitch)
        inner = (x - TAP_MARGIN, rows[5].y0 - 0.43 - TAP_MARGIN, x + width + TAP_MARGIN, rows[0].y1 + 0.43 + TAP_MARGIN)
        rings.append(sheet.ring(*inner, well=True))
        dummy(sheet, rows[0], "above", inner[3])
        dummy(sheet, rows[5], "below", inner[1])
        for device in rows[1:5]:
            device.gate("below")
            sheet.via(device.center, device.y0 - 0.28, 1, 2)
        gate = (rows[1].center, exit_top)
        sheet.wire(2, (rows[4].center, rows[4].y0 - 0.28), gate)

        if well != 1:
            # replica: drains on VD outside, sources on VCM, the middle nodes jumpered inside
            outside = "left" if well == 0 else "right"
            inside = other(outside)
            for upper in (1, 3):
                x_inside = rows[upper].strip(inside)
                sheet.wire(1, (x_inside, rows[upper + 1].y1), (x_inside, rows[upper].y0))
            for row in (2, 3):
                stub(sheet, rows[row], outside, inner[0] if well == 0 else inner[2])
            x_out = rows[1].strip(outside)
            for row in (1, 4):
                sheet.via(x_out, middle(rows[row]), 1, 2)
            sheet.wire(2, (x_out, middle(rows[1])), (x_out, exit_bottom))
            exits.setdefault("VD", []).append((x_out, exit_bottom))
            exits.setdefault("GREP", []).append(gate)
            continue

        # pair: MAA (X to PAA), MBA (M to PBA), MBB (PBA to VCM), MAB (PAA to M)
        maa, mba, mbb, mab = rows[1:5]
        sheet.wire(1, (mba.left, mbb.y1), (mba.left, mba.y0))
        stub(sheet, mba, "right", inner[2])
        stub(sheet, mab, "left", inner[0])
        detour = maa.right - 0.8
        for device in (maa, mab):
            sheet.via(device.right, middle(device), 1, 2)
        sheet.wire(2, (maa.right, middle(maa)), (detour, middle(maa)), (detour, middle(mab)), (mab.right, middle(mab)))
        sheet.via(mbb.right, middle(mbb), 1, 2)
        exits["VCM_PAIR"] = (mbb.right, middle(mbb))
        sheet.via(maa.left, middle(maa), 1, 2)
        sheet.wire(2, (maa.left, middle(maa)), (maa.left, exit_top))
        exits["X"] = (maa.left, exit_top)
        exits["GPAIR"] = gate

    # pair source into the right replica's ring
    ring = rings[2]
    sheet.wire(2, exits["VCM_PAIR"], (ring[0] + TAP / 2, exits["VCM_PAIR"][1]))
    sheet.via(ring[0] + TAP / 2, exits["VCM_PAIR"][1], 1, 2)
    return exits, rings


# FOLLOWERS AND SINKS
def follower_block(sheet, x0, y0):
    """Replica branch and pair branch side by side: three followers over four sinks, one series stack each."""
    width = size("core_fol")[0]
    pitch = 2.0
    column_pitch = width + 2 * TAP_MARGIN + TAP
    top = y0 + TAP + TAP_MARGIN + 0.43 + 6 * pitch
    roles = ["core_fol"] * 3 + ["core_snk"] * 4
    columns = []
    for index in range(2):
        x = x0 + TAP + TAP_MARGIN + index * column_pitch
        columns.append([Mos(sheet, role, x, top - row * pitch) for row, role in enumerate(roles)])
    first, second = columns
    inner = (first[0].x0 - TAP_MARGIN, first[6].y0 - 0.43 - TAP_MARGIN,
             second[0].x1 + TAP_MARGIN, first[0].y1 + 0.18 + TAP_MARGIN)
    ring = sheet.ring(*inner, well=False)
    divider = second[0].x0 - TAP_MARGIN - TAP
    sheet.ptap_strip(divider, inner[1], inner[3])

    exits = {}
    exit_top = ring[3] + 0.6
    exit_bottom = ring[1] - 0.6
    for column, (upper_gate, lower_gate, joint) in zip(columns, [("VCM", "VCTL", "GREP"), ("M", "VCTF", "GPAIR")]):
        snake(sheet, column, 0, 6, "right")
        stub(sheet, column[6], "left", column[6].x0 - TAP_MARGIN)
        for device in column:
            device.gate("below")
            sheet.via(device.center, device.y0 - 0.28, 1, 2)
        sheet.wire(2, (column[2].center, column[2].y0 - 0.28), (column[2].center, exit_top))
        sheet.wire(2, (column[3].center, column[3].y0 - 0.28), (column[3].center, exit_bottom))
        exits[upper_gate] = (column[2].center, exit_top)
        exits[lower_gate] = (column[3].center, exit_bottom)
        sheet.via(column[0].right, middle(column[0]), 1, 2)
        sheet.wire(2, (column[0].right, middle(column[0])), (column[0].right, exit_top))
        exits.setdefault("VDD", []).append((column[0].right, exit_top))
        exits[joint] = (column[2].left, (column[3].y1 + column[2].y0) / 2)
    return exits, ring


def hp_core():
    sheet = Sheet("hp_core")

    # MIRRORS AT THE BOTTOM
    ring, channel, columns = mirror_array(sheet, 0, 0)
    for net in ("IBIAS", "IB_BUF", "IB_GAIN", "IB_OTA"):
        sheet.label(3, net, channel[net][2], channel[net][0])
    sheet.label(1, "VSS", ring[0] + TAP / 2, (ring[1] + ring[3]) / 2)

    # BAND: REPLICA AND PAIR, FOLLOWERS AND SINKS, VCTF CAPACITOR
    band = max(track for track, _, _ in channel.values()) + 3.0
    pmos, wells = pmos_array(sheet, ring[0], band)
    gap_left = wells[2][2] + WELL_MARGIN
    followers, follower_ring = follower_block(sheet, gap_left + 4.0, band)
    filter_cap = Cap(sheet, "core_cc", follower_ring[2] + 4.5, band + 1.0)
    filter_top = filter_cap.top(band + 3.0)
    filter_bottom = filter_cap.bottom(band + 6.0)
    sheet.route((*filter_bottom, 5), (follower_ring[2] - TAP / 2, filter_bottom[1], 1))

    # the follower ring's substrate strap lands between two columns' risers
    busy = (followers["VCTL"][0], followers["VCTF"][0], channel["VD"][1])
    strap = next(x + 2.0 for x in columns if follower_ring[0] + 1.0 < x + 2.0 < follower_ring[2] - 1.0
                 and all(abs(x + 2.0 - other) > 1.0 for other in busy))
    sheet.route((strap, follower_ring[1] + TAP / 2, 1), (strap, ring[3] - TAP / 2, 1))

    # tracks under the band, bottom up: VCTF, VCTL, VD
    under = {"VCTF": band - 2.4, "VCTL": band - 1.8, "VD": band - 1.2}
    # tracks over the band, bottom up
    top = max(pmos["X"][1], followers["VDD"][0][1], filter_cap.mim[3] + 0.6)
    over = {net: top + 0.6 * (index + 1) for index, net in enumerate(["GPAIR", "GREP", "M", "VCM", "VDD"])}

    # C_HP OVER THE TRACKS, RESISTORS TO ITS RIGHT
    unit = device_cell("core_chp")
    plate = bounds(unit.get_polygons(layer=METAL[5][0], datatype=0))
    plate_size = plate[2] - plate[0]
    cap_pitch = plate_size + 1.5
    cap_y = over["VDD"] + 4.0 - plate[1]
    caps = [Cap(sheet, "core_chp", ring[0] - plate[0] + column * cap_pitch, cap_y + row * cap_pitch)
            for row in range(2) for column in range(2)]
    left, right = caps[0].mim[0] - 0.6, caps[3].mim[2] + 0.6
    lower, upper = caps[0].mim[1] - 0.6, caps[3].mim[3] + 0.6
    sheet.box(METAL[5], left, caps[0].mim[3] + 0.6, right, caps[2].mim[1] - 0.6)
    sheet.box(METAL[5], caps[0].mim[2] + 0.6, lower, caps[1].mim[0] - 0.6, upper)
    for first, second in ((0, 1), (2, 3)):
        y = (caps[first].mim[1] + caps[first].mim[3]) / 2
        sheet.box(METAL[6], caps[first].mim[2] - 1.0, y - 5, caps[second].mim[0] + 1.0, y + 5)
    for first, second in ((0, 2), (1, 3)):
        x = (caps[first].mim[0] + caps[first].mim[2]) / 2
        sheet.box(METAL[6], x - 5, caps[first].mim[3] - 1.0, x + 5, caps[second].mim[1] + 1.0)
    sheet.label(5, "IN", (left + right) / 2, (caps[0].mim[3] + caps[2].mim[1]) / 2)
    x_island = caps[0].top_below(pmos["X"][0])
    sheet.route((*pmos["X"], 2), (*x_island, 5))
    sheet.label(2, "X", pmos["X"][0], (over["VDD"] + x_island[1]) / 2)

    body = device_cell("core_ref").bounding_box()
    ref_pitch = body[1][0] - body[0][0] + 0.7
    ref_x = right + 2.0
    ref_y = band + 1.0
    count = REFERENCE_SEGMENTS
    ends = [resistor(sheet, "core_ref", ref_x + index * ref_pitch, ref_y) for index in range(count)]
    for index in range(count - 1):
        end = index % 2
        sheet.wire(1, ends[index][end], ends[index + 1][end], width=0.3)
    vcm_end = ends[0][1]
    vr_end = ends[-1][1 - count % 2]
    rc_ends = resistor(sheet, "core_rc", ref_x + count * ref_pitch + 1.0, ref_y)

    # UNDER THE BAND
    x_vd = channel["VD"][1]
    sheet.route((x_vd, channel["VD"][0], 3), (pmos["VD"][1][0], pmos["VD"][1][1], 2), (x_vd, under["VD"]),
                (pmos["VD"][1][0], under["VD"]))
    sheet.route((pmos["VD"][0][0], pmos["VD"][0][1], 2), (pmos["VD"][0][0], under["VD"], 3))
    sheet.wire(3, (pmos["VD"][0][0], under["VD"]), (pmos["VD"][1][0], under["VD"]))
    sheet.label(3, "VD", (pmos["VD"][0][0] + pmos["VD"][1][0]) / 2, under["VD"])
    sheet.route((*followers["VCTL"], 2), (rc_ends[1][0] + 1.5, rc_ends[1][1], 1), (followers["VCTL"][0], under["VCTL"]),
                (rc_ends[1][0] + 1.5, under["VCTL"]))
    sheet.wire(1, (rc_ends[1][0] + 1.5, rc_ends[1][1]), rc_ends[1], width=0.3)
    sheet.label(3, "VCTL", followers["VCTL"][0] + 2.0, under["VCTL"])
    sheet.route((*followers["VCTF"], 2), (*rc_ends[0], 1), (followers["VCTF"][0], under["VCTF"]),
                (rc_ends[0][0], under["VCTF"]))
    sheet.route((*filter_top, 5), (filter_top[0], under["VCTF"], 3))
    sheet.route((channel["VR"][2], channel["VR"][0], 3), (*vr_end, 1), (vr_end[0], channel["VR"][0]))
    sheet.label(3, "VR", channel["VR"][2], channel["VR"][0])

    # OVER THE BAND
    x_gpair, x_grep = gap_left + 0.8, gap_left + 2.0
    joint = followers["GREP"]
    sheet.route((joint[0], joint[1] + 0.4, 1), (pmos["GREP"][0][0], over["GREP"], 3), (x_grep, joint[1] + 0.4),
                (x_grep, over["GREP"]))
    sheet.route((*pmos["GREP"][1], 2), (pmos["GREP"][1][0], over["GREP"], 3))
    sheet.route((*pmos["GREP"][0], 2), (pmos["GREP"][0][0], over["GREP"], 3))
    sheet.label(3, "GREP", x_grep - 1.0, over["GREP"])
    joint = followers["GPAIR"]
    sheet.route((joint[0], joint[1] - 0.4, 1), (*pmos["GPAIR"], 2), (x_gpair, joint[1] - 0.4),
                (x_gpair, over["GPAIR"]), (pmos["GPAIR"][0], over["GPAIR"]))
    sheet.label(3, "GPAIR", x_gpair - 1.0, over["GPAIR"])
    pair_ring = wells[1]
    sheet.route((*followers["M"], 2), (pair_ring[2] - 1.0, pair_ring[3] - TAP / 2, 1), (followers["M"][0], over["M"]),
                (pair_ring[2] - 1.0, over["M"]))
    sheet.route((*vcm_end, 1), (wells[0][0] + 1.0, wells[0][3] - TAP / 2, 1), (vcm_end[0] + 1.2, vcm_end[1]),
                (vcm_end[0] + 1.2, over["VCM"]), (wells[0][0] + 1.0, over["VCM"]))
    sheet.route((wells[2][2] - 1.0, wells[2][3] - TAP / 2, 1), (wells[2][2] - 1.0, over["VCM"], 3))
    sheet.route((*followers["VCM"], 2), (followers["VCM"][0], over["VCM"], 3))
    sheet.label(3, "VCM", wells[0][0] + 2.0, over["VCM"])
    vdd = followers["VDD"]
    for point in vdd:
        sheet.route((*point, 2), (point[0], over["VDD"], 3))
    sheet.wire(3, (vdd[0][0], over["VDD"]), (vdd[1][0], over["VDD"]))
    sheet.label(3, "VDD", (vdd[0][0] + vdd[1][0]) / 2, over["VDD"])
    return sheet


os.makedirs(OUTPUT, exist_ok=True)
loop_ota().write()
hp_core().write()
