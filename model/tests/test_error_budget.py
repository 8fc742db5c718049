"""Error budget tests."""

import math
import sys
from dataclasses import replace
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import error_budget as eb  # noqa: E402

C1, C2 = 5e-12, 10e-12
W0 = 2 * math.pi * 450e3
GM = W0 * math.sqrt(C1 * C2)
Q = math.sqrt(C1 / C2)
CASES = Path(__file__).resolve().parents[2] / "tests" / "cases" / "budget"


def ideal(**changes):
    return replace(eb.Biquad(GM, GM, GM, 1.0, C1, C2, w_ref=W0), **changes)


def residual(biquad):
    return eb.notch(biquad)[1] / eb.passband(biquad.band_stop(), eb.f0_hz(biquad))


def test_ideal_f0_is_450_khz():
    assert eb.f0_hz(ideal()) == pytest.approx(450e3, rel=1e-6)
    assert eb.f0_hz(ideal(gm1=2 * GM, gm2=2 * GM)) == pytest.approx(900e3, rel=1e-6)


def test_a_moves_the_notch_by_its_square_root():
    biquad = ideal(a=1.08)
    assert eb.notch(biquad)[0] / eb.f0_hz(biquad) == pytest.approx(math.sqrt(1.08), rel=1e-4)
    assert eb.notch_error_pct(ideal(a=0.92)) == pytest.approx((math.sqrt(0.92) - 1) * 100, abs=0.01)


def test_cp3_lowers_f0_and_leaves_the_zero():
    biquad = ideal(cp3=0.1 * C1)
    assert eb.f0_hz(biquad) == pytest.approx(450e3 / math.sqrt(1.1), rel=1e-4)
    assert eb.notch(biquad)[0] == pytest.approx(450e3, rel=1e-4)


def test_g2_alone_gives_half_g2_over_gm1():
    assert residual(ideal(g2=0.01 * GM)) == pytest.approx(0.005, rel=0.03)
    assert residual(ideal(g2=0.004 * GM)) == pytest.approx(0.002, rel=0.03)


def test_excess_phase_alone_gives_q_times_theta():
    assert residual(ideal(theta_a=0.02)) == pytest.approx(Q * 0.02, rel=0.03)
    assert residual(ideal(theta1=0.01, theta2=0.01)) == pytest.approx(Q * 0.02, rel=0.03)


def test_lag_cancels_g2_and_lead_adds():
    g2 = 0.02 * GM
    assert residual(ideal(g2=g2, theta_a=0.01 / Q)) < 0.001
    assert residual(ideal(g2=g2, theta_a=-0.01 / Q)) == pytest.approx(0.02, rel=0.05)


def test_allpass_gain_is_gm3_over_gm1_against_the_10_f0_passband():
    for ratio in (0.9, 1.1):
        passband = abs((1 - 100 - 10j * ratio / Q) / (1 - 100 + 10j / Q))
        expected = 20 * math.log10(ratio / passband)
        assert eb.allpass_gain_db(ideal(gm3=ratio * GM)) == pytest.approx(expected, abs=0.002)


def test_old_direct_transfer_inverts_at_its_pole():
    gk = GM / 25
    old = eb.old_direct_transfer(gk, C1, C2)
    assert old.nominal_f0() == pytest.approx(18e3, rel=1e-3)
    assert abs(math.degrees(float(eb.np.angle(old.at(old.nominal_f0()))))) == pytest.approx(180, abs=0.01)
    dip, final = eb.step_extremes([C1 * C2, -C2 * gk, gk ** 2], [C1 * C2, C2 * gk, gk ** 2], 10.0,
                                  eb.np.linspace(0, 200e-6, 4001))
    assert dip == pytest.approx(-2.9, abs=0.1)
    assert final == pytest.approx(10.0, abs=0.05)


def test_keeper_direct_transfer_is_unity():
    keeper = eb.keeper_direct_transfer(GM / 25, C1, 0.0, 0.0)
    for f in (1e3, 18e3, 450e3, 4.5e6):
        assert abs(keeper(2j * math.pi * f)) == pytest.approx(1.0, abs=1e-12)
    lossy = eb.keeper_direct_transfer(GM / 25, C1, 0.5e-12, 0.0)
    assert abs(lossy(2j * math.pi * 10e6)) == pytest.approx(5 / 5.5, rel=1e-3)


def test_offset_adds_in_quadrature_in_either_order():
    assert eb.offset_3sigma_mv(2.0, 3.0) == pytest.approx(3 * math.sqrt(13))
    assert eb.offset_3sigma_mv(3.0, 2.0) == pytest.approx(3 * math.sqrt(13))


def test_pair_area_follows_pelgrom():
    assert eb.pair_area_um2(3.9, 1.0) == pytest.approx(2 * 3.9 ** 2)
    assert eb.pair_area_um2(3.9, 2.0) == pytest.approx(3.9 ** 2 / 2)


def test_committed_inputs_print_every_group(capsys):
    assert eb.main([]) == 0
    text = capsys.readouterr().out
    for group in ("notch position", "notch depth", "all-pass gain", "direct offset", "areas"):
        assert f"\n{group}\n" in text


@pytest.mark.parametrize("case, message", [
    ("missing.toml", "no budget input file"),
    ("garbled_value.toml", "must be a number"),
    ("missing_key.toml", "vga_pole_hz"),
    ("missing_section.toml", "[targets]"),
    ("not_toml.toml", "not valid TOML"),
    ("negative_capacitor.toml", "must be positive"),
])
def test_bad_inputs_fail(case, message, capsys):
    with pytest.raises(eb.BudgetError, match=message.replace("[", r"\[").replace("]", r"\]")):
        eb.load_inputs(CASES / case)
    assert eb.main([str(CASES / case)]) == 2
    assert "error:" in capsys.readouterr().err
