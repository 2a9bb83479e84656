# ==============================================================================
# test_interface.py : gate-level sweep of late decisions
# ==============================================================================

import pytest

from satvo import interface
from satvo.interface import InterfaceError

SDF = """(DELAYFILE
 (SDFVERSION "3.0")
 (VOLTAGE 1.600::1.600)
 (TEMPERATURE -40.000::-40.000)
 (CELL
  (CELLTYPE "controller")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT cmp decision/D (0.002:0.002:0.002) (0.001:0.001:0.001))
    (INTERCONNECT up0/Q up[0] (0.000:0.000:0.000) (0.000:0.000:0.000))
    (INTERCONNECT up6/Q _210_/A (0.001:0.001:0.001) (0.001:0.001:0.001))
   )
  )
 )
)
"""

LIBRARY = """
primitive sky130_fd_sc_hd__udp_inv (Y, A);
  output Y; input A;
  table 0 : 1; 1 : 0; endtable
endprimitive

module sky130_fd_sc_hd__inv_1 (Y, A);
  output Y; input A;
  sky130_fd_sc_hd__udp_inv u0 (Y, A);
endmodule

module sky130_fd_sc_hd__buf_1 (X, A);
  output X; input A;
  buf b0 (X, A);
endmodule
"""


def report(errors, steps=2, done=True):
    """Sweep output with the given |error| at each point, cases in the planned order."""
    lines = []
    for point, error in enumerate(errors):
        bit, quarters = interface.CASES[point // steps]
        code = interface.ideal_code(quarters) + error
        lines.append(f"point {point} bit {bit} input {quarters} late {1500 + 20 * (point % steps)} code {code}")
    if done:
        lines.append("sweep done")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# SDF and cells
# ------------------------------------------------------------------------------

def test_zero_wires_and_conditions_are_dropped():
    text = interface.for_icarus(SDF)
    assert "cmp decision/D" in text
    assert "up0/Q" not in text and "up6/Q" not in text
    assert "VOLTAGE" not in text and "TEMPERATURE" not in text


def test_garbled_wire_delay_fails():
    with pytest.raises(InterfaceError):
        interface.for_icarus("(INTERCONNECT a/Q b/A 0.1)\n")


def test_cells_bring_what_they_use():
    text = interface.cell_modules("sky130_fd_sc_hd__inv_1 _1_ (.Y(a), .A(b));\n", LIBRARY)
    assert "module sky130_fd_sc_hd__inv_1" in text
    assert "primitive sky130_fd_sc_hd__udp_inv" in text
    assert "sky130_fd_sc_hd__buf_1" not in text


def test_unknown_cell_fails():
    with pytest.raises(InterfaceError):
        interface.cell_modules("sky130_fd_sc_hd__nand9_1 _1_ (.Y(a));\n", LIBRARY)


def test_netlist_without_cells_fails():
    with pytest.raises(InterfaceError):
        interface.cell_modules("assign a = b;\n", LIBRARY)


# ------------------------------------------------------------------------------
# Sweep and codes
# ------------------------------------------------------------------------------

def test_sweep_reaches_both_sides_of_the_window():
    first, step, steps = interface.sweep(2.4)
    assert (first, step) == (1400, 20)
    assert first + step * (steps - 1) == 3400


def test_sweep_starts_after_the_fast_decisions():
    first, _, _ = interface.sweep(1.5)
    assert first > interface.FAST * 1000


def test_ideal_code_of_each_sense():
    assert interface.ideal_code(1) == 512
    assert interface.ideal_code(-1) == 511
    assert interface.ideal_code(129) == 544
    assert interface.ideal_code(127) == 543


def test_worst_error_in_either_order():
    assert interface.worst_error(report([0, 1, 0, 511, 0, 0, 1, 0]), 2) == 511
    assert interface.worst_error(report([511, 0, 1, 0, 0, 0, 0, 31]), 2) == 511
    assert interface.worst_error(report([0, 1, 1, 0, 0, 0, 1, 0]), 2) == 1


def test_negative_errors_count():
    text = report([0] * 8).replace("input -1 late 1500 code 511", "input -1 late 1500 code 255")
    assert interface.worst_error(text, 2) == 256


def test_missing_point_fails():
    text = "\n".join(line for line in report([0] * 8).splitlines() if not line.startswith("point 3 "))
    with pytest.raises(InterfaceError):
        interface.worst_error(text, 2)


def test_repeated_point_fails():
    text = report([0] * 8)
    with pytest.raises(InterfaceError):
        interface.worst_error(text + text.splitlines()[0] + "\n", 2)


def test_wrong_case_fails():
    text = report([0] * 8).replace("point 0 bit 9 input 1 ", "point 0 bit 5 input 1 ")
    with pytest.raises(InterfaceError):
        interface.worst_error(text, 2)


def test_garbled_line_fails():
    with pytest.raises(InterfaceError):
        interface.worst_error(report([0] * 8) + "point 9 bit nine\n", 2)


def test_unfinished_sweep_fails():
    with pytest.raises(InterfaceError):
        interface.worst_error(report([0] * 8, done=False), 2)


# ------------------------------------------------------------------------------
# Pulses at the DAC pins
# ------------------------------------------------------------------------------

def applied(conversion, code, widths=None):
    """One pulse of the right sense on each DAC bit of a conversion, as a sound controller makes them."""
    widths = widths or {}
    lines = [f"conversion {conversion} code {code}"]
    for bit in range(9):
        pin = "up" if code >> (bit + 1) & 1 else "dn"
        lines.append(f"pulse {pin} bit {bit} conversion {conversion} edge {9 - bit} start {1000 * (9 - bit)} "
                     f"width {widths.get(bit, 6000)}")
    return lines


def sweep_text(*extra, codes=((0, 700), (1, 300))):
    lines = []
    for conversion, code in codes:
        lines += applied(conversion, code)
    return "\n".join(lines + list(extra) + ["sweep done"]) + "\n"


def test_sound_sweep_has_no_wrong_pulse():
    assert interface.widest_wrong(sweep_text()) == (0, [])


def test_dn_pulse_on_a_bit_decided_one_is_wrong_and_read_in_nanoseconds():
    # 700 = 0b1010111100: DAC bit 8 (code bit 9) is one
    widest, wrong = interface.widest_wrong(sweep_text("pulse dn bit 8 conversion 0 edge 1 start 50 width 340"))
    assert widest == pytest.approx(0.340)
    assert [(pulse["pin"], pulse["bit"]) for pulse in wrong] == [("dn", 8)]


def test_up_pulse_on_a_bit_decided_zero_is_wrong():
    # 300 = 0b0100101100: DAC bit 0 (code bit 1) is zero
    widest, _ = interface.widest_wrong(sweep_text("pulse up bit 0 conversion 1 edge 9 start 50 width 40"))
    assert widest == pytest.approx(0.040)


@pytest.mark.parametrize("first, second", [(120, 45), (45, 120)])
def test_widest_of_unequal_wrong_pulses_in_either_order(first, second):
    widest, wrong = interface.widest_wrong(sweep_text(f"pulse dn bit 8 conversion 0 edge 1 start 50 width {first}",
                                                     f"pulse up bit 0 conversion 1 edge 9 start 50 width {second}"))
    assert widest == pytest.approx(0.120)
    assert len(wrong) == 2


def test_second_pulse_of_the_right_sense_is_wrong():
    # the narrower of two DN pulses on a bit decided zero is a dropout
    widest, _ = interface.widest_wrong(sweep_text("pulse dn bit 0 conversion 0 edge 9 start 50 width 70"))
    assert widest == pytest.approx(0.070)


def test_pulse_outside_any_coded_conversion_is_wrong_however_long():
    widest, _ = interface.widest_wrong(sweep_text("pulse dn bit 3 conversion -1 edge 2 start 50 width 1600"))
    assert widest == pytest.approx(1.600)


def test_bit_applied_against_its_code_is_a_wrong_pulse():
    # code 700 records DAC bit 8 as one, but DN drove it for the rest of the conversion
    lines = [line for line in applied(0, 700) if "bit 8 " not in line]
    lines.append("pulse dn bit 8 conversion 0 edge 1 start 50 width 5900")
    widest, wrong = interface.widest_wrong("\n".join(lines) + "\n")
    assert widest == pytest.approx(5.9)
    assert [(pulse["pin"], pulse["bit"]) for pulse in wrong] == [("dn", 8)]


def test_bit_never_driven_fails():
    lines = applied(0, 700)
    lines = [line for line in lines if "bit 4 " not in line]
    with pytest.raises(InterfaceError):
        interface.widest_wrong("\n".join(lines) + "\n")


@pytest.mark.parametrize("text", ["sweep done\n",
                                  "conversion 0 code 700\nconversion 0 code 700\n",
                                  "conversion 0 code seven\n",
                                  "conversion 0 code 700\npulse dn bit 8 conversion 0 width 340\n"])
def test_missing_repeated_or_garbled_report_fails(text):
    with pytest.raises(InterfaceError):
        interface.widest_wrong(text)


# ------------------------------------------------------------------------------
# Setup and wire delays carried into the netlist
# ------------------------------------------------------------------------------

TIMED = """ (CELL
  (CELLTYPE "sky130_fd_sc_hd__dfrtp_1")
  (INSTANCE dn\\[0\\]\\$_DFF_PN0_)
  (TIMINGCHECK
    (SETUP (posedge D) (posedge CLK) (0.104:0.111:0.118))
    (SETUP (negedge D) (posedge CLK) (0.316:0.323:0.330))
  )
 )
"""

NETLIST = """module controller (clk, cmp, q);
 input clk;
 input cmp;
 output q;
 sky130_fd_sc_hd__dfrtp_1 \\dn[0]$_DFF_PN0_  (.D(cmp),
    .Q(q),
    .CLK(clk));
endmodule
"""


def test_setup_times_take_the_slow_value_of_each_edge():
    assert interface.setup_times(TIMED) == {("dn[0]$_DFF_PN0_", "D"): (0.118, 0.330)}


def test_every_triple_becomes_its_slow_value_for_icarus():
    text = interface.for_icarus(TIMED)
    assert "(0.118:0.118:0.118)" in text and "(0.330:0.330:0.330)" in text
    assert "0.104" not in text and "0.111" not in text


def test_garbled_triple_fails():
    with pytest.raises(InterfaceError):
        interface.slow("0.1:0.2")


@pytest.mark.parametrize("old, new", [("(0.104:0.111:0.118)", "(-0.1:-0.1:-0.1)"),
                                      ("    (SETUP (negedge D) (posedge CLK) (0.316:0.323:0.330))\n", "")])
def test_negative_or_one_sided_setup_fails(old, new):
    with pytest.raises(InterfaceError):
        interface.setup_times(TIMED.replace(old, new))


def test_setup_becomes_a_rise_and_fall_delay_ahead_of_the_pin():
    text = interface.with_setup(NETLIST, {("dn[0]$_DFF_PN0_", "D"): (0.113, 0.325)})
    assert ".D(\\setup_dn[0]$_DFF_PN0__D )" in text
    assert "assign #(0.1130, 0.3250) \\setup_dn[0]$_DFF_PN0__D  = cmp ;" in text
    assert text.index("wire \\setup_dn[0]") < text.index("sky130_fd_sc_hd__dfrtp_1")


def test_setup_on_a_pin_that_is_not_there_fails():
    with pytest.raises(InterfaceError):
        interface.with_setup(NETLIST, {("up[0]$_DFF_PN0_", "D"): (0.1, 0.3)})


def test_wire_delays_are_read_per_pin():
    wires = interface.wire_delays(SDF)
    assert wires[("decision", "D")] == pytest.approx((0.002, 0.001))


def test_dots_in_escaped_names_become_underscores():
    assert interface.flat_names("sky130_fd_sc_hd__dlclkp_1 \\dac_bit[0].gate  (.GATE(a));") == \
        "sky130_fd_sc_hd__dlclkp_1 \\dac_bit[0]_gate  (.GATE(a));"
