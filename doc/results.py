# ------------------------------------------------------------------------------
# results.py    tables of a sign-off run's figures
# ------------------------------------------------------------------------------
import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
COLUMNS  = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"layout": "extracted", "schematic": "schematic", "configured": "configured"}
COMMIT   = re.compile(r"[0-9a-f]{7,40}")

# signoff writes a sampled row's point as "CORNER [NAME=VALUE ...] [sample N]", and a
# row judged by a statistic as "POINT, STATISTIC of N samples"
# The lane's figures compared between its run on schematics and on the extractions,
# as the bench prints them, with the decimals shown
LANE_FIGURES = [("bit_errors", "", 0), ("eye_height_mv", "mV", 1), ("eye_width_ps", "ps", 1),
                ("sampling_margin_rise_ps", "ps", 1), ("sampling_margin_fall_ps", "ps", 1),
                ("sample_place_ps", "ps", 1), ("sample_place_fall_ps", "ps", 1),
                ("tx_final_setup_ps", "ps", 1), ("tx_final_hold_ps", "ps", 1),
                ("demux_setup_slack_ps", "ps", 1), ("demux_hold_slack_ps", "ps", 1),
                ("tree_replica_ps", "ps", 1), ("iq_ps", "ps", 1), ("energy_pj_per_bit", "pJ/bit", 3),
                ("model_eye_error_pct", "%", 1), ("model_margin_error_pct", "%", 1)]
PRINTED = re.compile(r"^(\w+) = (\S+)$", re.M)

STATISTIC = re.compile(r"(?P<point>.+), (?P<statistic>\S+) of (?P<count>\d+) samples")
SAMPLE    = re.compile(r"sample \d+")
CONDITION = re.compile(r"\S+=\S+")


class ResultsError(RuntimeError):
    pass


@dataclass
class Figure:
    row: str
    corner: str
    conditions: str
    value: str
    unit: str
    netlist: str
    sample: bool


# ------------------------------------------------------------------------------
# Configurations
# ------------------------------------------------------------------------------
def configurations(root):
    """Every sign-off configuration of the project, limits files aside."""
    found = sorted(path for path in (root / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))
    if not found:
        raise ResultsError(f"no configuration in {root / 'signoff'}")
    return found


def read_toml(path):
    try:
        return tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ResultsError(f"cannot read {path}: {error}") from error


def run_name(config, root):
    """The run folder's name: the configuration's own name, else its file's."""
    return str(read_toml(root / config).get("name", Path(config).stem))


def corners_of(config, root):
    """Corner names in the order that the configuration and its includes declare them."""
    names, pending, seen = [], [root / config], set()
    while pending:
        path = pending.pop(0)
        if path in seen:
            continue
        seen.add(path)
        table = read_toml(path)
        names += [corner["name"] for corner in table.get("corner", []) if corner.get("name") not in names]
        included = table.get("include", [])
        pending += [root / one for one in ([included] if isinstance(included, str) else included)]
    if not names:
        raise ResultsError(f"{config} declares no corner")
    return names


# ------------------------------------------------------------------------------
# Values of one run
# ------------------------------------------------------------------------------
def split_where(where, corners, place):
    """(corner, conditions, sampled) of one point as signoff writes it."""
    statistic = STATISTIC.fullmatch(where)
    point = statistic["point"] if statistic else where
    words = point.split()
    if not words or words[0] not in corners:
        raise ResultsError(f"{place}: '{where}' names no corner of the configuration ({', '.join(corners)})")
    rest = " ".join(words[1:])
    sampled = bool(statistic) or bool(SAMPLE.search(rest))
    rest = SAMPLE.sub("", rest).split()
    if not all(CONDITION.fullmatch(word) for word in rest):
        raise ResultsError(f"{place}: cannot read the conditions of '{where}'")
    conditions = " ".join(rest)
    if statistic:
        conditions = " ".join(filter(None, [conditions, f"{statistic['statistic']} of {statistic['count']} samples"]))
    return words[0], conditions, sampled


def read_values(path, corners):
    """Every figure of one values.csv, checked line by line."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ResultsError(f"no values from the run: {error}") from error
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != COLUMNS:
        raise ResultsError(f"{path}: the header is not {','.join(COLUMNS)}")

    figures = []
    for number, fields in enumerate(lines[1:], start=2):
        place = f"{path}, line {number}"
        if len(fields) != len(COLUMNS):
            raise ResultsError(f"{place}: {len(fields)} fields, not {len(COLUMNS)}")
        row, where, value, unit, netlist = (field.strip() for field in fields)
        if not re.fullmatch(r"\w+", row):
            raise ResultsError(f"{place}: '{row}' is not a row name")
        try:
            finite = math.isfinite(float(value))
        except ValueError:
            finite = False
        if not finite:
            raise ResultsError(f"{place}: '{value}' is not a finite number")
        if netlist not in NETLISTS:
            raise ResultsError(f"{place}: netlist '{netlist}' is none of {', '.join(NETLISTS)}")
        corner, conditions, sampled = split_where(where, corners, place)
        figures.append(Figure(row, corner, conditions, value, unit, NETLISTS[netlist], sampled))
    return figures


def read_lane_log(path):
    """The lane's figures from one bench log, each printed once with a finite value."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ResultsError(f"no lane log: {error}") from error
    found = {}
    for name, value in PRINTED.findall(text):
        if name not in dict((figure, unit) for figure, unit, _ in LANE_FIGURES):
            continue
        try:
            number = float(value)
        except ValueError:
            raise ResultsError(f"{path}: {name} = '{value}' is not a number") from None
        if not math.isfinite(number):
            raise ResultsError(f"{path}: {name} = '{value}' is not finite")
        if name in found:
            raise ResultsError(f"{path}: {name} is printed twice")
        found[name] = number
    if not found:
        raise ResultsError(f"{path}: no lane figure")
    return found


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
def lines_of(figures, corners):
    """One line a row, corner and set of conditions: rows as the run wrote them,
    corners in the configuration's order, samples and repeated prints as a range."""
    rows = list(dict.fromkeys(figure.row for figure in figures))
    groups = {}
    for figure in figures:
        groups.setdefault((figure.row, figure.corner, figure.conditions), []).append(figure)

    def order(key):
        row, corner, _ = key
        return rows.index(row), corners.index(corner)

    table = []
    for key in sorted(groups, key=order):
        group = groups[key]
        row, corner, conditions = key
        if len(group) == 1:
            value = group[0].value
        else:
            numbers = sorted(group, key=lambda figure: float(figure.value))
            kind = "samples" if all(figure.sample for figure in group) else "values"
            value = f"{numbers[0].value} to {numbers[-1].value} ({len(group)} {kind})"
        unit = ", ".join(dict.fromkeys(figure.unit for figure in group))
        netlist = ", ".join(dict.fromkeys(figure.netlist for figure in group))
        table.append([f"``{row}``", corner, conditions, value, unit, netlist])
    return table


def ruled(title, mark):
    return [title, mark * len(title), ""]


def moves_lines(schematic, extracted, corners):
    """One line a lane figure: each corner's schematic and extracted value and the move.

    schematic and extracted map a corner to that run's figures. A figure is shown
    where both runs printed it at a corner; a corner that one run lacks fails.
    """
    for corner in corners:
        for side, runs in (("schematic", schematic), ("extracted", extracted)):
            if corner not in runs:
                raise ResultsError(f"the {side} lane has no run at {corner}")
    table = []
    for figure, unit, decimals in LANE_FIGURES:
        cells = []
        for corner in corners:
            before, after = schematic[corner].get(figure), extracted[corner].get(figure)
            if before is None or after is None:
                cells.append("")
                continue
            cells.append(f"{before:.{decimals}f} to {after:.{decimals}f} ({after - before:+.{decimals}f})")
        if any(cells):
            table.append([f"``{figure}``", unit] + cells)
    if not table:
        raise ResultsError("the two lanes share no figure")
    return table


def render_moves(table, corners, commit, schematic_command, schematic_commit=None):
    """The section of results.rst that compares the lane on schematics with the extracted lane."""
    schematic_commit = schematic_commit or commit
    if not COMMIT.fullmatch(schematic_commit):
        raise ResultsError(f"'{schematic_commit}' is not a commit hash")
    text = ruled("Lane on schematics against the extracted lane", "-")
    text += [f"Each cell gives a lane figure from ``{schematic_command}`` on every leaf's schematic",
             f"(commit {schematic_commit}), then the same figure from the sign-off run's lane on every",
             f"drawn leaf's extraction (commit {commit}), and in brackets how far the extraction moved it.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Figure", "     - Unit"] + [f"     - {corner}" for corner in corners]
    for cells in table:
        text += ["   * - " + cells[0]] + ["     - " + cell if cell else "     -" for cell in cells[1:]]
    return text + [""]


def render(runs, commit, command, moves=None):
    """results.rst for [(configuration, figures, corners)] of one run."""
    if not COMMIT.fullmatch(commit):
        raise ResultsError(f"'{commit}' is not a commit hash")
    text = [".. Generated by doc/results.py from the values.csv that each configuration's",
            "   sign-off run writes, and made again by it rather than edited.", ""]
    text += ruled("Results", "=")
    text += [f"The figures below come from the sign-off run of ``{command}`` on commit {commit},",
             "which runs ``signoff run`` on every configuration. Each table gives one line a row,",
             "corner and set of conditions, with the corners in the order that the configuration",
             "declares them. A row with mismatch samples or several printed values gives the least",
             "and the greatest. The netlist column says what was simulated, as signoff wrote it:",
             "extracted (the drawn layout's extraction), schematic (at least one listed cell has no",
             "layout yet, so a bench that also takes drawn cells runs their extractions beside the",
             "other cells' schematics) or configured (the netlists that the configuration names).",
             "Limits and verdicts are signoff's own, in the report of the same run; this section",
             "repeats figures only.", ""]

    for config, figures, corners in runs:
        text += ruled(config, "-")
        if not figures:
            text += [f"The run of ``signoff run {config}`` wrote no figure.", ""]
            continue
        text += [f"The figures that ``signoff run {config}`` wrote are given below.", "",
                 ".. list-table::", "   :header-rows: 1", "",
                 "   * - Row", "     - Corner", "     - Conditions", "     - Value", "     - Unit", "     - Netlist"]
        for cells in lines_of(figures, corners):
            text += ["   * - " + cells[0]] + ["     - " + cell if cell else "     -" for cell in cells[1:]]
        text += [""]
    if moves:
        text += moves
    return "\n".join(text)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Tables of a sign-off run's figures.")
    parser.add_argument("configs", nargs="*", help="configurations (default: every signoff/*.toml)")
    parser.add_argument("--commit", required=True, help="commit of the run")
    parser.add_argument("--command", default=".ci/run", help="command that made the run")
    parser.add_argument("--build", default="build/signoff", help="folder of the run folders")
    parser.add_argument("--root", default=str(ROOT), help="project root")
    parser.add_argument("--out", default="doc/results.rst")
    parser.add_argument("--schematic-lane", default=None,
                        help="folder of the lane's runs on schematics, CORNER/command.log each")
    parser.add_argument("--schematic-command", default="make lane-schematic",
                        help="command that made the runs on schematics")
    parser.add_argument("--schematic-commit", default=None,
                        help="commit of the runs on schematics (default: --commit)")
    args = parser.parse_args(argv)

    root = Path(args.root)
    try:
        configs = [Path(one) for one in args.configs] or [path.relative_to(root) for path in configurations(root)]
        runs = []
        for config in configs:
            corners = corners_of(config, root)
            values = root / args.build / run_name(config, root) / "spec" / "values.csv"
            runs.append((config.as_posix(), read_values(values, corners), corners))
        moves = None
        if args.schematic_lane:
            corners = corners_of(Path("signoff/towstack.toml"), root)
            lane = root / args.build / "towstack" / "spec" / "lane"
            schematic = {corner: read_lane_log(Path(args.schematic_lane) / corner / "command.log") for corner in corners}
            extracted = {corner: read_lane_log(lane / corner / "command.log") for corner in corners}
            moves = render_moves(moves_lines(schematic, extracted, corners), corners, args.commit,
                                 args.schematic_command, args.schematic_commit)
        text = render(runs, args.commit, args.command, moves)
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    out = root / args.out
    out.write_text(text)
    print(f"wrote {out} from {len(runs)} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
