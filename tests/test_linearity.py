# ==============================================================================
# test_linearity.py : DNL and INL of planted transfer curves
# ==============================================================================

import numpy as np
import pytest

from satvo.linearity import from_histogram, from_transitions, histogram, worst

IDEAL = np.arange(1, 1024) * 1.0


def test_ideal_transfer_is_flat():
    figures = from_transitions(2.34e-3 * IDEAL - 1.2)
    assert np.max(np.abs(figures["dnl"])) < 1e-9 and np.max(np.abs(figures["inl"])) < 1e-9


def test_planted_wide_code():
    levels = IDEAL.copy()
    levels[300:] += 0.5                 # code 300 is 1.5 LSB wide
    figures = from_transitions(levels)
    # dnl[i] and inl[i] belong to code i + 1
    assert figures["dnl"][299] == pytest.approx(0.5, abs=1e-3)
    assert abs(figures["dnl"][298]) < 1e-3 and abs(figures["dnl"][300]) < 1e-3
    assert figures["inl"][300] == pytest.approx(0.5 * (1 - 300 / 1022), abs=1e-3)


@pytest.mark.parametrize("wide, narrow", [(100, 700), (700, 100)])
def test_worst_picks_the_larger_in_either_order(wide, narrow):
    levels = IDEAL.copy()
    levels[wide:] += 0.8
    levels[narrow:] -= 0.3
    assert worst(from_transitions(levels)["dnl"]) == pytest.approx(0.8, abs=2e-3)


def test_missing_code():
    levels = IDEAL.copy()
    levels[512] = levels[511]
    assert from_transitions(levels)["dnl"][511] == pytest.approx(-1, abs=2e-3)


def test_ramp_histogram_with_a_wide_code():
    levels = IDEAL.copy()
    levels[400:] += 1.0
    ramp = np.linspace(-2, 1027, 200000)
    codes = np.searchsorted(levels, ramp, side="right")
    figures = from_histogram(histogram(codes))
    assert figures["dnl"][399] == pytest.approx(1.0, abs=0.02)
    assert np.max(np.abs(np.delete(figures["dnl"], 399))) < 0.02


@pytest.mark.parametrize("levels", [IDEAL[:-1], np.append(IDEAL[:-1], np.nan), IDEAL[::-1]])
def test_garbled_transitions_raise(levels):
    with pytest.raises(ValueError):
        from_transitions(levels)


@pytest.mark.parametrize("counts", [np.ones(1023), np.append(-np.ones(1), np.ones(1023)),
                                    np.append(np.ones(1023), np.nan), np.array([5] + [0] * 1022 + [5])])
def test_garbled_histograms_raise(counts):
    with pytest.raises(ValueError):
        from_histogram(counts)


@pytest.mark.parametrize("codes", [[], [0, 1024], [-1, 3], [1.5]])
def test_garbled_codes_raise(codes):
    with pytest.raises(ValueError):
        histogram(codes)
