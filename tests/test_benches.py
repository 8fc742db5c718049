"""Bench measurement tests on stub circuits."""

import cmath
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


def figures(text):
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                pass
    return found


def run_deck(deck, folder):
    print(f"running ngspice on {deck.name}")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=600)
    return done.returncode, done.stdout + done.stderr


def run_bench_on_stub(bench, stub, folder):
    """Run a product bench unchanged, with the stub in place of the whole circuit."""
    shutil.copytree(ROOT / "benches", folder / "benches")
    (folder / "spice").mkdir()
    shutil.copy(CASES / "stubs" / stub, folder / "spice" / "doorway_biquad.spice")
    (folder / "run").mkdir()
    code, text = run_deck(folder / "benches" / bench, folder / "run")
    assert code == 0, text[-2000:]
    return figures(text)


def test_hd3_bench_reads_a_known_cubic(tmp_path):
    values = run_bench_on_stub("hd3.sp", "cubic.spice", tmp_path)
    for amplitude, name in ((0.02, "hd3_40mvpp_dbc"), (0.05, "hd3_100mvpp_dbc")):
        third = 100 * amplitude ** 3 / 4
        fundamental = amplitude + 3 * third
        assert values[name] == pytest.approx(20 * math.log10(third / fundamental), abs=0.1)


def trap_gain(f_hz):
    s = 2j * math.pi * f_hz
    trap = 50 + s * 2.5e-3 + 1 / (s * 50e-12)
    return abs(trap / (1e3 + 1e3 + trap))


def test_function_bench_reads_a_known_trap(tmp_path):
    values = run_bench_on_stub("function.sp", "trap.spice", tmp_path)
    pilot = values["pilot_khz"] * 1e3
    assert pilot == pytest.approx(1 / (2 * math.pi * math.sqrt(2.5e-3 * 50e-12)), rel=0.002)
    expected = 20 * math.log10(trap_gain(pilot / 10) / trap_gain(pilot))
    assert values["rejection_db"] == pytest.approx(expected, abs=0.3)


@pytest.mark.parametrize("case, name, expected", [
    ("third_known.sp", "hd3_db", -20.0),
    ("third_swapped.sp", "hd3_db", 20.0),
    ("rejection_known.sp", "rejection_db", 20 * math.log10(4)),
    ("rejection_swapped.sp", "rejection_db", -20 * math.log10(4)),
])
def test_tone_probe_reads_known_tones(case, name, expected):
    code, text = run_deck(CASES / "tone_probe" / case, CASES / "tone_probe")
    assert code == 0, text[-2000:]
    assert figures(text)[name] == pytest.approx(expected, abs=0.05)


def test_tone_probe_on_a_missing_node_fails():
    code, text = run_deck(CASES / "tone_probe" / "missing_node.sp", CASES / "tone_probe")
    assert code != 0 or "failed" in text
    assert "hd3_db" not in figures(text)


def run_bench_on_stub_unchecked(bench, stub, folder):
    """Run a product bench on a stub and return its figures, whatever the exit code."""
    shutil.copytree(ROOT / "benches", folder / "benches")
    (folder / "spice").mkdir()
    shutil.copy(CASES / "stubs" / stub, folder / "spice" / "doorway_biquad.spice")
    (folder / "run").mkdir()
    _, text = run_deck(folder / "benches" / bench, folder / "run")
    return figures(text)


def test_dt_leave_bench_reads_a_known_relaxation(tmp_path):
    values = run_bench_on_stub("dt_leave.sp", "relax.spice", tmp_path)
    kick = 0.1 * 1.2
    assert values["settle_us"] == pytest.approx(3.0 * math.log(kick / 5e-3), abs=0.15)


def test_dt_leave_bench_reads_zero_without_a_glitch(tmp_path):
    values = run_bench_on_stub("dt_leave.sp", "steady.spice", tmp_path)
    assert values["settle_us"] == 0


@pytest.mark.parametrize("stub", ["drift.spice", "open_output.spice"])
def test_dt_leave_bench_gives_no_figure_for_a_bad_output(tmp_path, stub):
    values = run_bench_on_stub_unchecked("dt_leave.sp", stub, tmp_path)
    assert "settle_us" not in values
