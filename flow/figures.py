#!/usr/bin/env python3
# ---------------------------------------------------------------
# figures.py  route and slack figures of the sequencer flow
# ---------------------------------------------------------------
import argparse
import os
import re
import sys

CORNERS = ("slow", "fast")

SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
ROUTE_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.\s*$")
MARKERS = re.compile(r"^check_drc markers = (\d+)\s*$")


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


# ---------------------------------------------------------------
# Timing reports
# ---------------------------------------------------------------
def worst_slack(text, name="report"):
    """Least slack over the paths of one report_checks report, in ns."""
    slacks = []
    for line in text.splitlines():
        if "slack" not in line:
            continue
        match = SLACK.match(line)
        if not match:
            raise ReportError(f"{name}: unparsed slack line '{line.strip()}'")
        value = float(match.group(1))
        met = match.group(2) == "MET"
        if (value > 0 and not met) or (value < 0 and met):
            raise ReportError(f"{name}: slack {value} disagrees with its verdict")
        slacks.append(value)

    starts = sum(1 for line in text.splitlines() if line.startswith("Startpoint:"))
    if not slacks:
        raise ReportError(f"{name}: no timed path")
    if starts != len(slacks):
        raise ReportError(f"{name}: {starts} paths but {len(slacks)} slacks")
    return min(slacks)


# ---------------------------------------------------------------
# Design rules
# ---------------------------------------------------------------
def route_violations(text, name="route log"):
    """Violation count of the detailed router's last iteration."""
    counts = []
    done = False
    for line in text.splitlines():
        match = ROUTE_COUNT.match(line)
        if match:
            if done:
                raise ReportError(f"{name}: a count follows the end of routing")
            counts.append(int(match.group(1)))
        elif ROUTE_DONE.match(line):
            done = True
    if not counts:
        raise ReportError(f"{name}: no violation count")
    if not done:
        raise ReportError(f"{name}: detailed routing did not complete")
    return counts[-1]


def drc_violations(report, log, name="check_drc"):
    """Markers of check_drc, counted in its report and checked against its log."""
    count = 0
    for line in report.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.startswith((" ", "\t")) and count:
            continue
        elif line.strip():
            raise ReportError(f"{name}: unparsed report line '{line.strip()}'")

    logged = [int(match.group(1)) for match in map(MARKERS.match, log.splitlines()) if match]
    if len(logged) != 1:
        raise ReportError(f"{name}: {len(logged)} marker counts in the log, one expected")
    if logged[0] != count:
        raise ReportError(f"{name}: log gives {logged[0]} markers, report {count}")
    return count


# ---------------------------------------------------------------
# Figures
# ---------------------------------------------------------------
def figures(route_log, drc_report, drc_log, timing):
    slack = {}
    for check in ("setup", "hold"):
        for corner in CORNERS:
            path = os.path.join(timing, f"{check}_{corner}.rpt")
            slack[check, corner] = worst_slack(read(path), path)

    router = route_violations(read(route_log), route_log)
    final = drc_violations(read(drc_report), read(drc_log), drc_report)

    result = {"route_violations": max(router, final)}
    for check in ("setup", "hold"):
        result[f"{check}_slack_ns"] = min(slack[check, corner] for corner in CORNERS)
        for corner in CORNERS:
            result[f"{check}_slack_{corner}_ns"] = slack[check, corner]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the sequencer flow")
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc-report", required=True)
    parser.add_argument("--drc-log", required=True)
    parser.add_argument("--timing", required=True, help="folder of the report_checks reports")
    args = parser.parse_args(argv)

    try:
        result = figures(args.route_log, args.drc_report, args.drc_log, args.timing)
    except ReportError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {result.pop('route_violations')}")
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
