# ------------------------------------------------------------------------------
# channel_plot.py    insertion loss of the channel against frequency
# ------------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

import numpy as np

from sim import plotting, rawfile, spice
from sim.spice import ROOT


def sweep(corner, folder, frontend):
    """Loss of the sized and the lengthened route from the channel bench, by ac analysis."""
    bench = (ROOT / "benches" / "channel.sp").read_text()
    bench = re.sub(r"^\.control.*?^\.endc\s*$", "", bench, flags=re.M | re.S)

    # signoff puts the extraction in place of the deck's schematic, and so does this plot
    schematic = ".include circuits/rx/rx_frontend.sp"
    if bench.count(schematic) != 1:
        raise SystemExit(f"benches/channel.sp must include the front end once as '{schematic}'")
    bench = bench.replace(schematic, f".include {frontend}")
    bench = bench.replace(".end\n", ".save v(near_d3) v(far_d3) v(near_d3_long) v(far_d3_long)\n"
                                      ".ac dec 50 10meg 20g\n.end\n")
    spice.run(spice.with_header(bench, spice.header(corner)), folder, "channel_ac", raw="channel_ac.raw")
    data = rawfile.read(Path(folder) / "channel_ac.raw", "ac")
    frequency = np.real(data.scale)
    loss = lambda near, far: 20 * np.log10(np.abs(rawfile.vector(data, near)) / np.abs(rawfile.vector(data, far)))
    return frequency, loss("v(near_d3)", "v(far_d3)"), loss("v(near_d3_long)", "v(far_d3_long)")


def plot(path, corner, netlist, frequency, loss, loss_long):
    at_1g = lambda curve: float(np.interp(1e9, frequency, curve))
    figure, axes = plotting.new_figure()
    axes.semilogx(frequency, -loss, label=f"sized route: {at_1g(loss):.2f} dB at 1 GHz")
    axes.semilogx(frequency, -loss_long, label=f"lengthened route: {at_1g(loss_long):.2f} dB at 1 GHz")
    axes.axvline(1e9, color="grey", linewidth=0.6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("far pad / driver output (dB)")
    axes.set_title(f"channel insertion loss, {corner}, far end on the front end's {netlist}", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    plotting.save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the channel's insertion loss")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--plot", required=True)
    parser.add_argument("--dir", default=None)
    parser.add_argument("--frontend", default=str(spice.EXTRACTED["rx_frontend"]),
                        help="front end netlist at the far pads (make extract)")
    args = parser.parse_args(argv)
    folder = args.dir or ROOT / "build" / "channel" / args.corner
    frontend = Path(args.frontend).resolve(strict=True)
    netlist = "schematic" if frontend == (ROOT / "circuits" / "rx" / "rx_frontend.sp").resolve() else "extracted layout"
    frequency, loss, loss_long = sweep(args.corner, folder, frontend)
    plot(args.plot, args.corner, netlist, frequency, loss, loss_long)
    print(f"loss at 1 GHz, {args.corner}: {np.interp(1e9, frequency, loss):.3f} dB sized, "
          f"{np.interp(1e9, frequency, loss_long):.3f} dB lengthened; plot in {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
