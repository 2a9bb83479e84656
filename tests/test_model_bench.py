# ==============================================================================
# test_model_bench.py : what the model bench prints and keeps
# ==============================================================================

import pytest

from satvo import model_bench, parameters as parameter_file
from satvo.parameters import Parameters
from satvo.spice import SimulationError, read_values

TYPICAL = Parameters(vref=1.2, temperature=300.15, weights=(1, 2, 4, 8, 16, 32, 64, 128, 256), units=512,
                     unit_cap=2.645e-15,
                     alpha=0.95, switch_ron=((0.2, 70.0), (0.9, 83.7), (1.6, 101.9)), trip32=-0.676e-3,
                     trim_step=0.818e-3, noise=0.163e-3, decision_1mv=1.375e-9, regeneration=44.8e-12,
                     capture_dac=2.61e-9, capture_decision=2.52e-9)
FIGURES = {"decision_250uv": 1.4375e-9}


def test_parameters_are_printed_in_datasheet_units():
    values = read_values("\n".join(model_bench.report(TYPICAL, FIGURES)),
                         ["alpha", "weight6", "unit_cap_ff", "switch_ron_1600mv_ohm", "trip32_mv", "trim_step_mv",
                          "noise_mv", "decision_1mv_ns", "decision_250uv_ns", "regeneration_ps", "capture_dac_ns",
                          "capture_decision_ns"])
    assert values["alpha"] == pytest.approx(0.95)
    assert values["weight6"] == 64
    assert values["unit_cap_ff"] == pytest.approx(2.645)
    assert values["switch_ron_1600mv_ohm"] == pytest.approx(101.9)
    assert values["trip32_mv"] == pytest.approx(-0.676)
    assert values["trim_step_mv"] == pytest.approx(0.818)
    assert values["noise_mv"] == pytest.approx(0.163)
    assert values["decision_1mv_ns"] == pytest.approx(1.375)
    assert values["decision_250uv_ns"] == pytest.approx(1.4375)
    assert values["regeneration_ps"] == pytest.approx(44.8)
    assert values["capture_dac_ns"] == pytest.approx(2.61)
    assert values["capture_decision_ns"] == pytest.approx(2.52)


def test_bench_keeps_the_parameters_and_prints_the_model_sndr(tmp_path, monkeypatch, capsys):
    calls = []

    def measure(header, netlist, folder, process, vdd, vref, vcm, temperature):
        calls.append((process, vdd, vref, vcm, temperature))
        return TYPICAL, FIGURES

    monkeypatch.setattr(model_bench.blocks, "measure", measure)
    monkeypatch.setattr(model_bench.model, "sndr_db", lambda parameters, seed: 57.25 if parameters == TYPICAL else 0.0)
    for name, value in {"DIR": str(tmp_path), "HEADER": "header.spice", "NETLIST": "cells.spice", "PROCESS": "ss",
                        "VDD": "1.7", "VREF": "1.2", "VCM": "0.9", "TEMP": "-40"}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", value)

    model_bench.main()

    assert calls == [("ss", 1.7, 1.2, 0.9, pytest.approx(233.15))]
    assert parameter_file.load(tmp_path / "parameters.json") == TYPICAL
    assert read_values(capsys.readouterr().out, ["sndr_db"])["sndr_db"] == pytest.approx(57.25)


def test_failed_block_run_fails_the_bench(tmp_path, monkeypatch):
    def measure(*arguments):
        raise SimulationError("ngspice exited with 1")

    monkeypatch.setattr(model_bench.blocks, "measure", measure)
    for name, value in {"DIR": str(tmp_path), "HEADER": "h", "NETLIST": "n", "PROCESS": "tt",
                        "VDD": "1.8", "VREF": "1.2", "VCM": "0.9", "TEMP": "27"}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    with pytest.raises(SimulationError):
        model_bench.main()
    assert not (tmp_path / "parameters.json").exists()
