# ==============================================================================
# test_sampling.py : tracking and kT/C noise of the sampling model
# ==============================================================================

import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from satvo import sampling
from satvo.parameters import load

TYPICAL = load(Path(__file__).resolve().parent / "cases" / "model_typical.json")
PERIOD  = 100e-9


def test_side_capacitance():
    assert sampling.side_capacitance(TYPICAL) == pytest.approx(512 * 2.65e-15 / 0.94)


def test_switch_table_is_interpolated():
    assert sampling.switch_resistance(TYPICAL, 0.9) == pytest.approx(90.0)


def test_dc_levels_settle():
    levels = [-1.0, 0.31, 0.0, 0.77]
    assert np.allclose(sampling.sample_levels(TYPICAL, levels, PERIOD), levels, atol=1e-9)


def test_sine_lags_by_the_time_constant():
    # one fixed resistance, so each side is a first-order low-pass of tau = R C
    fixed = replace(TYPICAL, switch_ron=((0.0, 100.0),))
    tau = 100.0 * sampling.side_capacitance(fixed)
    frequency = 4.9e6
    omega = 2 * math.pi * frequency
    instants = np.arange(1, 41) * PERIOD
    held = sampling.sample(fixed, lambda time: 0.5 * np.sin(omega * time), instants)
    gain = 1 / math.sqrt(1 + (omega * tau) ** 2)
    expected = 0.5 * gain * np.sin(omega * instants - math.atan(omega * tau))
    assert np.max(np.abs(held - expected)) < 2e-6
    assert np.max(np.abs(held - 0.5 * np.sin(omega * instants))) > 1e-3


def test_ktc_noise():
    rng = np.random.default_rng(6)
    held = sampling.sample_levels(TYPICAL, np.zeros(4000), PERIOD, rng)
    expected = math.sqrt(2 * 1.380649e-23 * 300.15 / sampling.side_capacitance(TYPICAL))
    assert expected == pytest.approx(76e-6, rel=0.05)
    assert np.std(held) == pytest.approx(expected, rel=0.05)
