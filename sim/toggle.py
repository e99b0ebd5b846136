# ------------------------------------------------------------------------------
# toggle.py    highest input clock of a divide-by-two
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
EDGE      = 40e-12               # source edges, 0 to 100 %
SOURCE_R  = {"rx_div2": 200,     # tree-leaf stage's input and the reset, Ohm
             "tx_div2": 100}     # I pair into the clock buffer, as the lane's
BRACKET   = (1.0e9, 5.0e9)       # passing and failing input clock, Hz
STEPS     = 7                    # bisection steps, 31 MHz at the end
FOUND     = 35e6                 # widest bracket that places the highest clock
RELEASE   = 2.5                  # reset release, input periods, mid clock-low phase
SETTLE    = 3                    # input periods after the release before judging
PERIODS   = 3                    # output periods judged
SPARE     = 2.5                  # input periods simulated after the last judged edge
STEP_PER  = 10                   # largest time step, a fraction of the input period
HIGH      = 0.9                  # full swing: each output period reaches these
LOW       = 0.1                  # fractions of vdd
SHORTEST  = 1.5                  # output period bounds, in input periods
LONGEST   = 2.5

# Cells from the sign-off netlist, and upper-level netlists
CELLS = {"rx_div2": ["rx_div2", "rx_clkbuf"],
         "tx_div2": ["tx_div2", "tx_clkbuf"]}
UPPER_LEVELS = {"rx_div2": [],
                "tx_div2": ["circuits/tx/tx_clkload.sp"]}

# TX pins of one lane's muxes and the other lanes' (tx_clkload), and row wire
# per shared clock, as the lane has them: ck1 d3's final mux and eight others,
# ck2 d3's two 500 MHz muxes and sixteen others, ck4 four and thirty-two
TX_MUX_PINS = {"ck1": 9, "ck2": 18, "ck4": 36}
ROW_WIRE_F  = 400 * 0.2e-15

# The lane's start state of its first and second TX divider, ck1 low at time zero
TX_START = {"xdut":  {"slave": 1, "slaveb": 0, "master": 1, "masterb": 0},
            "xnext": {"slave": 1, "slaveb": 0, "master": 0, "masterb": 1}}


class ToggleError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def clock_values(period, supply, invert=False):
    """Pulse values of a 50 % clock with EDGE edges, the first a quarter period in."""
    low, high = (supply, "0") if invert else ("0", supply)
    return f"{low} {high} {period / 4:.6e} {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.6e} {period:.6e}"


def release_values(period, supply):
    return f"0 0 {RELEASE * period - EDGE / 2:.6e} 0 {RELEASE * period + EDGE / 2:.6e} {supply}"


def rx_circuit():
    """Tree-leaf stage with the lane's leaf, the divider, and on its outputs the next
    divider and the 500 MHz demux stages' clock pins, reset shared as in rx_lane."""
    lines = [
        "* tree leaf stage from a real edge, its 40 um wire and the leaf's other clock pins",
        f"Vclk    clksrc   0        pulse({clock_values(1 / BRACKET[0], '{vdd}')})",
        f"Rclk    clksrc   clkin    {SOURCE_R['rx_div2']}",
        "Xleaf   clkin    leaf     vdd  0    rx_clkbuf m=2",
        "XC1     leaf     0        cparasitic c=4f",
        "XR1     leaf     clk      Rparasitic r=20.6",
        "XC2     clk      0        cparasitic c=4f",
        "Xclkf   clk      clkf     vdd  0    rx_clkbuf m=1",
    ]
    lines += leaf_pin_loads("clk", "clkf")
    lines += [
        "",
        "* reset low from the start, released mid clock-low phase",
        f"Vrst    rstsrc   0        pwl({release_values(1 / BRACKET[0], '{vdd}')})",
        f"Rrst    rstsrc   rstb     {SOURCE_R['rx_div2']}",
        "",
        "* divider and the next divider",
        "Xdut    clk      rstb     q    qb   vdd  0    rx_div2",
        "Xnext   q        rstb     c4   c4b  vdd  0    rx_div2",
        "",
        "* The demux stages' clock pins are the gates of their first inverters,",
        "* 0.4/0.8 um a pin: two instances of rx_demux2 took 2.2 CPU s a step",
        "* against 0.6 without them. 500 MHz pins, then 250 MHz and the word clock.",
    ]
    lines += divider_pin_loads("q", "qb", "c4", "c4b")
    return lines


def tx_circuit():
    """I buffer from the lane's clock sources, the divider and the next one, each
    clock pair with the lane's mux clock pins and row wire."""
    lines = [
        "* I pair through the lane's source impedance into the buffer",
        f"Vini    sini     0        pulse({clock_values(1 / BRACKET[0], '{vdd}')})",
        f"Vinib   sinib    0        pulse({clock_values(1 / BRACKET[0], '{vdd}', invert=True)})",
        f"Rini    sini     ini      {SOURCE_R['tx_div2']}",
        f"Rinib   sinib    inib     {SOURCE_R['tx_div2']}",
        "Xbuf    ini      inib     clk  clkb vdd  0    tx_clkbuf",
        "",
        "* divider and the next divider",
        "Xdut    clk      clkb     q    qb   vdd  0    tx_div2",
        "Xnext   q        qb       c4   c4b  vdd  0    tx_div2",
        "",
        "* mux clock pins and row wire on each pair; the muxes take ck2b and ck4b on ck",
    ]
    for clk, clkb, key in (("clk", "clkb", "ck1"), ("qb", "q", "ck2"), ("c4b", "c4", "ck4")):
        lines.append(f"Xload_{key} {clk} {clkb} vdd 0 tx_clkload m={TX_MUX_PINS[key]}")
        lines.append(f"Xwire_{key} {clk} 0 cparasitic c={ROW_WIRE_F:.3e}")
        lines.append(f"Xwire_{key}b {clkb} 0 cparasitic c={ROW_WIRE_F:.3e}")
    for instance, state in TX_START.items():
        lines.append(".ic " + " ".join(f"v({instance}.{node})={{vdd*{level}}}" for node, level in state.items()))
    return lines


def circuit(cell):
    lines = ["Vdd     vdd      0        {vdd}", ""]
    lines += rx_circuit() if cell == "rx_div2" else tx_circuit()
    lines.append(".save v(clk) v(q) v(qb) v(vdd)")
    return "\n".join(lines) + "\n"


def judged_start():
    """Start of the judged span, in input periods."""
    return RELEASE + SETTLE


def verdict_lines(cell):
    """Control lines that leave ok at 1 where both outputs divide with full swing.

    They follow judge() below: consecutive rising crossings of vdd/2 after the
    judged start, one output period between each pair, the output above HIGH
    between a rising crossing and the next falling one and below LOW from there
    to the next rising crossing.
    """
    lines = ["let vsup = v(vdd)[0]", "let vmid = 0.5*vsup", f"let tjudge = {judged_start()}*tper",
             "let npoints = length(time)", "let last = npoints - 1", "let before = npoints - 2",
             "let ok = 1"]
    if cell == "rx_div2":
        lines += [f"let trel = {RELEASE}*tper",
                  "meas tran qheld find v(q) at=$&trel",
                  "meas tran qbheld find v(qb) at=$&trel",
                  f"if qheld gt {LOW}*vsup or qbheld lt {HIGH}*vsup",
                  "  let ok = 0",
                  "end"]
    # A rising crossing is judged where its later point lies at or after tjudge:
    # meas counted from tjudge misplaces one whose points straddle it.
    lines.append("let judged = time[1,$&last] ge tjudge")
    for out in ("q", "qb"):
        lines += [f"let ups_{out} = (v({out})[1,$&last] ge vmid) and (v({out})[0,$&before] lt vmid)",
                  f"let early_{out} = floor(mean(ups_{out}*(1 - judged))*length(ups_{out}) + 0.5)",
                  f"let count_{out} = floor(mean(ups_{out}*judged)*length(ups_{out}) + 0.5)",
                  f"if count_{out} lt {PERIODS + 1}",
                  "  let ok = 0",
                  "else"]
        for k in range(1, PERIODS + 2):
            lines += [f"  let index = early_{out} + {k}",
                      f"  meas tran r{k}_{out} when v({out})=$&vmid rise=$&index"]
        for k in range(1, PERIODS + 1):
            rise, after = f"r{k}_{out}", f"r{k + 1}_{out}"
            fall = f"f{k}_{out}"
            lines += [f"  meas tran {fall} when v({out})=$&vmid fall=1 from=$&{rise}",
                      f"  let span = {after} - {rise}",
                      f"  let upper = (time ge {rise}) and (time le {fall})",
                      f"  let lower = (time ge {fall}) and (time le {after})",
                      f"  let top = vecmax(v({out})*upper)",
                      f"  let bottom = vecmin(v({out}) + (1 - lower)*10)",
                      f"  if span lt {SHORTEST}*tper or span gt {LONGEST}*tper or top lt {HIGH}*vsup"
                      f" or bottom gt {LOW}*vsup",
                      "    let ok = 0",
                      "  end"]
        lines.append("end")
    return lines


def trial_lines(cell, index):
    """One transient at the frequency freq, its waveforms and its verdict in $ok.

    The sources' timing is changed by alter, which keeps the deck as read: each
    alterparam with its reset read the kit's model deck again, 0.57 CPU s a step.
    """
    stop = judged_start() + 2 * PERIODS + SPARE
    lines = ["let tper = 1/freq", "let tquarter = tper/4", f"let twidth = tper/2 - {EDGE:.3e}",
             f"let tlow = {RELEASE}*tper - {EDGE / 2:.3e}", f"let thigh = {RELEASE}*tper + {EDGE / 2:.3e}"]
    timing = f"$&tquarter {EDGE:.3e} {EDGE:.3e} $&twidth $&tper"
    if cell == "rx_div2":
        lines += [f"alter @vclk[pulse] = [ 0 $&supply {timing} ]",
                  "alter @vrst[pwl] = [ 0 0 $&tlow 0 $&thigh $&supply ]"]
    else:
        lines += [f"alter @vini[pulse] = [ 0 $&supply {timing} ]",
                  f"alter @vinib[pulse] = [ $&supply 0 {timing} ]"]
    lines += [f"let tstop = {stop}*tper", f"let tmax = tper/{STEP_PER}",
              "tran $&tmax $&tstop 0 $&tmax"]
    lines += verdict_lines(cell)
    lines += [f"write toggle_{index}.raw v(clk) v(q) v(qb) v(vdd)",
              f"echo toggle_trial {index} $&freq $&tper $&ok",
              "set ok = $&ok",
              "destroy",
              "setplot const"]
    return lines


def control(cell):
    """Both ends of the bracket, then bisection toward the highest passing clock."""
    low, high = BRACKET
    lines = [".control", "set filetype=binary", "setplot const", "let supply = @vdd[dc]",
             f"let good = {low:.4e}", f"let bad = {high:.4e}", "", "* passing end",
             "let freq = good"]
    lines += trial_lines(cell, 0)
    lines += ["", "* failing end", "let freq = bad"]
    lines += trial_lines(cell, 1)
    for index in range(2, 2 + STEPS):
        lines += ["", f"* bisection step {index - 1}", "let freq = 0.5*(good + bad)"]
        lines += trial_lines(cell, index)
        lines += ["if $ok", "  let good = freq", "else", "  let bad = freq", "end"]
    lines += [".endc", ".end"]
    return lines


def deck(cell, header, netlist):
    if cell not in CELLS:
        raise ToggleError(f"no toggle bench for {cell!r}")
    lines = [f"{cell} toggle: highest input clock that divides by two", header, netlist]
    lines += [f".include {ROOT / path}" for path in UPPER_LEVELS[cell]]
    lines += [circuit(cell)] + control(cell)
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Judging a waveform
# ------------------------------------------------------------------------------
def judge(t, out, vdd, period, start):
    """Whether one output divides by two with full swing after start; with the reason.

    Rising crossings of vdd/2 whose later point lies at or after start must come
    PERIODS + 1 times, each pair an output period of SHORTEST to LONGEST input
    periods apart. Between a rising crossing and the next falling one the output
    must reach HIGH of vdd, and from there to the next rising crossing LOW of vdd.
    """
    try:
        t, out = measure._waveform(t, out)
        rises = measure.crossings(t, out, 0.5 * vdd, "rising")
        falls = measure.crossings(t, out, 0.5 * vdd, "falling")
    except measure.MeasurementError as error:
        raise ToggleError(f"unreadable waveform: {error}") from None
    if not (np.isfinite(period) and period > 0 and np.isfinite(vdd) and vdd > 0):
        raise ToggleError(f"period {period} and vdd {vdd} must be positive")
    above = out >= 0.5 * vdd
    later = t[1:][~above[:-1] & above[1:]]
    rises = rises[later >= start]
    if rises.size < PERIODS + 1:
        return False, f"{rises.size} rising edges after the settling time, {PERIODS + 1} needed"
    for k in range(PERIODS):
        first, after = rises[k], rises[k + 1]
        span = after - first
        if not SHORTEST * period <= span <= LONGEST * period:
            return False, f"output period {span / period:.2f} input periods at {first * 1e9:.3f} ns"
        fall = falls[falls >= first][0]
        top = out[(t >= first) & (t <= fall)].max(initial=0.5 * vdd)
        bottom = out[(t >= fall) & (t <= after)].min(initial=0.5 * vdd)
        if top < HIGH * vdd:
            return False, f"high level {top / vdd * 100:.1f} % of vdd at {first * 1e9:.3f} ns"
        if bottom > LOW * vdd:
            return False, f"low level {bottom / vdd * 100:.1f} % of vdd at {fall * 1e9:.3f} ns"
    return True, "divides"


def judge_trial(cell, data, period):
    """Verdict of one transient from its raw plot: both outputs, and the rx reset."""
    t = data.scale
    vdd = float(rawfile.vector(data, "v(vdd)")[0])
    if cell == "rx_div2":
        release = RELEASE * period
        q, qb = (float(np.interp(release, t, rawfile.vector(data, f"v({n})"))) for n in ("q", "qb"))
        if q > LOW * vdd or qb < HIGH * vdd:
            return False, f"reset did not hold q low and qb high ({q:.3f} and {qb:.3f} V)"
    for out in ("q", "qb"):
        ok, reason = judge(t, rawfile.vector(data, f"v({out})"), vdd, period, judged_start() * period)
        if not ok:
            return False, f"{out}: {reason}"
    return True, "divides"


# ------------------------------------------------------------------------------
# Reading the search
# ------------------------------------------------------------------------------
class Trial(NamedTuple):
    index: int
    freq: float          # input clock, Hz
    period: float        # s
    spice_ok: bool       # ngspice's verdict, which steered the bisection


def read_log(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ToggleError(f"cannot read the toggle log: {error}") from None


def read_trials(log):
    trials = []
    for line in log.splitlines():
        if not line.startswith("toggle_trial"):
            continue
        fields = line.split()
        try:
            index, freq, period, ok = int(fields[1]), float(fields[2]), float(fields[3]), float(fields[4])
        except (IndexError, ValueError):
            raise ToggleError(f"unreadable trial line: {line}") from None
        if len(fields) != 5 or ok not in (0.0, 1.0) or not freq > 0 or abs(freq * period - 1) > 1e-4:
            raise ToggleError(f"unreadable trial line: {line}")
        trials.append(Trial(index, freq, period, bool(ok)))
    if [trial.index for trial in trials] != list(range(2 + STEPS)):
        raise ToggleError(f"{len(trials)} trials in the log, expected {2 + STEPS} in order")
    return trials


def highest_clock(trials, verdicts):
    """Highest passing input clock (Hz) of the search, from the waveforms' verdicts.

    The bracket's ends must pass and fail, every passing clock must lie below every
    failing one, the closest pair within FOUND, and each verdict must be the one
    that steered ngspice's bisection.
    """
    if len(verdicts) != len(trials):
        raise ToggleError(f"{len(verdicts)} verdicts for {len(trials)} trials")
    for trial, ok in zip(trials, verdicts):
        if ok != trial.spice_ok:
            raise ToggleError(f"at {trial.freq / 1e9:.4f} GHz the waveform's verdict ({ok}) is not "
                              f"ngspice's ({trial.spice_ok})")
    if not verdicts[0]:
        raise ToggleError(f"the search found no passing clock: {trials[0].freq / 1e9:.3f} GHz fails")
    if verdicts[1]:
        raise ToggleError(f"the search found no failing clock: {trials[1].freq / 1e9:.3f} GHz passes")
    good = [trial.freq for trial, ok in zip(trials, verdicts) if ok]
    bad = [trial.freq for trial, ok in zip(trials, verdicts) if not ok]
    if max(good) >= min(bad):
        raise ToggleError("passing and failing clocks interleave")
    if min(bad) - max(good) > FOUND:
        raise ToggleError(f"the highest clock lies between {max(good) / 1e9:.3f} and {min(bad) / 1e9:.3f} GHz")
    return max(good), min(bad)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Highest input clock of a divide-by-two at one corner")
    parser.add_argument("--cell", choices=sorted(CELLS), required=True)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--dir", default=None)
    parser.add_argument("--extracted", action="store_true",
                        help="outside signoff, simulate the drawn cells' extractions (make extract)")
    args = parser.parse_args(argv)

    try:
        corner, header, netlist, folder = spice.bench_environment(
            f"toggle_{args.cell}", CELLS[args.cell], args.corner, args.dir, extracted=args.extracted)
        started = spice.child_cpu_seconds()
        spice.run(deck(args.cell, header, netlist), folder, "toggle")
        trials = read_trials(read_log(folder / "toggle.log"))
        verdicts, reasons = [], []
        for trial in trials:
            ok, reason = judge_trial(args.cell, rawfile.read(folder / f"toggle_{trial.index}.raw", "tran"),
                                     trial.period)
            verdicts.append(ok)
            reasons.append(reason)
        good, bad = highest_clock(trials, verdicts)
    except (ToggleError, spice.SimulationError, rawfile.RawFileError) as error:
        print(f"toggle: {error}", file=sys.stderr)
        return 1

    print(f"{args.cell} toggle at {corner}, run folder {folder}")
    for trial, reason in zip(trials, reasons):
        print(f"{trial.freq / 1e9:7.4f} GHz: {reason}")
    print(f"lowest failing clock {bad / 1e9:.4f} GHz")
    print(f"max_clock_ghz = {good / 1e9:.3f}")
    print(f"cpu_s = {spice.child_cpu_seconds() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
