# ------------------------------------------------------------------------------
# blocks.py    short block runs that parameterise the link model
# ------------------------------------------------------------------------------
import os
import re
from pathlib import Path

import numpy as np

from sim import frontend, rawfile, spice
from sim.spice import ROOT

# ------------------------------------------------------------------------------
# Bench constants
# ------------------------------------------------------------------------------
UI          = 500e-12
EDGE        = 40e-12              # bench source edges, 0 to 100 %
SOURCE_R    = 200                 # bench data source impedance, Ohm
TIER_DROP   = 0.005               # static vdrv drop, upper tier below lower
LONG_ROUTE  = "709.4u"            # routes lengthened for 5 dB at 1 GHz
GRID        = 1e-12               # sample spacing of stored responses
BEFORE      = 100e-12             # response window before the source edge
WINDOW      = 2.6e-9              # response window after the source edge
T_RISE      = 0.6e-9              # victim source edges, 50 % points
T_FALL      = 3.3e-9
T_STOP      = 6.0e-9
MAX_STEP    = 20e-12
CLOCK_START = 0.35e-9             # first clock-lane source edge, rising
SETTLED     = 2.3e-9              # clock-lane cycles after this are measured
ZERO_CODE   = 15.5                # middle of the 32 codes, where the trim adds nothing
CODES       = 32

# The transient decks' operating points take ten fixed gmin steps instead of ngspice's
# dynamic stepping, which spent 1,295 Newton iterations on the link deck's twenty front
# ends against 161. Both reach the same point within 0.2 nV. The cal-mode and sweep decks
# keep the dynamic stepping, which is cheaper there.
STEPPED     = ".option gminsteps=10"

LEAF_CELLS = ["tx_clkbuf", "tx_div2", "tx_mux2", "tx_driver",
              "rx_frontend", "rx_clkbuf", "rx_flop", "rx_latch", "rx_demux2", "rx_div2"]

UPPER_LEVELS = ["circuits/channel/tsv_path.sp", "circuits/rx/rx_clock_tree.sp",
                "circuits/rx/rx_replica.sp", "circuits/rx/rx_leafload.sp"]

ROW_LANES = ["d2", "d3", "c", "d4"]
D3_LEAF   = 4
MOVE      = 4                     # clock lane codes moved either way for its edge slope

# Rows of the link deck: (row, route length, lane driven, pattern, clock lane's code
# against the code found: moved down, kept or moved up)
ROWS = [
    ("s",  None,       "d3", "edges", 0),
    ("c",  None,       "c",  "clock", 0),
    ("l",  LONG_ROUTE, "d3", "edges", 0),
    ("cl", None,       "c",  "clock", -1),
    ("ch", None,       "c",  "clock", 1),
]


class BlockError(RuntimeError):
    pass


def includes():
    return "".join(f".include {ROOT / path}\n" for path in UPPER_LEVELS) + spice.stdcell_include() + "\n"


def check_cells(cells):
    missing = [cell for cell in LEAF_CELLS if not re.search(rf"^\.subckt\s+{cell}\b", cells, re.M | re.I)]
    if missing:
        raise BlockError(f"cell netlist lacks {', '.join(missing)}")


def trim_bits(code):
    return " ".join("hi" if code >> bit & 1 else "0" for bit in range(4, -1, -1))


def pwl(points):
    return "pwl(" + " ".join(f"{t:.5e} {v}" for t, v in points) + ")"


def edge_pwl(edges, first_level):
    """Source toggling at the given 50 % times, starting at first_level (0 or 1)."""
    level = lambda bit: "{vdd}" if bit else "0"
    points, bit = [(0.0, level(first_level))], first_level
    for when in edges:
        points += [(when - EDGE / 2, level(bit)), (when + EDGE / 2, level(1 - bit))]
        bit = 1 - bit
    return pwl(points)


def clock_edges():
    count = int((T_STOP - CLOCK_START) / UI)
    return CLOCK_START + UI * np.arange(count)


# ------------------------------------------------------------------------------
# Link deck: driver, four channel paths and front ends, three rows
# ------------------------------------------------------------------------------
def gate_load(name, node, nmos_w, pmos_w):
    """Gate of one CMOS input as a load, as rx_leafload writes it."""
    return [f"XN{name} 0 {node} 0 0 sg13_lv_nmos w={nmos_w} l=0.13u",
            f"XP{name} vdd {node} vdd vdd sg13_lv_pmos w={pmos_w} l=0.13u"]


def leaf_pin_loads(clk, clkf):
    """The leaf's clock pins besides its dividers: the dummy, rise sampler and latch on
    clk, and the fall sampler with its dummy on the fall clock inverter's output."""
    lines = gate_load("dum", clk, "0.5u", "1.8u")
    lines += gate_load("rise", clk, "0.4u", "0.8u") + gate_load("latch", clk, "0.4u", "0.8u")
    lines += gate_load("fdum", clkf, "0.2u", "0.8u") + gate_load("fall", clkf, "0.4u", "0.8u")
    return lines


def divider_pin_loads(c2, c2b, c4, c4b):
    """The demux stages' clock pins (the gates of their first inverters) and the word
    clock's first stage on the lane's two dividers."""
    lines = gate_load("c2", c2, "0.8u", "1.6u") + gate_load("c2b", c2b, "0.8u", "1.6u")
    lines += gate_load("c4", c4, "1.6u", "3.2u") + gate_load("ck4", c4, "0.5u", "1u")
    lines += gate_load("c4b", c4b, "1.6u", "3.2u")
    return lines


def row_lines(row, route, driven, pattern, trims):
    """One row of four channel paths: the driven lane's source, drivers, tsv_row4, front ends at trims."""
    sources = {"edges": lambda: [T_RISE, T_FALL], "clock": clock_edges, "runs": lambda: run_edges()[0]}
    lines = []
    for lane in ROW_LANES:
        net = f"{row}_{lane}"
        if lane != driven:
            lines.append(f"Rq_{net} din_{net} 0 {SOURCE_R}")
        else:
            lines.append(f"Vs_{net} src_{net} 0 {edge_pwl(sources[pattern](), 0)}")
            lines.append(f"Rs_{net} src_{net} din_{net} {SOURCE_R}")
        lines.append(f"Xdrv_{net} din_{net} near_{net} vdd vdrv 0 tx_driver")
    ports = " ".join(f"near_{row}_{lane} far_{row}_{lane}" for lane in ROW_LANES)
    length = f" route_length={route}" if route else ""
    lines.append(f"Xrow_{row} {ports} vdd 0 vdd 0 tsv_row4{length}")
    for lane in ROW_LANES:
        net = f"{row}_{lane}"
        lines.append(f"Xfe_{net} far_{net} vdd vdrvup 0 0 {trim_bits(trims[lane])} "
                     f"outp_{net} outn_{net} dout_{net} rx_frontend")
        lines += converter_load(row, lane, driven)
    return lines


def link_deck(header, cells, code):
    lines = ["link block run: pulse, coupling and clock-lane responses", header, spice.KLU, STEPPED,
             cells, includes()]
    lines += ["Vvdd    vdd    0 {vdd}",
              "Vvdrv   vdrv   0 {vdrv}",
              f"Vvdrvup vdrvup 0 {{vdrv-{TIER_DROP}}}",
              "Vhi     hi     0 {vdd}"]

    lowered, raised = moved_codes(code)
    for row, route, driven, pattern, move in ROWS:
        lines.append(f"* row {row}: {driven} driven ({pattern}), the others held low")
        clock_code = {-1: lowered, 0: code, 1: raised}[move]
        lines += row_lines(row, route, driven, pattern, {lane: clock_code if lane == "c" else code
                                                          for lane in ROW_LANES})
    lines.append(".save " + " ".join(saved()))
    lines.append(f".tran {MAX_STEP:.1e} {T_STOP:.4e} 0 {MAX_STEP:.1e}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def converter_load(row, lane, driven):
    """Next stage of each converter: the replica for d3, a tree root for the others.

    The clock lane's tree hangs on the roots deck, which measures its delays.
    """
    net = f"{row}_{lane}"
    if lane == driven == "d3":
        lines = [f"Xrep_{row} dout_{net} rise_{row} fall_{row} vdd 0 rx_replica"]
        lines += gate_load(f"rise_{row}", f"rise_{row}", "0.6u", "1.6u")
        lines += gate_load(f"fall_{row}", f"fall_{row}", "0.6u", "1.6u")
        return lines
    return [f"Xroot_{net} dout_{net} root_{net} vdd 0 rx_clkbuf m=10",
            f"Xtrunk_{net} root_{net} 0 cparasitic c=72f"]


def lane_leaf(leaf):
    """d3's leaf as rx_lane builds it: wire, rise sampler, latch, divider, fall clock inverter, dummy gate."""
    lines = [f"XCleaf1 {leaf} 0 cparasitic c=4f",
             f"XRleaf  {leaf} clkl Rparasitic r=20.6",
             "XCleaf2 clkl 0 cparasitic c=4f",
             "Xclkf   clkl clkf vdd 0 rx_clkbuf m=1",
             "XNclkf  0 clkf 0 0 sg13_lv_nmos w=0.2u l=0.13u",
             "XPclkf  vdd clkf vdd vdd sg13_lv_pmos w=0.8u l=0.13u"]
    lines += gate_load("dummy", "clkl", "0.5u", "1.8u")
    lines += gate_load("rise", "clkl", "0.4u", "0.8u")
    lines += gate_load("latch", "clkl", "0.4u", "0.8u")
    lines += gate_load("div", "clkl", "0.4u", "0.8u")
    lines += gate_load("fall", "clkf", "0.4u", "0.8u")
    return lines


def saved():
    names = []
    for row, _, _, _, _ in ROWS:
        for lane in ROW_LANES:
            net = f"{row}_{lane}"
            names += [f"v(outp_{net})", f"v(outn_{net})", f"v(far_{net})"]
        names += [f"v(near_{row}_d3)", f"v(near_{row}_c)", f"v(dout_{row}_d3)", f"v(dout_{row}_c)"]
    names += ["v(vdd)", "v(vdrv)", "v(vdrvup)"]
    return names


# ------------------------------------------------------------------------------
# Runs deck: the converter's delay after runs of one to seven bits
# ------------------------------------------------------------------------------
RUN_BITS  = 7                     # longest run of PRBS7
RUN_START = 0.6e-9                # first source edge, from a settled low
RUN_AFTER = 1.2e-9                # kept after the last source edge
LOST_UI   = 2                     # delay given to an edge that never reaches dout


def run_bits():
    """Ones then zeros in runs of RUN_BITS down to 1, and a closing one.

    Each rising edge but the first follows a run of zeros, each falling edge a run
    of ones, of every length once. The runs shorten along the pattern because the
    converter's delay also remembers the runs before the last one: a short run
    straight after the settled start came out 10 to 16 ps slower than in the lane's
    PRBS7, where short runs follow other short runs.
    """
    bits = []
    for length in range(RUN_BITS, 0, -1):
        bits += [1] * length + [0] * length
    return bits + [1]


def run_edges():
    """Source edge times of the run pattern, and the run before each edge (0 after the settled low)."""
    bits, edges, runs, previous, length = run_bits(), [], [], 0, 0
    for k, bit in enumerate(bits):
        if bit != previous:
            edges.append(RUN_START + k * UI)
            runs.append(length if edges[1:] else 0)
            length = 0
        length += 1
        previous = bit
    return np.array(edges), runs


def runs_deck(header, cells, code):
    """Row s's route and loads, d3 driven by the run pattern, the other lanes held low."""
    stop = run_edges()[0][-1] + RUN_AFTER
    lines = ["converter delay by the run before each edge", header, spice.KLU, STEPPED, cells, includes(),
             "Vvdd    vdd    0 {vdd}",
             "Vvdrv   vdrv   0 {vdrv}",
             f"Vvdrvup vdrvup 0 {{vdrv-{TIER_DROP}}}",
             "Vhi     hi     0 {vdd}"]
    lines += row_lines("r", None, "d3", "runs", dict.fromkeys(ROW_LANES, code))
    lines.append(".save v(far_r_d3) v(dout_r_d3) v(vdd)")
    lines.append(f".tran {MAX_STEP:.1e} {stop:.4e} 0 {MAX_STEP:.1e}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def measure_runs(data, threshold, vdd):
    """Pad at the threshold to dout for each edge, by direction and the run before it (ps).

    Taken as fe_data_*_ps is: the pad's crossing after the source edge less
    BEFORE, dout's after the pad's less 50 ps. The first edge, after the settled
    low, is left out.
    """
    t = data.scale
    far, dout = rawfile.vector(data, "v(far_r_d3)"), rawfile.vector(data, "v(dout_r_d3)")
    delays = {"rise": [None] * RUN_BITS, "fall": [None] * RUN_BITS}
    edges, runs = run_edges()
    lost = []
    for index, (source, run) in enumerate(zip(edges, runs)):
        if run == 0:
            continue
        direction = "rise" if index % 2 == 0 else "fall"
        sense = "rising" if direction == "rise" else "falling"
        if t[-1] < source + 2 * UI:
            raise BlockError(f"runs deck ends at {t[-1] * 1e9:.3f} ns, before the window of its edge "
                             f"at {source * 1e9:.3f} ns")
        try:
            pad_time = crossing(t, far, threshold, sense, source - BEFORE, source + UI)
            dout_time = crossing(t, dout, vdd / 2, sense, pad_time - 50e-12, source + 2 * UI)
        except BlockError:
            # A front end that loses a full run is broken, but one that swallows a
            # shorter run's pulse has a closed eye there: the edge is taken LOST_UI late.
            if run == RUN_BITS:
                raise
            lost.append(f"{direction} after {run}")
            delays[direction][run - 1] = LOST_UI * UI * 1e12
            continue
        delays[direction][run - 1] = float(dout_time - pad_time) * 1e12
    if lost:
        print(f"runs deck: dout edges lost ({', '.join(lost)} bits), each taken {LOST_UI} unit intervals late")
    for direction, values in delays.items():
        missing = [str(run + 1) for run, value in enumerate(values) if value is None]
        if missing:
            raise BlockError(f"runs deck: no {direction} edge after runs of {', '.join(missing)} bits")
    return {"fe_run_rise_ps": delays["rise"], "fe_run_fall_ps": delays["fall"]}


# ------------------------------------------------------------------------------
# Front-end deck: cal-mode decisions, threshold sweep, small-signal transfer
# ------------------------------------------------------------------------------
SWEEP_STOP = 0.45
SWEEP_STEP = 2e-3
FINE_SPAN  = (0.12, 0.28)           # every code's threshold lies inside at every corner
FINE_STEP  = 0.25e-3


def root_load(name, dout):
    return [f"Xroot_{name} {dout} root_{name} vdd 0 rx_clkbuf m=10",
            f"Xtrunk_{name} root_{name} 0 cparasitic c=72f"]


def calibration_deck(header, cells):
    """dout of every code in cal mode, pad held low by the idle driver, one front end."""
    bits = " ".join(f"trim{bit}" for bit in range(4, -1, -1))
    lines = ["front end in cal mode, every code", header, spice.KLU, cells,
             "Vvdd    vdd    0 {vdd}", "Vvdrv   vdrv   0 {vdrv}",
             f"Vvdrvup vdrvup 0 {{vdrv-{TIER_DROP}}}", "Vcal    cal    0 {vdd}",
             "Rpad    pad    0 400"]
    lines += [f"Vtrim{bit} trim{bit} 0 0" for bit in range(4, -1, -1)]
    lines.append(f"Xfe pad vdd vdrvup 0 cal {bits} outp outn dout rx_frontend")
    lines += root_load("cal", "dout")
    # Trim sources are altered in place: a reset would reload the models for every
    # code. The loop's vectors live in the const plot, each op's plot is destroyed.
    lines += [".control", "op", "let level = v(vdd)", "set supply = \"$&level\"", "destroy",
              "setplot const", "let code = 0", f"while code lt {CODES}"]
    for bit in range(4, -1, -1):
        lines += [f"  let level = $supply*(floor(code/{2 ** bit}) - 2*floor(code/{2 ** (bit + 1)}))",
                  f"  alter vtrim{bit} = $&level"]
    lines += ["  op", "  let level = v(dout)", "  set level = \"$&level\"", "  destroy",
              "  setplot const", "  echo cal_dout $&code $level $supply",
              "  let code = code + 1", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def frontend_deck(header, cells, code, windows=None):
    """One front end with cal low swept at four codes, its trim bits switched between sweeps.

    Without windows, the transfer at the found code and a coarse sweep over
    FINE_SPAN at each code; with them, each code's sweep in FINE_STEP over its
    window, and the small-signal transfer of a second front end at the found
    code. One front end switched between codes reads in a fifth of the time of
    one for each code, and sweeps no idle copies.
    """
    sweep_codes = sweep_codes_for(code)
    # After the trim bits switch, the schematic front end's operating point at ss_cold
    # met a singular matrix at a trim decoder node; 1 TOhm from every node to ground
    # removes it and moves dout by at most 35 uV.
    lines = ["front end: threshold sweep and transfer", header, spice.KLU, ".option rshunt=1e12", cells,
             "Vvdd    vdd    0 {vdd}", "Vvdrv   vdrv   0 {vdrv}",
             f"Vvdrvup vdrvup 0 {{vdrv-{TIER_DROP}}}", "Vsweep  sweep  0 dc 0",
             "Xfe sweep vdd vdrvup 0 0 trim4 trim3 trim2 trim1 trim0 outp outn dout rx_frontend"]
    lines += root_load("sweep", "dout")
    lines += [f"Vtrim{bit} trim{bit} 0 0" for bit in range(4, -1, -1)]
    if windows is not None:
        lines += ["Vhi     hi     0 {vdd}",
                  f"Vac     acsrc  0 dc {{(vdrv-{TIER_DROP})/2}} ac 1",
                  "Rac     acsrc  acpad 400",
                  f"Xfe_ac acpad vdd vdrvup 0 0 {trim_bits(code)} outp_ac outn_ac dout_ac rx_frontend"]
        lines += root_load("ac", "dout_ac")

    # The supply is read from an operating point: the trim sources take numbers
    lines += [".control", "op", "let level = v(vdd)", "set supply = \"$&level\"", "destroy"]
    for name, trim in sweep_codes.items():
        lines += [f"alter vtrim{bit} = {'$supply' if trim >> bit & 1 else 0}" for bit in range(4, -1, -1)]
        if windows is None:
            if name == "found":
                lines += [f"dc Vsweep 0 {SWEEP_STOP} {SWEEP_STEP}",
                          "write frontend_dc.raw v(sweep) v(vdd) v(vdrvup) v(outp) v(outn) v(dout)", "destroy"]
            lines += [f"dc Vsweep {FINE_SPAN[0]} {FINE_SPAN[1]} {SWEEP_STEP}",
                      f"write coarse_{name}.raw v(sweep) v(vdd) v(dout)", "destroy"]
        else:
            low, high = windows[name]
            lines += [f"dc Vsweep {low:.5f} {high:.5f} {FINE_STEP}",
                      f"write window_{name}.raw v(sweep) v(vdd) v(dout)", "destroy"]
    if windows is not None:
        lines += ["ac dec 40 10meg 40g", "write frontend_ac.raw v(acpad) v(outp_ac) v(outn_ac)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def fine_window(sweep, dout, vdd, name):
    """FINE_STEP grid span around dout's first rise through vdd/2 on a coarse sweep over FINE_SPAN.

    The span runs from a coarse step below the coarse point under the rise to a
    coarse step above the point over it, as (lowest, highest) pad voltage.
    """
    sweep, dout = np.asarray(sweep, dtype=float), np.asarray(dout, dtype=float)
    if not (dout[0] < vdd / 2 < dout[-1]):
        raise BlockError(f"front end at the {name} code: dout does not rise through vdd/2 over the sweep")
    rise = crossing(sweep, dout, vdd / 2, "rising", sweep[0])
    below = float(sweep[np.flatnonzero(sweep <= rise)[-1]])
    grid = round((below - FINE_SPAN[0]) / FINE_STEP)
    if abs(FINE_SPAN[0] + grid * FINE_STEP - below) > 0.01 * FINE_STEP:
        raise BlockError(f"coarse sweep point {below:.6f} V lies off the fine sweep's grid")
    coarse = round(SWEEP_STEP / FINE_STEP)
    return FINE_SPAN[0] + (grid - coarse) * FINE_STEP, FINE_SPAN[0] + (grid + 2 * coarse) * FINE_STEP


def sweep_codes_for(code):
    return {"found": code, "above": min(code + 1, CODES - 1) if code < CODES - 1 else code - 1,
            "lowest": 0, "highest": CODES - 1}


def moved_codes(code):
    """The clock lane's codes MOVE below and above the code found, kept inside the trim."""
    return max(code - MOVE, 0), min(code + MOVE, CODES - 1)


# ------------------------------------------------------------------------------
# Roots deck: one pad waveform into a tree root and into a replica root
# ------------------------------------------------------------------------------
ROOTS_STOP = 5.0e-9


def roots_deck(header, cells, code):
    """Two front ends on copies of one 1010 pad waveform, one into the clock tree, one into a replica."""
    lines = ["converter into the tree root and into a replica root", header, spice.KLU, STEPPED, cells,
             includes(),
             "Vvdd    vdd    0 {vdd}", f"Vvdrvup vdrvup 0 {{vdrv-{TIER_DROP}}}",
             f"Vsrc    src    0 {edge_pwl(clock_edges()[clock_edges() < ROOTS_STOP - 0.5e-9], 0).replace('{vdd}', '{vdrv}')}"]
    for name in ("tree", "replica"):
        lines += [f"XRchan_{name} src pad_{name} Rparasitic r=400",
                  f"XCchan_{name} pad_{name} 0 cparasitic c=300f",
                  f"Xfe_{name} pad_{name} vdd vdrvup 0 0 {trim_bits(code)} "
                  f"outp_{name} outn_{name} dout_{name} rx_frontend"]
    leaves = " ".join(f"leaf{k}" for k in range(9))
    resets = " ".join(f"rstl{k}" for k in range(9))
    lines.append("* divider release held, so the retime flops only load the root")
    lines.append(f"Xtree dout_tree 0 {leaves} {resets} vdd 0 rx_clock_tree")
    lines += [f"Xleafload{k} leaf{k} vdd 0 rx_leafload" for k in range(9) if k != D3_LEAF]
    lines += lane_leaf(f"leaf{D3_LEAF}")
    lines.append("Xrep dout_replica rise fall vdd 0 rx_replica")
    lines += gate_load("drise", "rise", "0.6u", "1.6u") + gate_load("dfall", "fall", "0.6u", "1.6u")
    lines.append(".save v(pad_tree) v(pad_replica) v(dout_tree) v(dout_replica) v(clkl) v(clkf) "
                 "v(rise) v(fall) v(vdd)")
    lines.append(f".tran {MAX_STEP:.1e} {ROOTS_STOP:.4e} 0 {MAX_STEP:.1e}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def measure_roots(data, threshold, vdd):
    """Converter into each root, tree to both samplers' clocks, replica to both data pins.

    Pad at the threshold to dout, and dout to the next crossing of each pin (the
    tree and the replica's rising output invert), both edges, averaged over the
    settled cycles.
    """
    t = data.scale
    vector = lambda name: rawfile.vector(data, f"v({name})")
    outputs = {"tree": [("tree", "clkl", True), ("tree_late", "clkf", False)],
               "replica": [("replica", "rise", True), ("replica_late", "fall", False)]}
    delays = {}
    for root, pins in outputs.items():
        pad, dout = vector(f"pad_{root}"), vector(f"dout_{root}")
        for index, source in enumerate(clock_edges()):
            if source < SETTLED or source > ROOTS_STOP - 1.0e-9:
                continue
            direction = "rise" if index % 2 == 0 else "fall"
            sense = "rising" if direction == "rise" else "falling"
            other = "falling" if direction == "rise" else "rising"
            pad_time = crossing(t, pad, threshold, sense, source - 50e-12, source + UI)
            dout_time = crossing(t, dout, vdd / 2, sense, pad_time - 50e-12)
            delays.setdefault(f"converter_{root}_root_{direction}_ps", []).append(dout_time - pad_time)
            for name, pin, inverted in pins:
                when = crossing(t, vector(pin), vdd / 2, other if inverted else sense, dout_time)
                delays.setdefault(f"{name}_{direction}_ps", []).append(when - dout_time)
    if len(delays) != 12 or min(len(values) for values in delays.values()) < 2:
        raise BlockError("roots deck: fewer than two settled edges of each kind")
    return {name: float(np.mean(values)) * 1e12 for name, values in delays.items()}


# ------------------------------------------------------------------------------
# Flop deck: sampler setup and hold, as the lane bench runs it
# ------------------------------------------------------------------------------
FLOP_FIGURES = {"flop_setup_rise_ps": "setup_rise_ps", "flop_setup_fall_ps": "setup_fall_ps",
                "flop_hold_rise_ps":  "hold_rise_ps",  "flop_hold_fall_ps":  "hold_fall_ps",
                "flop_setup_ps":      "flop_setup_ps", "flop_hold_ps":       "flop_hold_ps"}


def flop_timing(header, cells, folder):
    body = (ROOT / "benches/blocks/rx_flop_setup.sp").read_text()
    # the leaves come from the cell netlist, as signoff gives it
    body = re.sub(r"^\s*\.include\s+\S*circuits/\S+\s*$", "", body, flags=re.M | re.I)
    log = spice.run(spice.with_header(body, header + cells + "\n"), folder, "flop")
    return flop_figures(log)


def flop_figures(log):
    """Setup and hold of each data edge at the sampler's pin, and the worse edge's of each."""
    return {name: printed(log, printed_name, "flop bench") for name, printed_name in FLOP_FIGURES.items()}


def printed(log, name, bench):
    match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
    if not match:
        raise BlockError(f"{bench} printed no {name}")
    return float(match.group(1))


# ------------------------------------------------------------------------------
# Measurement of the runs
# ------------------------------------------------------------------------------
def crossing(t, v, level, direction, after, before=None):
    """First crossing of level in the given direction after a time, linearly interpolated."""
    window = (t >= after) & (t <= (before if before is not None else t[-1]))
    index = np.flatnonzero(window)
    if index.size < 2:
        raise BlockError(f"no samples between {after:.4g} s and {before} s")
    tw, vw = t[index], v[index]
    above = vw >= level
    hits = np.flatnonzero(~above[:-1] & above[1:]) if direction == "rising" else \
        np.flatnonzero(above[:-1] & ~above[1:])
    if hits.size == 0:
        raise BlockError(f"no {direction} crossing of {level:.4g} V after {after * 1e9:.3f} ns")
    k = hits[0]
    return tw[k] + (level - vw[k]) * (tw[k + 1] - tw[k]) / (vw[k + 1] - vw[k])


def cal_decisions(log):
    """Cal-mode dout of every code from the calibration deck's log (True is high).

    A code whose threshold lands within the converter's linear range of the cal
    input leaves dout between the rails; it is read against vdd/2, as a
    synchroniser would settle either way. Steps are far wider than that range, so
    two such codes mean a broken comparator.
    """
    found = re.findall(r"^cal_dout\s+(\d+)\s+(\S+)\s+(\S+)\s*$", log, re.M)
    if len(found) != CODES or sorted(int(code) for code, _, _ in found) != list(range(CODES)):
        raise BlockError(f"calibration deck printed {len(found)} codes, {CODES} expected")
    high, between = [None] * CODES, []
    for code, level, supply in found:
        level, supply = float(level), float(supply)
        if 0.2 * supply < level < 0.8 * supply:
            between.append(f"{code} ({level:.3f} V)")
        high[int(code)] = level > supply / 2
    if len(between) > 1:
        raise BlockError(f"cal-mode dout is no logic level at codes {', '.join(between)}")
    return high


def search(high):
    """The logic's search on the comparator's decisions: (code, calibration failed)."""
    return frontend.binary_search(high)


def settled_level(t, v, when, swing, name):
    """Level just before an edge, which must have settled within 0.5 % of the swing."""
    level = np.interp(when, t, v)
    earlier = np.interp(when - 0.3e-9, t, v)
    if abs(level - earlier) > 0.005 * abs(swing):
        raise BlockError(f"{name} still moves by {abs(level - earlier) * 1e3:.2f} mV before its edge")
    return level


def responses(t, v, swing, name):
    """Level before each victim edge and the responses to the rising and falling source edges (mV)."""
    tau = np.arange(-BEFORE, WINDOW, GRID)
    low = settled_level(t, v, T_RISE - BEFORE, swing, name)
    high = settled_level(t, v, T_FALL - BEFORE, swing, name)
    rise = np.interp(T_RISE + tau, t, v) - low
    fall = np.interp(T_FALL + tau, t, v) - high
    return low * 1e3, high * 1e3, rise * 1e3, fall * 1e3


def measure_link(data, threshold, vdd):
    """Figures of the link deck: far-pad responses, converter, tree and replica delays, clock lane."""
    t = data.scale
    vector = lambda name: rawfile.vector(data, f"v({name})")
    half = vdd / 2
    figures = {}

    # Victim and coupling responses at the far pads, and at the victim's amplifier output
    for row, suffix in (("s", ""), ("l", "_long")):
        far = vector(f"far_{row}_d3")
        swing = np.interp(T_FALL - BEFORE, t, far) - np.interp(T_RISE - BEFORE, t, far)
        if swing < 0.05:
            raise BlockError(f"row {row}: the far pad swings only {swing * 1e3:.1f} mV")
        low, high, rise, fall = responses(t, far, swing, f"far pad of d3, row {row}")
        figures.update({f"far_low_mv{suffix}": low, f"far_high_mv{suffix}": high,
                        f"victim_rise_mv{suffix}": rise, f"victim_fall_mv{suffix}": fall})
        for lane in ("d2", "c"):
            _, _, rise, fall = responses(t, vector(f"far_{row}_{lane}"), swing, f"far pad of {lane}, row {row}")
            figures[f"coupling_{lane}_rise_mv{suffix}"] = rise
            figures[f"coupling_{lane}_fall_mv{suffix}"] = fall
        amp = vector(f"outp_{row}_d3") - vector(f"outn_{row}_d3")
        amp_swing = np.interp(T_FALL - BEFORE, t, amp) - np.interp(T_RISE - BEFORE, t, amp)
        low, high, rise, fall = responses(t, amp, amp_swing, f"amplifier output of d3, row {row}")
        figures.update({f"amp_low_mv{suffix}": low, f"amp_high_mv{suffix}": high,
                        f"amp_rise_mv{suffix}": rise, f"amp_fall_mv{suffix}": fall})

    # Driver swing at the near pad
    near = vector("near_s_d3")
    figures["pad_swing_mv"] = (np.interp(T_FALL - BEFORE, t, near) - np.interp(T_RISE - BEFORE, t, near)) * 1e3

    # Data lane: pad at the threshold to dout, source to dout
    far, dout = vector("far_s_d3"), vector("dout_s_d3")
    for direction, source in (("rise", T_RISE), ("fall", T_FALL)):
        sense = "rising" if direction == "rise" else "falling"
        pad_time = crossing(t, far, threshold, sense, source - BEFORE)
        dout_time = crossing(t, dout, half, sense, pad_time - 50e-12)
        figures[f"fe_data_{direction}_ps"] = (dout_time - pad_time) * 1e12
        figures[f"path_{direction}_ps"] = (dout_time - source) * 1e12

    # Clock lane on 1010: crossing, slope, converter
    mid = (figures["far_low_mv"] + figures["far_high_mv"]) / 2e3
    far, dout = vector("far_c_c"), vector("dout_c_c")
    sums = {key: [] for key in ("cross_rise", "cross_fall", "slope_rise", "slope_fall", "fe_rise", "fe_fall")}
    edges = clock_edges()
    for index, source in enumerate(edges):
        if source < SETTLED or source > T_STOP - 1.2e-9:
            continue
        direction = "rise" if index % 2 == 0 else "fall"
        sense = "rising" if direction == "rise" else "falling"
        middle = crossing(t, far, mid, sense, source - 50e-12, source + UI)
        slope = (np.interp(middle + 5e-12, t, far) - np.interp(middle - 5e-12, t, far)) / 10e-12
        pad_time = crossing(t, far, threshold, sense, source - 50e-12, source + UI)
        dout_time = crossing(t, dout, half, sense, pad_time - 50e-12)
        sums[f"cross_{direction}"].append(middle - source)
        sums[f"slope_{direction}"].append(abs(slope))
        sums[f"fe_{direction}"].append(dout_time - pad_time)
    for key, values in sums.items():
        if len(values) < 2:
            raise BlockError(f"clock lane: {len(values)} settled edges for {key}")
    for direction in ("rise", "fall"):
        figures[f"clock_cross_{direction}_ps"] = np.mean(sums[f"cross_{direction}"]) * 1e12
        figures[f"clock_slope_{direction}_mv_per_ps"] = np.mean(sums[f"slope_{direction}"]) * 1e-9
        figures[f"fe_clock_{direction}_ps"] = np.mean(sums[f"fe_{direction}"]) * 1e12
    return figures


def measure_edge_slopes(data, change_mv, vdd):
    """Clock lane's edge slope referred to the pad where the converter decides, per direction.

    The clock rows with the clock lane's code moved down and up differ only in its
    threshold, by change_mv. Each dout edge moves by the threshold change over this
    slope, which is slower than the pad's: the amplifier's pole and the converter's
    input pair both slow the edge before the decision.
    """
    t = data.scale
    if not change_mv > 0:
        raise BlockError(f"the raised code's threshold is {change_mv:.3f} mV above the lowered one's")
    lowered, raised = rawfile.vector(data, "v(dout_cl_c)"), rawfile.vector(data, "v(dout_ch_c)")
    figures = {}
    for direction, sense in (("rise", "rising"), ("fall", "falling")):
        shifts = []
        for index, source in enumerate(clock_edges()):
            if (index % 2 == 0) != (direction == "rise") or source < SETTLED or source > T_STOP - 1.2e-9:
                continue
            low_time = crossing(t, lowered, vdd / 2, sense, source)
            high_time = crossing(t, raised, vdd / 2, sense, source)
            if max(low_time, high_time) > source + 2 * UI:
                raise BlockError(f"clock rows: a {sense} dout edge later than two unit intervals after its source")
            shifts.append(high_time - low_time)
        if len(shifts) < 2:
            raise BlockError(f"clock rows: {len(shifts)} settled {sense} edges")
        figures[f"clock_edge_slope_{direction}_mv_per_ps"] = edge_slope(change_mv, float(np.mean(shifts)) * 1e12,
                                                                         direction)
    return figures


def edge_slope(change_mv, shift_ps, direction):
    """Slope (mV/ps) that moved an edge by shift_ps for a threshold raised by change_mv.

    A raised threshold delays rising edges and advances falling ones; an edge that
    moved the other way, or not at all, is refused.
    """
    later = shift_ps if direction == "rise" else -shift_ps
    if change_mv <= 0 or not later > 0:
        raise BlockError(f"a threshold raised by {change_mv:.3f} mV moved the {direction} edges by "
                         f"{shift_ps:+.3f} ps, against its sense")
    return change_mv / later


def measure_frontend(dc, windows, ac):
    """Thresholds at four codes, transfer at the found code, gain and bandwidth.

    windows holds each code's sweep over its window, by the names of
    sweep_codes_for.
    """
    figures = {}
    for name in sweep_codes_for(0):
        if name not in windows:
            raise BlockError(f"front end: no window sweep at the {name} code")
        sweep, dout = rawfile.vector(windows[name], "v(sweep)"), rawfile.vector(windows[name], "v(dout)")
        vdd = rawfile.vector(windows[name], "v(vdd)")[0]
        if not (dout[0] < vdd / 2 < dout[-1]):
            raise BlockError(f"front end at the {name} code: dout does not rise through vdd/2 over its window")
        figures[f"threshold_{name}_mv"] = crossing(sweep, dout, vdd / 2, "rising", sweep[0]) * 1e3
    figures["transfer_pad_mv"] = rawfile.vector(dc, "v(sweep)") * 1e3
    figures["transfer_out_mv"] = (rawfile.vector(dc, "v(outp)") - rawfile.vector(dc, "v(outn)")) * 1e3

    frequency = np.real(ac.scale)
    gain = np.abs((rawfile.vector(ac, "v(outp_ac)") - rawfile.vector(ac, "v(outn_ac)"))
                  / rawfile.vector(ac, "v(acpad)"))
    below = np.flatnonzero(gain < gain[0] / np.sqrt(2))
    if below.size == 0:
        raise BlockError("front end: no -3 dB point below the ac sweep's end")
    k = below[0]
    corner = np.interp(gain[0] / np.sqrt(2), [gain[k], gain[k - 1]], [frequency[k], frequency[k - 1]])
    figures["gain"] = float(gain[0])
    figures["bandwidth_ghz"] = float(corner) / 1e9
    return figures


# ------------------------------------------------------------------------------
# Characterisation at one corner
# ------------------------------------------------------------------------------
def cpu_seconds():
    """CPU seconds of finished child processes (ngspice runs)."""
    usage = os.times()
    return usage.children_user + usage.children_system


def characterise(header, cells, folder, model=True):
    """Named figures of the block runs at the corner that header names.

    The trim code is the one the logic's search finds at the typical corner, as
    the lane uses it; the typical run takes the kit's typical header. Without
    model, only the search at typical and the sampler run: a lane at another
    unit interval than UI takes nothing else from the block runs.
    """
    check_cells(cells)
    folder = Path(folder)
    figures, cost = {"ui_ps": UI * 1e12, "grid_ps": GRID * 1e12, "before_ps": BEFORE * 1e12,
                     "tier_drop_mv": TIER_DROP * 1e3, "zero_code": ZERO_CODE}, {}

    def timed(name, action):
        before = cpu_seconds()
        result = action()
        cost[name] = cpu_seconds() - before
        return result

    # Trim: the search at typical, then the comparator's decisions at the corner
    typical = cal_decisions(timed("calibration at tt", lambda: spice.run(
        calibration_deck(spice.header("tt"), cells), folder / "typical", "calibration")))
    code, failed = search(typical)
    if failed:
        raise BlockError(f"the search at typical fails (ends at code {code})")
    if not model:
        figures.update({"code_typical": code, "cal_high_typical": typical})
        figures.update(timed("flop", lambda: flop_timing(header, cells, folder / "flop")))
        figures["cpu_seconds"] = cost
        return figures
    high = cal_decisions(timed("calibration", lambda: spice.run(
        calibration_deck(header, cells), folder / "frontend", "calibration")))
    figures.update({"code_typical": code, "cal_high_typical": typical, "cal_high": high,
                    "code_corner": search(high)[0]})

    # Front end: thresholds, transfer, gain and bandwidth
    def windowed():
        spice.run(frontend_deck(header, cells, code), folder / "frontend", "frontend")
        windows = {}
        for name in sweep_codes_for(code):
            coarse = rawfile.read(folder / "frontend" / f"coarse_{name}.raw")
            windows[name] = fine_window(rawfile.vector(coarse, "v(sweep)"), rawfile.vector(coarse, "v(dout)"),
                                        rawfile.vector(coarse, "v(vdd)")[0], name)
        spice.run(frontend_deck(header, cells, code, windows), folder / "frontend", "windows")

    timed("front end", windowed)
    dc = rawfile.read(folder / "frontend" / "frontend_dc.raw")
    windows = {name: rawfile.read(folder / "frontend" / f"window_{name}.raw") for name in sweep_codes_for(code)}
    ac = rawfile.read(folder / "frontend" / "frontend_ac.raw")
    figures.update(measure_frontend(dc, windows, ac))
    vdd = float(rawfile.vector(dc, "v(vdd)")[0])
    vdrv_upper = float(rawfile.vector(dc, "v(vdrvup)")[0])
    figures.update({"vdd_v": vdd, "vdrv_v": vdrv_upper + TIER_DROP, "vref_mv": vdrv_upper / 2 * 1e3})
    figures.update(trim_figures(figures))

    # Link: driver, channel rows and front ends
    timed("link", lambda: spice.run(link_deck(header, cells, code), folder / "link", "link", raw="link.raw"))
    data = rawfile.read(folder / "link" / "link.raw", "tran")
    figures.update(measure_link(data, figures["threshold_found_mv"] / 1e3, vdd))
    lowered, raised = moved_codes(code)
    figures.update(measure_edge_slopes(data, (raised - lowered) * figures["trim_step_mv"], vdd))

    # Converter delay by the run before each edge
    timed("runs", lambda: spice.run(runs_deck(header, cells, code), folder / "runs", "runs", raw="runs.raw"))
    data = rawfile.read(folder / "runs" / "runs.raw", "tran")
    figures.update(measure_runs(data, figures["threshold_found_mv"] / 1e3, vdd))

    # Converter into both roots from one pad waveform
    timed("roots", lambda: spice.run(roots_deck(header, cells, code), folder / "roots", "roots", raw="roots.raw"))
    data = rawfile.read(folder / "roots" / "roots.raw", "tran")
    figures.update(measure_roots(data, figures["threshold_found_mv"] / 1e3, vdd))

    # Sampler
    figures.update(timed("flop", lambda: flop_timing(header, cells, folder / "flop")))
    figures["cpu_seconds"] = cost
    return figures


def trim_figures(figures):
    """Trim step, and the offset at the zero code as the logic reads it in cal mode.

    The step is the threshold span over 31 codes with cal low. The cal-mode
    decisions bound the offset to one step: dout is high at code c while
    offset + (c - zero) * step < 0. Inside that bracket the offset is placed where
    the threshold with cal low puts it, less the half step that the front end adds
    with cal low; outside it, at the bracket's nearer end.
    """
    step = (figures["threshold_highest_mv"] - figures["threshold_lowest_mv"]) / (CODES - 1)
    if step <= 0:
        raise BlockError(f"trim step of {step:.3f} mV: a higher code must raise the threshold")
    high = figures["cal_high"]
    last_high = max((code for code in range(CODES) if high[code]), default=-1)
    if any(high[code] for code in range(last_high + 1, CODES)) or not all(high[: last_high + 1]):
        raise BlockError("cal-mode decisions do not change sign once over the codes")
    upper = -(last_high - ZERO_CODE) * step if last_high >= 0 else np.inf
    lower = -(last_high + 1 - ZERO_CODE) * step if last_high < CODES - 1 else -np.inf
    code = figures["code_typical"]
    from_threshold = figures["threshold_found_mv"] - figures["vref_mv"] - (code - ZERO_CODE) * step - step / 2
    inside = 0.01 * step
    offset = float(np.clip(from_threshold, lower + inside, upper - inside))
    return {"trim_step_mv": step, "offset_mv": offset, "offset_from_threshold_mv": from_threshold,
            "offset_bracket_mv": (lower, upper)}


# ------------------------------------------------------------------------------
# Parameters of the SystemVerilog model
# ------------------------------------------------------------------------------
def plusargs(figures, prediction):
    """Plusargs of the SystemVerilog model from the block figures and the link model.

    Every front end gets the same offset: the schematic has no mismatch. The
    settling of dout after a trim or cal change is not measured here, so the
    model keeps its nominal value.
    """
    average = lambda name: (figures[f"{name}_rise_ps"] + figures[f"{name}_fall_ps"]) / 2
    params = {
        "swing_mv":         figures["pad_swing_mv"],
        "path_delay_ps":    average("path"),
        "trim_step_mv":     figures["trim_step_mv"],
        "trim_zero_code":   figures["zero_code"],
        "tree_delay_ps":    average("tree"),
        "replica_delay_ps": average("replica"),
        "flop_setup_ps":    figures["flop_setup_ps"],
        "flop_hold_ps":     figures["flop_hold_ps"],
        "duty_error_ps":    prediction["duty_error_ps"],
        "pattern_ps":       prediction["pattern_ps"],
    }
    params.update({f"fe_offset_mv_{lane}": figures["offset_mv"] for lane in range(10)})
    return {name: float(value) for name, value in params.items()}
