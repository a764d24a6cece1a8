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
}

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
WIDTH = {1: 0.2, 2: 0.3, 3: 0.3, 4: 0.3, 5: 0.3, 6: 1.64}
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


class Mos:
    """A placed transistor, with its diffusion strips named left and right."""

    def __init__(self, sheet, role, x, y):
        cell = device_cell(role)
        sheet.cell.add(gdstk.Reference(cell, (x, y)))
        self.sheet = sheet
        activ = max((polygon.bounding_box() for polygon in cell.get_polygons(layer=ACTIV[0], datatype=ACTIV[1])),
                    key=lambda box: (box[1][0] - box[0][0]) * (box[1][1] - box[0][1]))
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
    y = (device.y0 + device.y1) / 2
    sheet.wire(1, (ring_x, y), (device.strip(side), y))


# LOOP AMPLIFIER
def loop_ota():
    sheet = Sheet("loop_ota")
    pitch = 11.68

    # LOAD MIRROR, FOUR COLUMNS OF TEN, CHAINS A B A B
    load_pitch = 3.0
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
    unit_pitch = 2.0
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
    ib_tap = (units[0].y0 + units[0].y1) / 2
    sheet.via(units[0].right, ib_tap, 1, 2)
    sheet.wire(2, (units[0].center, ib_tap), (units[0].right, ib_tap))
    sheet.label(2, "IB", units[0].center, ib_top - 0.2)

    # INPUT PAIR, 2 x 4 COMMON CENTROID WITH DUMMY ROWS, SOURCE WELL
    pair_x = outer[2] + WELL_MARGIN + 2.0 + WELL_MARGIN + TAP + TAP_MARGIN
    pair_y = well_bottom + WELL_MARGIN + TAP + TAP_MARGIN + 0.43
    height = SIZES["ota_pair"][1]
    rows_y = [pair_y + 3 * height + 2.2 + 1.2 + 1.0, pair_y + 2 * height + 2.2 + 1.2, pair_y + height + 2.2, pair_y]
    pair = [[Mos(sheet, "ota_pair", pair_x + column * pitch, y) for column in range(2)] for y in rows_y]
    m1a, m2a = pair[1]
    m2b, m1b = pair[2]
    pair_ring = (pair_x - TAP_MARGIN, pair_y - 0.43 - TAP_MARGIN,
                 pair_x + pitch + pair[0][1].x1 - pair[0][1].x0 + TAP_MARGIN, pair[0][0].y1 + 0.43 + TAP_MARGIN)
    outer = sheet.ring(*pair_ring, well=True)

    # dummies are off, every terminal on SRC
    for device, side, edge in [(pair[0][0], "above", pair_ring[3]), (pair[0][1], "above", pair_ring[3]),
                               (pair[3][0], "below", pair_ring[1]), (pair[3][1], "below", pair_ring[1])]:
        x, y = device.gate(side)
        end = device.y1 if side == "above" else device.y0
        for strip in (device.left, device.right):
            sheet.wire(1, (strip, end), (strip, edge))
        sheet.wire(1, (x, y), (x, edge))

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
    tail = (units[5].y0 + units[5].y1) / 2
    sheet.route((units[5].right, tail, 1), (outer[0] + TAP / 2, tail, 1), lower=1)

    # MIRROR AND STAGE1 DOWN TO THE LOADS
    mirror_track = ring[3] + 0.7
    stage_track = ring[3] + 1.3
    out_track = ring[3] + 1.9
    top_left = columns[0][0].y1 - 0.3
    sheet.route((columns[0][0].left, top_left, 1), (m2b.right, (m2b.y0 + m2b.y1) / 2, 1),
                (columns[0][0].left, mirror_track), (m2b.right, mirror_track))
    sheet.via(columns[0][0].left, gate_bus, 2, 3)
    sheet.route((columns[1][0].left, top_left, 1), (m1b.right, (m1b.y0 + m1b.y1) / 2, 1),
                (columns[1][0].left, stage_track), (m1b.right, stage_track))
    sheet.route((*second_gate, 1), (second_gate[0], stage_track, 3))

    # OUT: second-stage loads, second-stage drain, capacitor
    out_tap = (units[9].y0 + units[9].y1) / 2
    sheet.route((units[9].right, out_tap, 1), (second.right, (second.y0 + second.y1) / 2, 1),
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


os.makedirs(OUTPUT, exist_ok=True)
loop_ota().write()
