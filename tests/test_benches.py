"""Bench measurement tests on stub circuits."""

import cmath
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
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


def run_on_stub(bench, stub, folder):
    """Run a product bench unchanged, with the stub in place of the whole circuit."""
    shutil.copytree(ROOT / "benches", folder / "benches")
    (folder / "spice").mkdir()
    shutil.copy(CASES / "stubs" / stub, folder / "spice" / "doorway_biquad.spice")
    (folder / "run").mkdir()
    return run_deck(folder / "benches" / bench, folder / "run")


def run_bench_on_stub(bench, stub, folder):
    code, text = run_on_stub(bench, stub, folder)
    assert code == 0, text[-2000:]
    return figures(text)


def test_hd3_bench_reads_a_known_cubic(tmp_path):
    values = run_bench_on_stub("hd3.sp", "cubic.spice", tmp_path)
    f0 = 1 / (2 * math.pi * math.sqrt(2.5e-3 * 50e-12))
    assert values["tone_khz"] * 1e3 == pytest.approx(4 * f0, rel=2e-3)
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


F0_IDEAL_HZ = 20e-6 / (2 * math.pi * math.sqrt(5e-12 * 10e-12))


def hp1_shape_db(keeper, f_hz, f0_hz):
    """HP1 of the ideal stub against a first-order section at sqrt(2) f0, both relative to 10 f0."""
    c1, c2, gm = 5e-12, 10e-12, 20e-6

    def stub(f):
        s = 2j * math.pi * f
        return s * s * c1 * c2 / (s * s * c1 * c2 + s * c2 * gm + gm * keeper * gm)

    def section(f):
        s = 2j * math.pi * f
        return s / (s + math.sqrt(2) * 2 * math.pi * f0_hz)

    ratio = abs(stub(f_hz) / stub(10 * f0_hz)) / abs(section(f_hz) / section(10 * f0_hz))
    return 20 * math.log10(ratio)


def stub_chain_db(a, keeper, out_gain, f_hz):
    """Source-to-vout gain of the ideal stub behind the bench's 1 kOhm, OTA3 off."""
    c1, c2, gm, rsig = 5e-12, 10e-12, 20e-6, 1e3
    s = 2j * math.pi * f_hz
    gm2 = keeper * gm
    # unknowns v1, v2, v3 for a 1 V source
    matrix = np.array([[1 / rsig + s * c1, 0, -s * c1],
                       [-gm2 * a, s * c2, gm2],
                       [-s * c1, -gm, s * c1 + gm]])
    v1, v2, v3 = np.linalg.solve(matrix, np.array([1 / rsig, 0, 0]))
    return 20 * math.log10(abs(out_gain * v3))


def test_modes_bench_reads_the_ideal_biquad(tmp_path):
    values = run_bench_on_stub("modes.sp", "biquad_ideal.spice", tmp_path)
    assert values["f0_khz"] * 1e3 == pytest.approx(F0_IDEAL_HZ, rel=2e-3)
    for mode in ("hp2", "bs", "ap", "hpz", "hpzp"):
        assert values[f"{mode}_error"] < 0.02, mode
    assert abs(values["hpz_zero_error_pct"]) < 0.3
    assert abs(values["hpzp_zero_error_pct"]) < 0.3
    assert values["hpz_depth_db"] > 45
    assert values["hpzp_depth_db"] > 45
    f0 = values["f0_khz"] * 1e3
    assert values["hp1_shape_low_db"] == pytest.approx(hp1_shape_db(0.02, f0 / 10, f0), abs=0.05)
    assert values["hp1_shape_f0_db"] == pytest.approx(hp1_shape_db(0.02, f0, f0), abs=0.05)
    for mode, a, keeper in (("hp1", 0, 0.02), ("hp2", 0, 1), ("hpz", 0.5, 1), ("hpzp", 2, 1)):
        assert values[f"pass_{mode}_db"] == pytest.approx(stub_chain_db(a, keeper, 1, 10 * f0), abs=0.05), mode


def test_modes_bench_reads_shifted_zeros_and_a_low_output(tmp_path):
    values = run_bench_on_stub("modes.sp", "biquad_shifted.spice", tmp_path)
    assert values["hpz_zero_error_pct"] == pytest.approx(100 * (math.sqrt(0.55 / 0.5) - 1), abs=0.3)
    assert values["hpzp_zero_error_pct"] == pytest.approx(100 * (math.sqrt(1.8 / 2) - 1), abs=0.3)
    f0 = values["f0_khz"] * 1e3
    assert values["hp1_shape_low_db"] == pytest.approx(hp1_shape_db(0.2, f0 / 10, f0), abs=0.05)
    assert values["hp1_shape_low_db"] < -0.5
    for mode, a, keeper in (("hp1", 0, 0.2), ("hp2", 0, 1), ("hpz", 0.55, 1), ("hpzp", 1.8, 1)):
        assert values[f"pass_{mode}_db"] == pytest.approx(stub_chain_db(a, keeper, 0.8, 10 * f0), abs=0.05), mode
    assert values["hpz_error"] > 0.02


@pytest.mark.parametrize("bench", ["modes.sp", "hd3.sp", "notch.sp"])
def test_benches_fail_without_the_filter_node(bench, tmp_path):
    code, text = run_on_stub(bench, "no_filter_node.spice", tmp_path)
    found = figures(text)
    assert code != 0 or "error" in text.lower()
    for name in ("hpz_zero_error_pct", "pass_hp2_db", "hd3_40mvpp_dbc", "depth_db", "notch_error_pct"):
        assert name not in found


def run_bench_on_stub_unchecked(bench, stub, folder):
    """Run a product bench on a stub and return its figures, whatever the exit code."""
    return figures(run_on_stub(bench, stub, folder)[1])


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



def allpass_ratio_db(gm3_over_gm1):
    """|K(f0)| over |K(10 f0)| of the ideal stub's all-pass, in dB."""
    c1, c2, gm = 5e-12, 10e-12, 20e-6
    w0 = gm/math.sqrt(c1*c2)

    def k(w):
        s = 1j*w
        return (s*s*c1*c2 - s*c2*gm3_over_gm1*gm + gm*gm)/(s*s*c1*c2 + s*c2*gm + gm*gm)

    return 20*math.log10(abs(k(w0))/abs(k(10*w0)))


# gm of 6 uS and 50 uS put f0 near 135 kHz and 1.13 MHz, beyond code 0 at slow_cold and code 15 at fast_hot.
@pytest.mark.parametrize("gm3_over_gm1, gm", [(1, "20u"), (2, "20u"), (2, "6u"), (2, "50u")])
def test_allpass_bench_reads_the_gain_at_f0(tmp_path, gm3_over_gm1, gm):
    stub = (CASES / "stubs" / "biquad_ideal.spice").read_text()
    stub = stub.replace("bota3 vss n3 i = gm*", f"bota3 vss n3 i = {gm3_over_gm1}*gm*")
    stub = stub.replace(".param gm=20u ", f".param gm={gm} ")
    assert f"{gm3_over_gm1}*gm*" in stub and f".param gm={gm} " in stub
    shutil.copytree(ROOT / "benches", tmp_path / "benches")
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "doorway_biquad.spice").write_text(stub)
    (tmp_path / "run").mkdir()
    code, text = run_deck(tmp_path / "benches" / "allpass.sp", tmp_path / "run")
    assert code == 0, text[-2000:]
    assert figures(text)["gain_at_f0_db"] == pytest.approx(allpass_ratio_db(gm3_over_gm1), abs=0.02)


def notch_stub_ratio(f_hz, notch_gain, loss):
    """v(n3)/v(vin) of the notch stub, with the VGA gain notch_gain and the loss on n2."""
    c1, c2, gm = 5e-12, 10e-12, 20e-6
    s = 2j * math.pi * f_hz
    matrix = np.array([[1, 0, 0],
                       [-gm * notch_gain, s * c2 + 1 / loss, gm],
                       [-s * c1, -gm, s * c1 + gm]])
    v1, v2, v3 = np.linalg.solve(matrix, np.array([1, 0, 0]))
    return v3 / v1


def notch_stub_answer(notch_gain, loss):
    """Notch frequency and depth against 10 f0 of the notch stub, and its HP2 f0 at +90 degrees."""
    f0 = F0_IDEAL_HZ
    grid = f0 * np.linspace(0.8, 1.25, 45001)
    magnitude = np.abs([notch_stub_ratio(f, notch_gain, loss) for f in grid])
    lowest = int(np.argmin(magnitude))
    fine = np.linspace(grid[lowest - 1], grid[lowest + 1], 2001)
    fine_magnitude = np.abs([notch_stub_ratio(f, notch_gain, loss) for f in fine])
    notch_hz = fine[int(np.argmin(fine_magnitude))]
    high_pass_f0 = None
    low, high = 0.5 * f0, 2 * f0
    for _ in range(100):
        middle = (low + high) / 2
        phase = math.degrees(cmath.phase(notch_stub_ratio(middle, 0, loss)))
        low, high = (middle, high) if phase > 90 else (low, middle)
        high_pass_f0 = middle
    pass_gain = abs(notch_stub_ratio(10 * high_pass_f0, notch_gain, loss))
    depth_db = 20 * math.log10(pass_gain / fine_magnitude.min())
    return notch_hz, depth_db, high_pass_f0


def run_notch_stub(folder, notch_gain, loss):
    stub = (CASES / "stubs" / "biquad_notch.spice").read_text()
    stub = stub.replace("notch_gain=1.02 loss=5meg", f"notch_gain={notch_gain} loss={loss}")
    assert f"notch_gain={notch_gain} loss={loss}" in stub
    shutil.copytree(ROOT / "benches", folder / "benches")
    (folder / "spice").mkdir()
    (folder / "spice" / "doorway_biquad.spice").write_text(stub)
    (folder / "run").mkdir()
    return run_deck(folder / "benches" / "notch.sp", folder / "run")


@pytest.mark.parametrize("notch_gain, loss", [(1.02, 5e6), (0.96, 5e6), (1.02, 30e6)])
def test_notch_bench_reads_a_known_notch(tmp_path, notch_gain, loss):
    code, text = run_notch_stub(tmp_path, notch_gain, loss)
    assert code == 0, text[-2000:]
    values = figures(text)
    notch_hz, depth_db, high_pass_f0 = notch_stub_answer(notch_gain, loss)
    print(f"notch {values['notch_hz']:.2f} Hz against {notch_hz:.2f} Hz, "
          f"depth {values['depth_db']:.3f} dB against {depth_db:.3f} dB")
    assert values["notch_hz"] == pytest.approx(notch_hz, rel=2e-5)
    assert values["depth_db"] == pytest.approx(depth_db, abs=0.1)
    # The bench interpolates the phase linearly in frequency between points 6% apart.
    assert values["f0_hz"] == pytest.approx(high_pass_f0, rel=1e-3)
    assert values["notch_error_pct"] == pytest.approx(100 * (values["notch_hz"] / values["f0_hz"] - 1), abs=1e-4)


@pytest.mark.parametrize("notch_gain", [0, 1.3])
def test_notch_bench_fails_without_a_notch_near_f0(tmp_path, notch_gain):
    code, text = run_notch_stub(tmp_path, notch_gain, 5e6)
    found = figures(text)
    assert code != 0
    assert "depth_db" not in found and "notch_error_pct" not in found
