# ==============================================================================
# test_flow.py : routed slack, violations and bridge delay tables
# ==============================================================================

import json
from pathlib import Path

import pytest

from satvo.flow import (BRIDGE_CORNERS, DELAYS, FIGURES, LEAST, FlowError, bridge_figures, clock_shift, drift, load_drift,
                        read_cmp_load, read_table, read_timing, route_violations, slacks, table_text, worse_slacks,
                        worst_pulse, clock_ahead)

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def table(figures, cmp_load=52.5):
    return table_text({process: figures for process in BRIDGE_CORNERS}, cmp_load, "0123456789abcdef")


# ------------------------------------------------------------------------------
# Bridge figures
# ------------------------------------------------------------------------------

def test_groups_take_their_latest_pin_for_each_edge():
    figures = bridge_figures(case("flow_delays.log"))
    assert figures["dac_rise"] == pytest.approx(1.5)       # up[0] ahead of dn[8]
    assert figures["dac_fall"] == pytest.approx(1.25)      # short after sample
    assert figures["status_rise"] == pytest.approx(2.0)
    assert figures["status_fall"] == pytest.approx(2.5)
    assert figures["trim_rise"] == pytest.approx(3.0)
    assert figures["trim_fall"] == pytest.approx(3.5)


def test_up_and_dn_fall_through_the_clear():
    figures = bridge_figures(case("flow_delays.log"))
    assert figures["clear_fall"] == pytest.approx(3.3)     # dn[5], past every up pin
    with pytest.raises(FlowError, match="clear"):
        bridge_figures(case("flow_delays.log").replace("clear dn[5] 3.3000\n", ""))


def test_comparator_clock_falls_from_the_falling_edge():
    figures = bridge_figures(case("flow_delays.log"))
    assert figures["clock_rise"] == pytest.approx(0.8)
    assert figures["clock_fall"] == pytest.approx(4.0 - 6.25 / 2)


def test_captures_keep_their_sign_and_set_the_shift():
    figures = bridge_figures(case("flow_delays.log"))
    assert figures["capture_rise"] == pytest.approx(-0.2)
    assert figures["capture_fall"] == pytest.approx(-0.3)
    assert figures["capture_decision_rise"] == pytest.approx(-0.25)
    assert figures["capture_decision_fall"] == pytest.approx(-0.3)
    assert figures["capture_dac_rise"] == pytest.approx(-0.2)
    assert figures["capture_dac_fall"] == pytest.approx(-0.35)
    assert figures["shift"] == pytest.approx(0.3 + LEAST)         # the earlier capture, fall, then the margin


@pytest.mark.parametrize("old, new", [("capture rise -0.2000", "capture rise -0.2500"),
                                      ("capture_decision fall -0.3000", "capture_dac fall -0.3000")])
def test_a_capture_that_is_not_the_later_of_its_parts_fails(old, new):
    with pytest.raises(FlowError):
        bridge_figures(case("flow_delays.log").replace(old, new))


def test_cmp_load_is_read_in_femtofarads():
    assert bridge_figures(case("flow_delays.log"))["cmp_load"] == pytest.approx(52.5)


@pytest.mark.parametrize("line", ["cmp_load -1.0000", "cmp_load 0.0000"])
def test_a_cmp_load_not_above_zero_fails(line):
    with pytest.raises(FlowError, match="capacitance"):
        bridge_figures(case("flow_delays.log").replace("cmp_load 52.5000", line))


def test_outputs_too_close_to_the_shifted_clock_fail():
    text = case("flow_delays.log").replace("output trim[2] rise 3.0000", "output trim[2] rise 0.4000")
    with pytest.raises(FlowError, match="trim_rise"):
        bridge_figures(text)


def test_shifted_clock_reaches_the_controller_ahead_of_the_comparator_clock_edge():
    # the shift is 0.30 + LEAST; cmp_clk's 50 ps edge must start after it
    text = case("flow_delays.log").replace("output cmp_clk rise 0.8000", f"output cmp_clk rise {0.3 + LEAST + 0.026:.4f}")
    clock_ahead(bridge_figures(text))
    late = bridge_figures(case("flow_delays.log").replace("output cmp_clk rise 0.8000",
                                                          f"output cmp_clk rise {0.3 + LEAST + 0.024:.4f}"))
    with pytest.raises(FlowError, match="edge of cmp_clk"):
        clock_ahead(late)


def test_table_gives_the_least_stage_for_the_clock_fall():
    assert f".param bridge_least = {LEAST:.4f}n" in table(bridge_figures(case("flow_delays.log")))


@pytest.mark.parametrize("removed", ["output trim[2] fall 3.5000\n", "capture rise -0.2000\n",
                                     "capture_dac fall -0.3500\n", "cmp_load 52.5000\n", "clear up[0] 3.0000\n",
                                     "dn_overlap 0.0400\n"])
def test_a_missing_group_capture_load_or_clear_fails(removed):
    with pytest.raises(FlowError):
        bridge_figures(case("flow_delays.log").replace(removed, ""))


@pytest.mark.parametrize("garbled", ["output up[0] rise 1.5.0\n", "capture fall\n", "output up[0] rise 1.5000\n",
                                     "clear up[9]x 3.0\n", "cmp_load 52 fF\n", "capture_dac rise -0.2000\n",
                                     "trim_margin\n"])
def test_garbled_or_repeated_lines_fail(garbled):
    with pytest.raises(FlowError):
        read_timing(case("flow_delays.log") + garbled)


# ------------------------------------------------------------------------------
# Slack and trim margin
# ------------------------------------------------------------------------------

def slack_cases():
    return {name: slacks(case(f"flow_slack_{name}.log")) for name in ("slow", "cold", "fast")}


def test_worst_slack_of_each_kind_in_any_order():
    corners = slack_cases()
    expected = {"setup_slack": pytest.approx(-0.0123), "hold_slack": pytest.approx(0.1),
                "trim_margin": pytest.approx(0.6)}
    for order in (("slow", "cold", "fast"), ("fast", "cold", "slow"), ("cold", "fast", "slow")):
        assert worse_slacks({name: corners[name] for name in order}) == expected


def test_trim_margin_is_the_least_of_the_slow_corners():
    corners = slack_cases()
    corners["slow"], corners["cold"] = corners["cold"], corners["slow"]
    assert worse_slacks(corners)["trim_margin"] == pytest.approx(0.6)
    corners["cold"] = dict(corners["cold"], trim_margin=0.45)
    assert worse_slacks(corners)["trim_margin"] == pytest.approx(0.45)


@pytest.mark.parametrize("text", ["", "setup_slack 0.1\nhold_slack 0.2\n", "setup_slack 0.1\nhold_slack nan\n",
                                  "setup_slack 0.1\nhold_slack 0.2 ns\ntrim_margin 0.5\n",
                                  "setup_slack 0.1\nhold_slack 0.2\ntrim_margin 0.5x\n"])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(FlowError):
        slacks(text)


def test_asynchronous_slacks_and_sample_margin_are_read_per_corner():
    corners = slack_cases()
    assert corners["fast"]["sample_margin"] == pytest.approx(0.1865)
    assert corners["cold"]["recovery_slack"] == pytest.approx(3.4)
    assert corners["fast"]["removal_slack"] == pytest.approx(0.16)
    assert corners["slow"]["clear_hold_slack"] == pytest.approx(2.5)


def test_a_code_that_takes_no_dac_register_has_no_clear_race():
    text = "\n".join(line for line in case("flow_slack_cold.log").splitlines() if not line.startswith("clear_hold"))
    assert slacks(text + "\nclear_hold_paths 0\n")["clear_hold_slack"] is None


@pytest.mark.parametrize("removed", ["sample_margin", "recovery_slack", "removal_slack", "clear_hold_slack",
                                     "clear_hold_paths"])
def test_a_missing_asynchronous_slack_or_margin_fails(removed):
    text = "\n".join(line for line in case("flow_slack_cold.log").splitlines() if not line.startswith(removed))
    with pytest.raises(FlowError):
        slacks(text)


@pytest.mark.parametrize("widths", [(0.0, 0.04, 0.012), (0.012, 0.0, 0.04), (0.04, 0.012, 0.0)])
def test_widest_pulse_over_the_corners_in_any_order(widths):
    assert worst_pulse(dict(zip(("slow", "cold", "fast"), ((width, []) for width in widths)))) == pytest.approx(0.04)


def test_pulses_missing_a_corner_fail():
    with pytest.raises(FlowError):
        worst_pulse({"slow": (0.0, []), "cold": (0.0, [])})


@pytest.mark.parametrize("missing", ["slow", "cold", "fast"])
def test_a_missing_corner_fails(missing):
    corners = slack_cases()
    del corners[missing]
    with pytest.raises(FlowError):
        worse_slacks(corners)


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
    text = table(figures, 61.234)
    assert drift(read_table(text), {process: figures for process in BRIDGE_CORNERS}) < 1e-4
    assert read_cmp_load(text) == pytest.approx(61.234)
    assert ".param routed_ss_capture_decision_rise" in text and ".param routed_ff_clear_fall" in text


def test_drift_is_the_largest_difference_either_way():
    figures = bridge_figures(case("flow_delays.log"))
    base = {process: dict(figures) for process in BRIDGE_CORNERS}
    later = {process: dict(figures) for process in BRIDGE_CORNERS}
    later["ss"]["dac_rise"] += 0.03
    later["ff"]["capture_dac_fall"] -= 0.05
    assert drift(base, later) == pytest.approx(0.05)
    assert drift(later, base) == pytest.approx(0.05)


def test_load_drift_is_a_share_of_the_committed_load():
    assert load_drift(50.0, 55.5) == pytest.approx(0.11)
    assert load_drift(50.0, 44.5) == pytest.approx(0.11)
    assert load_drift(55.5, 50.0) == pytest.approx(5.5 / 55.5)


@pytest.mark.parametrize("name", ["clock_fall", "clear_fall", "capture_decision_rise"])
def test_a_table_missing_a_figure_fails(name):
    text = DELAYS.read_text()
    line = next(line for line in text.splitlines() if line.startswith(f".param routed_tt_{name} "))
    with pytest.raises(FlowError, match=name):
        read_table(text.replace(line, ""))


@pytest.mark.parametrize("old, new", [(".param routed_cmp_load = 52.5000f", ""),
                                      (".param routed_cmp_load = 52.5000f", ".param routed_cmp_load = 52.5000n"),
                                      (".param routed_cmp_load = 52.5000f",
                                       ".param routed_cmp_load = 52.5000f\n.param routed_cmp_load = 52.5000f"),
                                      (".param routed_cmp_load = 52.5000f", ".param routed_cmp_load = 0f")])
def test_a_missing_garbled_or_repeated_cmp_load_fails(old, new):
    text = table(bridge_figures(case("flow_delays.log")))
    with pytest.raises(FlowError, match="cmp_load"):
        read_cmp_load(text.replace(old, new))


def test_committed_table_is_complete_and_its_shift_fits_the_bridges():
    text = DELAYS.read_text()
    for process, figures in read_table(text).items():
        assert set(figures) == set(FIGURES) | {"shift"}
        assert clock_shift(figures) == pytest.approx(figures["shift"], abs=1e-3), process
        clock_ahead(figures)
    assert read_cmp_load(text) > 0
