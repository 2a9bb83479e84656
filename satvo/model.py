# ==============================================================================
# model.py : behavioural converter, SNDR and DC codes
# ==============================================================================

import math
from dataclasses import replace

import numpy as np

from satvo import sampling, sar, spectrum
from satvo.comparator import Comparator, seeded_noise
from satvo.dac import Dac

RECORD       = 4096
BACKOFF_DB   = 0.5
CAL_RUNLEN   = 16


def full_scale(parameters):
    """Differential peak input that spans every code at this corner."""
    return parameters.alpha * parameters.vref


def streams(seed):
    """Independent generators for comparator noise, sampling noise and mismatch."""
    return [np.random.default_rng(child) for child in np.random.SeedSequence(seed).spawn(3)]


# ------------------------------------------------------------------------------
# Converter
# ------------------------------------------------------------------------------

class Converter:
    """Comparator, DAC and controller algorithm of one run."""

    def __init__(self, parameters, seed, mismatch=False, noise=None):
        comparator_rng, self.sampling_rng, mismatch_rng = streams(seed)
        self.parameters = parameters
        self.comparator = Comparator(parameters, seeded_noise(parameters, comparator_rng) if noise is None else noise)
        self.dac = Dac(parameters, mismatch_rng if mismatch else None)
        self.trim = None

    def calibrate(self, runlen):
        self.trim = sar.calibrate(self.comparator, runlen)
        return self.trim

    def convert(self, sampled):
        if self.trim is None:
            raise RuntimeError("the converter must be calibrated before it converts")
        return [sar.convert(self.comparator, self.dac, float(volts), self.trim) for volts in sampled]


def sine_record(converter, points=RECORD, signal_bin=None, backoff_db=BACKOFF_DB):
    """Codes of a coherent tone near Nyquist at backoff_db below full scale, with the tone's bin."""
    parameters = converter.parameters
    signal_bin = spectrum.coherent_bin(points) if signal_bin is None else signal_bin
    period = sar.conversion_period()
    frequency = signal_bin / (points * period)
    amplitude = full_scale(parameters) * 10 ** (-backoff_db / 20)

    def differential(time):
        return amplitude * np.sin(2 * math.pi * frequency * time)

    instants = period * np.arange(points)
    sampled = sampling.sample(parameters, differential, instants, converter.sampling_rng)
    return converter.convert(sampled), signal_bin


# ------------------------------------------------------------------------------
# Entry points
# ------------------------------------------------------------------------------

def sndr_db(parameters, seed):
    """SNDR in dB of a -0.5 dBFS tone near Nyquist after calibration with runs of sixteen."""
    converter = Converter(parameters, seed)
    converter.calibrate(CAL_RUNLEN)
    codes, signal_bin = sine_record(converter)
    return spectrum.sndr_db(codes, signal_bin)


def convert(parameters, inputs, seed, runlen=1, noise=True):
    """Codes of DC differential inputs after calibration, and the trim code that calibration found.

    With noise off, neither the comparator nor the sampling adds noise, as in a transient simulation.
    """
    if not noise:
        parameters = replace(parameters, noise=0.0)
    converter = Converter(parameters, seed)
    trim = converter.calibrate(runlen)
    sampled = sampling.sample_levels(parameters, inputs, sar.conversion_period(), converter.sampling_rng if noise else None)
    return converter.convert(sampled), trim
