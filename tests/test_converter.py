# ==============================================================================
# test_converter.py : schedule and figures of the converter bench
# ==============================================================================

import pytest

from satvo import converter, dc
from satvo.spice import SimulationError

VDD, VREF = 1.8, 1.2


def printed(codes, trim=31, supply=-64e-6, reference=-12e-12, cal_done_delay=0.6e-9, drop=None):
    lines = [f"cal_done_at = {converter.edge(converter.RELEASE + converter.CAL) + cal_done_delay:.6e}",
             f"supply_avg = {supply:.6e}", f"ref_integral = {reference:.6e}"]
    lines += [f"trim_{bit} = {VDD * (trim >> bit & 1):.4e}" for bit in range(converter.TRIM)]
    for index, code in enumerate(codes):
        lines += [f"code{index}_{bit} = {VDD * (code >> bit & 1):.4e}" for bit in range(converter.BITS)]
    return "\n".join(line for line in lines if not drop or not line.startswith(drop + " "))


# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------

def test_each_input_settles_before_its_own_sampling():
    inputs = dc.spread_inputs(VREF)
    pin_p, pin_n = converter.stimulus(inputs, 0.9)
    times = [float(word[:-1]) * 1e-9 for word in pin_p.split()[0::2]]
    for index in range(1, len(inputs)):
        change = times[2 * index]
        assert converter.conversion_start(converter.SETTLE + index - 1) < change
        assert change + 1e-9 < converter.conversion_start(converter.SETTLE + index)


def test_inputs_move_away_from_clock_edges():
    pin_p, _ = converter.stimulus(dc.spread_inputs(VREF), 0.9)
    times = [float(word[:-1]) * 1e-9 for word in pin_p.split()[2::2]]
    assert len(times) == 14
    for time in times:
        phase = (time - converter.edge(0)) % (converter.PERIOD / 2)
        assert 0.5e-9 < phase < converter.PERIOD / 2 - 0.5e-9


def test_pins_carry_half_the_input_each_way():
    pin_p, pin_n = converter.stimulus([0.4, -0.2], 0.9)
    assert pin_p.split()[1] == "1.100000" and pin_n.split()[1] == "0.700000"
    assert pin_p.split()[-1] == "0.800000" and pin_n.split()[-1] == "1.000000"


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_figures_from_printed_values():
    inputs = dc.spread_inputs(VREF)
    ideal = [round(dc.ideal_position(vin, VREF)) for vin in inputs]
    codes, values = converter.figures(printed(ideal, trim=37), inputs, VDD, VREF)
    assert codes == ideal
    assert values["trim_code"] == 37
    assert values["dc_error_lsb"] == pytest.approx(0, abs=1e-9)
    assert values["supply_current_ua"] == pytest.approx(64)
    assert values["ref_charge_pc"] == pytest.approx(12 / len(inputs))


@pytest.mark.parametrize("shift", [2, -2])
def test_offset_is_printed_as_a_magnitude_and_signed(shift):
    inputs = dc.spread_inputs(VREF)
    shifted = [round(dc.ideal_position(vin, VREF)) + shift for vin in inputs]
    _, values = converter.figures(printed(shifted), inputs, VDD, VREF)
    assert values["offset_lsb"] == pytest.approx(2, abs=1e-6)
    assert values["offset_signed_lsb"] == pytest.approx(shift, abs=1e-6)
    assert values["dc_error_lsb"] > 1.5


def test_codes_read_msb_first():
    inputs = dc.spread_inputs(VREF)
    ideal = [round(dc.ideal_position(vin, VREF)) for vin in inputs]
    ideal[0] = 0b1000000001
    codes, _ = converter.figures(printed(ideal), inputs, VDD, VREF)
    assert codes[0] == 513


@pytest.mark.parametrize("delay", [-0.5e-9, 3e-9])
def test_calibration_off_schedule_fails(delay):
    inputs = dc.spread_inputs(VREF)
    ideal = [round(dc.ideal_position(vin, VREF)) for vin in inputs]
    with pytest.raises(SimulationError):
        converter.figures(printed(ideal, cal_done_delay=delay), inputs, VDD, VREF)


def test_missing_bit_or_undecided_level_fails():
    inputs = dc.spread_inputs(VREF)
    ideal = [round(dc.ideal_position(vin, VREF)) for vin in inputs]
    with pytest.raises(SimulationError):
        converter.figures(printed(ideal, drop="code3_4"), inputs, VDD, VREF)
    text = "\n".join("code2_0 = 9.0000e-01" if line.startswith("code2_0 ") else line for line in printed(ideal).split("\n"))
    with pytest.raises(ValueError):
        converter.figures(text, inputs, VDD, VREF)


def test_calibration_deck_takes_the_corner_last():
    text = converter.calibration_deck("header.spice", "cells.spice", 1.7, 0.8, 1.2, -1)
    lines = text.splitlines()
    assert lines[1:3] == [".include header.spice", ".include cells.spice"]
    assert ".include levels.spice" in lines
    assert not any("comparator.spice" in line for line in lines)
    assert lines[-2:] == [".param vdd=1.7 vref=1.2 vcm=0.8 code_only=1 process=-1", ".end"]
    assert lines.count(".end") == 1


def test_calibration_deck_stops_after_the_sign_search():
    text = converter.calibration_deck("header.spice", "cells.spice", 1.7, 0.8, 1.2, 0)
    assert ".param    code_only = 0" in text
    stop = text.index("if stop_at_code = 1\n  quit 0")
    assert text.index('echo "trim_code = $&final"') < stop < text.index("let job_code = vector(8)")

    # one sign search, at the corner's common mode, when the code alone is asked for
    passes = text.index("let passes = 1\nif stop_at_code = 0 & cross_modes = 1\n  let passes = 3")
    assert passes < text.index("while pass < passes") < stop
