"""filter_caps on the model card."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests/faults/caps_half_area.patch"
sys.path.insert(0, str(ROOT / "model"))

import model_bench  # noqa: E402
from test_model_bench import FREQUENCIES, KNOWN, known_data  # noqa: E402


def card(parameters):
    """Parameters of the card that model_cards writes for one code."""
    text = model_bench.model_cards({8: parameters})
    match = re.fullmatch(r"\.model doorway_biquad_code8 doorway_biquad (.*)", text)
    assert match, text
    return {key: float(value) for key, value in re.findall(r"(\w+)=(\S+)", match.group(1))}


def circuit_admittance(tmp_path, netlist):
    """Admittance of a filter_caps netlist at typical, from the bench's own deck."""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    library = models / "cornerCAP.lib"
    if shutil.which("ngspice") is None or not library.is_file():
        pytest.fail("ngspice or the kit's capacitor models are missing")
    tmp_path.mkdir(parents=True, exist_ok=True)
    header = tmp_path / "header.spice"
    header.write_text(f".lib {library} cap_typ\n")
    deck = tmp_path / "caps.sp"
    deck.write_text(model_bench.caps_deck(header, [netlist], tmp_path))
    model_bench.run_ngspice(deck, tmp_path / "caps.log")
    return model_bench.read_wrdata(model_bench.caps_file(tmp_path))


def patched_copy(tmp_path):
    copy = tmp_path / "copy"
    (copy / "spice").mkdir(parents=True)
    (copy / "layout").mkdir()
    shutil.copy(ROOT / "spice/filter_caps.spice", copy / "spice")
    shutil.copy(ROOT / "layout/filter_caps.py", copy / "layout")
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, check=True, capture_output=True)
    return copy / "spice/filter_caps.spice"


def test_card_halves_c2_with_the_admittance():
    design = card(model_bench.fit_code(known_data(KNOWN)))
    half = card(model_bench.fit_code(known_data(dict(KNOWN, c2=KNOWN["c2"]/2))))
    print(f"c1 {design['c1']:.4g} to {half['c1']:.4g} F, c2 {design['c2']:.4g} to {half['c2']:.4g} F")
    assert design["c2"] == pytest.approx(KNOWN["c2"], rel=1e-4)
    assert half["c2"] == pytest.approx(design["c2"]/2, rel=1e-4)
    assert half["c1"] == pytest.approx(design["c1"], rel=1e-6)
    assert design["cp1"] == pytest.approx(KNOWN["caps_n1"], rel=1e-4)
    assert design["cbottom"] == pytest.approx(KNOWN["caps_bottom"], rel=1e-4)


def drop_entry(data):
    del data["y_2_4"]


def flip_c1(data):
    for name in ("y_1_3", "y_3_1"):
        data[name] = [-value for value in data[name]]


def one_way_c2(data):
    data["y_2_4"] = [0.9*value for value in data["y_2_4"]]


def not_a_number(data):
    data["y_3_3"] = [complex(math.nan, math.nan)]*len(data["y_3_3"])


def negative_shunt(data):
    data["y_4_4"] = [value - 2j*math.pi*f*1e-12 for value, f in zip(data["y_4_4"], FREQUENCIES)]



@pytest.mark.parametrize("garble", [drop_entry, flip_c1, one_way_c2, not_a_number, negative_shunt])
def test_garbled_admittance_fails(garble):
    runs = known_data(KNOWN)
    garble(runs["caps"][1])
    print(f"{garble.__name__} must fail")
    with pytest.raises(model_bench.BenchError):
        model_bench.fit_code(runs)


def test_filter_caps_at_typical(tmp_path):
    caps = model_bench.capacitors(*circuit_admittance(tmp_path, ROOT / "spice/filter_caps.spice"))
    print({key: f"{value:.5g}" for key, value in caps.items()})
    assert caps["c1"] == pytest.approx(5e-12, rel=1e-3)
    assert caps["c2"] == pytest.approx(10e-12, rel=1e-3)
    assert caps["shunt_n1"] == pytest.approx(100e-15, rel=1e-3)
    for node in ("n2", "n3", "bottom"):
        assert caps[f"shunt_{node}"] < 1e-15, node


def test_planted_slip_halves_the_card_c1_and_c2(tmp_path):
    runs = known_data(KNOWN)
    runs["caps"] = circuit_admittance(tmp_path / "design", ROOT / "spice/filter_caps.spice")
    design = card(model_bench.fit_code(runs))
    runs["caps"] = circuit_admittance(tmp_path / "slip", patched_copy(tmp_path))
    slip = card(model_bench.fit_code(runs))
    print(f"card c1 {design['c1']:.4g} and c2 {design['c2']:.4g} F, with the slip {slip['c1']:.4g} and {slip['c2']:.4g} F")
    assert slip["c2"] == pytest.approx(design["c2"]/2, rel=2e-3)
    assert slip["c1"] == pytest.approx(design["c1"]/2, rel=2e-3)


def test_decks_keep_the_port_counts():
    # The S-parameter cost grows about tenfold with every port beyond seven
    blocks = model_bench.block_deck("header.spice", "cells.spice", "out", 1.2, [8])
    caps = model_bench.caps_deck("header.spice", "cells.spice", "out")
    assert blocks.count(" portnum ") == 7 and "filter_caps" not in blocks
    assert caps.count(" portnum ") == 4 and caps.count("filter_caps\n") == 1
