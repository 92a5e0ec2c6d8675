"""Ring rate plot: rate against well level, extracted and schematic"""

import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
RATE_LINE = re.compile(r"^ring_mhz_(\d{3}) = ([-+0-9.eE]+)\s*$")


def read_rates(log_path):
    """Take the ring rates that the model bench printed, as (VBB in V, MHz) pairs."""
    rates = []
    with open(log_path) as log:
        for line in log:
            match = RATE_LINE.match(line)
            if match:
                rates.append((-int(match.group(1)) / 100.0, float(match.group(2))))
    if len(rates) < 5:
        raise ValueError(f"{log_path}: found {len(rates)} ring rates, expected at least 5")
    return sorted(rates)


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_rate.py EXTRACTED_RUN SCHEMATIC_RUN OUTPUT_PNG")
    extracted = pathlib.Path(sys.argv[1])
    schematic = pathlib.Path(sys.argv[2])
    output = pathlib.Path(sys.argv[3])

    # Draw each corner, solid for the extracted ring
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner in CORNERS:
        for folder, style, label in ((extracted, "-o", "extracted"), (schematic, "--s", "schematic")):
            log_path = folder / corner / "command.log"
            print(f"plot_rate: reading {log_path}")
            rates = read_rates(log_path)
            axes.plot([level for level, _ in rates], [rate for _, rate in rates], style,
                      color=COLOURS[corner], markersize=3, linewidth=1, label=f"{corner}, {label}")
    axes.set_xlabel("VBB (V)")
    axes.set_ylabel("ring rate (MHz)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot_rate: wrote {output}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"plot_rate: {error}")
