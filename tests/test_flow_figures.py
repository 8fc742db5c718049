"""Decoder flow figure tests."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
SCRIPT = ROOT / "scripts" / "decoder_flow_figures.py"


def figures(route, *timing):
    command = [sys.executable, str(SCRIPT), "--route-log", str(CASES / route)]
    for item in timing:
        corner, report = item.split("=")
        command += ["--timing", f"{corner}={CASES / report}"]
    return subprocess.run(command, capture_output=True, text=True)


def printed(done):
    values = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


# The slow corner holds the worst setup slack and the fast corner the worst hold slack.
@pytest.mark.parametrize("order", [("slow=timing_slow.rpt", "fast=timing_fast.rpt"),
                                   ("fast=timing_fast.rpt", "slow=timing_slow.rpt")])
def test_worst_of_both_corners_in_either_order(order):
    done = figures("route_clean.log", *order)
    assert done.returncode == 0, done.stderr
    assert printed(done) == {"route_violations": 0, "setup_slack_ns": 10.7615, "hold_slack_ns": 0.2413}


def test_a_violated_hold_keeps_its_sign():
    done = figures("route_clean.log", "slow=timing_slow.rpt", "fast=timing_fast_violated.rpt")
    assert done.returncode == 0, done.stderr
    assert printed(done)["hold_slack_ns"] == -0.0123


def test_the_final_router_count_is_taken():
    done = figures("route_dirty.log", "slow=timing_slow.rpt", "fast=timing_fast.rpt")
    assert done.returncode == 0, done.stderr
    assert printed(done)["route_violations"] == 3


@pytest.mark.parametrize("route, timing, message", [
    ("route_unfinished.log", ("slow=timing_slow.rpt",), "complete detailed route"),
    ("route_no_count.log", ("slow=timing_slow.rpt",), "no violation count"),
    ("route_missing.log", ("slow=timing_slow.rpt",), "cannot read"),
    ("route_clean.log", ("slow=timing_fast.rpt", "fast=timing_slow.rpt"), "not slow"),
    ("route_clean.log", ("slow=timing_slow.rpt", "slow=timing_slow.rpt"), "given twice"),
    ("route_clean.log", ("fast=timing_swapped_sign.rpt",), "is marked MET"),
    ("route_clean.log", ("slow=timing_garbled.rpt",), "unreadable slack"),
    ("route_clean.log", ("fast=timing_no_hold.rpt",), "no hold path"),
    ("route_clean.log", ("slow=timing_no_paths.rpt",), "no setup path"),
    ("route_clean.log", ("slow=timing_unannotated.rpt",), "without routed parasitics"),
    ("route_clean.log", ("slow=timing_missing.rpt",), "cannot read"),
])
def test_bad_reports_fail(route, timing, message):
    done = figures(route, *timing)
    assert done.returncode != 0
    assert message in done.stderr
    assert done.stdout == ""
