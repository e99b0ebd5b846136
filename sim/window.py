# ------------------------------------------------------------------------------
# window.py    setup plus hold window of the clocked leaves
# ------------------------------------------------------------------------------
import argparse
import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

from sim import spice

# ------------------------------------------------------------------------------
# Bench constants
# ------------------------------------------------------------------------------
EDGE      = 40e-12               # source edges, 0 to 100 %
SOURCE_R  = 200                  # source impedance of clock and data, Ohm
PUSH_OUT  = 0.10                 # clock-to-q growth that bounds the window
SETTLED   = 300e-12              # data edge this far from the clock edge is settled
BRACKET   = {"setup": (220e-12, -60e-12),   # bisection from a passing to a failing
             "hold":  (150e-12, -180e-12)}  # offset, data edge from the clock edge
STEPS     = 7                    # bisection steps a side, 2.6 ps at the end
FOUND     = 3e-12                # widest bracket of pin offsets that places an edge
MAX_STEP  = 5e-12
SPAN      = 700e-12              # q looked at up to this long after the clock edge
OPENING_SPAN = 450e-12           # and after the latch's next opening edge


class Timing(NamedTuple):
    clock: tuple         # clock source edges, the first one falling (the leaf inverts)
    measured: int        # which rising edge of the leaf is measured
    first: float         # data's first change, while the cell holds


# The flop's first leaf pulse only sets q's prior level; the measured edge follows
# a whole 500 ps low phase. The latch is transparent from the start.
TIMING = {"rx_flop":  Timing((0.1e-9, 0.45e-9, 0.95e-9, 1.45e-9), 2, 0.3e-9),
          "rx_latch": Timing((0.35e-9, 0.85e-9), 1, 0.05e-9)}

# The mux's I clock at 1 GHz, its source edges rising first as the buffer does not
# invert. Its data hold one level from the start until the edge under test.
TIMING["tx_mux2"] = Timing((0.1e-9, 0.6e-9, 1.1e-9, 1.6e-9, 2.1e-9, 2.6e-9), 2, 0.0)

# Cells each bench takes from the sign-off netlist: the cell, its clock and data
# drivers and its load
CELLS = {"rx_flop":   ["rx_flop", "rx_latch", "rx_clkbuf"],
         "rx_latch":  ["rx_latch", "rx_clkbuf", "rx_demux2"],
         "rx_demux2": ["rx_demux2", "rx_latch", "rx_div2"],
         "tx_mux2":   ["tx_mux2", "tx_clkbuf"]}

# Tests in run order: (name, side, data edge). The data edge is the one near the
# clock edge: on the flop's hold side a rising edge comes after the clock edge, so
# the flop takes 0 and q falls from 1.
TESTS = [("setup_rise", "setup", "rise"), ("setup_fall", "setup", "fall"),
         ("hold_rise", "hold", "rise"), ("hold_fall", "hold", "fall")]


class WindowError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def clock_source(cell):
    points, level = ["0 {vdd}"], 1
    for when in TIMING[cell].clock:
        points += [f"{when - EDGE / 2:.4e} {{vdd*{level}}}", f"{when + EDGE / 2:.4e} {{vdd*{1 - level}}}"]
        level = 1 - level
    return "pwl(" + " ".join(points) + ")"


def circuit(cell):
    """Leaf clock with the lane's clock pins, the cell's data driver and its next stage.

    Clock pins that are neither the cell nor its load are gate loads of their
    pins' widths, as rx_leafload gives them.
    """
    if cell not in TIMING:
        raise WindowError(f"no window bench for {cell!r}")
    lines = [
        "Vdd     vdd      0        {vdd}",
        "",
        "* tree leaf stage from a real edge, its 40 um wire and the leaf's clock pins",
        f"Vclk    clksrc   0        {clock_source(cell)}",
        f"Rclk    clksrc   clkin    {SOURCE_R}",
        "Xleaf   clkin    leaf     vdd  0    rx_clkbuf m=2",
        "XC1     leaf     0        cparasitic c=4f",
        "XR1     leaf     clk      Rparasitic r=20.6",
        "XC2     clk      0        cparasitic c=4f",
        "XNdum   0        clk      0    0    sg13_lv_nmos w=0.5u  l=0.13u   $ leaf dummy, as rx_lane",
        "XPdum   vdd      clk      vdd  vdd  sg13_lv_pmos w=1.8u  l=0.13u",
        "Xclkf   clk      clkf     vdd  0    rx_clkbuf m=1",
        "XN1     0        clkf     0    0    sg13_lv_nmos w=0.2u  l=0.13u   $ clkf dummy, as rx_lane",
        "XP1     vdd      clkf     vdd  vdd  sg13_lv_pmos w=0.8u  l=0.13u",
        "XNf     0        clkf     0    0    sg13_lv_nmos w=0.4u  l=0.13u   $ fall sampler clock pin",
        "XPf     vdd      clkf     vdd  vdd  sg13_lv_pmos w=0.8u  l=0.13u",
        "XNdiv   0        clk      0    0    sg13_lv_nmos w=0.4u  l=0.13u   $ rx_div2 clock pin",
        "XPdiv   vdd      clk      vdd  vdd  sg13_lv_pmos w=0.8u  l=0.13u",
        "",
        "* data through a driver stage like the replica's leaf and the retiming inverter;",
        "* its levels and edge are set by alter in the control section",
        "Vdat    datsrc   0        pwl(0 0 3n 0)",
        f"Rdat    datsrc   datin    {SOURCE_R}",
        "Xdat    datin    d        vdd  0    rx_clkbuf m=1",
    ]
    if cell == "rx_flop":
        lines += ["",
                  "* rise sampler, its polarity inverter and the retiming latch",
                  "Xdut    d        clk      q    vdd  0    rx_flop",
                  "Xpol    q        seven    vdd  0    rx_clkbuf m=1",
                  "Xlatch  seven    clk      even vdd  0    rx_latch"]
    else:
        lines += ["XNrise  0        clk      0    0    sg13_lv_nmos w=0.4u  l=0.13u   $ rise sampler clock pin",
                  "XPrise  vdd      clk      vdd  vdd  sg13_lv_pmos w=0.8u  l=0.13u",
                  "",
                  "* retiming latch into a 500 MHz demux input, its clocks held",
                  "Xdut    d        clk      q    vdd  0    rx_latch",
                  "Xdemux  q        0        vdd  e0   e1   vdd  0    rx_demux2"]
    return "\n".join(lines) + "\n"


def levels(cell, side, edge):
    """Data levels da, db, dc, and q's level before and after the measured edge.

    da is held at the flop's first clock edge, db follows from the first change
    and dc from the data edge under test.
    """
    high = 1 if edge == "rise" else 0
    if cell == "rx_flop" and side == "hold":
        return (high, 1 - high, high), high, 1 - high
    return (1 - high, 1 - high, high), 1 - high, high


def trial(cell, name, side, edge, stop):
    """Control lines of one transient: data source, measures, the trial line, and
    the shell variables landed and delay."""
    (da, db, dc), prior, final = levels(cell, side, edge)
    timing = TIMING[cell]
    source_edge = timing.clock[2 * timing.measured - 2]
    sense = "rise" if final else "fall"
    lines = [f"let tstart = {source_edge - EDGE / 2:.4e} + toffset",
             f"let tend = {source_edge + EDGE / 2:.4e} + toffset",
             "set tstart = $&tstart", "set tend = $&tend",
             f"alter @vdat[pwl] = [ 0 $va {timing.first - EDGE / 2:.4e} $va {timing.first + EDGE / 2:.4e} $vb "
             "$tstart $vb $tend $vc 3e-9 $vc ]",
             f"tran 1p {stop:.4e} 0 {MAX_STEP:.1e}",
             "let vmid = 0.5*v(vdd)[0]",
             f"meas tran tclk when v(clk)=$&vmid rise={timing.measured}",
             "meas tran tdat when v(d)=$&vmid cross=last"]
    if cell == "rx_flop":
        lines += ["let tfrom = tclk", f"let tlast = tclk + {SPAN:.4e}", "let tref = tclk",
                  "meas tran qprior find v(q) at=$&tclk"]
        which = "last"
    elif side == "setup":
        lines += ["let tfrom = tdat", f"let tlast = tclk + {SPAN:.4e}", "let tref = tdat",
                  "meas tran qprior find v(q) at=$&tdat"]
        which = "last"
    else:
        # The latch holds until its next opening; a data edge that leaks through
        # moves q ahead of that edge's clock-to-q.
        lines += [f"meas tran topen when v(clk)=$&vmid fall={timing.measured}", "let tfrom = tdat",
                  f"let tlast = topen + {OPENING_SPAN:.4e}", "let tref = topen",
                  "meas tran qprior find v(q) at=$&tclk"]
        which = "1"
    lines += ["meas tran qend find v(q) at=$&tlast",
              f"let landed = (qend gt vmid) eq {final}",
              f"let primed = (qprior gt vmid) eq {prior}",
              "let delay = 1",
              "let tsearch = tlast + 40e-12",
              "if landed and primed",
              f"  meas tran tq when v(q)=$&vmid {sense}={which} from=$&tfrom to=$&tsearch",
              "  let delay = tq - tref",
              "end",
              f"echo window_trial {name} $toffset $&tclk $&tdat $&delay $&landed $&qprior $&vmid",
              "set landed = $&landed",
              "set delay = $&delay",
              "destroy",
              "setplot const"]
    return lines


def stop_time(cell, side):
    timing = TIMING[cell]
    if cell == "rx_latch" and side == "hold":
        return timing.clock[2 * timing.measured - 1] + EDGE + OPENING_SPAN + 150e-12
    return timing.clock[2 * timing.measured - 2] + EDGE + SPAN + 150e-12


def control(cell):
    """One search a test: the settled run far from the clock edge, then bisection toward it."""
    lines = [".control", "setplot const", "let supply = @vdd[dc]"]
    for name, side, edge in TESTS:
        (da, db, dc), _, _ = levels(cell, side, edge)
        sign = -1 if side == "setup" else 1
        opening = cell == "rx_latch" and side == "hold"
        stop = stop_time(cell, side)
        lines += ["", f"* {name}"]
        for source, level in (("va", da), ("vb", db), ("vc", dc)):
            lines += [f"let {source} = supply*{1 - level}", f"set {source} = $&{source}"]
        good, bad = BRACKET[side]
        lines += [f"let good = {good:.4e}", f"let bad = {bad:.4e}",
                  f"let toffset = {sign * SETTLED:.4e}", "set toffset = $&toffset"]
        lines += trial(cell, name, side, edge, stop)
        lines += ["if $landed eq 0", f"  echo window_error {name} settled run missed its level", "end",
                  "set settled = $delay", "let step = 0", f"while step lt {STEPS}",
                  "  let offset = 0.5*(good + bad)", f"  let toffset = {sign}*offset",
                  "  set toffset = $&toffset"]
        lines += ["  " + line for line in trial(cell, name, side, edge, stop)]
        if opening:
            verdict = f"let ok = $landed and (abs($delay - $settled) le {PUSH_OUT}*abs($settled))"
        else:
            verdict = f"let ok = $landed and ($delay le {1 + PUSH_OUT}*$settled)"
        lines += ["  " + verdict, "  if ok", "    let good = offset", "  else", "    let bad = offset", "  end",
                  "  let step = step + 1", "end"]
    lines += [".endc", ".end"]
    return lines


def deck(cell, header, netlist):
    return "\n".join([f"{cell} window: setup plus hold against a tree leaf's edge", header, netlist,
                      circuit(cell)] + control(cell)) + "\n"


# ------------------------------------------------------------------------------
# Reading the searches
# ------------------------------------------------------------------------------
class Trial(NamedTuple):
    offset: float        # data edge after the clock edge at the pins, s (setup: negative)
    delay: float         # q delay, s, or None where q missed the level
    prior: bool          # q held the other level before the edge


def read_log(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise WindowError(f"cannot read the window log: {error}") from None


def trial_fields(log, prefix, names):
    """The seven numbers of each trial line that starts with prefix, by test, in run order.

    A window_error line in the log, an unknown test, a field that is no number, a
    landed flag other than 0 or 1 or a mid level at or below 0 fails.
    """
    error = re.search(r"^window_error\b.*$", log, re.M)
    if error:
        raise WindowError(error.group(0))
    found = {name: [] for name in names}
    for line in log.splitlines():
        if not line.startswith(prefix):
            continue
        fields = line.split()
        try:
            if len(fields) != 9 or fields[1] not in found:
                raise ValueError
            values = tuple(float(x) for x in fields[2:])
            if values[4] not in (0.0, 1.0) or not values[6] > 0:
                raise ValueError
        except ValueError:
            raise WindowError(f"unreadable trial line: {line}") from None
        found[fields[1]].append(values)
    return found


def check_counts(found, expected):
    for name, trials in found.items():
        if len(trials) != expected:
            raise WindowError(f"{name}: {len(trials)} trials in the log, expected {expected}")
    return found


def read_trials(log, cell):
    """Trial lines of the log, by test, in run order."""
    found = {}
    for name, values in trial_fields(log, "window_trial", [name for name, _, _ in TESTS]).items():
        side, edge = next((side, edge) for test, side, edge in TESTS if test == name)
        _, level, _ = levels(cell, side, edge)
        found[name] = [Trial(tdat - tclk, delay if landed else None, (qprior > vmid) == bool(level))
                       for _, tclk, tdat, delay, landed, qprior, vmid in values]
    return check_counts(found, 1 + STEPS)


def passes(delay, settled, opening):
    if delay is None:
        return False
    if opening:
        return abs(delay - settled) <= PUSH_OUT * abs(settled)
    return delay <= (1 + PUSH_OUT) * settled


def edge_of(name, trials, opening=False):
    """Setup or hold (s) of one test: where q's delay leaves 10 % of its settled value.

    The first trial is the settled one, far from the clock edge. Passing trials
    must all lie farther from the clock edge than failing ones, and the closest
    pair must lie within FOUND of each other. At the latch's opening edge a trial
    whose q moved before the closing edge is a failing one.
    """
    setup = name.startswith("setup")
    settled = trials[0]
    if settled.delay is None or settled.delay <= 0 or not settled.prior:
        raise WindowError(f"{name}: the settled run did not give a clean edge")
    # A data edge well ahead of the latch's closing edge reaches q before it: at
    # the opening edge that trial fails, as ngspice's search counted it.
    if any(not trial.prior for trial in trials) and not opening:
        raise WindowError(f"{name}: q did not hold the other level before the edge")
    distance = [-trial.offset if setup else trial.offset for trial in trials]
    good = [d for d, trial in zip(distance[1:], trials[1:]) if passes(trial.delay, settled.delay, opening)]
    bad = [d for d, trial in zip(distance[1:], trials[1:]) if not passes(trial.delay, settled.delay, opening)]
    if not good or not bad:
        raise WindowError(f"{name}: the search never found the edge ({len(good)} passing, {len(bad)} failing)")
    if min(good) <= max(bad):
        raise WindowError(f"{name}: passing and failing offsets interleave")
    if min(good) - max(bad) > FOUND:
        raise WindowError(f"{name}: the edge lies between {max(bad) * 1e12:.1f} and {min(good) * 1e12:.1f} ps")
    if min(good) >= distance[0]:
        raise WindowError(f"{name}: the edge lies at the settled offset")
    return 0.5 * (min(good) + max(bad)), settled.delay


def window(found, cell):
    """Setup, hold and window of each data edge, and the worse window."""
    figures = {}
    for name, side, edge in TESTS:
        opening = cell == "rx_latch" and side == "hold"
        value, settled = edge_of(name, found[name], opening)
        figures[f"{name}_ps"] = value * 1e12
        figures[f"settled_{name}_ps"] = settled * 1e12
    for edge in ("rise", "fall"):
        figures[f"window_{edge}_ps"] = figures[f"setup_{edge}_ps"] + figures[f"hold_{edge}_ps"]
    figures["setup_hold_ps"] = max(figures["window_rise_ps"], figures["window_fall_ps"])
    return figures


def worse_edge(figures):
    return "rising" if figures["window_rise_ps"] >= figures["window_fall_ps"] else "falling"


# ------------------------------------------------------------------------------
# tx_mux2 at the I clock
# ------------------------------------------------------------------------------
# Both inputs are taken on clk's rising edge, where d0's latch and d1's master
# close. y shows d0 from that edge and d1 from the falling edge after it, so d0's
# delay runs from the rising edge and d1's from the falling one.
#
# One transient holds a d0 test at the second rising edge and a d1 test at the
# third. Each pair is chosen so that y's level before either edge that shows a
# pin is fixed whether the other test passed or not: d1's level before its edge
# is y's before d0's, and d0's level after its edge is y's before d1's.
MUX_PAIRS    = [("setup_rise", "hold_rise"), ("setup_fall", "hold_fall"),
                ("hold_rise", "setup_fall"), ("hold_fall", "setup_rise")]
MUX_INPUTS   = ("d0", "d1")
MUX_TESTS    = [(f"{name}_{pin}", side, edge, pin) for pin in MUX_INPUTS for name, side, edge in TESTS]
MUX_SOURCE_R = 100               # I pair source impedance, as the lane's bench
MUX_SPAN     = 300e-12           # y looked at this long after the edge that shows it
MUX_STOP     = 550e-12           # run past the source edge that shows d1
MUX_BRACKET  = {"setup": (150e-12, -50e-12),   # source offsets; the pins' edges lie
                "hold":  (100e-12, -110e-12)}  # 100 to 140 ps more toward setup
MUX_STEPS    = 7                 # 1.6 ps at the end
# A 20 ps step ceiling moved y's delay by 0.5 ps against 5 ps, at a third of the
# CPU time (schematic, tt).
MUX_MAX_STEP = 20e-12


def mux_clock_sources():
    """I and its complement at the buffer's source, as pwl strings."""
    points, pointsb, level = ["0 0"], ["0 {vdd}"], 0
    for when in TIMING["tx_mux2"].clock:
        for time, value in ((when - EDGE / 2, level), (when + EDGE / 2, 1 - level)):
            points.append(f"{time:.4e} {{vdd*{value}}}")
            pointsb.append(f"{time:.4e} {{vdd*{1 - value}}}")
        level = 1 - level
    return "pwl(" + " ".join(points) + ")", "pwl(" + " ".join(pointsb) + ")"


def mux_circuit():
    """The I buffer with its row's load, two data stages and the driver's input on y.

    The loads are gate loads: as instances, the row's muxes and the driver took
    half the bench's CPU time.
    """
    clock, clockb = mux_clock_sources()
    lines = [
        "Vdd     vdd      0        {vdd}",
        "",
        "* I buffer from a 100 Ohm pair. Its row's other eight final muxes and the",
        "* 500 MHz divider load it as their clock pins' gates, 8 x 3.5/1.8 um and",
        "* 2.4/2 um on clk, 8 x 3/1.9 um and 4/1.2 um on clkb, with 400 um of wire",
        "* on each net.",
        f"Vin     insrc    0        {clock}",
        f"Vinb    inbsrc   0        {clockb}",
        f"Rin     insrc    in       {MUX_SOURCE_R}",
        f"Rinb    inbsrc   inb      {MUX_SOURCE_R}",
        "Xbuf    in       inb      clk  clkb vdd  0    tx_clkbuf",
        "XProw   vdd      clk      vdd  vdd  sg13_lv_pmos w=3.8u  l=0.13u m=8",
        "XNrow   0        clk      0    0    sg13_lv_nmos w=2.05u l=0.13u m=8",
        "XProwb  vdd      clkb     vdd  vdd  sg13_lv_pmos w=3.5u  l=0.13u m=8",
        "XNrowb  0        clkb     0    0    sg13_lv_nmos w=2.05u l=0.13u m=8",
        "XCrow   clk      0        cparasitic c=80f",
        "XCrowb  clkb     0        cparasitic c=80f",
        "",
        "* each input from a 200 Ohm source through a stage of the mux's output sizes;",
        "* levels and edges are set by alter in the control section",
    ]
    for pin in MUX_INPUTS:
        lines += [f"V{pin}     {pin}src    0        pwl(0 0 4n 0)",
                  f"R{pin}     {pin}src    {pin}in     {SOURCE_R}",
                  f"XP{pin}    {pin}       {pin}in     vdd  vdd  sg13_lv_pmos w=2u    l=0.13u",
                  f"XN{pin}    {pin}       {pin}in     0    0    sg13_lv_nmos w=1u    l=0.13u"]
    lines += ["",
              "* the mux into the driver's din gates, 2.4/1.2 and 2/1 um",
              "Xdut    d0       d1       clk  clkb y    vdd  0    tx_mux2",
              "XPdin   vdd      y        vdd  vdd  sg13_lv_pmos w=4.4u  l=0.13u",
              "XNdin   0        y        0    0    sg13_lv_nmos w=2.2u  l=0.13u"]
    return "\n".join(lines) + "\n"


def mux_levels(side, edge):
    """Levels of the pin under test before and after its edge, and the level taken."""
    rising = edge == "rise"
    final = int(rising if side == "setup" else not rising)
    return ((1 - final, final) if side == "setup" else (final, 1 - final)), final


def mux_edges(pin):
    """Source edges that take the pin and that show it on y, and the pin's clock counts."""
    timing = TIMING["tx_mux2"]
    rise = timing.measured + (pin == "d1")
    taken = timing.clock[2 * rise - 2]
    return taken, timing.clock[2 * rise - 1] if pin == "d1" else taken, rise


def mux_trial(tests, stop):
    """Control lines of one transient: both pins' sources, measures and trial lines,
    and the shell variables landed_PIN and delay_PIN."""
    lines = []
    for name, side, edge, pin in tests:
        taken, _, _ = mux_edges(pin)
        lines += [f"let tstart = {taken - EDGE / 2:.4e} + toffset_{pin}",
                  f"let tend = {taken + EDGE / 2:.4e} + toffset_{pin}",
                  "set tstart = $&tstart", "set tend = $&tend",
                  f"alter @v{pin}[pwl] = [ 0 $va_{pin} $tstart $va_{pin} $tend $vb_{pin} {stop:.4e} $vb_{pin} ]"]
    lines += [f"tran 1p {stop:.4e} 0 {MUX_MAX_STEP:.1e}", "let vmid = 0.5*v(vdd)[0]"]
    for name, side, edge, pin in tests:
        _, final = mux_levels(side, edge)
        _, _, rise = mux_edges(pin)
        shown = "fall" if pin == "d1" else "rise"
        sense = "rise" if final else "fall"
        lines += [f"meas tran tclk when v(clk)=$&vmid rise={rise}",
                  f"meas tran tshow when v(clk)=$&vmid {shown}={rise}",
                  f"meas tran tdat when v({pin})=$&vmid cross=last",
                  f"let tlast = tshow + {MUX_SPAN:.4e}",
                  "meas tran yprior find v(y) at=$&tshow",
                  "meas tran yend find v(y) at=$&tlast",
                  f"let landed = (yend gt vmid) eq {final}",
                  f"let primed = (yprior gt vmid) eq {1 - final}",
                  "let delay = 1",
                  "let tsearch = tlast + 40e-12",
                  "if landed and primed",
                  f"  meas tran ty when v(y)=$&vmid {sense}=last from=$&tshow to=$&tsearch",
                  "  let delay = ty - tshow",
                  "end",
                  f"echo window_trial {name} $toffset_{pin} $&tclk $&tdat $&delay $&landed $&yprior $&vmid",
                  f"set landed_{pin} = $&landed",
                  f"set delay_{pin} = $&delay"]
    return lines + ["destroy", "setplot const"]


def mux_control():
    """One bisection a test, two tests a transient."""
    lines = [".control", "setplot const", "let supply = @vdd[dc]"]
    stop = mux_edges("d1")[1] + MUX_STOP
    for names in MUX_PAIRS:
        tests = [next(test for test in MUX_TESTS if test[0] == f"{name}_{pin}")
                 for name, pin in zip(names, MUX_INPUTS)]
        lines += ["", "* " + " and ".join(test[0] for test in tests)]
        for name, side, edge, pin in tests:
            (before, after), _ = mux_levels(side, edge)
            sign = -1 if side == "setup" else 1
            good, bad = MUX_BRACKET[side]
            # The data stages invert, so each source level is the complement
            lines += [f"let va_{pin} = supply*{1 - before}", f"set va_{pin} = $&va_{pin}",
                      f"let vb_{pin} = supply*{1 - after}", f"set vb_{pin} = $&vb_{pin}",
                      f"let good_{pin} = {good:.4e}", f"let bad_{pin} = {bad:.4e}",
                      f"let toffset_{pin} = {sign * SETTLED:.4e}", f"set toffset_{pin} = $&toffset_{pin}"]
        lines += mux_trial(tests, stop)
        for name, _, _, pin in tests:
            lines += [f"if $landed_{pin} eq 0", f"  echo window_error {name} settled run missed its level", "end",
                      f"set settled_{pin} = $delay_{pin}"]
        lines += ["let step = 0", f"while step lt {MUX_STEPS}"]
        for _, side, _, pin in tests:
            sign = -1 if side == "setup" else 1
            lines += [f"  let offset_{pin} = 0.5*(good_{pin} + bad_{pin})",
                      f"  let toffset_{pin} = {sign}*offset_{pin}", f"  set toffset_{pin} = $&toffset_{pin}"]
        lines += ["  " + line for line in mux_trial(tests, stop)]
        for _, _, _, pin in tests:
            lines += [f"  let ok = $landed_{pin} and ($delay_{pin} le {1 + PUSH_OUT}*$settled_{pin})",
                      "  if ok", f"    let good_{pin} = offset_{pin}", "  else", f"    let bad_{pin} = offset_{pin}",
                      "  end"]
        lines += ["  let step = step + 1", "end"]
    lines += [".endc", ".end"]
    return lines


def mux_deck(header, netlist):
    return "\n".join(["tx_mux2 window: setup plus hold of both inputs against the I clock", header,
                      netlist, mux_circuit()] + mux_control()) + "\n"


def mux_read_trials(log):
    """The mux's trial lines by test, in run order, each checked as read_trials checks."""
    finals = {name: mux_levels(side, edge)[1] for name, side, edge, _ in MUX_TESTS}
    found = {}
    for name, values in trial_fields(log, "window_trial", finals).items():
        found[name] = [Trial(tdat - tclk, delay if landed else None, (yprior > vmid) == (finals[name] == 0))
                       for _, tclk, tdat, delay, landed, yprior, vmid in values]
    return check_counts(found, 1 + MUX_STEPS)


def mux_window(found):
    """Setup, hold and window of each pin and data edge, and the widest window."""
    figures = {}
    for name, _, _, _ in MUX_TESTS:
        value, settled = edge_of(name, found[name])
        figures[f"{name}_ps"] = value * 1e12
        figures[f"settled_{name}_ps"] = settled * 1e12
    for pin in MUX_INPUTS:
        for edge in ("rise", "fall"):
            figures[f"window_{edge}_{pin}_ps"] = figures[f"setup_{edge}_{pin}_ps"] + figures[f"hold_{edge}_{pin}_ps"]
    figures["setup_hold_ps"] = max(figures[f"window_{edge}_{pin}_ps"] for pin in MUX_INPUTS
                                   for edge in ("rise", "fall"))
    return figures


def mux_worst(figures):
    """Pin and data edge of the widest window."""
    windows = {(pin, edge): figures[f"window_{edge}_{pin}_ps"] for pin in MUX_INPUTS for edge in ("rise", "fall")}
    return max(windows, key=windows.get)


def mux_report(figures):
    for pin in MUX_INPUTS:
        for edge in ("rise", "fall"):
            key = f"{edge}_{pin}"
            print(f"{pin} {edge} data: setup {figures[f'setup_{key}_ps']:.1f} ps, hold {figures[f'hold_{key}_ps']:.1f} ps, "
                  f"settled delay {figures[f'settled_setup_{key}_ps']:.1f} and {figures[f'settled_hold_{key}_ps']:.1f} ps")
    pin, edge = mux_worst(figures)
    print(f"widest window: {pin}, {'rising' if edge == 'rise' else 'falling'} data")
    for name, _, _, _ in MUX_TESTS:
        print(f"{name}_ps = {figures[f'{name}_ps']:.2f}")
    for pin in MUX_INPUTS:
        for edge in ("rise", "fall"):
            print(f"window_{edge}_{pin}_ps = {figures[f'window_{edge}_{pin}_ps']:.2f}")
    print(f"setup_hold_ps = {figures['setup_hold_ps']:.2f}")


# ------------------------------------------------------------------------------
# rx_demux2: both capture edges from the 500 MHz divider
# ------------------------------------------------------------------------------
# The divider's 1 GHz clock starts low with rstb low, which defines its state: c2
# low, c2b high. rstb rises before the first clock edge, so c2 rises after source
# edges 0, 2, 4 ... and c2b after edges 1, 3, 5 ..., counted from DEMUX_FIRST.
DEMUX_PERIOD   = 1e-9            # source clock into the divider
DEMUX_FIRST    = 0.3e-9          # its first rising edge
DEMUX_RELEASE  = 0.05e-9         # rstb edge
DEMUX_SKEW     = {"even": 150e-12, "odd": 290e-12}   # clock less data latency, first guess
DEMUX_LATENCY  = 450e-12         # source edge to capture edge, at most
DEMUX_BETWEEN  = 550e-12         # level change between searches, after the hold test's clock
DEMUX_STEPS    = 6               # 2.97 ps at the end, within FOUND
DEMUX_BRACKET  = {"setup": (160e-12, -30e-12),   # pin offsets of a passing and a failing
                  "hold":  (90e-12, -100e-12)}   # data edge, from the clock edge
DEMUX_MAX_STEP = 40e-12
DEMUX_PLACED   = 25e-12          # data crossing from its place at the pins, at most

# Flop: capture clock pin, its output node, and the parity of the source edges it
# takes. The even flop's output is probed inside the cell, ahead of its retiming
# latch, whose q0 only moves at the next falling clk edge.
DEMUX_FLOPS = {"even": ("c2",  "xdut.s0", 0),
               "odd":  ("c2b", "q1",      1)}

# Searches, each a pair of tests run side by side in slots of one transient a step,
# from the source edge given. Each flop first takes the starting level at a prior
# capture; the first test's flop then takes a data edge near its next capture, and
# the other flop the return edge at its next one. So the first test is a setup and
# the second a hold test, and every test comes once.
DEMUX_SEARCHES = [((("even", "setup", "rise"), ("odd",  "hold", "fall")), 0),
                  ((("even", "setup", "fall"), ("odd",  "hold", "rise")), 4),
                  ((("odd",  "setup", "rise"), ("even", "hold", "fall")), 8),
                  ((("odd",  "setup", "fall"), ("even", "hold", "rise")), 12)]
DEMUX_TESTS = [test for pair, _ in DEMUX_SEARCHES for test in pair]


def demux_name(test):
    return "_".join(test)


def demux_levels(side, edge):
    """Data levels at the prior capture, before and after the edge under test,
    and the flop's output before and after the measured capture."""
    high = 1 if edge == "rise" else 0
    if side == "hold":
        return (high, 1 - high, high), high, 1 - high
    return (1 - high, 1 - high, high), 1 - high, high


def demux_edges(pair, base):
    """Source edges of the two measured captures of a search."""
    (first, _, _), (second, _, _) = pair
    measured = base + 2 + DEMUX_FLOPS[first][2]
    return measured, measured + 1


def demux_source(edge):
    return DEMUX_FIRST + edge * DEMUX_PERIOD


def demux_rise(flop, edge):
    """ngspice's count of the flop's clock rises up to a source edge."""
    return edge // 2 + 1 if DEMUX_FLOPS[flop][2] == 0 else (edge + 1) // 2


def demux_stop():
    last = max(demux_edges(pair, base)[1] for pair, base in DEMUX_SEARCHES)
    return demux_source(last) + DEMUX_LATENCY + SPAN + 100e-12


def demux_plan():
    """Levels of each search's data and the check that its tests fit one slot."""
    plan = []
    for pair, base in DEMUX_SEARCHES:
        first, second = pair
        (da, db, dc), _, _ = demux_levels(*first[1:])
        if first[1] != "setup" or second[1] != "hold" or first[0] == second[0]:
            raise WindowError(f"{demux_name(first)} and {demux_name(second)} cannot share a slot")
        if demux_levels(*second[1:])[0] != (da, dc, da):
            raise WindowError(f"{demux_name(first)} and {demux_name(second)} need other data levels")
        plan.append((pair, base, da, dc))
    for (_, _, start, _), (pair, base, following, _) in zip(plan, plan[1:]):
        if start == following:
            raise WindowError(f"no level change ahead of {demux_name(pair[0])}")
    return plan


def demux_circuit():
    """Divider into the cell's clock pins, data through a transparent retiming latch.

    The sibling demux and the 250 MHz divider are gate loads of their clock pins, and
    each output drives the d pin of a next-stage demux as a gate load.
    """
    stop = demux_stop()
    points, level, when = ["0 0"], 0, DEMUX_FIRST
    while when < stop:
        points += [f"{when - EDGE / 2:.4e} {{vdd*{level}}}", f"{when + EDGE / 2:.4e} {{vdd*{1 - level}}}"]
        level, when = 1 - level, when + DEMUX_PERIOD / 2
    lines = [
        "Vdd     vdd      0        {vdd}",
        "",
        "* 500 MHz divider from a real 1 GHz edge, reset released ahead of it",
        f"Vclk    clksrc   0        pwl({' '.join(points)})",
        f"Rclk    clksrc   clkin    {SOURCE_R}",
        f"Vrst    rstsrc   0        pwl(0 0 {DEMUX_RELEASE - EDGE / 2:.4e} 0 {DEMUX_RELEASE + EDGE / 2:.4e} {{vdd}})",
        f"Rrst    rstsrc   rstb     {SOURCE_R}",
        "Xdiv    clkin    rstb     c2   c2b  vdd  0    rx_div2",
        "XNc2    0        c2       0    0    sg13_lv_nmos w=0.4u  l=0.13u  m=2   $ sibling demux and 250 MHz divider",
        "XPc2    vdd      c2       vdd  vdd  sg13_lv_pmos w=0.8u  l=0.13u  m=2",
        "XNc2b   0        c2b      0    0    sg13_lv_nmos w=0.4u  l=0.13u   $ sibling demux",
        "XPc2b   vdd      c2b      vdd  vdd  sg13_lv_pmos w=0.8u  l=0.13u",
        "",
        "* data through the retiming latch held open; levels and edges set by alter",
        "Vdat    datsrc   0        pwl(0 0 1n 0)",
        f"Rdat    datsrc   datin    {SOURCE_R}",
        "Xsrc    datin    0        d    vdd  0    rx_latch",
        "",
        "Xdut    d        c2       c2b  q0   q1   vdd  0    rx_demux2",
        "XNq0    0        q0       0    0    sg13_lv_nmos w=1u    l=0.13u  m=2   $ next stage's d pin",
        "XPq0    vdd      q0       vdd  vdd  sg13_lv_pmos w=0.8u  l=0.13u  m=2",
        "XNq1    0        q1       0    0    sg13_lv_nmos w=1u    l=0.13u  m=2",
        "XPq1    vdd      q1       vdd  vdd  sg13_lv_pmos w=0.8u  l=0.13u  m=2",
    ]
    return "\n".join(lines) + "\n"


def demux_trial(plan):
    """Control lines of one transient holding every search's slot. Test k's pin
    offset target is offset{k}; it leaves the shell variables landed{k}, delay{k}
    and pin{k}."""
    stop = demux_stop()
    points, crossing, tests = ["0", f"$v{plan[0][2]}"], 0, []
    for index, (pair, base, start, after) in enumerate(plan):
        if index:
            previous, previous_base = plan[index - 1][:2]
            change = (demux_source(demux_edges(previous, previous_base)[1]) + DEMUX_SKEW[previous[1][0]]
                      + DEMUX_BETWEEN)
            points += [f"{change - EDGE / 2:.4e}", f"$v{1 - start}", f"{change + EDGE / 2:.4e}", f"$v{start}"]
            crossing += 1
        for test, edge, level in zip(pair, demux_edges(pair, base), (after, start)):
            k = DEMUX_TESTS.index(test)
            crossing += 1
            tests.append((k, test, edge, crossing))
            points += [f"$from{k}", f"$v{1 - level}", f"$to{k}", f"$v{level}"]
    points += [f"{stop:.4e}", f"$v{plan[-1][2]}"]

    lines = []
    for k, test, edge, _ in tests:
        lines += [f"let from{k} = {demux_source(edge) - EDGE / 2:.4e} + skew{k} + offset{k}",
                  f"let to{k} = from{k} + {EDGE:.4e}", f"set from{k} = $&from{k}", f"set to{k} = $&to{k}"]
    lines += ["alter @vdat[pwl] = [ " + " ".join(points) + " ]",
              f"tran 5p {stop:.4e} 0 {DEMUX_MAX_STEP:.1e}",
              "let vmid = 0.5*v(vdd)[0]"]
    for k, test, edge, crossing in tests:
        flop, side, data_edge = test
        clock, node, _ = DEMUX_FLOPS[flop]
        _, prior, final = demux_levels(side, data_edge)
        sense = "rise" if final else "fall"
        lines += [f"meas tran tclk{k} when v({clock})=$&vmid rise={demux_rise(flop, edge)}",
                  f"meas tran tdat{k} when v(d)=$&vmid cross={crossing}",
                  f"let tlast{k} = tclk{k} + {SPAN:.4e}",
                  f"meas tran qprior{k} find v({node}) at=$&tclk{k}",
                  f"meas tran qend{k} find v({node}) at=$&tlast{k}",
                  f"let landed{k} = (qend{k} gt vmid) eq {final}",
                  f"let primed{k} = (qprior{k} gt vmid) eq {prior}",
                  f"let delay{k} = 1",
                  f"let tsearch{k} = tlast{k} + 40e-12",
                  f"if landed{k} and primed{k}",
                  f"  meas tran tq{k} when v({node})=$&vmid {sense}=last from=$&tclk{k} to=$&tsearch{k}",
                  f"  let delay{k} = tq{k} - tclk{k}",
                  "end",
                  f"let pin{k} = tdat{k} - tclk{k}",
                  f"echo demux_trial {demux_name(test)} $&offset{k} $&tclk{k} $&tdat{k} "
                  f"$&delay{k} $&landed{k} $&qprior{k} $&vmid",
                  f"set landed{k} = $&landed{k}", f"set delay{k} = $&delay{k}", f"set pin{k} = $&pin{k}"]
    return lines + ["destroy", "setplot const"]


def demux_control():
    """A settled run that also finds each data path's skew against its clock, then
    bisection of every test's pin offset at once."""
    plan = demux_plan()
    lines = [".control", "setplot const", "let supply = @vdd[dc]",
             "let v0 = 0", "set v0 = $&v0", "let v1 = supply", "set v1 = $&v1"]
    for k, (flop, side, _) in enumerate(DEMUX_TESTS):
        sign = -1 if side == "setup" else 1
        good, bad = DEMUX_BRACKET[side]
        lines += [f"let skew{k} = {DEMUX_SKEW[flop]:.4e}", f"let offset{k} = {sign * SETTLED:.4e}",
                  f"let good{k} = {good:.4e}", f"let bad{k} = {bad:.4e}"]
    lines += demux_trial(plan)
    for k, test in enumerate(DEMUX_TESTS):
        lines += [f"if $landed{k} eq 0", f"  echo window_error {demux_name(test)} settled run missed its level", "end",
                  f"set settled{k} = $delay{k}", f"let skew{k} = skew{k} + offset{k} - $pin{k}"]
    lines += ["", "let step = 0", f"while step lt {DEMUX_STEPS}"]
    for k, (_, side, _) in enumerate(DEMUX_TESTS):
        sign = -1 if side == "setup" else 1
        lines += [f"  let offset{k} = {sign}*0.5*(good{k} + bad{k})"]
    lines += ["  " + line for line in demux_trial(plan)]
    for k, (_, side, _) in enumerate(DEMUX_TESTS):
        sign = -1 if side == "setup" else 1
        lines += [f"  let ok = $landed{k} and ($delay{k} le {1 + PUSH_OUT}*$settled{k})",
                  "  if ok", f"    let good{k} = {sign}*offset{k}", "  else", f"    let bad{k} = {sign}*offset{k}", "  end"]
    lines += ["  let step = step + 1", "end"]
    return lines + [".endc", ".end"]


def demux_deck(header, netlist):
    return "\n".join(["rx_demux2 window: setup plus hold of both capture edges", header, netlist,
                      demux_circuit()] + demux_control()) + "\n"


class Placed(NamedTuple):
    placed: float        # data edge from the clock edge where the search put it, s
    pin: float           # and where it crossed at the pins
    delay: float         # q delay, s, or None where q missed the level
    prior: bool          # q held the other level before the edge


def demux_trials(log):
    """Trial lines of the log by test, in run order."""
    found = {}
    for name, values in trial_fields(log, "demux_trial", [demux_name(test) for test in DEMUX_TESTS]).items():
        _, side, edge = name.split("_")
        _, level, _ = demux_levels(side, edge)
        found[name] = [Placed(placed, tdat - tclk, delay if landed else None, (qprior > vmid) == bool(level))
                       for placed, tclk, tdat, delay, landed, qprior, vmid in values]
    return check_counts(found, 1 + DEMUX_STEPS)


def demux_edge(name, trials):
    """Setup or hold (s) at the pins of one test, and its settled delay.

    The search orders its trials by where it placed the data edge, with the data
    path's latency of the settled run. Near the clock edge the pin's crossing moves
    by up to ten ps from its place, by coupling, so the passing and failing trials
    are told apart by place, and the edge lies between the pin crossings of the
    closest pair. A crossing farther than DEMUX_PLACED from its place was not the
    edge placed, and fails.
    """
    setup = "setup_" in name
    settled = trials[0]
    if settled.delay is None or settled.delay <= 0 or not settled.prior:
        raise WindowError(f"{name}: the settled run did not give a clean edge")
    if not all(trial.prior for trial in trials):
        raise WindowError(f"{name}: q did not hold the other level before the edge")
    for trial in trials[1:]:
        if abs(trial.pin - trial.placed) > DEMUX_PLACED:
            raise WindowError(f"{name}: data edge {trial.pin * 1e12:.1f} ps from the clock edge, "
                              f"placed at {trial.placed * 1e12:.1f} ps")
    sign = -1 if setup else 1
    good = [trial for trial in trials[1:] if passes(trial.delay, settled.delay, False)]
    bad = [trial for trial in trials[1:] if not passes(trial.delay, settled.delay, False)]
    if not good or not bad:
        raise WindowError(f"{name}: the search never found the edge ({len(good)} passing, {len(bad)} failing)")
    closest = min(good, key=lambda trial: sign * trial.placed)
    farthest = max(bad, key=lambda trial: sign * trial.placed)
    if sign * closest.placed <= sign * farthest.placed:
        raise WindowError(f"{name}: passing and failing offsets interleave")
    if sign * (closest.placed - farthest.placed) > FOUND:
        raise WindowError(f"{name}: the edge lies between {sign * farthest.placed * 1e12:.1f} and "
                          f"{sign * closest.placed * 1e12:.1f} ps")
    if sign * closest.placed >= sign * settled.pin:
        raise WindowError(f"{name}: the edge lies at the settled offset")
    return 0.5 * sign * (closest.pin + farthest.pin), settled.delay


def demux_window(found):
    """Setup, hold and window of each flop and data edge; the row is the worse flop's worse edge."""
    figures = {}
    for flop in DEMUX_FLOPS:
        for side in ("setup", "hold"):
            for edge in ("rise", "fall"):
                name = f"{flop}_{side}_{edge}"
                value, settled = demux_edge(f"{flop} flop, {side}_{edge}", found[name])
                figures[f"{name}_ps"] = value * 1e12
                figures[f"{flop}_settled_{side}_{edge}_ps"] = settled * 1e12
        for edge in ("rise", "fall"):
            figures[f"{flop}_window_{edge}_ps"] = figures[f"{flop}_setup_{edge}_ps"] + figures[f"{flop}_hold_{edge}_ps"]
        figures[f"{flop}_window_ps"] = max(figures[f"{flop}_window_rise_ps"], figures[f"{flop}_window_fall_ps"])
    figures["setup_hold_ps"] = max(figures["even_window_ps"], figures["odd_window_ps"])
    return figures


def demux_worse(figures):
    """Worse flop and its worse data edge."""
    flop = "even" if figures["even_window_ps"] >= figures["odd_window_ps"] else "odd"
    edge = "rise" if figures[f"{flop}_window_rise_ps"] >= figures[f"{flop}_window_fall_ps"] else "fall"
    return flop, edge


def demux_main(args):
    try:
        corner, header, netlist, folder = spice.bench_environment(
            "window_rx_demux2", CELLS["rx_demux2"], args.corner, args.dir, extracted=args.extracted)
        started = spice.child_cpu_seconds()
        spice.run(demux_deck(header, netlist), folder, "window")
        figures = demux_window(demux_trials(read_log(folder / "window.log")))
    except (WindowError, spice.SimulationError) as error:
        print(f"window: {error}", file=sys.stderr)
        return 1

    print(f"rx_demux2 window at {corner}, run folder {folder}")
    for flop, (clock, _, _) in DEMUX_FLOPS.items():
        for edge in ("rise", "fall"):
            print(f"{flop} flop on {clock} rising, {edge} data: setup {figures[f'{flop}_setup_{edge}_ps']:.1f} ps, "
                  f"hold {figures[f'{flop}_hold_{edge}_ps']:.1f} ps, settled delay "
                  f"{figures[f'{flop}_settled_setup_{edge}_ps']:.1f} and {figures[f'{flop}_settled_hold_{edge}_ps']:.1f} ps")
    flop, edge = demux_worse(figures)
    print(f"worse capture: {flop} flop, {'rising' if edge == 'rise' else 'falling'} data")
    for flop in DEMUX_FLOPS:
        for key in ("setup_rise", "hold_rise", "setup_fall", "hold_fall", "window_rise", "window_fall"):
            print(f"{flop}_{key}_ps = {figures[f'{flop}_{key}_ps']:.2f}")
    print(f"setup_hold_ps = {figures['setup_hold_ps']:.2f}")
    print(f"cpu_s = {spice.child_cpu_seconds() - started:.1f}")
    return 0


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Setup plus hold window of a clocked leaf at one corner")
    parser.add_argument("--cell", choices=sorted(CELLS), required=True)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--dir", default=None)
    parser.add_argument("--extracted", action="store_true",
                        help="outside signoff, simulate the drawn cells' extractions (make extract)")
    args = parser.parse_args(argv)

    # A cell that sim/spice.py does not know as drawn would run as its schematic
    if args.extracted and args.cell not in spice.EXTRACTED:
        print(f"window: no extraction of {args.cell} is known outside signoff; run signoff sim", file=sys.stderr)
        return 1
    if args.cell == "rx_demux2":
        return demux_main(args)

    try:
        corner, header, netlist, folder = spice.bench_environment(
            f"window_{args.cell}", CELLS[args.cell], args.corner, args.dir, extracted=args.extracted)
        started = spice.child_cpu_seconds()
        if args.cell == "tx_mux2":
            spice.run(mux_deck(header, netlist), folder, "window")
            figures = mux_window(mux_read_trials(read_log(folder / "window.log")))
        else:
            spice.run(deck(args.cell, header, netlist), folder, "window")
            figures = window(read_trials(read_log(folder / "window.log"), args.cell), args.cell)
    except (WindowError, spice.SimulationError) as error:
        print(f"window: {error}", file=sys.stderr)
        return 1

    print(f"{args.cell} window at {corner}, run folder {folder}")
    if args.cell == "tx_mux2":
        mux_report(figures)
        print(f"cpu_s = {spice.child_cpu_seconds() - started:.1f}")
        return 0
    for edge in ("rise", "fall"):
        print(f"{edge} data: setup {figures[f'setup_{edge}_ps']:.1f} ps, hold {figures[f'hold_{edge}_ps']:.1f} ps, "
              f"settled delay {figures[f'settled_setup_{edge}_ps']:.1f} and {figures[f'settled_hold_{edge}_ps']:.1f} ps")
    print(f"worse data edge: {worse_edge(figures)}")
    for key in ("setup_rise_ps", "hold_rise_ps", "setup_fall_ps", "hold_fall_ps",
                "window_rise_ps", "window_fall_ps", "setup_hold_ps"):
        print(f"{key} = {figures[key]:.2f}")
    print(f"cpu_s = {spice.child_cpu_seconds() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
