"""Tests of the datasheet's records and plots."""

import csv
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet_plots"
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_plots  # noqa: E402


def rows(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def test_responses_keep_each_mode_in_its_column(tmp_path):
    out = tmp_path / "responses.csv"
    assert datasheet_plots.collect_responses(CASES / "responses", out, "case") == 21
    table = rows(out)
    # each case mode sits at minus its number in dB, so a swapped column shows
    for mode, name in datasheet_plots.MODE_NAMES.items():
        assert float(table[0][f"{name}_db"]) == -mode
    assert float(table[10]["frequency_hz"]) == pytest.approx(1e5, rel=1e-6)


@pytest.mark.parametrize("case", ["responses_garbled", "responses_missing", "absent"])
def test_bad_responses_fail(tmp_path, case):
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.collect_responses(CASES / case, tmp_path / "responses.csv", "case")


def test_notch_reads_every_sample_and_no_nominal_run(tmp_path):
    out = tmp_path / "notch.csv"
    assert datasheet_plots.collect_notch(CASES / "notch", out, "case run") == 3
    table = rows(out)
    assert [(row["corner"], row["code"], row["sample"], float(row["notch_error_pct"])) for row in table] == [
        ("slow_cold", "0", "1", 2.5), ("typ", "8", "1", -1.25), ("typ", "8", "2", 0.75)]
    assert "# case run" in out.read_text()


@pytest.mark.parametrize("case", ["notch_twice", "notch_none", "absent"])
def test_bad_notch_samples_fail(tmp_path, case):
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.collect_notch(CASES / case, tmp_path / "notch.csv", "case run")


def test_plots_are_drawn_from_the_records(tmp_path):
    records = tmp_path / "records"
    records.mkdir()
    datasheet_plots.collect_responses(CASES / "responses", records / "responses_typ.csv", "case")
    datasheet_plots.collect_notch(CASES / "notch", records / "notch_position_samples.csv", "case run")
    for name in ("model_f0.csv", "input_range.csv"):
        (records / name).write_text((CASES / name).read_text())
    datasheet_plots.plot(records, tmp_path)
    for name in ("responses.png", "f0_code.png", "notch_position.png", "distortion.png"):
        assert (tmp_path / name).stat().st_size > 5000, name


def test_plot_without_a_record_fails(tmp_path):
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.plot(tmp_path, tmp_path)


def test_waves_keep_input_and_output_apart():
    rows = datasheet_plots.read_waves(CASES / "waves" / "function_waves.txt")
    assert len(rows) == 400
    # the case output is half the input about 0.6 V, so swapped columns show
    peak_in = max(row[1] for row in rows) - 0.6
    peak_out = max(row[2] for row in rows) - 0.6
    assert peak_in == pytest.approx(0.01, rel=0.01)
    assert peak_out == pytest.approx(0.005, rel=0.01)


def test_waves_plot_is_written(tmp_path):
    out = tmp_path / "bandstop.png"
    assert datasheet_plots.plot_waves(CASES / "waves", out, "case") == 400
    assert out.stat().st_size > 1000


@pytest.mark.parametrize("case", ["waves_garbled", "absent"])
def test_bad_waves_fail(case):
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_waves(CASES / case / "function_waves.txt")
