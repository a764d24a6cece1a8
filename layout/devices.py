import os
import re

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLISTS = ["cells/loop_ota.spice", "cells/hp_bias.spice", "cells/hp_channel.spice"]
OUTPUT = "build/gds/devices.gds"

KIT_NAMES = {
    "sg13_lv_nmos": "nmos",
    "sg13_lv_pmos": "pmos",
    "rppd": "rppd",
    "rhigh": "rhigh",
    "cap_cmim": "cmim",
}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


# NETLIST VALUES
def number(text, params):
    text = text.strip().strip("{}")
    for name, value in params.items():
        text = re.sub(r"\b%s\b" % name, repr(value), text)
    text = re.sub(r"(\d+(?:\.\d+)?(?:e-?\d+)?)([fpnum])\b",
                  lambda match: "(%s*%r)" % (match.group(1), SCALE[match.group(2)]), text)
    return eval(text, {"__builtins__": {}})


def devices(path):
    params = {}
    found = []
    with open(os.path.join(ROOT, path)) as netlist:
        for line in netlist:
            line = line.split(";")[0].strip()
            if line.lower().startswith(".param"):
                for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[6:]):
                    params[name] = number(value, params)
            elif line[:1].upper() == "X":
                words = line.split()
                model = next((word for word in words if word in KIT_NAMES), None)
                if model is None:
                    continue
                values = dict(re.findall(r"(\w+)=(\{[^}]*\}|\S+)", line))
                found.append((KIT_NAMES[model], number(values["w"], params), number(values["l"], params)))
    return found


def microns(value):
    return ("%.3f" % (value * 1e6)).rstrip("0").rstrip(".")


def cell_name(kind, width, length):
    return "%s_%sx%s" % (kind, microns(width).replace(".", "p"), microns(length).replace(".", "p"))


# PCELLS
layout = pya.Layout()
layout.technology_name = "sg13g2"
library = pya.Library.library_by_name("SG13_dev", "sg13g2")
if library is None:
    raise SystemExit("SG13_dev is not loaded; set KLAYOUT_PATH to the kit's klayout folder")

extblock = layout.layer(111, 0)
nsd = layout.layer(7, 0)
psd = layout.layer(14, 0)

sizes = sorted({device for path in NETLISTS for device in devices(path)})
for kind, width, length in sizes:
    params = {"w": microns(width) + "u", "l": microns(length) + "u"}
    if kind in ("nmos", "pmos"):
        params["ng"] = "1"
    elif kind in ("rppd", "rhigh"):
        params["b"] = "0"
    variant = layout.create_cell(kind, "SG13_dev", params)
    if variant is None:
        raise SystemExit("PCell %s failed for %s" % (kind, params))
    cell = layout.create_cell(cell_name(kind, width, length))
    cell.copy_tree(variant)

    # Magic-written resistors lack these layers. Cover the body and heads if the PCell left them out.
    if kind in ("rppd", "rhigh"):
        body = pya.Region(cell.begin_shapes_rec(psd)).bbox()
        if cell.bbox_per_layer(extblock).empty():
            cell.shapes(extblock).insert(body)
        if kind == "rhigh" and cell.bbox_per_layer(nsd).empty():
            cell.shapes(nsd).insert(body)
    print("%-20s %s" % (cell.name, params))

# Keep only the flat copies, so that the GDS carries no PCell context.
for cell in list(layout.each_cell()):
    if cell.is_pcell_variant() or cell.is_library_cell():
        layout.delete_cell(cell.cell_index())

os.makedirs(os.path.join(ROOT, "build/gds"), exist_ok=True)
layout.write(os.path.join(ROOT, OUTPUT))
