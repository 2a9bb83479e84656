# ==============================================================================
# test_liberty.py : Liberty arcs and chained delays
# ==============================================================================

import pytest

from satvo.liberty import arc, chain_delay, lookup, setup

# delay = 0.1 + slew + 10 * load (ns, pF), transition = 2 * slew + 5 * load on the rise,
# and twice that delay on the fall, so each edge is traced to its own table.
def grid(function):
    slews, loads = (0.01, 0.1, 1.0), (0.001, 0.01, 0.1)
    rows = ", ".join('"' + ", ".join(f"{function(s, c):.6f}" for c in loads) + '"' for s in slews)
    return f'index_1("0.01, 0.1, 1.0"); index_2("0.001, 0.01, 0.1"); values({rows});'


LIBRARY = f"""
library (toy) {{
  cell ("toy__buf") {{
    pin ("A") {{ direction : "input"; }}
    pin ("X") {{
      timing () {{
        related_pin : "EN";
        cell_rise ("t") {{ {grid(lambda s, c: 9.0)} }}
        cell_fall ("t") {{ {grid(lambda s, c: 9.0)} }}
        rise_transition ("t") {{ {grid(lambda s, c: 9.0)} }}
        fall_transition ("t") {{ {grid(lambda s, c: 9.0)} }}
      }}
      timing () {{
        related_pin : "A";
        cell_rise ("t") {{ {grid(lambda s, c: 0.1 + s + 10 * c)} }}
        cell_fall ("t") {{ {grid(lambda s, c: 2 * (0.1 + s + 10 * c))} }}
        rise_transition ("t") {{ {grid(lambda s, c: 2 * s + 5 * c)} }}
        fall_transition ("t") {{ {grid(lambda s, c: s)} }}
      }}
    }}
  }}
  cell ("toy__dff") {{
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


def test_lookup_is_exact_on_a_linear_table():
    buffer = arc(LIBRARY, "toy__buf", "X", "A")
    assert lookup(buffer["cell_rise"], 0.05, 0.02) == pytest.approx(0.1 + 0.05 + 0.2)
    assert lookup(buffer["cell_fall"], 0.05, 0.02) == pytest.approx(2 * 0.35)
    # past the last load the table is extended along its edge
    assert lookup(buffer["cell_rise"], 0.1, 0.2) == pytest.approx(0.1 + 0.1 + 2.0)


def test_chain_carries_each_edge_and_slew():
    buffer = arc(LIBRARY, "toy__buf", "X", "A")
    delays = chain_delay([(buffer, 0.001), (buffer, 0.01)], 0.02)
    # rise: 0.13, slew 0.045; then 0.1 + 0.045 + 0.1
    assert delays["rise"] == pytest.approx(0.13 + 0.245)
    # fall: 0.26, slew 0.02; then 2 * (0.1 + 0.02 + 0.1)
    assert delays["fall"] == pytest.approx(0.26 + 0.44)


def test_setup_takes_the_setup_group_and_clock_first():
    figures = setup(LIBRARY, "toy__dff", "D", "CLK", 0.1, 0.01)
    assert figures["rise"] == pytest.approx(0.1 + 0.005)
    assert figures["fall"] == pytest.approx(0.3)
    swapped = setup(LIBRARY, "toy__dff", "D", "CLK", 0.01, 0.1)
    assert swapped["rise"] == pytest.approx(0.01 + 0.05)


@pytest.mark.parametrize("cell, pin, related", [("toy__inv", "X", "A"), ("toy__buf", "Y", "A"), ("toy__buf", "X", "B")])
def test_missing_cell_pin_or_arc_raises(cell, pin, related):
    with pytest.raises(ValueError):
        arc(LIBRARY, cell, pin, related)


def test_garbled_table_raises():
    broken = LIBRARY.replace('values("0.120000, ', 'values("', 1)
    assert broken != LIBRARY
    with pytest.raises(ValueError):
        arc(broken, "toy__buf", "X", "A")
