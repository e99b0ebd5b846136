# ------------------------------------------------------------------------------
# frontend.py    trim search and offset of one mismatch sample
# ------------------------------------------------------------------------------
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from sim import measure, spice

CODES        = 32
MID_CODES    = (15, 16)              # straddle the trim's zero
SUPPLY_PAIRS = ((1.14, 0.38), (1.14, 0.42), (1.26, 0.38), (1.26, 0.42))   # vdd, vdrv
COLD, HOT    = -40, 125
FINE_V       = 250e-6                # pad sweep step around the expected flip
WINDOW_V     = 12e-3
COARSE_V     = 2e-3                  # wide sweep where the flip lies outside the window
LADDER_STEPS = 111                   # vdrv over the trim step, only to place the window
PAD_R        = 400                   # idle driver and channel seen from the pad


class FrontendError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------
def supply_pair(seed):
    """The search's vdd and vdrv for one sample, the four pairs taken in turn by its seed."""
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise FrontendError(f"sample seed {seed!r} is not a whole number from 1")
    return SUPPLY_PAIRS[(seed - 1) % len(SUPPLY_PAIRS)]


def search_conditions(temp, seed):
    """Temperature and supplies of the trim search for one sample.

    A hot corner is searched cold and a cold one hot; the typical corner is searched
    at both, keeping the worse residual. The supplies are the sample's pair.
    """
    vdd, vdrv = supply_pair(seed)
    if temp > 27:
        return [(COLD, vdd, vdrv)]
    if temp < 27:
        return [(HOT, vdd, vdrv)]
    return [(COLD, vdd, vdrv), (HOT, vdd, vdrv)]


def retarget(header, temp, vdd, vdrv):
    """The header with its temperature and supplies replaced, sections and seed kept."""
    text = header
    for pattern, line in ((r"^\.temp\s+\S+\s*$", f".temp {temp}"),
                          (r"^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd}"),
                          (r"^\.param\s+vdrv\s*=\s*\S+\s*$", f".param vdrv={vdrv}")):
        text, count = re.subn(pattern, line, text, flags=re.M | re.I)
        if count != 1:
            raise FrontendError(f"header holds {count} lines matching {pattern!r}, expected one")
    return text


def mismatch_header(corner, seed):
    """A standalone header with the kit's mismatch sections, as signoff writes one."""
    return spice.with_mismatch(spice.header(corner, seed), seed)


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------
def binary_search(high):
    """The calibration's search on dout in cal mode, high meaning the code must go up.

    Five steps from the MSB keep a bit while dout stays high. A search ending at 0
    makes a sixth comparison there. Returns the code and whether calibration failed
    (ended at 31, or at 0 with dout still asking for a lower code).
    """
    if len(high) != CODES:
        raise FrontendError(f"search needs {CODES} decisions, got {len(high)}")
    code = 0
    for bit in range(4, -1, -1):
        trial = code | 1 << bit
        if high[trial]:
            code = trial
    failed = code == CODES - 1 or (code == 0 and not high[0])
    return code, failed


def trim_sources(cal):
    """cal and the trim bits, the bits decoded from the swept code source vcode."""
    lines = [f"Vcal   cal   0 {{vdd*{int(cal)}}}", "Vcode  code  0 0"]
    for bit in range(4, -1, -1):
        lines.append(f"Btrim{bit} trim{bit} 0 v = vdd*(floor((v(code) + 0.25)/{1 << bit}) - "
                     f"2*floor((v(code) + 0.25)/{2 << bit}))")
    return lines


def device_lines():
    return ["Vdd    vdd   0 {vdd}", "Vdrv   vdrv  0 {vdrv}",
            "Vpad   src   0 0", f"Rpad   src   pad {PAD_R}",
            "X1     pad vdd vdrv 0 cal trim4 trim3 trim2 trim1 trim0 outp outn dout rx_frontend",
            "Cdout  dout  0 20f"]


# A few samples' cal-mode sweeps met a singular matrix at a resistor's inner node while
# the trim bits switched, which voids the run though dynamic gmin stepping recovered
# the same decisions. A 1 TOhm shunt on every node, a pA at the rails, prevents it.
SHUNT = ".option rshunt=1e12"


def search_deck(header, cells):
    lines = ["front end cal-mode decisions", header, SHUNT, cells] + trim_sources(True) + device_lines()
    lines += [".control", f"dc vcode 0 {CODES - 1} 1", "wrdata decisions.txt v(dout) v(vdd)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def load_table(path, what):
    """Columns that ngspice's wrdata wrote, all finite."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FrontendError(f"cannot read {what} {path}: {error}") from None
    if not np.all(np.isfinite(data)):
        raise FrontendError(f"{what} {path} hold a non-finite value")
    return data


def read_decisions(path):
    """dout in cal mode for every code, as booleans (high asks for a higher code)."""
    data = load_table(path, "decisions")
    if data.shape != (CODES, 4):
        raise FrontendError(f"decisions {path} hold {data.shape}, expected {CODES} codes of code, dout, code, vdd")
    if not np.allclose(data[:, 0], np.arange(CODES)):
        raise FrontendError(f"decisions {path} are not codes 0 to {CODES - 1} in order")
    return [bool(dout > vdd / 2) for dout, vdd in data[:, [1, 3]]]


# ------------------------------------------------------------------------------
# Threshold at the pad, cal low
# ------------------------------------------------------------------------------
def sweep_deck(header, cells, windows):
    """dout against the pad through the signal switch, one dc sweep for each (code, start, stop, step)."""
    lines = ["front end pad threshold sweep", header, SHUNT, cells] + trim_sources(False) + device_lines()
    lines += [".control"]
    for index, (code, start, stop, step) in enumerate(windows):
        lines += [f"alter vcode dc = {code}", f"dc vpad {start:.6f} {stop:.6f} {step:.6g}",
                  f"wrdata sweep{index}.txt v(dout) v(vdd) v(vdrv)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path):
    """Pad voltage, dout, vdd and vdrv columns that ngspice's wrdata wrote."""
    data = load_table(path, "sweep")
    if data.shape[0] < 2 or data.shape[1] != 6:
        raise FrontendError(f"sweep {path} holds {data.shape}, expected pad, dout, vdd and vdrv columns")
    return data[:, 0], data[:, 1], float(np.median(data[:, 3])), float(np.median(data[:, 5]))


def threshold(pad, dout, vdd):
    """Pad voltage where dout rises through vdd/2, linearly interpolated; None if it never does.

    More than one crossing, or a falling one, fails: dout must be a clean comparator.
    """
    try:
        rising = measure.crossings(pad, dout, vdd / 2, "rising")
        falling = measure.crossings(pad, dout, vdd / 2, "falling")
    except measure.MeasurementError as error:
        raise FrontendError(f"sweep unreadable: {error}") from None
    if len(falling) or len(rising) > 1:
        raise FrontendError(f"dout crosses vdd/2 {len(rising)} times rising and {len(falling)} "
                            "times falling in one sweep, expected one rising flip")
    return float(rising[0]) if len(rising) else None


def thresholds(header, cells, windows, folder, name):
    for index in range(len(windows)):
        Path(folder, f"sweep{index}.txt").unlink(missing_ok=True)
    spice.run(sweep_deck(header, cells, windows), folder, name)
    found = []
    for index in range(len(windows)):
        pad, dout, vdd, vdrv = read_sweep(Path(folder) / f"sweep{index}.txt")
        found.append(threshold(pad, dout, vdd))
    return found, vdrv


def pad_thresholds(header, cells, folder, codes, guesses):
    """Pad threshold at each code: a fine sweep around a guess, and a wide one where it missed."""
    fine = [(code, guess - WINDOW_V, guess + WINDOW_V, FINE_V) for code, guess in zip(codes, guesses)]
    found, vdrv = thresholds(header, cells, fine, folder, "sweep")
    missed = [k for k, value in enumerate(found) if value is None]
    if missed:
        wide = [(codes[k], 0.1 * vdrv, 0.9 * vdrv, COARSE_V) for k in missed]
        rough, _ = thresholds(header, cells, wide, folder, "wide")
        if any(value is None for value in rough):
            raise FrontendError("dout never flips across the pad's swing")
        again = [(codes[k], value - 2 * COARSE_V, value + 2 * COARSE_V, FINE_V / 10)
                 for k, value in zip(missed, rough)]
        exact, _ = thresholds(header, cells, again, folder, "refine")
        if any(value is None for value in exact):
            raise FrontendError("dout flip lost between the wide and the fine sweep")
        for k, value in zip(missed, exact):
            found[k] = value
    return found, vdrv


def guess(code, found_code, vdrv):
    """Where the pad threshold at code should sit, from the code found in cal mode."""
    step = vdrv / LADDER_STEPS
    return vdrv / 2 + step / 2 + (code - found_code - 0.5) * step


def residual(pad_threshold, vdrv):
    """Input-referred offset: the pad threshold against the middle of the pad swing."""
    return pad_threshold - vdrv / 2


# ------------------------------------------------------------------------------
# One sample
# ------------------------------------------------------------------------------
def sample(header, cells, folder, temp, vdrv_corner, seed):
    folder = Path(folder)
    searches = []
    for k, (search_temp, vdd, vdrv) in enumerate(search_conditions(temp, seed)):
        (folder / "decisions.txt").unlink(missing_ok=True)
        spice.run(search_deck(retarget(header, search_temp, vdd, vdrv), cells), folder, f"search{k}")
        code, failed = binary_search(read_decisions(folder / "decisions.txt"))
        searches.append((search_temp, vdd, vdrv, code, failed))

    codes = list(MID_CODES) + [code for *_, code, _ in searches]
    centre = searches[0][3]
    guesses = [guess(code, centre, vdrv_corner) for code in codes]
    values, vdrv = pad_thresholds(header, cells, folder, codes, guesses)
    before = residual(np.mean(values[:2]), vdrv)
    after = [residual(value, vdrv) for value in values[2:]]
    return before, searches, after


def main(argv):
    parser = argparse.ArgumentParser(description="Trim search and offset of one front-end mismatch sample")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--dir")
    parser.add_argument("--netlist", default=str(spice.ROOT / "circuits/rx/rx_frontend.sp"))
    args = parser.parse_args(argv)

    if os.environ.get("SIGNOFF_HEADER"):
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ.get("SIGNOFF_CORNER", "?")
        temp = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        vdrv = float(os.environ["SIGNOFF_VDRV"])
        seed = sample_seed(os.environ.get("SIGNOFF_SEED"))
    else:
        header = mismatch_header(args.corner, args.seed)
        cells = Path(args.netlist).read_text()
        folder = Path(args.dir or spice.ROOT / "build/frontend" / f"{args.corner}_seed{args.seed}")
        corner = args.corner
        temp = spice.CORNERS[args.corner]["temp"]
        vdd = spice.CORNERS[args.corner]["vdd"]
        vdrv = spice.CORNERS[args.corner]["vdrv"]
        seed = args.seed
    if not re.search(r"^\.subckt\s+rx_frontend\b", cells, re.M | re.I):
        raise FrontendError("cell netlist lacks rx_frontend")

    before, searches, after = sample(header, cells, folder, temp, vdrv, seed)
    pair = SUPPLY_PAIRS.index(supply_pair(seed)) + 1
    print(f"sample {seed} at {corner}: searched at supply pair {pair} of {len(SUPPLY_PAIRS)}, "
          f"threshold read at {temp:g} C, vdd {vdd:g} V, vdrv {vdrv:g} V")
    for (search_temp, search_vdd, search_vdrv, code, failed), value in zip(searches, after):
        state = "failed" if failed else "found"
        print(f"trim code {code} {state} at {search_temp:g} C, vdd {search_vdd:g} V, vdrv {search_vdrv:g} V; "
              f"residual {value * 1e3:+.3f} mV")
    print(f"offset_before_mv = {abs(before) * 1e3:.4f}")
    print(f"offset_after_mv = {max(abs(value) for value in after) * 1e3:.4f}")
    if any(failed for *_, failed in searches):
        print("calibration failed: the offset lies outside the trim's span")
        return 1
    return 0


def sample_seed(text):
    """The sample's seed as signoff sets it, a whole number from 1."""
    if text is None or not re.fullmatch(r"\s*\d+\s*", text):
        raise FrontendError(f"SIGNOFF_SEED is {text!r}, expected the sample's whole-number seed")
    return int(text)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
