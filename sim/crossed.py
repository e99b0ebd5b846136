# ------------------------------------------------------------------------------
# crossed.py    block benches at crossed process, supply and temperature
# ------------------------------------------------------------------------------
import argparse
import json
import re
import sys
import time
from pathlib import Path
from typing import NamedTuple, Optional

import numpy as np

from sim import bitorder, measure, spice
from sim.spice import ROOT

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------
# Settings inside the supply and temperature ranges that no locked corner
# combines. The diodes follow the MOS process, the HBT section the passives.
CROSSINGS = {
    "ss_cold_hv":    dict(process="ss", res="wcs", cap="wcs", hbt="wcs", temp=-40, vdd=1.26, vdrv=0.42),
    "ff_hot_lv":     dict(process="ff", res="bcs", cap="bcs", hbt="bcs", temp=125, vdd=1.14, vdrv=0.38),
    "ss_bcs_cold":   dict(process="ss", res="bcs", cap="bcs", hbt="bcs", temp=-40, vdd=1.14, vdrv=0.38),
    "ff_wcs_hot":    dict(process="ff", res="wcs", cap="wcs", hbt="wcs", temp=125, vdd=1.26, vdrv=0.42),
    "tt_lo_hi":      dict(process="tt", res="typ", cap="typ", hbt="typ", temp=27,  vdd=1.14, vdrv=0.42),
    "tt_hi_lo":      dict(process="tt", res="typ", cap="typ", hbt="typ", temp=27,  vdd=1.26, vdrv=0.38),
    "ss_cold_lo_hi": dict(process="ss", res="wcs", cap="wcs", hbt="wcs", temp=-40, vdd=1.14, vdrv=0.42),
    "ss_hot_hi_lo":  dict(process="ss", res="wcs", cap="wcs", hbt="wcs", temp=125, vdd=1.26, vdrv=0.38),
    "ff_hot_lo_hi":  dict(process="ff", res="bcs", cap="bcs", hbt="bcs", temp=125, vdd=1.14, vdrv=0.42),
    "ff_cold_hi_lo": dict(process="ff", res="bcs", cap="bcs", hbt="bcs", temp=-40, vdd=1.26, vdrv=0.38),
}

LOCKED = list(spice.CORNERS)

BENCHES = ["channel", "tx_lane", "rx_flop_setup", "rx_lane"]

# bench timing
WORD_TIME        = bitorder.WORD * measure.UI
WARMUP           = 40
LEAST_COMPARED   = 127
PRBS_SEED        = 0x7F
DUTY_WINDOW      = (20e-9, 70e-9)

# rows and budgets
SWING_MIN_V      = 0.36               # pad swing at the driver
APERTURE_MAX_PS  = 100                # flop setup plus hold
TREE_REPLICA_MAX = 10                 # tree minus replica, ps


class CrossedError(RuntimeError):
    pass


def settings(case):
    if case in spice.CORNERS:
        return dict(spice.CORNERS[case])
    if case in CROSSINGS:
        return dict(CROSSINGS[case])
    raise CrossedError(f"unknown corner or crossing {case!r}")


def case_header(case):
    if case in spice.CORNERS:
        return spice.header(case)
    return spice.settings_header(case, **CROSSINGS[case])


# ------------------------------------------------------------------------------
# Log and table readers
# ------------------------------------------------------------------------------
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def figure(log, name):
    """The value of a 'name = value' line of an ngspice log; the last one wins."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*{NUMBER}(?:\s|$)", log, re.M)
    if not found:
        raise CrossedError(f"the log prints no {name}")
    value = float(found[-1])
    if not np.isfinite(value):
        raise CrossedError(f"{name} is not finite")
    return value


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file (time and value pairs) as time and name -> values."""
    path = Path(path)
    if not path.is_file():
        raise CrossedError(f"no {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise CrossedError(f"{path} is not a numeric table: {error}") from None
    if table.shape[1] != 2 * len(names):
        raise CrossedError(f"{path} has {table.shape[1]} columns, {2 * len(names)} expected for {names}")
    if table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise CrossedError(f"{path} is too short or holds NaN")
    t = table[:, 0]
    if np.any(table[:, 0::2] != t[:, None]):
        raise CrossedError(f"{path} has unequal time columns")
    if np.any(np.diff(t) < 0):
        raise CrossedError(f"{path} has no monotonic time")
    return t, {name: table[:, 2 * k + 1] for k, name in enumerate(names)}


# ------------------------------------------------------------------------------
# Waveform figures
# ------------------------------------------------------------------------------
def duty(t, v, level, start, stop):
    """High share of every whole period between start and stop, averaged."""
    rises = measure.crossings(t, v, level, "rising")
    falls = measure.crossings(t, v, level, "falling")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 2:
        raise CrossedError(f"fewer than two rising crossings of {level:.3f} V "
                           f"between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    periods = np.diff(rises)
    if np.any(np.abs(periods - np.median(periods)) > 0.1 * np.median(periods)):
        raise CrossedError(f"irregular periods from {periods.min() * 1e12:.0f} to {periods.max() * 1e12:.0f} ps")
    high = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise CrossedError(f"{inside.size} falling crossings in the period at {first * 1e9:.2f} ns")
        high.append(inside[0] - first)
    return float(np.sum(high) / (rises[-1] - rises[0]))


def swing(t, v, start, stop):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise CrossedError("no samples in the swing window")
    return float(v[inside].max() - v[inside].min())


def demux_bits(t, outputs, ck4, vdd, start):
    """Serial bits of the demux words, each read on a rising edge of ck4 a word after the dividers' start."""
    edges = measure.crossings(t, ck4, vdd / 2, "rising")
    edges = edges[(edges > start + WORD_TIME) & (edges <= t[-1])]
    if edges.size == 0:
        raise CrossedError("no ck4 rising edge a word after the dividers' start")
    missing = [name for name in bitorder.RX_OUTPUT if name not in outputs]
    if missing:
        raise CrossedError(f"no demux output {', '.join(missing)}")
    words = {name: list(measure.sample_bits(t, outputs[name], edges, vdd / 2))
             for name in bitorder.RX_OUTPUT}
    return np.array(bitorder.from_demux_outputs(words))


def rx_bit_errors(t, outputs, ck4, vdd, start):
    bits = demux_bits(t, outputs, ck4, vdd, start)
    return measure.align_and_compare(bits, measure.prbs7(127, PRBS_SEED), word=bitorder.WORD,
                                     warmup=WARMUP, minimum=LEAST_COMPARED)


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
def deck(bench, header):
    text = (ROOT / ("benches" if bench == "channel" else "benches/blocks") / f"{bench}.sp").read_text()
    return spice.with_header(text, header)


def insert_after(text, pattern, addition):
    """The deck with addition placed on the line after the one line matching pattern."""
    lines = text.split("\n")
    hits = [k for k, line in enumerate(lines) if re.fullmatch(pattern, line.strip())]
    if len(hits) != 1:
        raise CrossedError(f"{len(hits)} lines match {pattern!r}, one expected")
    lines.insert(hits[0] + 1, addition)
    return "\n".join(lines)


def run_channel(header, folder, values):
    return channel_figures(spice.run(deck("channel", header), folder, "channel"), folder, values)


def channel_figures(log, folder, values):
    return {"loss_db":       figure(log, "loss_db"),
            "loss_long_db":  figure(log, "loss_long_db"),
            "pulse_peak_v":  figure(log, "pulse_peak_v"),
            "amp_input_ff":  figure(log, "amp_input_farad") * 1e15}


def run_tx_lane(header, folder, values):
    text = insert_after(deck("tx_lane", header), r"run", "wrdata crossed_pads.txt v(pad) v(padc)")
    return tx_lane_figures(spice.run(text, folder, "tx_lane"), folder, values)


def tx_lane_figures(log, folder, values):
    t, pads = read_wrdata(Path(folder) / "crossed_pads.txt", ["pad", "padc"])
    level = values["vdrv"] / 2
    return {"bit_errors":       figure(log, "bit_errors"),
            "bits_compared":    figure(log, "bits_compared"),
            "pad_delay_ps":     figure(log, "pad_delay_ps"),
            "clock_lag_ps":     figure(log, "clock_lag_ps"),
            "clock_lag_min_ps": figure(log, "clock_lag_min_ps"),
            "clock_lag_max_ps": figure(log, "clock_lag_max_ps"),
            "pad_swing_v":      swing(t, pads["pad"], 10e-9, 70e-9),
            "clock_duty_pct":   100 * duty(t, pads["padc"], level, *DUTY_WINDOW),
            "driver_fj":        figure(log, "driver_fj_per_bit"),
            "predriver_fj":     figure(log, "predriver_fj_per_bit")}


def run_flop(header, folder, values):
    return flop_figures(spice.run(deck("rx_flop_setup", header), folder, "rx_flop_setup"), folder, values)


def flop_figures(log, folder, values):
    names = ["setup_rise_ps", "setup_fall_ps", "hold_rise_ps", "hold_fall_ps",
             "flop_setup_ps", "flop_hold_ps"]
    figures = {name: figure(log, name) for name in names}
    figures["aperture_ps"] = figures["flop_setup_ps"] + figures["flop_hold_ps"]
    return figures


RX_SLACKS = ["latch", "demux_even", "demux_odd", "demux_q0q4", "demux_q1q5", "demux_q2q6",
             "demux_q3q7", "sampler_rise", "sampler_fall"]


# The RX bench's slack loop searches each capture edge for a data crossing, and
# ends its edge loop on a clock edge that is not there; those two measures report
# out of interval by design and nothing else may.
RX_EXPECTED = re.compile(r"^Error: measure\s+(tdat|tclk)\s+when\(WHEN\) : out of interval\s*$", re.M)


def run_expecting(text, folder, name, expected):
    """spice.run, forgiving only the log lines that expected matches."""
    try:
        return spice.run(text, folder, name)
    except spice.SimulationError as error:
        log, errors = Path(folder) / f"{name}.log", Path(folder) / f"{name}.err"
        if "(exit 0)" not in str(error) or not log.is_file() or not errors.is_file():
            raise
        text = log.read_text(errors="replace")
        if spice.FATAL.search(expected.sub("", text + errors.read_text(errors="replace"))):
            raise
        return text


def run_rx_lane(header, folder, values, flop):
    text = deck("rx_lane", header)
    text = re.sub(r"^\.csparam flop_setup_ps\s*=.*$", f".csparam flop_setup_ps = {flop['flop_setup_ps']}",
                  text, count=1, flags=re.M)
    text = re.sub(r"^\.csparam flop_hold_ps\s*=.*$", f".csparam flop_hold_ps  = {flop['flop_hold_ps']}",
                  text, count=1, flags=re.M)
    text = insert_after(text, r"\.include circuits/rx/rx_clock_tree\.sp", spice.stdcell_include())
    text = insert_after(text, r"wrdata rx_lane_outputs\.txt .*",
                        "wrdata crossed_clocks.txt xlane.clkl xlane.clkf xlane.rstbl xlane.c2")
    return rx_lane_figures(run_expecting(text, folder, "rx_lane", RX_EXPECTED), folder, values, flop)


def rx_lane_figures(log, folder, values, flop):
    if figure(log, "flop_setup_ps") != flop["flop_setup_ps"]:
        raise CrossedError("rx_lane did not take the corner's flop setup time")

    names = ["ck4"] + bitorder.RX_OUTPUT + ["din"]
    t, outputs = read_wrdata(Path(folder) / "rx_lane_outputs.txt", names)
    tc, clocks = read_wrdata(Path(folder) / "crossed_clocks.txt", ["clkl", "clkf", "rstbl", "c2"])
    release = measure.divider_release(tc, clocks["clkl"], clocks["rstbl"], clocks["c2"], values["vdd"] / 2)
    result = rx_bit_errors(t, outputs, outputs["ck4"], values["vdd"], release.start)

    setup = {name: figure(log, f"{name}_setup_slack_ps") for name in RX_SLACKS}
    hold = {name: figure(log, f"{name}_hold_slack_ps") for name in RX_SLACKS}
    retiming = [name for name in RX_SLACKS if not name.startswith("sampler")]
    return {"bit_errors":              result.bit_errors,
            "bits_compared":           result.bits_compared,
            "retiming_setup_slack_ps": min(setup[name] for name in retiming),
            "retiming_hold_slack_ps":  min(hold[name] for name in retiming),
            "sampler_setup_slack_ps":  min(setup["sampler_rise"], setup["sampler_fall"]),
            "sampler_hold_slack_ps":   min(hold["sampler_rise"], hold["sampler_fall"]),
            "tree_delay_ps":           figure(log, "tree_delay_ps"),
            "tree_minus_replica_ps":   figure(log, "tree_minus_replica_ps"),
            "fall_tree_minus_replica_ps": figure(log, "fall_tree_minus_replica_ps"),
            "leaf_duty_pct":           100 * duty(tc, clocks["clkl"], values["vdd"] / 2, *DUTY_WINDOW),
            "lane_energy_pj":          figure(log, "lane_energy_pj_per_bit")}


RX_BENCHES = ("rx_flop_setup", "rx_lane")


def same_receiver(folder, case, values, bench):
    """Another case's run of an RX bench at the same settings but vdrv, which no RX bench reads."""
    for path in sorted(Path(folder).glob("*/figures.json")):
        try:
            other = json.loads(path.read_text())
        except json.JSONDecodeError:
            continue
        if path.parent.name == case or bench not in other:
            continue
        figures = other[bench]
        if "failed" in figures or "same_as" in figures:
            continue
        if {**other["settings"], "vdrv": values["vdrv"]} == values:
            return path.parent.name, figures
    return None, None


def flop_window(results):
    """The flop's setup and hold at this case, which the RX lane bench needs."""
    flop = results.get("rx_flop_setup")
    if not flop or "failed" in flop:
        raise CrossedError("no setup and hold of the flop at this case")
    return flop


def run_case(case, folder, benches=BENCHES, resume=False):
    """Every chosen bench once at one corner or crossing; figures by bench.

    A bench that fails is recorded with its reason and the case goes on. With
    resume, a bench whose figures are already saved is not run again.
    """
    values = settings(case)
    header = case_header(case)
    root = Path(folder)
    folder = root / case
    folder.mkdir(parents=True, exist_ok=True)
    saved = folder / "figures.json"
    results = json.loads(saved.read_text()) if saved.is_file() else {}
    if results.get("settings") != values:
        results = {"settings": values}
    for bench in benches:
        if resume and bench in results and "failed" not in results[bench]:
            continue
        start = time.time()
        where = folder / bench
        source, figures = same_receiver(root, case, values, bench) if bench in RX_BENCHES else (None, None)
        try:
            if source:
                figures = dict(figures, same_as=source)
            elif bench == "channel":
                figures = run_channel(header, where, values)
            elif bench == "tx_lane":
                figures = run_tx_lane(header, where, values)
            elif bench == "rx_flop_setup":
                figures = run_flop(header, where, values)
            elif bench == "rx_lane":
                figures = run_rx_lane(header, where, values, flop_window(results))
            else:
                raise CrossedError(f"unknown bench {bench!r}")
        except (spice.SimulationError, CrossedError, measure.MeasurementError) as error:
            figures = {"failed": str(error)}
        figures["wall_s"] = round(time.time() - start, 1)
        results[bench] = figures
        saved.write_text(json.dumps(results, indent=1) + "\n")
        state = f"same as {source}" if source else figures.get("failed", "done")
        print(f"{case:14s} {bench:14s} {state} ({figures['wall_s']:.0f} s)", flush=True)
    return results


def case_from_logs(case, folder):
    """Figures of a case read again from the logs and files its earlier runs left.

    Every deck must carry the case's header, and every log must pass the same
    checks as a fresh run. Benches without a log keep what figures.json holds.
    """
    values = settings(case)
    header = case_header(case)
    folder = Path(folder) / case
    saved = folder / "figures.json"
    results = json.loads(saved.read_text()) if saved.is_file() else {}
    if results.get("settings") != values:
        results = {"settings": values}
    readers = {"channel": channel_figures, "tx_lane": tx_lane_figures, "rx_flop_setup": flop_figures}
    for bench in BENCHES:
        where = folder / bench
        log = where / f"{bench}.log"
        if not log.is_file():
            continue
        if header not in (where / f"{bench}.sp").read_text():
            raise CrossedError(f"{where / bench}.sp was not run at {case}")
        text = log.read_text(errors="replace")
        checked = RX_EXPECTED.sub("", text) if bench == "rx_lane" else text
        try:
            if spice.FATAL.search(checked):
                raise CrossedError(f"ngspice failed on {where / bench}.sp, see {log}")
            if bench == "rx_lane":
                figures = rx_lane_figures(text, where, values, flop_window(results))
            else:
                figures = readers[bench](text, where, values)
        except (CrossedError, measure.MeasurementError) as error:
            figures = {"failed": str(error)}
        figures["from_log"] = True
        results[bench] = figures
    saved.write_text(json.dumps(results, indent=1) + "\n")
    return results


# ------------------------------------------------------------------------------
# Judgement and table
# ------------------------------------------------------------------------------
class Column(NamedTuple):
    bench:     str
    name:      str
    title:     str
    form:      str
    check:     Optional[str]     # the row or budget it is held to
    tolerance: float             # beyond the locked spread by more than this is noted


COLUMNS = [
    Column("channel",       "loss_db",                    "loss dB",   "{:.2f}", None,       0.02),
    Column("channel",       "loss_long_db",               "long dB",   "{:.2f}", None,       0.02),
    Column("channel",       "pulse_peak_v",               "pulse V",   "{:.3f}", None,       0.002),
    Column("tx_lane",       "bit_errors",                 "tx err",    "{:.0f}", "zero",     0),
    Column("tx_lane",       "pad_delay_ps",               "pad ps",    "{:.1f}", None,       2),
    Column("tx_lane",       "clock_lag_ps",               "lag ps",    "{:.1f}", None,       2),
    Column("tx_lane",       "clock_lag_min_ps",           "lag min",   "{:.1f}", None,       2),
    Column("tx_lane",       "clock_lag_max_ps",           "lag max",   "{:.1f}", None,       2),
    Column("tx_lane",       "pad_swing_v",                "swing V",   "{:.3f}", "swing",    0.002),
    Column("tx_lane",       "clock_duty_pct",             "padc duty", "{:.1f}", None,       0.2),
    Column("rx_flop_setup", "flop_setup_ps",              "setup ps",  "{:.1f}", None,       1),
    Column("rx_flop_setup", "flop_hold_ps",               "hold ps",   "{:.1f}", None,       1),
    Column("rx_flop_setup", "aperture_ps",                "s+h ps",    "{:.1f}", "aperture", 1),
    Column("rx_lane",       "bit_errors",                 "rx err",    "{:.0f}", "zero",     0),
    Column("rx_lane",       "retiming_setup_slack_ps",    "ret su",    "{:.0f}", "slack",    2),
    Column("rx_lane",       "retiming_hold_slack_ps",     "ret ho",    "{:.0f}", "slack",    2),
    Column("rx_lane",       "sampler_setup_slack_ps",     "smp su",    "{:.0f}", "slack",    2),
    Column("rx_lane",       "sampler_hold_slack_ps",      "smp ho",    "{:.0f}", "slack",    2),
    Column("rx_lane",       "tree_delay_ps",              "tree ps",   "{:.1f}", None,       2),
    Column("rx_lane",       "tree_minus_replica_ps",      "t-r ps",    "{:.2f}", "skew",     0.5),
    Column("rx_lane",       "fall_tree_minus_replica_ps", "t-r fall",  "{:.2f}", "skew",     0.5),
    Column("rx_lane",       "leaf_duty_pct",              "leaf duty", "{:.1f}", None,       0.2),
]


def check(kind, value, bench, figures):
    """None when the row or budget holds, else the reason."""
    if kind == "zero":
        if value != 0:
            return f"{value:.0f} bit errors"
        if figures["bits_compared"] < LEAST_COMPARED:
            return f"only {figures['bits_compared']:.0f} bits compared"
    elif kind == "swing" and value < SWING_MIN_V:
        return f"pad swing {value:.3f} V under {SWING_MIN_V} V"
    elif kind == "aperture" and value > APERTURE_MAX_PS:
        return f"setup plus hold {value:.1f} ps over {APERTURE_MAX_PS} ps"
    elif kind == "slack" and value < 0:
        return f"negative slack {value:.1f} ps"
    elif kind == "skew" and abs(value) > TREE_REPLICA_MAX:
        return f"tree minus replica {value:.2f} ps beyond {TREE_REPLICA_MAX} ps"
    return None


def ran(result, bench):
    return bench in result and "failed" not in result[bench]


def spread(results, bench, name):
    values = [results[case][bench][name] for case in LOCKED
              if case in results and ran(results[case], bench)]
    return (min(values), max(values)) if len(values) == len(LOCKED) else None


def outside_spread(results, case, column):
    limits = spread(results, column.bench, column.name)
    value = results[case][column.bench][column.name]
    return (case not in LOCKED and limits is not None
            and not limits[0] - column.tolerance <= value <= limits[1] + column.tolerance)


def judge(results):
    """Misses of a row or budget and figures outside the locked corners' spread, by case."""
    misses, outside = [], []
    for case, result in results.items():
        for bench in BENCHES:
            if bench in result and "failed" in result[bench]:
                misses.append((case, bench, "run", result[bench]["failed"]))
        for column in COLUMNS:
            bench, name = column.bench, column.name
            if not ran(result, bench):
                continue
            value = result[bench][name]
            reason = check(column.check, value, bench, result[bench]) if column.check else None
            if reason:
                misses.append((case, bench, name, reason))
            if outside_spread(results, case, column):
                outside.append((case, bench, name, value, spread(results, bench, name)))
    return misses, outside


def table(results):
    """One line per case and bench: '!' marks a missed row or budget, '*' a figure outside the locked spread."""
    cases = [case for case in LOCKED + list(CROSSINGS) if case in results]
    lines = []
    for bench in BENCHES:
        columns = [column for column in COLUMNS if column.bench == bench]
        if not any(bench in results[case] for case in cases):
            continue
        widths = [max(len(column.title), 8) for column in columns]
        lines.append(f"{bench}")
        lines.append(f"  {'case':14s}" + "".join(f" {column.title:>{width}s}" for column, width in zip(columns, widths)))
        for case in cases:
            if bench not in results[case]:
                continue
            figures = results[case][bench]
            if "failed" in figures:
                lines.append(f"  {case:14s} FAILED: {figures['failed']}")
                continue
            cells = []
            for column, width in zip(columns, widths):
                value = figures[column.name]
                mark = "!" if column.check and check(column.check, value, bench, figures) else ""
                mark += "*" if outside_spread(results, case, column) else ""
                cells.append(f" {column.form.format(value) + mark:>{width}s}")
            source = f"  (run of {figures['same_as']})" if "same_as" in figures else ""
            lines.append(f"  {case:14s}" + "".join(cells) + source)
        lines.append("")
    return "\n".join(lines)


def load(folder, cases):
    results = {}
    for case in cases:
        path = Path(folder) / case / "figures.json"
        if path.is_file():
            results[case] = json.loads(path.read_text())
    return results


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="block benches at the crossed corners")
    parser.add_argument("cases", nargs="*", help="corners or crossings to run (default: all)")
    parser.add_argument("--dir", default=str(ROOT / "build" / "crossed"))
    parser.add_argument("--bench", action="append", choices=BENCHES, help="run only these benches")
    parser.add_argument("--table", action="store_true", help="print the table of the runs in --dir, run nothing")
    parser.add_argument("--resume", action="store_true", help="skip benches whose figures are saved in --dir")
    parser.add_argument("--from-logs", action="store_true",
                        help="read the figures of the cases again from their logs in --dir, run nothing")
    args = parser.parse_args(argv)

    everything = LOCKED + list(CROSSINGS)
    for case in args.cases:
        settings(case)
    if args.from_logs:
        for case in args.cases or everything:
            if (Path(args.dir) / case).is_dir():
                case_from_logs(case, args.dir)
    elif not args.table:
        for case in args.cases or everything:
            run_case(case, args.dir, args.bench or BENCHES, args.resume)

    results = load(args.dir, everything)
    if not results:
        raise CrossedError(f"no figures in {args.dir}")
    print()
    print(table(results))
    misses, outside = judge(results)
    for case, bench, name, reason in misses:
        print(f"MISS     {case:14s} {bench:14s} {name}: {reason}")
    for case, bench, name, value, (low, high) in outside:
        print(f"OUTSIDE  {case:14s} {bench:14s} {name} = {value:.3g}, locked corners {low:.3g} to {high:.3g}")
    missing = [(case, bench) for case in everything for bench in BENCHES
               if bench not in results.get(case, {})]
    for case, bench in missing:
        print(f"NOT RUN  {case:14s} {bench}")
    print(f"{len(misses)} misses, {len(outside)} figures outside the locked spread, {len(missing)} bench runs missing")
    return 1 if misses or missing else 0


if __name__ == "__main__":
    sys.exit(main())
