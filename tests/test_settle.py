# ==============================================================================
# test_settle.py : TRIM lead, its tolerance and the flow's constraint
# ==============================================================================

import pytest

from satvo import settle
from satvo.settle import SettleError

ROW = """
[[spec]]
name   = "first_decision"
figure = "calibration.first_decision_error_mv"
max    = 0.05
unit   = "mV"
"""

OTHER = """
[[spec]]
name   = "residual_offset"
figure = "calibration.residual_offset_mv"
max    = 1.5
unit   = "mV"
"""


# ------------------------------------------------------------------------------
# Tolerance from the first-decision row
# ------------------------------------------------------------------------------

def test_tolerance_is_the_row_limit_in_volts():
    assert settle.tolerance(OTHER + ROW) == pytest.approx(50e-6)


def test_project_configuration_gives_the_tolerance():
    assert settle.tolerance(settle.CONFIG.read_text()) > 0


@pytest.mark.parametrize("text", [OTHER, ROW + ROW, ROW.replace('"mV"', '"V"'), ROW.replace("0.05", "-0.05"),
                                  ROW.replace("max    = 0.05\n", ""), ROW + "[[spec]\n"])
def test_missing_repeated_or_garbled_row_fails(text):
    with pytest.raises(SettleError):
        settle.tolerance(text)


# ------------------------------------------------------------------------------
# Constraint file
# ------------------------------------------------------------------------------

def test_constraint_is_read_in_ns():
    assert settle.constraint("# lead\n\nset trim_settle 1.01\n") == pytest.approx(1.01)


def test_committed_constraint_is_read():
    assert settle.constraint(settle.CONSTRAINT.read_text()) > 0


@pytest.mark.parametrize("text", ["", "set trim_settle 1.01\nset trim_settle 1.02\n", "set trim_settle 0\n",
                                  "set trim_settle one\n", "set trim_settle 1.01 ns\n", "set trim_lead 1.01\n"])
def test_missing_repeated_or_garbled_constraint_fails(text):
    with pytest.raises(SettleError):
        settle.constraint(text)


def test_written_constraint_takes_the_largest_need_in_either_order():
    for needs in ({"tt": 0.8432, "ss_cold": 1.0021}, {"ss_cold": 1.0021, "tt": 0.8432}):
        text = settle.constraint_text(needs)
        assert settle.constraint(text) == pytest.approx(1.01)
        assert "1.0021 ns at ss_cold" in text


def test_written_constraint_is_rounded_up_not_down():
    assert settle.constraint(settle.constraint_text({"tt": 0.9001})) == pytest.approx(0.91)
    assert settle.constraint(settle.constraint_text({"tt": 0.90})) == pytest.approx(0.90)


def test_no_need_fails():
    with pytest.raises(SettleError):
        settle.constraint_text({})


def test_writer_reads_each_run_and_fails_on_a_missing_one(tmp_path):
    for name, need in (("tt_vcm_0.9", 0.85), ("ss_cold_vcm_0.8", 1.2)):
        (tmp_path / name).mkdir()
        (tmp_path / name / "settle.log").write_text(f"noise\ntrim_settle_ns = {need}\n")
    target = tmp_path / "trim_settle.tcl"
    settle.write(target, [tmp_path / "tt_vcm_0.9", tmp_path / "ss_cold_vcm_0.8"])
    assert settle.constraint(target.read_text()) == pytest.approx(1.2)
    with pytest.raises(SettleError):
        settle.write(target, [tmp_path / "tt_vcm_0.9", tmp_path / "ff_hot_vcm_1.0"])
