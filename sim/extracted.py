# ------------------------------------------------------------------------------
# extracted.py    finger merge of an extracted netlist for simulation
# ------------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTOR_MODELS = ("rppd",)
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class ExtractedError(ValueError):
    pass


def value(text):
    """A SPICE number with an optional scale letter, in SI units."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)", text.strip().lower())
    if not match:
        raise ExtractedError(f"unreadable number {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parameters(fields, line):
    result = {}
    for field in fields:
        name, sep, text = field.partition("=")
        if not sep or not name or not text:
            raise ExtractedError(f"unreadable parameter {field!r} in: {line}")
        if name.lower() in result:
            raise ExtractedError(f"parameter {name} given twice in: {line}")
        result[name.lower()] = text
    return result


# ------------------------------------------------------------------------------
# Merge
# ------------------------------------------------------------------------------
def merge(text):
    """The netlist with parallel fingers as one device and fully shorted dummies dropped.

    MOS fingers that share drain, gate, source, bulk, model, width and length
    become one device with m the number of fingers, and each junction's area and
    perimeter the mean over the fingers on its own net. The junctions are linear
    in area and perimeter, so their sum is kept. Equal rppd segments between the
    same two nodes become one with m. A device whose terminals are all one net is
    dropped; one that still loads a node through its body is kept. Capacitors and
    every other line pass unchanged.

    Merging with ng instead moved a converter's delay by 20 ps: the model then
    takes the fingers' geometry as one device's.
    """
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [k for k, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise ExtractedError("the netlist must hold exactly one .subckt ... .ends")

    body = lines[starts[0] + 1:ends[0]]
    mos, resistors, kept = {}, {}, []
    for line in body:
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            kept.append(line)
            continue
        model = next((f for f in fields[1:] if f.lower() in MOS_MODELS + RESISTOR_MODELS + ("cap_cmim",)), None)
        if model is None:
            raise ExtractedError(f"unknown device: {line}")
        position = fields.index(model)
        nets = fields[1:position]
        params = parameters(fields[position + 1:], line)
        if model.lower() in MOS_MODELS:
            if len(nets) != 4:
                raise ExtractedError(f"a MOS needs four nets: {line}")
            add_finger(mos, nets, model, params, line)
        elif model.lower() in RESISTOR_MODELS:
            if len(nets) != 3:
                raise ExtractedError(f"a resistor needs three nets: {line}")
            if len(set(nets)) == 1:
                continue
            key = (tuple(sorted(nets[:2])), nets[2], model, params.get("w"), params.get("l"), params.get("b", "0"))
            entry = resistors.setdefault(key, {"nets": nets, "params": params, "count": 0})
            entry["count"] += int(value(params.get("m", "1")))
        else:
            kept.append(line)

    devices = []
    for index, ((drain, gate, source, bulk, model, width, length), entry) in enumerate(mos.items()):
        count = entry["m"]
        devices.append(f"XM{index} {drain} {gate} {source} {bulk} {model} w={width} l={length} "
                       f"ad={entry['ad'] / count * 1e12:.6g}p as={entry['as'] / count * 1e12:.6g}p "
                       f"pd={entry['pd'] / count * 1e6:.6g}u ps={entry['ps'] / count * 1e6:.6g}u "
                       f"m={count} pre_layout=0")
    for index, entry in enumerate(resistors.values()):
        params = dict(entry["params"], m=str(entry["count"]))
        fields = " ".join(f"{name}={text}" for name, text in params.items())
        devices.append(f"XR{index} {' '.join(entry['nets'])} rppd {fields}")

    return "\n".join(lines[:starts[0] + 1] + devices + kept + lines[ends[0]:]) + "\n"


def add_finger(mos, nets, model, params, line):
    drain, gate, source, bulk = nets
    if len({drain, gate, source, bulk}) == 1:
        return
    missing = [name for name in ("w", "l", "ad", "as", "pd", "ps") if name not in params]
    if missing:
        raise ExtractedError(f"MOS finger lacks {', '.join(missing)}: {line}")
    if "ng" in params or "m" in params:
        raise ExtractedError(f"a finger with ng or m is no single finger: {line}")
    value(params["w"]), value(params["l"])
    first, second = sorted((drain, source))
    key = (first, gate, second, bulk, model, params["w"], params["l"])
    entry = mos.setdefault(key, {"m": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
    entry["m"] += 1
    on_first = ("ad", "pd") if drain == first else ("as", "ps")
    on_second = ("as", "ps") if drain == first else ("ad", "pd")
    entry["ad"] += value(params[on_first[0]])
    entry["pd"] += value(params[on_first[1]])
    entry["as"] += value(params[on_second[0]])
    entry["ps"] += value(params[on_second[1]])


def capacitance(text):
    """Sum of the netlist's capacitor elements, in F."""
    return sum(value(line.split()[3]) for line in text.splitlines() if line[:1].lower() == "c")


def net_capacitance(text, net):
    """Sum of the capacitors with one end on net, in F; a capacitor across net counts once."""
    total = 0.0
    for line in text.splitlines():
        fields = line.split()
        if line[:1].lower() == "c":
            if len(fields) < 4:
                raise ExtractedError(f"unreadable capacitor: {line}")
            if net in fields[1:3] and fields[1] != fields[2]:
                total += value(fields[3])
    return total


# The amplifier's outputs must be loaded alike, or their edges and the duty cycle
# drift apart; the limit is on the larger against the smaller.
BALANCED    = ("outp", "outn")
BALANCE_PCT = 5.0


def balance(text, nets=BALANCED):
    """Both nets' capacitances in F and their difference in % of the smaller, or None
    where the netlist has neither net; one net without the other fails."""
    found = [bool(re.search(rf"(?<!\S){re.escape(net)}(?!\S)", text)) for net in nets]
    if not any(found):
        return None
    if not all(found):
        raise ExtractedError(f"the netlist holds {nets[found.index(True)]} without {nets[found.index(False)]}")
    values = [net_capacitance(text, net) for net in nets]
    if min(values) <= 0:
        raise ExtractedError(f"no capacitance on {nets[values.index(min(values))]}")
    return values, (max(values) / min(values) - 1) * 100


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge an extracted netlist's fingers for simulation")
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    args = parser.parse_args(argv)
    try:
        text = args.source.read_text()
        merged = merge(text)
    except (OSError, ExtractedError) as error:
        print(f"extracted: {error}", file=sys.stderr)
        return 1
    banner = f"* {args.target.name}, generated by sim/extracted.py from {args.source.name}\n"
    args.target.write_text(banner + merged)
    count = lambda netlist: sum(1 for line in netlist.splitlines() if line[:1].lower() == "x")
    print(f"{args.source}: {count(text)} devices, {capacitance(text) * 1e15:.1f} fF; "
          f"{args.target}: {count(merged)} devices, {capacitance(merged) * 1e15:.1f} fF")
    try:
        pair = balance(merged)
    except ExtractedError as error:
        print(f"extracted: {error}", file=sys.stderr)
        return 1
    if pair is not None:
        (first, second), apart = pair
        print(f"{BALANCED[0]} {first * 1e15:.2f} fF, {BALANCED[1]} {second * 1e15:.2f} fF, "
              f"{apart:.1f} % apart (at most {BALANCE_PCT:g} %)")
        if apart > BALANCE_PCT:
            print(f"extracted: {BALANCED[0]} and {BALANCED[1]} differ by more than {BALANCE_PCT:g} %",
                  file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
