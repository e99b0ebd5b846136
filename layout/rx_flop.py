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
# Placement: one column a gate net, NMOS below, PMOS above, a channel between
# ------------------------------------------------------------------------------
# Each column pairs a PMOS and an NMOS with the same gate net, so one Metal3 line
# joins both gates; where they differ, each gate's line ends at its own track,
# the PMOS's above the NMOS's. Strips are (left, right) source or drain nets.
PITCH   = 1.1
N_BASE  = 0.0                        # NMOS actives stand on this line
COLUMNS = [
    # gate       PMOS   w    strips               NMOS   w    strips
    ("clk",     ("XP1",  0.8, ("vdd", "clkb")),    ("XN1",  0.4, ("vss", "clkb"))),
    ("clkb",    ("XP2",  1.6, ("vdd", "clki")),    ("XN2",  0.8, ("vss", "clki"))),
    ("d",       ("XP11", 1.6, ("vdd", "p11")),     ("XN11", 0.6, ("vss", "n11"))),
    (("clk", "clki"), ("XP12", 1.2, ("p11", "masterb")), ("XN15", 0.3, ("n14", "masterb"))),
    ("clkb",    ("XP15", 0.3, ("p14", "masterb")), ("XN12", 0.6, ("n11", "masterb"))),
    ("masterb", ("XP13", 0.8, ("vdd", "master")),  ("XN13", 0.8, ("vss", "master"))),
    ("master",  ("XP14", 0.3, ("vdd", "p14")),     ("XN14", 0.3, ("vss", "n14"))),
    ("master",  ("XP21", 0.8, ("vdd", "p21")),     ("XN21", 0.8, ("vss", "n21"))),
    ("clkb",    ("XP22", 0.8, ("p21", "slaveb")),  ("XN25", 0.3, ("n24", "slaveb"))),
    ("clki",    ("XP25", 0.3, ("p24", "slaveb")),  ("XN22", 0.8, ("n21", "slaveb"))),
    ("slaveb",  ("XP23", 1.2, ("vdd", "q")),       ("XN23", 0.6, ("vss", "q"))),
    ("q",       ("XP24", 0.3, ("vdd", "p24")),     ("XN24", 0.3, ("vss", "n24"))),
]

# Metal2 tracks from the NMOS side up; nets on one track never overlap in x.
# NMOS-only nets sit low and PMOS-only nets high, so no strip crosses another's.
# clkb and clki swing against each other: each runs beside a supply instead.
TRACKS = [("vss",), ("clkb",), ("n11", "n21"), ("n14", "n24"), ("masterb",), ("master",),
          ("slaveb",), ("q",), ("p11", "p14", "p21", "p24"), ("clki",), ("vdd",), ("clk",)]
TRACK_PITCH = 0.42
TRACK_W     = kit.VIA_SIZE + 2 * kit.VIA_SIDE
N_TOP   = N_BASE + max(n[1] for _, _, n in COLUMNS)
CHANNEL = N_TOP + 0.35               # centre of the lowest track
TRACK_Y = {net: CHANNEL + TRACK_PITCH * k for k, nets in enumerate(TRACKS) for net in nets}
P_BASE  = CHANNEL + TRACK_PITCH * (len(TRACKS) - 1) + 0.35
P_TOP   = P_BASE + max(p[1] for _, p, _ in COLUMNS)
PORTS   = {"clk": 3, "d": 3, "q": 2, "vdd": 2, "vss": 2}

STRIP_X = (0.15, 0.66)               # strip centres in a one-finger PCell
GATE_X  = 0.405
GATE_REACH = 0.45                    # gate contact's centre beyond the active


def box(layer, x0, y0, x1, y1):
    top.shapes(layer).insert(db.DBox(kit.snap(min(x0, x1)), kit.snap(min(y0, y1)),
                                     kit.snap(max(x0, x1)), kit.snap(max(y0, y1))))


def metal(level, x0, y0, x1, y1):
    box(kit.metal(ly, level), x0, y0, x1, y1)


def via(level, x, y, low_along_x, high_along_x):
    """A cut with a pad on each metal, each pad's end enclosure along its wire."""
    half = kit.VIA_SIZE / 2
    box(kit.layer(ly, f"Via{level}"), x - half, y - half, x + half, y + half)
    for pad, along_x in ((level, low_along_x), (level + 1, high_along_x)):
        ex, ey = (half + kit.VIA_END, half + kit.VIA_SIDE) if along_x else (half + kit.VIA_SIDE, half + kit.VIA_END)
        metal(pad, x - ex, y - ey, x + ex, y + ey)


def device(kind, w, x, y):
    cell = ly.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": "0.13u", "ng": 1})
    if cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {kind}")
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(round(x * 1000), round(y * 1000)))))


def gate_contact(x, y_edge, outward):
    """Poly from the active edge to a contact, then the via stack up to Metal3."""
    poly = kit.layer(ly, "GatPoly")
    yc = y_edge + outward * GATE_REACH
    box(poly, x + GATE_X - 0.065, y_edge, x + GATE_X + 0.065, yc)
    box(poly, x + GATE_X - 0.15, yc - 0.15, x + GATE_X + 0.15, yc + 0.15)
    box(kit.layer(ly, "Cont"), x + GATE_X - 0.08, yc - 0.08, x + GATE_X + 0.08, yc + 0.08)
    kit.via_stack(top, x + GATE_X, yc, 1, 3)
    return yc


# ------------------------------------------------------------------------------
# Devices, strips and gates
# ------------------------------------------------------------------------------
track_points = {}
for k, (gate, (pname, pw, pnets), (nname, nw, nnets)) in enumerate(COLUMNS):
    x = k * PITCH
    device("nmos", nw, x, N_BASE)
    device("pmos", pw, x, P_TOP - pw)

    # Strips run from each active into the channel, to their net's track
    for side, sx in enumerate(STRIP_X):
        for net, y_edge in ((nnets[side], N_BASE + nw), (pnets[side], P_TOP - pw)):
            metal(1, x + sx - 0.08, y_edge, x + sx + 0.08, TRACK_Y[net])
            via(1, x + sx, TRACK_Y[net], False, True)
            track_points.setdefault(net, []).append(x + sx)

    # Metal3 lines from the gates, dropping onto the gate nets' tracks
    low = gate_contact(x, N_BASE, -1)
    high = gate_contact(x, P_TOP, 1)
    x3 = x + GATE_X
    pgate, ngate = gate if isinstance(gate, tuple) else (gate, gate)
    if pgate == ngate:
        metal(3, x3 - TRACK_W / 2, low - 0.145, x3 + TRACK_W / 2, high + 0.145)
    else:
        metal(3, x3 - TRACK_W / 2, low - 0.145, x3 + TRACK_W / 2, TRACK_Y[ngate] + 0.145)
        metal(3, x3 - TRACK_W / 2, TRACK_Y[pgate] - 0.145, x3 + TRACK_W / 2, high + 0.145)
    for net in {pgate, ngate}:
        if net in TRACK_Y:
            via(2, x3, TRACK_Y[net], True, False)
            track_points.setdefault(net, []).append(x3)

# ------------------------------------------------------------------------------
# Taps left of the columns
# ------------------------------------------------------------------------------
TAP_X = -1.6
for kind, y, net in (("ptap1", N_BASE, "vss"), ("ntap1", P_TOP - 1.0, "vdd")):
    cell = ly.create_cell(kind, "SG13_dev", {"w": "1u", "l": "1u"})
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(round(TAP_X * 1000), round(y * 1000)))))
    metal(1, TAP_X + 0.08, y + 0.03, TAP_X + 0.92, y + 0.97)
    metal(1, TAP_X + 0.35, y + 0.5, TAP_X + 0.65, TRACK_Y[net])
    via(1, TAP_X + 0.5, TRACK_Y[net], False, True)
    track_points[net].append(TAP_X + 0.5)

box(kit.layer(ly, "NWell"), TAP_X - 0.31, P_BASE - 0.31, (len(COLUMNS) - 1) * PITCH + 1.12, P_TOP + 0.31)

# ------------------------------------------------------------------------------
# Tracks, each at least as long as Metal2's least area needs
# ------------------------------------------------------------------------------
least = kit.METAL_AREA[2] / TRACK_W
spans = {}
for net, points in track_points.items():
    x0, x1 = min(points) - 0.145, max(points) + 0.145
    if x1 - x0 < least:
        middle = (x0 + x1) / 2
        x0, x1 = middle - least / 2, middle + least / 2
    spans[net] = (x0, x1)
    metal(2, x0, TRACK_Y[net] - TRACK_W / 2, x1, TRACK_Y[net] + TRACK_W / 2)

for nets in TRACKS:
    ordered = sorted((spans[net], net) for net in nets)
    for (first, a), (second, b) in zip(ordered, ordered[1:]):
        if second[0] - first[1] < kit.METAL_SPACE[2]:
            raise RuntimeError(f"tracks {a} and {b} closer than Metal2's space")

# ------------------------------------------------------------------------------
# Ports on metal, labels on the pin layer
# ------------------------------------------------------------------------------
gate_x = {gate: k * PITCH + GATE_X for k, (gate, _, _) in reversed(list(enumerate(COLUMNS)))
          if isinstance(gate, str)}
for net, level in PORTS.items():
    if level == 3:
        x, y = gate_x[net], (CHANNEL + TRACK_Y["clki"]) / 2
        pin = db.DBox(x - TRACK_W / 2, y - 0.3, x + TRACK_W / 2, y + 0.3)
    else:
        x0, x1 = spans[net]
        pin = db.DBox(x0, TRACK_Y[net] - TRACK_W / 2, x0 + 0.6, TRACK_Y[net] + TRACK_W / 2)
    top.shapes(kit.pin_layer(ly, level)).insert(pin)
    top.shapes(kit.pin_layer(ly, level)).insert(db.DText(net, db.DTrans(pin.center().x, pin.center().y)))

# the lower left corner at the origin, as the abstract assumes
bbox = top.bbox()
top.transform(db.Trans(-bbox.left, -bbox.bottom))
size = top.dbbox()
print(f"{CELL}: {size.width():.2f} x {size.height():.2f} um, {size.area():.1f} um2")
os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
