# ------------------------------------------------------------------------------
# plotting.py    figure set-up for the project's PNG plots
# ------------------------------------------------------------------------------
from pathlib import Path


def new_figure():
    """One small axes on a headless backend."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt.subplots(figsize=(6, 3.6), dpi=110)


def save(figure, path):
    import matplotlib.pyplot as plt

    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
