# ------------------------------------------------------------------------------
# kit.py    SG13G2 layer table, spacing rules and via stack
# ------------------------------------------------------------------------------
import math

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------------------
LAYERS = {
    "Activ":    (1, 0),
    "GatPoly":  (5, 0),
    "Cont":     (6, 0),
    "pSD":      (14, 0),
    "NWell":    (31, 0),
    "EXTBlock": (111, 0),
    "Metal1":   (8, 0),
    "Metal2":   (10, 0),
    "Metal3":   (30, 0),
    "Metal4":   (50, 0),
    "Metal5":   (67, 0),
    "Via1":     (19, 0),
    "Via2":     (29, 0),
    "Via3":     (49, 0),
    "Via4":     (66, 0),
}
METAL_NAMES = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5"}
PIN_DATATYPE  = 2                    # Metal1 to Metal5 pin shapes
TEXT_DATATYPE = 25                   # Metal1 to Metal5 labels

# ------------------------------------------------------------------------------
# Rules (um), from the kit's DRC deck
# ------------------------------------------------------------------------------
GRID          = 0.005
METAL_WIDTH   = {1: 0.16, 2: 0.20, 3: 0.20, 4: 0.20, 5: 0.20}
METAL_SPACE   = {1: 0.18, 2: 0.21, 3: 0.21, 4: 0.21, 5: 0.21}
METAL_AREA    = {1: 0.09, 2: 0.144, 3: 0.144, 4: 0.144, 5: 0.144}
CONT_SIZE     = 0.16
CONT_SPACE    = 0.18
CONT_IN_ACTIV = 0.07
CONT_IN_POLY  = 0.07
CONT_IN_M1    = 0.05                 # on two opposite sides, 0 on the others
POLY_WIDTH    = 0.13
POLY_SPACE    = 0.18
POLY_TO_ACTIV = 0.07                 # field poly to unrelated active
ACTIV_SPACE   = 0.21
NWELL_SPACE   = 0.62                 # wells on different nets
VIA_SIZE      = 0.19                 # Via1 to Via4, fixed size
VIA_SPACE     = 0.22
VIA_END       = 0.05                 # metal past a via on two opposite sides
VIA_SIDE      = 0.01                 # and on the others


def snap(value):
    """A coordinate in um on the kit's 5 nm grid."""
    return round(value / GRID) * GRID


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def metal(layout, level):
    return layout.layer(*LAYERS[METAL_NAMES[level]])


def pin_layer(layout, level):
    return layout.layer(LAYERS[METAL_NAMES[level]][0], PIN_DATATYPE)


def text_layer(layout, level):
    return layout.layer(LAYERS[METAL_NAMES[level]][0], TEXT_DATATYPE)


def rect(cell, name, x0, y0, x1, y1):
    """A box on the named layer, its corners in either order, on the grid."""
    shape = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    cell.shapes(layer(cell.layout(), name)).insert(shape)
    return shape


# ------------------------------------------------------------------------------
# Via stack
# ------------------------------------------------------------------------------
def via1(cell, x, y, m1_along_x=False):
    """One Via1 cut centred on (x, y) um with its pads: Metal2's ends along y, and
    Metal1's along x where m1_along_x, else along y."""
    half = VIA_SIZE / 2
    rect(cell, "Via1", x - half, y - half, x + half, y + half)
    for level, along_x in ((1, m1_along_x), (2, False)):
        ex, ey = (VIA_END, VIA_SIDE) if along_x else (VIA_SIDE, VIA_END)
        rect(cell, METAL_NAMES[level], x - half - ex, y - half - ey, x + half + ex, y + half + ey)


def via_stack(cell, x, y, low, high):
    """One cut at each level from Metal LOW to Metal HIGH centred on (x, y) um, with
    square metal pads that meet the end enclosure on every side and the least area.

    Returns the top pad as a DBox, so a caller can join wires to it.
    """
    layout = cell.layout()
    half_cut = VIA_SIZE / 2
    pad = None
    for level in range(low, high + 1):
        side = VIA_SIZE + 2 * VIA_END
        half = math.ceil(max(side, METAL_AREA[level] ** 0.5) / 2 / GRID - 1e-9) * GRID
        pad = db.DBox(snap(x - half), snap(y - half), snap(x + half), snap(y + half))
        cell.shapes(metal(layout, level)).insert(pad)
        if level < high:
            cut = db.DBox(snap(x - half_cut), snap(y - half_cut), snap(x + half_cut), snap(y + half_cut))
            cell.shapes(layout.layer(*LAYERS[f"Via{level}"])).insert(cut)
    return pad
