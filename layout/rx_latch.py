# ------------------------------------------------------------------------------
# rx_latch.py    layout of the RX retiming latch
# ------------------------------------------------------------------------------
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

CELL = "rx_latch"
OUT  = f"build/gds/{CELL}.gds"

ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell(CELL)


def box(name, x0, y0, x1, y1):
    return kit.rect(top, name, x0, y0, x1, y1)


def place(kind, x, y, w, ng):
    pcell = ly.create_cell(kind, "SG13_dev", {"w": f"{w * ng:.2f}u", "l": "0.13u", "ng": ng})
    if pcell is None:
        raise RuntimeError(f"SG13_dev has no PCell {kind}")
    top.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(x, y)))


def gate_contact(x, y):
    box("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)



def track(y, x0, x1):
    """A Metal1 track between the device rows, at least Metal1's least area long."""
    least = kit.METAL_AREA[1] / TRACK_W
    if x1 - x0 < least:
        x0, x1 = (x0 + x1 - least) / 2, (x0 + x1 + least) / 2
    return box("Metal1", x0, y - TRACK_W / 2, x1, y + TRACK_W / 2)


def drop(x, y_nmos, y_pmos, y_track):
    """Metal2 from the PMOS strip at x down to the NMOS strip, with a cut onto its track."""
    for y in (y_nmos, y_pmos):
        kit.via1(top, x, y)
    kit.via1(top, x, y_track, m1_along_x=True)
    box("Metal2", x - 0.1, y_nmos, x + 0.1, y_pmos)


def port(net, shape):
    top.shapes(kit.pin_layer(ly, 1)).insert(shape)
    top.shapes(kit.pin_layer(ly, 1)).insert(db.DText(net, db.DTrans(shape.center().x, shape.center().y)))


# ------------------------------------------------------------------------------
# Devices: NMOS below, PMOS above, series stacks on shared diffusion
# ------------------------------------------------------------------------------
# The PCells put diffusion strips at 0.15 + 0.51 k and gates at 0.405 + 0.51 k
# from their origin. Each group of devices starts at a multiple of 0.51, so the
# strips and gates of the whole cell lie on one grid; slots 2, 5 and 8 are the
# gaps between the groups.
P_TOP = 4.42                         # PMOS active top, every PMOS hangs from it

place("nmos", 0.00, 0.0, 0.4, 2)     # XN1, XN2: strips clkb vss clki
place("nmos", 1.53, 0.0, 0.6, 2)     # XN11, XN12: strips vss n11 qb
place("nmos", 3.06, 0.0, 0.3, 2)     # XN15, XN14: strips qb n14 vss
place("nmos", 4.59, 0.0, 0.8, 1)     # XN13: strips vss q

place("pmos", 0.00, P_TOP - 0.8, 0.8, 2)    # XP1, XP2
place("pmos", 1.53, P_TOP - 1.6, 1.6, 2)    # XP11, XP12
place("pmos", 3.06, P_TOP - 0.3, 0.3, 2)    # XP15, XP14
place("pmos", 4.59, P_TOP - 0.8, 0.8, 1)    # XP13

# Metal1 tracks between the rows, from the NMOS side up
TRACK_W = kit.VIA_SIZE + 2 * kit.VIA_SIDE
CLKB_Y, MID_Y, CLKI_Y, Q_Y = 1.20, 1.59, 1.98, 2.37      # clk, d and qb share MID_Y
VSS_Y = (-0.85, -0.45)
VDD_Y = (4.87, 5.27)

# ------------------------------------------------------------------------------
# Gates: each poly line from the NMOS gate's end to the PMOS gate's end
# ------------------------------------------------------------------------------
# clk into the clock inverter, slot 0
box("GatPoly", 0.34, 0.58, 0.47, 3.44)
gate_contact(0.405, MID_Y)

# clkb into the second inverter, slot 1
box("GatPoly", 0.85, 0.58, 0.98, 3.44)
gate_contact(0.915, CLKB_Y)

# d into both stacks, slot 3
box("GatPoly", 1.87, 0.78, 2.00, 2.64)
gate_contact(1.935, MID_Y)

# Slot 4 is split: the NMOS switch on clkb, the PMOS switch on clki two tracks up
box("GatPoly", 2.38, 0.78, 2.51, CLKB_Y)
gate_contact(2.445, CLKB_Y)
box("GatPoly", 2.38, CLKI_Y, 2.51, 2.64)
gate_contact(2.445, CLKI_Y)

# Slot 6 is split the other way: the keeper's NMOS on clki, and its PMOS on clkb,
# whose track lies below clki's, so the PMOS gate turns into the empty slot 5
# under the PMOS row and runs down there.
box("GatPoly", 3.40, 0.48, 3.53, CLKI_Y)
gate_contact(3.465, CLKI_Y)
box("GatPoly", 3.40, 2.555, 3.53, 3.94)
box("GatPoly", 2.89, 2.555, 3.53, 2.685)
box("GatPoly", 2.89, CLKB_Y, 3.02, 2.685)
gate_contact(2.955, CLKB_Y)

# q back into the keeper, slot 7
box("GatPoly", 3.91, 0.48, 4.04, 3.94)
gate_contact(3.975, Q_Y)

# qb into the output inverter, slot 9
box("GatPoly", 4.93, 0.98, 5.06, 3.44)
gate_contact(4.995, MID_Y)

# ------------------------------------------------------------------------------
# Strips: supplies to the rails, the rest past their active for Metal1's area
# ------------------------------------------------------------------------------
for x in (0.66, 1.68, 4.23, 4.74):                  # vss and vdd strips
    box("Metal1", x - 0.08, VSS_Y[1], x + 0.08, 0.1)
for x in (0.66, 1.68, 4.23, 4.74):
    box("Metal1", x - 0.08, P_TOP - 0.1, x + 0.08, VDD_Y[0])
for x in (0.15, 1.17, 2.19, 2.70, 3.21, 3.72, 5.25):
    box("Metal1", x - 0.08, -0.27, x + 0.08, 0.1)
    box("Metal1", x - 0.08, P_TOP - 0.1, x + 0.08, P_TOP + 0.27)

# qb's two strips joined in each row
box("Metal1", 2.62, 0.07, 3.29, 0.23)
box("Metal1", 2.62, 4.19, 3.29, 4.35)

# ------------------------------------------------------------------------------
# Nets: a Metal2 drop from each output's PMOS strip to its NMOS strip, cut down
# to its track, and the track along the gates it drives
# ------------------------------------------------------------------------------
# clkb: inverter output on strip 0 to the gates of slots 1, 4 and 5
drop(0.15, 0.20, 4.02, CLKB_Y)
track(CLKB_Y, 0.00, 3.105)

# clki: second inverter on strip 2 to the gates of slots 4 and 6
drop(1.17, 0.20, 4.02, CLKI_Y)
track(CLKI_Y, 1.02, 3.615)

# qb: the stacks' output on strips 5 and 6 to the output inverter's gate
drop(2.70, 0.15, 4.27, MID_Y)
track(MID_Y, 2.55, 5.145)

# q: output inverter on strip 10 to the keeper's gate
drop(5.25, 0.40, 4.02, Q_Y)
q_track = track(Q_Y, 3.825, 5.40)

# inputs: short tracks at their gate contacts
clk_track = track(MID_Y, 0.255, 0.555)
d_track = track(MID_Y, 1.785, 2.085)

# ------------------------------------------------------------------------------
# Rails, and the taps left of the devices
# ------------------------------------------------------------------------------
TAP_X = -1.4
box("Metal1", TAP_X, VSS_Y[0], 5.4, VSS_Y[1])
box("Metal1", TAP_X, VDD_Y[0], 5.4, VDD_Y[1])
for kind, y, rail in (("ptap1", 0.0, VSS_Y[1]), ("ntap1", P_TOP - 1.0, VDD_Y[0])):
    tap = ly.create_cell(kind, "SG13_dev", {"w": "1u", "l": "1u"})
    top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(TAP_X, y)))
    box("Metal1", TAP_X + 0.08, y + 0.03, TAP_X + 0.92, y + 0.97)
    box("Metal1", TAP_X + 0.35, min(y + 0.5, rail), TAP_X + 0.65, max(y + 0.5, rail))
box("NWell", TAP_X - 0.31, 2.51, 5.71, VDD_Y[1] + 0.1)

# ------------------------------------------------------------------------------
# Ports on Metal1, labels on the pin layer
# ------------------------------------------------------------------------------
port("d", d_track)
port("clk", clk_track)
port("q", q_track)
port("vdd", db.DBox(TAP_X, VDD_Y[0], TAP_X + 1.0, VDD_Y[1]))
port("vss", db.DBox(TAP_X, VSS_Y[0], TAP_X + 1.0, VSS_Y[1]))

# the lower left corner at the origin, as the abstract assumes
bbox = top.bbox()
top.transform(db.Trans(-bbox.left, -bbox.bottom))
size = top.dbbox()
print(f"{CELL}: {size.width():.2f} x {size.height():.2f} um, {size.area():.1f} um2")
os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
