# ------------------------------------------------------------------------------
# rx_clkbuf.py    layout of the unit clock-tree inverter
# ------------------------------------------------------------------------------
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

OUT = "build/gds/rx_clkbuf.gds"

ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("rx_clkbuf")


def box(name, x0, y0, x1, y1):
    shape = db.DBox(kit.snap(x0), kit.snap(y0), kit.snap(x1), kit.snap(y1))
    top.shapes(kit.layer(ly, name)).insert(shape)
    return shape


def device(name, params, x, y):
    cell = ly.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {name}")
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell


def port(net, shape):
    top.shapes(kit.pin_layer(ly, 1)).insert(shape)
    top.shapes(kit.pin_layer(ly, 1)).insert(db.DText(net, db.DTrans(shape.center().x, shape.center().y)))


# ------------------------------------------------------------------------------
# Devices: NMOS below, PMOS above on one gate line
# ------------------------------------------------------------------------------
# Both PCells put their source strip at x 0.07 to 0.23, the drain strip at 0.58
# to 0.74 and the gate at 0.34 to 0.47.
P_Y = 1.6                            # PMOS active bottom, 1.1 um above the NMOS
device("nmos", {"w": "0.5u", "l": "0.13u", "ng": 1}, 0, 0)
device("pmos", {"w": "1u", "l": "0.13u", "ng": 1}, 0, P_Y)

# gate line between the devices, and a stub left to the input contact
box("GatPoly", 0.34, 0.5, 0.47, P_Y)
box("GatPoly", -0.45, 0.985, 0.47, 1.115)
box("GatPoly", -0.45, 0.90, -0.15, 1.20)
box("Cont", -0.38, 0.97, -0.22, 1.13)
port("in", box("Metal1", -0.43, 0.85, -0.17, 1.25))

# drains joined on Metal1
port("out", box("Metal1", 0.58, 0.0, 0.74, P_Y + 1.0))

# ------------------------------------------------------------------------------
# Taps and rails: vss over a ptap below, vdd over an ntap above
# ------------------------------------------------------------------------------
device("ptap1", {"w": "1u", "l": "0.3u"}, -0.1, -0.8)
port("vss", box("Metal1", -0.5, -0.85, 1.3, -0.45))
box("Metal1", 0.07, -0.45, 0.23, 0.0)

# The ntap is 1 um wide and 1 um long: a shorter one fails the well rules.
NTAP_Y = P_Y + 1.6
device("ntap1", {"w": "1u", "l": "1u"}, -0.1, NTAP_Y)
box("NWell", -0.5, P_Y - 0.31, 1.3, NTAP_Y + 1.24)
port("vdd", box("Metal1", -0.5, NTAP_Y, 1.3, NTAP_Y + 1.0))
box("Metal1", 0.07, P_Y + 1.0, 0.23, NTAP_Y)

# ------------------------------------------------------------------------------
# Lower left corner at the origin
# ------------------------------------------------------------------------------
bbox = top.dbbox()
top.transform(db.DTrans(-bbox.left, -bbox.bottom))
bbox = top.dbbox()
print(f"rx_clkbuf: {bbox.width():.2f} x {bbox.height():.2f} um, {bbox.area():.2f} um2")
os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
