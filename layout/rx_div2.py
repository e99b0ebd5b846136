# ------------------------------------------------------------------------------
# rx_div2.py    layout of the RX divide-by-two
# ------------------------------------------------------------------------------
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

CELL = "rx_div2"
OUT  = f"build/gds/{CELL}.gds"

ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell(CELL)

# ------------------------------------------------------------------------------
# Columns: each a PMOS over an NMOS on one gate line
# ------------------------------------------------------------------------------
# Every device is a single-finger PCell, its left strip at x 0.07 to 0.23, its
# gate at 0.34 to 0.47 and its right strip at 0.58 to 0.74 of its column. The
# columns sit an active space apart. Series nodes join the neighbouring column
# outside the rows, and three of each latch's four series nodes are neighbours.
# The clock inverters sit between the latches, and the next-state gate beside
# the master's input, so the state net alone crosses the cell.
PITCH = 1.02

#   gate       PMOS: width, left, right          NMOS: width, left, right
COLUMNS = [
    ("rstb",    (0.8, "vdd",     "rst"),        (0.4, "vss",     "rst")),      # XP3, XN3
    ("rst",     (2.4, "next",    "p5"),         (0.3, "next",    "vss")),      # XP6, XN6
    ("state",   (2.4, "p5",      "vdd"),        (1.2, "vss",     "next")),     # XP5, XN5
    ("next",    (2.4, "vdd",     "p11"),        (1.2, "vss",     "n11")),      # XP11, XN11
    ("clki",    (2.4, "p11",     "masterb"),    (0.3, "masterb", "n14")),      # XP12, XN15
    ("master",  (0.3, "vdd",     "p14"),        (0.3, "n14",     "vss")),      # XP14, XN14
    ("clkb",    (0.3, "p14",     "masterb"),    (1.2, "n11",     "masterb")),  # XP15, XN12
    ("masterb", (1.6, "vdd",     "master"),     (0.8, "vss",     "master")),   # XP13, XN13
    ("clk",     (0.8, "vdd",     "clkb"),       (0.4, "vss",     "clkb")),     # XP1, XN1
    ("clkb",    (2.4, "vdd",     "clki"),       (1.2, "vss",     "clki")),     # XP2, XN2
    ("clkb",    (2.4, "slaveb",  "p21"),        (0.3, "slaveb",  "n24")),      # XP22, XN25
    ("master",  (2.4, "p21",     "vdd"),        (1.2, "vss",     "n21")),      # XP21, XN21
    ("clki",    (0.3, "slaveb",  "p24"),        (1.2, "n21",     "slaveb")),   # XP25, XN22
    ("state",   (0.3, "p24",     "vdd"),        (0.3, "n24",     "vss")),      # XP24, XN24
    ("slaveb",  (2.4, "vdd",     "p7"),         (1.2, "vss",     "state")),    # XP7, XN7
    ("rst",     (2.4, "p7",      "state"),      (0.3, "state",   "vss")),      # XP8, XN8
    ("slaveb",  (1.6, "vdd",     "q"),          (0.8, "vss",     "q")),        # XP31, XN31
    ("state",   (1.2, "vdd",     "qb"),         (0.6, "vss",     "qb")),       # XP32, XN32
]

# Metal1 rows between the devices, from the NMOS side up; nets that share a row
# lie apart along it. The static rst row parts the two clock phases.
ROWS = {"clkb": 0, "rst": 1, "clki": 2, "state": 3, "rstb": 4, "master": 4, "q": 4,
        "next": 5, "masterb": 5, "clk": 5, "slaveb": 5, "qb": 5}
PORTS = ("clk", "rstb", "q", "qb", "vdd", "vss")

# Series nodes whose two strips are three columns apart cross on Metal2
CROSSING = ("n11", "n24")

ROW_W     = kit.VIA_SIZE + 2 * kit.VIA_SIDE
ROW_PITCH = ROW_W + kit.METAL_SPACE[1]
ROW_Y     = [max(n[0] for _, _, n in COLUMNS) + 0.40 + ROW_PITCH * k for k in range(6)]
P_TOP     = ROW_Y[-1] + 0.45 + max(p[0] for _, p, _ in COLUMNS)
JOIN_N    = -0.27                    # series joins outside the rows, Metal1 centre
JOIN_P    = P_TOP + 0.27
VSS_Y     = (-1.0, -0.6)
VDD_Y     = (P_TOP + 0.6, P_TOP + 1.0)
TAP_X     = -1.4
WIDTH     = PITCH * len(COLUMNS) - 0.21


def box(name, x0, y0, x1, y1):
    return kit.rect(top, name, x0, y0, x1, y1)


def metal(level, x0, y0, x1, y1):
    return kit.rect(top, kit.METAL_NAMES[level], x0, y0, x1, y1)



def strip_x(column, side):
    return PITCH * column + (0.15 if side == 0 else 0.66)


# ------------------------------------------------------------------------------
# Devices and gates
# ------------------------------------------------------------------------------
terminals = {}                       # net: x of its contacts and drops on its row
strips = {}                          # net: (column, side, kind, active bottom, width)
for column, (gate, (pw, *pnets), (nw, *nnets)) in enumerate(COLUMNS):
    x = PITCH * column
    for kind, w, y, nets in (("pmos", pw, P_TOP - pw, pnets), ("nmos", nw, 0.0, nnets)):
        cell = ly.create_cell(kind, "SG13_dev", {"w": f"{w:.2f}u", "l": "0.13u", "ng": 1})
        if cell is None:
            raise RuntimeError(f"SG13_dev has no PCell {kind}")
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        for side, net in enumerate(nets):
            strips.setdefault(net, []).append((column, side, kind, y, w))

    # one poly line from the NMOS gate to the PMOS gate, its contact on the row
    gx, gy = x + 0.405, ROW_Y[ROWS[gate]]
    box("GatPoly", gx - 0.065, nw + 0.18, gx + 0.065, P_TOP - pw - 0.18)
    box("GatPoly", gx - 0.15, gy - 0.15, gx + 0.15, gy + 0.15)
    box("Cont", gx - 0.08, gy - 0.08, gx + 0.08, gy + 0.08)
    terminals.setdefault(gate, []).append(gx)

# ------------------------------------------------------------------------------
# Strips: supplies to the rails, series nodes joined outside the rows, the rest
# on Metal2 to their row
# ------------------------------------------------------------------------------
for net, found in strips.items():
    if net in ("vdd", "vss"):
        for column, side, kind, y, w in found:
            x = strip_x(column, side)
            if kind == "nmos":
                metal(1, x - 0.08, VSS_Y[1], x + 0.08, y + 0.1)
            else:
                metal(1, x - 0.08, y + w - 0.1, x + 0.08, VDD_Y[0])
        continue

    if net not in ROWS:
        if len(found) != 2 or found[0][2] != found[1][2]:
            raise RuntimeError(f"series node {net} must join two strips of one row of devices")
        (left, lside, kind, y, w), (right, rside, _, y2, w2) = sorted(found)
        x0, x1 = strip_x(left, lside), strip_x(right, rside)
        join = JOIN_N if kind == "nmos" else JOIN_P
        for x, yy, ww in ((x0, y, w), (x1, y2, w2)):
            if kind == "nmos":
                metal(1, x - 0.08, join - 0.08, x + 0.08, yy + 0.1)
            else:
                metal(1, x - 0.08, yy + ww - 0.1, x + 0.08, join + 0.08)
        if net in CROSSING:
            kit.via1(top, x0, join, m1_along_x=True)
            kit.via1(top, x1, join, m1_along_x=True)
            metal(2, x0, join - 0.1, x1, join + 0.1)
        else:
            if right - left != 1:
                raise RuntimeError(f"series node {net} joins columns {left} and {right} on Metal1")
            metal(1, x0 - 0.08, join - 0.08, x1 + 0.08, join + 0.08)
        continue

    # A strip shorter than 0.6 um grows toward the rows, for Metal1's least area
    y_row = ROW_Y[ROWS[net]]
    for column, side, kind, y, w in found:
        x = strip_x(column, side)
        if w < 0.6 and kind == "nmos":
            metal(1, x - 0.08, 0.0, x + 0.08, 0.6)
        elif w < 0.6:
            metal(1, x - 0.08, P_TOP - 0.6, x + 0.08, P_TOP)
    for x in sorted({strip_x(column, side) for column, side, _, _, _ in found}):
        # A narrow NMOS strip's via sits 0.3 um up, clear of a Metal2 crossing below
        ends = [max(w / 2, 0.3) if kind == "nmos" else y + w / 2
                for column, side, kind, y, w in found if strip_x(column, side) == x]
        for y in ends:
            kit.via1(top, x, y)
        kit.via1(top, x, y_row, m1_along_x=True)
        metal(2, x - 0.105, min(ends + [y_row]), x + 0.105, max(ends + [y_row]))
        terminals.setdefault(net, []).append(x)

# ------------------------------------------------------------------------------
# Rows: each net's Metal1 from its first terminal to its last
# ------------------------------------------------------------------------------
spans = {}
least = kit.METAL_AREA[1] / ROW_W
for net, xs in terminals.items():
    x0, x1 = min(xs) - 0.15, max(xs) + 0.15
    if x1 - x0 < least:
        middle = (x0 + x1) / 2
        x0, x1 = middle - least / 2, middle + least / 2
    spans[net] = (x0, x1)
    y = ROW_Y[ROWS[net]]
    metal(1, x0, y - ROW_W / 2, x1, y + ROW_W / 2)

for row in range(len(ROW_Y)):
    ordered = sorted((spans[net], net) for net in spans if ROWS[net] == row)
    for (first, a), (second, b) in zip(ordered, ordered[1:]):
        if second[0] - first[1] < kit.METAL_SPACE[1]:
            raise RuntimeError(f"rows of {a} and {b} closer than Metal1's space")

# ------------------------------------------------------------------------------
# Rails, and the taps left of the devices
# ------------------------------------------------------------------------------
metal(1, TAP_X, VSS_Y[0], WIDTH + 0.3, VSS_Y[1])
metal(1, TAP_X, VDD_Y[0], WIDTH + 0.3, VDD_Y[1])
for kind, y, rail in (("ptap1", 0.0, VSS_Y[1]), ("ntap1", P_TOP - 1.0, VDD_Y[0])):
    tap = ly.create_cell(kind, "SG13_dev", {"w": "1u", "l": "1u"})
    top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(TAP_X, y)))
    metal(1, TAP_X + 0.08, y + 0.03, TAP_X + 0.92, y + 0.97)
    metal(1, TAP_X + 0.35, y + 0.5, TAP_X + 0.65, rail)
lowest = min(P_TOP - p[0] for _, p, _ in COLUMNS)
box("NWell", TAP_X - 0.31, lowest - 0.31, WIDTH + 0.31, VDD_Y[1] + 0.1)

# ------------------------------------------------------------------------------
# Ports on Metal1, labels on the pin layer
# ------------------------------------------------------------------------------
for net in PORTS:
    if net == "vdd":
        pin = db.DBox(TAP_X, VDD_Y[0], TAP_X + 1.0, VDD_Y[1])
    elif net == "vss":
        pin = db.DBox(TAP_X, VSS_Y[0], TAP_X + 1.0, VSS_Y[1])
    else:
        x0, x1 = spans[net]
        y = ROW_Y[ROWS[net]]
        pin = db.DBox(kit.snap(x0), kit.snap(y - ROW_W / 2), kit.snap(x1), kit.snap(y + ROW_W / 2))
    top.shapes(kit.pin_layer(ly, 1)).insert(pin)
    top.shapes(kit.pin_layer(ly, 1)).insert(db.DText(net, db.DTrans(pin.center().x, pin.center().y)))

# the lower left corner at the origin, as the abstract assumes
bbox = top.bbox()
top.transform(db.Trans(-bbox.left, -bbox.bottom))
size = top.dbbox()
print(f"{CELL}: {size.width():.2f} x {size.height():.2f} um, {size.area():.1f} um2")
os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
