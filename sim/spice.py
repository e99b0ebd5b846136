# ------------------------------------------------------------------------------
# spice.py    corner headers and ngspice runs for project benches
# ------------------------------------------------------------------------------
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"

# Corner table, as in the specification's locked limits
CORNERS = {
    "tt":      dict(process="tt", res="typ", cap="typ", hbt="typ", temp=27,  vdd=1.20, vdrv=0.40),
    "ss_hot":  dict(process="ss", res="wcs", cap="wcs", hbt="wcs", temp=125, vdd=1.14, vdrv=0.38),
    "ss_cold": dict(process="ss", res="wcs", cap="wcs", hbt="wcs", temp=-40, vdd=1.14, vdrv=0.38),
    "ff_hot":  dict(process="ff", res="bcs", cap="bcs", hbt="bcs", temp=125, vdd=1.26, vdrv=0.42),
    "ff_cold": dict(process="ff", res="bcs", cap="bcs", hbt="bcs", temp=-40, vdd=1.26, vdrv=0.42),
}


class SimulationError(RuntimeError):
    pass


# ngspice may exit 0 after these
FATAL = re.compile(r"^(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small|singular matrix", re.M)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / MODELS).is_dir():
        raise SimulationError(f"PDK_ROOT does not hold {MODELS}")
    return Path(root)


# Solver of the lane and model decks that hold front ends. Over the extraction's
# coupling capacitors the default solver's factor time grows up to a hundredfold.
# KLU's first Newton attempt meets a singular matrix at inner nodes of some operating
# points, so they start from gmin stepping, which reaches the same solution.
KLU = ".option klu noopiter"


def header(corner="tt", seed=1):
    """Model sections, temperature and supplies of a named corner."""
    if corner not in CORNERS:
        raise SimulationError(f"unknown corner {corner!r}")
    return settings_header(corner, seed=seed, **CORNERS[corner])


def settings_header(label, process, res, cap, hbt, temp, vdd, vdrv, dio=None, seed=1):
    """Model sections, temperature and supplies from explicit settings.

    The diodes follow the MOS process unless dio names a section of their own.
    """
    if process not in ("tt", "ss", "ff"):
        raise SimulationError(f"unknown MOS process {process!r}")
    for kind, section in (("res", res), ("cap", cap), ("hbt", hbt)):
        if section not in ("typ", "bcs", "wcs"):
            raise SimulationError(f"unknown {kind} section {section!r}")
    dio = dio or process
    if dio not in ("tt", "ss", "ff"):
        raise SimulationError(f"unknown diode section {dio!r}")
    for name, value in (("temp", temp), ("vdd", vdd), ("vdrv", vdrv)):
        if not isinstance(value, (int, float)) or value != value:
            raise SimulationError(f"{name} must be a number, got {value!r}")
    models = pdk_root() / MODELS
    lines = [
        f"* {label}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}",
        f".lib {models}/cornerDIO.lib dio_{dio}",
        f".include {models}/sg13g2_bondpad.lib",
        f".option seed={seed}",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".param vdrv={vdrv}",
    ]
    return "\n".join(lines) + "\n"


def with_mismatch(header_text, seed):
    """A corner header with the kit's mismatch sections and the given seed."""
    text, count = re.subn(r"^(\.lib[ \t]+\S+/corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib[ \t]+[a-z]+_[a-z]+)[ \t]*$",
                          r"\1_mismatch", header_text, flags=re.M | re.I)
    if count != 5:
        raise SimulationError(f"header names {count} of the five model sections that have mismatch")
    text, count = re.subn(r"^\.option[ \t]+seed[ \t]*=[ \t]*\S+[ \t]*$", f".option seed={seed}", text,
                          flags=re.M | re.I)
    if count != 1:
        raise SimulationError(f"header holds {count} seed options, expected one")
    return text


def leaf_path(cell):
    side = "tx" if cell.startswith("tx_") else "rx"
    return Path("circuits") / side / f"{cell}.sp"


# The kit's standard cells, for the tree root's retime flops
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def stdcell_include():
    path = pdk_root() / STDCELLS
    if not path.is_file():
        raise SimulationError(f"the kit holds no {STDCELLS}")
    return f".include {path}"


# Drawn cells' extractions as the sign-off configurations name them (make extract)
DRAWN = ("rx_frontend", "rx_clkbuf", "rx_flop", "rx_latch", "rx_demux2", "rx_div2",
         "tx_driver", "tx_clkbuf", "tx_mux2", "tx_div2")
EXTRACTED = {cell: ROOT / "build" / "extracted" / f"{cell}_merged.spice" for cell in DRAWN}


def cell_text(cell, extracted=False):
    """A leaf cell's netlist: its schematic, or with extracted its extraction where it is drawn."""
    if extracted and cell in EXTRACTED:
        if not EXTRACTED[cell].is_file():
            raise SimulationError(f"no extraction {EXTRACTED[cell]} of {cell}: run make extract")
        return EXTRACTED[cell].read_text()
    return (ROOT / leaf_path(cell)).read_text()


def bench_environment(name, cells, corner_option=None, folder_option=None, crossings=None, extracted=False):
    """Corner, header, cell netlist and run folder: from signoff, or built for a standalone run.

    A standalone run may also name one of crossings (name to settings), which no
    sign-off run knows, and may simulate the drawn cells' extractions.
    """
    corner = os.environ.get("SIGNOFF_CORNER") or corner_option or "tt"
    if os.environ.get("SIGNOFF_HEADER"):
        header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        if crossings and corner in crossings and corner not in CORNERS:
            header_text = settings_header(corner, **crossings[corner])
        else:
            header_text = header(corner)
        netlist = "\n".join(cell_text(cell, extracted) for cell in cells)
        folder = Path(folder_option or ROOT / "build" / name / corner)
    missing = [cell for cell in cells if not re.search(rf"^\.subckt\s+{cell}\b", netlist, re.M | re.I)]
    if missing:
        raise SimulationError(f"cell netlist lacks {', '.join(missing)}")
    folder.mkdir(parents=True, exist_ok=True)
    return corner, header_text, netlist, folder


def spiceinit(folder):
    """One thread, the kit's OSDI models and the project root on the source path."""
    osdi = pdk_root() / OSDI
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi}/{name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def child_cpu_seconds():
    """User and system CPU seconds of the finished ngspice runs of this process."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def with_header(deck_text, header_text):
    """The deck with header_text placed right after its title line."""
    title, _, rest = deck_text.partition("\n")
    return f"{title}\n{header_text}{rest}"


def run(deck_text, folder, name="run", timeout_s=None, raw=None):
    """Write the deck into its folder, run ngspice in batch mode there and return the log.

    With raw, the analysis vectors are written to that binary raw file in the folder.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    errors = folder / f"{name}.err"

    # Notes on stderr land inside printed lines when both streams share one file
    with open(log, "w") as stream, open(errors, "w") as error_stream:
        try:
            command = ["ngspice", "-b"] + (["-r", raw] if raw else []) + [deck.name]
            result = subprocess.run(command, cwd=folder, stdout=stream,
                                    stderr=error_stream, timeout=timeout_s)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{deck} timed out") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0 or FATAL.search(text) or FATAL.search(errors.read_text(errors="replace")):
        raise SimulationError(f"ngspice failed on {deck} (exit {result.returncode}), see {log} and {errors}")
    if raw and not (folder / raw).is_file():
        raise SimulationError(f"ngspice wrote no {raw} for {deck}, see {log}")
    return text


def main(argv):
    import argparse
    parser = argparse.ArgumentParser(description="Run a block bench at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", required=True)
    args = parser.parse_args(argv)
    text = with_header(Path(args.deck).read_text(), header(args.corner))
    log = run(text, args.dir, Path(args.deck).stem)
    sys.stdout.write(log)


if __name__ == "__main__":
    main(sys.argv[1:])
