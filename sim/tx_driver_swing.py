# ------------------------------------------------------------------------------
# tx_driver_swing.py    pad swing of tx_driver into the channel
# ------------------------------------------------------------------------------
import argparse
import re
import sys

import numpy as np

from sim import measure, rawfile, spice
from sim.skew import netlist_kind, tx_pulse_pwl
from sim.spice import ROOT, SimulationError

# ------------------------------------------------------------------------------
# Bench constants
# ------------------------------------------------------------------------------
UI        = 500e-12                  # 2 Gb/s
PERIOD    = 2 * UI                   # the final mux's 1 GHz clock
EDGE      = 40e-12                   # source edges, 0 to 100 %
CLOCK_R   = 100                      # clock source impedance, Ohm, as the lane's
DATA_R    = 200                      # data source impedance, Ohm
FIRST     = 0.5e-9                   # first rising clock edge, 50 % point
DATA_LAG  = 0.25e-9                  # mux inputs change this long after a rising clock edge
TIER_DROP = 0.005                    # upper tier's vdrv below the lower's, as the lane's
TRIM_CODE = 16                       # far-end front end near the middle of its trim
MAX_STEP  = 5e-12
RUN_SLACK = 0.1                      # a run at din may be this many UI off 4 UI

# Both mux inputs carry one level a clock period, so each period is two equal serial
# bits: 0000 1111 0000 11 after the start-up period.
CYCLES = [0, 0, 0, 1, 1, 0, 0, 1]
PAD_BITS = [0] * 4 + [1] * 4 + [0] * 4 + [1] * 2
STOP = FIRST + len(CYCLES) * PERIOD + 0.3e-9

# Cells from the sign-off netlist, and the final mux, not drawn yet, as its
# schematic unless the netlist already holds it
CELLS = ["tx_driver", "rx_frontend", "rx_clkbuf"]
SCHEMATIC_SOURCES = ["tx_mux2"]

UPPER_LEVELS = ["circuits/channel/tsv_path.sp", "circuits/rx/rx_replica.sp"]


class SwingError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def data_pwl():
    level = lambda bit: "{vdd}" if bit else "0"
    points = [(0.0, level(CYCLES[0]))]
    for index in range(1, len(CYCLES)):
        if CYCLES[index] != CYCLES[index - 1]:
            when = FIRST + (index - 1) * PERIOD + DATA_LAG
            points += [(when - EDGE / 2, level(CYCLES[index - 1])), (when + EDGE / 2, level(CYCLES[index]))]
    return "pwl(" + " ".join(f"{t:.5e} {v}" for t, v in points) + ")"


def trim_bits(code):
    return " ".join("vdd_upper" if code >> bit & 1 else "0" for bit in range(4, -1, -1))


def with_sources(netlist):
    """The netlist with the schematics of the source leaves that it lacks."""
    extra = [spice.cell_text(leaf) for leaf in SCHEMATIC_SOURCES
             if not re.search(rf"^\.subckt\s+{leaf}\b", netlist, re.M | re.I)]
    return "\n".join([netlist] + extra)


def deck(header, cells):
    lines = ["tx_driver swing: final mux, driver, channel and far-end front end", header, spice.KLU, cells]
    lines += [f".include {ROOT / path}" for path in UPPER_LEVELS]
    lines += [
        "",
        "* both tiers on one ground, the upper vdrv below the lower by the TSVs' static drop",
        "Vvdd      vdd        0  {vdd}",
        "Vvdrv     vdrv       0  {vdrv}",
        "Vvdd_up   vdd_upper  0  {vdd}",
        f"Vvdrv_up  vdrv_upper 0  {{vdrv-{TIER_DROP}}}",
        "",
        "* final mux of the tree: 1 GHz clocks and both inputs through real edges",
        f"Vck   sck   0  {tx_pulse_pwl(FIRST, STOP, False)}",
        f"Vckb  sckb  0  {tx_pulse_pwl(FIRST, STOP, True)}",
        f"Rck   sck   ck   {CLOCK_R}",
        f"Rckb  sckb  ckb  {CLOCK_R}",
        f"Vdat  sdat  0  {data_pwl()}",
        f"Rd0   sdat  d0   {DATA_R}",
        f"Rd1   sdat  d1   {DATA_R}",
        "Xmux  d0 d1 ck ckb din vdd 0 tx_mux2",
        "",
        "* driver into d3's path; the quiet neighbours' 4.0 fF at each TSV end goes to vss",
        "Xdrv  din pad vdd vdrv 0 tx_driver",
        "Xpath pad far tsv_low tsv_up vdd 0 vdd_upper 0 tsv_path",
        "Cnear_low tsv_low 0 4.0f",
        "Cnear_up  tsv_up  0 4.0f",
        "",
        "* far-end front end, cal low, its dout into the replica's root load",
        f"Xfe   far vdd_upper vdrv_upper 0 0 {trim_bits(TRIM_CODE)} outp outn dout rx_frontend",
        "Xrep  dout vdd_upper 0 rx_replica_load",
        "",
        ".save v(din) v(pad) v(far) v(vdrv)",
        f".tran {MAX_STEP:.1e} {STOP:.4e} 0 {MAX_STEP:.1e}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------
def midpoint_edges(t, v, name):
    """Crossings of the waveform's midpoint as (times, rising) in time order."""
    try:
        middle = 0.5 * (np.max(v) + np.min(v))
        rises = measure.crossings(t, v, middle, "rising")
        falls = measure.crossings(t, v, middle, "falling")
    except (measure.MeasurementError, ValueError) as error:
        raise SwingError(f"{name}: {error}") from None
    times = np.concatenate([rises, falls])
    rising = np.concatenate([np.ones(rises.size, bool), np.zeros(falls.size, bool)])
    order = np.argsort(times)
    return times[order], rising[order]


def edge_time(t, v, start, end, low, high, fraction, rising):
    """Time in [start, end] where v first passes low + fraction * (high - low)."""
    window = (t >= start) & (t <= end)
    level = low + fraction * (high - low)
    found = measure.crossings(t[window], v[window], level, "rising" if rising else "falling")
    if found.size == 0:
        raise SwingError(f"the pad never passes {level * 1e3:.1f} mV between {start * 1e9:.3f} "
                         f"and {end * 1e9:.3f} ns")
    return float(found[0])


def pad_swing(t, pad, din, ui=UI):
    """Swing, levels, 20-80 % edges and delays of the pad over the pattern PAD_BITS.

    din, the driver's input, must cross its midpoint rising, falling, rising, 4 UI
    apart, and the pad likewise, each pad crossing within one UI after din's. A
    level is the pad's value as din turns at the end of its run, before the next
    edge reaches the pad.
    """
    din_times, din_rising = midpoint_edges(t, din, "din")
    pad_times, pad_rising = midpoint_edges(t, pad, "pad")
    expected = [True, False, True]
    if list(din_rising) != expected:
        raise SwingError(f"din crosses its midpoint {len(din_times)} times, not rising, falling, rising")
    if list(pad_rising) != expected:
        raise SwingError(f"the pad crosses its midpoint {len(pad_times)} times, not rising, falling, "
                         f"rising as din does")
    for start, end in zip(din_times[:-1], din_times[1:]):
        if abs((end - start) / ui - 4) > RUN_SLACK:
            raise SwingError(f"a run at din lasts {(end - start) / ui:.2f} UI, expected 4")
    delays = pad_times - din_times
    if np.any(delays <= 0) or np.any(delays >= ui):
        raise SwingError("a pad edge does not follow its din edge within one UI")
    if din_times[0] - 4 * ui < t[0]:
        raise SwingError("the waveform starts less than four bits before the first din edge")

    t = np.asarray(t, dtype=float)
    pad = np.asarray(pad, dtype=float)
    low_before, high, low = (float(np.interp(when, t, pad)) for when in din_times)
    if not high > max(low_before, low):
        raise SwingError("the pad is not higher after four ones than after four zeros")
    figures = {"pad_swing_mv": (high - low) * 1e3, "pad_high_mv": high * 1e3, "pad_low_mv": low * 1e3}

    rise_20 = edge_time(t, pad, din_times[0], din_times[1], low_before, high, 0.2, True)
    rise_80 = edge_time(t, pad, din_times[0], din_times[1], low_before, high, 0.8, True)
    fall_80 = edge_time(t, pad, din_times[1], din_times[2], low, high, 0.8, False)
    fall_20 = edge_time(t, pad, din_times[1], din_times[2], low, high, 0.2, False)
    figures["rise_ps"] = (rise_80 - rise_20) * 1e12
    figures["fall_ps"] = (fall_20 - fall_80) * 1e12

    figures["delay_rise_ps"] = delays[0] * 1e12
    figures["delay_fall_ps"] = delays[1] * 1e12
    figures["delay_mismatch_ps"] = figures["delay_rise_ps"] - figures["delay_fall_ps"]
    return figures


def read_run(path):
    """Time, pad and din of the bench's raw file."""
    try:
        data = rawfile.read(path, "tran")
        return data.scale, rawfile.vector(data, "v(pad)"), rawfile.vector(data, "v(din)"), \
            float(rawfile.vector(data, "v(vdrv)")[0])
    except (OSError, rawfile.RawFileError) as error:
        raise SwingError(f"cannot read the swing run: {error}") from None


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Pad swing of tx_driver into the channel at one corner")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--dir", default=None)
    parser.add_argument("--extracted", action="store_true",
                        help="outside signoff, simulate the drawn cells' extractions (make extract)")
    args = parser.parse_args(argv)
    corner, header, cells, folder = spice.bench_environment("tx_driver_swing", CELLS, args.corner, args.dir,
                                                            extracted=args.extracted)
    print(f"tx_driver swing at {corner}, run folder {folder}")
    cells = with_sources(cells)
    print("cells: " + ", ".join(f"{cell} {netlist_kind(cells, cell)}" for cell in CELLS + SCHEMATIC_SOURCES))

    started = spice.child_cpu_seconds()
    spice.run(deck(header, cells), folder, "swing", raw="swing.raw")
    t, pad, din, vdrv = read_run(folder / "swing.raw")
    figures = pad_swing(t, pad, din)

    # pad_swing_mv: pad level as din turns after four ones, less the level as din turns after four zeros
    print(f"pad high {figures['pad_high_mv']:.2f} mV, low {figures['pad_low_mv']:.2f} mV against vdrv "
          f"{vdrv * 1e3:.1f} mV; din to pad {figures['delay_rise_ps']:.1f} ps rising, "
          f"{figures['delay_fall_ps']:.1f} ps falling")
    for key in ("pad_swing_mv", "rise_ps", "fall_ps", "delay_mismatch_ps"):
        print(f"{key} = {figures[key]:.2f}")
    print(f"cpu_s = {spice.child_cpu_seconds() - started:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SwingError, SimulationError, measure.MeasurementError, rawfile.RawFileError) as error:
        print(f"tx_driver swing bench failed: {error}", file=sys.stderr)
        sys.exit(1)
