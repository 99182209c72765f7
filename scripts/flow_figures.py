#!/usr/bin/env python3
import argparse
import json
import re
import sys
from pathlib import Path

DESIGN = "ihp-sg13g2/sialdo_ctrl/base"
CORNERS = ("slow", "fast")
SLACK_LINE = re.compile(r"(\w+) (setup|hold) (-?\d+(?:\.\d+)?)")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
VIOLATION_LINES = (
    re.compile(r"violation type: .+"),
    re.compile(r"srcs: .*"),
    re.compile(r"bbox = \(.+\) - \(.+\) on Layer \S+"),
)


class ReportError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def worst_slacks(text):
    """Setup and hold slack in ns, each the worse of the slow and fast corners."""
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match or match.group(1) not in CORNERS:
            raise ReportError(f"unparsed slack line {line!r}")
        value = float(match.group(3))
        # OpenSTA gives 1e30 where nothing is constrained
        if abs(value) > 1e6:
            raise ReportError(f"no constrained path at {match.group(1)} {match.group(2)}")
        slacks[match.group(1), match.group(2)] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in ("setup", "hold")
               if (corner, check) not in slacks]
    if missing:
        raise ReportError("no slack for " + ", ".join(missing))
    return (min(slacks[corner, "setup"] for corner in CORNERS),
            min(slacks[corner, "hold"] for corner in CORNERS))


def route_violations(report, log):
    """Violations in the detailed router's report, which must agree with its last count in the log."""
    count = 0
    for line in report.splitlines():
        line = line.strip()
        if not line:
            continue
        if not any(pattern.fullmatch(line) for pattern in VIOLATION_LINES):
            raise ReportError(f"unparsed router report line {line!r}")
        if line.startswith("violation type:"):
            count += 1
    counts = ROUTER_COUNT.findall(log)
    if not counts:
        raise ReportError("the router's log gives no count of violations")
    if int(counts[-1]) != count:
        raise ReportError(f"the router's report lists {count} violations and its log {counts[-1]}")
    return count


def design_figures(text):
    try:
        metrics = json.loads(text)
        return (int(metrics["finish__design__instance__count__stdcell"]),
                float(metrics["finish__design__core__area"]))
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"the final metrics do not give cells and core area ({error})")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("work", type=Path, nargs="?", default=Path("build/flow"))
    args = parser.parse_args()
    reports = args.work / "reports" / DESIGN
    logs = args.work / "logs" / DESIGN

    try:
        setup, hold = worst_slacks(read(reports / "corner_slack.rpt"))
        violations = route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
        cells, core_area = design_figures(read(logs / "6_report.json"))
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"cell_count = {cells}")
    print(f"core_area_um2 = {core_area:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
