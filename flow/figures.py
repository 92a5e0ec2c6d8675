"""Controller flow figures"""

import json
import re
import sys
from pathlib import Path

# Read one run of the stock flow in its WORK_HOME folder. The slacks come from
# 6_corners.rpt and the derate from 6_derate.rpt, which the final stage's hook
# writes, and the slacks are checked against the flow's metric of their worst.
# The derate is the ratio of one path's arrival with and without the derate.
PLATFORM = "sky130hd"
DESIGN = "junwell_ctrl"
VARIANT = "base"
CORNERS = ("slow", "fast")

# Allow for rounding of the four-digit reports against the metrics' six digits
SLACK_TOLERANCE_NS = 2e-4

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class ReportError(Exception):
    """A report is missing, incomplete or garbled."""


def read_text(path):
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def read_json(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path.name} is not JSON ({error.msg})") from None


def read_metric(metrics, key, source):
    if key not in metrics:
        raise ReportError(f"{source} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{source} gives {key} as {value!r}, not a number")
    return value


def split_sections(text, header, source):
    """Split a report at its header lines, keyed by the header's groups."""
    sections = {}
    matches = list(re.finditer(header, text, re.MULTILINE))
    if not matches:
        raise ReportError(f"{source} has no section")
    for index, match in enumerate(matches):
        key = match.groups()
        if key in sections:
            raise ReportError(f"{source} repeats the section {' '.join(key)}")
        end = matches[index + 1].start() if index + 1 < len(matches) else len(text)
        sections[key] = text[match.end():end]
    return sections


# Read the worst slack of each corner
def corner_slacks(reports, check):
    source = "6_corners.rpt"
    sections = split_sections(
        read_text(reports / source),
        r"^corner path: (\S+) (setup|hold)[ \t]*$",
        source,
    )
    slacks = {}
    for corner in CORNERS:
        body = sections.get((corner, check))
        if body is None:
            raise ReportError(f"{source} has no {check} section for the {corner} corner")
        worst = re.findall(rf"^worst slack {check} (.*)$", body, re.MULTILINE)
        if len(worst) != 1:
            raise ReportError(f"{source} gives {len(worst)} worst {check} slack lines at {corner}")
        if not re.fullmatch(NUMBER, worst[0].strip()):
            raise ReportError(f"{source} worst {check} slack at {corner} does not parse: {worst[0]!r}")
        slack = float(worst[0])

        # Check the worst slack against the paths reported below it
        paths = re.findall(rf"^\s*{NUMBER}\s+slack \((MET|VIOLATED)\)", body, re.MULTILINE)
        if not paths:
            raise ReportError(f"{source} has no {check} path at {corner}")
        for value, verdict in paths:
            if (float(value) < 0) != (verdict == "VIOLATED"):
                raise ReportError(f"{source} marks a {check} slack of {value} at {corner} as {verdict}")
        least = min(float(value) for value, _ in paths)
        if abs(least - slack) > SLACK_TOLERANCE_NS:
            raise ReportError(f"{source} worst {check} slack {slack} at {corner} differs from its paths' {least}")
        slacks[corner] = slack
    return slacks


def worst_slack(logs, reports, check):
    slacks = corner_slacks(reports, check)
    worst = min(slacks.values())

    # Compare with the flow's own metric, the worst over all corners
    metric = read_metric(read_json(logs / "6_report.json"), f"finish__timing__{check}__ws", "6_report.json")
    if abs(metric - worst) > SLACK_TOLERANCE_NS:
        raise ReportError(f"worst {check} slack {worst} of the corners differs from the flow's metric {metric}")
    return worst


# Read the detailed router's violations
def route_violations(logs):
    metric = read_metric(read_json(logs / "5_2_route.json"), "detailedroute__route__drc_errors", "5_2_route.json")
    if metric != int(metric) or metric < 0:
        raise ReportError(f"5_2_route.json gives {metric} violations")
    counts = re.findall(r"Number of violations = (\d+)\.", read_text(logs / "5_2_route.log"))
    if not counts:
        raise ReportError("5_2_route.log has no count of violations")
    if int(counts[-1]) != metric:
        raise ReportError(f"5_2_route.log ends with {counts[-1]} violations and 5_2_route.json with {metric}")
    return int(metric)


# Read the launch side of one reported path
def launch_side(body, source, label):
    edge = re.search(rf"^\s*{NUMBER}\s+{NUMBER}\s+clock \S+ \((?:rise|fall) edge\)\s*$", body, re.MULTILINE)
    arrival = re.search(rf"^\s*{NUMBER}\s+data arrival time\s*$", body, re.MULTILINE)
    if edge is None or arrival is None or arrival.start() < edge.start():
        raise ReportError(f"{source} path {label} has no launch edge or arrival")
    points = re.findall(
        rf"^\s*{NUMBER}\s+{NUMBER}\s+[\^v]\s+(\S+)",
        body[edge.end():arrival.start()],
        re.MULTILINE,
    )
    pins = [pin for _, _, pin in points]
    if not pins:
        raise ReportError(f"{source} path {label} has no pins")
    delay = float(arrival.group(1)) - float(edge.group(2))
    if delay <= 0:
        raise ReportError(f"{source} path {label} has no delay after its launch edge")
    return pins, delay


def derate_pct(reports):
    source = "6_derate.rpt"
    sections = split_sections(
        read_text(reports / source),
        r"^derate path: (derated|plain) (\S+) (late|early)[ \t]*$",
        source,
    )
    derates = []
    for corner in CORNERS:
        for side in ("late", "early"):
            paths = {}
            for timing in ("derated", "plain"):
                label = f"{timing} {corner} {side}"
                body = sections.get((timing, corner, side))
                if body is None:
                    raise ReportError(f"{source} has no path {label}")
                paths[timing] = launch_side(body, source, label)
            if paths["derated"][0] != paths["plain"][0]:
                raise ReportError(f"{source} paths {corner} {side} go through different pins")

            # Take the derate from the ratio of the two arrivals
            ratio = paths["derated"][1] / paths["plain"][1]
            derates.append(100 * (ratio - 1 if side == "late" else 1 - ratio))
    return min(derates)


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py WORK_HOME", file=sys.stderr)
        return 2
    work = Path(argv[1])
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    try:
        print(f"figures: reading the flow's reports in {work}")
        figures = {
            "setup_slack_ns": f"{worst_slack(logs, reports, 'setup'):.4f}",
            "hold_slack_ns": f"{worst_slack(logs, reports, 'hold'):.4f}",
            "route_violations": f"{route_violations(logs)}",
            "derate_pct": f"{derate_pct(reports):.2f}",
        }
    except (ReportError, OSError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
