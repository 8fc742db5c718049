"""Datasheet table tests."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_table  # noqa: E402


def test_least_and_greatest_in_both_orders():
    entries = [("typ", 2.0), ("slow_cold", -3.0), ("fast_hot", 5.0)]
    for order in (entries, entries[::-1]):
        assert datasheet_table.spread(order) == (("slow_cold", -3.0), ("fast_hot", 5.0))


def test_table_of_known_values(tmp_path):
    out = tmp_path / "rows.rst"
    done = subprocess.run([sys.executable, str(ROOT / "scripts/datasheet_table.py"), str(CASES / "values.csv"),
                           str(out), "--run", "a test"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    print(text[:600])
    block = text[text.index("``f0_code_low``"):]
    assert "150.6 (slow_cold temp=85)" in block.split("* -")[0]
    assert "173.2 to 230.1" in block.split("* -")[0]
    assert "266.3 (fast_hot temp=-40)" in block.split("* -")[0]
    assert "not measured" in text[text.index("``notch_depth``"):]


def test_missing_or_garbled_values_fail(tmp_path):
    for case in ("absent.csv", "garbled.csv"):
        done = subprocess.run([sys.executable, str(ROOT / "scripts/datasheet_table.py"), str(CASES / case),
                               str(tmp_path / "rows.rst"), "--run", "a test"], capture_output=True, text=True)
        assert done.returncode == 1, case
