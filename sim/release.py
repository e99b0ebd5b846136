# ------------------------------------------------------------------------------
# release.py    nine lanes' RX dividers released from one reset
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from sim import measure, rawfile, spice
from sim.blocks import divider_pin_loads, leaf_pin_loads
from sim.spice import ROOT

# ------------------------------------------------------------------------------
# Bench constants
# ------------------------------------------------------------------------------
PERIODS    = {"2": 1e-9,            # forwarded clock at the tree, by the mode's rate in Gb/s
              "2.5": 0.8e-9}
EDGE       = 40e-12                 # clock source edges, 0 to 100 %
CLOCK_R    = 200                    # clock source into the converter stand-in, Ohm
FIRST      = 0.3e-9                 # first clock source edge, rising
RESET_EDGE = 50e-12                 # rx_div_rstb source edge, 0 to 100 %
RESET_R    = 200                    # rx_div_rstb source into the logic's buffer, Ohm
BASE       = 1.5e-9                 # release instants start here, the tree settled
LATENCY    = 5e-9                   # simulated after each release; the latest first c4 edge came at 4.3 ns
MAX_STEP   = 20e-12                 # edges moved 0.4 ps against 5 ps, at 0.4 of the CPU time
COARSE     = 20                     # release instants across one period, and its end again
FINE       = 2.5e-12                # step between two coarse instants that start apart
SEED       = 1                      # mismatch sample of every device
LANES      = 9

CELLS = ["rx_clkbuf", "rx_div2"]
UPPER_LEVELS = ["circuits/rx/rx_clock_tree.sp"]


class ReleaseError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def lane_subcircuit():
    """One lane's leaf as rx_lane has it: wire, dividers and the other clock pins as gates."""
    lines = [".subckt release_lane leaf rstb vdd vss",
             "XC1     leaf     vss      cparasitic c=4f",
             "XR1     leaf     clk      Rparasitic r=20.6",
             "XC2     clk      vss      cparasitic c=4f",
             "Xclkf   clk      clkf     vdd  vss  rx_clkbuf m=1",
             "XC3     rstb     vss      cparasitic c=4f",
             "XR2     rstb     rstbl    Rparasitic r=20.6",
             "XC4     rstbl    vss      cparasitic c=4f"]
    lines += leaf_pin_loads("clk", "clkf")
    lines += ["Xdiv2   clk      rstbl    c2   c2b  vdd  vss  rx_div2",
              "Xdiv4   c2       rstbl    c4   c4b  vdd  vss  rx_div2"]
    lines += divider_pin_loads("c2", "c2b", "c4", "c4b")
    lines.append(".ends release_lane")
    return lines


def release_wire():
    """rx_div_rstb as the logic drives it: the kit's buffer and 200 um of minimum-width wire."""
    return [f"Vrst    rstsrc   0        pwl(0 0 {BASE:.4e} 0 {BASE + RESET_EDGE:.4e} {{vdd}})",
            f"Rrst    rstsrc   rstin    {RESET_R}",
            "Xbuf    rstb_buf rstin    vdd  0    sg13g2_buf_4",
            "XCw0    rstb_buf 0        cparasitic c=7f",
            "XRw1    rstb_buf rw1      Rparasitic r=34.3",
            "XCw1    rw1      0        cparasitic c=13f",
            "XRw2    rw1      rw2      Rparasitic r=34.3",
            "XCw2    rw2      0        cparasitic c=13f",
            "XRw3    rw2      rx_div_rstb Rparasitic r=34.3",
            "XCw3    rx_div_rstb 0     cparasitic c=7f"]


def probe(lane, node):
    """A lane's node as the raw file names it, the reset at the dividers' pins."""
    return f"v(xlane{lane}.{'rstbl' if node == 'rstb' else node})"


def circuit(period):
    lines = ["Vvdd    vdd      0        {vdd}",
             f"Vclk    clksrc   0        pulse(0 {{vdd}} {FIRST:.4e} {EDGE:.3e} {EDGE:.3e} "
             f"{period / 2 - EDGE:.4e} {period:.4e})",
             "",
             "* the clock lane's converter output stage",
             f"Rclk    clksrc   clkin    {CLOCK_R}",
             "XNd     dout     clkin    0    0    sg13_lv_nmos w=1.5u l=0.13u",
             "XPd     dout     clkin    vdd  vdd  sg13_lv_pmos w=3u l=0.13u",
             ""]
    leaves = " ".join(f"leaf{k}" for k in range(LANES))
    resets = " ".join(f"rstb{k}" for k in range(LANES))
    lines.append(f"Xtree   dout     rx_div_rstb {leaves} {resets} vdd 0 rx_clock_tree")
    lines += ["", "* rx_div_rstb into the tree's retime"] + release_wire()
    lines += [f"Xlane{k}  leaf{k}    rstb{k}    vdd 0 release_lane" for k in range(LANES)]
    saved = ["v(vdd)", "v(rstsrc)"] + [probe(k, node) for k in range(LANES) for node in ("clk", "rstb", "c2", "c4")]
    lines.append(".save " + " ".join(saved))
    return lines, saved


def deck(header, netlist, instants, name, period):
    """One ngspice run: a transient for each release instant, each written to its raw file."""
    lines = [f"rx dividers of nine lanes released from one reset: {name}", spice.with_mismatch(header, SEED),
             spice.KLU, netlist, spice.stdcell_include()]
    lines += [f".include {ROOT / path}" for path in UPPER_LEVELS]
    lines += lane_subcircuit()
    body, saved = circuit(period)
    lines += body
    lines += [".control", "set filetype=binary", "let supply = @vvdd[dc]"]
    for index, instant in enumerate(instants):
        start, end = instant - RESET_EDGE / 2, instant + RESET_EDGE / 2
        lines += ["", f"* release {index}",
                  f"alter @vrst[pwl] = [ 0 0 {start:.6e} 0 {end:.6e} $&supply ]",
                  f"tran {MAX_STEP:.1e} {instant + LATENCY:.4e} 0 {MAX_STEP:.1e}",
                  f"write {name}_{index}.raw {' '.join(saved)}",
                  f"echo release_trial {index} {instant:.6e}",
                  "destroy", "setplot const"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Reading a release
# ------------------------------------------------------------------------------
class Start(NamedTuple):
    leaf_edges: int        # leaf rising edges at the lane's pin before c2's first rise
    c2_edges: int          # c2 rising edges before c4's first rise
    c2_delay: float        # c2's first rise after the leaf edge that started it, s
    release_after: float   # rstb at the dividers after the leaf edge before it, s


def lane_start(t, clk, rstb, c2, c4, vdd, release):
    """Which leaf edge and which c2 edge started one lane's dividers, None if they did not."""
    level = vdd / 2
    try:
        rstb_rises = measure.crossings(t, rstb, level, "rising")
        c2_rises = measure.crossings(t, c2, level, "rising")
        c4_rises = measure.crossings(t, c4, level, "rising")
        leaf = measure.crossings(t, clk, level, "rising")
        started = rstb_rises[rstb_rises >= release]
        if started.size == 0 or not np.any(c2_rises > started[0]) or not np.any(c4_rises > started[0]):
            return None
        found = measure.divider_release(t, clk, rstb, c2, level)
    except measure.MeasurementError as error:
        raise ReleaseError(f"unreadable lane: {error}") from None
    c2_first = c2_rises[c2_rises > found.pin][0]
    c4_first = c4_rises[c4_rises > found.pin][0]
    return Start(leaf_edges=int(np.count_nonzero(leaf <= found.start)),
                 c2_edges=int(np.count_nonzero((c2_rises > found.pin) & (c2_rises < c4_first))),
                 c2_delay=float(c2_first - found.start), release_after=found.after)


def lanes_apart(starts):
    """Lanes whose dividers start on another leaf or c2 edge than the most lanes do.

    A lane that did not start counts as apart. None where no lane started.
    """
    keys = [(start.leaf_edges, start.c2_edges) for start in starts if start is not None]
    if not keys:
        return None, None
    groups = {key: keys.count(key) for key in keys}
    common = max(sorted(groups), key=lambda key: groups[key])
    return len(starts) - groups[common], common


def read_trial(path, release):
    data = rawfile.read(path, "tran")
    t = data.scale
    vdd = float(rawfile.vector(data, "v(vdd)")[0])
    if not vdd > 0:
        raise ReleaseError(f"{path}: supply {vdd} V")
    starts = [lane_start(t, *(rawfile.vector(data, probe(k, node)) for node in ("clk", "rstb", "c2", "c4")),
                         vdd, release) for k in range(LANES)]
    apart, common = lanes_apart(starts)
    if apart is None:
        raise ReleaseError(f"{path}: no lane's dividers started after the release at {release * 1e9:.4f} ns")
    return starts, apart, common


def read_instants(log, count):
    instants = []
    for line in log.splitlines():
        if not line.startswith("release_trial"):
            continue
        fields = line.split()
        try:
            index, instant = int(fields[1]), float(fields[2])
        except (IndexError, ValueError):
            raise ReleaseError(f"unreadable trial line: {line}") from None
        if len(fields) != 3 or index != len(instants):
            raise ReleaseError(f"unreadable trial line: {line}")
        instants.append(instant)
    if len(instants) != count:
        raise ReleaseError(f"{len(instants)} releases in the log, expected {count}")
    return instants


def fine_instants(instants, commons, aparts):
    """Fine steps between neighbouring coarse instants that start on other edges or split lanes."""
    fine = []
    for k in range(len(instants) - 1):
        moved = commons[k][0] != commons[k + 1][0] or commons[k][1] != commons[k + 1][1]
        if moved or aparts[k] or aparts[k + 1]:
            count = int(round((instants[k + 1] - instants[k]) / FINE))
            fine += [instants[k] + j * FINE for j in range(1, count)]
    return fine


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def sweep(header, netlist, folder, instants, name, period):
    spice.run(deck(header, netlist, instants, name, period), folder, name)
    logged = read_instants((folder / f"{name}.log").read_text(), len(instants))
    if not np.allclose(logged, instants, rtol=0, atol=1e-15):
        raise ReleaseError(f"{name}: the log's release instants are not the deck's")
    results = [read_trial(folder / f"{name}_{index}.raw", instant) for index, instant in enumerate(instants)]
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Nine lanes' RX dividers released from one reset, one corner")
    parser.add_argument("--rate", choices=sorted(PERIODS), default="2", help="the mode's lane rate, Gb/s")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--dir", default=None)
    parser.add_argument("--extracted", action="store_true",
                        help="outside signoff, simulate the drawn cells' extractions (make extract)")
    args = parser.parse_args(argv)

    try:
        corner, header, netlist, folder = spice.bench_environment(
            "release", CELLS, args.corner, args.dir, extracted=args.extracted)
        started = spice.child_cpu_seconds()
        period = PERIODS[args.rate]
        coarse = [BASE + period * k / COARSE for k in range(COARSE + 1)]
        results = sweep(header, netlist, folder, coarse, "coarse", period)
        fine = fine_instants(coarse, [r[2] for r in results], [r[1] for r in results])
        if fine:
            results += sweep(header, netlist, folder, fine, "fine", period)
        instants = coarse + fine
    except (ReleaseError, spice.SimulationError, rawfile.RawFileError, OSError) as error:
        print(f"release: {error}", file=sys.stderr)
        return 1

    print(f"rx divider release at {corner}, {1e-9 / period:.2f} GHz forwarded clock, mismatch seed {SEED}, "
          f"run folder {folder}")
    print("release (ns)  lanes apart  start edge  first c2 after its edge (ps)  reset after leaf edge (ps)")
    for instant, (starts, apart, common) in sorted(zip(instants, results)):
        started_lanes = [start for start in starts if start is not None]
        delays = [start.c2_delay * 1e12 for start in started_lanes]
        after = [start.release_after * 1e12 for start in started_lanes]
        print(f"{instant * 1e9:12.4f}  {apart:11d}  {common[0]:5d}/{common[1]:<4d}"
              f"  {min(delays):6.1f} to {max(delays):6.1f}  {min(after):20.1f} to {max(after):6.1f}")
    every = [start for starts, _, _ in results for start in starts if start is not None]
    print(f"release instants {len(instants)}, of them fine {len(fine)}")
    print(f"lanes_apart = {max(apart for _, apart, _ in results)}")
    print(f"first_c2_delay_max_ps = {max(start.c2_delay for start in every) * 1e12:.1f}")
    print(f"release_after_edge_min_ps = {min(start.release_after for start in every) * 1e12:.1f}")
    print(f"release_after_edge_max_ps = {max(start.release_after for start in every) * 1e12:.1f}")
    print(f"cpu_s = {spice.child_cpu_seconds() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
