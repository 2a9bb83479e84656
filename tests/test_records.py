# ==============================================================================
# test_records.py : long-record figures on short runs
# ==============================================================================

import json
from dataclasses import replace
from pathlib import Path

import pytest

from satvo import records
from satvo.parameters import load

CASE    = Path(__file__).resolve().parent / "cases" / "model_typical.json"
TYPICAL = load(CASE)


def test_noise_free_residual_lies_within_one_step_below_zero():
    quiet = replace(TYPICAL, noise=0.0)
    rows = records.residual_offsets(quiet, 4.17e-3, 200, 1)
    assert all(-0.9 < row["residual_mv"] <= 0 for row in rows)
    assert max(abs(row["offset_before_mv"] - 2.6) for row in rows) > 8


def test_out_of_range_offsets_end_at_an_end_code():
    rows = records.residual_offsets(replace(TYPICAL, noise=0.0), 40e-3, 100, 16)
    summary = records.offset_summary(rows)
    assert summary["end_codes"] > 20 and summary["beyond_limit"] > 20


@pytest.mark.parametrize("values", [[0.2, -1.7, 0.9], [0.9, -1.7, 0.2]])
def test_offset_summary_in_either_order(values):
    rows = [{"residual_mv": value, "trim_code": 30} for value in values]
    summary = records.offset_summary(rows)
    assert summary["worst_mv"] == -1.7 and summary["beyond_limit"] == 1 and summary["end_codes"] == 0


def test_short_record_writes_its_files(tmp_path, capsys):
    records.main(["--parameters", f"tt={CASE}", "--offset-sigma", "4.17e-3", "--points", "1024", "--hits", "2",
                  "--out", str(tmp_path)])
    printed = capsys.readouterr().out
    assert "tt: parameters from parameters file" in printed and "4.170 mV: given on the command line" in printed
    summary = json.loads((tmp_path / "records.json").read_text())[0]
    assert summary["spectrum"]["sndr_db"] > 56
    assert summary["residual_offset_run16"]["draws"] == 1000
    for name in ("residual_offset_run1.csv", "residual_offset_run16.csv", "spectrum.csv", "linearity.csv"):
        assert (tmp_path / "tt" / name).stat().st_size > 0


@pytest.mark.parametrize("arguments", [
    ["--parameters", "tt"],
    ["--parameters", "=x.json"],
    [],
])
def test_garbled_corners_raise(arguments):
    with pytest.raises(ValueError):
        records.main(arguments + ["--offset-sigma", "4.17e-3"])


def test_run_folder_without_parameters_fails(tmp_path):
    with pytest.raises(OSError):
        records.main(["--run", f"tt={tmp_path}", "--offset-sigma", "4.17e-3", "--out", str(tmp_path)])


@pytest.mark.parametrize("arguments", [["--draws", "100"], ["--offset-sigma", "0"], []])
def test_short_or_missing_settings_are_refused(arguments):
    if "--offset-sigma" not in arguments and arguments:
        arguments = arguments + ["--offset-sigma", "4.17e-3"]
    with pytest.raises(SystemExit):
        records.main(["--parameters", f"tt={CASE}"] + arguments)
