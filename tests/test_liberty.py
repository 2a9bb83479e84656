# ==============================================================================
# test_liberty.py : Liberty arcs and chained delays
# ==============================================================================

import os
import re
from pathlib import Path

import pytest

from satvo.liberty import CORNERS, arc, arcs, bridge_figures, capture_time, chain_delay, lookup, setup

ROOT = Path(__file__).resolve().parent.parent

# delay = 0.1 + slew + 10 * load (ns, pF), transition = 2 * slew + 5 * load on the rise,
# and twice that delay on the fall, so each edge is traced to its own table.
def grid(function):
    slews, loads = (0.01, 0.1, 1.0), (0.001, 0.01, 0.1)
    rows = ", ".join('"' + ", ".join(f"{function(s, c):.6f}" for c in loads) + '"' for s in slews)
    return f'index_1("0.01, 0.1, 1.0"); index_2("0.001, 0.01, 0.1"); values({rows});'


def timing(related, sense, rise, fall, rise_slew, fall_slew, kind="combinational"):
    return f"""
      timing () {{
        related_pin : "{related}";
        timing_sense : "{sense}";
        timing_type : "{kind}";
        cell_rise ("t") {{ {grid(rise)} }}
        cell_fall ("t") {{ {grid(fall)} }}
        rise_transition ("t") {{ {grid(rise_slew)} }}
        fall_transition ("t") {{ {grid(fall_slew)} }}
      }}"""


# The select arcs of the multiplexer are written in both orders, in two cells.
POSITIVE_SELECT = timing("S", "positive_unate", lambda s, c: 0.2 + s, lambda s, c: 0.1 + s, lambda s, c: 0.05, lambda s, c: 0.05)
NEGATIVE_SELECT = timing("S", "negative_unate", lambda s, c: 0.15 + s, lambda s, c: 0.4 + s, lambda s, c: 0.05, lambda s, c: 0.07)

LIBRARY = f"""
library (toy) {{
  cell ("toy__buf") {{
    pin ("A") {{ direction : "input"; }}
    pin ("X") {{
      {timing("EN", "positive_unate", *[lambda s, c: 9.0] * 4)}
      {timing("A", "positive_unate", lambda s, c: 0.1 + s + 10 * c, lambda s, c: 2 * (0.1 + s + 10 * c),
              lambda s, c: 2 * s + 5 * c, lambda s, c: s)}
    }}
  }}
  cell ("toy__inv") {{
    pin ("Y") {{
      {timing("A", "negative_unate", lambda s, c: 0.3 + s, lambda s, c: 0.05 + s, lambda s, c: 0.2, lambda s, c: 0.02)}
    }}
  }}
  cell ("toy__mux") {{
    pin ("X") {{ {POSITIVE_SELECT} {NEGATIVE_SELECT} }}
  }}
  cell ("toy__xum") {{
    pin ("X") {{ {NEGATIVE_SELECT} {POSITIVE_SELECT} }}
  }}
  cell ("toy__nosense") {{
    pin ("X") {{
      timing () {{
        related_pin : "A";
        cell_rise ("t") {{ {grid(lambda s, c: 1.0)} }}
        cell_fall ("t") {{ {grid(lambda s, c: 1.0)} }}
        rise_transition ("t") {{ {grid(lambda s, c: 1.0)} }}
        fall_transition ("t") {{ {grid(lambda s, c: 1.0)} }}
      }}
    }}
  }}
  cell ("toy__dff") {{
    pin ("Q") {{
      {timing("CLK", "non_unate", lambda s, c: 0.5 + s, lambda s, c: 0.6 + s, lambda s, c: 0.1, lambda s, c: 0.03, "rising_edge")}
      {timing("RESET_B", "positive_unate", *[lambda s, c: 7.0] * 4, "clear")}
    }}
    pin ("D") {{
      timing () {{
        related_pin : "CLK";
        timing_type : "hold_rising";
        rise_constraint ("v") {{ {grid(lambda s, c: -1.0)} }}
        fall_constraint ("v") {{ {grid(lambda s, c: -1.0)} }}
      }}
      timing () {{
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint ("v") {{ {grid(lambda s, c: s + 0.5 * c)} }}
        fall_constraint ("v") {{ {grid(lambda s, c: 3 * s)} }}
      }}
    }}
  }}
}}
"""


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def test_lookup_is_exact_on_a_linear_table():
    buffer = arc(LIBRARY, "toy__buf", "X", "A")
    assert lookup(buffer["cell_rise"], 0.05, 0.02) == pytest.approx(0.1 + 0.05 + 0.2)
    assert lookup(buffer["cell_fall"], 0.05, 0.02) == pytest.approx(2 * 0.35)
    # past the last load the table is extended along its edge
    assert lookup(buffer["cell_rise"], 0.1, 0.2) == pytest.approx(0.1 + 0.1 + 2.0)


def test_setup_takes_the_setup_group_and_clock_first():
    figures = setup(LIBRARY, "toy__dff", "D", "CLK", 0.1, 0.01)
    assert figures["rise"] == pytest.approx(0.1 + 0.005)
    assert figures["fall"] == pytest.approx(0.3)
    swapped = setup(LIBRARY, "toy__dff", "D", "CLK", 0.01, 0.1)
    assert swapped["rise"] == pytest.approx(0.01 + 0.05)


# ------------------------------------------------------------------------------
# Chains
# ------------------------------------------------------------------------------

def test_chain_carries_each_edge_and_slew():
    flop = arcs(LIBRARY, "toy__dff", "Q", "CLK")
    buffer = arcs(LIBRARY, "toy__buf", "X", "A")
    delays = chain_delay([(flop, 0.001), (buffer, 0.001), (buffer, 0.01)], 0.02)
    # rise: 0.52, slew 0.1; then 0.1 + 0.1 + 0.01, slew 0.205; then 0.1 + 0.205 + 0.1
    assert delays["rise"] == pytest.approx(0.52 + 0.21 + 0.405)
    # fall: 0.62, slew 0.03; then 2 * (0.1 + 0.03 + 0.01), slew 0.03; then 2 * (0.1 + 0.03 + 0.1)
    assert delays["fall"] == pytest.approx(0.62 + 0.28 + 0.46)


def test_inverting_stage_swaps_the_edges():
    flop = arcs(LIBRARY, "toy__dff", "Q", "CLK")
    inverter = arcs(LIBRARY, "toy__inv", "Y", "A")
    delays = chain_delay([(flop, 0.001), (inverter, 0.001)], 0.02)
    # a rising output follows the falling Q (0.62, slew 0.03), a falling output the rising Q (0.52, slew 0.1)
    assert delays["rise"] == pytest.approx(0.62 + 0.3 + 0.03)
    assert delays["fall"] == pytest.approx(0.52 + 0.05 + 0.1)


@pytest.mark.parametrize("cell", ["toy__mux", "toy__xum"])
def test_select_takes_the_later_of_its_two_arcs_in_either_order(cell):
    flop = arcs(LIBRARY, "toy__dff", "Q", "CLK")
    select = arcs(LIBRARY, cell, "X", "S")
    assert len(select) == 2
    delays = chain_delay([(flop, 0.001), (select, 0.001)], 0.02)
    # rise: Q rise 0.52 + 0.2 + 0.1 = 0.82 against Q fall 0.62 + 0.15 + 0.03 = 0.80
    assert delays["rise"] == pytest.approx(0.82)
    # fall: Q fall 0.62 + 0.1 + 0.03 = 0.75 against Q rise 0.52 + 0.4 + 0.1 = 1.02
    assert delays["fall"] == pytest.approx(1.02)


def test_clock_arc_ignores_the_reset_arc():
    flop = arcs(LIBRARY, "toy__dff", "Q", "CLK")
    assert len(flop) == 1
    assert flop[0]["launch"] == {"rise": ("rise",), "fall": ("rise",)}


def test_chain_without_a_launching_edge_raises():
    inverter = arcs(LIBRARY, "toy__inv", "Y", "A")
    with pytest.raises(ValueError):
        chain_delay([(inverter, 0.001)], 0.02)
    with pytest.raises(ValueError):
        chain_delay([([], 0.001)], 0.02)


# ------------------------------------------------------------------------------
# Capture
# ------------------------------------------------------------------------------

SETUPS = {"rise": 0.01, "fall": 0.03}


def test_capture_through_a_buffer_keeps_each_edge():
    buffer = arc(LIBRARY, "toy__buf", "X", "A")
    times = capture_time(buffer, SETUPS, 0.05, 0.002)
    # rise: 0.1 + 0.05 + 0.02 + 0.01; fall: 2 * (0.1 + 0.05 + 0.02) + 0.03
    assert times["rise"] == pytest.approx(0.18)
    assert times["fall"] == pytest.approx(0.37)


def test_capture_through_an_inverter_takes_the_opposite_edge():
    inverter = arc(LIBRARY, "toy__inv", "Y", "A")
    times = capture_time(inverter, SETUPS, 0.05, 0.002)
    # a rising input falls at the register: 0.05 + 0.05 + 0.03; a falling one rises: 0.3 + 0.05 + 0.01
    assert times["rise"] == pytest.approx(0.13)
    assert times["fall"] == pytest.approx(0.36)


def test_capture_through_a_non_unate_arc_raises():
    with pytest.raises(ValueError):
        capture_time(arc(LIBRARY, "toy__dff", "Q", "CLK"), SETUPS, 0.05, 0.002)


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell, pin, related", [("toy__nand", "X", "A"), ("toy__buf", "Y", "A"), ("toy__buf", "X", "B")])
def test_missing_cell_pin_or_arc_raises(cell, pin, related):
    with pytest.raises(ValueError):
        arc(LIBRARY, cell, pin, related)


def test_arc_without_a_sense_raises():
    with pytest.raises(ValueError):
        arcs(LIBRARY, "toy__nosense", "X", "A")


def test_garbled_table_raises():
    broken = LIBRARY.replace('values("0.120000, ', 'values("', 1)
    assert broken != LIBRARY
    with pytest.raises(ValueError):
        arc(broken, "toy__buf", "X", "A")


# ------------------------------------------------------------------------------
# Bridge table
# ------------------------------------------------------------------------------

def test_bridge_carries_the_liberty_figures_of_each_corner():
    text = (ROOT / "benches" / "controller_bridge.inc").read_text()
    pattern = r"(?m)^\.param\s+(\w+)\s*=\s*\{process < 0 \? (\S+)n : process > 0 \? (\S+)n : (\S+)n\}$"
    params = {name: dict(zip(("ss", "ff", "tt"), map(float, values))) for name, *values in re.findall(pattern, text)}
    figures = {process: bridge_figures(os.environ["PDK_ROOT"], corner) for process, corner in CORNERS.items()}
    assert CORNERS == {"ss": "ss_n40C_1v60", "tt": "tt_025C_1v80", "ff": "ff_100C_1v65"}
    assert set(params) == set(figures["tt"])
    for name, printed in params.items():
        for process, value in printed.items():
            assert value == pytest.approx(figures[process][name], abs=1e-3), (name, process)
