# ------------------------------------------------------------------------------
# channel_size.py    route lengths for 3 dB and 5 dB at 1 GHz
# ------------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

from sim import spice
from sim.spice import ROOT

TARGET      = {"loss_db": 3.05, "loss_long_db": 5.05}
SLOPE_DB_UM = 0.0107                 # loss per um of route a tier, near 3 dB


def losses(bench, short_um, long_um, folder, frontend):
    text = re.sub(r"^tran .*?(?=^\.endc)", "", bench, flags=re.M | re.S)
    schematic = ".include circuits/rx/rx_frontend.sp"
    if text.count(schematic) != 1:
        raise SystemExit(f"benches/channel.sp must include the front end once as '{schematic}'")
    text = text.replace(schematic, f".include {frontend}")
    text = re.sub(r"tsv_row4 route_length=\S+", f"tsv_row4 route_length={long_um:.1f}u", text)
    text = text.replace("tsv_row4\n", f"tsv_row4 route_length={short_um:.1f}u\n", 1)
    log = spice.run(spice.with_header(text, spice.header("tt")), folder, "channel")
    value = lambda name: float(re.search(rf"^{name} = (\S+)", log, re.M).group(1))
    return value("loss_db"), value("loss_long_db")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the routes of the channel bench at tt")
    parser.add_argument("short_um", type=float)
    parser.add_argument("long_um", type=float)
    parser.add_argument("--dir", default=str(ROOT / "build" / "channel_size"))
    parser.add_argument("--frontend", default=str(spice.EXTRACTED["rx_frontend"]),
                        help="front end netlist that loads the routes (make extract)")
    args = parser.parse_args(argv)
    bench = (ROOT / "benches" / "channel.sp").read_text()
    short, long = args.short_um, args.long_um
    for _ in range(3):
        loss, loss_long = losses(bench, short, long, Path(args.dir), Path(args.frontend).resolve(strict=True))
        print(f"{short:.1f} um: {loss:.4f} dB    {long:.1f} um: {loss_long:.4f} dB")
        short += (TARGET["loss_db"] - loss) / SLOPE_DB_UM
        long += (TARGET["loss_long_db"] - loss_long) / SLOPE_DB_UM
    return 0


if __name__ == "__main__":
    sys.exit(main())
