import klayout.db as db

# IHP SG13G2 layer numbers, typed in so that a wrong layer in the reader shows
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)

TOP = "rules_top"


class Sketch:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(TOP)

    def box(self, gds, left, bottom, right, top):
        layer = self.layout.layer(*gds)
        self.top.shapes(layer).insert(db.DBox(left, bottom, right, top))

    def tie(self, left, bottom, right, top, contact=True):
        self.box(ACTIV, left, bottom, right, top)
        self.box(PSD, left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)
        if contact:
            x, y = (left + right) / 2, (bottom + top) / 2
            self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def nplus(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)

    def beside(self, gds, x, y, width, length, gap, neighbour_width, neighbour_length=None):
        """A wide vertical line at (x, y) and a neighbour to its right."""
        self.box(gds, x, y, x + width, y + length)
        right = x + width + gap
        self.box(gds, right, y, right + neighbour_width, y + (neighbour_length or length))

    def write(self, path):
        self.layout.write(str(path))
        return path


# PASSING LAYOUT

def passing(path):
    sketch = Sketch()

    # worst N+ point (15, 10) is 16.643 um from the tie corner (1, 1)
    sketch.tie(0, 0, 1, 1)
    sketch.nplus(3, 0, 15, 10)

    # N+ inside NWell is out of scope however far it lies
    sketch.box(NWELL, 60, 0, 70, 10)
    sketch.nplus(62, 2, 68, 8)

    sketch.beside(METAL[1], 0, 20, 1.0, 5, 0.25, 0.2)
    sketch.beside(METAL[1], 5, 20, 0.3, 5, 0.18, 0.3)  # exactly 0.3 um is not wide
    sketch.beside(METAL[1], 10, 20, 1.0, 5, 0.19, 0.2, neighbour_length=1.0)  # run of exactly 1 um
    sketch.beside(METAL[2], 0, 30, 0.5, 4, 0.24, 0.2)
    sketch.beside(METAL[3], 0, 40, 12, 12, 0.6, 0.3)
    sketch.beside(TOPMETAL2, 100, 0, 6, 60, 5.0, 2)
    return sketch.write(path)


# ONE MISS OF EACH RULE

def missing(path):
    sketch = Sketch()

    # worst N+ point (18, 16) is 22.672 um from the tie corner (1, 1)
    sketch.tie(0, 0, 1, 1)
    sketch.nplus(3, 0, 18, 16)
    sketch.tie(18.5, 16.5, 19.5, 17.5, contact=False)

    sketch.beside(METAL[1], 0, 30, 1.0, 5, 0.19, 0.2)
    sketch.beside(METAL[2], 0, 40, 12, 20, 0.5, 0.3)
    sketch.beside(METAL[4], 0, 70, 0.5, 3, 0.22, 0.2)
    sketch.beside(METAL[5], 0, 80, 0.5, 3, 0.23, 0.5)

    # notch between a wide arm and a narrow one of the same shape
    sketch.box(METAL[3], 0, 90, 0.5, 93)
    sketch.box(METAL[3], 0, 89.5, 0.93, 90)
    sketch.box(METAL[3], 0.73, 89.5, 0.93, 93)
    return sketch.write(path)


# TWO UNEQUAL MISSES

LARGER_LU_B_UM = 24.0
SMALLER_LU_B_UM = 21.5
LARGER_M1_GAP_UM = 0.18
SMALLER_M1_GAP_UM = 0.20


def two_misses(path, larger_first):
    sketch = Sketch()
    strips = [LARGER_LU_B_UM, SMALLER_LU_B_UM]
    gaps = [LARGER_M1_GAP_UM, SMALLER_M1_GAP_UM]
    if not larger_first:
        strips.reverse()
        gaps.reverse()

    # a tall tie beside a thin strip puts the worst point level with it
    for slot, reach in enumerate(strips):
        x = 100 * slot
        sketch.tie(x, -5, x + 1, 6)
        sketch.nplus(x + 3, 0, x + 1 + reach, 1)

    for slot, gap in enumerate(gaps):
        sketch.beside(METAL[1], 100 * slot, 30, 1.0, 5, gap, 0.2)
    return sketch.write(path)
