# ------------------------------------------------------------------------------
# run.py    both tiers through the stock OpenROAD flow
# ------------------------------------------------------------------------------
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT     = Path(__file__).resolve().parents[1]
FLOW     = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
TIERS    = ["towstack_tx", "towstack_rx"]
LIBERTY  = {"slow":    "sg13g2_stdcell_slow_1p08V_125C.lib",
            "fast":    "sg13g2_stdcell_fast_1p32V_m40C.lib",
            "typical": "sg13g2_stdcell_typ_1p20V_25C.lib"}
CORNERS  = ["slow", "fast"]

# One thread a tier, as the bench is budgeted, on any machine
THREADS  = 1

# Payload of the eight data lanes at 2 Gb/s, in bits per ns
PAYLOAD_BITS_PER_NS = 8 * 2.0


class FlowError(RuntimeError):
    """A flow run or report failed, or a figure is missing or unreadable."""


# ------------------------------------------------------------------------------
# Report readers
# ------------------------------------------------------------------------------
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def number(text, pattern, what):
    """The one number that pattern's group holds in text."""
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: {len(found)} matches, expected one")
    value = float(found[0])
    if not math.isfinite(value):
        raise FlowError(f"{what}: {found[0]} is not a finite number")
    return value


def parse_timing(text):
    """Worst setup and hold slack (ns) and the violation counts of one corner's report."""
    result = {"setup_slack_ns": number(text, rf"^worst slack max ({NUMBER})\s*$", "setup slack"),
              "hold_slack_ns":  number(text, rf"^worst slack min ({NUMBER})\s*$", "hold slack")}
    for name in ("slew", "capacitance", "fanout"):
        result[f"{name}_violations"] = int(number(text, rf"^{name} violations (\d+)\s*$",
                                                  f"{name} violations"))
    return result


def parse_route(metrics):
    """Detailed-route violations from the route step's metrics (JSON text)."""
    try:
        data = json.loads(metrics)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics unreadable: {error}") from None
    value = data.get("detailedroute__route__drc_errors") if isinstance(data, dict) else None
    if not isinstance(value, (int, float)) or isinstance(value, bool) or value < 0:
        raise FlowError(f"route metrics: no violation count ({value!r})")
    return int(value)


def parse_size(text):
    """Die area (um2) and standard-cell count, fill excluded, from a timing report."""
    area = number(text, rf"^die area ({NUMBER})\s*$", "die area")
    cells = number(text, r"^cells (\d+)\s*$", "cell count")
    if area <= 0 or cells <= 0:
        raise FlowError(f"size out of range: {area} um2, {cells:.0f} cells")
    return area, int(cells)


def parse_derate(sdc):
    """Smallest derate (%) over early and late, cells and nets, clock and data paths."""
    margins = {}
    for line in sdc.replace("\\\n", " ").splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        try:
            factor = float(words[-1])
        except ValueError:
            raise FlowError(f"derate unreadable: {line.strip()}") from None
        flags = set(words[1:-1])
        if not flags <= {"-early", "-late", "-cell_delay", "-net_delay", "-cell_check",
                         "-clock", "-data", "-rise", "-fall"}:
            raise FlowError(f"derate on objects or unknown options: {line.strip()}")
        if ("-early" in flags) == ("-late" in flags):
            raise FlowError(f"derate neither early nor late: {line.strip()}")
        if flags & {"-rise", "-fall"}:
            raise FlowError(f"derate on one edge only: {line.strip()}")
        late = "-late" in flags
        kinds = [k for k in ("cell_delay", "net_delay") if f"-{k}" in flags]
        if not kinds and "-cell_check" not in flags:
            kinds = ["cell_delay", "net_delay"]
        paths = [p for p in ("clock", "data") if f"-{p}" in flags] or ["clock", "data"]
        margin = 100 * ((factor - 1) if late else (1 - factor))
        for kind in kinds:
            for path in paths:
                margins[(kind, path, late)] = margin
    needed = [(kind, path, late) for kind in ("cell_delay", "net_delay")
              for path in ("clock", "data") for late in (False, True)]
    return min(margins.get(key, 0.0) for key in needed)


def parse_power(text):
    """Summed total power (W) of each instance table that the power script heads 'group NAME'."""
    groups = {}
    group = None
    for line in text.splitlines():
        heading = re.match(r"^group (\w+)\s*$", line)
        if heading:
            group = heading.group(1)
            if group in groups:
                raise FlowError(f"power group {group} printed twice")
            groups[group] = 0.0
            continue
        words = line.split()
        if group is None or not words or set(line.strip()) == {"-"}:
            continue
        if words[0] in ("Internal", "Power"):
            continue
        if len(words) != 5:
            raise FlowError(f"power row unreadable: {line.strip()}")
        try:
            internal, switching, leakage, total = (float(word) for word in words[:4])
        except ValueError:
            raise FlowError(f"power row unreadable: {line.strip()}") from None
        if not all(math.isfinite(v) and v >= 0 for v in (internal, switching, leakage, total)):
            raise FlowError(f"power row out of range: {line.strip()}")
        groups[group] += total
    if not groups:
        raise FlowError("power report has no group")
    return groups


def parse_counts(text):
    """Counts the power script prints beside its tables."""
    counts = {}
    for name, value in re.findall(r"^count (\w+) (\d+)\s*$", text, re.MULTILINE):
        counts[name] = int(value)
    return counts


def share(groups, counts):
    """Power (W) of the counted registers, their data logic and their share of the clock tree."""
    for name in ("registers", "logic", "clock_tree"):
        if name not in groups:
            raise FlowError(f"power report has no group {name}")
    for name in ("registers", "clock_sinks"):
        if counts.get(name, 0) <= 0:
            raise FlowError(f"power report has no count of {name}")
    if counts["registers"] > counts["clock_sinks"]:
        raise FlowError("more counted registers than the clock tree reaches")
    tree = groups["clock_tree"] * counts["registers"] / counts["clock_sinks"]
    return groups["registers"] + groups["logic"] + tree


def worst(values):
    """Smallest value of {(tier, corner): value}, with its key."""
    if not values:
        raise FlowError("no values to compare")
    key = min(values, key=lambda k: values[k])
    return values[key], key


# ------------------------------------------------------------------------------
# Flow runs
# ------------------------------------------------------------------------------
def tool(name):
    path = shutil.which(name)
    if path is None:
        raise FlowError(f"{name} is not installed")
    return path


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the stock flow")
    return Path(home)


def folders(work, tier):
    base = Path(work) / tier
    return {"work":    base,
            "results": base / "results" / PLATFORM / tier / "base",
            "logs":    base / "logs" / PLATFORM / tier / "base",
            "reports": base / "reports" / PLATFORM / tier / "base"}


def run_tier(tier, work):
    """The stock flow from RTL to the routed, filled layout of one tier."""
    paths = folders(work, tier)
    shutil.rmtree(paths["work"], ignore_errors=True)
    paths["work"].mkdir(parents=True)
    command = [tool("make"), "-C", str(flow_home()),
               f"DESIGN_CONFIG={FLOW / tier / 'config.mk'}",
               f"WORK_HOME={paths['work']}", f"NUM_CORES={THREADS}"]
    log = paths["work"] / "flow.log"
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"flow of {tier} failed, see {log}")
    return paths


def openroad(script, env, log):
    command = [tool("openroad"), "-no_init", "-no_splash", "-exit", str(script)]
    result = subprocess.run(command, capture_output=True, text=True,
                            env=dict(os.environ, **env))
    text = result.stdout + result.stderr
    Path(log).write_text(text)
    if result.returncode != 0:
        raise FlowError(f"openroad {Path(script).name} failed, see {log}")
    return text


def report_tier(tier, paths):
    """Slack at each corner, route violations, derate and typical power of one tier."""
    libraries = flow_home() / "platforms" / PLATFORM / "lib"
    figures = {"timing": {}}
    for corner in CORNERS:
        env = {"FLOW_RESULTS": str(paths["results"]), "FLOW_CORNER": corner,
               "FLOW_LIBERTY": str(libraries / LIBERTY[corner])}
        text = openroad(FLOW / "report.tcl", env, paths["work"] / f"timing_{corner}.log")
        figures["timing"][corner] = parse_timing(text)
        if corner == CORNERS[0]:
            figures["die_area_um2"], figures["cells"] = parse_size(text)

    route = paths["logs"] / "5_2_route.json"
    if not route.is_file():
        raise FlowError(f"no route metrics {route}")
    figures["route_violations"] = parse_route(route.read_text())

    sdc = paths["results"] / "6_final.sdc"
    if not sdc.is_file():
        raise FlowError(f"no final constraints {sdc}")
    figures["derate_pct"] = parse_derate(sdc.read_text())

    env = {"FLOW_RESULTS": str(paths["results"]), "FLOW_TIER": tier,
           "FLOW_LIBERTY": str(libraries / LIBERTY["typical"])}
    text = openroad(FLOW / "power.tcl", env, paths["work"] / "power_typical.log")
    figures["counts"] = parse_counts(text)
    figures["serdes_w"] = share(parse_power(text), figures["counts"])
    return figures


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def energy(tx_watts, rx_watts):
    """Serialiser and deserialiser energy (pJ) per payload bit of a data lane.

    The nine lanes' slices, the spare's included, and their share of the clock
    are charged to the eight data lanes' payload."""
    return tx_watts * 1e3 / PAYLOAD_BITS_PER_NS, rx_watts * 1e3 / PAYLOAD_BITS_PER_NS


def summary(figures):
    """Printed lines: per tier and corner, then the worst over both of each."""
    lines = []
    setup, hold = {}, {}
    for tier in TIERS:
        for corner in CORNERS:
            timing = figures.get(tier, {}).get("timing", {}).get(corner)
            if timing is None:
                raise FlowError(f"no timing of {tier} at the {corner} corner")
            setup[(tier, corner)] = timing["setup_slack_ns"]
            hold[(tier, corner)] = timing["hold_slack_ns"]
            short = tier.split("_")[1]
            lines.append(f"{short}_{corner}_setup_slack_ns = {timing['setup_slack_ns']:.4f}")
            lines.append(f"{short}_{corner}_hold_slack_ns = {timing['hold_slack_ns']:.4f}")
            for name in ("slew", "capacitance", "fanout"):
                lines.append(f"{short}_{corner}_{name}_violations = {timing[name + '_violations']}")
        short = tier.split("_")[1]
        lines.append(f"{short}_route_violations = {figures[tier]['route_violations']}")
        lines.append(f"{short}_derate_pct = {figures[tier]['derate_pct']:.2f}")
        lines.append(f"{short}_die_area_um2 = {figures[tier]['die_area_um2']:.0f}")
        lines.append(f"{short}_cells = {figures[tier]['cells']}")

    worst_setup, setup_at = worst(setup)
    worst_hold, hold_at = worst(hold)
    violations = max(figures[tier]["route_violations"] for tier in TIERS)
    derate = min(figures[tier]["derate_pct"] for tier in TIERS)
    tx, rx = energy(figures["towstack_tx"]["serdes_w"], figures["towstack_rx"]["serdes_w"])
    lines += [f"tx_serializer_energy_pj_per_bit = {tx:.4f}",
              f"rx_deserializer_energy_pj_per_bit = {rx:.4f}",
              f"serdes_energy_pj_per_bit = {tx + rx:.4f}",
              f"# worst setup at {setup_at[0]} {setup_at[1]}, worst hold at {hold_at[0]} {hold_at[1]}",
              f"setup_slack_ns = {worst_setup:.4f}",
              f"hold_slack_ns = {worst_hold:.4f}",
              f"route_violations = {violations}",
              f"derate_pct = {derate:.2f}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="both tiers through the stock flow")
    parser.add_argument("--dir", help="work folder (default $SIGNOFF_DIR or build/flow)")
    parser.add_argument("--report-only", action="store_true",
                        help="read the reports of an earlier run in the work folder")
    args = parser.parse_args(argv)
    work = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    started = time.time()

    try:
        if args.report_only:
            paths = {tier: folders(work, tier) for tier in TIERS}
        else:
            with ThreadPoolExecutor(max_workers=len(TIERS)) as pool:
                runs = {tier: pool.submit(run_tier, tier, work) for tier in TIERS}
                paths = {tier: run.result() for tier, run in runs.items()}
        figures = {tier: report_tier(tier, paths[tier]) for tier in TIERS}
        lines = summary(figures)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for tier in TIERS:
        counts = " ".join(f"{name} {value}" for name, value in figures[tier]["counts"].items())
        print(f"# {tier}: {counts}")
    print("\n".join(lines))
    print(f"# flow took {time.time() - started:.0f} s of wall time")
    return 0


if __name__ == "__main__":
    sys.exit(main())
