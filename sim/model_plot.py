# ------------------------------------------------------------------------------
# model_plot.py    bathtub of the link model at one corner
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np

from model import link
from sim import blocks, lane, plotting, spice
from sim.spice import ROOT


def bathtub(figures, offsets_ps):
    """log10 BER of the default and the lengthened routes against a shift of the decision instants."""
    default, long = [], []
    for offset in offsets_ps:
        prediction = link.predict(figures, shift_ps=float(offset))
        default.append(prediction["ber_log10"])
        long.append(prediction["ber_log10_long"])
    return np.array(default), np.array(long)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bathtub of the link model from block runs at one corner")
    parser.add_argument("--corner", default="ss_hot")
    parser.add_argument("--dir", default=None)
    parser.add_argument("--plot", required=True)
    parser.add_argument("--extracted", action="store_true",
                        help="simulate the front end's extraction (make extract)")
    args = parser.parse_args(argv)

    corner, header, cells, folder = spice.bench_environment("model_plot", blocks.LEAF_CELLS, args.corner,
                                                            args.dir, extracted=args.extracted)
    netlist = lane.cell_netlist(cells, "rx_frontend").split(",")[0]
    figures = blocks.characterise(header, cells, folder)
    offsets = np.arange(-300.0, 301.0, 10.0)
    default, long = bathtub(figures, offsets)

    # Plotted down to 1e-40: the model's tails beyond that say nothing useful
    floor = -40.0
    figure, axes = plotting.new_figure()
    axes.plot(offsets, np.maximum(default, floor), color="tab:blue", label="routes for 3 dB")
    axes.plot(offsets, np.maximum(long, floor), color="tab:red", label="routes for 5 dB")
    axes.axhline(-12, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("decision instant against the sampling clock's place (ps)")
    axes.set_ylabel(f"log10 BER (held at {floor:.0f} below)")
    axes.set_ylim(floor - 1, 0.5)
    where = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
    axes.set_title(f"Bathtub at {corner} from the link model on block runs, front end's {netlist}\n"
                   f"python3 -m sim.model_plot, run in {where}\n"
                   f"noise {link.NOISE_MV} mV rms at the pad, jitter {link.JITTER_PS} ps rms", fontsize=8)
    axes.legend(fontsize=8)
    axes.grid(True, linewidth=0.3)
    plotting.save(figure, args.plot)
    width = offsets[default <= -12]
    print(f"bathtub at {corner}: BER at most 1e-12 from {width.min():.0f} to {width.max():.0f} ps "
          f"(3 dB routes); plot written to {args.plot}" if width.size else
          f"bathtub at {corner}: BER never reaches 1e-12; plot written to {args.plot}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blocks.BlockError, link.ModelError, spice.SimulationError) as error:
        print(f"model plot failed: {error}", file=sys.stderr)
        sys.exit(1)
