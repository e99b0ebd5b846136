# ------------------------------------------------------------------------------
# rx_frontend.py    layout of the receive front end
# ------------------------------------------------------------------------------
import os

import klayout.db as db

OUT = os.environ.get("FRONTEND_GDS", "build/gds/rx_frontend.gds")
LEF = os.environ.get("FRONTEND_LEF", "build/lef/rx_frontend.lef")

ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("rx_frontend")

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------
ACTIV   = ly.layer(1, 0)
POLY    = ly.layer(5, 0)
CONT    = ly.layer(6, 0)
NWELL   = ly.layer(31, 0)
METAL   = {1: ly.layer(8, 0), 2: ly.layer(10, 0), 3: ly.layer(30, 0),
           4: ly.layer(50, 0), 5: ly.layer(67, 0), 6: ly.layer(126, 0)}
VIA     = {1: ly.layer(19, 0), 2: ly.layer(29, 0), 3: ly.layer(49, 0),
           4: ly.layer(66, 0), 5: ly.layer(125, 0)}
PIN     = {2: ly.layer(10, 2), 4: ly.layer(50, 2)}
TEXT    = {4: ly.layer(50, 25)}
SPACE   = {1: 0.18, 2: 0.21, 3: 0.21, 4: 0.21, 5: 0.21}

CUT     = 0.19                 # via1 to via4
PAD     = 0.29                 # metal around a cut, 0.05 on two sides
DROP_W  = 0.26                 # Metal3 drops
TRUNK_W = 0.30                 # Metal4 trunks
RISER_W = 0.40                 # Metal5 risers
PITCH   = 0.80                 # trunk tracks in a channel

shapes_by_net = {}


def nm(value):
    return int(round(value * 200)) * 5


def rect(layer, x0, y0, x1, y1, net=None, level=None):
    box = db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))
    top.shapes(layer).insert(box)
    if net is not None:
        shapes_by_net.setdefault((level, net), db.Region()).insert(box)


def metal(level, x0, y0, x1, y1, net):
    rect(METAL[level], x0, y0, x1, y1, net, level)


def cut(level, x, y):
    half = CUT / 2
    rect(VIA[level], x - half, y - half, x + half, y + half)


# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------
def pcell(name, params, x, y, mirror=False):
    cell = ly.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {name}")
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, mirror, nm(x), nm(y))))
    return cell


def boxes(cell, layer):
    found = set()
    for shape in cell.each_shape(layer):
        found.add(shape.bbox().to_dtype(ly.dbu))
    return sorted(found, key=lambda b: (b.left, b.bottom))


def um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


class Mos:
    """A kit MOS with its gates joined by a poly bar above the channel, source strips
    carried down to a Metal2 bar below and drain strips up to a Metal2 bar above.
    A flipped device is mirrored about its channel, gate and drains below."""

    def __init__(self, kind, w, l, ng, x, y, g, s, d, flip=False):
        self.height = w / ng
        params = {"w": um(w), "l": um(l), "ng": ng}
        if flip:
            self.cell = pcell(kind, params, x, y + self.height, mirror=True)
        else:
            self.cell = pcell(kind, params, x, y)
        self.x, self.y = x, y
        self.nets = {"g": g, "s": s, "d": d}
        active = max(boxes(self.cell, ACTIV), key=lambda b: b.width() * b.height())
        self.right = x + active.right
        strips = [b for b in boxes(self.cell, METAL[1]) if b.height() > 0.25]
        gates = boxes(self.cell, POLY)
        self.strips = [x + b.center().x for b in strips]
        h = self.height

        def at(offset):
            return y + h - offset if flip else y + offset

        # gate bar and contact left of the first finger
        for gate in gates:
            rect(POLY, x + gate.left, at(h), x + gate.right, at(h + 0.6))
        self.gate_x = x + gates[0].left - 0.5
        self.gate_y = at(h + 0.45)
        rect(POLY, self.gate_x - 0.25, at(h + 0.3), x + gates[-1].right, at(h + 0.6))
        rect(CONT, self.gate_x - 0.08, self.gate_y - 0.08, self.gate_x + 0.08, self.gate_y + 0.08)
        metal(1, self.gate_x - 0.18, self.gate_y - 0.18, self.gate_x + 0.18, self.gate_y + 0.18, g)

        # source strips away from the gate bar, drain strips past it
        self.bar_y = {"s": at(-0.85), "d": at(h + 1.25)}
        for terminal, picked in (("s", self.strips[0::2]), ("d", self.strips[1::2])):
            yb = self.bar_y[terminal]
            for sx in picked:
                if terminal == "s":
                    metal(1, sx - 0.08, at(-1.0), sx + 0.08, at(0.1), s)
                else:
                    metal(1, sx - 0.08, at(h - 0.1), sx + 0.08, at(h + 1.4), d)
                metal(1, sx - PAD / 2, yb - 0.15, sx + PAD / 2, yb + 0.15, self.nets[terminal])
                cut(1, sx, yb)
            metal(2, min(picked) - 0.3, yb - 0.15, max(picked) + 0.3, yb + 0.15,
                  self.nets[terminal])

    def strip_x(self, terminal, index=0):
        return (self.strips[0::2] if terminal == "s" else self.strips[1::2])[index]


class Res:
    """A straight kit rppd standing upright, head a at the bottom and b at the top."""

    def __init__(self, w, l, x, y, a, b):
        self.cell = pcell("rppd", {"w": um(w), "l": um(l), "b": 0}, x, y)
        self.x, self.y, self.w, self.l = x, y, w, l
        self.nets = {"a": a, "b": b}
        self.head_y = {"a": y - 0.28, "b": y + l + 0.28}
        self.left, self.right = x + 0.02, x + w - 0.02
        for terminal, net in self.nets.items():
            yh = self.head_y[terminal]
            metal(1, self.left, yh - 0.15, self.right, yh + 0.15, net)

    def center(self):
        return self.x + self.w / 2


def join_implants(x, w, y0, y1):
    """pSD and EXTBlock in one piece along a stack of resistors whose heads face
    each other, as the gap between their implants is under the minimum space."""
    rect(ly.layer(14, 0), x - 0.18, y0 - 0.61, x + w + 0.18, y1 + 0.61)
    rect(ly.layer(111, 0), x - 0.18, y0 - 0.61, x + w + 0.18, y1 + 0.61)


def tap(kind, x, y, net):
    pcell(kind, {"w": "1u", "l": "1u"}, x, y)
    metal(1, x + 0.08, y + 0.03, x + 0.92, y + 0.97, net)
    return (x + 0.5, y + 0.5)


# ------------------------------------------------------------------------------
# Wiring: pins on Metal3 drops, Metal4 trunks in channels, Metal5 risers
# ------------------------------------------------------------------------------
class Channel:
    """Trunk tracks between two rows: tracks for the row below fill upward from the
    bottom, tracks for the row above fill downward from the top."""

    def __init__(self, name, bottom, top_y, pitch=PITCH):
        self.name, self.bottom, self.top, self.pitch = name, bottom, top_y, pitch
        self.tracks = {}
        self.low, self.high = 0, 0

    def track(self, net, side):
        """side is low or high; low2 is a net's second track on the low side."""
        if (net, side) not in self.tracks:
            if side.startswith("low"):
                self.tracks[net, side] = self.bottom + 0.4 + self.pitch * self.low
                self.low += 1
            else:
                self.tracks[net, side] = self.top - 0.4 - self.pitch * self.high
                self.high += 1
            highest_low = self.bottom + 0.4 + self.pitch * (self.low - 1)
            lowest_high = self.top - 0.4 - self.pitch * (self.high - 1)
            if self.low and self.high and lowest_high - highest_low < self.pitch - 0.01:
                raise RuntimeError(f"channel {self.name} is full at {net}")
        return self.tracks[net, side]


trunk_points = {}


def stack(x, y, low, net):
    for level in range(low, 3):
        cut(level, x, y)
    if low == 1:
        metal(2, x - PAD / 2, y - 0.26, x + PAD / 2, y + 0.26, net)


drops = {}


def pin(net, x, y, low, *channels, side=None):
    """A via stack from Metal LOW at (x, y) and a Metal3 drop through the net's trunk
    in each channel named, on the side of the channel that faces the pin."""
    ys = [y]
    for channel in channels:
        facing = side or ("low" if y < channel.bottom else "high")
        yt = channel.track(net, facing)
        xs = trunk_points.setdefault((channel.name, net, facing), (yt, []))[1]
        if all(abs(x - other) > CUT + 0.22 for other in xs):
            cut(3, x, yt)
        xs.append(x)
        ys.append(yt)
    stack(x, y, low, net)
    y0, y1 = min(ys) - 0.15, max(ys) + 0.15
    if y1 - y0 < 0.6:
        y1 = y0 + 0.6
    metal(3, x - DROP_W / 2, y0, x + DROP_W / 2, y1, net)

    # Drops of one net closer than the Metal3 space would leave a notch: fill
    # between them, which also carries the one via they share.
    for other, low_y, high_y in drops.setdefault(net, []):
        if 0 < abs(x - other) < DROP_W + SPACE[3] and min(y1, high_y) > max(y0, low_y):
            metal(3, min(x, other), max(y0, low_y), max(x, other), min(y1, high_y), net)
    drops[net].append((x, y0, y1))


def riser(net, x, channels, reach=None):
    ys = [] if reach is None else [reach]
    for channel in channels:
        sides = [side for (name, side) in channel.tracks if name == net]
        if not sides:
            raise RuntimeError(f"riser {net} at {x}: no trunk in channel {channel.name}")
        for side in sides:
            yt = channel.tracks[net, side]
            trunk_points[(channel.name, net, side)][1].append(x)
            cut(4, x, yt)
            ys.append(yt)
    metal(5, x - RISER_W / 2, min(ys) - 0.2, x + RISER_W / 2, max(ys) + 0.2, net)


def draw_trunks():
    for (name, net, side), (yt, xs) in trunk_points.items():
        metal(4, min(xs) - 0.25, yt - TRUNK_W / 2, max(xs) + 0.25, yt + TRUNK_W / 2, net)


ports = {}


def label(net, channel, port=True):
    yt, xs = next(value for key, value in trunk_points.items() if key[:2] == (channel.name, net))
    x = min(xs)
    box = db.Box(nm(x - 0.25), nm(yt - TRUNK_W / 2), nm(x + 0.25), nm(yt + TRUNK_W / 2))
    if port:
        port_label(net, 4, box)
    else:
        top.shapes(TEXT[4]).insert(db.Text(net, db.Trans(box.center())))


def port_label(net, level, box):
    top.shapes(PIN[level]).insert(box)
    top.shapes(PIN[level]).insert(db.Text(net, db.Trans(box.center())))
    ports[net] = (level, box)


def check_spacing():
    """Different nets closer than the layer's spacing would merge into a short that
    only LVS would name; stop here with both nets instead."""
    faults = []
    for level in (1, 2, 3, 4, 5):
        nets = [(net, region) for (lvl, net), region in shapes_by_net.items() if lvl == level]
        grow = nm(SPACE[level] / 2) - 1
        sized = [(net, region.merged().sized(grow)) for net, region in nets]
        for i in range(len(sized)):
            for j in range(i + 1, len(sized)):
                overlap = sized[i][1] & sized[j][1]
                if not overlap.is_empty():
                    where = overlap.bbox().to_dtype(ly.dbu)
                    faults.append(f"Metal{level}: {sized[i][0]} and {sized[j][0]} at {where}")
    if faults:
        raise RuntimeError("spacing between nets:\n  " + "\n  ".join(faults))


# ------------------------------------------------------------------------------
# Channels, bottom to top
# ------------------------------------------------------------------------------
c0    = Channel("c0", -1.4, 4.2)
cS    = Channel("cS", 36.6, 43.6)
cT    = Channel("cT", 51.4, 65.2)
cB    = Channel("cB", 70.0, 86.2)
cNQ   = Channel("cNQ", 96.6, 117.4)
cTop  = Channel("cTop", 124.6, 141.4)

# ------------------------------------------------------------------------------
# Reference capacitor
# ------------------------------------------------------------------------------
# The bottom plate reaches vss through a Metal5 tab below it. The top plate leaves on
# TopMetal1 to a via stack well clear of the plate's edge.
CAP_X, CAP_Y = 1.0, 5.6
pcell("cmim", {"w": "30u", "l": "30u"}, CAP_X, CAP_Y)
metal(5, CAP_X - 0.6, CAP_Y - 0.6, CAP_X + 30.6, CAP_Y + 30.6, "vss")
vss_c0 = c0.track("vss", "high")
metal(5, CAP_X + 2.0, vss_c0 - 0.4, CAP_X + 28.0, CAP_Y - 0.6, "vss")
for x in (CAP_X + 4.0, CAP_X + 10.0, CAP_X + 16.0, CAP_X + 22.0, CAP_X + 26.0):
    cut(4, x, vss_c0)
    trunk_points.setdefault(("c0", "vss", "high"), (vss_c0, []))[1].append(x)
REF_X, REF_Y = CAP_X + 32.6, CAP_Y + 15.0
rect(METAL[6], CAP_X + 29.0, REF_Y - 1.0, REF_X + 0.85, REF_Y + 1.0)
rect(VIA[5], REF_X - 0.21, REF_Y - 0.21, REF_X + 0.21, REF_Y + 0.21)
metal(5, REF_X - 0.5, REF_Y - 0.5, REF_X + 0.5, REF_Y + 0.5, "ref")

# ------------------------------------------------------------------------------
# Cal divider
# ------------------------------------------------------------------------------
# Four segments a half in common centroid, T B B T T B B T, with a dummy at either
# end. calref follows the ratio alone, so a linear gradient cancels.
CAL_X, CAL_Y, CAL_PITCH = 40.5, 5.0, 3.0
CAL_TOP_L, CAL_BOT_L = 34.85, 35.5
cal_columns = [None,
               ("vdrv", "c1", CAL_TOP_L), ("calref", "d1", CAL_BOT_L), ("d2", "d1", CAL_BOT_L),
               ("c2", "c1", CAL_TOP_L), ("c2", "c3", CAL_TOP_L), ("d2", "d3", CAL_BOT_L),
               ("vss", "d3", CAL_BOT_L), ("calref", "c3", CAL_TOP_L), None]
for i, column in enumerate(cal_columns):
    x = CAL_X + i * CAL_PITCH
    if column is None:
        dummy = Res(2.0, CAL_BOT_L, x, CAL_Y, "vss", "vss")
        metal(1, dummy.left, dummy.head_y["a"] - 0.15, dummy.right, dummy.head_y["b"] + 0.15, "vss")
        pin("vss", dummy.center(), dummy.head_y["a"], 1, c0)
        continue
    bottom, upper, length = column
    segment = Res(2.0, length, x, CAL_Y, bottom, upper)
    pin(bottom, segment.center(), segment.head_y["a"], 1, c0)
    pin(upper, segment.center(), segment.head_y["b"], 1, cS, side="high")

# ------------------------------------------------------------------------------
# Trim ladder
# ------------------------------------------------------------------------------
# The fine segments are eight parallel units each, one row a segment, so every step
# is made of the same units with the same neighbours. trim3's single units sit in the
# middle of the rows above and below, whose other places are dummies shorted onto the
# next tap, and a dummy column tied to vss closes each side.
ARRAY_X, ARRAY_Y, ARRAY_PITCH = 71.5, 5.0, 2.0
UNIT_L = 5.0
ROW_PITCH = UNIT_L + 1.36
rows = {}
for r in range(9):
    y = ARRAY_Y + r * ROW_PITCH
    for c in range(10):
        x = ARRAY_X + c * ARRAY_PITCH
        if c in (0, 9):
            rows[r, c] = Res(1.0, UNIT_L, x, y, "vss", "vss")
        elif r == 0:
            rows[r, c] = Res(1.0, UNIT_L, x, y, "lad1" if c == 4 else "tap0", "tap0")
        elif r == 8:
            rows[r, c] = Res(1.0, UNIT_L, x, y, "tap7", "lad2" if c == 5 else "tap7")
        else:
            rows[r, c] = Res(1.0, UNIT_L, x, y, f"tap{r - 1}", f"tap{r}")

for c in range(10):
    join_implants(rows[0, c].x, 1.0, ARRAY_Y, rows[8, c].y + UNIT_L)
for c in (0, 9):
    first, last = rows[0, c], rows[8, c]
    metal(1, first.left, first.head_y["a"] - 0.15, first.right, last.head_y["b"] + 0.15, "vss")
    pin("vss", first.center(), first.head_y["a"], 1, c0)
for r in (0, 8):
    shorted = 4 if r == 0 else 5
    for c in range(1, 9):
        if c != shorted:
            unit = rows[r, c]
            metal(1, unit.left, unit.head_y["a"] - 0.15, unit.right, unit.head_y["b"] + 0.15,
                  unit.nets["b"] if r == 0 else unit.nets["a"])

# taps leave on Metal3 between the columns left of the middle
for k in range(8):
    low_unit, high_unit = rows[k, 1], rows[k + 1, 8]
    y0, y1 = low_unit.head_y["b"] - 0.15, high_unit.head_y["a"] + 0.15
    metal(1, low_unit.left, y0, high_unit.right, y1, f"tap{k}")
    channels = (cS, cT) if k in (0, 7) else (cT,)
    pin(f"tap{k}", ARRAY_X + 2.3 + 0.8 * k, (y0 + y1) / 2, 1, *channels, side="high")

pin("lad1", rows[0, 4].center(), rows[0, 4].head_y["a"], 1, c0, cT)
pin("lad2", rows[8, 5].center(), rows[8, 5].head_y["b"], 1, cB)

# ladder ends, each pair joined head to head
LEFT_X, RIGHT_X = 97.5, 100.0
low4 = Res(1.0, 10.24, LEFT_X, ARRAY_Y, "lad1", "lad0")
bottom = Res(1.0, 26.0, LEFT_X, ARRAY_Y + 10.24 + 1.36, "lad0", "vss")
metal(1, LEFT_X + 0.02, low4.head_y["b"] - 0.15, LEFT_X + 0.98, bottom.head_y["a"] + 0.15, "lad0")
join_implants(LEFT_X, 1.0, low4.y, bottom.y + bottom.l)
pin("lad1", LEFT_X + 0.5, low4.head_y["a"], 1, c0)
pin("lad0", LEFT_X + 0.2, (low4.head_y["b"] + bottom.head_y["a"]) / 2, 1, cS, side="high")
pin("vss", LEFT_X + 0.8, bottom.head_y["b"], 1, cB)

high4_y = rows[8, 5].y + UNIT_L - 10.24
high4 = Res(1.0, 10.24, RIGHT_X, high4_y, "lad3", "lad2")
top_end = Res(1.0, 26.0, RIGHT_X, high4_y - 1.36 - 26.0, "vdrv", "lad3")
metal(1, RIGHT_X + 0.02, top_end.head_y["b"] - 0.15, RIGHT_X + 0.98, high4.head_y["a"] + 0.15, "lad3")
join_implants(RIGHT_X, 1.0, top_end.y, high4.y + high4.l)
pin("vdrv", RIGHT_X + 0.5, top_end.head_y["a"], 1, c0)
pin("lad3", RIGHT_X + 0.8, (top_end.head_y["b"] + high4.head_y["a"]) / 2, 1, cS)
pin("lad2", RIGHT_X + 0.2, high4.head_y["b"], 1, cB)

bias_res = Res(0.5, 37.0, 102.5, ARRAY_Y, "vss", "bias")
pin("vss", bias_res.center(), bias_res.head_y["a"], 1, c0)
pin("bias", bias_res.center(), bias_res.head_y["b"], 1, cB)

# ------------------------------------------------------------------------------
# Shorting switches and fine tap tree
# ------------------------------------------------------------------------------
def mos_pins(device, channel_g, channel_s, channel_d, s_index=0, d_index=0, side_g=None, side_d=None):
    pin(device.nets["g"], device.gate_x, device.gate_y, 1, *channel_g, side=side_g)
    pin(device.nets["s"], device.strip_x("s", s_index), device.bar_y["s"], 2, *channel_s)
    pin(device.nets["d"], device.strip_x("d", d_index), device.bar_y["d"], 2, *channel_d, side=side_d)


SWITCH_Y = 44.6
switches = [("trimb4", "lad0", "lad1"), ("trimb3", "tap0", "lad1"),
            ("trim3", "tap7", "lad2"), ("trim4", "lad3", "lad2")]
for i, (gate, source, drain) in enumerate(switches):
    switch = Mos("nmos", 80.0, 0.13, 16, 1.0 + i * 9.4, SWITCH_Y, gate, source, drain)
    mos_pins(switch, (cT,), (cS,), (cT,), 4, 3)
pin("vss", *tap("ptap1", -0.5, SWITCH_Y + 1.0, "vss"), 1, cB)
pin("vss", *tap("ptap1", 38.3, SWITCH_Y + 1.0, "vss"), 1, cS)

SELECT_Y = 66.4
selects = [("trimb0", "tap0", "sel1a"), ("trim0", "tap1", "sel1a"),
           ("trimb0", "tap2", "sel1b"), ("trim0", "tap3", "sel1b"),
           ("trimb0", "tap4", "sel1c"), ("trim0", "tap5", "sel1c"),
           ("trimb0", "tap6", "sel1d"), ("trim0", "tap7", "sel1d"),
           ("trimb1", "sel2a", "sel1a"), ("trim1", "sel2a", "sel1b"),
           ("trimb1", "sel2b", "sel1c"), ("trim1", "sel2b", "sel1d"),
           ("trimb2", "sel2a", "ref"), ("trim2", "sel2b", "ref")]
for i, (gate, source, drain) in enumerate(selects):
    select = Mos("nmos", 2.0, 0.13, 1, 1.0 + i * 2.2, SELECT_Y, gate, source, drain)
    mos_pins(select, (cB,), (cT,), (cB,))
pin("vss", *tap("ptap1", -1.0, SELECT_Y + 0.5, "vss"), 1, cB)
pin("vss", *tap("ptap1", 31.6, SELECT_Y + 0.5, "vss"), 1, cB)

# ------------------------------------------------------------------------------
# Amplifier row: control inverters, cal switch, input pair and loads
# ------------------------------------------------------------------------------
ROW_N = 87.6

# The pair's nets take the tracks nearest its pins, mirror-symmetric about ref: outp
# and outn each lie between ref and a tail track, so both couple alike to the tail,
# which swings with the pad, and pad_gate stays one track clear of both. outp takes
# the nearer track, as the ref units' own gates and drains add to its coupling.
for net in ("pad_gate", "tail", "outp", "ref", "outn"):
    cNQ.track(net, "low")
cNQ.track("tail", "low2")
for net in ("pad", "tail"):
    cB.track(net, "high")
for net in ("tail", "bias"):
    cTop.track(net, "low")

# control inverters' NMOS at the left end
controls = [("cal", "calb")] + [(f"trim{bit}", f"trimb{bit}") for bit in "43210"]
pin("vss", *tap("ptap1", 0.0, ROW_N + 1.0, "vss"), 1, cB)
for i, (gate, drain) in enumerate(controls):
    mos_pins(Mos("nmos", 0.3, 0.13, 1, 2.0 + 2.0 * i, ROW_N, gate, "vss", drain), (cNQ,), (cB,), (cNQ,))

# cal switch right at the pair, so the pad's wire to the gates stays short
pin("vss", *tap("ptap1", 40.5, ROW_N + 1.0, "vss"), 1, cB)
tie = Mos("nmos", 0.5, 0.13, 1, 42.5, ROW_N, "cal", "calref", "pad_gate")
mos_pins(tie, (cNQ,), (cB,), (cNQ,))
signal = Mos("nmos", 6.0, 0.13, 1, 44.5, ROW_N, "calb", "pad", "pad_gate")
mos_pins(signal, (cNQ,), (cB,), (cNQ,))

# Input pair in common centroid, ref pad pad ref, with a dummy at either end: a linear
# gradient across the well then adds equally to both sides. Each dummy drops to both
# tail tracks, so both tracks span the pair alike.
PAIR_X = 49.0
rect(NWELL, PAIR_X - 2.5, ROW_N - 0.6, PAIR_X + 13.5, ROW_N + 6.6)
pin("tail", *tap("ntap1", PAIR_X - 2.0, ROW_N + 2.5, "tail"), 1, cB)
pair = [(6.0, 1, "tail", "tail", "tail"), (12.0, 2, "ref", "tail", "outp"),
        (12.0, 2, "pad_gate", "tail", "outn"), (12.0, 2, "pad_gate", "tail", "outn"),
        (12.0, 2, "ref", "tail", "outp"), (6.0, 1, "tail", "tail", "tail")]
for i, (w, ng, gate, source, drain) in enumerate(pair):
    half = Mos("pmos", w, 0.2, ng, PAIR_X + 2.2 * i, ROW_N, gate, source, drain)
    ends = {0: ("low", "low2"), len(pair) - 1: ("low2", "low")}.get(i, (None, None))
    mos_pins(half, (cNQ,), (cB,), (cNQ,), side_g=ends[0], side_d=ends[1])

# Loads side by side between dummies, between the pair and the converter: both see
# the same neighbours, so their etch and gradient errors match.
LOAD_X = PAIR_X + 15.5
LOAD_Y = ROW_N + 0.3
for i, net in enumerate(("vss", "outn", "outp", "vss")):
    load = Res(1.0, 7.8, LOAD_X + 2.0 * i, LOAD_Y, "vss", net)
    pin("vss", load.center(), load.head_y["a"], 1, cB)
    if net == "vss":
        metal(1, load.left, load.head_y["a"] - 0.15, load.right, load.head_y["b"] + 0.15, net)
        continue
    pin(net, load.center(), load.head_y["b"], 1, cNQ)
pin("vss", *tap("ptap1", LOAD_X + 8.0, ROW_N + 1.0, "vss"), 1, cB)

# ------------------------------------------------------------------------------
# Converter and output stage, beside the input pair
# ------------------------------------------------------------------------------
# The loads face the flipped converter pair across a channel of their own, and the
# converter source sits flipped above the pair, so the converter's nodes stay a few
# um long and clear of the block's channels and trim lines.
GROUP_X = LOAD_X + 10.0
ROW_B = 97.6
ROW_C = 106.0
cA  = Channel("cA", 93.4, 96.2, pitch=2.0)
cUp = Channel("cUp", 102.9, 106.1, pitch=1.2)
for net in ("conv_n", "conv_p"):
    cA.track(net, "low")
for net in ("vdd", "conv_tail", "bias"):
    cUp.track(net, "low")


def local_pins(device, gate, source, drain):
    for terminal, x, y, low, channel in (
            ("g", device.gate_x, device.gate_y, 1, gate),
            ("s", device.strip_x("s"), device.bar_y["s"], 2, source),
            ("d", device.strip_x("d"), device.bar_y["d"], 2, drain)):
        net = device.nets[terminal]
        facing = "high" if net in ("vss", "vdd") and channel in (cB, cNQ) else "low"
        pin(net, x, y, low, channel, side=facing)


# loads under the converter pair
pin("vss", *tap("ptap1", GROUP_X, ROW_N + 1.0, "vss"), 1, cB)
for x, net in ((GROUP_X + 12.0, "conv_p"), (GROUP_X + 14.0, "conv_n")):
    local_pins(Mos("nmos", 1.2, 0.3, 1, x, ROW_N, net, "vss", net), cA, cB, cA)

# Converter pair in common centroid, n p p n, with a dummy at either end, in its own
# well on conv_tail, over its loads. outn's halves take the ends here and outp's in
# the input pair, so each output has one pair's end halves beside the dummies.
CONV_X = GROUP_X + 2.0
rect(NWELL, GROUP_X - 0.5, ROW_B - 0.6, CONV_X + 11.0, ROW_B + 4.6)
pin("conv_tail", *tap("ntap1", GROUP_X, ROW_B + 1.5, "conv_tail"), 1, cUp)
converter_pair = [("conv_tail", "conv_tail"), ("outn", "conv_n"), ("outp", "conv_p"),
                  ("outp", "conv_p"), ("outn", "conv_n"), ("conv_tail", "conv_tail")]
for i, (gate, drain) in enumerate(converter_pair):
    half = Mos("pmos", 4.0, 0.13, 1, CONV_X + 2.0 * i, ROW_B, gate, "conv_tail", drain, flip=True)
    if gate == "conv_tail":
        local_pins(half, cUp, cUp, cUp)
    else:
        local_pins(half, cNQ, cUp, cA)

# converter source, flipped so that its drain meets the pair's sources
rect(NWELL, GROUP_X - 0.5, ROW_C - 0.6, CONV_X + 13.0, ROW_C + 4.6)
pin("vdd", *tap("ntap1", GROUP_X, ROW_C + 1.5, "vdd"), 1, cNQ, side="high")
source = Mos("pmos", 48.0, 0.3, 12, CONV_X, ROW_C, "bias", "vdd", "conv_tail", flip=True)
local_pins(source, cUp, cNQ, cUp)

# ------------------------------------------------------------------------------
# Mirrors and output inverters, wired on Metal1 and Metal2
# ------------------------------------------------------------------------------
# Each NMOS has its PMOS flipped just above it. Drains meet on a Metal2 strap and
# the inverters' gates on a Metal1 strap, and a Metal2 link between the rows joins
# a stage to the next, so the converters' outputs never reach Metal3. Converter B
# stands left of converter A, each with its mirrors and first inverter alike, and
# the merging inverter's output reaches stage1 on a Metal4 jumper over A's mirrors.
VDD_X = GROUP_X + 17.0
ROW_V = ROW_N + 5.4
LINK_Y = ROW_N + 3.45

stages = {}
rows = (("turnb", 2.4, 0.3, 2, 6.0, 0.2, 2, 1.0, "conv_p", "turnb", "turnb"),
        ("pullb", 2.4, 0.3, 2, 6.0, 0.2, 2, 4.0, "conv_n", "turnb", "conv_outb"),
        ("stage1b", 0.8, 0.13, 1, 1.2, 0.13, 1, 7.0, "conv_outb", "conv_outb", "stage1b"),
        ("merge", 0.8, 0.13, 1, 1.2, 0.13, 1, 9.0, "stage1b", "stage1b", "stage1"),
        ("turn", 2.4, 0.3, 2, 6.0, 0.2, 2, 13.5, "conv_n", "turn", "turn"),
        ("pull", 2.4, 0.3, 2, 6.0, 0.2, 2, 16.5, "conv_p", "turn", "conv_out"),
        ("stage1", 0.8, 0.13, 1, 1.2, 0.13, 1, 19.5, "conv_out", "conv_out", "stage1"),
        ("out", 1.5, 0.13, 1, 2.25, 0.13, 1, 21.5, "stage1", "stage1", "dout"))
for name, wn, ln, ngn, wp, lp, ngp, dx, gate_n, gate_p, drain in rows:
    lower = Mos("nmos", wn, ln, ngn, VDD_X + dx, ROW_N, gate_n, "vss", drain)
    upper = Mos("pmos", wp, lp, ngp, VDD_X + dx, ROW_V, gate_p, "vdd", drain, flip=True)
    stages[name + "_n"], stages[name + "_p"] = lower, upper
    pin("vss", lower.strip_x("s"), lower.bar_y["s"], 2, cB, side="high")
    pin("vdd", upper.strip_x("s", -1), upper.bar_y["s"], 2, cUp, side="low")
rect(NWELL, VDD_X - 0.5, ROW_V - 0.6, VDD_X + 25.0, ROW_V + 4.6)
for x in (VDD_X + 10.7, VDD_X + 23.5):
    pin("vdd", *tap("ntap1", x, ROW_V + 1.5, "vdd"), 1, cUp)
    pin("vss", *tap("ptap1", x, ROW_N + 1.0, "vss"), 1, cB)

# drains
straps = {}
for name, *_ in rows:
    lower, upper = stages[name + "_n"], stages[name + "_p"]
    xs = (lower.strip_x("d"), upper.strip_x("d"))
    straps[name] = db.DBox(min(xs) - 0.15, lower.bar_y["d"] - 0.15,
                           max(xs) + 0.15, upper.bar_y["d"] + 0.15)
    box = straps[name]
    metal(2, box.left, box.bottom, box.right, box.top, lower.nets["d"])

# inverter gates
for name in ("stage1b", "merge", "stage1", "out"):
    lower, upper = stages[name + "_n"], stages[name + "_p"]
    metal(1, lower.gate_x - PAD / 2, lower.gate_y - 0.18, lower.gate_x + PAD / 2,
          upper.gate_y + 0.18, lower.nets["g"])

# links from each stage's drains to the next stage's gates
for source, target in (("pullb", "stage1b"), ("stage1b", "merge"), ("pull", "stage1"), ("stage1", "out")):
    start, gate = stages[source + "_n"].strip_x("d"), stages[target + "_n"].gate_x
    net = stages[target + "_n"].nets["g"]
    metal(2, start - 0.15, LINK_Y - 0.15, gate + 0.15, LINK_Y + 0.15, net)
    cut(1, gate, LINK_Y)

# merging inverter's output to stage1
ends = [straps[name].center().x for name in ("merge", "stage1")]
for x in ends:
    cut(2, x, LINK_Y)
    cut(3, x, LINK_Y)
    metal(3, x - PAD / 2, LINK_Y - 0.3, x + PAD / 2, LINK_Y + 0.3, "stage1")
metal(4, ends[0] - PAD / 2, LINK_Y - TRUNK_W / 2, ends[1] + PAD / 2, LINK_Y + TRUNK_W / 2, "stage1")

# each diode and its pull PMOS's gate on one Metal1 bar through the diode's drain
for diode, pull in (("turnb", "pullb"), ("turn", "pull")):
    turn_p, pull_p = stages[diode + "_p"], stages[pull + "_p"]
    metal(1, turn_p.gate_x - 0.18, turn_p.gate_y - 0.18, pull_p.gate_x + 0.18, turn_p.gate_y + 0.18,
          diode)

# mirror gates from the loads
for name in ("turnb_n", "pullb_n", "turn_n", "pull_n"):
    device = stages[name]
    pin(device.nets["g"], device.gate_x, device.gate_y, 1, cA, side="low")

# ------------------------------------------------------------------------------
# Source row on vdd: inverters, bias, tail over the pair
# ------------------------------------------------------------------------------
ROW_P = cNQ.top + 1.4
sources = [(0.6, 0.13, 1, 2.0 + 2.0 * i, gate, drain) for i, (gate, drain) in enumerate(controls)]
sources += [(16.0, 0.3, 4, 35.6, "bias", "bias"),
            (80.0, 0.3, 20, 42.0, "bias", "tail"),
            (80.0, 0.3, 20, 59.0, "bias", "tail")]
rect(NWELL, -1.0, ROW_P - 0.6, 75.4, ROW_P + 4.6)
for x in (-0.5, 23.0, 40.0, 57.0, 74.0):
    pin("vdd", *tap("ntap1", x, ROW_P + 1.5, "vdd"), 1, cNQ)
for w, l, ng, x, gate, drain in sources:
    mos_pins(Mos("pmos", w, l, ng, x, ROW_P, gate, "vdd", drain), (cTop,), (cNQ,), (cTop,))

# ------------------------------------------------------------------------------
# Risers between channels
# ------------------------------------------------------------------------------
riser("ref", REF_X, (cB, cNQ), reach=REF_Y)
riser("calref", 35.0, (c0, cB))
riser("vss", 37.0, (c0, cS, cB))
riser("lad2", 38.2, (cT, cB))
for i, bit in enumerate("012"):
    riser(f"trim{bit}", 40.0 + 1.6 * i, (cB, cNQ, cTop))
    riser(f"trimb{bit}", 40.8 + 1.6 * i, (cB, cNQ, cTop))
for i, bit in enumerate("34"):
    riser(f"trim{bit}", 44.8 + 1.6 * i, (cT, cNQ, cTop))
    riser(f"trimb{bit}", 45.6 + 1.6 * i, (cT, cNQ, cTop))
for i, net in enumerate(("cal", "calb")):
    riser(net, 23.4 + 0.8 * i, (cNQ, cTop))
riser("bias", 48.8, (cB, cTop))
riser("tail", PAIR_X + 14.3, (cB, cNQ, cTop))
riser("vdd", GROUP_X - 0.9, (cUp, cNQ))
riser("bias", GROUP_X - 0.1, (cUp, cTop))

# ------------------------------------------------------------------------------
# Trunks, labels, output
# ------------------------------------------------------------------------------
draw_trunks()
for net, channel in (("pad", cB), ("vdd", cNQ), ("vdrv", c0), ("vss", cB), ("cal", cNQ),
                     ("trim4", cNQ), ("trim3", cNQ), ("trim2", cNQ), ("trim1", cNQ),
                     ("trim0", cNQ), ("outp", cNQ), ("outn", cNQ)):
    label(net, channel)
port_label("dout", 2, straps["out"].to_itype(ly.dbu))
label("tail", cB, port=False)
label("conv_tail", cUp, port=False)
check_spacing()

# the block's lower left corner at the origin, as its abstract assumes
bbox = top.bbox()
top.transform(db.Trans(-bbox.left, -bbox.bottom))
for net, (level, box) in ports.items():
    ports[net] = (level, box.moved(-bbox.left, -bbox.bottom))
bbox = top.dbbox()
print(f"rx_frontend: {bbox.width():.2f} x {bbox.height():.2f} um, {bbox.area():.0f} um2")
os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)


# ------------------------------------------------------------------------------
# Abstract: ports on their label's shape, all other metal as obstruction
# ------------------------------------------------------------------------------
LEF_LAYERS = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5", 6: "TopMetal1"}
PORT_USE = {"vdd": ("INOUT", "POWER"), "vdrv": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND"),
            "pad": ("INPUT", "ANALOG"), "outp": ("OUTPUT", "ANALOG"),
            "outn": ("OUTPUT", "ANALOG"), "dout": ("OUTPUT", "SIGNAL")}


def lef_rect(box):
    d = box.to_dtype(ly.dbu)
    return f"RECT {d.left:.3f} {d.bottom:.3f} {d.right:.3f} {d.top:.3f} ;"


lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
         "MACRO rx_frontend", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", "  FOREIGN rx_frontend 0 0 ;",
         f"  SIZE {bbox.width():.3f} BY {bbox.height():.3f} ;"]
for net, (level, box) in ports.items():
    direction, use = PORT_USE.get(net, ("INPUT", "SIGNAL"))
    lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT",
              f"      LAYER {LEF_LAYERS[level]} ;", f"        {lef_rect(box)}", "    END",
              f"  END {net}"]
lines.append("  OBS")
for level, name in LEF_LAYERS.items():
    region = db.Region(top.begin_shapes_rec(METAL[level])).merged()
    for net, (port_level, box) in ports.items():
        if port_level == level:
            region -= db.Region(box)
    if region.is_empty():
        continue
    lines.append(f"    LAYER {name} ;")
    for piece in region.decompose_trapezoids_to_region().each():
        lines.append(f"      {lef_rect(piece.bbox())}")
lines += ["  END", "END rx_frontend", "", "END LIBRARY", ""]
os.makedirs(os.path.dirname(LEF), exist_ok=True)
with open(LEF, "w") as stream:
    stream.write("\n".join(lines))
