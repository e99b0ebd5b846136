# ------------------------------------------------------------------------------
# tx_clkbuf.py    layout of the 1 GHz clock pair buffer
# ------------------------------------------------------------------------------
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

CELL = "tx_clkbuf"
OUT  = f"build/gds/{CELL}.gds"

ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell(CELL)

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# The in side is drawn left of the centre line and mirrored for the inb side.
# Each half holds, from the edge inwards, the output stage, the input inverter and
# the cross-coupled device, NMOS below and PMOS above a channel of three Metal1
# rows. Gates sit 0.405 + 0.51 k and strips 0.15 + 0.51 k from a device's origin.
#
#  name      x     NMOS w, ng    PMOS w, ng   gate row
DEVICES = [
    ("output", 0.00, (6.0, 2),     (12.0, 4),   "own"),
    ("input",  2.64, (1.5, 1),     (3.0, 1),    "input"),
    ("cross",  3.75, (0.4, 1),     (0.8, 1),    "other"),
]
CENTRE = 4.76                        # mirror line, 0.4 um between the cross devices

# Each half's midpoint has its own row; the other half's cross gate is contacted on
# it, so the two midpoints pass each other on separate rows without a crossing.
HALVES = [
    # mirror  input  own     other   output
    (False,   "in",  "mid",  "midb", "out"),
    (True,    "inb", "midb", "mid",  "outb"),
]
ROWS = {"mid": 0, "in": 1, "inb": 1, "midb": 2}

ROW_W     = kit.VIA_SIZE + 2 * kit.VIA_SIDE
ROW_PITCH = ROW_W + kit.METAL_SPACE[1]
N_TOP     = 6.0 / 2                  # NMOS actives end here, the widest finger's
ROW_Y     = [N_TOP + 0.45 + ROW_PITCH * k for k in range(3)]
P_BOTTOM  = ROW_Y[-1] + 0.45
P_TOP     = P_BOTTOM + 12.0 / 4
VSS_Y     = (-0.85, -0.45)
VDD_Y     = (P_TOP + 0.45, P_TOP + 0.85)
TAP_X     = -1.4
REACH     = 0.27                     # a short strip's Metal1 past its active, for least area


def flip(x, mirror):
    return 2 * CENTRE - x if mirror else x


def box(name, x0, y0, x1, y1, mirror=False):
    x0, x1 = flip(x0, mirror), flip(x1, mirror)
    shape = db.DBox(kit.snap(min(x0, x1)), kit.snap(min(y0, y1)), kit.snap(max(x0, x1)), kit.snap(max(y0, y1)))
    top.shapes(kit.layer(ly, name)).insert(shape)
    return shape


def metal(level, x0, y0, x1, y1, mirror=False):
    x0, x1 = flip(x0, mirror), flip(x1, mirror)
    shape = db.DBox(kit.snap(min(x0, x1)), kit.snap(min(y0, y1)), kit.snap(max(x0, x1)), kit.snap(max(y0, y1)))
    top.shapes(kit.metal(ly, level)).insert(shape)
    return shape


def via1(x, y, mirror, m1_along_x=False):
    """A Via1 cut with its Metal1 and Metal2 pads, the Metal2 pad's ends along y."""
    half = kit.VIA_SIZE / 2
    box("Via1", x - half, y - half, x + half, y + half, mirror)
    for level, along_x in ((1, m1_along_x), (2, False)):
        ex, ey = (kit.VIA_END, kit.VIA_SIDE) if along_x else (kit.VIA_SIDE, kit.VIA_END)
        metal(level, x - half - ex, y - half - ey, x + half + ex, y + half + ey, mirror)


def poly_contact(x, y, mirror):
    box("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15, mirror)
    box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08, mirror)


def device(kind, w, ng, x, y, mirror):
    cell = ly.create_cell(kind, "SG13_dev", {"w": f"{w:.2f}u", "l": "0.13u", "ng": ng})
    if cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {kind}")
    trans = db.DTrans(db.DTrans.M90, flip(x, mirror), y) if mirror else db.DTrans(x, y)
    top.insert(db.DCellInstArray(cell.cell_index(), trans))


def strip_x(origin, k):
    return origin + 0.15 + 0.51 * k


def gate_x(origin, k):
    return origin + 0.405 + 0.51 * k


def drain_line(x, ys, row_y, mirror):
    """One Metal2 line over a drain strip through vias at ys, dropped onto a row if given."""
    for y in ys:
        via1(x, y, mirror)
    ends = list(ys) + ([row_y] if row_y is not None else [])
    metal(2, x - ROW_W / 2, min(ends), x + ROW_W / 2, max(ends), mirror)
    if row_y is not None:
        via1(x, row_y, mirror, m1_along_x=True)


# ------------------------------------------------------------------------------
# Both halves
# ------------------------------------------------------------------------------
terminals = {}                       # net: x of its contacts and vias on its row, unflipped
pins = {}
for mirror, net_in, own, other, net_out in HALVES:
    gate_rows = {"own": own, "input": net_in, "other": other}
    for name, x, (n_w, n_ng), (p_w, p_ng), gate in DEVICES:
        n_finger, p_finger = n_w / n_ng, p_w / p_ng
        n_bottom = N_TOP - n_finger
        p_top = P_BOTTOM + p_finger
        device("nmos", n_w, n_ng, x, n_bottom, mirror)
        device("pmos", p_w, p_ng, x, P_BOTTOM, mirror)

        # Gates: shared lines where both rows have one, the PMOS's others run down
        # to the lowest row so that both halves' poly is alike
        net = gate_rows[gate]
        row_y = ROW_Y[ROWS[net]]
        for k in range(p_ng):
            gx = gate_x(x, k)
            bottom = N_TOP + 0.18 if k < n_ng else ROW_Y[0] - 0.15
            box("GatPoly", gx - 0.065, bottom, gx + 0.065, P_BOTTOM - 0.18, mirror)
            poly_contact(gx, row_y, mirror)
            terminals.setdefault(net, []).append(flip(gx, mirror))

        # Sources out to the rails
        for k in range(0, n_ng + 1, 2):
            sx = strip_x(x, k)
            metal(1, sx - 0.08, VSS_Y[1], sx + 0.08, n_bottom + 0.1, mirror)
        for k in range(0, p_ng + 1, 2):
            sx = strip_x(x, k)
            metal(1, sx - 0.08, p_top - 0.1, sx + 0.08, VDD_Y[0], mirror)

        # Drains: the output's on Metal2 to its pin, the others onto the midpoint row
        dx = strip_x(x, 1)
        if name == "output":
            n_vias = [n_bottom + 0.5 + k for k in range(int(n_finger))]
            p_vias = [P_BOTTOM + 0.5 + k for k in range(int(p_finger))]
            drain_line(dx, n_vias + p_vias, None, mirror)
            for k in range(3, p_ng, 2):
                drain_line(strip_x(x, k), p_vias, None, mirror)
            metal(2, dx - ROW_W / 2, p_vias[-1] - 0.145, strip_x(x, p_ng - 1) + ROW_W / 2, p_vias[-1] + 0.145,
                  mirror)
            pins[net_out] = (2, metal(2, dx - ROW_W / 2, n_vias[0] - 0.145, dx + ROW_W / 2, p_vias[-1] + 0.145,
                                      mirror))
        else:
            if n_finger < 1.0:
                metal(1, dx - 0.08, n_bottom - REACH, dx + 0.08, N_TOP, mirror)
                metal(1, dx - 0.08, P_BOTTOM, dx + 0.08, p_top + REACH, mirror)
            drain_line(dx, [N_TOP - n_finger / 2, P_BOTTOM + p_finger / 2], ROW_Y[ROWS[own]], mirror)
            terminals.setdefault(own, []).append(flip(dx, mirror))

# ------------------------------------------------------------------------------
# Rows: each net's Metal1 from its first terminal to its last
# ------------------------------------------------------------------------------
least = kit.METAL_AREA[1] / ROW_W
for net, xs in terminals.items():
    x0, x1 = min(xs) - 0.15, max(xs) + 0.15
    if x1 - x0 < least:
        middle = (x0 + x1) / 2
        x0, x1 = middle - least / 2, middle + least / 2
    y = ROW_Y[ROWS[net]]
    shape = metal(1, x0, y - ROW_W / 2, x1, y + ROW_W / 2)
    if net in ("in", "inb"):
        pins[net] = (1, shape)

# ------------------------------------------------------------------------------
# Rails, and a tap pair beyond each output stage
# ------------------------------------------------------------------------------
right = flip(TAP_X, True)
pins["vss"] = (1, metal(1, TAP_X, VSS_Y[0], right, VSS_Y[1]))
pins["vdd"] = (1, metal(1, TAP_X, VDD_Y[0], right, VDD_Y[1]))
for mirror in (False, True):
    for kind, y, rail in (("ptap1", 0.0, VSS_Y[1]), ("ntap1", P_TOP - 1.0, VDD_Y[0])):
        tap = ly.create_cell(kind, "SG13_dev", {"w": "1u", "l": "1u"})
        x = flip(TAP_X, mirror) - (1.0 if mirror else 0.0)
        top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(x, y)))
        metal(1, TAP_X + 0.08, y + 0.03, TAP_X + 0.92, y + 0.97, mirror)
        metal(1, TAP_X + 0.35, y + 0.5, TAP_X + 0.65, rail, mirror)
box("NWell", TAP_X - 0.31, P_BOTTOM - 0.31, right + 0.31, VDD_Y[1] + 0.1)
box("pSD", -0.18, P_BOTTOM - 0.3, flip(-0.18, True), P_TOP + 0.3)

# ------------------------------------------------------------------------------
# Ports, labels on the pin layer
# ------------------------------------------------------------------------------
for net in ("in", "inb", "out", "outb", "vdd", "vss"):
    level, shape = pins[net]
    if net in ("vdd", "vss"):
        shape = db.DBox(shape.left, shape.bottom, shape.left + 1.0, shape.top)
    top.shapes(kit.pin_layer(ly, level)).insert(shape)
    top.shapes(kit.pin_layer(ly, level)).insert(db.DText(net, db.DTrans(shape.center().x, shape.center().y)))

# the lower left corner at the origin, as the abstract assumes
bbox = top.bbox()
top.transform(db.Trans(-bbox.left, -bbox.bottom))
size = top.dbbox()
print(f"{CELL}: {size.width():.2f} x {size.height():.2f} um, {size.area():.1f} um2")
os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
