# ==============================================================================
# test_flow.py : routed slack, violations and bridge delay tables
# ==============================================================================

import json
from pathlib import Path

import pytest

from satvo.flow import (BRIDGE_CORNERS, DELAYS, FIGURES, FlowError, bridge_figures, clock_shift, drift,
                        read_table, read_timing, route_violations, slacks, table_text, worse_slacks)

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Bridge figures
# ------------------------------------------------------------------------------

def test_groups_take_their_latest_pin_for_each_edge():
    figures = bridge_figures(case("flow_delays.log"))
    assert figures["dac_rise"] == pytest.approx(1.5)       # up[0], while dn[8] is latest on the fall
    assert figures["dac_fall"] == pytest.approx(1.6)
    assert figures["status_rise"] == pytest.approx(2.0)
    assert figures["status_fall"] == pytest.approx(2.5)
    assert figures["trim_rise"] == pytest.approx(3.0)
    assert figures["trim_fall"] == pytest.approx(3.5)


def test_comparator_clock_falls_from_the_falling_edge():
    figures = bridge_figures(case("flow_delays.log"))
    assert figures["clock_rise"] == pytest.approx(0.8)
    assert figures["clock_fall"] == pytest.approx(4.0 - 6.25 / 2)


def test_capture_keeps_its_sign_and_sets_the_shift():
    figures = bridge_figures(case("flow_delays.log"))
    assert figures["capture_rise"] == pytest.approx(-0.2)
    assert figures["capture_fall"] == pytest.approx(-0.3)
    assert figures["shift"] == pytest.approx(0.31)


def test_outputs_too_close_to_the_shifted_clock_fail():
    text = case("flow_delays.log").replace("output cmp_clk rise 0.8000", "output cmp_clk rise 0.3000")
    with pytest.raises(FlowError, match="clock"):
        bridge_figures(text)


@pytest.mark.parametrize("removed", ["output trim[2] fall 3.5000\n", "capture rise -0.2000\n"])
def test_a_missing_group_or_capture_fails(removed):
    with pytest.raises(FlowError):
        bridge_figures(case("flow_delays.log").replace(removed, ""))


@pytest.mark.parametrize("garbled", ["output up[0] rise 1.5.0\n", "capture fall\n", "output up[0] rise 1.5000\n"])
def test_garbled_or_repeated_lines_fail(garbled):
    with pytest.raises(FlowError):
        read_timing(case("flow_delays.log") + garbled)


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def test_worse_slack_of_each_kind_in_both_orders():
    slow, fast = slacks(case("flow_slack_slow.log")), slacks(case("flow_slack_fast.log"))
    for by_corner in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        assert worse_slacks(by_corner) == {"setup_slack": pytest.approx(-0.0123), "hold_slack": pytest.approx(0.1)}
    swapped = worse_slacks({"slow": fast, "fast": slow})
    assert swapped == {"setup_slack": pytest.approx(-0.0123), "hold_slack": pytest.approx(0.1)}


@pytest.mark.parametrize("text", ["", "setup_slack 0.1\n", "setup_slack 0.1\nhold_slack nan\n",
                                  "setup_slack 0.1\nhold_slack 0.2 ns\n"])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(FlowError):
        slacks(text)


def test_a_missing_corner_fails():
    with pytest.raises(FlowError):
        worse_slacks({"slow": slacks(case("flow_slack_slow.log"))})


# ------------------------------------------------------------------------------
# Route violations
# ------------------------------------------------------------------------------

def test_violations_are_the_final_count():
    assert route_violations(CASES / "flow_route.json") == 3


@pytest.mark.parametrize("metrics", ['{"detailedroute__route__drc_errors__iter:0": 3}',
                                     '{"detailedroute__route__drc_errors": "3"}',
                                     '{"detailedroute__route__drc_errors": -1}', '{"detailedroute'])
def test_missing_or_garbled_violations_fail(tmp_path, metrics):
    path = tmp_path / "5_2_route.json"
    path.write_text(metrics)
    with pytest.raises(FlowError):
        route_violations(path)


def test_a_missing_route_report_fails(tmp_path):
    with pytest.raises(FlowError):
        route_violations(tmp_path / "5_2_route.json")


# ------------------------------------------------------------------------------
# Committed table
# ------------------------------------------------------------------------------

def test_table_reads_back_what_was_written():
    figures = bridge_figures(case("flow_delays.log"))
    table = {process: figures for process in BRIDGE_CORNERS}
    read = read_table(table_text(table, "0123456789abcdef"))
    assert drift(read, table) < 1e-4


def test_drift_is_the_largest_difference_either_way():
    figures = bridge_figures(case("flow_delays.log"))
    base = {process: dict(figures) for process in BRIDGE_CORNERS}
    later = {process: dict(figures) for process in BRIDGE_CORNERS}
    later["ss"]["dac_rise"] += 0.03
    later["ff"]["capture_fall"] -= 0.05
    assert drift(base, later) == pytest.approx(0.05)
    assert drift(later, base) == pytest.approx(0.05)


def test_a_table_missing_a_figure_fails():
    text = DELAYS.read_text()
    line = next(line for line in text.splitlines() if line.startswith(".param routed_tt_clock_fall"))
    with pytest.raises(FlowError, match="clock_fall"):
        read_table(text.replace(line, ""))


def test_committed_table_is_complete_and_its_shift_fits_the_bridges():
    table = read_table(DELAYS.read_text())
    for process, figures in table.items():
        assert set(figures) == set(FIGURES) | {"shift"}
        assert clock_shift(figures) == pytest.approx(figures["shift"], abs=1e-3), process
