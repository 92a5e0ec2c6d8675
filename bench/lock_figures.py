"""Lock figures from the controller's window log"""

import argparse
import os
import re
import sys

COUNT0 = 2
TRACK = 3
REFRESH = 5
BAND = 2
LATE_WINDOWS = 2
FAILED_COUNTS = 511
NEVER_US = 999.0


def read_windows(path):
    """Parse the window log into (time_us, state, count, target, lock, limit, pcode) rows."""
    rows = []
    with open(path) as log:
        for number, line in enumerate(log, 1):
            fields = line.split()
            if len(fields) != 8 or fields[0] != "window":
                raise ValueError(f"{path}:{number}: unreadable window line: {line.strip()!r}")
            time_ns = float(fields[1])
            state, count, target, lock, limit, pcode = (int(field) for field in fields[2:])
            rows.append((time_ns / 1000.0, state, count, target, lock, limit, pcode))
    return rows


def read_printed(path, name):
    """Take one figure that the deck printed as 'name = number'."""
    pattern = re.compile(rf"^{name} = ([-+0-9.eE]+)\s*$")
    found = None
    with open(path) as log:
        for line in log:
            match = pattern.match(line)
            if match:
                found = float(match.group(1))
    if found is None:
        raise ValueError(f"{path}: the deck printed no {name}")
    return found


def lock_figures(rows, en_us, vbb_min_v, late_us):
    """Work out pcode, target, late error and settling time from the windows."""
    zero = [row for row in rows if row[1] == COUNT0]
    track = [row for row in rows if row[1] in (TRACK, REFRESH)]
    if len(zero) != 1:
        raise ValueError(f"expected one zero-bias count, found {len(zero)}")
    if not track:
        raise ValueError("no tracking window was logged")
    pcode = zero[0][2]
    target = track[0][3]

    # Ask for two late windows, so that a settled count is seen to stay
    late = [row for row in track if row[0] > en_us + late_us]
    if len(late) < LATE_WINDOWS:
        raise ValueError(f"{len(late)} windows ended after {late_us} us from enable, "
                         f"fewer than {LATE_WINDOWS}")
    late_error = max(abs(row[2] - row[3]) for row in late)

    settled_at = None
    for row in track:
        inside = abs(row[2] - row[3]) <= BAND
        if inside and settled_at is None:
            settled_at = row[0]
        elif not inside:
            settled_at = None
    settle_us = NEVER_US if settled_at is None else settled_at - en_us

    ran = 64 <= pcode <= 255 and vbb_min_v < -0.1
    if not ran:
        late_error = FAILED_COUNTS
    peak_error = max(row[3] - row[2] for row in track)
    return {"pcode": pcode, "target": target, "late_error_counts": late_error,
            "settle_us": settle_us, "peak_error_counts": peak_error, "loop_ran": int(ran)}


def main():
    parser = argparse.ArgumentParser(description="lock figures from the window log")
    parser.add_argument("--late-us", type=float, default=8.0,
                        help="windows ending this long after enable count as late")
    arguments = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"lock_figures: reading {folder}")
    rows = read_windows(os.path.join(folder, "windows.log"))
    run_log = os.path.join(folder, "run.log")
    en_us = read_printed(run_log, "en_us")
    vbb_min_v = read_printed(run_log, "vbb_min_v")
    f0_mhz = read_printed(run_log, "f0_mhz")
    figures = lock_figures(rows, en_us, vbb_min_v, arguments.late_us)
    if not figures["loop_ran"]:
        print("lock_figures: PCODE outside 64 to 255 or the well never below -0.1 V, so the lock fails")
    figures["pcode_error_counts"] = figures["pcode"] - f0_mhz * 0.8
    for name, value in figures.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"lock_figures: {error}")
        sys.exit(1)
