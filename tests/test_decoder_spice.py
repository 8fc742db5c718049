"""Decoder netlist writer tests."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "decoder"
SCRIPT = ROOT / "scripts" / "decoder_spice.py"


def write(case, tmp_path):
    output = tmp_path / "decoder.spice"
    done = subprocess.run([sys.executable, str(SCRIPT), str(CASES / case), str(CASES / "kit_cells.spice"), str(output)],
                          capture_output=True, text=True)
    return done, output


def test_pins_follow_the_kit_order_and_buses_run_msb_first(tmp_path):
    done, output = write("inverter.json", tmp_path)
    assert done.returncode == 0, done.stderr
    lines = output.read_text().splitlines()
    assert lines[1] == ".subckt mode_decoder a y1 y0 vdd vss"
    assert "x0 y0 a vdd vss sg13g2_inv_1" in lines
    assert "x1 y1 a y0 vdd vss sg13g2_nand2_1" in lines


@pytest.mark.parametrize("case, message", [
    ("unknown_cell.json", "not a kit standard cell"),
    ("constant_pin.json", "unconnected or constant"),
    ("truncated.json", ""),
])
def test_bad_netlists_fail(case, message, tmp_path):
    done, output = write(case, tmp_path)
    assert done.returncode != 0
    assert message in done.stderr
    assert not output.exists()


def write_ordered(order, tmp_path):
    output = tmp_path / "decoder.spice"
    done = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "inverter.json"), str(CASES / "kit_cells.spice"),
                           str(output), "--ports-like", str(CASES / order), "--source", "routed"],
                          capture_output=True, text=True)
    return done, output


def test_ports_take_the_order_of_another_netlist(tmp_path):
    done, output = write_ordered("order.spice", tmp_path)
    assert done.returncode == 0, done.stderr
    lines = output.read_text().splitlines()
    assert "routed mode_decoder" in lines[0]
    assert lines[1] == ".subckt mode_decoder y0 a y1 vdd vss"
    assert "x0 y0 a vdd vss sg13g2_inv_1" in lines


def test_ports_of_another_netlist_must_be_the_same_set(tmp_path):
    done, output = write_ordered("order_wrong.spice", tmp_path)
    assert done.returncode != 0
    assert "differ from the order" in done.stderr
    assert not output.exists()
