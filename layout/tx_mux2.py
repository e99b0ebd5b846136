# ------------------------------------------------------------------------------
# tx_mux2.py    layout of the TX retiming 2:1 mux
# ------------------------------------------------------------------------------
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

CELL = "tx_mux2"
OUT  = f"build/gds/{CELL}.gds"

ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell(CELL)

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# Seven actives in each row, NMOS below and PMOS above, in the same order: the
# master and its inverter, the master's and slave's keepers on one 0.3 um active,
# the slave and its inverter, the select, the output, the d0 latch and its
# inverter, and the d0 keeper. Strip k lies at x 0.15 + 0.51 k and gate k at
# 0.405 + 0.51 k; an empty gate between two actives is a diffusion break.
#
#  first  P, N finger  gates            strips
ACTIVES = [
    (0,   0.8, 0.4, 3),          # master1, vdd, p11, master1b      XP13 XP11 XP12
    (4,   0.3, 0.3, 4),          # master1b, p14, vdd, p24, hold1   XP15 XP14 XP24 XP25
    (9,   0.8, 0.4, 3),          # hold1, p21, vdd, hold1b          XP22 XP21 XP23
    (13,  1.6, 0.8, 4),          # yb, p41, vdd, p31, yb            XP42 XP41 XP31 XP32
    (18,  1.0, 0.5, 2),          # vdd, y, vdd                      XP51 in two fingers
    (21,  0.8, 0.4, 3),          # hold0, vdd, p1, hold0b           XP3 XP1 XP2
    (25,  0.3, 0.3, 2),          # hold0b, p4, vdd                  XP5 XP4
]
SUPPLY_STRIPS = (1, 6, 11, 15, 18, 20, 22, 27)

# Gates with one net in both rows, and yb's two fingers
SHARED = {0: "master1b", 1: "d1", 5: "master1", 6: "hold1b", 10: "master1b", 11: "hold1",
          14: "hold1", 15: "hold0", 18: "yb", 19: "yb", 21: "hold0b", 22: "d0", 26: "hold0"}

# Clocked gates: clk on the PMOS and clkb on the NMOS, or the other way round.
# A PMOS gate on clkb turns, above clk's row, into the diffusion break beside it
# and runs down there to clkb's row, clear of its NMOS gate's contact on clk's.
CLK_ON_PMOS  = (2, 7, 13, 23)
CLKB_ON_PMOS = {4: 3, 9: 8, 16: 17, 25: 24}

# Metal1 rows across the channel between the device rows, from the NMOS side up.
# The clock rows lie at the channel's edges, each beside one row of data nets.
ROWS = {"clkb": 0, "master1": 1, "hold1": 1, "y": 1, "hold0b": 1, "master1b": 2, "hold0": 2,
        "d1": 3, "hold1b": 3, "yb": 3, "d0": 3, "clk": 4}

# Strips whose net joins the PMOS row to the NMOS row on Metal2, with a via onto
# the net's row; and strips of one net on both sides of a diffusion break
DROPS   = {0: "master1", 3: "master1b", 8: "hold1", 12: "hold1b", 13: "yb", 17: "yb",
           19: "y", 21: "hold0", 24: "hold0b"}
JUMPERS = ((3, 4), (8, 9), (24, 25))

PITCH     = 0.51
ROW_W     = kit.VIA_SIZE + 2 * kit.VIA_SIDE
ROW_PITCH = ROW_W + kit.METAL_SPACE[1]
N_TOP     = max(n for _, _, n, _ in ACTIVES)
CLOCK_GAP = 0.12                     # more than Metal1's space beside each clock row
ROW_Y     = [N_TOP + 0.40 + ROW_PITCH * k + CLOCK_GAP * ((k > 0) + (k > 3)) for k in range(5)]
JOG_Y     = ROW_Y[ROWS["clk"]] + 0.15 + 0.18 + 0.065   # clear above clk's contacts
P_BOTTOM  = JOG_Y + 0.065 + 0.07
P_TOP     = P_BOTTOM + max(p for _, p, _, _ in ACTIVES)
REACH     = 0.27                     # inner strips past their active, for Metal1's least area
VSS_Y     = (-0.85, -0.45)
VDD_Y     = (P_TOP + REACH + 0.18, P_TOP + REACH + 0.58)
TAP_X     = -1.4


def strip_x(k):
    return 0.15 + PITCH * k


def gate_x(k):
    return 0.405 + PITCH * k


def box(name, x0, y0, x1, y1):
    return kit.rect(top, name, x0, y0, x1, y1)


def metal(level, x0, y0, x1, y1):
    return kit.rect(top, kit.METAL_NAMES[level], x0, y0, x1, y1)



def poly(x, y0, y1):
    box("GatPoly", x - 0.065, y0, x + 0.065, y1)


def poly_contact(x, y):
    box("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


# ------------------------------------------------------------------------------
# Devices, and the height of each gate's active in both rows
# ------------------------------------------------------------------------------
heights = {}                         # gate: (PMOS finger, NMOS finger)
for first, p_width, n_width, gates in ACTIVES:
    for kind, width, y in (("nmos", n_width, 0.0), ("pmos", p_width, P_TOP - p_width)):
        cell = ly.create_cell(kind, "SG13_dev", {"w": f"{width * gates:.2f}u", "l": "0.13u", "ng": gates})
        if cell is None:
            raise RuntimeError(f"SG13_dev has no PCell {kind}")
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(PITCH * first, y)))
    for k in range(first, first + gates):
        heights[k] = (p_width, n_width)
strip_heights = {}
for first, p_width, n_width, gates in ACTIVES:
    for k in range(first, first + gates + 1):
        strip_heights[k] = (p_width, n_width)

# ------------------------------------------------------------------------------
# Gates: poly from both rows to contacts on the nets' rows
# ------------------------------------------------------------------------------
terminals = {}                       # net: x of its contacts and drops on its row


# The PCells' poly ends 0.18 um past each active
def n_end(k):
    return heights[k][1] + 0.18


def p_end(k):
    return P_TOP - heights[k][0] - 0.18


# yb's second finger joins the first by a poly bar on yb's row
for k, net in SHARED.items():
    poly(gate_x(k), n_end(k), p_end(k))
    if k != 19:
        poly_contact(gate_x(k), ROW_Y[ROWS[net]])
        terminals.setdefault(net, []).append(gate_x(k))
box("GatPoly", gate_x(18) - 0.065, ROW_Y[ROWS["yb"]] - 0.065, gate_x(19) + 0.065, ROW_Y[ROWS["yb"]] + 0.065)

for k in CLK_ON_PMOS:
    x = gate_x(k)
    poly(x, n_end(k), ROW_Y[ROWS["clkb"]])
    poly(x, ROW_Y[ROWS["clk"]], p_end(k))
    poly_contact(x, ROW_Y[ROWS["clkb"]])
    poly_contact(x, ROW_Y[ROWS["clk"]])
    terminals.setdefault("clkb", []).append(x)
    terminals.setdefault("clk", []).append(x)

for k, gap in CLKB_ON_PMOS.items():
    x, xj = gate_x(k), gate_x(gap)
    poly(x, n_end(k), ROW_Y[ROWS["clk"]])
    poly_contact(x, ROW_Y[ROWS["clk"]])
    poly(x, JOG_Y - 0.065, p_end(k))
    box("GatPoly", min(x, xj) - 0.065, JOG_Y - 0.065, max(x, xj) + 0.065, JOG_Y + 0.065)
    poly(xj, ROW_Y[ROWS["clkb"]], JOG_Y + 0.065)
    poly_contact(xj, ROW_Y[ROWS["clkb"]])
    terminals.setdefault("clk", []).append(x)
    terminals.setdefault("clkb", []).append(xj)

# ------------------------------------------------------------------------------
# Strips: supplies to the rails, inner nodes past their active, drops on Metal2
# ------------------------------------------------------------------------------
for k, (p_width, n_width) in strip_heights.items():
    x = strip_x(k)
    if k in SUPPLY_STRIPS:
        metal(1, x - 0.08, VSS_Y[1], x + 0.08, n_width / 2)
        metal(1, x - 0.08, P_TOP - p_width / 2, x + 0.08, VDD_Y[0])
    else:
        metal(1, x - 0.08, -REACH, x + 0.08, n_width / 2)
        metal(1, x - 0.08, P_TOP - p_width / 2, x + 0.08, P_TOP + REACH)

# A drop on a jumped strip lands at the jumper's height, which leaves no notch
landing = {k: (P_TOP - p_width / 2, n_width / 2) for k, (p_width, n_width) in strip_heights.items()}
for left, right in JUMPERS:
    p_y = P_TOP - min(strip_heights[left][0], strip_heights[right][0]) / 2
    n_y = min(strip_heights[left][1], strip_heights[right][1]) / 2
    landing[left] = landing[right] = (p_y, n_y)
    for y in (n_y, p_y):
        metal(1, strip_x(left) - 0.08, y - 0.08, strip_x(right) + 0.08, y + 0.08)

for k, net in DROPS.items():
    x = strip_x(k)
    (y_p, y_n), y_row = landing[k], ROW_Y[ROWS[net]]
    kit.via1(top, x, y_n)
    kit.via1(top, x, y_p)
    kit.via1(top, x, y_row, m1_along_x=True)
    metal(2, x - ROW_W / 2, y_n, x + ROW_W / 2, y_p)
    terminals.setdefault(net, []).append(x)

# ------------------------------------------------------------------------------
# Rows: one Metal1 run a net, over its contacts and drops; a pin's run is as
# long as Metal1's least area asks
# ------------------------------------------------------------------------------
runs = {}
for net, xs in terminals.items():
    middle = (min(xs) + max(xs)) / 2
    half = max((max(xs) - min(xs)) / 2 + 0.15, kit.METAL_AREA[1] / ROW_W / 2)
    y = ROW_Y[ROWS[net]]
    runs[net] = db.DBox(kit.snap(middle - half), kit.snap(y - ROW_W / 2), kit.snap(middle + half), kit.snap(y + ROW_W / 2))
    top.shapes(kit.metal(ly, 1)).insert(runs[net])

for net, run in runs.items():
    for other, beside in runs.items():
        if other != net and ROWS[other] == ROWS[net] and run.left <= beside.left < run.right + kit.METAL_SPACE[1]:
            raise RuntimeError(f"runs of {net} and {other} closer than Metal1's space")

# ------------------------------------------------------------------------------
# Rails, taps and well
# ------------------------------------------------------------------------------
# Both taps stand left of the master, the ptap beside the NMOS row and the ntap
# beside the PMOS row, each tied to its rail by a short Metal1 strap.
right = strip_x(max(strip_heights)) + 0.15
rails = {"vss": db.DBox(TAP_X, VSS_Y[0], right, VSS_Y[1]), "vdd": db.DBox(TAP_X, VDD_Y[0], right, VDD_Y[1])}
for rail in rails.values():
    top.shapes(kit.metal(ly, 1)).insert(rail)

ptap = ly.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "1u"})
ntap = ly.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "1u"})
NTAP_Y = P_TOP - 1.0
top.insert(db.DCellInstArray(ptap.cell_index(), db.DTrans(TAP_X, 0.0)))
top.insert(db.DCellInstArray(ntap.cell_index(), db.DTrans(TAP_X, NTAP_Y)))
metal(1, TAP_X + 0.08, 0.03, TAP_X + 0.92, 0.97)
metal(1, TAP_X + 0.35, VSS_Y[1], TAP_X + 0.65, 0.5)
metal(1, TAP_X + 0.08, NTAP_Y + 0.03, TAP_X + 0.92, NTAP_Y + 0.97)
metal(1, TAP_X + 0.35, NTAP_Y + 0.5, TAP_X + 0.65, VDD_Y[0])
box("NWell", TAP_X - 0.31, P_BOTTOM - 0.31, right + 0.31, VDD_Y[1] + 0.1)

# ------------------------------------------------------------------------------
# Pins: the signal nets' row runs and the rails' left ends, labelled on Metal1
# ------------------------------------------------------------------------------
pins = {net: runs[net] for net in ("d0", "d1", "clk", "clkb", "y")}
pins.update({net: db.DBox(TAP_X, rail.bottom, TAP_X + 1.0, rail.top) for net, rail in rails.items()})
for net, pin in pins.items():
    top.shapes(kit.pin_layer(ly, 1)).insert(pin)
    top.shapes(kit.pin_layer(ly, 1)).insert(db.DText(net, db.DTrans(pin.center().x, pin.center().y)))

# the lower left corner at the origin, as the abstract assumes
bbox = top.bbox()
top.transform(db.Trans(-bbox.left, -bbox.bottom))
size = top.dbbox()
print(f"{CELL}: {size.width():.2f} x {size.height():.2f} um, {size.area():.1f} um2")
os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
