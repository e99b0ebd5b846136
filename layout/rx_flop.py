# ------------------------------------------------------------------------------
# rx_flop.py    layout of the RX master-slave sampler
# ------------------------------------------------------------------------------
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

OUT = "build/gds/rx_flop.gds"

ly = db.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("rx_flop")

POLY  = kit.layer(ly, "GatPoly")
CONT  = kit.layer(ly, "Cont")
VIA1  = kit.layer(ly, "Via1")
M1    = kit.metal(ly, 1)
M2    = kit.metal(ly, 2)
M1PIN = kit.pin_layer(ly, 1)

CUT  = kit.VIA_SIZE / 2
END  = CUT + kit.VIA_END             # via pad half length
SIDE = CUT + kit.VIA_SIDE            # via pad half width, and half a Metal1 row


def rect(layer, x0, y0, x1, y1):
    area = db.DBox(kit.snap(x0), kit.snap(y0), kit.snap(x1), kit.snap(y1))
    top.shapes(layer).insert(area)
    return area


def device(kind, x, y, **params):
    variant = ly.create_cell(kind, "SG13_dev", params)
    if variant is None:
        raise RuntimeError(f"SG13_dev has no PCell {kind}")
    top.insert(db.DCellInstArray(variant.cell_index(), db.DTrans(x, y)))


def gate(x, y0, y1, contact_y):
    """Poly from y0 to y1 on the gate at x, with its contact on a Metal1 row."""
    rect(POLY, x - 0.065, y0, x + 0.065, y1)
    rect(POLY, x - 0.15, contact_y - 0.15, x + 0.15, contact_y + 0.15)
    rect(CONT, x - 0.08, contact_y - 0.08, x + 0.08, contact_y + 0.08)


def strip(x, y0, y1):
    rect(M1, x - 0.08, y0, x + 0.08, y1)


def drop(x, y_nmos, y_pmos, y_row):
    """Metal2 from an NMOS strip to the PMOS strip above it, cut down to its row."""
    rect(M2, x - 0.1, y_nmos, x + 0.1, y_pmos)
    for y in (y_nmos, y_pmos, y_row):
        rect(VIA1, x - CUT, y - CUT, x + CUT, y + CUT)
        rect(M2, x - SIDE, y - END, x + SIDE, y + END)
    for y in (y_nmos, y_pmos):
        rect(M1, x - SIDE, y - END, x + SIDE, y + END)
    rect(M1, x - END, y_row - SIDE, x + END, y_row + SIDE)


def row(y, x0, x1):
    return rect(M1, x0, y - SIDE, x1, y + SIDE)


# ------------------------------------------------------------------------------
# Devices: NMOS below, PMOS above, series stacks on shared diffusion
# ------------------------------------------------------------------------------
# A PCell of n gates has its diffusion strips 0.51 um apart from x 0.15 and its
# gates between them from x 0.405. Every device starts on a multiple of 0.51, so
# gate slot k of the cell lies at 0.405 + 0.51 k; slots 3, 6, 9, 13 and 16 stay
# empty where the finger width changes.
P_TOP = 4.42                         # top edge of every PMOS active

device("nmos", 0.00, 0.0, w="1.20u", l="0.13u", ng=3)    # XN1, XN2 of two fingers: clkb vss clki vss
device("nmos", 2.04, 0.0, w="1.20u", l="0.13u", ng=2)    # XN11, XN12: vss n11 masterb
device("nmos", 3.57, 0.0, w="0.60u", l="0.13u", ng=2)    # XN15, XN14: masterb n14 vss
device("nmos", 5.10, 0.0, w="2.40u", l="0.13u", ng=3)    # XN13, XN21, XN22: master vss n21 slaveb
device("nmos", 7.14, 0.0, w="0.60u", l="0.13u", ng=2)    # XN25, XN24: slaveb n24 vss
device("nmos", 8.67, 0.0, w="0.80u", l="0.13u", ng=1)    # XN23: vss q

device("pmos", 0.00, 3.62, w="2.40u", l="0.13u", ng=3)   # XP1, XP2 of two fingers
device("pmos", 2.04, 2.82, w="3.20u", l="0.13u", ng=2)   # XP11, XP12
device("pmos", 3.57, 4.12, w="0.60u", l="0.13u", ng=2)   # XP15, XP14
device("pmos", 5.10, 3.22, w="3.60u", l="0.13u", ng=3)   # XP13, XP21, XP22
device("pmos", 7.14, 4.12, w="0.60u", l="0.13u", ng=2)   # XP25, XP24
device("pmos", 8.67, 2.82, w="1.60u", l="0.13u", ng=1)   # XP23

# Metal1 rows between NMOS and PMOS
CLKB_Y   = 1.20
MIDDLE_Y = 1.59                      # clk, d, masterb and slaveb
CLKI_Y   = 1.98
UPPER_Y  = 2.37                      # master and q
VSS_RAIL = (-0.85, -0.45)
VDD_RAIL = (4.87, 5.27)

# ------------------------------------------------------------------------------
# Gates: poly from 0.18 past the NMOS active to 0.18 past the PMOS active
# ------------------------------------------------------------------------------
# clk, clock inverter
gate(0.405, 0.58, 3.44, MIDDLE_Y)

# clkb, both fingers of the clki inverter
gate(0.915, 0.58, 3.44, CLKB_Y)
gate(1.425, 0.58, 3.44, CLKB_Y)

# d, master stacks
gate(2.445, 0.78, 2.64, MIDDLE_Y)

# master switches, NMOS on clkb and PMOS on clki
gate(2.955, 0.78, CLKB_Y, CLKB_Y)
gate(2.955, CLKI_Y, 2.64, CLKI_Y)

# Master keeper's switches: the NMOS gate on clki, and the PMOS gate on clkb,
# whose row lies below clki's. The PMOS gate turns left under the PMOS row and
# runs down the empty slot 6 to its contact.
gate(3.975, 0.48, CLKI_Y, CLKI_Y)
rect(POLY, 3.91, 2.555, 4.04, 3.94)
rect(POLY, 3.40, 2.555, 4.04, 2.685)
gate(3.465, CLKB_Y, 2.685, CLKB_Y)

# master, master keeper
gate(4.485, 0.48, 3.94, UPPER_Y)

# masterb, slave stacks
gate(5.505, 0.98, 3.04, MIDDLE_Y)

# master, slave stacks
gate(6.015, 0.98, 3.04, UPPER_Y)

# Slave switches: the NMOS gate on clki, the PMOS gate on clkb turning right
# into the empty slot 13 and down to clkb's row, as at the master keeper.
gate(6.525, 0.98, CLKI_Y, CLKI_Y)
rect(POLY, 6.46, 2.555, 6.59, 3.04)
rect(POLY, 6.46, 2.555, 7.10, 2.685)
gate(7.035, CLKB_Y, 2.685, CLKB_Y)

# slave keeper switches, NMOS on clkb and PMOS on clki
gate(7.545, 0.48, CLKB_Y, CLKB_Y)
gate(7.545, CLKI_Y, 3.94, CLKI_Y)

# q, slave keeper
gate(8.055, 0.48, 3.94, UPPER_Y)

# slaveb, output inverter
gate(9.075, 0.98, 2.64, MIDDLE_Y)

# ------------------------------------------------------------------------------
# Strips
# ------------------------------------------------------------------------------
# supplies to the rails
for x in (0.66, 1.68, 2.19, 4.74, 5.76, 8.31, 8.82):
    strip(x, VSS_RAIL[1], 0.1)
    strip(x, P_TOP - 0.1, VDD_RAIL[0])

# Every other strip reaches 0.27 um past its active, for Metal1's least area on
# the strips of the 0.3 um devices.
for x in (0.15, 1.17, 2.70, 3.21, 3.72, 4.23, 5.25, 6.27, 6.78, 7.29, 7.80, 9.33):
    strip(x, -0.27, 0.1)
    strip(x, P_TOP - 0.1, P_TOP + 0.27)

# masterb and slaveb, two strips joined in each row
rect(M1, 3.13, 0.07, 3.80, 0.23)
rect(M1, 3.13, 4.19, 3.80, 4.35)
rect(M1, 6.70, 0.07, 7.37, 0.23)
rect(M1, 6.70, 4.19, 7.37, 4.35)

# ------------------------------------------------------------------------------
# Nets: each output's Metal2 drop and its row along the gates it drives
# ------------------------------------------------------------------------------
# clkb, strip 0 to slots 1, 2, 5, 6, 13 and 14
drop(0.15, 0.20, 4.02, CLKB_Y)
row(CLKB_Y, 0.00, 7.695)

# clki, strip 2 to slots 5, 7, 12 and 14
drop(1.17, 0.20, 4.02, CLKI_Y)
row(CLKI_Y, 1.02, 7.695)

# masterb, strip 6 to slot 10
drop(3.21, 0.15, 4.27, MIDDLE_Y)
row(MIDDLE_Y, 3.06, 5.655)

# master, strip 10 to slots 8 and 11
drop(5.25, 0.40, 3.82, UPPER_Y)
row(UPPER_Y, 4.335, 6.165)

# slaveb, strip 13 to slot 17
drop(6.78, 0.15, 4.27, MIDDLE_Y)
row(MIDDLE_Y, 6.63, 9.225)

# q, strip 18 to slot 15 and the port
drop(9.33, 0.40, 3.62, UPPER_Y)
q_pin = row(UPPER_Y, 7.905, 9.48)

# inputs, at their gate contacts, each 0.43 um long for Metal1's least area
clk_pin = row(MIDDLE_Y, 0.19, 0.62)
d_pin = row(MIDDLE_Y, 2.23, 2.66)

# ------------------------------------------------------------------------------
# Rails and taps
# ------------------------------------------------------------------------------
rect(M1, -1.4, VSS_RAIL[0], 9.48, VSS_RAIL[1])
rect(M1, -1.4, VDD_RAIL[0], 9.48, VDD_RAIL[1])

# ptap under the vss rail
device("ptap1", -1.4, 0.0, w="1u", l="1u")
rect(M1, -1.32, 0.03, -0.48, 0.97)
rect(M1, -1.05, VSS_RAIL[1], -0.75, 0.5)

# ntap, and the well over the PMOS row
device("ntap1", -1.4, 3.42, w="1u", l="1u")
rect(M1, -1.32, 3.45, -0.48, 4.39)
rect(M1, -1.05, 3.92, -0.75, VDD_RAIL[0])
rect(kit.layer(ly, "NWell"), -1.71, 2.51, 9.79, VDD_RAIL[1] + 0.1)

# ------------------------------------------------------------------------------
# Ports on Metal1
# ------------------------------------------------------------------------------
vss_pin = db.DBox(-1.4, VSS_RAIL[0], -0.4, VSS_RAIL[1])
vdd_pin = db.DBox(-1.4, VDD_RAIL[0], -0.4, VDD_RAIL[1])
for net, area in (("d", d_pin), ("clk", clk_pin), ("q", q_pin), ("vdd", vdd_pin), ("vss", vss_pin)):
    top.shapes(M1PIN).insert(area)
    top.shapes(M1PIN).insert(db.DText(net, db.DTrans(area.center().x, area.center().y)))

# the lower left corner at the origin, as the abstract assumes
corner = top.dbbox().p1
top.transform(db.DTrans(-corner.x, -corner.y))
extent = top.dbbox()
print(f"rx_flop: {extent.width():.2f} x {extent.height():.2f} um, {extent.area():.1f} um2")
os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
