# ==============================================================================
# test_parameters.py : parameter checks and their JSON form
# ==============================================================================

import json
from dataclasses import asdict, replace
from pathlib import Path

import pytest

from satvo.parameters import Parameters, load, save

TYPICAL = Path(__file__).resolve().parent / "cases" / "model_typical.json"


def test_round_trip(tmp_path):
    typical = load(TYPICAL)
    changed = replace(typical, trip32=-4.17e-3, switch_ron=((0.2, 61.5), (0.9, 80.0), (1.6, 118.0)))
    save(changed, tmp_path / "parameters.json")
    assert load(tmp_path / "parameters.json") == changed


def test_numpy_figures_are_saved_as_numbers(tmp_path):
    import numpy as np
    typical = load(TYPICAL)
    drawn = replace(typical, alpha=np.float32(0.93), weights=tuple(np.array(typical.weights) * 1.001))
    save(drawn, tmp_path / "parameters.json")
    assert load(tmp_path / "parameters.json").alpha == pytest.approx(0.93)


def test_typical_case():
    typical = load(TYPICAL)
    assert typical.alpha == 0.94 and typical.weights[8] == 256 and typical.trim_step == 0.9e-3


@pytest.mark.parametrize("change", [
    {"weights": [1, 2, 4, 8, 16, 32, 64, 128]},
    {"weights": [1, 2, 4, 8, 16, 32, 64, 128, 0]},
    {"alpha": 1.2},
    {"trim_step": -0.9e-3},
    {"switch_ron": []},
    {"switch_ron": [[1.6, 120.0], [0.2, 60.0]]},
    {"switch_ron": [[0.2, 60.0, 1.0]]},
    {"noise": "0.21e-3"},
    {"noise": True},
    {"color": 3},
])
def test_garbled_figures_raise(tmp_path, change):
    figures = asdict(load(TYPICAL))
    figures.update(change)
    (tmp_path / "parameters.json").write_text(json.dumps(figures))
    with pytest.raises(ValueError):
        load(tmp_path / "parameters.json")


@pytest.mark.parametrize("text", ['{"vref": NaN}', '{"vref": 1.2', "[1.2]", ""])
def test_garbled_files_raise(tmp_path, text):
    (tmp_path / "parameters.json").write_text(text)
    with pytest.raises(ValueError):
        load(tmp_path / "parameters.json")


def test_missing_figure_raises(tmp_path):
    figures = asdict(load(TYPICAL))
    del figures["trip32"]
    (tmp_path / "parameters.json").write_text(json.dumps(figures))
    with pytest.raises(ValueError, match="trip32"):
        load(tmp_path / "parameters.json")


def test_missing_file_raises(tmp_path):
    with pytest.raises(OSError):
        load(tmp_path / "none.json")


def test_nan_figure_refused():
    with pytest.raises(ValueError):
        replace(load(TYPICAL), noise=float("nan"))
