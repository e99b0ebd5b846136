# ------------------------------------------------------------------------------
# lane.py    transistor lane bench: PRBS7 through the channel
# ------------------------------------------------------------------------------
import argparse
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from sim import bitorder, measure, plotting, rawfile, spice
from sim.spice import ROOT, SimulationError

# ------------------------------------------------------------------------------
# Bench constants
# ------------------------------------------------------------------------------
UI         = 500e-12
PERIOD     = 2 * UI                  # 1 GHz half-rate clock
WORD_TIME  = bitorder.WORD * UI      # 4 ns, one 250 MHz period
EDGE       = 40e-12                  # bench clock and data edges
CLOCK_R    = 100                     # bench clock source impedance, Ohm
DATA_R     = 200                     # bench data source impedance, Ohm
WARMUP     = 40                      # bits dropped before comparison
COMPARED   = 128                     # bits compared, at least one PRBS7 period
RECEIVED_WORDS = (WARMUP + COMPARED) // bitorder.WORD
SEEDS      = {"d3": 0x7F, "d2": 0x35, "d4": 0x5A}
MAX_STEP   = 5e-12                   # largest time step

LEAF_CELLS = ["tx_clkbuf", "tx_div2", "tx_mux2", "tx_driver",
              "rx_frontend", "rx_clkbuf", "rx_flop", "rx_latch", "rx_demux2", "rx_div2"]

UPPER_LEVELS = ["circuits/tx/tx_clocks.sp", "circuits/tx/tx_clkload.sp",
                "circuits/tx/tx_serializer.sp", "circuits/tx/tx_clock_lane.sp",
                "circuits/channel/tsv_path.sp",
                "circuits/rx/rx_clock_tree.sp", "circuits/rx/rx_leafload.sp",
                "circuits/rx/rx_replica.sp", "circuits/rx/rx_lane.sp"]

# Other lanes' mux clock pins on the shared TX clocks, as (clk pin net, clkb pin
# net, count): I drives nine final muxes, Q one and dummies equal to I's, 500 MHz
# eighteen muxes and 250 MHz thirty-six. d3's tree and the clock lane are real.
TX_LOADS   = [("ck1", "ck1b", 8), ("ckq", "ckqb", 8), ("ck2b", "ck2", 16), ("ck4b", "ck4", 32)]
ROW_WIRE_F = 400 * 0.2e-15           # about 400 um of row wire per shared clock


class LaneError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------
def environment(corner_option, folder_option):
    """Header, cell netlist and run folder: from signoff, or built for a standalone run."""
    corner = os.environ.get("SIGNOFF_CORNER") or corner_option or "tt"
    if os.environ.get("SIGNOFF_HEADER"):
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        header = spice.header(corner)
        cells = "\n".join((ROOT / leaf_path(cell)).read_text() for cell in LEAF_CELLS)
        folder = Path(folder_option or ROOT / "build" / "lane" / corner)
        vdd = spice.CORNERS[corner]["vdd"]
    missing = [cell for cell in LEAF_CELLS if not re.search(rf"^\.subckt\s+{cell}\b", cells, re.M | re.I)]
    if missing:
        raise LaneError(f"cell netlist lacks {', '.join(missing)}")
    folder.mkdir(parents=True, exist_ok=True)
    return corner, header, cells, folder, vdd


def leaf_path(cell):
    side = "tx" if cell.startswith("tx_") else "rx"
    return Path("circuits") / side / f"{cell}.sp"


def includes():
    return "".join(f".include {ROOT / path}\n" for path in UPPER_LEVELS)


# ------------------------------------------------------------------------------
# Trim codes at typical: the calibration's 5-step search on the front end
# ------------------------------------------------------------------------------
def trim_codes(cells, folder):
    """Cal-mode comparator output for all 32 codes at typical, then the 5-step search."""
    lines = ["front end trim sweep, cal mode, typical", spice.header("tt"), cells,
             "Vvdd  vdd  0 {vdd}", "Vvdrv vdrv 0 {vdrv}", "Vcal  cal  0 {vdd}",
             "Vhi   hi   0 {vdd}"]
    for code in range(32):
        lines.append(f"Rpad{code} pad{code} 0 400")
        lines.append(f"Xfe{code} pad{code} vdd vdrv 0 cal {trim_bits(code)} outp{code} outn{code} dout{code} rx_frontend")
        lines.append(f"Cload{code} dout{code} 0 20f")
    lines += [".control", "op"] + [f"print v(dout{code})" for code in range(32)] + [".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", folder, "trim")
    vdd = spice.CORNERS["tt"]["vdd"]
    high = []
    for code in range(32):
        match = re.search(rf"^v\(dout{code}\)\s*=\s*([-+0-9.eE]+)", log, re.M)
        if not match:
            raise LaneError(f"trim sweep printed no v(dout{code})")
        value = float(match.group(1))
        if 0.2 * vdd < value < 0.8 * vdd:
            raise LaneError(f"trim sweep: dout{code} = {value:.3f} V is no logic level")
        high.append(value > vdd / 2)
    return binary_search(high)


def binary_search(high):
    """5-step search from the MSB: a bit is kept while dout stays high, since a higher code lowers the offset."""
    code = 0
    for bit in range(4, -1, -1):
        trial = code | 1 << bit
        if high[trial]:
            code = trial
    return code


def trim_bits(code):
    return " ".join("hi" if code >> bit & 1 else "0" for bit in range(4, -1, -1))


# ------------------------------------------------------------------------------
# Block run: sampler setup and hold at the corner
# ------------------------------------------------------------------------------
def flop_timing(header, cells, folder):
    body = (ROOT / "benches/blocks/rx_flop_setup.sp").read_text()
    # the leaves come from the cell netlist, as signoff gives it
    body = re.sub(r"^\s*\.include\s+\S*circuits/\S+\s*$", "", body, flags=re.M | re.I)
    log = spice.run(spice.with_header(body, header + cells + "\n"), folder, "flop")
    figures = {}
    for name in ("flop_setup_ps", "flop_hold_ps"):
        match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.M)
        if not match:
            raise LaneError(f"flop bench printed no {name}")
        figures[name] = float(match.group(1)) * 1e-12
    return figures["flop_setup_ps"], figures["flop_hold_ps"]


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------
def pwl(points):
    return "pwl(" + " ".join(f"{t:.5e} {v}" for t, v in points) + ")"


def clock_pwl(first_rise, stop, invert=False):
    """1 GHz square wave with bench edges, first rising edge at first_rise."""
    high, low = ("0", "{vdd}") if invert else ("{vdd}", "0")
    points = [(0.0, low)]
    t, level = first_rise, low
    while t < stop:
        other = high if level == low else low
        points += [(t, level), (t + EDGE, other)]
        level = other
        t += PERIOD / 2
    return pwl(points)


def data_pwl(bits, first_launch, step):
    """NRZ bits with bench edges; bit k is launched at first_launch + k * step."""
    level = lambda bit: "{vdd}" if bit else "0"
    points = [(0.0, level(bits[0]))]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            t = first_launch + index * step
            points += [(t, level(bits[index - 1])), (t + EDGE, level(bits[index]))]
    return pwl(points)


def lane_plan():
    """Bits of every lane and the run's stop time."""
    words = RECEIVED_WORDS + PIPELINE_WORDS
    serial = {lane: measure.prbs7(words * bitorder.WORD, seed) for lane, seed in SEEDS.items()}
    return {
        "serial": serial,
        "tree": bitorder.to_tree_inputs(list(serial["d3"])),
        "stop": T_RSTB + (RECEIVED_WORDS + 2) * WORD_TIME + UI,
    }


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
SUPPLIES = [
    # source    rail    share   group
    ("txclk",   "vdd",  1 / 8,  "shared TX clock buffers and dividers"),
    ("ser",     "vdd",  1,      "8:1 serializer"),
    ("pre",     "vdd",  1,      "predriver"),
    ("drv",     "vdrv", 1,      "driver rail"),
    ("fe",      "vdd",  1,      "front end"),
    ("feref",   "vdrv", 1,      "front-end reference"),
    ("rx",      "vdd",  1,      "replica, samplers, demux and dividers"),
    ("ctx",     "vdd",  1 / 8,  "clock lane mux and predriver"),
    ("cdrv",    "vdrv", 1 / 8,  "clock lane driver rail"),
    ("cfe",     "vdd",  1 / 8,  "clock lane front end"),
    ("cferef",  "vdrv", 1 / 8,  "clock lane reference"),
    ("tree",    "vdd",  1 / 8,  "clock tree"),
]

# Samplers' data and clock pins inside rx_lane
PROBES = {
    "rise_d":   "xrx.drise",
    "rise_clk": "xrx.clkl",
    "fall_d":   "xrx.dfall",
    "fall_clk": "xrx.clkf",
    "final_a":  "xser.m2a",
    "final_b":  "xser.m2b",
}

# Retiming latch and demux inputs inside rx_lane: (name, data, clocks that take
# it, unit interval of the data there). Each demux stage takes its input on the
# rising edges of clk and of clkb.
DEMUX_INPUTS = [
    ("latch",      "xrx.seven", ["xrx.clkl"],            2 * UI),
    ("demux_even", "xrx.even",  ["xrx.c2", "xrx.c2b"],   2 * UI),
    ("demux_odd",  "xrx.sfall", ["xrx.c2", "xrx.c2b"],   2 * UI),
    ("demux_e0",   "xrx.e0",    ["xrx.c4", "xrx.c4b"],   4 * UI),
    ("demux_e1",   "xrx.e1",    ["xrx.c4", "xrx.c4b"],   4 * UI),
    ("demux_o0",   "xrx.o0",    ["xrx.c4", "xrx.c4b"],   4 * UI),
    ("demux_o1",   "xrx.o1",    ["xrx.c4", "xrx.c4b"],   4 * UI),
]

SAVED = ["v(outp_d3)", "v(outn_d3)", "v(rx_ck4)", "v(ck1)", "v(ck4)", "v(leaf4)", "v(dout_c)",
         "v(dout_d3)", "v(near_d3)", "v(far_d3)", "v(near_c)", "v(far_c)"]


def lane_deck(header, cells, codes, plan):
    lines = ["towstack lane: d3 and the clock lane through the channel", header, cells, includes()]
    stop = plan["stop"]

    lines.append("* supplies, one source a counted group")
    for name, rail, _, _ in SUPPLIES:
        lines.append(f"V{name} {rail}_{name} 0 {{{rail}}}")
    lines += ["Vvdd vdd 0 {vdd}", "Vvdrv vdrv 0 {vdrv}", "Vhi hi 0 {vdd}"]

    lines.append("* bench 1 GHz I and Q")
    for name, first, invert in (("i", I_FIRST_RISE, False), ("ib", I_FIRST_RISE, True),
                                ("q", I_FIRST_RISE + UI / 2, False), ("qb", I_FIRST_RISE + UI / 2, True)):
        lines.append(f"Vs{name} s{name} 0 {clock_pwl(first, stop, invert)}")
        lines.append(f"Rs{name} s{name} in{name} {CLOCK_R}")

    lines.append("* shared TX clocks with the other lanes' clock pins and row wire")
    lines.append("Xclocks ini inib inq inqb ck1 ck1b ckq ckqb ck2 ck2b ck4 ck4b vdd_txclk 0 tx_clocks")
    for clk, clkb, count in TX_LOADS:
        lines.append(f"Xload_{clk} {clk} {clkb} vdd_txclk 0 tx_clkload m={count}")
        lines.append(f"Xwire_{clk} {clk} 0 cparasitic c={ROW_WIRE_F:.3e}")
        lines.append(f"Xwire_{clkb} {clkb} 0 cparasitic c={ROW_WIRE_F:.3e}")
    lines += TX_START_STATE

    lines.append("* d3 tree inputs standing in for the RTL serializer")
    launch = I_FIRST_RISE + CK4_FIRST_RISE + LAUNCH_AFTER_CK4
    for name, stream in plan["tree"].items():
        lines.append(f"Vtree_{name} stree_{name} 0 {data_pwl(stream, launch, WORD_TIME)}")
        lines.append(f"Rtree_{name} stree_{name} t_{name} {DATA_R}")
    inputs = " ".join(f"t_{name}" for name in bitorder.TX_INPUT)
    lines.append(f"Xser {inputs} ck1 ck1b ck2 ck2b ck4 ck4b ser_d3 vdd_ser 0 tx_serializer")
    lines.append("Xdrv_d3 ser_d3 near_d3 vdd_pre vdrv_drv 0 tx_driver")

    lines.append("* aggressors on their own drivers")
    for lane in ("d2", "d4"):
        lines.append(f"Vagg_{lane} sagg_{lane} 0 {data_pwl(plan['serial'][lane], I_FIRST_RISE + AGGRESSOR_LAG, UI)}")
        lines.append(f"Ragg_{lane} sagg_{lane} a_{lane} {DATA_R}")
        lines.append(f"Xdrv_{lane} a_{lane} near_{lane} vdd vdrv 0 tx_driver")

    lines.append("* clock lane")
    lines.append("Xclk_tx ckq ckqb near_c vdd_ctx vdrv_cdrv 0 tx_clock_lane")

    lines.append("* four paths side by side, both tiers on one rail")
    lines.append("Xrow near_d2 far_d2 near_d3 far_d3 near_c far_c near_d4 far_d4 vdd 0 vdd 0 tsv_row4")

    lines.append("* front ends with the typical codes, cal low")
    d3, clock = codes
    lines.append(f"Xfe_d3 far_d3 vdd_fe vdrv_feref 0 0 {trim_bits(d3)} outp_d3 outn_d3 dout_d3 rx_frontend")
    lines.append(f"Xfe_c far_c vdd_cfe vdrv_cferef 0 0 {trim_bits(clock)} outp_c outn_c dout_c rx_frontend")
    for lane in ("d2", "d4"):
        lines.append(f"Xfe_{lane} far_{lane} vdd vdrv 0 0 {trim_bits(16)} outp_{lane} outn_{lane} dout_{lane} rx_frontend")
        lines.append(f"Xrep_{lane} dout_{lane} rep_{lane}_rise rep_{lane}_fall vdd 0 rx_replica")

    lines.append("* clock tree: d3 on leaf 4 with the full balanced wire, the other lanes as loads")
    leaves = " ".join(f"leaf{k}" for k in range(9))
    lines.append(f"Xtree dout_c {leaves} vdd_tree 0 rx_clock_tree")
    lines += [f"Xleafload{k} leaf{k} vdd_tree 0 rx_leafload" for k in range(9) if k != D3_LEAF]

    lines.append("* d3 receive lane, dividers released by the retimed reset")
    lines.append(f"Vs_rstb s_rstb 0 pwl(0 0 {T_RSTB:.5e} 0 {T_RSTB + EDGE:.5e} {{vdd}})")
    lines.append(f"Rs_rstb s_rstb rstb {DATA_R}")
    outputs = " ".join(bitorder.RX_OUTPUT)
    lines.append(f"Xrx dout_d3 leaf{D3_LEAF} rstb {outputs} rx_ck4 vdd_rx 0 rx_lane")
    lines += [f"Cq_{name} {name} 0 5f" for name in bitorder.RX_OUTPUT]
    lines.append("Cck4 rx_ck4 0 10f")

    saves = SAVED + [f"v({name})" for name in bitorder.RX_OUTPUT]
    saves += [f"v({node})" for node in PROBES.values()]
    saves += sorted({f"v({node})" for _, data, clocks, _ in DEMUX_INPUTS for node in [data] + clocks})
    saves += [f"i(v{name})" for name, _, _, _ in SUPPLIES]
    lines.append(".save " + " ".join(saves))
    lines.append(f".tran {MAX_STEP:.1e} {stop:.5e} 0 {MAX_STEP:.1e}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


# Bench timing. The dividers start with ck2 and ck4 high, each master set to
# agree with its clock's level at time zero, so ck4 first rises about 3.65 ns
# after the first rising edge of I, and the RTL stand-in changes its outputs
# 0.5 ns after each ck4 rising edge.
I_FIRST_RISE     = 0.25e-9
CK4_FIRST_RISE   = 3.65e-9
LAUNCH_AFTER_CK4 = 0.5e-9
AGGRESSOR_LAG    = 0.15e-9
PIPELINE_WORDS   = 6
T_RSTB           = 10.5e-9
D3_LEAF          = 4
TX_START_STATE   = [".ic v(xclocks.xdiv1.slave)={vdd} v(xclocks.xdiv1.slaveb)=0"
                    " v(xclocks.xdiv1.master)={vdd} v(xclocks.xdiv1.masterb)=0",
                    ".ic v(xclocks.xdiv2.slave)={vdd} v(xclocks.xdiv2.slaveb)=0"
                    " v(xclocks.xdiv2.master)=0 v(xclocks.xdiv2.masterb)={vdd}"]
RX_CAPTURE_EDGE  = "rising"


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------
def check_launch(data, vdd):
    """Every stand-in word must change between 0.2 and 1.5 ns after a rising edge of ck4."""
    t = data.scale
    rises = measure.crossings(t, rawfile.vector(data, "v(ck4)"), vdd / 2, "rising")
    launch = I_FIRST_RISE + CK4_FIRST_RISE + LAUNCH_AFTER_CK4
    launches = launch + WORD_TIME * np.arange(1, int((t[-1] - launch) / WORD_TIME))
    for when in launches:
        before = rises[rises <= when]
        if before.size == 0 or not 0.2e-9 <= when - before[-1] <= 1.5e-9:
            raise LaneError(f"stand-in word at {when * 1e9:.2f} ns is not launched just after a ck4 rising edge")
    return rises


def receive(data, vdd):
    """Demux words read on the RX word clock's capture edge, from the reset release on."""
    t = data.scale
    edges = measure.crossings(t, rawfile.vector(data, "v(rx_ck4)"), vdd / 2, RX_CAPTURE_EDGE)
    edges = edges[edges > T_RSTB + WORD_TIME][:RECEIVED_WORDS]
    if edges.size < RECEIVED_WORDS:
        raise LaneError(f"{edges.size} RX word clock edges after the reset release, {RECEIVED_WORDS} needed")
    outputs = {name: list(measure.sample_bits(t, rawfile.vector(data, f"v({name})"), edges, vdd / 2))
               for name in bitorder.RX_OUTPUT}
    return np.array(bitorder.from_demux_outputs(outputs)), edges


def edge_times(data, vdd, start):
    """Crossings of saved nodes at vdd/2 after start, each node's computed once."""
    t = data.scale
    window = t > start
    cache = {}

    def times(node, direction):
        if (node, direction) not in cache:
            values = rawfile.vector(data, f"v({node})")[window]
            cache[node, direction] = measure.crossings(t[window], values, vdd / 2, direction)
        return cache[node, direction]
    return times


def sampler_margin(times, setup, hold, side):
    return measure.sampling_margin(times(PROBES[side + "_d"], "both"), times(PROBES[side + "_clk"], "rising"),
                                   setup, hold, UI)


def demux_slack(times, setup, hold):
    """Setup and hold slack of the retiming latch and every demux input, against the sampler's own."""
    slack = {}
    for name, node, clocks, ui in DEMUX_INPUTS:
        for clock in clocks:
            margin = measure.sampling_margin(times(node, "both"), times(clock, "rising"), setup, hold, ui)
            slack[f"{name} on {clock.split('.')[-1]}"] = (margin.setup, margin.hold)
    return slack


def final_mux_margin(times):
    """Time from the last change of the final mux's inputs to the I edge that takes them, and on to their next change."""
    margins = [measure.sampling_margin(times(PROBES[side], "both"), times("ck1", "rising"), 0.0, 0.0, 2 * PERIOD)
               for side in ("final_a", "final_b")]
    return min(m.setup for m in margins), min(m.hold for m in margins)


def energy(data, rails, start, stop):
    t = data.scale
    span = int((stop - start) / UI) * UI
    total, parts = 0.0, []
    for name, rail, share, group in SUPPLIES:
        value = measure.energy_per_bit(t, rawfile.vector(data, f"i(v{name})"), rails[rail], start, start + span)
        total += share * value
        parts.append((group, share, value))
    return total, parts


def eye_plot(path, t, v, t_first, bits, corner, eye):
    figure, axes = plotting.new_figure()
    for index in range(WARMUP, len(bits) - 2):
        start = t_first + index * UI
        window = (t >= start - 0.25 * UI) & (t <= start + 1.25 * UI)
        axes.plot((t[window] - start) * 1e12, v[window] * 1e3, color="tab:blue", linewidth=0.5, alpha=0.4)
    axes.axvline(eye.phase * 1e12, color="tab:red", linewidth=0.8)
    axes.set_xlabel("time in unit interval (ps)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_title(f"d3 amplifier output, {corner}, schematic: height {eye.height * 1e3:.0f} mV, "
                   f"width {eye.width * 1e12:.0f} ps", fontsize=9)
    axes.grid(True, linewidth=0.3)
    plotting.save(figure, path)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Transistor lane bench at one corner")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--dir", default=None)
    parser.add_argument("--plot", default=None, help="write the eye diagram to this PNG")
    parser.add_argument("--check", action="store_true", help="build the deck and run an operating point only")
    args = parser.parse_args(argv)

    corner, header, cells, folder, vdd = environment(args.corner, args.dir)
    vdrv = float(os.environ.get("SIGNOFF_VDRV") or spice.CORNERS[corner]["vdrv"])
    rails = {"vdd": vdd, "vdrv": vdrv}
    print(f"lane bench at {corner}: vdd {vdd} V, vdrv {vdrv} V, run folder {folder}")
    started = time.process_time()

    plan = lane_plan()
    if args.check:
        deck = lane_deck(header, cells, (16, 16), plan)
        spice.run(re.sub(r"^\.tran .*$", ".op", deck, flags=re.M), folder, "check")
        print("lane deck builds and has an operating point")
        return 0

    code = trim_codes(cells, folder / "trim")
    codes = (code, code)
    print(f"trim codes from the 5-step search at typical: d3 {codes[0]}, clock lane {codes[1]}")

    setup, hold = flop_timing(header, cells, folder / "flop")
    print(f"sampler setup {setup * 1e12:.1f} ps and hold {hold * 1e12:.1f} ps at {corner}")

    deck = lane_deck(header, cells, codes, plan)
    print("TX divider start state: ck2 high, ck4 high (" + "; ".join(TX_START_STATE) + ")")

    before = resource_seconds()
    spice.run(deck, folder, "lane", raw="lane.raw")
    simulated = resource_seconds() - before
    data = rawfile.read(folder / "lane.raw", "tran")
    report(data, plan, rails, setup, hold, corner, args.plot)
    print(f"cost: {simulated:.0f} CPU s for {data.scale[-1] * 1e9:.1f} ns ({data.scale[-1] / UI:.0f} bits), "
          f"{simulated / (data.scale[-1] / UI):.2f} CPU s a bit; whole bench "
          f"{time.process_time() - started + resource_seconds():.0f} CPU s")
    return 0


def report(data, plan, rails, setup, hold, corner, plot=None):
    """Measure the lane run and print its figures."""
    vdd = rails["vdd"]
    t = data.scale

    check_launch(data, vdd)
    received, edges = receive(data, vdd)
    period = measure.prbs7(127, SEEDS["d3"])
    result = measure.align_and_compare(received, period, word=bitorder.WORD, warmup=WARMUP, minimum=127)
    print(f"alignment: rotation {result.rotation}, offset {result.offset}, {len(received) // 8} words read")

    sent = plan["serial"]["d3"]
    differential = rawfile.vector(data, "v(outp_d3)") - rawfile.vector(data, "v(outn_d3)")
    launch = I_FIRST_RISE + CK4_FIRST_RISE + LAUNCH_AFTER_CK4
    t_first = measure.find_delay(t, differential, sent, launch, launch + 4 * WORD_TIME)
    eye = measure.eye(t, differential, sent[: int((t[-1] - t_first) / UI) - 2], t_first, UI, skip=WARMUP)

    start = T_RSTB + 2 * WORD_TIME
    receive_side = edge_times(data, vdd, start)
    rise = sampler_margin(receive_side, setup, hold, "rise")
    fall = sampler_margin(receive_side, setup, hold, "fall")
    mux_setup, mux_hold = final_mux_margin(edge_times(data, vdd, launch + 2 * WORD_TIME))
    slack = demux_slack(edge_times(data, vdd, start + WORD_TIME), setup, hold)
    total, parts = energy(data, rails, start, t[-1])

    print(f"bit_errors = {result.bit_errors}")
    print(f"bits_compared = {result.bits_compared}")
    print(f"eye_height_mv = {eye.height * 1e3:.2f}")
    print(f"eye_width_ps = {eye.width * 1e12:.2f}")
    print(f"sampling_margin_ps = {rise.worst * 1e12:.2f}")
    print(f"sampling_margin_ps = {fall.worst * 1e12:.2f}")
    print(f"sample_place_ps = {rise.sample_place * 1e12:.2f}")
    print(f"sample_place_fall_ps = {fall.sample_place * 1e12:.2f}")
    print(f"tx_final_setup_ps = {mux_setup * 1e12:.2f}")
    print(f"tx_final_hold_ps = {mux_hold * 1e12:.2f}")
    print(f"demux_setup_slack_ps = {min(value[0] for value in slack.values()) * 1e12:.2f}")
    print(f"demux_hold_slack_ps = {min(value[1] for value in slack.values()) * 1e12:.2f}")
    print(f"energy_pj_per_bit = {total:.4f}")
    print("energy by group, pJ/bit (share counted):")
    for group, share, value in parts:
        print(f"  {group:40s} {value:8.4f}  x {share:.3f}")
    print("latch and demux inputs, setup and hold slack (ps):")
    for name, (setup_slack, hold_slack) in slack.items():
        print(f"  {name:24s} {setup_slack * 1e12:8.1f} {hold_slack * 1e12:8.1f}")
    print(f"rising sampler: setup margin {rise.setup * 1e12:.1f} ps, hold margin {rise.hold * 1e12:.1f} ps")
    print(f"falling sampler: setup margin {fall.setup * 1e12:.1f} ps, hold margin {fall.hold * 1e12:.1f} ps")
    if plot:
        eye_plot(plot, t, differential, t_first, sent, corner, eye)
        print(f"eye plot written to {plot}")


def resource_seconds():
    """CPU seconds of finished child processes (ngspice runs)."""
    usage = os.times()
    return usage.children_user + usage.children_system


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LaneError, SimulationError, measure.MeasurementError, rawfile.RawFileError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
