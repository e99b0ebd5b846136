# ------------------------------------------------------------------------------
# tx_driver.py    layout of the low-swing pad driver
# ------------------------------------------------------------------------------
import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

CELL = "tx_driver"
OUT  = f"build/gds/{CELL}.gds"

ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell(CELL)

# ------------------------------------------------------------------------------
# Floor plan (um)
# ------------------------------------------------------------------------------
# The output pair lies in one row at the bottom with its gate bars above it, then
# the vss rail, the predriver NMOS hanging from Y_NT, the gate plates, and the
# predriver PMOS standing on Y_PB under the vdd rail. A PCell of several fingers
# has strip k at 0.15 + 0.51 k and gate k at 0.34 + 0.51 k from its left edge.
PITCH    = 0.51
FINGER   = 2.0                       # output fingers
XND_X    = 0.0
XNU_X    = 10.08                     # XND's active ends at 9.48
GATE_BAR = (2.15, 2.48)              # poly joining an output device's gates
GATE_BUS = (2.22, 2.44)              # Metal1 over its contacts
VSS_RAIL = (2.70, 3.70)
Y_NT     = 7.10                      # predriver NMOS active tops
Y_PB     = 8.30                      # predriver PMOS active bottoms
PLATE    = (Y_NT + 0.15, Y_PB - 0.15)
PLATE_Y  = (Y_NT + Y_PB) / 2         # input contacts and the routes between stages
VDD_RAIL = (12.00, 13.00)
LEFT     = -1.6                      # left tap column
RIGHT    = 27.28

# Output bars on Metal3 over the output row: the rails' below, the pad's above
RAIL_BAR = (0.10, 0.88)
PAD_BAR  = (1.12, 1.90)
CUT_STEP = kit.VIA_SIZE + kit.VIA_SPACE


def box(name, x0, y0, x1, y1):
    return kit.rect(top, name, x0, y0, x1, y1)


def metal(level, x0, y0, x1, y1):
    return box(kit.METAL_NAMES[level], x0, y0, x1, y1)


def cut(name, x, y, size=kit.VIA_SIZE):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def cuts(level, x0, y0, x1, y1):
    """Via cuts from Metal LEVEL up, as many as fit inside the box, centred in it."""
    nx = max(1, math.floor((x1 - x0 - kit.VIA_SIZE) / CUT_STEP + 1e-9) + 1)
    ny = max(1, math.floor((y1 - y0 - kit.VIA_SIZE) / CUT_STEP + 1e-9) + 1)
    xs = (x0 + x1) / 2 - (nx - 1) * CUT_STEP / 2
    ys = (y0 + y1) / 2 - (ny - 1) * CUT_STEP / 2
    for i in range(nx):
        for j in range(ny):
            cut(f"Via{level}", xs + i * CUT_STEP, ys + j * CUT_STEP)


def device(kind, w, ng, x, y):
    cell = ly.create_cell(kind, "SG13_dev", {"w": f"{w:g}u", "l": "0.13u", "ng": ng})
    if cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {kind}")
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def pin(net, level, shape):
    top.shapes(kit.pin_layer(ly, level)).insert(shape)
    top.shapes(kit.pin_layer(ly, level)).insert(db.DText(net, db.DTrans(shape.center().x, shape.center().y)))


def strip(x0, k):
    return x0 + 0.15 + PITCH * k


def width(ng):
    return 0.3 + PITCH * ng


# ------------------------------------------------------------------------------
# Output pair: XND (18 fingers) left, XNU (30 fingers) right, pad on the odd strips
# ------------------------------------------------------------------------------
device("nmos", 36, 18, XND_X, 0)
device("nmos", 60, 30, XNU_X, 0)

# Every strip widened and carried through two Via1 cuts to a Metal2 stub, and on
# through two Via2 cuts to its own net's bar. The pad's stubs sit in the upper half
# and the rails' in the lower half, so no two Metal2 stubs of the pad and a rail
# run side by side.
for x0, ng in ((XND_X, 18), (XNU_X, 30)):
    for k in range(ng + 1):
        x = strip(x0, k)
        low, high, via2_y = (1.105, 1.895, (1.30, 1.71)) if k % 2 else (0.105, 0.895, (0.29, 0.70))
        metal(1, x - 0.105, 0.0, x + 0.105, FINGER)
        metal(2, x - 0.105, low, x + 0.105, high)
        for y in (low + 0.145, high - 0.145):
            cut("Via1", x, y)
        for y in via2_y:
            cut("Via2", x, y)

xnd_end = strip(XND_X, 18) + 0.2
xnu_start, xnu_end = strip(XNU_X, 0) - 0.2, strip(XNU_X, 30) + 0.2
vss_bar = metal(3, LEFT, RAIL_BAR[0], xnd_end, RAIL_BAR[1])
vdrv_bar = metal(3, xnu_start, RAIL_BAR[0], xnu_end, RAIL_BAR[1])
pad_x = (strip(XND_X, 1) - 0.2, strip(XNU_X, 29) + 0.2)
metal(3, pad_x[0], PAD_BAR[0], pad_x[1], PAD_BAR[1])

# pad up to Metal5 over its bar
metal(4, pad_x[0], PAD_BAR[0], pad_x[1], PAD_BAR[1])
cuts(3, pad_x[0] + 0.06, PAD_BAR[0] + 0.06, pad_x[1] - 0.06, PAD_BAR[1] - 0.06)
pad_top = metal(5, pad_x[0], PAD_BAR[0], pad_x[1], PAD_BAR[1])
cuts(4, pad_x[0] + 0.06, PAD_BAR[0] + 0.06, pad_x[1] - 0.06, PAD_BAR[1] - 0.06)

# gate bars with a contact over every gate, strapped on Metal1
for x0, ng in ((XND_X, 18), (XNU_X, 30)):
    box("GatPoly", x0 + 0.24, GATE_BAR[0], x0 + 0.57 + PITCH * (ng - 1), GATE_BAR[1])
    for k in range(ng):
        cut("Cont", x0 + 0.405 + PITCH * k, 2.33, kit.CONT_SIZE)
    metal(1, x0 + 0.405 - 0.13, GATE_BUS[0], x0 + 0.405 + PITCH * (ng - 1) + 0.13, GATE_BUS[1])

# ------------------------------------------------------------------------------
# Taps: columns at both ends of the output row and ptaps under the vss rail
# ------------------------------------------------------------------------------
ptap = ly.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "1u"})
for x in (LEFT, RIGHT - 1.0):
    top.insert(db.DCellInstArray(ptap.cell_index(), db.DTrans(x, 0.5)))
    metal(1, x, 0.10, x + 1.0, VSS_RAIL[0])
for x in (3.0, 8.0, 13.0, 18.0, 23.0):
    top.insert(db.DCellInstArray(ptap.cell_index(), db.DTrans(x, VSS_RAIL[0])))
metal(1, LEFT, VSS_RAIL[0], RIGHT, VSS_RAIL[1])

# the vss bar down to the left column
metal(1, LEFT, RAIL_BAR[0], -0.25, RAIL_BAR[1])
metal(2, LEFT + 0.05, RAIL_BAR[0], -0.25, RAIL_BAR[1])
cuts(1, LEFT + 0.11, RAIL_BAR[0] + 0.06, -0.31, RAIL_BAR[1] - 0.06)
cuts(2, LEFT + 0.11, RAIL_BAR[0] + 0.06, -0.31, RAIL_BAR[1] - 0.06)

ntap = ly.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "1u"})
for x in (1.5, 6.0, 10.5, 14.0):
    top.insert(db.DCellInstArray(ntap.cell_index(), db.DTrans(x, VDD_RAIL[0])))
vdd_rail = metal(1, LEFT, VDD_RAIL[0], 16.0, VDD_RAIL[1])
box("NWell", 0.0, Y_PB - 0.31, 16.0, VDD_RAIL[1] + 0.24)


# ------------------------------------------------------------------------------
# Predriver inverters
# ------------------------------------------------------------------------------
def inverter(x0, nmos, pmos, mirrored):
    """One CMOS inverter: NMOS (w, ng) hanging from Y_NT, PMOS (w, ng) on Y_PB.

    Sources run to the rails on Metal1, drains through Via1 to Metal2 bars along
    the active edges that meet in a vertical beside the pair, on the right or,
    mirrored, on the left. The gates share one poly plate between the rows, with
    its input contact on the other side. Returns (output x, input contact x).
    """
    span = max(width(nmos[1]), width(pmos[1]))
    right = x0 + span
    out = (right + 0.25, right + 0.55) if not mirrored else (x0 - 0.55, x0 - 0.25)
    contact = x0 - 0.4 if not mirrored else right + 0.4

    for kind, (w, ng), y, source_to, via_y in (("nmos", nmos, Y_NT - nmos[0] / nmos[1], VSS_RAIL[1], Y_NT - 0.25),
                                               ("pmos", pmos, Y_PB, VDD_RAIL[0], Y_PB + 0.25)):
        device(kind, w, ng, x0, y)
        finger = w / ng
        drains = [strip(x0, k) for k in range(1, ng + 1, 2)]
        for k in range(0, ng + 1, 2):
            x = strip(x0, k)
            if kind == "nmos":
                metal(1, x - 0.08, source_to - 0.1, x + 0.08, y + 0.1)
            else:
                metal(1, x - 0.08, y + finger - 0.1, x + 0.08, source_to + 0.1)
        for x in drains:
            metal(1, x - 0.105, via_y - 0.15, x + 0.105, via_y + 0.15)
            cut("Via1", x, via_y)
        metal(2, min(drains + [out[0]]) - 0.145, via_y - 0.125, max(drains + [out[1]]) + 0.145, via_y + 0.125)
    metal(2, out[0], Y_NT - 0.375, out[1], Y_PB + 0.375)

    low = min(x0 - 0.6, x0 + 0.34) if not mirrored else x0 + 0.34
    high = right + 0.6 if mirrored else x0 + 0.47 + PITCH * (max(nmos[1], pmos[1]) - 1)
    box("GatPoly", low, PLATE[0], high, PLATE[1])
    cut("Cont", contact, PLATE_Y, kit.CONT_SIZE)
    metal(1, contact - 0.15, PLATE_Y - 0.15, contact + 0.15, PLATE_Y + 0.15)
    return out, contact


def join(out, contact):
    """Metal2 from a stage's output vertical to the next stage's input contact."""
    cut("Via1", contact, PLATE_Y)
    metal(2, min(out[0], contact - 0.145), PLATE_Y - 0.145, max(out[1], contact + 0.145), PLATE_Y + 0.145)


# pull-down chain right to left from din, pull-up chain left to right
out13, in13 = inverter(1.00,  (7.5, 3), (15, 6), mirrored=True)      # XN13, XP13
out12, in12 = inverter(5.66,  (3, 1),   (6, 2),  mirrored=True)      # XN12, XP12
out11, in11 = inverter(8.28,  (1, 1),   (2, 1),  mirrored=True)      # XN11, XP11
out1,  in1  = inverter(9.89,  (1.3, 1), (2.4, 1), mirrored=False)    # XN1, XP1
out2,  in2  = inverter(12.00, (6, 2),   (12, 4), mirrored=False)     # XN2, XP2
join(out12, in13)
join(out11, in12)
join(out1, in2)
if abs(in11 - in1) > 1e-6:
    raise RuntimeError("the first stages' input contacts must coincide on din")
din = metal(1, in1 - 0.2, PLATE_Y - 0.2, in1 + 0.2, PLATE_Y + 0.2)

# last stages down to the output gates
for out in (out13, out2):
    metal(2, out[0], GATE_BUS[0] - 0.035, out[1], Y_NT - 0.375)
    cut("Via1", (out[0] + out[1]) / 2, (GATE_BUS[0] + GATE_BUS[1]) / 2)

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
pin("din", 1, din)
pin("pad", 5, pad_top)
pin("vdrv", 3, vdrv_bar)
# vss on the pull-down's own bar: from a pin on the Metal1 rail its return current
# crossed the left column and the rail, 10 Ohm against the pull-up's 2 Ohm
pin("vss", 3, vss_bar)
pin("vdd", 1, vdd_rail)

# the lower left corner at the origin, as the abstract assumes
bbox = top.bbox()
top.transform(db.Trans(-bbox.left, -bbox.bottom))
size = top.dbbox()
print(f"{CELL}: {size.width():.2f} x {size.height():.2f} um, {size.area():.1f} um2")
os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
