# ------------------------------------------------------------------------------
# rx_demux2.py    layout of the RX 1:2 demultiplexer stage
# ------------------------------------------------------------------------------
import itertools
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

CELL = "rx_demux2"
OUT  = f"build/gds/{CELL}.gds"

ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell(CELL)

# ------------------------------------------------------------------------------
# Frame: one row of NMOS below and PMOS above, four Metal1 tracks between
# ------------------------------------------------------------------------------
# Gate slot k lies at x 0.405 + 0.51 k and diffusion strip k at 0.15 + 0.51 k, as
# in the kit's PCells of several fingers.
PITCH = 0.51

# The clock phases take the outer tracks, each beside one signal track only: track
# 0 the phase that switches the masters' NMOS stacks, track 3 the one that switches
# their PMOS stacks. A slot's NMOS and PMOS gates of different phases then each
# reach their own. Track 1 holds each latch's inner node and the clock pins, track
# 2 the latch outputs and d.
TRACK = {"ckb": 0, "cknb": 0, "cki": 3, "ckni": 3,
         "clk": 1, "clkb": 1, "m0b": 1, "s0b": 1, "q0b": 1, "m1b": 1, "s1b": 1,
         "d": 2, "m0": 2, "s0": 2, "q0": 2, "m1": 2, "q1": 2}

TRACK_W     = kit.VIA_SIZE + 2 * kit.VIA_SIDE
TRACK_PITCH = TRACK_W + kit.METAL_SPACE[1]
N_WIDEST    = 1.0
P_WIDEST    = 1.2                    # the slaves' output PMOS
TRACK_Y     = [N_WIDEST + 0.40 + TRACK_PITCH * k for k in range(4)]
P_BOTTOM    = TRACK_Y[3] + 0.60        # an NMOS gate's pad on track 3 below a PMOS gate's jog
P_TOP       = P_BOTTOM + P_WIDEST
JOG_Y       = P_BOTTOM - 0.07 - 0.13  # PMOS gate turning under the row
REACH       = 0.27                   # strip Metal1 past its active, for the least area
VSS_Y       = (-0.85, -0.45)
VDD_Y       = (P_TOP + REACH + 0.18, P_TOP + REACH + 0.58)

terminals = {}                       # net: x of its contacts and vias on its track


def box(name, x0, y0, x1, y1):
    return kit.rect(top, name, x0, y0, x1, y1)


def metal(level, x0, y0, x1, y1):
    return kit.rect(top, kit.METAL_NAMES[level], x0, y0, x1, y1)


def strip_x(k):
    return 0.15 + PITCH * k


def gate_x(k):
    return 0.405 + PITCH * k


def mos(kind, strip, w, gates):
    params = {"w": f"{w * gates:.2f}u", "l": "0.13u", "ng": gates}
    cell = ly.create_cell(kind, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {kind}")
    y = 0.0 if kind == "nmos" else P_TOP - w
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(PITCH * strip, y)))


def poly_contact(net, x):
    y = TRACK_Y[TRACK[net]]
    box("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    terminals.setdefault(net, []).append(x)



def strip(kind, k, w, net):
    """A strip's Metal1: to its rail for a supply, else REACH past the active."""
    x = strip_x(k)
    if kind == "nmos":
        metal(1, x - 0.08, VSS_Y[1] if net == "vss" else -REACH, x + 0.08, w)
    else:
        metal(1, x - 0.08, P_TOP - w, x + 0.08, VDD_Y[0] if net == "vdd" else P_TOP + REACH)


def drop(net, k):
    """Metal2 from a net's PMOS strip to its NMOS strip, with a via onto its track.

    The vias sit at the rails' ends of the strips, level with the bars that join a
    latch's inner strips, which a via between would notch.
    """
    x = strip_x(k)
    y_n, y_p = 0.15, P_TOP - 0.15
    kit.via1(top, x, y_n)
    kit.via1(top, x, y_p)
    kit.via1(top, x, TRACK_Y[TRACK[net]], m1_along_x=True)
    metal(2, x - 0.1, y_n, x + 0.1, y_p)
    terminals.setdefault(net, []).append(x)


def gate(slot, p_net, n_net, p_w, n_w, jog=None):
    """Poly of one slot: one line with one contact where both gates share a net,
    else each gate to its own track; a PMOS gate whose track lies below the
    NMOS gate's turns into the empty slot jog and runs down there."""
    x = gate_x(slot)
    n_edge, p_edge = n_w + 0.18, P_TOP - p_w - 0.18
    if p_net == n_net:
        box("GatPoly", x - 0.065, n_edge, x + 0.065, p_edge)
        poly_contact(p_net, x)
        return
    box("GatPoly", x - 0.065, n_edge, x + 0.065, TRACK_Y[TRACK[n_net]])
    poly_contact(n_net, x)
    if TRACK[p_net] - TRACK[n_net] >= 2:
        box("GatPoly", x - 0.065, TRACK_Y[TRACK[p_net]], x + 0.065, p_edge)
        poly_contact(p_net, x)
        return
    if TRACK[n_net] - TRACK[p_net] < 2 or jog is None:
        raise RuntimeError(f"slot {slot}: gates of {p_net} and {n_net} need tracks two apart and a jog")
    xj = gate_x(jog)
    box("GatPoly", x - 0.065, JOG_Y - 0.065, x + 0.065, p_edge)
    box("GatPoly", min(x, xj) - 0.065, JOG_Y - 0.065, max(x, xj) + 0.065, JOG_Y + 0.065)
    box("GatPoly", xj - 0.065, TRACK_Y[TRACK[p_net]], xj + 0.065, JOG_Y + 0.065)
    poly_contact(p_net, xj)


# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------
def latch(base, mirrored, stack, output, d, q, inner, a, b):
    """A clocked latch in eight strips from base: the input stack, its clocked keeper
    and the output inverter, left to right (right to left when mirrored).

    stack and output are (PMOS, NMOS) finger widths. The PMOS stack switches on a,
    the NMOS stack on b; the keeper's gates take the other phase.
    """
    def at(k):
        return base + (7 - k if mirrored else k)

    def group(kind, first, w, gates):
        mos(kind, base + (7 - first - gates if mirrored else first), w, gates)

    keeper = (0.3, 0.3)
    widths = [stack] * 3 + [keeper] * 3 + [output] * 2
    for kind, side in (("pmos", 0), ("nmos", 1)):
        group(kind, 0, stack[side], 2)
        group(kind, 3, keeper[side], 2)
        group(kind, 6, output[side], 1)
        rail = "vdd" if kind == "pmos" else "vss"
        for k, net in enumerate((rail, "stack", inner, inner, "keeper", rail, rail, q)):
            strip(kind, at(k), widths[k][side], net)
        # inner node's two strips joined where both have active
        y = P_TOP - 0.15 if kind == "pmos" else 0.15
        metal(1, strip_x(min(at(2), at(3))) - 0.08, y - 0.08, strip_x(max(at(2), at(3))) + 0.08, y + 0.08)
    drop(inner, at(2))
    drop(q, at(7))

    # gate slot k sits between strips k and k + 1
    def slot(k):
        return at(k) - 1 if mirrored else at(k)

    gate(slot(0), d, d, stack[0], stack[1])
    gate(slot(1), a, b, stack[0], stack[1], jog=slot(2))
    gate(slot(3), b, a, 0.3, 0.3, jog=slot(2))
    gate(slot(4), q, q, 0.3, 0.3)
    gate(slot(6), inner, inner, output[0], output[1])


def clock_pair(base, pin, first, second):
    """Two inverters on one active of four strips, pin to first in one finger and
    first to second in two."""
    mos("pmos", base, 0.8, 3)
    mos("nmos", base, 0.4, 3)
    for kind, w, rail in (("pmos", 0.8, "vdd"), ("nmos", 0.4, "vss")):
        for k, net in enumerate((first, rail, second, rail)):
            strip(kind, base + k, w, net)
    drop(first, base)
    drop(second, base + 2)
    gate(base, pin, pin, 0.8, 0.4)
    gate(base + 1, first, first, 0.8, 0.4)
    gate(base + 2, first, first, 0.8, 0.4)


# ------------------------------------------------------------------------------
# Placement: the even chain runs right to left from the middle, the odd chain
# left to right, each with its clock inverters at its far end
# ------------------------------------------------------------------------------
MASTER = ((0.8, 1.0), (0.8, 0.4))    # stack and output finger widths (PMOS, NMOS)
SLAVE  = ((0.8, 0.4), (1.2, 0.6))

clock_pair(0, "clk", "ckb", "cki")
latch(4,  True,  *MASTER, "s0", "q0", "q0b", "cki", "ckb")    # retiming latch
latch(12, True,  *SLAVE,  "m0", "s0", "s0b", "ckb", "cki")
latch(20, True,  *MASTER, "d",  "m0", "m0b", "cki", "ckb")
latch(28, False, *MASTER, "d",  "m1", "m1b", "ckni", "cknb")
latch(36, False, *SLAVE,  "m1", "q1", "s1b", "cknb", "ckni")
clock_pair(44, "clkb", "cknb", "ckni")
LAST_STRIP = 47

# ------------------------------------------------------------------------------
# Tracks: one Metal1 wire a net, over its terminals and at least Metal1's least area
# ------------------------------------------------------------------------------
wires = {}
for net, xs in terminals.items():
    y, middle = TRACK_Y[TRACK[net]], (min(xs) + max(xs)) / 2
    half = max((max(xs) - min(xs)) / 2 + 0.15, kit.METAL_AREA[1] / TRACK_W / 2)
    wires[net] = db.DBox(kit.snap(middle - half), kit.snap(y - TRACK_W / 2),
                         kit.snap(middle + half), kit.snap(y + TRACK_W / 2))
    top.shapes(kit.metal(ly, 1)).insert(wires[net])

for a, b in itertools.combinations(wires, 2):
    near = wires[a].left < wires[b].right + kit.METAL_SPACE[1] and wires[b].left < wires[a].right + kit.METAL_SPACE[1]
    if TRACK[a] == TRACK[b] and near:
        raise RuntimeError(f"wires of {a} and {b} closer than Metal1's space")

# ------------------------------------------------------------------------------
# Rails, and taps at both ends
# ------------------------------------------------------------------------------
TAP_LEFT  = -1.4
TAP_RIGHT = strip_x(LAST_STRIP) + 0.15 + 0.4
RIGHT     = TAP_RIGHT + 1.0
metal(1, TAP_LEFT, VSS_Y[0], RIGHT, VSS_Y[1])
metal(1, TAP_LEFT, VDD_Y[0], RIGHT, VDD_Y[1])
for x in (TAP_LEFT, TAP_RIGHT):
    for kind, y, rail in (("ptap1", 0.0, VSS_Y[1]), ("ntap1", P_TOP - 1.0, VDD_Y[0])):
        tap = ly.create_cell(kind, "SG13_dev", {"w": "1u", "l": "1u"})
        top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(x, y)))
        metal(1, x + 0.08, y + 0.03, x + 0.92, y + 0.97)
        metal(1, x + 0.35, y + 0.5, x + 0.65, rail)
box("NWell", TAP_LEFT - 0.31, P_BOTTOM - 0.31, RIGHT + 0.31, VDD_Y[1] + 0.1)

# ------------------------------------------------------------------------------
# Ports: the signal pins are their track wires, the rails' pins lie over the left taps
# ------------------------------------------------------------------------------
pins = {net: wires[net] for net in ("d", "clk", "clkb", "q0", "q1")}
pins["vdd"] = db.DBox(TAP_LEFT, VDD_Y[0], TAP_LEFT + 1.0, VDD_Y[1])
pins["vss"] = db.DBox(TAP_LEFT, VSS_Y[0], TAP_LEFT + 1.0, VSS_Y[1])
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
