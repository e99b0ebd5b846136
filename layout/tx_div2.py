# ------------------------------------------------------------------------------
# tx_div2.py    layout of the TX divide-by-two
# ------------------------------------------------------------------------------
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

CELL = "tx_div2"
OUT  = f"build/gds/{CELL}.gds"

ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top  = ly.create_cell(CELL)
half = ly.create_cell(f"{CELL}_half")

# ------------------------------------------------------------------------------
# Grid: gate slot s at 0.405 + 0.51 s, diffusion strip k at 0.15 + 0.51 k
# ------------------------------------------------------------------------------
# The left half holds the side that drives masterb, slave, qbi and q. The right
# half is its mirror image about strip 19, the master stacks' shared supply
# strip, and drives master, slaveb, qi and qb.
PITCH  = 0.51
CENTRE = 0.15 + PITCH * 19

ROW_W     = kit.VIA_SIZE + 2 * kit.VIA_SIDE
ROW_PITCH = ROW_W + kit.METAL_SPACE[1]
ROW_Y     = [1.65 + ROW_PITCH * k for k in range(6)]     # 0.4 um above the 1.25 um NMOS
P_BOTTOM  = ROW_Y[5] + 0.45
P_TOP     = P_BOTTOM + 2.5
VSS_Y     = (-0.60, -0.20)
VDD_Y     = (P_TOP + 0.20, P_TOP + 0.60)
TAP_X     = -1.4

# Rows from the NMOS side up. Each cross-coupled net keeps one row over both halves.
CLKB, MASTER, SLAVE, SLAVEB, MASTERB, CLK = range(6)
QBI = CLKB                           # the buffers' row lies outside the clock row's span


def gate_x(slot):
    return 0.405 + PITCH * slot


def strip_x(strip):
    return 0.15 + PITCH * strip


def mirrored(x):
    return 2 * CENTRE - x


def box(cell, name, x0, y0, x1, y1):
    return kit.rect(cell, name, x0, y0, x1, y1)


def metal(cell, level, x0, y0, x1, y1):
    return kit.rect(cell, kit.METAL_NAMES[level], x0, y0, x1, y1)


def poly_contact(cell, x, y):
    box(cell, "GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    metal(cell, 1, x - 0.13, y - ROW_W / 2, x + 0.13, y + ROW_W / 2)



def device(kind, first, finger, gates):
    """A PCell of gates fingers from slot first, NMOS on y 0, PMOS under P_TOP."""
    cell = ly.create_cell(kind, "SG13_dev", {"w": f"{finger * gates:.2f}u", "l": "0.13u", "ng": gates})
    if cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {kind}")
    y = 0.0 if kind == "nmos" else P_TOP - finger
    half.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(PITCH * first, y)))


# ------------------------------------------------------------------------------
# Half: devices
# ------------------------------------------------------------------------------
# first slot, NMOS and PMOS finger width, gates
STAGES = {
    "buffers":     (0,  1.25, 2.5, 10),  # XN31/XP31 on qbi in slots 0-7, XN21/XP21 on slave in 8-9
    "slave":       (11, 1.0,  2.0, 2),   # XN11/XP11 on master, XN12 on clk, XP12 on clkb
    "keepers":     (14, 0.3,  0.3, 2),   # XN15/XP15 on slaveb, XN6/XP6 on master
    "master":      (17, 0.6,  1.2, 2),   # XN2 on clkb, XP2 on clk, XN1/XP1 on slave
}
# XN31 (10u, ng=4) and XN21 (2.5u) are drawn in 1.25 um fingers, so that each
# buffer gate is one poly line under a 2.5 um PMOS finger.
for first, n_finger, p_finger, gates in STAGES.values():
    device("nmos", first, n_finger, gates)
    device("pmos", first, p_finger, gates)


def n_top(slot):
    return next(n for first, n, _, g in STAGES.values() if first <= slot < first + g)


def p_bottom(slot):
    return P_TOP - next(p for first, _, p, g in STAGES.values() if first <= slot < first + g)


# Gates shared by both rows, as one poly line from the NMOS to the PMOS
for slot in list(range(0, 10)) + [11, 14, 15, 18]:
    x = gate_x(slot)
    box(half, "GatPoly", x - 0.065, n_top(slot) + 0.18, x + 0.065, p_bottom(slot) - 0.18)

# The qbi gates' contacts and row, with the qbi drain's drop at strip 9
for slot in range(8):
    poly_contact(half, gate_x(slot), ROW_Y[QBI])
metal(half, 1, gate_x(0) - 0.15, ROW_Y[QBI] - ROW_W / 2, strip_x(9) + 0.15, ROW_Y[QBI] + ROW_W / 2)

# ------------------------------------------------------------------------------
# Half: clock gates
# ------------------------------------------------------------------------------
# The master stack takes clk on its PMOS and clkb on its NMOS, the slave stack the
# reverse. The slave's PMOS gate turns under its active into empty slot 13 and runs
# down to the clkb row, so clk and clkb each keep a single row.
x = gate_x(17)
box(half, "GatPoly", x - 0.065, n_top(17) + 0.18, x + 0.065, ROW_Y[CLKB])
poly_contact(half, x, ROW_Y[CLKB])
box(half, "GatPoly", x - 0.065, ROW_Y[CLK], x + 0.065, p_bottom(17) - 0.18)
poly_contact(half, x, ROW_Y[CLK])

x, x_jog = gate_x(12), gate_x(13)
jog_y = p_bottom(12) - 0.07 - 0.065
box(half, "GatPoly", x - 0.065, n_top(12) + 0.18, x + 0.065, ROW_Y[CLK])
poly_contact(half, x, ROW_Y[CLK])
box(half, "GatPoly", x - 0.065, jog_y - 0.065, x + 0.065, p_bottom(12) - 0.18)
box(half, "GatPoly", x - 0.065, jog_y - 0.065, x_jog + 0.065, jog_y + 0.065)
box(half, "GatPoly", x_jog - 0.065, ROW_Y[CLKB], x_jog + 0.065, jog_y + 0.065)
poly_contact(half, x_jog, ROW_Y[CLKB])

# ------------------------------------------------------------------------------
# Half: drains
# ------------------------------------------------------------------------------
# One Metal2 line a net from its NMOS strip to its PMOS strip; q's four lines are
# joined on Metal2 over both actives, where the pin lies.
def drain_line(strip, n_y, p_y, row=None):
    x = strip_x(strip)
    kit.via1(half, x, n_y)
    kit.via1(half, x, p_y)
    metal(half, 2, x - 0.1, n_y, x + 0.1, p_y)
    if row is not None:
        kit.via1(half, x, ROW_Y[row], m1_along_x=True)


for strip in (1, 3, 5, 7):
    drain_line(strip, 1.25 / 2, P_TOP - 1.25)
for y in (1.25 / 2, P_TOP - 1.25):
    metal(half, 2, strip_x(1) - 0.1, y - 0.145, strip_x(7) + 0.1, y + 0.145)
drain_line(9, 1.25 / 2, P_TOP - 1.25, QBI)

# The slave and masterb lines land on the NMOS strips at the bars below, which
# keeps Metal1's notch rule.
drain_line(13, 0.3, P_TOP - 1.0)
drain_line(17, 0.3, P_TOP - 0.6)

# slave on strips 13 and 14, masterb on 16 and 17, joined across the empty slots
for first, second in ((13, 14), (16, 17)):
    for y in (0.15, P_TOP - 0.15):
        metal(half, 1, strip_x(first) - 0.08, y - 0.08, strip_x(second) + 0.08, y + 0.08)

# ------------------------------------------------------------------------------
# Half: supplies and taps
# ------------------------------------------------------------------------------
for strip in (0, 2, 4, 6, 8, 10, 11, 15, 19):
    x = strip_x(strip)
    metal(half, 1, x - 0.08, VSS_Y[1], x + 0.08, 0.1)
    metal(half, 1, x - 0.08, P_TOP - 0.1, x + 0.08, VDD_Y[0])
metal(half, 1, TAP_X, VSS_Y[0], CENTRE, VSS_Y[1])
metal(half, 1, TAP_X, VDD_Y[0], CENTRE, VDD_Y[1])
for kind, y, rail in (("ptap1", 0.0, VSS_Y[1]), ("ntap1", P_TOP - 1.0, VDD_Y[0])):
    tap = ly.create_cell(kind, "SG13_dev", {"w": "1u", "l": "1u"})
    half.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(TAP_X, y)))
    metal(half, 1, TAP_X + 0.08, y + 0.03, TAP_X + 0.92, y + 0.97)
    metal(half, 1, TAP_X + 0.35, y + 0.5, TAP_X + 0.65, rail)
box(half, "NWell", TAP_X - 0.31, P_BOTTOM - 0.31, CENTRE, VDD_Y[1] + 0.1)

top.insert(db.DCellInstArray(half.cell_index(), db.DTrans(0, 0)))
top.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(2 * CENTRE, 0))))

# ------------------------------------------------------------------------------
# Cross-coupled rows
# ------------------------------------------------------------------------------
# Each side's latch output and slave output run on their own row to the gates in
# the other half; the two sides' rows are mirror images of each other in x.
SIDES = {"left":  {"own_slave": SLAVE,  "other_slave": SLAVEB, "own_latch": MASTERB, "other_latch": MASTER},
         "right": {"own_slave": SLAVEB, "other_slave": SLAVE,  "other_latch": MASTERB, "own_latch": MASTER}}
spans = {}
for side, rows in SIDES.items():
    place = (lambda x: x) if side == "left" else mirrored
    ends = []
    for slot, row in ((8, "own_slave"), (9, "own_slave"), (18, "own_slave"),
                      (11, "other_latch"), (15, "other_latch"), (14, "other_slave")):
        poly_contact(top, place(gate_x(slot)), ROW_Y[rows[row]])
        ends.append((rows[row], place(gate_x(slot))))
    for strip, row in ((13, "own_slave"), (17, "own_latch")):
        kit.via1(top, place(strip_x(strip)), ROW_Y[rows[row]], m1_along_x=True)
        ends.append((rows[row], place(strip_x(strip))))
    for row, x in ends:
        low, high = spans.get(row, (x, x))
        spans[row] = (min(low, x), max(high, x))

# clock rows over both halves' clock gates
spans[CLK] = (gate_x(12), mirrored(gate_x(12)))
spans[CLKB] = (gate_x(13), mirrored(gate_x(13)))
for row, (low, high) in spans.items():
    metal(top, 1, low - 0.15, ROW_Y[row] - ROW_W / 2, high + 0.15, ROW_Y[row] + ROW_W / 2)

# ------------------------------------------------------------------------------
# Ports: clocks on their rows between the halves, q and qb on their Metal2
# ------------------------------------------------------------------------------
def port(net, level, x0, y0, x1, y1):
    pin = db.DBox(kit.snap(x0), kit.snap(y0), kit.snap(x1), kit.snap(y1))
    top.shapes(kit.pin_layer(ly, level)).insert(pin)
    top.shapes(kit.pin_layer(ly, level)).insert(db.DText(net, db.DTrans(pin.center().x, pin.center().y)))


for net, row in (("clk", CLK), ("clkb", CLKB)):
    port(net, 1, gate_x(17), ROW_Y[row] - ROW_W / 2, mirrored(gate_x(17)), ROW_Y[row] + ROW_W / 2)
y = P_TOP - 1.25
port("q", 2, strip_x(1) - 0.1, y - 0.145, strip_x(7) + 0.1, y + 0.145)
port("qb", 2, mirrored(strip_x(7)) - 0.1, y - 0.145, mirrored(strip_x(1)) + 0.1, y + 0.145)
port("vss", 1, TAP_X, VSS_Y[0], TAP_X + 1.0, VSS_Y[1])
port("vdd", 1, TAP_X, VDD_Y[0], TAP_X + 1.0, VDD_Y[1])

# the lower left corner at the origin, as the abstract assumes
top.flatten(1, True)
bbox = top.bbox()
top.transform(db.Trans(-bbox.left, -bbox.bottom))
size = top.dbbox()
print(f"{CELL}: {size.width():.2f} x {size.height():.2f} um, {size.area():.1f} um2")
os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
