"""Lock plot: VBB and count against time"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

TRACK_STATES = (3, 5)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py RUN_FOLDER OUTPUT_PNG")
    folder = pathlib.Path(sys.argv[1])
    output = pathlib.Path(sys.argv[2])

    # Read the well and the windows
    print(f"plot_lock: reading {folder}")
    well = np.loadtxt(folder / "lock_vbb.txt")
    windows = [line.split() for line in (folder / "windows.log").read_text().splitlines()]
    track = [fields for fields in windows if int(fields[2]) in TRACK_STATES]
    if well.size == 0 or not track:
        sys.exit("plot_lock: the run left no well trace or no tracking window")
    window_us = np.array([float(fields[1]) / 1000 for fields in track])
    count = np.array([int(fields[3]) for fields in track])
    target = np.array([int(fields[4]) for fields in track])

    # Draw both against time
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    top.plot(well[:, 0] * 1e6, well[:, 1], color="tab:blue", linewidth=1)
    top.set_ylabel("VBB (V)")
    top.grid(True, alpha=0.3)
    # Draw each count over the window that it measured
    # A window's line gives its end, so each step runs back one window length from there.
    length_us = float(np.median(np.diff(window_us))) if len(window_us) > 1 else 0.9
    edges_us = np.concatenate([[window_us[0] - length_us], window_us])
    bottom.step(edges_us, np.concatenate([[count[0]], count]), where="pre", color="tab:red", label="count")
    bottom.plot(window_us, target, "k--", linewidth=1, label="target")
    bottom.fill_between(window_us, target - 2, target + 2, color="grey", alpha=0.2, label="target +-2")
    bottom.axvline(8.1, color="grey", linestyle=":", linewidth=1)
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("ring count")
    bottom.legend(loc="upper right", fontsize=8)
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot_lock: wrote {output}")


if __name__ == "__main__":
    main()
