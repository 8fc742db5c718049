"""Finger merge tests."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pex"
SCRIPT = ROOT / "scripts" / "merge_fingers.py"


def merge(case, tmp_path):
    output = tmp_path / "merged.spice"
    done = subprocess.run([sys.executable, str(SCRIPT), str(CASES / case), str(output)],
                          capture_output=True, text=True)
    return done, output


def devices(output):
    found = {}
    for line in output.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            params = dict(f.split("=", 1) for f in fields[6:] if "=" in f)
            found[fields[0]] = (fields[1:6], params)
    return found


def test_fingers_become_one_device_with_their_areas_on_the_right_side(tmp_path):
    done, output = merge("fingers.spice", tmp_path)
    assert done.returncode == 0, done.stderr
    print(done.stdout)
    merged = devices(output)
    nets, params = merged["X0"]
    assert nets == ["d1", "g1", "s1", "vss", "sg13_lv_nmos"]
    assert params["w"] == "4u" and params["ng"] == "4" and params["l"] == "1u"
    # X0 and X2 have their drain on d1, X1 and X3 their source, so every finger puts 0.2p on d1
    assert params["ad"] == "0.8p" and params["as"] == "0.4p"
    assert params["pd"] == "9.6u" and params["ps"] == "4.8u"


def test_other_gates_lengths_and_passives_stay_apart(tmp_path):
    done, output = merge("fingers.spice", tmp_path)
    assert done.returncode == 0, done.stderr
    merged = devices(output)
    assert merged["X5"][1]["w"] == "1u" and merged["X5"][1]["ng"] == "1"
    assert merged["X6"][1]["l"] == "2u"
    assert "X7" in merged
    text = output.read_text()
    assert "X8 d1 g1 vss rppd l=20u w=0.5u b=0" in text
    assert "Cw0 d1 g1 1.5e-16" in text and "Cw1 s1 0 2.5e-16" in text
    assert text.index(".subckt pair") < text.index("X0 ") < text.index(".ends pair")


def test_shorted_dummies_are_dropped(tmp_path):
    done, output = merge("fingers.spice", tmp_path)
    assert done.returncode == 0, done.stderr
    assert "X4" not in devices(output)
    assert "8 MOS fingers, 1 shorted dummies dropped, 4 devices written" in output.read_text()


@pytest.mark.parametrize("case, message", [
    ("no_width.spice", "has no w"),
    ("bare_parameter.spice", "without a value"),
    ("no_subckt.spice", "no .subckt"),
    ("bad_number.spice", "not a number"),
    ("multiplied.spice", "m=2"),
    ("missing.spice", "No such file"),
])
def test_bad_netlists_fail(case, message, tmp_path):
    done, output = merge(case, tmp_path)
    assert done.returncode != 0
    assert message in done.stderr
    assert not output.exists()


def test_floating_nets_go_with_their_capacitors(tmp_path):
    done, output = merge("floating.spice", tmp_path)
    assert done.returncode == 0, done.stderr
    print(done.stdout)
    text = output.read_text()
    assert "piece" not in text
    assert "Cw2 a vss 1.0e-15" in text
    # A net with a device on it stays, although Magic gave it a floating-node resistor
    assert "Rfloat1 tied 0 1e15" in text and "Cw3 tied vss" in text
    assert "1 floating nets dropped with 0.5 fF" in text.splitlines()[0]


def test_a_floating_resistor_off_ground_fails(tmp_path):
    done, output = merge("floating_garbled.spice", tmp_path)
    assert done.returncode != 0
    assert "not to ground" in done.stderr
