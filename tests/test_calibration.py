# ==============================================================================
# test_calibration.py : calibration bench deck on the corner's netlist
# ==============================================================================

import pytest

from satvo import calibration, spice


def test_process_is_set_last_and_the_schematic_comparator_dropped():
    lines = calibration.deck("header.spice", "cells.spice", {"process": 1}, False).splitlines()
    assert lines[1:3] == [".include header.spice", ".include cells.spice"]
    assert not any("comparator.spice" in line for line in lines)
    assert lines[-2:] == [".param process=1", ".end"]
    assert lines.count(".end") == 1


def test_process_is_given_by_the_command_alone():
    bench = calibration.DECK.read_text()
    assert not any(line.split()[:2] in (["process", "="], [".param", "process"])
                   for line in bench.splitlines() if line.startswith(".param"))
    assert ".param    clock_rise   = {process < 0 ? routed_ss_clock_rise" in bench


def test_inner_nets_take_the_extraction_names():
    extracted = calibration.deck("header.spice", "cells.spice", {"process": -1}, True)
    schematic = calibration.deck("header.spice", "cells.spice", {"process": -1}, False)
    assert "v(xdut.x2_xn)" in extracted and "v(xdut.x2.xn)" not in extracted
    assert "v(xdut.x2.xn)" in schematic
    # nets of the comparator itself keep their names
    assert ".ic v(xdut.qp)=0" in extracted


def test_another_bench_without_the_comparator_fails(tmp_path):
    bench = tmp_path / "other.sp"
    bench.write_text("title\n.include somewhere/else.spice\n.end\n")
    with pytest.raises(spice.SimulationError):
        calibration.deck("header.spice", "cells.spice", {}, False, bench=bench)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

PRINTED = {"trim_code": 35, "residual_offset_mv": 0.42, "offset_before_trim_mv": -2.1, "final_step_mv": 0.61,
           "first_decision_shift_mv": -0.0049, "first_decision_error_mv": 0.0049}


def log(values):
    return "\n".join(["ngspice says hello"] + [f"{name} = {value}" for name, value in values.items()])


def test_cross_mode_offset_is_read_at_tt_alone():
    at_tt = calibration.figures(log(PRINTED | {"residual_offset_cm_mv": 1.2}), 0)
    assert at_tt["residual_offset_cm_mv"] == pytest.approx(1.2)
    elsewhere = calibration.figures(log(PRINTED), -1)
    assert "residual_offset_cm_mv" not in elsewhere
    assert elsewhere["first_decision_error_mv"] == pytest.approx(0.0049)


def test_missing_or_garbled_figure_fails():
    with pytest.raises(spice.SimulationError):
        calibration.figures(log(PRINTED), 0)
    missing = dict(PRINTED)
    del missing["first_decision_error_mv"]
    with pytest.raises(spice.SimulationError):
        calibration.figures(log(missing), 1)
    with pytest.raises(spice.SimulationError):
        calibration.figures(log(PRINTED | {"final_step_mv": "nan?"}), 1)
