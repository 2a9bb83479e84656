# ==============================================================================
# erf_fit.py : comparator offset and noise from decision counts
# ==============================================================================

import math
from dataclasses import dataclass

import numpy as np

ITERATIONS = 100
TOLERANCE  = 1e-10


class FitError(ValueError):
    pass


class FallingError(FitError):
    """P(high) falls as the input rises, so the outputs are taken in the wrong sense."""


@dataclass(frozen=True)
class Fit:
    offset:        float       # input at P(high) = 0.5
    sigma:         float       # rms noise, input-referred
    offset_error:  float       # standard errors from the Fisher information
    sigma_error:   float


def _probabilities(slope_terms):
    """Upper and lower tails of the normal distribution, each accurate far from the middle."""
    high = np.array([0.5 * math.erfc(-value / math.sqrt(2)) for value in slope_terms])
    low = np.array([0.5 * math.erfc(value / math.sqrt(2)) for value in slope_terms])
    density = np.exp(-0.5 * np.asarray(slope_terms) ** 2) / math.sqrt(2 * math.pi)
    return high, low, density


def _checked(inputs, ones, trials):
    inputs, ones, trials = (np.asarray(values, dtype=float) for values in (inputs, ones, trials))
    if not inputs.ndim == ones.ndim == trials.ndim == 1:
        raise FitError("inputs, counts of ones and trials must be lists of numbers")
    if not inputs.size == ones.size == trials.size:
        raise FitError(f"{inputs.size} inputs, {ones.size} counts of ones and {trials.size} trial counts")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(ones)) and np.all(np.isfinite(trials))):
        raise FitError("an input or count is not a finite number")
    if np.any(ones != np.round(ones)) or np.any(trials != np.round(trials)):
        raise FitError("counts must be whole numbers")
    if np.any(trials < 1) or np.any(ones < 0) or np.any(ones > trials):
        raise FitError("every point needs at least one trial and between none and all of them ones")
    if np.unique(inputs).size < 2:
        raise FitError("the fit needs at least two distinct inputs")
    if ones.sum() == 0 or ones.sum() == trials.sum():
        raise FitError("every decision is the same, so no transition is seen")

    # a clean step has no finite maximum, which would come back as a vanishing sigma
    none, every = inputs[ones == 0], inputs[ones == trials]
    if none.size + every.size == inputs.size:
        if none.max() < every.min():
            raise FitError("no point lies inside the transition, so sigma is not resolved")
        if every.max() < none.min():
            raise FallingError("P(high) falls with input in a step that no point resolves")
    return inputs, ones, trials


def fit(inputs, ones, trials):
    """Maximum-likelihood Gaussian CDF through counts of ones: P(high) = Phi((input - offset) / sigma).

    The probit model P = Phi(a + b x) is solved by Fisher scoring on centred, scaled inputs. A falling curve
    raises FallingError, and a step that no point resolves raises FitError, because either would otherwise
    come back as a negative or vanishing sigma.
    """
    inputs, ones, trials = _checked(inputs, ones, trials)
    centre, scale = inputs.mean(), inputs.std()
    x = (inputs - centre) / scale
    design = np.column_stack([np.ones_like(x), x])
    coefficients = np.zeros(2)

    for _ in range(ITERATIONS):
        high, low, density = _probabilities(design @ coefficients)
        high, low = np.maximum(high, 1e-300), np.maximum(low, 1e-300)
        weight = trials * density ** 2 / (high * low)
        score = design.T @ ((ones - trials * high) * density / (high * low))
        information = design.T @ (design * weight[:, None])
        try:
            change = np.linalg.solve(information, score)
        except np.linalg.LinAlgError:
            raise FitError("the decision counts give a singular fit, so sigma is not resolved") from None
        coefficients += change
        if coefficients[1] * (x.max() - x.min()) > 1e6:
            raise FitError("no point lies inside the transition, so sigma is not resolved")
        if np.all(np.abs(change) < TOLERANCE * (1 + np.abs(coefficients))):
            break
    else:
        raise FitError(f"the fit did not converge in {ITERATIONS} iterations")

    intercept, slope = coefficients
    if slope < 0:
        raise FallingError(f"P(high) falls with input (offset {centre - intercept / slope * scale:.4g}, "
                           f"sigma {-scale / slope:.4g})")
    if slope == 0:
        raise FitError("P(high) does not change with input")

    # delta method for offset = centre - scale a / b and sigma = scale / b
    covariance = np.linalg.inv(information)
    gradient_offset = np.array([-scale / slope, scale * intercept / slope ** 2])
    gradient_sigma = np.array([0.0, -scale / slope ** 2])
    return Fit(offset=centre - scale * intercept / slope, sigma=scale / slope,
               offset_error=math.sqrt(gradient_offset @ covariance @ gradient_offset),
               sigma_error=math.sqrt(gradient_sigma @ covariance @ gradient_sigma))
