# ------------------------------------------------------------------------------
# budget.py    swing and reach budget at the five corners
# ------------------------------------------------------------------------------
import argparse
import json
import sys
from pathlib import Path

from model import link

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]

# item, allocation text, bound, sense (min or max), value from figures and prediction
ITEMS = [
    ("pad swing at the driver (mV)",                   "at least 360", 360,  "min",
     lambda f, p: f["pad_swing_mv"]),
    ("channel main cursor (of swing)",                 "at least 0.65", 0.65, "min",
     lambda f, p: p["main_cursor"]),
    ("residual ISI and crosstalk, peak (of swing)",    "at most 0.22", 0.22, "max",
     lambda f, p: p["residual_isi_xt"]),
    ("inner eye at the far pad (mV)",                  "at least 150", 150,  "min",
     lambda f, p: p["pad_eye_mv"]),
    ("offset after trim plus threshold error (mV)",    "at most 15",   15,   "max",
     lambda f, p: abs(p["offset_residual_mv"]) + abs(p["threshold_error_mv"])),
    ("amplifier gain",                                 "at least 2",   2,    "min",
     lambda f, p: f["gain"]),
    ("amplifier bandwidth (GHz)",                      "at least 1.5", 1.5,  "min",
     lambda f, p: f["bandwidth_ghz"]),
    ("amplifier ISI, share of its output eye",         "at most 0.25", 0.25, "max",
     lambda f, p: (p["eye_static_mv"] - p["eye_height_mv"]) / p["eye_height_mv"]),
    ("eye height at the amplifier output (mV)",        "at least 200", 200,  "min",
     lambda f, p: p["eye_height_mv"]),
]


def budget(figures):
    """Budget items of one corner: (item, allocation, value, met) from its block figures."""
    prediction = link.predict(figures)
    rows = []
    for name, allocation, bound, sense, value in ITEMS:
        number = float(value(figures, prediction))
        met = number >= bound if sense == "min" else number <= bound
        rows.append((name, allocation, number, met))
    return rows


def table(by_corner, sources):
    """The budget as a text table, one column a corner; a value missing its allocation is starred."""
    corners = list(by_corner)
    lines = [f"{'item':46s} {'allocation':>13s} " + " ".join(f"{corner:>9s}" for corner in corners)]
    for index, (name, allocation, _, _, _) in enumerate(ITEMS):
        cells = []
        for corner in corners:
            _, _, number, met = by_corner[corner][index]
            cells.append(f"{number:8.3g}{' ' if met else '*'}")
        lines.append(f"{name:46s} {allocation:>13s} " + " ".join(cells))
    lines.append("* misses its allocation. Figures from the link model on block runs of the schematic: "
                 + "; ".join(f"{corner} {source}" for corner, source in sources.items()))
    return "\n".join(lines)


def characterised(corner, folder):
    """Block figures of one corner, run here on the schematic with the kit's corner header."""
    from sim import blocks, spice
    from sim.spice import ROOT
    cells = "\n".join((ROOT / "circuits" / ("tx" if cell.startswith("tx_") else "rx") / f"{cell}.sp").read_text()
                      for cell in blocks.LEAF_CELLS)
    return blocks.characterise(spice.header(corner), cells, folder / corner)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Swing and reach budget at the five corners")
    parser.add_argument("--figures", nargs="*", default=None,
                        help="model_figures.json of model bench runs, one a corner, in place of new block runs")
    parser.add_argument("--dir", default="build/budget", help="run folder of the block runs")
    args = parser.parse_args(argv)

    by_corner, sources = {}, {}
    if args.figures:
        for path in args.figures:
            figures = json.loads(Path(path).read_text())["figures"]
            corner = figures.get("corner")
            if corner not in CORNERS:
                raise link.ModelError(f"{path} names no corner of the five")
            by_corner[corner] = budget(figures)
            sources[corner] = str(path)
    else:
        for corner in CORNERS:
            by_corner[corner] = budget(characterised(corner, Path(args.dir)))
            sources[corner] = f"block runs in {args.dir}/{corner}"
    missing = [corner for corner in CORNERS if corner not in by_corner]
    if missing:
        raise link.ModelError(f"no figures for {', '.join(missing)}")
    print(table({corner: by_corner[corner] for corner in CORNERS}, sources))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (link.ModelError, RuntimeError, OSError, ValueError, KeyError) as error:
        print(f"budget failed: {error}", file=sys.stderr)
        sys.exit(1)
