"""C2 lead bench tests on stub leads."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "c2_lead"
FIGURE = re.compile(r"^r_lead_kohm\s*=\s*(\S+)", re.MULTILINE)


def run_on_stub(stub, folder):
    """Run the bench unchanged, with the stub in place of the lead."""
    (folder / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "c2_lead.sp", folder / "benches")
    (folder / "spice").mkdir()
    shutil.copy(CASES / stub, folder / "spice" / "c2_lead.spice")
    (folder / "run").mkdir()
    print(f"running ngspice on c2_lead.sp with {stub}")
    done = subprocess.run(["ngspice", "-b", "../benches/c2_lead.sp"], cwd=folder / "run",
                          capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr


def test_bench_reads_a_known_resistor(tmp_path):
    code, text = run_on_stub("resistor.spice", tmp_path)
    assert code == 0, text[-2000:]
    assert float(FIGURE.search(text)[1]) == pytest.approx(4.7, rel=1e-3)


def test_bench_fails_when_the_bottom_plate_is_off_vss(tmp_path):
    code, text = run_on_stub("offset.spice", tmp_path)
    assert code != 0
    assert not FIGURE.search(text)


def test_bench_reads_an_open_lead_at_the_shunt_resistance(tmp_path):
    code, text = run_on_stub("open.spice", tmp_path)
    assert code == 0, text[-2000:]
    assert float(FIGURE.search(text)[1]) == pytest.approx(1e10, rel=1e-3)
