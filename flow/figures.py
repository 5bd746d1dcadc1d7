# =============================================================================
# figures.py            route violations and slacks from flow reports
# =============================================================================

import argparse
import math
import re
import sys

CORNERS = ("slow", "fast")

VIOLATIONS_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.IGNORECASE)
CORNER_LINE = re.compile(r"^corner\s+(\S+)\s*$")
SLACK_LINE = re.compile(r"^worst slack (max|min)\s+(\S+)\s*$")


class ReportError(Exception):
    """A report is missing, garbled or incomplete."""


def read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from error


# -----------------------------------------------------------------------------
# Detailed routing
# -----------------------------------------------------------------------------

def route_violations(log_text, drc_text):
    """Violations after the detailed router's last iteration.

    The last count in the log must agree with the entries of the router's
    DRC report, which is empty when routing is clean.
    """
    counts = []
    for line in log_text.splitlines():
        match = VIOLATIONS_LINE.search(line)
        if match:
            if not match.group(1).isdigit():
                raise ReportError(f"unreadable violation count: {line.strip()}")
            counts.append(int(match.group(1)))
    if not counts:
        raise ReportError("the routing log holds no violation count (DRT-0199)")
    entries = sum(1 for line in drc_text.splitlines() if DRC_ENTRY.match(line))
    if entries != counts[-1]:
        raise ReportError(
            f"the routing log ends with {counts[-1]} violations, "
            f"its DRC report lists {entries}")
    return counts[-1]


# -----------------------------------------------------------------------------
# Timing
# -----------------------------------------------------------------------------

def corner_slacks(text):
    """(corner, setup slack, hold slack) in ns from one corner's report."""
    corners = []
    slacks = {}
    for line in text.splitlines():
        corner = CORNER_LINE.match(line)
        if corner:
            corners.append(corner.group(1))
            continue
        slack = SLACK_LINE.match(line)
        if slack:
            kind, value = slack.groups()
            if kind in slacks:
                raise ReportError(f"worst slack {kind} given twice")
            try:
                number = float(value)
            except ValueError:
                raise ReportError(f"unreadable slack: {line.strip()}") from None
            if not math.isfinite(number):
                raise ReportError(f"no constrained path: {line.strip()}")
            slacks[kind] = number
        elif line.startswith("worst slack"):
            raise ReportError(f"unparsed line: {line.strip()}")
    if len(corners) != 1:
        raise ReportError(f"expected one corner line, found {len(corners)}")
    for kind in ("max", "min"):
        if kind not in slacks:
            raise ReportError(f"corner {corners[0]} has no worst slack {kind}")
    return corners[0], slacks["max"], slacks["min"]


def worst_slacks(reports, corners=CORNERS):
    """Worst setup and hold slack over the corners, each given exactly once."""
    found = {}
    for name, setup, hold in reports:
        if name in found:
            raise ReportError(f"corner {name} given twice")
        if name not in corners:
            raise ReportError(f"unexpected corner {name}")
        found[name] = (setup, hold)
    missing = [name for name in corners if name not in found]
    if missing:
        raise ReportError(f"missing corner: {', '.join(missing)}")
    setup = min(found[name][0] for name in corners)
    hold = min(found[name][1] for name in corners)
    return setup, hold


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the sequencer flow's figures.")
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc-report", required=True)
    parser.add_argument("--timing", nargs="+", required=True)
    options = parser.parse_args(argv)

    try:
        violations = route_violations(read_text(options.route_log),
                                      read_text(options.drc_report))
        reports = [corner_slacks(read_text(path)) for path in options.timing]
        setup, hold = worst_slacks(reports)
    except ReportError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
