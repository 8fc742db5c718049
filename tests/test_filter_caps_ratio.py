"""The filter_caps ratio bench on stub capacitors."""

import shutil

import pytest

from test_benches import CASES, figures, run_deck


def run_ratio(stub, folder):
    """Run the bench unchanged, with the stub in place of filter_caps."""
    shutil.copytree(CASES.parents[1] / "benches", folder / "benches")
    (folder / "spice").mkdir()
    shutil.copy(CASES / "stubs" / stub, folder / "spice" / "filter_caps.spice")
    (folder / "run").mkdir()
    code, text = run_deck(folder / "benches" / "filter_caps_ratio.sp", folder / "run")
    assert code == 0, text[-2000:]
    return figures(text), text


@pytest.mark.parametrize("stub, c1, c2", [
    ("filter_caps_known.spice", 2.0, 7.0),
    ("filter_caps_swapped.spice", 7.0, 2.0),
])
def test_ratio_reads_each_capacitor_alone(tmp_path, stub, c1, c2):
    values, _ = run_ratio(stub, tmp_path)
    print(f"{stub}: C1 {values['c1_pf']:.4f} pF, C2 {values['c2_pf']:.4f} pF, ratio {values['c2_c1']:.4f}")
    assert values["c1_pf"] == pytest.approx(c1, rel=1e-4)
    assert values["c2_pf"] == pytest.approx(c2, rel=1e-4)
    assert values["c2_c1"] == pytest.approx(c2 / c1, rel=1e-4)


@pytest.mark.parametrize("stub", ["filter_caps_c2_on_vss.spice", "filter_caps_no_c1.spice"])
def test_ratio_refuses_an_open_plate(tmp_path, stub):
    values, text = run_ratio(stub, tmp_path)
    print(f"{stub}: {values}")
    assert "c2_c1" not in values
    assert "error: a capacitor reads under 0.1 pF" in text
