#!/usr/bin/env python3
"""Decoder flow figures"""

import argparse
import math
import re
import sys
from pathlib import Path

VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", re.MULTILINE)
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
CORNER = re.compile(r"^Corner: (\S+)\s*$", re.MULTILINE)
UNANNOTATED = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.\s*$", re.MULTILINE)
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$")
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")


class ReportError(Exception):
    pass


def route_violations(text):
    """Return the detailed router's final violation count from its log."""
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise ReportError("no violation count in the route log")
    done = text.rfind(ROUTE_DONE)
    if done < 0:
        raise ReportError("the route log does not end in a complete detailed route")
    last = list(VIOLATIONS.finditer(text))[-1]
    if last.start() > done:
        raise ReportError("a violation count follows the end of detailed routing")
    return int(last.group(1))


def path_slacks(text):
    """Return the slacks of the reported paths, by path type."""
    slacks = {"max": [], "min": []}
    path_type = None
    for line in text.splitlines():
        match = PATH_TYPE.match(line)
        if match:
            if path_type is not None:
                raise ReportError("a path has no slack line")
            path_type = match.group(1)
            continue
        match = SLACK.match(line)
        if not match:
            continue
        if path_type is None:
            raise ReportError("a slack line has no path type")
        try:
            slack = float(match.group(1))
        except ValueError:
            raise ReportError(f"unreadable slack {match.group(1)!r}") from None
        if not math.isfinite(slack):
            raise ReportError(f"slack {slack} is not finite")
        if (slack < 0) != (match.group(2) == "VIOLATED"):
            raise ReportError(f"slack {slack} is marked {match.group(2)}")
        slacks[path_type].append(slack)
        path_type = None
    if path_type is not None:
        raise ReportError("the last path has no slack line")
    return slacks


def corner_slacks(text, corner):
    """Return the worst setup and hold slack of one corner's timing report."""
    named = CORNER.findall(text)
    if named != [corner]:
        raise ReportError(f"the report names corners {named}, not {corner}")
    found = {kind: int(count) for count, kind in UNANNOTATED.findall(text)}
    if set(found) != {"unannotated", "partially unannotated"}:
        raise ReportError("the report has no parasitic annotation summary")
    if any(found.values()):
        raise ReportError(f"drivers without routed parasitics: {found}")
    slacks = path_slacks(text)
    for kind, check in (("max", "setup"), ("min", "hold")):
        if not slacks[kind]:
            raise ReportError(f"no {check} path in the report")
    return min(slacks["max"]), min(slacks["min"])


def worst_slacks(reports):
    """Return the worst setup and hold slack over (corner, text) pairs."""
    if not reports:
        raise ReportError("no timing report")
    corners = [corner for corner, _ in reports]
    if len(set(corners)) != len(corners):
        raise ReportError(f"a corner is given twice: {corners}")
    setup, hold = zip(*(corner_slacks(text, corner) for corner, text in reports))
    return min(setup), min(hold)


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the decoder's route and timing figures.")
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--timing", action="append", required=True, metavar="CORNER=REPORT")
    args = parser.parse_args(argv)

    # Read the router's count and each corner's paths
    try:
        violations = route_violations(read(args.route_log))
        reports = []
        for item in args.timing:
            corner, separator, path = item.partition("=")
            if not separator or not corner or not path:
                raise ReportError(f"--timing takes CORNER=REPORT, not {item!r}")
            reports.append((corner, read(path)))
        setup, hold = worst_slacks(reports)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Print the figures
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
