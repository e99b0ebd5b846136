# ------------------------------------------------------------------------------
# logic.py    logic bench: RTL of both tiers around the model
# ------------------------------------------------------------------------------
import argparse
import numbers
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sim.spice import ROOT

# ------------------------------------------------------------------------------
# Sources, in compile order
# ------------------------------------------------------------------------------
# The checks package comes first because its timescale carries over to the RTL,
# which has none of its own.
RTL = ["towstack_bitorder_pkg.sv", "towstack_pkg.sv", "towstack_sync.sv",
       "towstack_reset_sync.sv", "towstack_sb_master.sv", "towstack_sb_slave.sv",
       "towstack_calibration.sv", "towstack_rx_datapath.sv", "towstack_rx.sv",
       "towstack_sequencer.sv", "towstack_serializer.sv", "towstack_tx.sv"]
CHECKS = "model/sv/towstack_checks.sv"
BENCH  = "tb/towstack_tb.sv"
IMAGE  = "towstack_tb.vvp"
PARALLEL = 2

# ------------------------------------------------------------------------------
# Cases: name, bench case, plusargs
# ------------------------------------------------------------------------------
CASES = [("reset", "reset", {}),
         ("clean", "clean", {})]
CASES += [(f"dead_lane_{n}", f"dead_lane_{n}", {}) for n in range(8)]
CASES += [("dead_spare",         "dead_spare",         {}),
          ("spare_and_data",     "spare_and_data",     {}),
          ("two_dead",           "two_dead",           {}),
          ("clock_dead",         "clock_dead",         {}),
          ("clock_lost",         "clock_lost",         {}),
          ("stuck_0",            "stuck_0",            {}),
          ("stuck_1",            "stuck_1",            {}),
          ("offset_plus_39",     "offset_plus_39",     {}),
          ("offset_minus_39",    "offset_minus_39",    {}),
          ("offset_plus_50",     "offset_plus_50",     {}),
          ("offset_minus_50",    "offset_minus_50",    {}),
          ("offset_clock_50",    "offset_clock_50",    {}),
          ("rotated_lane",       "rotated_lane",       {}),
          ("restart_clock_lost", "restart_clock_lost", {}),
          ("reset_mid_read",     "reset_mid_read",     {}),
          ("registers",          "registers",          {}),
          ("forced_repair",      "forced_repair",      {}),
          ("forced_clock_lane",  "forced_clock_lane",  {}),
          ("restart_mid_frame",  "restart_mid_frame",  {}),
          ("late_lane",          "late_lane",          {}),
          ("late_rotated",       "late_rotated",       {}),
          ("spare_rotated",      "spare_rotated",      {}),
          ("spare_cal_fail",     "spare_cal_fail",     {}),
          ("offset_plus_47",     "offset_plus_47",     {}),
          ("offset_minus_47",    "offset_minus_47",    {})]
# the TX divider's other start states under a clean bring-up
CASES += [(f"tx_div_state_{k}", "clean", {"tx_div_state": k}) for k in (1, 2, 3)]
# four 1 GHz edges times two 125 MHz phases, each with another lane repaired
CASES += [(f"release_phase_{k}", "release_phase", {"release_delay_ps": 1000 * k, "lane": k})
          for k in range(8)]


class LogicBenchError(RuntimeError):
    """A tool, compile or run of the logic bench failed, or a log has no verdict."""


# ------------------------------------------------------------------------------
# Compile and run
# ------------------------------------------------------------------------------
def sources(root=ROOT):
    root = Path(root)
    model = sorted(p for p in (root / "model/sv").glob("*.sv") if p.name != Path(CHECKS).name)
    if not model:
        raise LogicBenchError("no SystemVerilog models under model/sv")
    return ([root / CHECKS] + [root / "rtl" / name for name in RTL] + model + [root / BENCH])


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicBenchError(f"{name} is not installed")
    return path


def compile_bench(folder, root=ROOT):
    """Compile the bench once into folder; returns the image's path."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / IMAGE
    command = ([tool("iverilog"), "-g2012", "-s", "towstack_tb", "-o", str(image)]
               + [str(p) for p in sources(root)])
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise LogicBenchError(f"iverilog failed, see {folder / 'compile.log'}")
    return image


def plusargs(params):
    """Plusargs of the model's knobs; numpy numbers are written as plain ones."""
    args = []
    for name, value in params.items():
        if not re.fullmatch(r"[a-z_0-9]+", name):
            raise LogicBenchError(f"bad plusarg name {name!r}")
        if isinstance(value, numbers.Integral):
            text = str(int(value))
        elif isinstance(value, numbers.Real):
            text = repr(float(value))
        else:
            raise LogicBenchError(f"plusarg {name} is not a number: {value!r}")
        args.append(f"+{name}={text}")
    return args


def run_case(folder, name, bench_case, params, image=None, trace=None):
    """Run one case; returns its log text (also written to folder/NAME.log)."""
    folder = Path(folder).resolve()
    image = Path(image).resolve() if image else folder / IMAGE
    command = [tool("vvp"), "-n", str(image), f"+case={bench_case}"] + plusargs(params)
    if trace:
        command.append(f"+trace={trace}")
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    if result.returncode != 0:
        raise LogicBenchError(f"case {name}: vvp exited with {result.returncode}")
    return text


# ------------------------------------------------------------------------------
# Synthesis check of both tops
# ------------------------------------------------------------------------------
TOPS = ["towstack_tx", "towstack_rx"]

# proc turns every incompletely assigned combinational variable into a latch
# cell, which the select catches. check -assert stops on multiple drivers and
# undriven cell inputs.
YOSYS_SCRIPT = ("read_slang {sources} --top {top}; hierarchy -check -top {top}; proc; "
                "flatten; opt_clean; check -assert; "
                "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$sr; stat")


def rtl_check(folder, root=ROOT):
    """Read both tops into Yosys; raises on an error, a latch or a multiply driven net."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    yosys = tool("yosys")
    files = " ".join(str(Path(root) / "rtl" / name) for name in RTL)
    env = dict(os.environ, TMPDIR="/tmp")
    for top in TOPS:
        log = folder / f"yosys_{top}.log"
        result = subprocess.run([yosys, "-q", "-l", str(log), "-p",
                                 YOSYS_SCRIPT.format(sources=files, top=top)],
                                capture_output=True, text=True, env=env)
        if result.returncode != 0:
            raise LogicBenchError(f"yosys on {top} failed, see {log}")
        print(f"rtl-check: {top} read, no latch, no multiple driver ({log})")


# ------------------------------------------------------------------------------
# Log of one case
# ------------------------------------------------------------------------------
def parse_case(text, bench_case):
    """Verdict, misses, check counts and step cycles of one case's log."""
    prefix = f"case {re.escape(bench_case)}: "
    verdicts = re.findall(rf"^{prefix}(pass|FAIL \((\d+) misses\))$", text, re.M)
    if len(verdicts) != 1:
        raise LogicBenchError(f"case {bench_case}: no single verdict in its log")
    checks = re.findall(rf"^{prefix}checks armed (\d+) fired (\d+)$", text, re.M)
    if len(checks) != 1:
        raise LogicBenchError(f"case {bench_case}: no check counts in its log")
    steps = [(int(s), int(c), int(t)) for s, c, t in
             re.findall(rf"^{prefix}step (\d) cycles (\d+) timeout (\d+)$", text, re.M)]
    rotation = re.findall(rf"^{prefix}release -?\d+ ps late, common rotation (\d+)$", text, re.M)
    return {"passed":   verdicts[0][0] == "pass",
            "misses":   re.findall(rf"^{prefix}miss: (.*)$", text, re.M),
            "armed":    int(checks[0][0]),
            "fired":    int(checks[0][1]),
            "steps":    steps,
            "rotation": int(rotation[-1]) if rotation else None}


def parse_reset(text):
    found = re.findall(r"^reset_unknown_outputs = (\d+)$", text, re.M)
    if len(found) != 1:
        raise LogicBenchError("the reset case printed no count of unknown outputs")
    return int(found[0])


# ------------------------------------------------------------------------------
# API for the model bench and the lane
# ------------------------------------------------------------------------------
def calibrate(params, folder):
    """Codes and calibration failures that the RTL finds on the model with these plusargs."""
    folder = Path(folder)
    compile_bench(folder)
    text = run_case(folder, "calibrate", "calibrate", params)
    misses = [miss for miss in parse_case(text, "calibrate")["misses"]
              if miss not in ("no model check fired", "model checks armed")]
    if misses:
        raise LogicBenchError("calibrate: " + "; ".join(misses))
    found = re.findall(r"^case calibrate: front end (\d) code (\d+) cal_fail (\d)$", text, re.M)
    if sorted(int(n) for n, _, _ in found) != list(range(10)):
        raise LogicBenchError("calibrate: the bench did not read ten trim codes")
    codes, fails = [0] * 10, [False] * 10
    for n, code, fail in found:
        codes[int(n)] = int(code)
        fails[int(n)] = fail == "1"
    return {"codes": codes, "cal_fail": fails}


def train(params, folder, dead_lane=3, trace=None):
    """Training time in us from reset release to ready, with dead_lane repaired."""
    folder = Path(folder)
    compile_bench(folder)
    params = dict(params, lane=int(dead_lane))
    text = run_case(folder, "train", "train", params,
                    trace=str(Path(trace).resolve()) if trace else None)
    verdict = parse_case(text, "train")
    found = re.findall(r"^case train: training from reset release ([0-9.]+) us$", text, re.M)
    if not verdict["passed"] or len(found) != 1:
        raise LogicBenchError("train: the link did not come up ready with lane "
                              f"{dead_lane} repaired: " + "; ".join(verdict["misses"]))
    return float(found[0])


# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------
def bench(folder, jobs=PARALLEL, names=None):
    """Run every case (or those named); returns (results by name, reset unknowns)."""
    image = compile_bench(folder)

    def one(case):
        name, bench_case, params = case
        text = run_case(folder, name, bench_case, params, image=image)
        return name, bench_case, text

    chosen = [case for case in CASES if names is None or case[0] in names]
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, PARALLEL))) as pool:
        runs = list(pool.map(one, chosen))

    results = {}
    reset_unknowns = None
    for name, bench_case, text in runs:
        results[name] = parse_case(text, bench_case)
        if name == "reset":
            reset_unknowns = parse_reset(text)
    if names is None and reset_unknowns is None:
        raise LogicBenchError("no reset case was run")
    return results, reset_unknowns


def main(argv=None):
    parser = argparse.ArgumentParser(description="logic bench on the model")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR or build/logic/run)")
    parser.add_argument("--jobs", type=int, default=PARALLEL, help="cases at once, at most 2")
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    parser.add_argument("--trace", help="write a training trace of one repaired bring-up to this file")
    parser.add_argument("--rtl-check", action="store_true", help="only read both tops into Yosys")
    args = parser.parse_args(argv)
    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic/run")
    started = time.time()

    try:
        if args.rtl_check:
            rtl_check(Path(args.dir or ROOT / "build/logic/rtl-check"))
            return 0
        if args.trace:
            training_us = train({}, folder, dead_lane=3, trace=args.trace)
            print(f"training_us = {training_us:.3f}")
            return 0
        results, reset_unknowns = bench(folder, args.jobs, args.case)
    except LogicBenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    print("The logic bench runs on the model's nominal parameters.")
    print("Steps are given as word-clock cycles / time-out.")
    for name, result in results.items():
        verdict = "pass" if result["passed"] else "FAIL"
        steps = " ".join(f"{step}:{cycles}/{timeout}" for step, cycles, timeout in result["steps"])
        print(f"case {name:<20} {verdict:<4}  checks armed {result['armed']:>6} "
              f"fired {result['fired']}  steps {steps}")
        for miss in result["misses"]:
            print(f"    miss: {miss}")
    failures = sum(not result["passed"] for result in results.values())

    # the eight release phases must land on eight different rotations
    phases = [result["rotation"] for name, result in results.items() if name.startswith("release_phase_")]
    if phases:
        distinct = len(set(phases))
        print("release phases: rotations " + " ".join(str(r) for r in phases)
              + f" ({distinct} different)")
        if distinct != len(phases) or None in phases:
            print("    miss: the release phases do not cover as many rotations as phases")
            failures += 1
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"failures = {failures}")
    print(f"cases_run = {len(results)}")
    if reset_unknowns is not None:
        print(f"reset_unknown_outputs = {reset_unknowns}")
    print(f"cpu_seconds = {children.ru_utime + children.ru_stime:.1f}")
    print(f"wall_seconds = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
