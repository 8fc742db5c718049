"""Model record tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import records  # noqa: E402

FREQUENCY = np.logspace(np.log10(5e3), np.log10(20e6), 700)


def ideal(f0, a, gm3_over_gm1=None):
    """K(s) of the biquad with Q = 0.707, zero at sqrt(a) f0 or an all-pass."""
    s = 1j*FREQUENCY/f0
    poles = s*s + s*np.sqrt(2) + 1
    if gm3_over_gm1 is not None:
        return (s*s - s*np.sqrt(2)*gm3_over_gm1 + 1)/poles
    return (s*s + a)/poles


def responses(f0):
    found = {}
    for code in range(16):
        found[(2, code)] = ideal(f0, 0)
        found[(3, code)] = ideal(f0, 1)
        found[(4, code)] = ideal(f0, 0.5)
        found[(5, code)] = ideal(f0, 2)
        found[(6, code)] = ideal(f0, 1, gm3_over_gm1=1)
    return found


def test_crossing_interpolates_a_rising_level():
    values = np.array([0.0, 1.0, 2.0])
    assert records.crossing(np.array([1.0, 10.0, 100.0]), values, 1.5) == pytest.approx(10**1.5)
    assert records.crossing(np.array([1.0, 10.0, 100.0]), -values, 1.5) is None


def test_figures_of_an_ideal_biquad():
    found = responses(450e3)
    hp2 = records.figures(FREQUENCY, found, 2, 8)
    print(hp2)
    assert hp2["f0_khz"] == pytest.approx(450, rel=2e-3)
    assert hp2["pass_db"] == pytest.approx(0, abs=0.01)
    assert records.figures(FREQUENCY, found, 3, 8)["zero_over_f0"] == pytest.approx(1, rel=0.01)
    hpz = records.figures(FREQUENCY, found, 4, 8)
    assert hpz["zero_over_f0"] == pytest.approx(np.sqrt(0.5), rel=0.01)
    assert hpz["low_db"] == pytest.approx(20*np.log10(0.5), abs=0.05)
    hpzp = records.figures(FREQUENCY, found, 5, 8)
    assert hpzp["zero_over_f0"] == pytest.approx(np.sqrt(2), rel=0.01)
    assert hpzp["low_db"] == pytest.approx(20*np.log10(2), abs=0.05)
    assert records.figures(FREQUENCY, found, 6, 8)["ripple_db"] < 0.01


def test_f0_doubles_with_the_response():
    assert records.figures(FREQUENCY, responses(900e3), 2, 3)["f0_khz"] == pytest.approx(900, rel=2e-3)


def test_a_low_pass_has_no_f0():
    found = responses(450e3)
    found[(2, 8)] = 1/(1 + 1j*FREQUENCY/450e3)
    with pytest.raises(records.RecordError):
        records.figures(FREQUENCY, found, 2, 8)


def test_missing_runs_fail(tmp_path):
    with pytest.raises(records.RecordError):
        records.run_folders([tmp_path])
    assert records.main([str(tmp_path / "out"), str(tmp_path)]) == 1
