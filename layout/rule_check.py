import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

LU_B_UM = 20.0
DISK_SIDES = 128
BISECTIONS = 48

# name, layer, wider than, run above, space (um)
SPACING_RULES = [
    ("m1_e", "Metal1", 0.30, 1.0, 0.22),
    ("m1_f", "Metal1", 10.0, 10.0, 0.60),
    *[(f"m{n}_{kind}", f"Metal{n}", width, run, space)
      for n in range(2, 6)
      for kind, width, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.60))],
    ("tm2_br", "TopMetal2", 5.0, 50.0, 5.0),
]

FRONT_END = ["Activ.drawing", "NWell.drawing", "PWell.block", "pSD.drawing", "nSD.block", "Cont.drawing"]


class Unreadable(Exception):
    pass


# KIT LAYER MAP

def kit_layers():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise Unreadable("PDK_ROOT is not set")
    path = Path(pdk_root) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise Unreadable(f"cannot read the kit's layer properties {path}: {error}")

    sources = {}
    for entry in tree.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            sources[name] = (int(layer), int(datatype))

    wanted = FRONT_END + sorted({f"{layer}.drawing" for _, layer, *_ in SPACING_RULES})
    missing = [name for name in wanted if name not in sources]
    if missing:
        raise Unreadable(f"{path} lacks {', '.join(missing)}")
    return {name: sources[name] for name in wanted}


# LAYOUT

def read_top(path, top_name):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unreadable(f"cannot read {path}: {error}")
    cell = layout.cell(top_name)
    if cell is None:
        raise Unreadable(f"{path} has no cell {top_name}")
    return layout, cell


def shapes(layout, cell, gds):
    index = layout.find_layer(*gds)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def um(layout, value):
    return value * layout.dbu


def where(layout, box):
    centre = box.center()
    return f"{um(layout, centre.x):.3f} {um(layout, centre.y):.3f}"


# LU.b

def disk(radius):
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / DISK_SIDES)),
                                round(radius * math.sin(2 * math.pi * k / DISK_SIDES)))
                       for k in range(DISK_SIDES)])


def beyond(nplus, ties, radius):
    if radius <= 0:
        return nplus - ties
    return nplus - ties.minkowski_sum(disk(radius)).merged()


def check_lu_b(layout, cell, layers):
    def get(name):
        return shapes(layout, cell, layers[name])

    activ = get("Activ.drawing")
    outside_well = activ - get("NWell.drawing") - get("PWell.block")

    # N+ is Activ without pSD or the nSD block, as the kit's deck derives it. A tie must also hold a
    # contact here, although the deck counts any pSD Activ outside the well, because an open p+
    # island ties nothing.
    nplus = (outside_well - get("pSD.drawing") - get("nSD.block")).merged()
    ties = (outside_well & get("pSD.drawing")).merged().overlapping(get("Cont.drawing"))

    print(f"lu_b_rule_um = {LU_B_UM:.3f}")
    print(f"lu_b_nplus_shapes = {nplus.count()}")
    print(f"lu_b_ties = {ties.count()}")
    if nplus.is_empty():
        print(f"lu_b = NONE (no N+ Activ outside NWell among {activ.count()} Activ shapes)")
        return True
    if ties.is_empty():
        print("lu_b_worst_um = none")
        print("lu_b = FAIL (no contacted substrate tie)")
        return False

    # The kit's deck flags only N+ shapes that no sized tie touches, so a long strip with one end near
    # a tie passes there. Here the tie reach is grown by bisection until it covers every N+ point.
    # The disk is inscribed, so the figure errs high by at most 0.03 % and one database unit.
    extent = nplus.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(extent.width(), extent.height()) / math.cos(math.pi / DISK_SIDES)) + 2
    if beyond(nplus, ties, 0).is_empty():
        high = 0
    for _ in range(BISECTIONS):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        if beyond(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle

    worst = um(layout, high)
    print(f"lu_b_worst_um = {worst:.3f}")
    if high > 0:
        spot = max(beyond(nplus, ties, low).each(), key=lambda polygon: polygon.area())
        print(f"lu_b_worst_at_um = {where(layout, spot.bbox())}")
    passed = high <= round(LU_B_UM / layout.dbu)
    print(f"lu_b = {'PASS' if passed else 'FAIL'}")
    return passed


# WIDE-LINE SPACING

def check_spacing(layout, cell, layers, rule):
    name, layer, width, run, space = rule
    metal = shapes(layout, cell, layers[f"{layer}.drawing"])
    half = round(width / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half)

    # Shielding stays off because every wide edge lies on a metal edge and would otherwise hide the
    # space between two wide lines and the notch inside one. The kit's deck leaves it on and misses both.
    search = round(2 * space / layout.dbu)
    min_run = round(run / layout.dbu) + 1
    pairs = metal.separation_check(wide, search, False, db.Metrics.Euclidian, None, min_run, None, False)

    print(f"{name}_rule_um = {space:.3f}")
    print(f"{name}_wide_lines = {wide.count()}")
    if wide.is_empty():
        print(f"{name} = NONE (no {layer} line wider than {width:g} um among {metal.count()} shapes)")
        return True
    print(f"{name}_pairs = {pairs.count()}")
    if pairs.is_empty():
        print(f"{name}_min_space_um = none")
        print(f"{name} = PASS (no neighbour within {um(layout, search):g} um over a run above {run:g} um)")
        return True

    nearest = min(pairs.each(), key=lambda pair: pair.distance())
    smallest = um(layout, nearest.distance())
    print(f"{name}_min_space_um = {smallest:.3f}")
    print(f"{name}_at_um = {where(layout, nearest.bbox())}")
    passed = nearest.distance() >= round(space / layout.dbu)
    print(f"{name} = {'PASS' if passed else 'FAIL'}")
    return passed


# MAIN

def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing rules on a GDS.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("top")
    args = parser.parse_args()

    try:
        layers = kit_layers()
        layout, cell = read_top(args.gds, args.top)
    except Unreadable as error:
        print(f"rule_check: {error}", file=sys.stderr)
        return 2
    if all(shapes(layout, cell, gds).is_empty() for gds in layers.values()):
        print(f"rule_check: {args.top} in {args.gds} has no shapes on any rule layer", file=sys.stderr)
        return 2

    print(f"cell = {args.top}")
    results = [check_lu_b(layout, cell, layers)]
    results += [check_spacing(layout, cell, layers, rule) for rule in SPACING_RULES]
    return 0 if all(results) else 1


if __name__ == "__main__":
    sys.exit(main())
