"""Tests of bench input_range on a stub, and of the records that make input-range writes."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))

import input_range_records as records  # noqa: E402
from test_benches import figures  # noqa: E402

AMPLITUDE = 0.05  # half of the bench's 100 mVpp swing
F0 = 1/(2*math.pi*math.sqrt(2.5e-3*50e-12))


def run_stub(folder, stub, play_mode=6, **params):
    """Run bench input_range unchanged but for its play_mode, with a stub for the whole circuit."""
    if shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"):
        pytest.fail("ngspice or PDK_ROOT is missing")
    shutil.copytree(ROOT / "benches", folder / "benches")
    bench = folder / "benches" / "input_range.sp"
    bench.write_text(bench.read_text().replace("play_mode=6 ", f"play_mode={play_mode} "))
    (folder / "spice").mkdir()
    text = (CASES / "stubs" / stub).read_text()
    for name, value in params.items():
        text = re.sub(rf"^(\.param .*\b{name})=\S+", rf"\g<1>={value}", text, flags=re.MULTILINE)
    (folder / "spice" / "doorway_biquad.spice").write_text(text)
    run = folder / "run"
    run.mkdir()
    # the kit's start-up file loads the PSP model and finds its model files
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", run / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", str(bench)], cwd=run, env=env, capture_output=True, text=True,
                          timeout=600)
    return done.returncode, done.stdout + done.stderr


def harmonics(k2, k3, a=AMPLITUDE):
    """Fundamental, second and third harmonic of x + k2 x^2 + k3 x^3 for x = a cos(wt)."""
    return a + 0.75*k3*a**3, 0.5*k2*a**2, 0.25*k3*a**3


@pytest.mark.parametrize("k2, k3, largest", [(2, 100, "hd3_dbc"), (6, 20, "hd2_dbc")])
def test_bench_reads_known_harmonics_and_picks_the_largest(tmp_path, k2, k3, largest):
    code, text = run_stub(tmp_path, "input_range_poly.spice", k2=k2, k3=k3)
    assert code == 0, text[-2000:]
    values = figures(text.replace("const.", "").replace("tran2.", ""))
    first, second, third = harmonics(k2, k3)
    assert values["tone_khz"]*1e3 == pytest.approx(F0, rel=3e-3)
    assert values["gain_db"] == pytest.approx(20*math.log10(first/AMPLITUDE), abs=0.05)
    assert values["hd2_dbc"] == pytest.approx(20*math.log10(second/first), abs=0.2)
    assert values["hd3_dbc"] == pytest.approx(20*math.log10(third/first), abs=0.2)
    assert values["harmonic_dbc"] == pytest.approx(values[largest], abs=1e-6)
    # n2 at 1.5 and n4 at 2 times the input; n3 is the high-pass at f0, where its gain is Q
    assert values["n2_swing_mvpp"] == pytest.approx(150, abs=1)
    assert values["n4_swing_mvpp"] == pytest.approx(200, abs=1)
    assert values["n3_swing_mvpp"] == pytest.approx(100/math.sqrt(2), rel=0.02)


def test_bench_plays_hpz_plus_at_an_eighth_of_f0(tmp_path):
    code, text = run_stub(tmp_path, "input_range_poly.spice", play_mode=5)
    assert code == 0, text[-2000:]
    values = figures(text.replace("const.", "").replace("tran2.", ""))
    assert values["play_mode"] == 5
    assert values["tone_khz"]*1e3 == pytest.approx(F0/8, rel=3e-3)


def test_buffer_margin_is_the_least_device(tmp_path):
    """The tail is the least device at a low drain and not at a high one."""
    low, high = tmp_path/"low", tmp_path/"high"
    low.mkdir()
    high.mkdir()
    code, text = run_stub(low, "input_range_poly.spice", tail_level=0.3)
    assert code == 0, text[-2000:]
    at_low = figures(text)
    code, text = run_stub(high, "input_range_poly.spice", tail_level=1.0)
    assert code == 0, text[-2000:]
    at_high = figures(text)
    assert at_low["buffer_margin_mv"] == pytest.approx(at_low["tail_margin_mv"], abs=1e-6)
    assert at_high["buffer_margin_mv"] < at_high["tail_margin_mv"] - 50
    # the tail's drain falls 0.05 V below its level in both runs, and its Vdsat hardly moves
    assert at_high["tail_margin_mv"] - at_low["tail_margin_mv"] == pytest.approx(700, abs=30)


def test_bench_without_the_tail_device_fails(tmp_path):
    code, text = run_stub(tmp_path, "input_range_no_tail.spice")
    assert code != 0
    assert "harmonic_dbc" not in figures(text.replace("tran2.", ""))


def test_input_range_interpolates_in_db():
    # -50 dBc at 25 and -30 at 100 mVpp: -40 dBc lies halfway in dB, at 50 mVpp
    swing, kind = records.input_range([(100, -30.0), (25, -50.0)])
    assert kind == "within" and swing == pytest.approx(50, rel=1e-9)
    assert records.input_range([(25, -50.0), (100, -30.0)]) == (swing, kind)
    assert records.input_range([(25, -60.0), (100, -45.0)]) == (100, "above")
    assert records.input_range([(25, -35.0), (100, -30.0)]) == (25, "below")
    # a harmonic that falls again above the limit keeps the first crossing
    swing, kind = records.input_range([(25, -50.0), (50, -30.0), (100, -45.0)])
    assert kind == "within" and swing < 50


def test_records_read_a_sweep(tmp_path):
    runs = records.read_runs(CASES / "input_range" / "sweep")
    assert sorted(swing for _, _, swing in runs) == [25, 50, 75, 100]
    assert {(where, mode) for where, mode, _ in runs} == {("typ", 6)}
    records.write_rst(tmp_path / "rows.rst", runs, ["case"])
    text = (tmp_path / "rows.rst").read_text()
    # -45 at 50 and -35 at 75 mVpp: -40 dBc at 10^(log10(50) + 0.5 (log10(75) - log10(50))) = 61 mVpp
    assert "     - 61\n" in text
    assert "     - -30.0\n" in text and "     - 130\n" in text


@pytest.mark.parametrize("case", ["garbled", "missing", "error", "absent"])
def test_records_of_a_bad_run_fail(case):
    with pytest.raises(records.RecordError):
        records.read_runs(CASES / "input_range" / case)
