# ------------------------------------------------------------------------------
# training_plot.py    bring-up trace of the logic on the model
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from sim import logic, plotting
from sim.spice import ROOT

# offsets that spread the codes over most of the trim's span
OFFSETS_MV = [-32.0, -24.0, -16.0, -8.0, 0.0, 8.0, 16.0, 24.0, 32.0, 4.0]

COLUMNS = ["time_ns", "step", "ready", "failed", "fe_cal"] + [f"trim{n}" for n in range(10)] + ["lane_err"]


def read_trace(path):
    """Rows of a training trace as dicts; raises on a missing or garbled file."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
        row = {"time_ns": float(fields[0])}
        for name, text in zip(COLUMNS[1:], fields[1:]):
            row[name] = int(text, 16) if name in ("fe_cal", "lane_err") else int(text)
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no trace rows")
    return rows


def plot(rows, path, dead_lane):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time_us = [row["time_ns"] / 1000.0 for row in rows]
    figure, (steps, codes, errors) = plt.subplots(3, 1, figsize=(6.4, 6.0), dpi=110, sharex=True)

    steps.step(time_us, [row["step"] for row in rows], where="post", color="k")
    steps.set_ylabel("step")
    steps.set_yticks(range(0, 9))

    for n in range(10):
        label = "clock" if n == 9 else ("spare" if n == 8 else f"d{n}")
        codes.step(time_us, [row[f"trim{n}"] for row in rows], where="post", label=label, lw=1)
    codes.set_ylabel("trim code")
    codes.legend(ncol=5, fontsize=6, loc="upper right")

    for n in range(9):
        errors.step(time_us, [n + 0.8 * ((row["lane_err"] >> n) & 1) for row in rows],
                    where="post", lw=1)
    errors.set_yticks(range(9))
    errors.set_yticklabels([f"d{n}" for n in range(8)] + ["s"], fontsize=7)
    errors.set_ylabel("LANE_ERR (raised = set)")
    errors.set_xlabel("time (us)")

    steps.set_title(f"Training trace from the model (logic bench, lane d{dead_lane} dead,\n"
                    "offsets -32 to +32 mV, other parameters nominal)", fontsize=9)
    plotting.save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot one repaired bring-up on the model")
    parser.add_argument("--plot", default=str(ROOT / "doc/plots/training_trace.png"))
    parser.add_argument("--dir", default=str(ROOT / "build/logic/trace"))
    parser.add_argument("--lane", type=int, default=3)
    args = parser.parse_args(argv)
    trace = Path(args.dir).resolve() / "training_trace.txt"
    params = {f"fe_offset_mv_{n}": offset for n, offset in enumerate(OFFSETS_MV)}
    training_us = logic.train(params, args.dir, dead_lane=args.lane, trace=trace)
    plot(read_trace(trace), args.plot, args.lane)
    print(f"training_us = {training_us:.3f}")
    print(f"plot: {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
