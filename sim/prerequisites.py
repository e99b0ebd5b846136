# ------------------------------------------------------------------------------
# prerequisites.py    tools and kit that the lane targets need
# ------------------------------------------------------------------------------
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

from sim.spice import MODELS


class Tool(NamedTuple):
    label:   str                     # name in messages
    command: str                     # program on PATH
    query:   tuple                   # arguments that print its version
    version: str                     # pattern whose first group is the version
    least:   tuple                   # lowest version served, () for any
    use:     str                     # what the lane's targets use it for


# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------
TOOLS = {
    "ngspice": Tool("ngspice", "ngspice", ("-v",), r"ngspice-(\d+(?:\.\d+)*)", (45,),
                    "every transistor bench"),
    "iverilog": Tool("Icarus Verilog", "iverilog", ("-V",), r"Icarus Verilog version (\d+(?:\.\d+)*)", (13,),
                     "the logic's calibration on the model"),
    "yosys": Tool("Yosys", "yosys", ("-V",), r"Yosys (\d+(?:\.\d+)*)", (),
                  "the build's reading of both RTL tops"),
    "klayout": Tool("KLayout", "klayout", ("-v",), r"KLayout (\d+(?:\.\d+)*)", (),
                    "drawing the cells (make layout)"),
    "magic": Tool("Magic", "magic", ("--version",), r"(\d+(?:\.\d+)*)", (),
                  "extracting the drawn cells (make extract)"),
    "signoff": Tool("signoff", "signoff", ("--version",), r"signoff (\S+)", (),
                    "running the bench and judging its rows"),
}
KIT = "ihp-sg13g2"
VERSION_TIMEOUT_S = 60              # a version query that hangs is a broken install


class Missing(NamedTuple):
    label:  str
    reason: str


def parse_version(text):
    """Version numbers of a dotted string as a tuple of integers."""
    return tuple(int(part) for part in text.split("."))


def check_tool(tool, which=shutil.which, query=None):
    """The tool's found version, or a Missing that says why it cannot serve."""
    path = which(tool.command)
    if path is None:
        return Missing(tool.label, f"{tool.command} is not on PATH; it is needed for {tool.use}")
    try:
        text = (query or run_query)(path, tool.query)
    except (OSError, subprocess.SubprocessError) as error:
        return Missing(tool.label, f"{path} {' '.join(tool.query)} did not answer ({error})")
    match = re.search(tool.version, text)
    if not match:
        return Missing(tool.label, f"{path} {' '.join(tool.query)} printed no version")
    found = match.group(1)
    if tool.least:
        try:
            version = parse_version(found)
        except ValueError:
            return Missing(tool.label, f"{path} gave an unreadable version {found!r}")
        if version[:len(tool.least)] < tool.least:
            least = ".".join(str(part) for part in tool.least)
            return Missing(tool.label, f"{path} is version {found}, {least} or later is needed for {tool.use}")
    return found


def run_query(path, arguments):
    result = subprocess.run([path, *arguments], capture_output=True, text=True, timeout=VERSION_TIMEOUT_S,
                            stdin=subprocess.DEVNULL)
    return result.stdout + result.stderr


def check_kit(environment=None):
    """PDK_ROOT with the kit's ngspice models, or a Missing."""
    root = (os.environ if environment is None else environment).get("PDK_ROOT")
    if not root:
        return Missing("PDK_ROOT", f"PDK_ROOT is not set; it must name the folder that holds {KIT}")
    if not (Path(root) / MODELS).is_dir():
        return Missing("PDK_ROOT", f"PDK_ROOT is {root}, which holds no {MODELS}")
    return root


def check(names, which=shutil.which, query=None, environment=None):
    """Found versions by name, and what is missing, for the named tools and the kit."""
    found, missing = {}, []
    for name in names:
        if name == "pdk":
            result = check_kit(environment)
        elif name in TOOLS:
            result = check_tool(TOOLS[name], which, query)
        else:
            raise ValueError(f"no prerequisite named {name!r}")
        if isinstance(result, Missing):
            missing.append(result)
        else:
            found[name] = result
    return found, missing


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the tools and the kit that a target needs")
    parser.add_argument("names", nargs="*", default=["pdk", *TOOLS],
                        help=f"among pdk {' '.join(TOOLS)}; all when none is given")
    args = parser.parse_args(argv)
    unknown = [name for name in args.names if name != "pdk" and name not in TOOLS]
    if unknown:
        parser.error(f"no prerequisite named {', '.join(unknown)}")
    found, missing = check(args.names)
    if missing:
        print("missing prerequisites:", file=sys.stderr)
        for item in missing:
            print(f"  {item.label}: {item.reason}", file=sys.stderr)
        return 1
    names = {"pdk": "PDK_ROOT", **{name: tool.label for name, tool in TOOLS.items()}}
    print("prerequisites: " + ", ".join(f"{names[name]} {value}" for name, value in found.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
