# ==============================================================================
# test_model.py : model entry points against known answers
# ==============================================================================

from dataclasses import replace
from pathlib import Path

import pytest

from satvo import dc, model
from satvo.controller import ideal_trim
from satvo.parameters import load

TYPICAL = load(Path(__file__).resolve().parent / "cases" / "model_typical.json")


# ------------------------------------------------------------------------------
# SNDR
# ------------------------------------------------------------------------------

def test_typical_sndr_clears_the_limit():
    assert 59 < model.sndr_db(TYPICAL, 1) < 61.6


def test_halved_bit_7_fails():
    weights = list(TYPICAL.weights)
    weights[7] /= 2
    assert model.sndr_db(replace(TYPICAL, weights=tuple(weights)), 1) < 40


def test_comparator_noise_lowers_sndr():
    # 753 mV rms of tone over 1 mV of noise and 0.64 mV of quantization gives 56.0 dB
    assert 55.3 < model.sndr_db(replace(TYPICAL, noise=1e-3), 1) < 56.8


def test_sndr_repeats_with_its_seed():
    assert model.sndr_db(TYPICAL, 5) == model.sndr_db(TYPICAL, 5)


# ------------------------------------------------------------------------------
# DC codes
# ------------------------------------------------------------------------------

def test_dc_codes_follow_the_gain():
    inputs = dc.spread_inputs(TYPICAL.vref)
    codes, trim = model.convert(TYPICAL, inputs, 3)
    lsb = model.full_scale(TYPICAL) / 512
    residual = TYPICAL.trip32 + (trim - 32) * TYPICAL.trim_step
    for volts, code in zip(inputs, codes):
        assert abs(code - ((volts - residual) / lsb + 511.5)) <= 1
    assert codes == sorted(codes) and codes[0] < 100 and codes[-1] > 900


@pytest.mark.parametrize("trip32", [2.6e-3, -7.3e-3, 0.2e-3, -0.2e-3, 30e-3, -30e-3])
@pytest.mark.parametrize("runlen", [1, 16])
def test_noise_free_search_ends_at_the_ideal_code(trip32, runlen):
    quiet = replace(TYPICAL, trip32=trip32, noise=0.0)
    _, trim = model.convert(quiet, [0.0], 1, runlen)
    assert trim == ideal_trim(TYPICAL.trim_step / 2 - trip32, TYPICAL.trim_step)


def test_runs_of_sixteen_trim_closer_under_noise():
    noisy = replace(TYPICAL, noise=1e-3, trip32=0.3e-3)
    errors = {}
    for runlen in (1, 16):
        residuals = []
        for seed in range(40):
            _, trim = model.convert(noisy, [0.0], seed, runlen)
            residuals.append((noisy.trip32 + (trim - 32) * noisy.trim_step) ** 2)
        errors[runlen] = (sum(residuals) / len(residuals)) ** 0.5
    assert errors[16] < 0.7 * errors[1]


def test_convert_refuses_an_odd_run_length():
    with pytest.raises(ValueError):
        model.convert(TYPICAL, [0.0], 1, runlen=8)


def test_quiet_conversion_ignores_its_seed():
    noisy = replace(TYPICAL, noise=2e-3)
    inputs = dc.spread_inputs(TYPICAL.vref)
    assert model.convert(noisy, inputs, 1, noise=False) == model.convert(noisy, inputs, 2, noise=False)
    assert model.convert(noisy, inputs, 1) != model.convert(noisy, inputs, 2)
