# ==============================================================================
# test_erf_fit.py : erf fit on synthetic decisions
# ==============================================================================

import math

import numpy as np
import pytest

from satvo.erf_fit import FallingError, FitError, fit


def counts(offset, sigma, inputs, trials, seed):
    rng = np.random.default_rng(seed)
    probability = np.array([0.5 * math.erfc(-(value - offset) / (sigma * math.sqrt(2))) for value in inputs])
    return rng.binomial(trials, probability)


INPUTS = np.linspace(-2e-3, 3e-3, 41)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset, sigma", [(0.7e-3, 0.4e-3), (-1.2e-3, 0.2e-3), (1.5e-3, 0.8e-3)])
def test_offset_and_sigma_come_back(offset, sigma):
    ones = counts(offset, sigma, INPUTS, 200, seed=11)
    result = fit(INPUTS, ones, [200] * INPUTS.size)
    assert result.offset == pytest.approx(offset, abs=0.03e-3)
    assert result.sigma == pytest.approx(sigma, rel=0.08)
    assert abs(result.offset - offset) < 4 * result.offset_error
    assert abs(result.sigma - sigma) < 4 * result.sigma_error


def test_runs_of_sixteen():
    ones = counts(0.5e-3, 0.3e-3, INPUTS, 16, seed=4)
    result = fit(INPUTS, ones, [16] * INPUTS.size)
    assert result.offset == pytest.approx(0.5e-3, abs=0.1e-3)
    assert result.sigma == pytest.approx(0.3e-3, rel=0.3)


def test_exact_probabilities_give_exact_figures():
    # expected counts at large trials, so the maximum lies on the true curve
    trials = np.full(INPUTS.size, 1e6)
    ones = np.round(trials * [0.5 * math.erfc(-(value - 0.4e-3) / (0.5e-3 * math.sqrt(2))) for value in INPUTS])
    result = fit(INPUTS, ones, trials)
    assert result.offset == pytest.approx(0.4e-3, abs=1e-7)
    assert result.sigma == pytest.approx(0.5e-3, rel=1e-3)


def test_point_order_does_not_matter():
    ones = counts(0.7e-3, 0.4e-3, INPUTS, 50, seed=2)
    forward = fit(INPUTS, ones, [50] * INPUTS.size)
    backward = fit(INPUTS[::-1], ones[::-1], [50] * INPUTS.size)
    assert forward.offset == pytest.approx(backward.offset, rel=1e-9)
    assert forward.sigma == pytest.approx(backward.sigma, rel=1e-9)


# ------------------------------------------------------------------------------
# Flipped sign
# ------------------------------------------------------------------------------

def test_falling_probability_is_reported():
    ones = counts(0.7e-3, 0.4e-3, INPUTS, 50, seed=3)
    with pytest.raises(FallingError, match="falls"):
        fit(-INPUTS, ones, [50] * INPUTS.size)
    with pytest.raises(FallingError):
        fit(INPUTS, 50 - ones, [50] * INPUTS.size)


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("inputs, ones, trials", [
    ([0.0, 1e-3, 2e-3], [1, 5], [10, 10, 10]),
    ([0.0, 1e-3, 2e-3], [1, 12, 10], [10, 10, 10]),
    ([0.0, 1e-3, 2e-3], [1, -1, 10], [10, 10, 10]),
    ([0.0, float("nan"), 2e-3], [1, 5, 10], [10, 10, 10]),
    ([0.0, 1e-3, 2e-3], [1, 5.5, 10], [10, 10, 10]),
    ([0.0, 1e-3, 2e-3], [0, 0, 0], [10, 0, 10]),
    ([1e-3], [5], [10]),
    ([1e-3, 1e-3], [3, 5], [10, 10]),
    ([0.0, 1e-3, 2e-3], [10, 10, 10], [10, 10, 10]),
    ([0.0, 1e-3, 2e-3], [0, 0, 0], [10, 10, 10]),
    ([], [], []),
])
def test_garbled_input_raises(inputs, ones, trials):
    with pytest.raises(FitError):
        fit(inputs, ones, trials)


def test_unresolved_step_raises():
    with pytest.raises(FitError, match="not resolved"):
        fit(INPUTS, (INPUTS > 0.5e-3) * 16, [16] * INPUTS.size)
    with pytest.raises(FallingError):
        fit(INPUTS, (INPUTS < 0.5e-3) * 16, [16] * INPUTS.size)
