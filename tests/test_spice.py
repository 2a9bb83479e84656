# ==============================================================================
# test_spice.py : netlist joining and output reading
# ==============================================================================

import pytest

from satvo.spice import SimulationError, read_values, subcircuit_ports, without_subcircuits

NETLIST = """** sch_path: comparator.sch
.subckt comparator VDD VSS CLK INP INN
+ OUTP OUTN
x1 VDD VSS CLK INP INN a b preamp
.ends
.subckt preamp VDD VSS CLK INP INN OUTP OUTN
m1 OUTP INP tail VSS nfet
.ends
"""


def test_subcircuits_are_dropped_by_name():
    text = without_subcircuits(NETLIST, ["PREAMP"])
    assert ".subckt preamp" not in text
    assert "x1 VDD VSS CLK INP INN a b preamp" in text
    assert text.count(".ends") == 1


def test_unclosed_subcircuit_raises():
    with pytest.raises(ValueError):
        without_subcircuits(".subckt preamp a b\nm1 a b c d nfet\n", ["preamp"])


def test_ports_join_continuation_lines():
    assert subcircuit_ports(NETLIST, "comparator") == ["VDD", "VSS", "CLK", "INP", "INN", "OUTP", "OUTN"]
    with pytest.raises(ValueError):
        subcircuit_ports(NETLIST, "latch")


def test_values_are_read_once_each():
    text = "Note: something\ncode_3            =  1.79e+00\nsupply = -2.5e-05 from= 1e-07 to= 9e-07\n"
    assert read_values(text, ["code_3", "supply"]) == {"code_3": 1.79, "supply": -2.5e-05}


@pytest.mark.parametrize("text", ["supply = 1\n", "supply = nan\ncode_3 = 1\n", "code_3 = 1\ncode_3 = 2\nsupply = 1\n",
                                  "code_3 = failed\nsupply = 1\n"])
def test_missing_or_garbled_values_raise(text):
    with pytest.raises(SimulationError):
        read_values(text, ["code_3", "supply"])
