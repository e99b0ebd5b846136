# ------------------------------------------------------------------------------
# skew.py    tree against replica delay from one converter edge
# ------------------------------------------------------------------------------
import argparse
import os
import re
import sys

import numpy as np

from sim import measure, rawfile, spice
from sim.blocks import D3_LEAF, gate_load
from sim.spice import ROOT, SimulationError

# ------------------------------------------------------------------------------
# Bench constants
# ------------------------------------------------------------------------------
PERIOD    = 1e-9                     # the tree's 1 GHz clock, also fed to the replica
EDGE      = 40e-12                   # source edges, 0 to 100 %
SOURCE_R  = 200                      # source impedance into each converter stand-in, Ohm
FIRST     = 0.3e-9                   # first source edge, rising
SETTLED   = 1.3e-9                   # edges after this are measured
STOP      = 4.0e-9
RELEASE   = 0.9e-9                   # divider's reset release, before the measured edges
MAX_STEP  = 5e-12

CELLS = ["rx_clkbuf", "rx_flop", "rx_latch", "rx_div2"]

UPPER_LEVELS = ["circuits/rx/rx_clock_tree.sp", "circuits/rx/rx_replica.sp",
                "circuits/rx/rx_leafload.sp"]

# The tree leaf at the samplers' clock pins and the replica's out_rise at the rise
# sampler's data pin
TREE_LEAF   = "clkl"
REPLICA_OUT = "drise"


class SkewError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------
def edges(t, v, level):
    """Crossings of level as (time, rising) pairs in time order."""
    rises = measure.crossings(t, v, level, "rising")
    falls = measure.crossings(t, v, level, "falling")
    times = np.concatenate([rises, falls])
    rising = np.concatenate([np.ones(rises.size, bool), np.zeros(falls.size, bool)])
    order = np.argsort(times, kind="stable")
    return times[order], rising[order]


def edge_delays(reference, output, start, end, inverted, missed=None):
    """Delays from each reference crossing in [start, end] to the output's next crossing.

    reference and output are (times, rising) pairs as edges() returns. The output's
    crossing must come before the reference's next one and, with inverted, run the
    other way. Returns the delays keyed 'rise' and 'fall' by the reference's edge.

    With missed, a list, a reference edge that no output crossing follows before the
    next one, or whose next output crossing runs the wrong way, is appended to it and
    left out instead of failing: a data pulse that a path swallows or delays past the
    next edge is a bit error, not a delay.
    """
    ref_times, ref_rising = (np.asarray(part) for part in reference)
    out_times, out_rising = (np.asarray(part) for part in output)
    if ref_times.size != ref_rising.size or out_times.size != out_rising.size:
        raise SkewError("crossing times and directions differ in length")
    if not (np.all(np.isfinite(ref_times)) and np.all(np.isfinite(out_times))):
        raise SkewError("crossing times hold NaN or infinite values")
    if np.any(np.diff(ref_times) <= 0) or np.any(np.diff(out_times) <= 0):
        raise SkewError("crossing times are not in order")

    delays = {"rise": [], "fall": []}
    for index, (when, rising) in enumerate(zip(ref_times, ref_rising)):
        if not start <= when <= end:
            continue
        following = ref_times[index + 1] if index + 1 < ref_times.size else np.inf
        after = np.flatnonzero(out_times > when)
        if after.size == 0 or out_times[after[0]] >= following:
            if missed is not None:
                missed.append(when)
                continue
            raise SkewError(f"no output crossing follows the reference edge at {when * 1e9:.4f} ns "
                            f"before the next one")
        if bool(out_rising[after[0]]) != (bool(rising) != inverted):
            if missed is not None:
                missed.append(when)
                continue
            raise SkewError(f"the output crossing after the reference edge at {when * 1e9:.4f} ns "
                            f"runs the wrong way")
        delays["rise" if rising else "fall"].append(out_times[after[0]] - when)
    for edge, values in delays.items():
        if not values:
            raise SkewError(f"no {edge} reference edge between {start * 1e9:.3f} and {end * 1e9:.3f} ns")
    return {edge: np.asarray(values) for edge, values in delays.items()}


def tree_minus_replica(tree, replica):
    """Mean tree delay minus mean replica delay per edge, and the one of larger magnitude.

    Returns (worse, {'rise': ..., 'fall': ...}) in the delays' unit.
    """
    each = {}
    for edge in ("rise", "fall"):
        if edge not in tree or edge not in replica:
            raise SkewError(f"no {edge} edge delays of the tree or the replica")
        values = [np.asarray(tree[edge], dtype=float), np.asarray(replica[edge], dtype=float)]
        if any(value.size == 0 for value in values):
            raise SkewError(f"no {edge} edge delays of the tree or the replica")
        if not all(np.all(np.isfinite(value)) for value in values):
            raise SkewError(f"{edge} edge delays hold NaN or infinite values")
        each[edge] = float(np.mean(values[0]) - np.mean(values[1]))
    worse = max(each.values(), key=abs)
    return worse, each


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def square_pwl(first, stop, period):
    points, level, when = [(0.0, "0")], "0", first
    while when + EDGE < stop:
        other = "{vdd}" if level == "0" else "0"
        points += [(when - EDGE / 2, level), (when + EDGE / 2, other)]
        level, when = other, when + period / 2
    return "pwl(" + " ".join(f"{t:.5e} {v}" for t, v in points) + ")"


def netlist_kind(cells, cell):
    """Whether a cell's netlist is its extraction (it holds capacitors) or its schematic."""
    match = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends\b", cells, re.M | re.S | re.I)
    if not match:
        raise SkewError(f"the cell netlist holds no {cell}")
    body = match.group(0).splitlines()[1:-1]
    return "extracted" if any(line[:1].lower() == "c" for line in body) else "schematic"


def lane_leaf(leaf):
    """d3's leaf, samplers and 500 MHz divider as rx_lane builds them, with the drawn leaves.

    The divider's reset is released before the measured edges. Its outputs carry
    the next divider's and the demux stages' clock pins, and the demux data
    inputs, not drawn yet, are the gates of their schematic's first stage.
    """
    lines = [f"XCleaf1 {leaf} 0 cparasitic c=4f",
             f"XRleaf  {leaf} clkl Rparasitic r=20.6",
             "XCleaf2 clkl 0 cparasitic c=4f",
             "Xclkf   clkl clkf vdd 0 rx_clkbuf m=1",
             "XNclkf  0 clkf 0 0 sg13_lv_nmos w=0.2u l=0.13u",
             "XPclkf  vdd clkf vdd vdd sg13_lv_pmos w=0.8u l=0.13u",
             "Xrise   drise clkl srise vdd 0 rx_flop",
             "Xfall   dfall clkf sfall vdd 0 rx_flop",
             "Xpol    srise seven vdd 0 rx_clkbuf m=1",
             "Xlatch  seven clkl even vdd 0 rx_latch",
             f"Vrstb   rstsrc 0 pwl(0 0 {RELEASE - EDGE / 2:.4e} 0 {RELEASE + EDGE / 2:.4e} {{vdd}})",
             f"Rrstb   rstsrc rstb {SOURCE_R}",
             "Xdiv2   clkl rstb c2 c2b vdd 0 rx_div2"]
    lines += gate_load("leaf", "clkl", "0.5u", "1.8u")
    lines += gate_load("c2", "c2", "1.2u", "2.4u") + gate_load("c2b", "c2b", "0.8u", "1.6u")
    lines += gate_load("even", "even", "1.0u", "0.8u") + gate_load("odd", "sfall", "1.0u", "0.8u")
    return lines


def skew_deck(header, cells):
    lines = ["tree and replica of rx_clkbuf from one converter edge", header, spice.KLU, cells]
    lines += [f".include {ROOT / path}" for path in UPPER_LEVELS] + [spice.stdcell_include()]
    lines += ["Vvdd vdd 0 {vdd}",
              f"Vsrc src 0 {square_pwl(FIRST, STOP, PERIOD)}"]

    # Each root behind its own copy of the front end's output inverter
    for name in ("tree", "rep"):
        lines += [f"Rs_{name} src in_{name} {SOURCE_R}",
                  f"XNd_{name} dout_{name} in_{name} 0 0 sg13_lv_nmos w=1.5u l=0.13u",
                  f"XPd_{name} dout_{name} in_{name} vdd vdd sg13_lv_pmos w=3u l=0.13u"]

    # Tree with d3's leaf as rx_lane builds it and the other leaves as in the lane
    leaves = " ".join(f"leaf{k}" for k in range(9))
    resets = " ".join(f"rstl{k}" for k in range(9))
    lines.append("* divider release held, so the retime flops only load the root")
    lines.append(f"Xtree dout_tree 0 {leaves} {resets} vdd 0 rx_clock_tree")
    lines += [f"Xleafload{k} leaf{k} vdd 0 rx_leafload" for k in range(9) if k != D3_LEAF]
    lines += lane_leaf(f"leaf{D3_LEAF}")
    lines.append("Xrep dout_rep drise dfall vdd 0 rx_replica")

    lines.append(f".save v(src) v(dout_tree) v(dout_rep) v({TREE_LEAF}) v({REPLICA_OUT}) v(vdd)")
    lines.append(f".tran {MAX_STEP:.1e} {STOP:.4e} 0 {MAX_STEP:.1e}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def measure_skew(data):
    """Tree and replica delays from the source edge and from each converter output.

    Edges are named by the converter output's direction. The source is inverted
    once to dout and three more times to either probe.
    """
    t = data.scale
    vdd = float(rawfile.vector(data, "v(vdd)")[0])
    crossing = {node: edges(t, rawfile.vector(data, f"v({node})"), vdd / 2)
                for node in ("src", "dout_tree", "dout_rep", TREE_LEAF, REPLICA_OUT)}
    end = t[-1] - PERIOD / 2
    rename = lambda delays: {"rise": delays["fall"], "fall": delays["rise"]}

    tree = rename(edge_delays(crossing["src"], crossing[TREE_LEAF], SETTLED, end, False))
    replica = rename(edge_delays(crossing["src"], crossing[REPLICA_OUT], SETTLED, end, False))
    tree_dout = edge_delays(crossing["dout_tree"], crossing[TREE_LEAF], SETTLED, end, True)
    replica_dout = edge_delays(crossing["dout_rep"], crossing[REPLICA_OUT], SETTLED, end, True)
    converter_tree = rename(edge_delays(crossing["src"], crossing["dout_tree"], SETTLED, end, True))
    converter_rep = rename(edge_delays(crossing["src"], crossing["dout_rep"], SETTLED, end, True))

    worse, each = tree_minus_replica(tree, replica)
    worse_dout, each_dout = tree_minus_replica(tree_dout, replica_dout)
    mean = lambda values: float(np.mean(values)) * 1e12
    figures = {"tree_replica_ps": worse * 1e12, "tree_replica_dout_ps": worse_dout * 1e12}
    for edge in ("rise", "fall"):
        figures.update({f"tree_replica_{edge}_ps": each[edge] * 1e12,
                        f"tree_replica_dout_{edge}_ps": each_dout[edge] * 1e12,
                        f"tree_{edge}_ps": mean(tree[edge]), f"replica_{edge}_ps": mean(replica[edge]),
                        f"converter_tree_{edge}_ps": mean(converter_tree[edge]),
                        f"converter_replica_{edge}_ps": mean(converter_rep[edge]),
                        f"edges_{edge}": len(tree[edge])})
    return figures


# ------------------------------------------------------------------------------
# TX clock pair: the I buffer against the Q buffer, each at its lane load
# ------------------------------------------------------------------------------
TX_CELLS        = ["tx_clkbuf", "tx_mux2", "tx_div2"]
TX_UPPER_LEVELS = ["circuits/tx/tx_clocks.sp", "circuits/tx/tx_clkload.sp"]
TX_CLOCK_R      = 100                # I and Q source impedance, Ohm, as the lane's
TX_I_FIRST      = 0.3e-9             # first rising I source edge
TX_Q_LAG        = PERIOD / 4         # Q 90 degrees behind I
TX_SETTLED      = 1.2e-9             # edges measured from here
TX_MEASURED     = 2 * PERIOD         # one 500 MHz period, two edges of each kind a buffer
TX_STOP         = TX_SETTLED + TX_MEASURED + 0.3e-9
TX_LANES        = 9                  # final muxes on I; the clock lane's one and dummies on Q
TX_ROW_WIRE     = "80f"              # about 400 um of row wire on each clock net
TX_DRIVER_IN    = ("1.2u", "2.4u")   # tx_driver's input inverter, each mux output's load

# 500 and 250 MHz mux clock pins of nine lanes as (clk pin net, clkb pin net, count)
TX_DIVIDED_LOADS = [("ck2b", "ck2", 18), ("ck4b", "ck4", 36)]

# Dividers' start state, ck2 and ck4 high as in the lane; the Q dummy starts as
# the 500 MHz divider does
TX_DIVIDER_STATES = {"xdiv1": (1, 1), "xdiv2": (1, 0), "xdivq": (1, 1)}


def tx_pulse_pwl(first, stop, invert):
    """1 GHz square wave with 40 ps source edges, first rising (falling, inverted) at first."""
    low, high = ("{vdd}", "0") if invert else ("0", "{vdd}")
    points, level, when = [(0.0, low)], low, first
    while when + EDGE < stop:
        other = high if level == low else low
        points += [(when - EDGE / 2, level), (when + EDGE / 2, other)]
        level, when = other, when + PERIOD / 2
    return "pwl(" + " ".join(f"{t:.5e} {v}" for t, v in points) + ")"


def tx_divider_ic(name, slave, master):
    level = lambda high: "{vdd}" if high else "0"
    return (f".ic v(xclocks.{name}.slave)={level(slave)} v(xclocks.{name}.slaveb)={level(not slave)} "
            f"v(xclocks.{name}.master)={level(master)} v(xclocks.{name}.masterb)={level(not master)}")


def tx_skew_deck(header, cells):
    lines = ["I and Q buffers of tx_clkbuf at their lane loads", header, spice.KLU, cells]
    lines += [f".include {ROOT / path}" for path in TX_UPPER_LEVELS]
    lines.append("Vvdd vdd 0 {vdd}")

    lines.append("* I and Q pairs, Q a quarter period behind, through the lane's source impedance")
    for name, first, invert in (("i", TX_I_FIRST, False), ("ib", TX_I_FIRST, True),
                                ("q", TX_I_FIRST + TX_Q_LAG, False), ("qb", TX_I_FIRST + TX_Q_LAG, True)):
        lines.append(f"Vs{name} s{name} 0 {tx_pulse_pwl(first, TX_STOP, invert)}")
        lines.append(f"Rs{name} s{name} in{name} {TX_CLOCK_R}")
    lines.append("Xclocks ini inib inq inqb ck1 ck1b ckq ckqb ck2 ck2b ck4 ck4b vdd 0 tx_clocks")

    # Each lane's final mux sends 1010, the pattern that turns its select stage at
    # every clock edge, as the clock lane's does. Alike instances on alike nets
    # stand as one instance of m.
    lines.append("* I: nine lanes' final muxes")
    lines.append(f"Xmux_i vdd 0 ck1 ck1b y_i vdd 0 tx_mux2 m={TX_LANES}")
    lines += [line + f" m={TX_LANES}" for line in gate_load("y_i", "y_i", *TX_DRIVER_IN)]
    lines.append("* Q: the clock lane's final mux, and dummies for the other eight with their inputs low")
    lines.append("Xmux_q vdd 0 ckq ckqb y_q vdd 0 tx_mux2")
    lines += gate_load("y_q", "y_q", *TX_DRIVER_IN)
    lines.append(f"Xmux_qd 0 0 ckq ckqb y_qd vdd 0 tx_mux2 m={TX_LANES - 1}")

    lines.append("* row wire, and the divided clocks' pins")
    for node in ("ck1", "ck1b", "ckq", "ckqb", "ck2", "ck2b", "ck4", "ck4b"):
        lines.append(f"Xwire_{node} {node} 0 cparasitic c={TX_ROW_WIRE}")
    for clk, clkb, count in TX_DIVIDED_LOADS:
        lines.append(f"Xload_{clk} {clk} {clkb} vdd 0 tx_clkload m={count}")
    lines += [tx_divider_ic(name, *state) for name, state in TX_DIVIDER_STATES.items()]

    lines.append(".save v(ini) v(inq) v(ck1) v(ckq) v(ck1b) v(ckqb) v(ck2) v(vdd) i(vvdd)")
    lines.append(f".tran {MAX_STEP:.1e} {TX_STOP:.4e} 0 {MAX_STEP:.1e}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def i_minus_q(i_delays, q_delays):
    """Mean I delay minus mean Q delay per input edge, and the one of larger magnitude.

    Returns (worse, {'rise': ..., 'fall': ...}) in the delays' unit.
    """
    each = {}
    for edge in ("rise", "fall"):
        values = [np.asarray(delays.get(edge, []), dtype=float) for delays in (i_delays, q_delays)]
        if any(value.size == 0 for value in values):
            raise SkewError(f"no {edge} edge delays of the I or the Q buffer")
        if not all(np.all(np.isfinite(value)) for value in values):
            raise SkewError(f"{edge} edge delays of the I or the Q buffer hold NaN or infinite values")
        each[edge] = float(np.mean(values[0]) - np.mean(values[1]))
    return max(each.values(), key=abs), each


def buffer_delays(t, vectors, vdd, start, end):
    """Delays ini to ck1, inq to ckq and to the complements, keyed by buffer and input edge."""
    crossing = {node: edges(t, vectors[node], vdd / 2) for node in ("ini", "inq", "ck1", "ckq", "ck1b", "ckqb")}
    return {"i": edge_delays(crossing["ini"], crossing["ck1"], start, end, False),
            "q": edge_delays(crossing["inq"], crossing["ckq"], start, end, False),
            "ib": edge_delays(crossing["ini"], crossing["ck1b"], start, end, True),
            "qb": edge_delays(crossing["inq"], crossing["ckqb"], start, end, True)}


def measure_tx_skew(data):
    """I minus Q buffer delay from each buffer's input to its output, worse input edge."""
    t = data.scale
    vdd = float(rawfile.vector(data, "v(vdd)")[0])
    vectors = {node: rawfile.vector(data, f"v({node})") for node in ("ini", "inq", "ck1", "ckq", "ck1b", "ckqb")}
    delays = buffer_delays(t, vectors, vdd, TX_SETTLED, TX_SETTLED + TX_MEASURED)
    worse, each = i_minus_q(delays["i"], delays["q"])
    worse_b, each_b = i_minus_q(delays["ib"], delays["qb"])
    mean = lambda values: float(np.mean(values)) * 1e12
    figures = {"iq_ps": worse * 1e12, "iq_complement_ps": worse_b * 1e12}
    for edge in ("rise", "fall"):
        figures.update({f"iq_{edge}_ps": each[edge] * 1e12, f"iq_complement_{edge}_ps": each_b[edge] * 1e12,
                        f"i_{edge}_ps": mean(delays["i"][edge]), f"q_{edge}_ps": mean(delays["q"][edge]),
                        f"edges_{edge}": len(delays["i"][edge])})
    return figures


def tx_main(args):
    corner, header, cells, folder = spice.bench_environment("skew_tx", TX_CELLS, args.corner, args.dir,
                                                            extracted=args.extracted)
    print(f"tx_clkbuf skew bench at {corner}, run folder {folder}")
    print("cells: " + ", ".join(f"{cell} {netlist_kind(cells, cell)}" for cell in TX_CELLS))

    started = os.times()
    spice.run(tx_skew_deck(header, cells), folder, "skew_tx", raw="skew_tx.raw")
    figures = measure_tx_skew(rawfile.read(folder / "skew_tx.raw", "tran"))
    finished = os.times()
    print(f"I on nine final muxes, the 500 MHz divider and row wire; Q on the clock lane's mux, eight dummy "
          f"muxes, the dummy divider and row wire; {figures['edges_rise']} rising and {figures['edges_fall']} "
          f"falling input edges from {TX_SETTLED * 1e9:.1f} ns")
    for edge in ("rise", "fall"):
        print(f"input {edge}: I {figures[f'i_{edge}_ps']:.2f} ps, Q {figures[f'q_{edge}_ps']:.2f} ps; "
              f"complement outputs I minus Q {figures[f'iq_complement_{edge}_ps']:+.2f} ps")
    print(f"iq_rise_ps = {figures['iq_rise_ps']:.3f}")
    print(f"iq_fall_ps = {figures['iq_fall_ps']:.3f}")
    # The row is judged on the magnitude; the sign stays beside it
    print(f"iq_signed_ps = {figures['iq_ps']:.3f}")
    print(f"iq_ps = {abs(figures['iq_ps']):.3f}")
    print(f"cpu_s = {finished.children_user + finished.children_system - started.children_user - started.children_system:.1f}")
    return 0


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Tree minus replica delay of rx_clkbuf, or I minus Q delay of tx_clkbuf, at one corner")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--dir", default=None)
    parser.add_argument("--extracted", action="store_true",
                        help="outside signoff, simulate the drawn cells' extractions (make extract)")
    parser.add_argument("--cell", choices=["rx_clkbuf", "tx_clkbuf"], default="rx_clkbuf")
    args = parser.parse_args(argv)
    if args.cell == "tx_clkbuf":
        return tx_main(args)
    corner, header, cells, folder = spice.bench_environment("skew", CELLS, args.corner, args.dir,
                                                            extracted=args.extracted)
    print(f"skew bench at {corner}, run folder {folder}")
    print("cells: " + ", ".join(f"{cell} {netlist_kind(cells, cell)}" for cell in CELLS))

    spice.run(skew_deck(header, cells), folder, "skew", raw="skew.raw")
    figures = measure_skew(rawfile.read(folder / "skew.raw", "tran"))
    print(f"tree and replica from one source edge through two copies of the converter's output inverter, "
          f"{figures['edges_rise']} rising and {figures['edges_fall']} falling converter edges")
    for edge in ("rise", "fall"):
        print(f"dout {edge}: converter {figures[f'converter_tree_{edge}_ps']:.2f} ps into the tree root and "
              f"{figures[f'converter_replica_{edge}_ps']:.2f} ps into the replica; source to leaf "
              f"{figures[f'tree_{edge}_ps']:.2f} ps, to out_rise {figures[f'replica_{edge}_ps']:.2f} ps; "
              f"from dout {figures[f'tree_replica_dout_{edge}_ps']:+.2f} ps")
    print(f"tree_replica_rise_ps = {figures['tree_replica_rise_ps']:.3f}")
    print(f"tree_replica_fall_ps = {figures['tree_replica_fall_ps']:.3f}")
    # The row is judged on the magnitude; the sign stays beside it
    print(f"tree_replica_signed_ps = {figures['tree_replica_ps']:.3f}")
    print(f"tree_replica_ps = {abs(figures['tree_replica_ps']):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SkewError, SimulationError, measure.MeasurementError, rawfile.RawFileError) as error:
        print(f"skew bench failed: {error}", file=sys.stderr)
        sys.exit(1)
