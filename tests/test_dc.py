# ==============================================================================
# test_dc.py : code error and gain fit of the converter bench
# ==============================================================================

import pytest

from satvo.dc import code_from_bits, dc_figures, ideal_position, logic_level, lsb, model_error, offset_fit, spread_inputs

VREF = 1.2


def ideal_codes(inputs, gain=1.0):
    return [round(gain * (ideal_position(vin, VREF) - 511.5) + 511.5) for vin in inputs]


# ------------------------------------------------------------------------------
# Transfer
# ------------------------------------------------------------------------------

def test_lsb_and_zero_input():
    assert lsb(VREF) == pytest.approx(2.34375e-3)
    assert ideal_position(0.5 * lsb(VREF), VREF) == pytest.approx(512)
    assert ideal_position(-0.5 * lsb(VREF), VREF) == pytest.approx(511)


def test_inputs_sit_on_code_centres_within_span():
    inputs = spread_inputs(VREF)
    assert len(inputs) == 8
    assert max(abs(vin) for vin in inputs) <= 1.05
    assert inputs == sorted(inputs)
    assert inputs[0] == pytest.approx(-inputs[-1])
    assert [ideal_position(vin, VREF) % 1 for vin in inputs] == pytest.approx([0] * 8)


# ------------------------------------------------------------------------------
# Gain and error
# ------------------------------------------------------------------------------

def test_ideal_codes_have_no_error():
    inputs = spread_inputs(VREF)
    figures = dc_figures(inputs, ideal_codes(inputs), VREF)
    assert figures["gain_error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["dc_error_lsb"] == pytest.approx(0, abs=1e-9)


def test_gain_loss_is_divided_out():
    inputs = spread_inputs(VREF)
    figures = dc_figures(inputs, ideal_codes(inputs, gain=0.95), VREF)
    assert figures["gain_error_pct"] == pytest.approx(-5, abs=0.1)
    assert figures["dc_error_lsb"] < 0.6


def test_offset_stays_in_the_error_with_its_sign():
    inputs = spread_inputs(VREF)
    high = dc_figures(inputs, [code + 3 for code in ideal_codes(inputs)], VREF)
    low = dc_figures(inputs, [code - 3 for code in ideal_codes(inputs)], VREF)
    assert 2.5 < high["dc_error_lsb"] < 3.5
    assert 2.5 < low["dc_error_lsb"] < 3.5
    assert high["errors"][4] > 0 > low["errors"][4]


@pytest.mark.parametrize("where", [1, 6])
def test_worst_error_is_found_in_either_order(where):
    inputs = spread_inputs(VREF)
    codes = ideal_codes(inputs)
    codes[where] += 4
    codes[7 - where] += 2
    figures = dc_figures(inputs, codes, VREF)
    assert figures["worst_input"] == where
    assert figures["dc_error_lsb"] == pytest.approx(4, abs=0.3)


def test_bad_inputs_raise():
    inputs = spread_inputs(VREF)
    with pytest.raises(ValueError):
        dc_figures(inputs, ideal_codes(inputs)[:-1], VREF)
    with pytest.raises(ValueError):
        dc_figures([0.0, 0.0], [512, 512], VREF)
    with pytest.raises(ValueError):
        dc_figures(inputs, [1024] + ideal_codes(inputs)[1:], VREF)


# ------------------------------------------------------------------------------
# Offset
# ------------------------------------------------------------------------------

def test_offset_fit_of_ideal_codes_is_zero():
    inputs = spread_inputs(VREF)
    fit = offset_fit(inputs, ideal_codes(inputs), VREF)
    assert fit["offset_lsb"] == pytest.approx(0, abs=1e-9)
    assert fit["gain"] == pytest.approx(1, abs=1e-9)


@pytest.mark.parametrize("shift", [3, -2])
def test_offset_fit_returns_the_shift_with_its_sign(shift):
    inputs = spread_inputs(VREF)
    fit = offset_fit(inputs, [code + shift for code in ideal_codes(inputs, gain=0.95)], VREF)
    assert fit["offset_lsb"] == pytest.approx(shift, abs=0.05)
    assert fit["gain"] == pytest.approx(0.95, abs=1e-3)


def test_offset_fit_keeps_the_offset_out_of_the_gain():
    inputs = spread_inputs(VREF)
    codes = [code + 1 for code in ideal_codes(inputs)]
    assert offset_fit(inputs, codes, VREF)["gain"] == pytest.approx(1, abs=1e-9)
    assert offset_fit(inputs[::-1], codes[::-1], VREF)["offset_lsb"] == pytest.approx(1, abs=1e-9)


def test_offset_fit_rejects_bad_inputs():
    inputs = spread_inputs(VREF)
    codes = ideal_codes(inputs)
    with pytest.raises(ValueError):
        offset_fit(inputs, codes[:-1], VREF)
    with pytest.raises(ValueError):
        offset_fit([0.1, 0.1], [554, 554], VREF)
    with pytest.raises(ValueError):
        offset_fit(inputs, [-1] + codes[1:], VREF)
    with pytest.raises(ValueError):
        offset_fit([float("nan")] + inputs[1:], codes, VREF)
    with pytest.raises(ValueError):
        offset_fit(inputs, [512.5] + codes[1:], VREF)


# ------------------------------------------------------------------------------
# Bits
# ------------------------------------------------------------------------------

def test_code_from_bits_is_msb_first():
    assert code_from_bits([1, 0, 0, 0, 0, 0, 0, 0, 0, 0]) == 512
    assert code_from_bits([0, 0, 0, 0, 0, 0, 0, 0, 0, 1]) == 1
    with pytest.raises(ValueError):
        code_from_bits([1, 0, 0])
    with pytest.raises(ValueError):
        code_from_bits([2] + [0] * 9)


def test_logic_levels():
    assert logic_level(1.75, 1.8) == 1
    assert logic_level(0.05, 1.8) == 0
    with pytest.raises(ValueError):
        logic_level(0.9, 1.8)
    with pytest.raises(ValueError):
        logic_level(float("nan"), 1.8)


# ------------------------------------------------------------------------------
# Model against transistors
# ------------------------------------------------------------------------------

def test_model_error_is_the_largest_difference_either_way():
    transistors = [62, 190, 318, 446, 577, 705, 833, 961]
    model = [62, 191, 318, 446, 577, 703, 833, 961]
    assert model_error(transistors, model) == 2
    assert model_error(model, transistors) == 2
    assert model_error(transistors[::-1], model[::-1]) == 2


def test_model_error_needs_a_code_for_every_input():
    with pytest.raises(ValueError):
        model_error([62, 190], [62])
    with pytest.raises(ValueError):
        model_error([], [])
