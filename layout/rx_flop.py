# ------------------------------------------------------------------------------
# rx_flop.py    layout of the RX master-slave sampler
# ------------------------------------------------------------------------------
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

CELL = "rx_flop"
OUT  = f"build/gds/{CELL}.gds"

ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell(CELL)

# ------------------------------------------------------------------------------
# Placement: NMOS below, PMOS above, series stacks on shared diffusion
# ------------------------------------------------------------------------------
# Slot k holds the gate at x 0.405 + 0.51 k, strip k lies at 0.15 + 0.51 k, as in
# a PCell of several fingers. A device of several gates spans strips first to
# first + gates. Devices of unequal finger width meet across an empty slot.
PITCH = 0.51

#  first  finger w  strips, left to right                     gates
PMOS = [
    (0,  0.8, ("clkb", "vdd", "clki", "vdd"),                ("clk", "clkb", "clkb")),    # XP1, XP2 in two fingers
    (4,  1.6, ("vdd", "p11", "masterb"),                     ("d", "clki")),              # XP11, XP12
    (7,  0.3, ("masterb", "p14", "vdd"),                     ("clkb", "master")),         # XP15, XP14
    (10, 1.2, ("master", "vdd", "p21", "slaveb"),            ("masterb", "master", "clkb")),  # XP13, XP21, XP22
    (14, 0.3, ("slaveb", "p24", "vdd"),                      ("clki", "q")),              # XP25, XP24
    (17, 1.6, ("vdd", "q"),                                  ("slaveb",)),                # XP23
]
NMOS = [
    (0,  0.4, ("clkb", "vss", "clki", "vss"),                ("clk", "clkb", "clkb")),    # XN1, XN2 in two fingers
    (4,  0.6, ("vss", "n11", "masterb"),                     ("d", "clkb")),              # XN11, XN12
    (7,  0.3, ("masterb", "n14", "vss"),                     ("clki", "master")),         # XN15, XN14
    (10, 0.8, ("master", "vss", "n21", "slaveb"),            ("masterb", "master", "clki")),  # XN13, XN21, XN22
    (14, 0.3, ("slaveb", "n24", "vss"),                      ("clkb", "q")),              # XN25, XN24
    (17, 0.8, ("vss", "q"),                                  ("slaveb",)),                # XN23
]

# Metal1 rows between the devices, from the NMOS side up. Where a slot's PMOS and
# NMOS gates differ, the NMOS gate's row lies two rows below the PMOS gate's, or
# the PMOS gate turns into the empty slot beside it (JOGS) and runs down there.
ROWS  = {"clkb": 0, "clk": 1, "d": 1, "masterb": 1, "slaveb": 1, "clki": 2, "master": 3, "q": 3}
JOGS  = {7: 6, 12: 13}               # slot of a PMOS gate: empty slot it runs down in
PORTS = ("d", "clk", "q", "vdd", "vss")

ROW_W     = kit.VIA_SIZE + 2 * kit.VIA_SIDE
ROW_PITCH = ROW_W + kit.METAL_SPACE[1]
ROW_0     = max(w for _, w, _, _ in NMOS) + 0.40
ROW_Y     = [ROW_0 + ROW_PITCH * k for k in range(4)]
P_BOTTOM  = ROW_Y[-1] + 0.45         # lowest PMOS active edge
P_TOP     = P_BOTTOM + max(w for _, w, _, _ in PMOS)
JOG_Y     = P_BOTTOM - 0.07 - 0.13   # poly turning under the PMOS row
TAP_X     = -1.4


def box(name, x0, y0, x1, y1):
    top.shapes(kit.layer(ly, name)).insert(db.DBox(kit.snap(min(x0, x1)), kit.snap(min(y0, y1)),
                                                   kit.snap(max(x0, x1)), kit.snap(max(y0, y1))))


def metal(level, x0, y0, x1, y1):
    top.shapes(kit.metal(ly, level)).insert(db.DBox(kit.snap(min(x0, x1)), kit.snap(min(y0, y1)),
                                                    kit.snap(max(x0, x1)), kit.snap(max(y0, y1))))


def strip_x(k):
    return 0.15 + PITCH * k


def gate_x(k):
    return 0.405 + PITCH * k


def via1(x, y, m1_along_x=False):
    """A Via1 cut with its Metal1 and Metal2 pads, the Metal2 pad's ends along y."""
    half = kit.VIA_SIZE / 2
    box("Via1", x - half, y - half, x + half, y + half)
    for level, along_x in ((1, m1_along_x), (2, False)):
        ex, ey = (kit.VIA_END, kit.VIA_SIDE) if along_x else (kit.VIA_SIDE, kit.VIA_END)
        metal(level, x - half - ex, y - half - ey, x + half + ex, y + half + ey)


def poly_contact(x, y):
    box("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def device(kind, first, w, gates, y):
    ng = len(gates)
    cell = ly.create_cell(kind, "SG13_dev", {"w": f"{w * ng:.2f}u", "l": "0.13u", "ng": ng})
    if cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {kind}")
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(PITCH * first, y)))


# ------------------------------------------------------------------------------
# Devices, and each net's terminals between the rows
# ------------------------------------------------------------------------------
terminals = {}                       # net: x of contacts and Via1 drops on its row
strips = {}                          # (net, row of devices): strip indices
for kind, devices in (("nmos", NMOS), ("pmos", PMOS)):
    for first, w, nets, gates in devices:
        y = 0.0 if kind == "nmos" else P_TOP - w
        device(kind, first, w, gates, y)
        for k, net in enumerate(nets):
            strips.setdefault((net, kind), []).append((first + k, y, w))

gates = {}
for devices, kind in ((NMOS, "nmos"), (PMOS, "pmos")):
    for first, w, _, names in devices:
        for k, net in enumerate(names):
            gates.setdefault(first + k, {})[kind] = (net, w)

for slot, pair in sorted(gates.items()):
    x = gate_x(slot)
    (nnet, nw), (pnet, pw) = pair["nmos"], pair["pmos"]
    p_edge = P_TOP - pw - 0.18       # PCell poly ends 0.18 beyond the active
    if nnet == pnet:
        y = ROW_Y[ROWS[nnet]]
        box("GatPoly", x - 0.065, nw + 0.18, x + 0.065, p_edge)
        poly_contact(x, y)
        terminals.setdefault(nnet, []).append(x)
        continue
    y = ROW_Y[ROWS[nnet]]
    box("GatPoly", x - 0.065, nw + 0.18, x + 0.065, y)
    poly_contact(x, y)
    terminals.setdefault(nnet, []).append(x)
    if slot in JOGS:
        xj = gate_x(JOGS[slot])
        box("GatPoly", x - 0.065, JOG_Y - 0.065, x + 0.065, p_edge)
        box("GatPoly", min(x, xj) - 0.065, JOG_Y - 0.065, max(x, xj) + 0.065, JOG_Y + 0.065)
        box("GatPoly", xj - 0.065, ROW_Y[ROWS[pnet]], xj + 0.065, JOG_Y + 0.065)
        poly_contact(xj, ROW_Y[ROWS[pnet]])
        terminals.setdefault(pnet, []).append(xj)
    else:
        if ROWS[pnet] - ROWS[nnet] < 2:
            raise RuntimeError(f"slot {slot}: row of {pnet} too close above {nnet}'s")
        box("GatPoly", x - 0.065, ROW_Y[ROWS[pnet]], x + 0.065, p_edge)
        poly_contact(x, ROW_Y[ROWS[pnet]])
        terminals.setdefault(pnet, []).append(x)

# ------------------------------------------------------------------------------
# Strips: supplies out to the rails, shared nets joined in each row, and one
# Metal2 line a net from its PMOS strip down to its NMOS strip through its row
# ------------------------------------------------------------------------------
STRIP_REACH = 0.27
VSS_Y = (-0.85, -0.45)
VDD_Y = (P_TOP + STRIP_REACH + 0.18, P_TOP + STRIP_REACH + 0.58)
for (net, kind), found in strips.items():
    if net in ("vdd", "vss"):
        for k, y, w in found:
            x = strip_x(k)
            if kind == "nmos":
                metal(1, x - 0.08, VSS_Y[1], x + 0.08, y + 0.1)
            else:
                metal(1, x - 0.08, y + w - 0.1, x + 0.08, VDD_Y[0])
        continue
    # Every other strip reaches 0.27 um past its active, for Metal1's least area
    for k, y, w in found:
        x = strip_x(k)
        if kind == "nmos":
            metal(1, x - 0.08, -STRIP_REACH, x + 0.08, y + 0.1)
        else:
            metal(1, x - 0.08, y + w - 0.1, x + 0.08, P_TOP + STRIP_REACH)
    if net not in ROWS:
        continue                     # a node inside a stack
    ks = sorted(k for k, _, _ in found)
    height = min(w for _, _, w in found)
    y_join = height / 2 if kind == "nmos" else P_TOP - height / 2
    metal(1, strip_x(ks[0]) - 0.08, y_join - 0.08, strip_x(ks[-1]) + 0.08, y_join + 0.08)

for net, row in ROWS.items():
    found_n = strips.get((net, "nmos"))
    found_p = strips.get((net, "pmos"))
    if not found_n:
        continue
    k = min(k for k, _, _ in found_n)
    x, y_row = strip_x(k), ROW_Y[row]
    n_w = min(w for _, _, w in found_n)
    p_w = min(w for _, _, w in found_p)
    y_n = min(n_w / 2, y_row - 0.5)
    y_p = P_TOP - p_w / 2
    via1(x, y_n)
    via1(x, y_p)
    via1(x, y_row, m1_along_x=True)
    metal(2, x - 0.1, y_n, x + 0.1, y_p)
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
width = PITCH * max(first + len(gates) for first, _, _, gates in PMOS) + 0.3
metal(1, TAP_X, VSS_Y[0], width, VSS_Y[1])
metal(1, TAP_X, VDD_Y[0], width, VDD_Y[1])
for kind, y, rail in (("ptap1", 0.0, VSS_Y[1]), ("ntap1", P_TOP - 1.0, VDD_Y[0])):
    tap = ly.create_cell(kind, "SG13_dev", {"w": "1u", "l": "1u"})
    top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(TAP_X, y)))
    metal(1, TAP_X + 0.08, y + 0.03, TAP_X + 0.92, y + 0.97)
    metal(1, TAP_X + 0.35, y + 0.5, TAP_X + 0.65, rail)
box("NWell", TAP_X - 0.31, P_BOTTOM - 0.31, width + 0.31, VDD_Y[1] + 0.1)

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
