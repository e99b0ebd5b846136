# ------------------------------------------------------------------------------
# abstract.py    LEF abstract of a drawn leaf from its GDS
# ------------------------------------------------------------------------------
import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, __file__.rsplit("/", 1)[0])
import kit  # noqa: E402

SUPPLIES = {"vdd": "POWER", "vdrv": "POWER", "vss": "GROUND"}


def pins(layout, top):
    """(net, level, box) for every pin shape whose label text lies on it."""
    found = []
    for level in kit.METAL_NAMES:
        labels = [(shape.text_string, shape.text_pos)
                  for layer in (kit.pin_layer(layout, level), kit.text_layer(layout, level))
                  for shape in top.shapes(layer).each() if shape.is_text()]
        for shape in top.shapes(kit.pin_layer(layout, level)).each():
            if not shape.is_box():
                continue
            names = {name for name, point in labels if shape.box.contains(point)}
            if len(names) != 1:
                raise SystemExit(f"pin shape {shape.box} on {kit.METAL_NAMES[level]} carries labels {sorted(names)}")
            found.append((names.pop(), level, shape.box))
    return found


def lef_text(layout, top, ports, directions):
    def rect(box):
        d = box.to_dtype(layout.dbu)
        return f"RECT {d.left:.3f} {d.bottom:.3f} {d.right:.3f} {d.top:.3f} ;"

    bbox = top.dbbox()
    if abs(bbox.left) > 1e-6 or abs(bbox.bottom) > 1e-6:
        raise SystemExit(f"{top.name}: lower left corner at {bbox.p1}, expected the origin")
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {top.name}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  FOREIGN {top.name} 0 0 ;",
             f"  SIZE {bbox.width():.3f} BY {bbox.height():.3f} ;"]
    for net in sorted({net for net, _, _ in ports}):
        use = SUPPLIES.get(net, "SIGNAL")
        direction = "INOUT" if use != "SIGNAL" else directions.get(net, "INPUT")
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for _, level, box in (port for port in ports if port[0] == net):
            lines += [f"      LAYER {kit.METAL_NAMES[level]} ;", f"        {rect(box)}"]
        lines += ["    END", f"  END {net}"]

    # all other metal as obstruction
    lines.append("  OBS")
    for level, name in kit.METAL_NAMES.items():
        region = db.Region(top.begin_shapes_rec(kit.metal(layout, level))).merged()
        for _, port_level, box in ports:
            if port_level == level:
                region -= db.Region(box)
        if region.is_empty():
            continue
        lines.append(f"    LAYER {name} ;")
        for piece in region.decompose_trapezoids_to_region().each():
            lines.append(f"      {rect(piece.bbox())}")
    lines += ["  END", f"END {top.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description="Write the LEF abstract of a drawn leaf")
    parser.add_argument("gds")
    parser.add_argument("lef")
    parser.add_argument("--outputs", default="", help="comma-separated output pins; others are inputs")
    args = parser.parse_args(argv)
    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    ports = pins(layout, top)
    if not ports:
        raise SystemExit(f"{args.gds}: no labelled pin shapes")
    directions = {net: "OUTPUT" for net in args.outputs.split(",") if net}
    os.makedirs(os.path.dirname(args.lef) or ".", exist_ok=True)
    with open(args.lef, "w") as stream:
        stream.write(lef_text(layout, top, ports, directions))
    print(f"wrote {args.lef}: {len({net for net, _, _ in ports})} pins")


if __name__ == "__main__":
    main(sys.argv[1:])
