# ------------------------------------------------------------------------------
# lane.py    transistor lane bench: PRBS7 through the channel
# ------------------------------------------------------------------------------
import argparse
import os
import re
import sys
import time
from typing import NamedTuple

import numpy as np

from sim import bitorder, crossed, extracted, measure, plotting, rawfile, skew, spice
from sim.spice import ROOT, SimulationError

# ------------------------------------------------------------------------------
# Bench constants
# ------------------------------------------------------------------------------
RATE       = 2.0                     # Gb/s, the link's own rate
RATES      = (2.0, 2.5)              # Gb/s, rates whose bench timing has been run
EDGE       = 40e-12                  # bench clock and data edges
CLOCK_R    = 100                     # bench clock source impedance, Ohm
DATA_R     = 200                     # bench data source impedance, Ohm
WARMUP     = 16                      # bits dropped before comparison, two words
COMPARED   = 128                     # bits compared, at least one PRBS7 period
RECEIVED_WORDS = (WARMUP + COMPARED) // bitorder.WORD
SEEDS      = {"d3": 0x7F, "d2": 0x35, "d4": 0x5A}
MAX_STEP   = 20e-12                  # largest time step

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
# The same gate-only tx_clkload stands for I's eight other muxes and for Q's eight
# dummies, so I and Q see them alike; Q's dummy divider is a tx_div2 in tx_clocks.
TX_LOADS   = [("ck1", "ck1b", 8), ("ckq", "ckqb", 8), ("ck2b", "ck2", 16), ("ck4b", "ck4", 32)]
ROW_WIRE_F = 400 * 0.2e-15           # about 400 um of row wire per shared clock


class LaneError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------
def environment(corner_option, folder_option, use_extraction=False):
    """Header, cell netlist, run folder and supplies of the corner or crossing."""
    corner, header, cells, folder = spice.bench_environment("lane", LEAF_CELLS, corner_option, folder_option,
                                                            crossed.CROSSINGS, use_extraction)
    values = crossed.settings(corner)
    vdd = float(os.environ.get("SIGNOFF_VDD") or values["vdd"])
    vdrv = float(os.environ.get("SIGNOFF_VDRV") or values["vdrv"])
    return corner, header, cells, folder, vdd, vdrv


def includes():
    return "".join(f".include {ROOT / path}\n" for path in UPPER_LEVELS) + spice.stdcell_include() + "\n"


# ------------------------------------------------------------------------------
# Front end at typical, as the calibration on the model sees it
# ------------------------------------------------------------------------------
CODES          = 32
TRIM_ZERO_CODE = 15.5                # middle of the trim, where it adds nothing
LOGIC_LANES    = 10                  # d0 to d7, the spare and the clock lane
LOGIC_INDEX    = {"d2": 2, "d3": 3, "d4": 4, "c": 9}
PAD_SWEEP      = (0.08, 0.32, 0.25e-3)   # pad sweep with cal low: start, stop, step in V
COARSE         = 16                      # coarse sweep's step, in steps of the pad sweep


class FrontEndTable(NamedTuple):
    cal_high:  list    # dout high in cal mode, per code
    cal_diff:  list    # outp - outn in cal mode, per code (V)
    threshold: list    # pad voltage where dout flips with cal low, per code (V)
    trip_diff: list    # outp - outn at that flip, per code (V)


def frontend_deck(cells, lows=None):
    """One front end under the typical header, its trim bits and cal switched between runs.

    Without lows, each code's cal-mode operating point and a coarse pad sweep
    with cal low; with them, each code's pad sweep in PAD_SWEEP's steps over its
    window from its lowest pad voltage. An idle driver holds the pad low in cal mode, and the sweep reaches the
    pad through the same 400 Ohm. The codes share one run because a deck of 32
    front ends took 5 CPU s to read, against 0.3 for one.
    """
    vdd = spice.CORNERS["tt"]["vdd"]
    start, stop, step = PAD_SWEEP
    lines = ["front end at every trim code, typical", spice.header("tt"), spice.KLU, cells,
             "Vvdd vdd 0 {vdd}", "Vvdrv vdrv 0 {vdrv}", "Vcal cal 0 0", "Vpad src 0 0",
             "Rpad src pad 400",
             "Xfe pad vdd vdrv 0 cal trim4 trim3 trim2 trim1 trim0 outp outn dout rx_frontend",
             "Cload dout 0 20f"]
    lines += [f"Vtrim{bit} trim{bit} 0 0" for bit in range(4, -1, -1)]
    lines += [".save v(dout) v(outp) v(outn)", ".control"]
    for code in range(CODES):
        lines += [f"alter vtrim{bit} = {vdd if code >> bit & 1 else 0}" for bit in range(4, -1, -1)]
        if lows is None:
            lines += [f"alter vcal = {vdd}", "op", f"echo cal_code {code}", "print v(dout) v(outp)-v(outn)",
                      "destroy", "alter vcal = 0", f"dc Vpad {start} {stop} {COARSE * step:.5f}",
                      f"write coarse{code}.raw", "destroy"]
        else:
            low = lows[code]
            lines += [f"dc Vpad {low:.5f} {low + 2 * COARSE * step:.5f} {step}", f"write window{code}.raw",
                      "destroy"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def windows(pads, douts, vdd):
    """Lowest pad voltage of each code's window on the pad sweep's grid, from the coarse sweeps.

    dout must flip once and upward over its coarse sweep. The window runs from
    half a coarse step below the coarse point under the flip to half a coarse
    step above the one over it, so that the fine sweep meets the pad voltages
    of the full sweep near the flip.
    """
    start, stop, step = PAD_SWEEP
    lows = []
    for code, (pad, dout) in enumerate(zip(pads, douts)):
        pad, dout = np.asarray(pad, dtype=float), np.asarray(dout, dtype=float)
        flips = measure.crossings(pad, dout, vdd / 2, "both")
        if flips.size != 1 or not dout[-1] > dout[0]:
            raise LaneError(f"pad sweep: dout at code {code} flips {flips.size} times between "
                            f"{start} and {stop} V, or not upward")
        below = float(pad[np.flatnonzero(pad <= flips[0])[-1]])
        grid = round((below - start) / step)
        if abs(start + grid * step - below) > 0.01 * step:
            raise LaneError(f"coarse sweep point {below:.6f} V lies off the pad sweep's grid")
        lows.append(start + (grid - COARSE // 2) * step)
    return lows


def window_thresholds(pads, douts, diffs, vdd):
    """Pad voltage where each code's dout flips with cal low, and outp - outn there."""
    threshold, trip_diff = [], []
    for code, (pad, dout, diff) in enumerate(zip(pads, douts, diffs)):
        pad, dout = np.asarray(pad, dtype=float), np.asarray(dout, dtype=float)
        if pad.size < 2 or pad[-1] - pad[0] < 2 * COARSE * PAD_SWEEP[2] * (1 - 1e-6):
            raise LaneError(f"window sweep at code {code} spans {pad[-1] - pad[0]:.6f} V, "
                            f"{2 * COARSE * PAD_SWEEP[2]:.6f} V expected")
        flips = measure.crossings(pad, dout, vdd / 2, "both")
        if flips.size != 1 or not dout[-1] > dout[0]:
            raise LaneError(f"window sweep: dout at code {code} flips {flips.size} times between "
                            f"{pad[0]:.5f} and {pad[-1]:.5f} V, or not upward")
        threshold.append(float(flips[0]))
        trip_diff.append(float(np.interp(flips[0], pad, diff)))
    if len(threshold) != CODES:
        raise LaneError(f"window sweeps of {len(threshold)} codes, {CODES} expected")
    return threshold, trip_diff


def cal_levels(log, vdd):
    """dout high and outp - outn of every code in cal mode, from the first run's log."""
    cal_high, cal_diff = [], []
    parts = re.split(r"^cal_code (\d+)\s*$", log, flags=re.M)
    found = {int(code): text for code, text in zip(parts[1::2], parts[2::2])}
    for code in range(CODES):
        text = found.get(code, "")
        match = re.search(r"^v\(dout\)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
        diff = re.search(r"^v\(outp\)-v\(outn\)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
        if not match or not diff:
            raise LaneError(f"cal-mode run printed no dout or outp - outn at code {code}")
        value = float(match.group(1))
        if 0.2 * vdd < value < 0.8 * vdd:
            raise LaneError(f"cal-mode run: dout = {value:.3f} V at code {code} is no logic level")
        cal_high.append(value > vdd / 2)
        cal_diff.append(float(diff.group(1)))
    return cal_high, cal_diff


def characterise_frontend(cells, folder):
    """Run the front-end decks at typical and return their table."""
    vdd = spice.CORNERS["tt"]["vdd"]
    cal_high, cal_diff = cal_levels(spice.run(frontend_deck(cells), folder, "cal"), vdd)

    # Coarse sweeps place each code's window, then the windows on the full sweep's grid
    sweeps = lambda name: [rawfile.read(folder / f"{name}{code}.raw", "dc") for code in range(CODES)]
    coarse = sweeps("coarse")
    lows = windows([data.scale for data in coarse], [rawfile.vector(data, "v(dout)") for data in coarse], vdd)
    spice.run(frontend_deck(cells, lows), folder, "sweep")
    fine = sweeps("window")
    threshold, trip_diff = window_thresholds(
        [data.scale for data in fine], [rawfile.vector(data, "v(dout)") for data in fine],
        [rawfile.vector(data, "v(outp)") - rawfile.vector(data, "v(outn)") for data in fine], vdd)
    return FrontEndTable(cal_high, cal_diff, threshold, trip_diff)


def model_parameters(table, zero_code=TRIM_ZERO_CODE):
    """Input-referred offset at dout through the cal switch, trim step and zero code, in mV.

    The step is the slope of the cal-low threshold over the codes. The offset comes
    from the cal-mode run: the code, between the last with dout high and the next,
    where outp - outn reaches the difference at which the converter flips in the
    sweep, so the converter's own offset is part of it. With threshold = reference +
    offset + (code - zero) * step in cal mode, that code is where the threshold
    meets the reference.
    """
    high = [bool(value) for value in table.cal_high]
    cal_diff, threshold, trip_diff = (np.asarray(values, dtype=float)
                                      for values in (table.cal_diff, table.threshold, table.trip_diff))
    if not (len(high) == cal_diff.size == threshold.size == trip_diff.size == CODES):
        raise LaneError(f"front-end table needs {CODES} codes in every column")
    if not (np.all(np.isfinite(cal_diff)) and np.all(np.isfinite(threshold)) and np.all(np.isfinite(trip_diff))):
        raise LaneError("front-end table holds NaN or infinite values")
    if np.any(np.diff(threshold) <= 0):
        raise LaneError("cal-low threshold does not rise with every code")
    codes = np.arange(CODES)
    step = float(np.polyfit(codes, threshold, 1)[0])

    flips = [code for code in range(CODES - 1) if high[code] != high[code + 1]]
    if not flips:
        raise LaneError("cal-mode dout never changes over the codes: the offset lies outside the trim")
    if len(flips) > 1:
        raise LaneError(f"cal-mode dout changes {len(flips)} times over the codes")
    last = flips[0]
    if not high[last]:
        raise LaneError("cal-mode dout rises with the code: the trim's direction is swapped")
    # The sweep's step quantises each code's trip difference by about 0.3 mV; the
    # converter is the same at every code, so their mean is taken.
    trip = float(np.mean(trip_diff))
    span = cal_diff[last + 1] - cal_diff[last]
    if span == 0:
        raise LaneError(f"cal-mode outp - outn does not change between codes {last} and {last + 1}")
    crossing = last + (trip - cal_diff[last]) / span
    if not last - 0.05 <= crossing <= last + 1.05:
        raise LaneError(f"cal-mode outp - outn reaches the trip difference at code {crossing:.2f}, "
                        f"outside codes {last} and {last + 1} where dout changes")
    return {"offset_mv": float((zero_code - crossing) * step * 1e3),
            "trim_step_mv": float(step * 1e3),
            "trim_zero_code": float(zero_code)}


def logic_plusargs(frontend):
    """The SV model's front-end parameters: the four front ends in the deck are one schematic,
    so every front end the logic calibrates carries the same characterised offset."""
    params = {f"fe_offset_mv_{n}": round(float(frontend["offset_mv"]), 4) for n in range(LOGIC_LANES)}
    params["trim_step_mv"] = round(float(frontend["trim_step_mv"]), 4)
    params["trim_zero_code"] = float(frontend["trim_zero_code"])
    return params


def logic_codes(params, folder):
    """Codes of the logic's calibration on the model; a failed or missing calibration stops the lane."""
    try:
        from sim import logic
    except ImportError as error:
        raise LaneError(f"the logic's calibration (sim.logic.calibrate) is not available: {error}") from None
    try:
        result = logic.calibrate(params, folder)
    except (RuntimeError, OSError) as error:
        raise LaneError(f"the logic's calibration failed to run: {error}") from None
    codes, failed = result.get("codes"), result.get("cal_fail")
    if not (isinstance(codes, (list, tuple)) and len(codes) == LOGIC_LANES
            and all(isinstance(code, int) and 0 <= code < CODES for code in codes)):
        raise LaneError(f"the logic's calibration returned no {LOGIC_LANES} codes from 0 to 31: {codes!r}")
    if not (isinstance(failed, (list, tuple)) and len(failed) == LOGIC_LANES):
        raise LaneError(f"the logic's calibration returned no {LOGIC_LANES} cal_fail flags: {failed!r}")
    dead = [lane for lane, n in LOGIC_INDEX.items() if failed[n]]
    if dead:
        raise LaneError(f"the logic's calibration failed on front ends {', '.join(dead)}")
    return {lane: codes[n] for lane, n in LOGIC_INDEX.items()}


def trim_bits(code):
    return " ".join("hi" if code >> bit & 1 else "0" for bit in range(4, -1, -1))


# ------------------------------------------------------------------------------
# Block runs and the link model at the corner
# ------------------------------------------------------------------------------
def block_figures(header, cells, folder, ui=None):
    """Figures of the block runs at the corner, which also give the samplers' setup and hold.

    The link model is compared only with a lane at the block runs' own unit
    interval, so a lane at another one runs just the search at typical and the
    sampler's setup and hold.
    """
    try:
        from sim import blocks
    except ImportError as error:
        raise LaneError(f"the block runs (sim.blocks.characterise) are not available: {error}") from None
    try:
        return blocks.characterise(header, cells, folder, model=ui is None or abs(ui - blocks.UI) < 1e-18)
    except (RuntimeError, ValueError, OSError) as error:
        raise LaneError(f"the block runs failed: {error}") from None


def link_prediction(figures):
    try:
        from model import link
    except ImportError as error:
        raise LaneError(f"the link model (model.link.predict) is not available: {error}") from None
    try:
        return link.predict(figures)
    except (RuntimeError, ValueError) as error:
        raise LaneError(f"the link model failed: {error}") from None


def moved_clock(figures, prediction, moved_codes):
    """The model's duty-cycle term with the clock lane's code moved from the code found.

    The clock lane's threshold moves by the codes times the corner's trim step. Its
    rising dout edge then moves by that over the rising edge's slope where the
    converter decides, and its falling one the other way over the falling edge's.
    The rising sampler is clocked from the pad's falling edges, the falling sampler
    from its rising edges, and the tree inverts, so the leaf's high time grows by
    both shifts.
    """
    from model import link
    shift = moved_codes * figures["trim_step_mv"]
    later_rise, earlier_fall = link.threshold_edge_shift(figures, shift)
    setup_rise, hold_rise = prediction["setup_rise_ps"] - earlier_fall, prediction["hold_rise_ps"] + earlier_fall
    setup_fall, hold_fall = prediction["setup_fall_ps"] + later_rise, prediction["hold_fall_ps"] - later_rise
    return {"threshold_shift_mv": shift, "rise_edge_ps": later_rise, "fall_edge_ps": -earlier_fall,
            "leaf_high_ps": figures["ui_ps"] + prediction["duty_error_ps"] + later_rise + earlier_fall,
            "margin_rise_ps": min(setup_rise, hold_rise), "margin_fall_ps": min(setup_fall, hold_fall)}


def error_pct(model, transistor, name):
    if not transistor > 0:
        raise LaneError(f"{name} of the transistors is {transistor:.2f}: no error against it can be stated")
    return 100 * abs(model - transistor) / transistor


def compare(figures, prediction, measured, moved_codes=0):
    """Print the model's figures under model_ names beside the lane's own."""
    if moved_codes:
        moved = moved_clock(figures, prediction, moved_codes)
        print(f"model with the clock lane's code moved by {moved_codes:+d} (duty-cycle term): threshold "
              f"{moved['threshold_shift_mv']:+.2f} mV, clock dout edges rising {moved['rise_edge_ps']:+.1f} ps "
              f"and falling {moved['fall_edge_ps']:+.1f} ps at {figures['clock_edge_slope_rise_mv_per_ps']:.3f} "
              f"and {figures['clock_edge_slope_fall_mv_per_ps']:.3f} mV/ps (pad {figures['clock_slope_rise_mv_per_ps']:.3f} "
              f"and {figures['clock_slope_fall_mv_per_ps']:.3f}), leaf high time {moved['leaf_high_ps']:.1f} ps")
        print(f"model before the move: rising sampler setup {prediction['setup_rise_ps']:.1f} ps, hold "
              f"{prediction['hold_rise_ps']:.1f} ps; falling sampler setup {prediction['setup_fall_ps']:.1f} ps, "
              f"hold {prediction['hold_fall_ps']:.1f} ps")
        margins = {"rise": moved["margin_rise_ps"], "fall": moved["margin_fall_ps"]}
        model_high = moved["leaf_high_ps"]
    else:
        margins = {"rise": prediction["margin_rise_ps"], "fall": prediction["margin_fall_ps"]}
        model_high = figures["ui_ps"] + prediction["duty_error_ps"]
    eye_error = error_pct(prediction["eye_height_mv"], measured["eye_height_mv"], "eye height")
    margin_errors = {side: error_pct(margins[side], measured[f"margin_{side}_ps"], f"{side} sampler's margin")
                     for side in margins}
    worse = max(margin_errors, key=margin_errors.get)

    print(f"model_eye_height_mv = {prediction['eye_height_mv']:.2f}")
    print(f"model_sampling_margin_ps = {margins['rise']:.2f}")
    print(f"model_sampling_margin_ps = {margins['fall']:.2f}")
    print(f"model_eye_error_pct = {eye_error:.2f}")
    print(f"model_margin_error_pct = {margin_errors[worse]:.2f}")
    print(f"model against transistors: eye {prediction['eye_height_mv']:.1f} / {measured['eye_height_mv']:.1f} mV; "
          f"rising sampler {margins['rise']:.1f} / {measured['margin_rise_ps']:.1f} ps "
          f"({margin_errors['rise']:.1f} %), falling sampler {margins['fall']:.1f} / "
          f"{measured['margin_fall_ps']:.1f} ps ({margin_errors['fall']:.1f} %), the {worse} sampler printed")
    print(f"model terms: pattern {prediction['pattern_ps']:.1f} ps, duty edge {prediction['duty_edge_ps']:.1f} ps, "
          f"duty error {prediction['duty_error_ps']:.1f} ps, threshold error {prediction['threshold_error_mv']:.2f} mV")
    print(f"leaf high time: model {model_high:.1f} ps, transistors {measured['leaf_high_ps']:.1f} ps")


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------
def pwl(points):
    return "pwl(" + " ".join(f"{t:.5e} {v}" for t, v in points) + ")"


def clock_pwl(first_rise, stop, period, invert=False):
    """Square wave of the given period with bench edges, first rising edge at first_rise."""
    high, low = ("0", "{vdd}") if invert else ("{vdd}", "0")
    points = [(0.0, low)]
    t, level = first_rise, low
    while t < stop:
        other = high if level == low else low
        points += [(t, level), (t + EDGE, other)]
        level = other
        t += period / 2
    return pwl(points)


def data_points(bits, first_launch, step):
    """NRZ bits with bench edges; bit k is launched at first_launch + k * step."""
    level = lambda bit: "{vdd}" if bit else "0"
    points = [(0.0, level(bits[0]))]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            t = first_launch + index * step
            points += [(t, level(bits[index - 1])), (t + EDGE, level(bits[index]))]
    return points


def data_pwl(bits, first_launch, step):
    return pwl(data_points(bits, first_launch, step))


def lane_plan(timing):
    """Bits of every lane, the bench timing and the run's stop time."""
    words = RECEIVED_WORDS + PIPELINE_WORDS
    serial = {lane: measure.prbs7(words * bitorder.WORD, seed) for lane, seed in SEEDS.items()}
    stop = timing.rstb + RELEASE_SPAN * timing.period + (RECEIVED_WORDS + 2) * timing.word_time + timing.ui
    if timing.launch + words * timing.word_time < stop:
        raise LaneError(f"the stand-in's {words} words end at {(timing.launch + words * timing.word_time) * 1e9:.2f} ns, "
                        f"before the run's stop at {stop * 1e9:.2f} ns")
    return {
        "timing": timing,
        "serial": serial,
        "tree": bitorder.to_tree_inputs(list(serial["d3"])),
        "stop": stop,
    }


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
# Each tier has its own vdd, vdrv and ground source. The upper tier's vdrv sits
# TIER_DROP below the lower's, the static drop of the power TSVs, which reaches the
# threshold through the reference.
TIER_DROP = 5e-3
TIERS     = ("lower", "upper")

SUPPLIES = [
    # source    rail    tier     share   group
    ("txclk",   "vdd",  "lower", 1 / 8,  "shared TX clock buffers and dividers"),
    ("ser",     "vdd",  "lower", 1,      "8:1 serializer"),
    ("pre",     "vdd",  "lower", 1,      "predriver"),
    ("drv",     "vdrv", "lower", 1,      "driver rail"),
    ("fe",      "vdd",  "upper", 1,      "front end"),
    ("feref",   "vdrv", "upper", 1,      "front-end reference"),
    ("rx",      "vdd",  "upper", 1,      "replica, samplers, demux and dividers"),
    ("ctx",     "vdd",  "lower", 1 / 8,  "clock lane mux and predriver"),
    ("cdrv",    "vdrv", "lower", 1 / 8,  "clock lane driver rail"),
    ("cfe",     "vdd",  "upper", 1 / 8,  "clock lane front end"),
    ("cferef",  "vdrv", "upper", 1 / 8,  "clock lane reference"),
    ("tree",    "vdd",  "upper", 1 / 8,  "clock tree"),
]


def tier_rails(vdd, vdrv):
    """Volts of each tier's rails, keyed by (rail, tier)."""
    return {("vdd", "lower"): vdd, ("vdrv", "lower"): vdrv,
            ("vdd", "upper"): vdd, ("vdrv", "upper"): vdrv - TIER_DROP}


def rail_lines(rails):
    """Text lines naming every rail and counted source of the lane run."""
    lines = []
    for tier in TIERS:
        lines.append(f"{tier} tier: vdd {rails['vdd', tier]:.3f} V, vdrv {rails['vdrv', tier]:.3f} V, "
                     f"ground vss_{tier}")
    for name, rail, tier, _, group in SUPPLIES:
        lines.append(f"  V{name:8s} {rail + '_' + tier:11s} {rails[rail, tier]:.3f} V  {group}")
    return lines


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
# it, bits a value is held there). Each demux stage takes its input on the rising
# edges of clk and of clkb.
DEMUX_INPUTS = [
    ("latch",      "xrx.seven", ["xrx.clkl"],            2),
    ("demux_even", "xrx.even",  ["xrx.c2", "xrx.c2b"],   2),
    ("demux_odd",  "xrx.sfall", ["xrx.c2", "xrx.c2b"],   2),
    ("demux_e0",   "xrx.e0",    ["xrx.c4", "xrx.c4b"],   4),
    ("demux_e1",   "xrx.e1",    ["xrx.c4", "xrx.c4b"],   4),
    ("demux_o0",   "xrx.o0",    ["xrx.c4", "xrx.c4b"],   4),
    ("demux_o1",   "xrx.o1",    ["xrx.c4", "xrx.c4b"],   4),
]

SAVED = ["v(outp_d3)", "v(outn_d3)", "v(rx_ck4)", "v(ck1)", "v(ck4)", "v(leaf4)", "v(dout_c)",
         "v(dout_d3)", "v(near_d3)", "v(far_d3)", "v(near_c)", "v(far_c)", "v(ini)", "v(inq)", "v(ckq)",
         "v(rx_div_rstb)", "v(xrx.rstbl)"]


def tx_clock_lines(timing, stop):
    """Bench I and Q into the shared TX clocks, with the other lanes' clock pins, row
    wire and the dividers' start state."""
    lines = [f"* bench {timing.rate / 2:g} GHz I and Q"]
    quadrature = timing.i_rise + timing.ui / 2
    for name, first, invert in (("i", timing.i_rise, False), ("ib", timing.i_rise, True),
                                ("q", quadrature, False), ("qb", quadrature, True)):
        lines.append(f"Vs{name} s{name} vss_lower {clock_pwl(first, stop, timing.period, invert)}")
        lines.append(f"Rs{name} s{name} in{name} {CLOCK_R}")

    lines.append("* shared TX clocks with the other lanes' clock pins and row wire")
    lines.append("Xclocks ini inib inq inqb ck1 ck1b ckq ckqb ck2 ck2b ck4 ck4b vdd_txclk vss_lower tx_clocks")
    for clk, clkb, count in TX_LOADS:
        lines.append(f"Xload_{clk} {clk} {clkb} vdd_txclk vss_lower tx_clkload m={count}")
        lines.append(f"Xwire_{clk} {clk} vss_lower cparasitic c={ROW_WIRE_F:.3e}")
        lines.append(f"Xwire_{clkb} {clkb} vss_lower cparasitic c={ROW_WIRE_F:.3e}")
    return lines + TX_START_STATE


def divider_deck(header, cells, timing):
    """The shared TX clocks and d3's serialiser clock pins alone, up to ck4's first rise."""
    stop = timing.i_rise + (CK4_FIRST_RISE + DIVIDER_SPAN) * timing.ui
    lines = ["towstack lane: TX dividers' delay at the corner", header, cells, includes(),
             "Vvss_lower  vss_lower  0          0",
             "Vtxclk      vdd_txclk  vss_lower  {vdd}",
             "Vser        vdd_ser    vss_lower  {vdd}",
             ".option rshunt=1e12", spice.KLU, ".options reltol=2e-3 trtol=12"]
    lines += tx_clock_lines(timing, stop)
    inputs = " ".join(["vss_lower"] * len(bitorder.TX_INPUT))
    lines.append(f"Xser {inputs} ck1 ck1b ck2 ck2b ck4 ck4b ser_d3 vdd_ser vss_lower tx_serializer")
    lines.append(".save v(ck4)")
    lines.append(f".tran {MAX_STEP:.1e} {stop:.5e} 0 {MAX_STEP:.1e}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def divider_delay(data, vdd, timing):
    """From the I edge CK4_FIRST_RISE UI after I's first rise to ck4's first rise."""
    t = data.scale
    start = timing.i_rise + CK4_FIRST_RISE * timing.ui
    rises = measure.crossings(t, rawfile.vector(data, "v(ck4)"), vdd / 2, "rising")
    if np.any((rises > timing.i_rise) & (rises <= start)):
        raise LaneError(f"ck4 rises before the I edge at {start * 1e9:.2f} ns that should start it")
    after = rises[rises > start]
    if after.size == 0 or after[0] - start > DIVIDER_SPAN * timing.ui:
        raise LaneError(f"ck4 does not rise within {DIVIDER_SPAN} UI of the I edge at {start * 1e9:.2f} ns")
    return float(after[0] - start)


def lane_deck(header, cells, codes, plan):
    lines = ["towstack lane: d3 and the clock lane through the channel", header, cells, includes()]
    timing, stop = plan["timing"], plan["stop"]

    lines.append("* tier rails and grounds, the upper vdrv below the lower by the TSVs' static drop")
    lines.append(f".param vdrv_upper={{vdrv-{TIER_DROP}}}")
    lines += ["Vvss_lower  vss_lower  0          0",
              "Vvss_upper  vss_upper  0          0",
              "Vvdd_lower  vdd_lower  vss_lower  {vdd}",
              "Vvdrv_lower vdrv_lower vss_lower  {vdrv}",
              "Vvdd_upper  vdd_upper  vss_upper  {vdd}",
              "Vvdrv_upper vdrv_upper vss_upper  {vdrv_upper}",
              "Vhi         hi         vss_upper  {vdd}"]
    # Every block now returns through a tier's 0 V ground source, and without any
    # other path to node 0 the operating point fails at ss_cold (gmin and source
    # stepping both fail). 1 TOhm from each node gives that path; it moves no analog
    # node of the operating point by more than 0.1 uV.
    lines.append(".option rshunt=1e12")
    lines.append(spice.KLU)

    # reltol and trtol at 2e-3 and 12, not ngspice's 1e-3 and 7, each take about a
    # tenth fewer Newton iterations and move no lane figure by 2 % or more.
    # acct prints the solver's counts for the cost line.
    lines.append(".options reltol=2e-3 trtol=12 acct")

    lines.append("* one source a counted group, on its tier's rail and ground")
    for name, rail, tier, _, _ in SUPPLIES:
        value = "{vdrv_upper}" if (rail, tier) == ("vdrv", "upper") else f"{{{rail}}}"
        lines.append(f"V{name} {rail}_{name} vss_{tier} {value}")

    lines += tx_clock_lines(timing, stop)

    lines.append("* d3 tree inputs standing in for the RTL serializer")
    for name, stream in plan["tree"].items():
        lines.append(f"Vtree_{name} stree_{name} vss_lower {data_pwl(stream, timing.launch, timing.word_time)}")
        lines.append(f"Rtree_{name} stree_{name} t_{name} {DATA_R}")
    inputs = " ".join(f"t_{name}" for name in bitorder.TX_INPUT)
    lines.append(f"Xser {inputs} ck1 ck1b ck2 ck2b ck4 ck4b ser_d3 vdd_ser vss_lower tx_serializer")
    lines.append("Xdrv_d3 ser_d3 near_d3 vdd_pre vdrv_drv vss_lower tx_driver")

    # The aggressors' streams are B sources on the same pwl points. A V source sets a
    # breakpoint at every corner, and ngspice restarts from a tenth of the step after
    # each. The aggressors' corners fall between the clocks' and cost 9 % of the run.
    lines.append("* aggressors on their own drivers")
    for lane in ("d2", "d4"):
        points = data_points(plan["serial"][lane], timing.aggressor, timing.ui)
        values = ", ".join(f"{t:.5e}, {v}" for t, v in points)
        lines.append(f"Bagg_{lane} sagg_{lane} vss_lower V = pwl(time, {values})")
        lines.append(f"Ragg_{lane} sagg_{lane} a_{lane} {DATA_R}")
        lines.append(f"Xdrv_{lane} a_{lane} near_{lane} vdd_lower vdrv_lower vss_lower tx_driver")

    lines.append("* clock lane")
    lines.append("Xclk_tx ckq ckqb near_c vdd_ctx vdrv_cdrv vss_lower tx_clock_lane")

    lines.append("* four paths side by side, each end on its own tier's rails")
    lines.append("Xrow near_d2 far_d2 near_d3 far_d3 near_c far_c near_d4 far_d4 "
                 "vdd_lower vss_lower vdd_upper vss_upper tsv_row4")

    lines.append("* front ends with the typical codes, cal low")
    lines.append(f"Xfe_d3 far_d3 vdd_fe vdrv_feref vss_upper vss_upper {trim_bits(codes['d3'])} "
                 "outp_d3 outn_d3 dout_d3 rx_frontend")
    lines.append(f"Xfe_c far_c vdd_cfe vdrv_cferef vss_upper vss_upper {trim_bits(codes['c'])} "
                 "outp_c outn_c dout_c rx_frontend")
    for lane in ("d2", "d4"):
        lines.append(f"Xfe_{lane} far_{lane} vdd_upper vdrv_upper vss_upper vss_upper {trim_bits(codes[lane])} "
                     f"outp_{lane} outn_{lane} dout_{lane} rx_frontend")
        lines.append(f"Xrep_{lane} dout_{lane} vdd_upper vss_upper rx_replica_load")

    lines.append("* clock tree and its retimed release: d3 on leaf 4, the other lanes as loads")
    lines.append(f"Vs_rstb s_rstb vss_upper pwl(0 0 {timing.rstb:.5e} 0 {timing.rstb + EDGE:.5e} {{vdd}})")
    lines.append(f"Rs_rstb s_rstb rx_div_rstb {DATA_R}")
    leaves = " ".join(f"leaf{k}" for k in range(9))
    resets = " ".join(f"rstb{k}" for k in range(9))
    lines.append(f"Xtree dout_c rx_div_rstb {leaves} {resets} vdd_tree vss_upper rx_clock_tree")
    lines += [f"Xleafload{k} leaf{k} vdd_tree vss_upper rx_leafload" for k in range(9) if k != D3_LEAF]
    lines += [f"Xresetload{k} rstb{k} vdd_tree vss_upper rx_resetload" for k in range(9) if k != D3_LEAF]

    lines.append("* d3 receive lane")
    outputs = " ".join(bitorder.RX_OUTPUT)
    lines.append(f"Xrx dout_d3 leaf{D3_LEAF} rstb{D3_LEAF} {outputs} rx_ck4 vdd_rx vss_upper rx_lane")
    lines += [f"Cq_{name} {name} vss_upper 5f" for name in bitorder.RX_OUTPUT]
    lines.append("Cck4 rx_ck4 vss_upper 10f")

    saves = SAVED + [f"v({name})" for name in bitorder.RX_OUTPUT]
    saves += [f"v({node})" for node in PROBES.values()]
    saves += sorted({f"v({node})" for _, data, clocks, _ in DEMUX_INPUTS for node in [data] + clocks})
    saves += [f"i(v{name})" for name, _, _, _, _ in SUPPLIES]
    lines.append(".save " + " ".join(saves))
    # The truncation error does not shorten the step at the transistors' edges. The
    # breakpoints at the clock, tree and reset sources' corners and MAX_STEP do. At
    # 40 ps a sampler's margin moved 2.7 %, and without those breakpoints the RX
    # dividers stopped.
    lines.append(f".tran {MAX_STEP:.1e} {stop:.5e} 0 {MAX_STEP:.1e}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


# Bench timing, in unit intervals where no unit is given. The dividers start with
# ck2 and ck4 high, each master set to agree with its clock's level at time zero,
# so ck4 first rises three I periods and the two dividers' delay after the first
# rising edge of I. The RTL stand-in changes its outputs one UI after each ck4
# rising edge.
I_FIRST_RISE     = 0.5
CK4_FIRST_RISE   = 6
DIVIDER_DELAY    = 0.65e-9           # I to ck4 at tt, s, for a deck that is only built
DIVIDER_SPAN     = 4                 # longest I to ck4 delay the bench accepts
LAUNCH_AFTER_CK4 = 1
LAUNCH_WINDOW    = (0.4, 3)          # checked launch after a ck4 rising edge
AGGRESSOR_LAG    = 0.3
T_RSTB           = 21                # rx_div_rstb released at the tree, with RSTB_PHASE
# rx_div_rstb comes from sb_clk and bears no relation to the forwarded clock, so
# its release lies off the quarter-UI grid of the bench's clock and data edges.
RSTB_PHASE       = 0.37
RELEASE_SPAN     = 4                 # leaf periods from rx_div_rstb to the dividers' start, at most
PIPELINE_WORDS   = 6
D3_LEAF          = 4
TX_START_STATE   = [".ic v(xclocks.xdiv1.slave)={vdd} v(xclocks.xdiv1.slaveb)=0"
                    " v(xclocks.xdiv1.master)={vdd} v(xclocks.xdiv1.masterb)=0",
                    ".ic v(xclocks.xdiv2.slave)={vdd} v(xclocks.xdiv2.slaveb)=0"
                    " v(xclocks.xdiv2.master)=0 v(xclocks.xdiv2.masterb)={vdd}",
                    ".ic v(xclocks.xdivq.slave)={vdd} v(xclocks.xdivq.slaveb)=0"
                    " v(xclocks.xdivq.master)={vdd} v(xclocks.xdivq.masterb)=0"]
RX_CAPTURE_EDGE  = "rising"


class Timing(NamedTuple):
    rate:      float                 # Gb/s
    ui:        float                 # s, as every time below
    period:    float                 # I and Q
    word_time: float                 # ck4 and the RX word clock
    i_rise:    float                 # first rising edge of I
    launch:    float                 # first word of the RTL stand-in
    aggressor: float                 # first bit of the aggressors
    rstb:      float                 # rx_div_rstb release at the tree


def bench_timing(rate=RATE, divider_delay=DIVIDER_DELAY):
    """Bench times at a rate in Gb/s, the stand-in words launched one UI after ck4
    rises when the dividers take divider_delay (s); a rate whose timing has not been
    run fails."""
    if not any(abs(rate - served) < 1e-9 for served in RATES):
        raise LaneError(f"the lane bench serves {' and '.join(f'{served:g}' for served in RATES)} Gb/s, "
                        f"not {rate!r}")
    ui = 1e-9 / rate
    i_rise = I_FIRST_RISE * ui
    launch = i_rise + CK4_FIRST_RISE * ui + divider_delay + LAUNCH_AFTER_CK4 * ui
    return Timing(rate=float(rate), ui=ui, period=2 * ui, word_time=bitorder.WORD * ui, i_rise=i_rise,
                  launch=launch, aggressor=i_rise + AGGRESSOR_LAG * ui, rstb=(T_RSTB + RSTB_PHASE) * ui)


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------
def check_launch(data, vdd, timing):
    """Every stand-in word must change inside LAUNCH_WINDOW after a rising edge of ck4."""
    t = data.scale
    rises = measure.crossings(t, rawfile.vector(data, "v(ck4)"), vdd / 2, "rising")
    launches = timing.launch + timing.word_time * np.arange(1, int((t[-1] - timing.launch) / timing.word_time))
    earliest, latest = (bits * timing.ui for bits in LAUNCH_WINDOW)
    for when in launches:
        before = rises[rises <= when]
        if before.size == 0 or not earliest <= when - before[-1] <= latest:
            raise LaneError(f"stand-in word at {when * 1e9:.2f} ns is not launched just after a ck4 rising edge")
    return rises


def divider_release(data, vdd, timing):
    """rx_div_rstb's rise at the tree, and the release at d3's dividers with the leaf edge they start on."""
    t = data.scale
    source = rawfile.vector(data, "v(rx_div_rstb)")
    tree = measure.crossings(t, source, vdd / 2, "both")
    if tree.size != 1 or source[-1] < vdd / 2 or not timing.rstb <= tree[0] <= timing.rstb + timing.ui:
        raise LaneError(f"rx_div_rstb crosses {tree.size} times, one rise within a UI of "
                        f"{timing.rstb * 1e9:.3f} ns expected")
    release = measure.divider_release(t, rawfile.vector(data, f"v({PROBES['rise_clk']})"),
                                      rawfile.vector(data, "v(xrx.rstbl)"), rawfile.vector(data, "v(xrx.c2)"),
                                      vdd / 2)
    if release.pin < tree[0]:
        raise LaneError(f"d3's dividers are released at {release.pin * 1e9:.3f} ns, before rx_div_rstb rises")
    if release.start - timing.rstb > RELEASE_SPAN * timing.period:
        raise LaneError(f"d3's dividers start at {release.start * 1e9:.3f} ns, later than the "
                        f"{RELEASE_SPAN} leaf periods after rx_div_rstb that the run allows")
    return float(tree[0]), release


def receive(data, vdd, timing, start):
    """Demux words read on the RX word clock's capture edge, from a word after the dividers' start on."""
    t = data.scale
    edges = measure.crossings(t, rawfile.vector(data, "v(rx_ck4)"), vdd / 2, RX_CAPTURE_EDGE)
    edges = edges[edges > start + timing.word_time][:RECEIVED_WORDS]
    if edges.size < RECEIVED_WORDS:
        raise LaneError(f"{edges.size} RX word clock edges a word after the dividers' start, "
                        f"{RECEIVED_WORDS} needed")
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


def high_time(rises, falls):
    """Mean time from each rising crossing to the next falling one."""
    rises, falls = np.sort(np.asarray(rises, dtype=float)), np.sort(np.asarray(falls, dtype=float))
    following = np.searchsorted(falls, rises, side="right")
    paired = following < falls.size
    if not np.any(paired):
        raise LaneError("no rising crossing is followed by a falling one")
    ends = falls[following[paired]]
    if np.any(ends[:-1] > rises[paired][1:]):
        raise LaneError("the clock rises twice without falling between")
    return float(np.mean(ends - rises[paired]))


class SamplerWindow(NamedTuple):
    setup:       tuple               # rising data, falling data at the pin (s)
    hold:        tuple
    worse_setup: float
    worse_hold:  float


def sampler_window(figures):
    """The sampler's setup and hold of each data edge from the block runs, in seconds."""
    names = ["flop_setup_rise_ps", "flop_setup_fall_ps", "flop_hold_rise_ps", "flop_hold_fall_ps",
             "flop_setup_ps", "flop_hold_ps"]
    missing = [name for name in names if name not in figures]
    if missing:
        raise LaneError(f"the block runs gave no {', '.join(missing)}")
    values = {}
    for name in names:
        try:
            values[name] = float(figures[name]) * 1e-12
        except (TypeError, ValueError):
            raise LaneError(f"the block runs' {name} is not a number: {figures[name]!r}") from None
        if not np.isfinite(values[name]):
            raise LaneError(f"the block runs' {name} is not finite")
    return SamplerWindow((values["flop_setup_rise_ps"], values["flop_setup_fall_ps"]),
                         (values["flop_hold_rise_ps"], values["flop_hold_fall_ps"]),
                         values["flop_setup_ps"], values["flop_hold_ps"])


def sampler_margin(times, window, side, ui):
    """A sampler's margins, each data crossing at its pin taken with its own edge's setup or hold."""
    data = PROBES[side + "_d"]
    return measure.sampling_margin_by_edge(times(data, "rising"), times(data, "falling"),
                                           times(PROBES[side + "_clk"], "rising"), window.setup, window.hold, ui)


def tree_replica(data, vdd, start):
    """The clock lane's dout to d3's tree leaf less d3's dout to its replica's out_rise.

    Both paths invert three times. Edges are named by dout's direction; returns the
    worse edge's difference and each edge's, in seconds.
    """
    t = data.scale
    crossing = lambda node: skew.edges(t, rawfile.vector(data, f"v({node})"), vdd / 2)
    end = t[-1] - 2 * measure.UI
    missed = []
    try:
        tree = skew.edge_delays(crossing("dout_c"), crossing(PROBES["rise_clk"]), start, end, True)
        replica = skew.edge_delays(crossing("dout_d3"), crossing(PROBES["rise_d"]), start, end, True, missed)
        if missed:
            print(f"tree against replica: {len(missed)} edges of d3's dout left out, whose pulse did not "
                  f"reach the replica's out_rise in time (first at {missed[0] * 1e9:.3f} ns)")
        return skew.tree_minus_replica(tree, replica)
    except skew.SkewError as error:
        raise LaneError(f"tree against replica: {error}") from None


def i_minus_q(data, vdd, start, period):
    """The I buffer's delay from ini to ck1 less the Q buffer's from inq to ckq.

    Edges are named by the input's direction; returns the worse edge's difference
    and each edge's, in seconds, over the run from start to a period before its end.
    """
    t = data.scale
    crossing = lambda node: skew.edges(t, rawfile.vector(data, f"v({node})"), vdd / 2)
    try:
        i_delays = skew.edge_delays(crossing("ini"), crossing("ck1"), start, t[-1] - period, False)
        q_delays = skew.edge_delays(crossing("inq"), crossing("ckq"), start, t[-1] - period, False)
        return skew.i_minus_q(i_delays, q_delays)
    except skew.SkewError as error:
        raise LaneError(f"I against Q: {error}") from None


def demux_slack(times, setup, hold, ui):
    """Setup and hold slack of the retiming latch and every demux input, against the sampler's own."""
    slack = {}
    for name, node, clocks, bits in DEMUX_INPUTS:
        for clock in clocks:
            margin = measure.sampling_margin(times(node, "both"), times(clock, "rising"), setup, hold, bits * ui)
            slack[f"{name} on {clock.split('.')[-1]}"] = (margin.setup, margin.hold)
    return slack


def final_mux_margin(times, period):
    """Time from the last change of the final mux's inputs to the I edge that takes them, and on to their next change."""
    margins = [measure.sampling_margin(times(PROBES[side], "both"), times("ck1", "rising"), 0.0, 0.0, 2 * period)
               for side in ("final_a", "final_b")]
    return min(m.setup for m in margins), min(m.hold for m in margins)


def energy(data, rails, start, stop, timing):
    t = data.scale
    span = int((stop - start) / timing.ui) * timing.ui
    total, parts = 0.0, []
    for name, rail, tier, share, group in SUPPLIES:
        value = measure.energy_per_bit(t, rawfile.vector(data, f"i(v{name})"), rails[rail, tier], start,
                                       start + span, bit_rate=timing.rate * 1e9)
        total += share * value
        parts.append((group, share, value))
    return total, parts


def eye_plot(path, t, v, t_first, bits, corner, eye, ui, netlist):
    figure, axes = plotting.new_figure()
    drawn = 0
    for index in range(WARMUP, len(bits) - 2):
        start = t_first + index * ui
        if start + 1.25 * ui > t[-1]:
            break
        window = (t >= start - 0.25 * ui) & (t <= start + 1.25 * ui)
        axes.plot((t[window] - start) * 1e12, v[window] * 1e3, color="tab:blue", linewidth=0.5, alpha=0.4)
        drawn += 1
    axes.axvline(eye.phase * 1e12, color="tab:red", linewidth=0.8)
    axes.set_xlabel("time in unit interval (ps)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_title(f"d3 amplifier output, {corner}, front end's {netlist}, {drawn} bits of PRBS7\n"
                   f"height {eye.height * 1e3:.0f} mV, width {eye.width * 1e12:.0f} ps", fontsize=9)
    axes.grid(True, linewidth=0.3)
    plotting.save(figure, path)


# ------------------------------------------------------------------------------
# Leaf netlists
# ------------------------------------------------------------------------------
def cell_netlist(cells, cell):
    """Whether the cell netlist's leaf is its schematic or an extraction, with its size.

    An extraction is told by its wiring capacitors or by devices that carry
    pre_layout=0, which the kit's extraction writes and no schematic does.
    """
    found = re.findall(rf"^\.subckt\s+{cell}\b.*?^\.ends\b", cells, re.M | re.S | re.I)
    if not found:
        raise LaneError(f"the cell netlist holds no {cell}")
    if len(found) > 1:
        raise LaneError(f"the cell netlist holds {len(found)} definitions of {cell}")
    lines = found[0].splitlines()[1:-1]
    devices = sum(1 for line in lines if line[:1].lower() == "x")
    capacitors = sum(1 for line in lines if line[:1].lower() == "c")
    laid_out = any(re.search(r"\bpre_layout\s*=\s*0\b", line, re.I) for line in lines if line[:1].lower() == "x")
    if not capacitors and not laid_out:
        return f"schematic, {devices} devices"
    return (f"extracted layout, {devices} devices and {capacitors} capacitors "
            f"of {extracted.capacitance(found[0]) * 1e15:.0f} fF wiring")


def leaf_netlists(cells, leaves=LEAF_CELLS):
    """Netlist description of every leaf, in the order of leaves."""
    return {cell: cell_netlist(cells, cell) for cell in leaves}


# ------------------------------------------------------------------------------
# Solver statistics
# ------------------------------------------------------------------------------
SOLVER_LINES = {"accepted":   "Accepted timepoints",
                "rejected":   "Rejected timepoints",
                "iterations": "Transient iterations"}


def solver_statistics(log):
    """Accepted and rejected time points and Newton iterations of the transient, from the acct lines."""
    found = {}
    for key, label in SOLVER_LINES.items():
        values = re.findall(rf"^{label}\s*=\s*(\d+)\s*$", log, re.M)
        if len(values) != 1:
            raise LaneError(f"the lane run's log holds {len(values)} '{label}' lines, one expected")
        found[key] = int(values[0])
    if found["accepted"] == 0 or found["iterations"] < found["accepted"]:
        raise LaneError(f"the lane run's log gives {found['accepted']} accepted time points and "
                        f"{found['iterations']} iterations: no transient was run")
    return found


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Transistor lane bench at one corner")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--dir", default=None)
    parser.add_argument("--plot", default=os.environ.get("LANE_PLOT") or None,
                        help="write the eye diagram to this PNG (default: $LANE_PLOT, else none)")
    parser.add_argument("--check", action="store_true", help="build the deck and run an operating point only")
    parser.add_argument("--clock-code-offset", type=int, default=0,
                        help="move the clock lane's trim code this many LSB from the code found")
    parser.add_argument("--rate", type=float, default=RATE, help="bit rate in Gb/s")
    parser.add_argument("--extracted", action="store_true",
                        help="outside signoff, simulate the drawn cells' extractions (make extract)")
    args = parser.parse_args(argv)
    timing = bench_timing(args.rate)
    if args.clock_code_offset and timing.rate != RATE:
        parser.error(f"--clock-code-offset is set against the link model, which is compared at {RATE:g} Gb/s only")

    corner, header, cells, folder, vdd, vdrv = environment(args.corner, args.dir, args.extracted)
    rails = tier_rails(vdd, vdrv)
    print(f"lane bench at {corner}: vdd {vdd} V, vdrv {vdrv} V, run folder {folder}")
    print(f"bit rate {timing.rate:g} Gb/s: UI {timing.ui * 1e12:.0f} ps, I and Q at {timing.rate / 2:g} GHz, "
          f"TX dividers at {timing.rate / 4 * 1e3:g} and {timing.rate / 8 * 1e3:g} MHz, "
          f"RTL word clock {timing.rate / 16 * 1e3:g} MHz (not simulated)")
    netlists = leaf_netlists(cells)
    print("leaf netlists:")
    for cell, description in netlists.items():
        print(f"  {cell:12s} {description}")
    print("rails used:")
    for line in rail_lines(rails):
        print("  " + line)
    started = cpu_seconds()

    plan = lane_plan(timing)
    if args.check:
        # Two steps of the transient, whose operating point takes the dividers' .ic:
        # a plain .op, which leaves the .ic out, did not converge under KLU.
        deck = lane_deck(header, cells, dict.fromkeys(LOGIC_INDEX, 16), plan)
        short = f".tran {MAX_STEP:.1e} {2 * MAX_STEP:.1e} 0 {MAX_STEP:.1e}"
        spice.run(re.sub(r"^\.tran .*$", short, deck, flags=re.M), folder, "check", raw="check.raw")
        print("lane deck builds and has an operating point")
        return 0

    spent, mark = {}, cpu_seconds()
    frontend = model_parameters(characterise_frontend(cells, folder / "frontend"))
    typical = spice.CORNERS["tt"]
    print(f"front end characterised under the typical header (mos_{typical['process']}, res_{typical['res']}, "
          f"cap_{typical['cap']}, {typical['temp']} C, vdd {typical['vdd']} V, vdrv {typical['vdrv']} V): "
          f"offset at dout through the cal switch {frontend['offset_mv']:.3f} mV at code "
          f"{frontend['trim_zero_code']}, trim step {frontend['trim_step_mv']:.3f} mV")
    params = logic_plusargs(frontend)
    codes = logic_codes(params, folder / "logic")
    print(f"trim codes from the logic's calibration on the model: d3 {codes['d3']}, clock lane {codes['c']} "
          f"(d2 {codes['d2']}, d4 {codes['d4']})")
    if args.clock_code_offset:
        moved = codes["c"] + args.clock_code_offset
        if not 0 <= moved < CODES:
            raise LaneError(f"clock lane code {codes['c']} moved by {args.clock_code_offset} leaves the trim")
        codes["c"] = moved
        print(f"clock lane code moved by {args.clock_code_offset:+d} LSB to {moved}")
    spent["front end at typical and calibration"], mark = cpu_seconds() - mark, cpu_seconds()

    figures = block_figures(header, cells, folder / "blocks", timing.ui)
    if figures.get("code_typical") != codes["d3"]:
        raise LaneError(f"the block runs use code {figures.get('code_typical')} at typical, "
                        f"the logic found {codes['d3']}")
    window = sampler_window(figures)
    print(f"sampler setup and hold at {corner} (block runs): rising data {window.setup[0] * 1e12:.1f} and "
          f"{window.hold[0] * 1e12:.1f} ps, falling data {window.setup[1] * 1e12:.1f} and "
          f"{window.hold[1] * 1e12:.1f} ps; worse edge's {window.worse_setup * 1e12:.1f} and "
          f"{window.worse_hold * 1e12:.1f} ps for the latch and demux")
    spent["block runs at the corner"], mark = cpu_seconds() - mark, cpu_seconds()

    # The RTL launches its words on ck4, so the stand-in follows the corner's own
    # dividers rather than the typical delay.
    spice.run(divider_deck(header, cells, timing), folder, "dividers", raw="dividers.raw")
    delay = divider_delay(rawfile.read(folder / "dividers.raw", "tran"), vdd, timing)
    timing = bench_timing(args.rate, delay)
    plan = lane_plan(timing)
    print(f"TX dividers at {corner}: I to ck4 {delay * 1e12:.1f} ps; stand-in words launched "
          f"{LAUNCH_AFTER_CK4} UI after ck4 rises, the first at {timing.launch * 1e9:.3f} ns")
    spent["TX dividers' delay"], mark = cpu_seconds() - mark, cpu_seconds()

    deck = lane_deck(header, cells, codes, plan)
    print("TX divider start state: ck2 high, ck4 high (" + "; ".join(TX_START_STATE) + ")")

    before = resource_seconds()
    solver = solver_statistics(spice.run(deck, folder, "lane", raw="lane.raw"))
    simulated = resource_seconds() - before
    data = rawfile.read(folder / "lane.raw", "tran")
    netlist = netlists["rx_frontend"].split(",")[0]
    measured = report(data, plan, rails, window, corner, netlist, args.plot)
    spent["transistor lane and its measurement"], mark = cpu_seconds() - mark, cpu_seconds()
    # The block runs clock the link model's channel and clock-lane responses at their
    # own unit interval, so the model is compared only with a lane at that rate.
    if abs(figures["ui_ps"] - timing.ui * 1e12) < 1e-6:
        compare(figures, link_prediction(figures), measured, args.clock_code_offset)
        spent["link model"] = cpu_seconds() - mark
    else:
        print(f"link model not run and not compared: its block runs are made at a {figures['ui_ps']:.0f} ps "
              f"unit interval ({1e3 / figures['ui_ps']:g} Gb/s) and this lane runs at {timing.ui * 1e12:.0f} ps, "
              f"so no model_ figure is printed")
    bits = data.scale[-1] / timing.ui
    print(f"cost: {simulated:.0f} CPU s for {data.scale[-1] * 1e9:.1f} ns ({bits:.0f} bits), "
          f"{simulated / bits:.2f} CPU s a bit; whole bench "
          f"{cpu_seconds() - started:.0f} CPU s")
    print("cost by stage: " + ", ".join(f"{stage} {seconds:.0f} CPU s" for stage, seconds in spent.items()))
    tried = solver["accepted"] + solver["rejected"]
    print(f"lane transient: {solver['accepted']} time points accepted, {solver['rejected']} rejected, "
          f"{solver['iterations']} Newton iterations ({solver['iterations'] / tried:.2f} a time point tried)")
    return 0


def report(data, plan, rails, window, corner, netlist, plot=None):
    """Measure the lane run and print its figures."""
    vdd = rails["vdd", "upper"]
    t = data.scale

    timing = plan["timing"]
    check_launch(data, vdd, timing)
    released, release = divider_release(data, vdd, timing)
    print(f"divider release: rx_div_rstb rises at {released * 1e9:.3f} ns, d3's dividers' reset pin "
          f"{(release.pin - released) * 1e12:.1f} ps later and {release.after * 1e12:.1f} ps after the leaf "
          f"rising edge before it; the dividers start on the leaf edge at {release.start * 1e9:.3f} ns")
    received, edges = receive(data, vdd, timing, release.start)
    period = measure.prbs7(127, SEEDS["d3"])
    result = measure.align_and_compare(received, period, word=bitorder.WORD, warmup=WARMUP, minimum=127)
    print(f"alignment: rotation {result.rotation}, offset {result.offset}, {len(received) // 8} words read")

    sent = plan["serial"]["d3"]
    differential = rawfile.vector(data, "v(outp_d3)") - rawfile.vector(data, "v(outn_d3)")
    ui, word_time = timing.ui, timing.word_time
    t_first = measure.find_delay(t, differential, sent, timing.launch, timing.launch + 4 * word_time, ui)
    eye = measure.eye(t, differential, sent[: int((t[-1] - t_first) / ui) - 2], t_first, ui, skip=WARMUP)

    start = release.start + 2 * word_time
    receive_side = edge_times(data, vdd, start)
    rise = sampler_margin(receive_side, window, "rise", ui)
    fall = sampler_margin(receive_side, window, "fall", ui)
    mux_setup, mux_hold = final_mux_margin(edge_times(data, vdd, timing.launch + 2 * word_time), timing.period)
    slack = demux_slack(edge_times(data, vdd, start + word_time), window.worse_setup, window.worse_hold, ui)
    total, parts = energy(data, rails, start, t[-1], timing)
    leaf_high = high_time(receive_side(PROBES["rise_clk"], "rising"), receive_side(PROBES["rise_clk"], "falling"))
    tree_skew, tree_skew_edges = tree_replica(data, vdd, start)
    iq, iq_edges = i_minus_q(data, rails["vdd", "lower"], timing.launch, timing.period)

    print(f"bit_errors = {result.bit_errors}")
    print(f"bits_compared = {result.bits_compared}")
    print(f"eye_height_mv = {eye.height * 1e3:.2f}")
    print(f"eye_width_ps = {eye.width * 1e12:.2f}")
    # Both samplers print sampling_margin_ps, of which signoff judges the worse; each
    # stands under its own named figure to tell them apart.
    print(f"sampling_margin_rise_ps = {rise.worst * 1e12:.2f}")
    print(f"sampling_margin_ps = {rise.worst * 1e12:.2f}")
    print(f"sampling_margin_fall_ps = {fall.worst * 1e12:.2f}")
    print(f"sampling_margin_ps = {fall.worst * 1e12:.2f}")
    print(f"sample_place_ps = {rise.sample_place * 1e12:.2f}")
    print(f"sample_place_fall_ps = {fall.sample_place * 1e12:.2f}")
    print(f"tx_final_setup_ps = {mux_setup * 1e12:.2f}")
    print(f"tx_final_hold_ps = {mux_hold * 1e12:.2f}")
    print(f"demux_setup_slack_ps = {min(value[0] for value in slack.values()) * 1e12:.2f}")
    print(f"demux_hold_slack_ps = {min(value[1] for value in slack.values()) * 1e12:.2f}")
    print(f"energy_pj_per_bit = {total:.4f}")
    print(f"tree_replica_ps = {tree_skew * 1e12:.2f}")
    print(f"tree minus replica from each converter's dout: dout rising {tree_skew_edges['rise'] * 1e12:+.2f} ps, "
          f"falling {tree_skew_edges['fall'] * 1e12:+.2f} ps")
    print(f"iq_ps = {iq * 1e12:.2f}")
    print(f"I minus Q buffer delay from ini and inq: input rising {iq_edges['rise'] * 1e12:+.2f} ps, "
          f"falling {iq_edges['fall'] * 1e12:+.2f} ps")
    print("energy by group, pJ/bit (share counted):")
    for group, share, value in parts:
        print(f"  {group:40s} {value:8.4f}  x {share:.3f}")
    print("latch and demux inputs, setup and hold slack (ps):")
    for name, (setup_slack, hold_slack) in slack.items():
        print(f"  {name:24s} {setup_slack * 1e12:8.1f} {hold_slack * 1e12:8.1f}")
    print(f"rising sampler: setup margin {rise.setup * 1e12:.1f} ps, hold margin {rise.hold * 1e12:.1f} ps")
    print(f"falling sampler: setup margin {fall.setup * 1e12:.1f} ps, hold margin {fall.hold * 1e12:.1f} ps")
    print(f"clock high time at d3's leaf clock pin ({PROBES['rise_clk']}): {leaf_high * 1e12:.1f} ps "
          f"of {timing.period * 1e12:.0f}")
    if plot:
        eye_plot(plot, t, differential, t_first, sent, corner, eye, ui, netlist)
        print(f"eye plot written to {plot}")
    return {"eye_height_mv": eye.height * 1e3, "margin_rise_ps": rise.worst * 1e12,
            "margin_fall_ps": fall.worst * 1e12, "leaf_high_ps": leaf_high * 1e12}


def resource_seconds():
    """CPU seconds of finished child processes (ngspice and Icarus runs)."""
    usage = os.times()
    return usage.children_user + usage.children_system


def cpu_seconds():
    """CPU seconds of this process and its finished children."""
    return time.process_time() + resource_seconds()


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LaneError, SimulationError, measure.MeasurementError, rawfile.RawFileError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
