"""Decoder logic bench tests."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"
SCRIPT = ROOT / "scripts" / "logic_bench.py"
sys.path.insert(0, str(ROOT / "scripts"))
import logic_bench  # noqa: E402


def run_bench(tmp_path, *options):
    print(f"running the logic bench with {' '.join(options) or 'no options'}")
    return subprocess.run([sys.executable, str(SCRIPT), "--work", str(tmp_path), *options],
                          capture_output=True, text=True, timeout=600)


def test_figure_reads_the_one_count():
    text = "read the 16 bank words\nmismatch at en 1 mode 011 code 5: word is 0001110, expected 0001101\nfailures = 3\n"
    assert logic_bench.figure(text, "failures") == 3


@pytest.mark.parametrize("text", ["", "failures = 2\nfailures = 2\n", "failures = x\n", "failures = -1\n",
                                  "unknown_outputs = 0\n"])
def test_figure_refuses_a_missing_or_garbled_count(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figure(text, "failures")


def test_one_wrong_word_counts_once_a_mode_on_each_netlist(tmp_path):
    done = run_bench(tmp_path, "--table", str(CASES / "word_off.svh"))
    assert done.returncode == 0, done.stderr
    assert logic_bench.figure(done.stdout, "failures") == 16
    assert logic_bench.figure(done.stdout, "unknown_outputs") == 0
    assert "8 failures on the RTL" in done.stdout
    assert "8 failures on the gate-level netlist" in done.stdout


@pytest.mark.parametrize("case, message", [
    ("truncated.svh", "lists 9 codes and 0 defaults"),
    ("garbled.svh", "unreadable table line"),
    ("missing.svh", "cannot open"),
])
def test_bad_tables_fail(case, message, tmp_path):
    done = run_bench(tmp_path, "--table", str(CASES / case))
    assert done.returncode != 0
    assert message in done.stderr
    assert "failures =" not in done.stdout


def test_missing_netlist_fails(tmp_path):
    done = run_bench(tmp_path, "--netlist", str(tmp_path / "mode_decoder.json"))
    assert done.returncode != 0
    assert "run make decoder" in done.stderr
