# ------------------------------------------------------------------------------
# clock_edge.py    clock edge shift per mV of front-end threshold
# ------------------------------------------------------------------------------
import argparse
import sys
import time
from pathlib import Path

import numpy as np

from sim import blocks, measure, rawfile, spice
from sim.spice import ROOT, SimulationError

# ------------------------------------------------------------------------------
# Bench constants
# ------------------------------------------------------------------------------
MOVES      = (-4, 0, 4)              # clock lane codes against the code found at typical
LANES      = blocks.ROW_LANES
SWEEP      = (0.12, 0.28, 0.25e-3)   # pad sweep with cal low: start, stop, step in V
SETTLED    = blocks.SETTLED
STOP       = blocks.T_STOP
SLOPE_SPAN = 5e-12                   # half the span of a slope's difference quotient


class EdgeError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def supplies():
    return ["Vvdd    vdd    0 {vdd}", "Vvdrv   vdrv   0 {vdrv}",
            f"Vvdrvup vdrvup 0 {{vdrv-{blocks.TIER_DROP}}}", "Vhi     hi     0 {vdd}"]


def threshold_deck(header, cells, codes):
    """Pad sweep with cal low of one front end at each code, each into a tree root.

    The sweep keeps the default solver: KLU met a singular matrix at the trim tree's
    inner nodes at ss_cold.
    """
    lines = ["front end thresholds at the clock lane's codes", header, cells] + supplies()
    lines.append("Vsweep  sweep  0 dc 0")
    for code in codes:
        lines.append(f"Xfe_{code} sweep vdd vdrvup 0 0 {blocks.trim_bits(code)} "
                     f"outp_{code} outn_{code} dout_{code} rx_frontend")
        lines += blocks.root_load(str(code), f"dout_{code}")
    saved = " ".join(f"v(outp_{code}) v(outn_{code}) v(dout_{code}) v(xfe_{code}.conv_p) v(xfe_{code}.conv_n)"
                     for code in codes)
    lines += [".control", f"dc Vsweep {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}",
              f"write thresholds.raw v(sweep) v(vdd) {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def edge_deck(header, cells, found, codes):
    """The link deck's clock row once for each clock lane code, the data lanes at the code found."""
    lines = ["clock lane edges at its codes", header, spice.KLU, cells, blocks.includes()] + supplies()
    for code in codes:
        row = f"k{code}"
        lines.append(f"* row {row}: the clock lane at code {code} toggling, the others held low")
        lines += blocks.row_lines(row, None, "c", "clock", {lane: code if lane == "c" else found for lane in LANES})
    saved = [f"v({node}_k{code}_c)" for code in codes for node in ("far", "outp", "outn", "dout")]
    saved += [f"v(xfe_k{code}_c.{node})" for code in codes for node in ("conv_p", "conv_n")]
    lines.append(".save " + " ".join(saved + ["v(vdd)"]))
    lines.append(f".tran {blocks.MAX_STEP:.1e} {STOP:.4e} 0 {blocks.MAX_STEP:.1e}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------
def threshold_at(sweep, dout, half):
    """Pad voltage where dout rises through half the supply, once over the sweep."""
    times = measure.crossings(sweep, dout, half, "both")
    if times.size != 1 or not dout[-1] > half:
        raise EdgeError(f"dout crosses {half:.3f} V {times.size} times over the sweep, once rising expected")
    return float(times[0])


def transfer_at(sweep, diff, level):
    """outp - outn and its slope against the pad at a pad level."""
    sweep, diff = np.asarray(sweep, float), np.asarray(diff, float)
    if not sweep[0] < level < sweep[-1]:
        raise EdgeError(f"pad level {level:.4f} V lies outside the sweep")
    gain = np.gradient(diff, sweep)
    return float(np.interp(level, sweep, diff)), float(np.interp(level, sweep, gain))


def settled_edges(t, v, level, sense, start=SETTLED, stop=STOP - 1.2e-9):
    """Crossings of level in one direction between start and stop, at least two."""
    times = measure.crossings(t, v, level, sense)
    times = times[(times >= start) & (times <= stop)]
    if times.size < 2:
        raise EdgeError(f"{times.size} {sense} crossings of {level:.4f} V between "
                        f"{start * 1e9:.2f} and {stop * 1e9:.2f} ns, at least two expected")
    return times


def slope_at(t, v, times, span=SLOPE_SPAN):
    """|dv/dt| at each time from the difference over span on either side, mean."""
    times = np.asarray(times, float)
    rate = (np.interp(times + span, t, v) - np.interp(times - span, t, v)) / (2 * span)
    return float(np.mean(np.abs(rate)))


def edge_shift(base, moved):
    """Mean shift of the moved edges against the base ones, each base edge paired with the nearest."""
    base, moved = np.asarray(base, float), np.asarray(moved, float)
    if base.size == 0 or moved.size == 0:
        raise EdgeError("no edges to pair")
    nearest = np.argmin(np.abs(moved[None, :] - base[:, None]), axis=1)
    shift = moved[nearest] - base
    if np.unique(nearest).size != nearest.size or np.any(np.abs(shift) > blocks.UI / 2):
        raise EdgeError("the moved edges do not pair one to one within half a unit interval")
    return float(np.mean(shift))


def slope_from_shift(threshold_change, shift, sense):
    """Input-referred slope (V/s) that moved an edge by shift for a threshold change.

    A higher threshold delays rising crossings and advances falling ones; an edge
    that moved the other way is refused.
    """
    signed = shift if sense == "rising" else -shift
    if threshold_change == 0 or signed == 0 or np.sign(signed) != np.sign(threshold_change):
        raise EdgeError(f"a threshold change of {threshold_change * 1e3:+.2f} mV moved the {sense} "
                        f"edges by {shift * 1e12:+.2f} ps, against its sense")
    return threshold_change / signed


# ------------------------------------------------------------------------------
# One corner
# ------------------------------------------------------------------------------
def found_code(cells, folder):
    """The code the logic's search finds at typical on the comparator's cal-mode decisions."""
    log = spice.run(blocks.calibration_deck(spice.header("tt"), cells), folder / "typical", "calibration")
    code, failed = blocks.search(blocks.cal_decisions(log))
    if failed:
        raise EdgeError(f"the search at typical fails (ends at code {code})")
    return code


def characterise(header, cells, folder, found):
    """Thresholds, dout edges and slopes of the clock lane at each moved code."""
    codes = [found + move for move in MOVES]
    if min(codes) < 0 or max(codes) >= blocks.CODES:
        raise EdgeError(f"codes {codes} leave the trim")
    spice.run(threshold_deck(header, cells, codes), folder, "thresholds")
    dc = rawfile.read(folder / "thresholds.raw")
    sweep, vdd = rawfile.vector(dc, "v(sweep)"), float(rawfile.vector(dc, "v(vdd)")[0])
    spice.run(edge_deck(header, cells, found, codes), folder, "edges", raw="edges.raw")
    data = rawfile.read(folder / "edges.raw", "tran")
    t = data.scale
    return {code: code_figures(dc, sweep, data, t, code, vdd) for code in codes}


# Differences of the front end's stages before the decision, each rising with the pad:
# (name, positive net, negative net). outp drives the converter's conv_p side, so conv_p falls.
STAGES = [("amp", "outp", "outn"), ("converter", "conv_n", "conv_p")]


def stage_slope(t, v, sweep, static, threshold, sense):
    """Slope of one stage's difference where it crosses its level at the threshold, over its static gain."""
    level, gain = transfer_at(sweep, static, threshold)
    if gain <= 0:
        raise EdgeError(f"the stage's static gain at the threshold is {gain:.3f}, not positive")
    return slope_at(t, v, settled_edges(t, v, level, sense)) / gain, gain


def code_figures(dc, sweep, data, t, code, vdd):
    """One code: threshold, dout edges, and the slopes at the pad and at each stage referred to it."""
    dc_net = lambda net: rawfile.vector(dc, f"v(xfe_{code}.{net})" if net.startswith("conv") else f"v({net}_{code})")
    tran_net = lambda net: rawfile.vector(data, f"v(xfe_k{code}_c.{net})" if net.startswith("conv")
                                          else f"v({net}_k{code}_c)")
    threshold = threshold_at(sweep, dc_net("dout"), vdd / 2)
    far, dout = tran_net("far"), tran_net("dout")
    figures = {"threshold": threshold}
    for sense in ("rising", "falling"):
        figures[sense] = {"dout": settled_edges(t, dout, vdd / 2, sense),
                          "dout_wide": settled_edges(t, dout, vdd / 2, sense, SETTLED - blocks.UI / 2,
                                                     STOP - 1.2e-9 + blocks.UI / 2),
                          "pad_slope": slope_at(t, far, settled_edges(t, far, threshold, sense))}
        for name, positive, negative in STAGES:
            slope, gain = stage_slope(t, tran_net(positive) - tran_net(negative), sweep,
                                      dc_net(positive) - dc_net(negative), threshold, sense)
            figures[sense][f"{name}_slope"], figures[f"{name}_gain"] = slope, gain
    return figures


def summary(figures, found):
    """Each move's threshold change, dout shift and slope per edge, against the slopes at the code found."""
    base = figures[found]
    rows = []
    for code in sorted(figures):
        if code == found:
            continue
        change = figures[code]["threshold"] - base["threshold"]
        for sense in ("rising", "falling"):
            shift = edge_shift(base[sense]["dout"], figures[code][sense]["dout_wide"])
            rows.append({"code": code, "sense": sense, "threshold_change": change, "shift": shift,
                         "slope": slope_from_shift(change, shift, sense),
                         "pad_slope": base[sense]["pad_slope"], "amp_slope": base[sense]["amp_slope"],
                         "converter_slope": base[sense]["converter_slope"]})
    return rows


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Clock edge shift at dout per mV of threshold, at each corner")
    parser.add_argument("--corner", nargs="+", default=list(spice.CORNERS))
    parser.add_argument("--dir", default=str(ROOT / "build" / "clock_edge"))
    parser.add_argument("--schematic", action="store_true", help="the front end's schematic, not its extraction")
    args = parser.parse_args(argv)

    cells = "\n".join(spice.cell_text(cell, not args.schematic) for cell in blocks.LEAF_CELLS)
    netlist = "schematic" if args.schematic else "extracted layout"
    started = blocks.cpu_seconds()
    found = found_code(cells, Path(args.dir))
    print(f"clock edge bench, front end {netlist}, code found at typical {found}, moves {MOVES}")
    for corner in args.corner:
        before = blocks.cpu_seconds()
        figures = characterise(spice.header(corner), cells, Path(args.dir) / corner, found)
        print(f"{corner}: thresholds " + ", ".join(f"code {code} {values['threshold'] * 1e3:.2f} mV"
                                                    for code, values in figures.items())
              + f"; static gain at the code found: amplifier {figures[found]['amp_gain']:.2f}, "
              f"converter's diodes {figures[found]['converter_gain']:.2f}")
        for row in summary(figures, found):
            print(f"{corner}: code {found} to {row['code']}, {row['sense']} edges: threshold "
                  f"{row['threshold_change'] * 1e3:+.2f} mV, dout {row['shift'] * 1e12:+.2f} ps, "
                  f"{row['slope'] * 1e-9:.3f} mV/ps on transistors; pad slope {row['pad_slope'] * 1e-9:.3f}, "
                  f"amplifier output {row['amp_slope'] * 1e-9:.3f}, converter's diodes "
                  f"{row['converter_slope'] * 1e-9:.3f} mV/ps (each over its static gain)")
        print(f"{corner}: {blocks.cpu_seconds() - before:.0f} CPU s in ngspice")
    print(f"cost: {blocks.cpu_seconds() - started:.0f} CPU s in ngspice, {time.process_time():.0f} CPU s in Python")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (EdgeError, SimulationError, measure.MeasurementError, rawfile.RawFileError, blocks.BlockError) as error:
        print(f"clock edge bench failed: {error}", file=sys.stderr)
        sys.exit(1)
