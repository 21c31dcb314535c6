# Layers and drawing primitives of the RF cores

import math
import os
import sys

KLAYOUT_TECH = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path.append(KLAYOUT_TECH + "/python")
sys.path.append(KLAYOUT_TECH + "/python/pycell4klayout-api/source/python")

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402, F401, registers SG13_dev

FIXED_CELLS = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"

METAL = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM1": (126, 0), "TM2": (134, 0)}
STACK = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
# via layer, size, space, enclosure by the metals on both sides
VIA = {
    "M1": ((19, 0), 0.19, 0.29, 0.06),
    "M2": ((29, 0), 0.19, 0.29, 0.06),
    "M3": ((49, 0), 0.19, 0.29, 0.06),
    "M4": ((66, 0), 0.19, 0.29, 0.06),
    "M5": ((125, 0), 0.42, 0.42, 0.42),
    "TM1": ((133, 0), 0.9, 1.06, 0.5),
}
PIN = {name: (layer, 2) for name, (layer, _) in METAL.items()}
TEXT = {name: (layer, 25) for name, (layer, _) in METAL.items()}
POLY = (5, 0)
CONTACT = (6, 0)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)
# Fill blockages: NoMetFiller, which the kit's metal fillers honour on every metal, and Activ and GatPoly no-fill.
# Magic reads the per-layer no-fill purposes as obstructions that shield capacitance and break the devices
# under them, so the metals use NoMetFiller alone.
NO_FILL = [(160, 0), (1, 23), (5, 23)]
# Activ, GatPoly, Cont and TRANS, which the Activ and GatPoly blockages keep 1.1 um off, as the kit's fillers do
DEVICE_LAYERS = [(1, 0), (5, 0), (6, 0), (26, 0)]
DEVICE_CLEARANCE = 1.1
POLY_RESISTOR = (128, 0)
# largest side of an Activ or GatPoly blockage that the kit's deck accepts (GFil.i)
LARGEST_BLOCKAGE = 400.0

GRID = 0.005

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = None


def begin(name):
    """Create the top cell that every primitive below draws into."""
    global top
    top = layout.create_cell(name)
    return top


def snap(value):
    return round(value / GRID) * GRID


def box(metal, x1, y1, x2, y2, purpose=None):
    layer = METAL[metal] if purpose is None else purpose
    top.shapes(layout.layer(*layer)).insert(
        pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def via_array(lower, x1, y1, x2, y2, inset_x=None, inset_y=None):
    """Fill a rectangle with the largest centred array of vias above the metal 'lower'; return their count."""
    layer, size, space, enclosure = VIA[lower]
    inset_x = enclosure if inset_x is None else inset_x
    inset_y = enclosure if inset_y is None else inset_y
    columns = max(1, int((x2 - x1 - 2 * inset_x + space) / (size + space)))
    rows = max(1, int((y2 - y1 - 2 * inset_y + space) / (size + space)))
    left = snap((x1 + x2 - columns * (size + space) + space) / 2)
    bottom = snap((y1 + y2 - rows * (size + space) + space) / 2)
    shapes = top.shapes(layout.layer(*layer))
    for column in range(columns):
        for row in range(rows):
            x = left + column * (size + space)
            y = bottom + row * (size + space)
            shapes.insert(pya.DBox(snap(x), snap(y), snap(x + size), snap(y + size)))
    return columns * rows


def stack(lower, upper, x1, y1, x2, y2):
    first, last = STACK.index(lower), STACK.index(upper)
    for metal in STACK[first:last + 1]:
        box(metal, x1, y1, x2, y2)
    for metal in STACK[first:last]:
        via_array(metal, x1, y1, x2, y2)


def label(metal, text, x, y, port=False):
    layer = PIN[metal] if port else TEXT[metal]
    if port:
        box(metal, x - 0.5, y - 0.5, x + 0.5, y + 0.5, purpose=layer)
    top.shapes(layout.layer(*layer)).insert(pya.DText(text, pya.DTrans(snap(x), snap(y))))


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))


def pcell(name, **parameters):
    values = {key: value if key == "ng" else f"{value}u" for key, value in parameters.items()}
    return layout.create_cell(name, "SG13_dev", values)


def fixed_npn():
    """Copy the kit's fixed npn13G2 cell, because the kit's npn generator draws what its DRC deck refuses."""
    library = pya.Layout()
    library.read(FIXED_CELLS)
    npn = layout.create_cell("npn13G2")
    npn.copy_tree(library.cell("npn13G2"))
    return npn


def no_fill():
    """Cover the whole core with the fill blockages, so that no fill adds capacitance that the extraction never saw."""
    outline = pya.Region(top.bbox())

    # Keep the Activ and GatPoly blockages off the devices and the poly resistor bodies, because Magic reads
    # them as obstructions that replace the devices under them
    devices = pya.Region()
    for layer in DEVICE_LAYERS:
        devices += pya.Region(top.begin_shapes_rec(layout.layer(*layer)))
    cleared = outline - devices.sized(round(DEVICE_CLEARANCE / layout.dbu))
    cleared -= pya.Region(top.begin_shapes_rec(layout.layer(*POLY_RESISTOR)))

    # Cut the Activ and GatPoly blockages into tiles a grid step apart, none larger than the deck accepts
    box_all = top.bbox()
    columns = math.ceil(box_all.width() * layout.dbu / LARGEST_BLOCKAGE)
    rows = math.ceil(box_all.height() * layout.dbu / LARGEST_BLOCKAGE)
    gap = round(GRID / layout.dbu)
    tiles = pya.Region()
    for column in range(columns):
        for row in range(rows):
            x1 = box_all.left + column * box_all.width() // columns
            x2 = box_all.left + (column + 1) * box_all.width() // columns
            y1 = box_all.bottom + row * box_all.height() // rows
            y2 = box_all.bottom + (row + 1) * box_all.height() // rows
            tiles.insert(pya.Box(x1, y1, x2 - (gap if column < columns - 1 else 0),
                                 y2 - (gap if row < rows - 1 else 0)))

    for layer in NO_FILL:
        top.shapes(layout.layer(*layer)).insert(outline if layer == NO_FILL[0] else cleared & tiles)


def write(path):
    """Write the GDS without PCell context, so that every tool reads plain cells."""
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(path, options)
    print(f"{top.name}: wrote {path}")
