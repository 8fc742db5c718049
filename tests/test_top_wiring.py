"""Top-level wiring tests."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "top_wiring"
sys.path.insert(0, str(ROOT / "scripts"))

import top_wiring  # noqa: E402


def blocks(**changes):
    paths = {name: CASES / f"{name}.spice" for name in top_wiring.BLOCKS}
    paths.update({name: CASES / path for name, path in changes.items()})
    return paths


def test_each_node_keeps_what_the_blocks_do_not_hold():
    added = top_wiring.top_wiring(CASES / "whole.spice", blocks())
    print({node: farads*1e15 for node, farads in added.items()})
    assert added["n1"] == pytest.approx(1.5e-15)
    assert added["n2"] == pytest.approx(0.3e-15)
    assert added["n3"] == pytest.approx(0.25e-15)
    assert added["n4"] == pytest.approx(0.4e-15)


@pytest.mark.parametrize("whole, worst, figure", [("whole.spice", "n1", "1.50"), ("whole_n4.spice", "n4", "4.00")])
def test_script_prints_the_worst_node(whole, worst, figure):
    done = subprocess.run([sys.executable, str(ROOT / "scripts/top_wiring.py"), "--whole", str(CASES / whole)]
                          + [f"--block={name}={path}" for name, path in blocks().items()],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert f"max_ff = {figure}" in done.stdout
    assert f"worst node: {worst}" in done.stdout


@pytest.mark.parametrize("whole, changes, message", [
    ("whole.spice", {"buffer": "buffer_no_input.spice"}, "buffer inp"),
    ("whole_garbled.spice", {}, "unreadable capacitor"),
    ("absent.spice", {}, "missing"),
])
def test_missing_or_garbled_netlists_fail(whole, changes, message):
    with pytest.raises(top_wiring.WiringError, match=message):
        top_wiring.top_wiring(CASES / whole, blocks(**changes))
