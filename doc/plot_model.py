"""Model plot: lock error of the draws at each corner"""

import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def read_errors(path):
    """Take the late lock error of every draw."""
    with open(path, newline="") as table:
        errors = [int(float(row["late_error_counts"])) for row in csv.DictReader(table)]
    if not errors:
        raise ValueError(f"{path}: no draws")
    return errors


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_model.py MODEL_RUN OUTPUT_PNG")
    folder = pathlib.Path(sys.argv[1])
    output = pathlib.Path(sys.argv[2])

    # Count the draws at each error, side by side for the corners
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    width = 0.27
    for index, corner in enumerate(CORNERS):
        path = folder / corner / "draws.csv"
        print(f"plot_model: reading {path}")
        errors = read_errors(path)
        values = range(0, max(max(errors), 3) + 1)
        counts = [errors.count(value) for value in values]
        axes.bar([value + (index - 1) * width for value in values], counts, width,
                 color=COLOURS[corner], label=f"{corner}, {len(errors)} draws")
    axes.axvline(2.5, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("late lock error, worst |count - target| after 8 us (counts)")
    axes.set_ylabel("draws")
    axes.legend(fontsize=8)
    axes.grid(True, axis="y", alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot_model: wrote {output}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"plot_model: {error}")
