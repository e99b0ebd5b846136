# ------------------------------------------------------------------------------
# plot.py    small copy of the flow's routed-layout picture
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from PIL import Image

PICTURE = "reports/ihp-sg13g2/{tier}/base/final_routing.webp.png"


def main(argv=None):
    parser = argparse.ArgumentParser(description="routed layout picture of one tier")
    parser.add_argument("--dir", default="build/flow", help="work folder of flow/run.py")
    parser.add_argument("--tier", default="towstack_tx")
    parser.add_argument("--size", type=int, default=520, help="width and height in pixels")
    parser.add_argument("--plot", required=True, help="PNG to write")
    args = parser.parse_args(argv)

    source = Path(args.dir) / args.tier / PICTURE.format(tier=args.tier)
    if not source.is_file():
        print(f"plot: no picture {source}; run make flow first", file=sys.stderr)
        return 1

    # 64 colours keep the routing layers apart and the file small
    image = Image.open(source).convert("RGB").resize((args.size, args.size), Image.LANCZOS)
    image.quantize(colors=64).save(args.plot, optimize=True)
    print(f"plot: {args.plot} from {source}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
