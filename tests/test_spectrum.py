# ==============================================================================
# test_spectrum.py : SNDR of known records
# ==============================================================================

import math

import numpy as np
import pytest

from satvo.spectrum import coherent_bin, enob, sfdr_db, sndr_db

POINTS = 4096


def tone(amplitude, signal_bin, points=POINTS):
    return amplitude * np.sin(2 * math.pi * signal_bin * np.arange(points) / points + 0.3)


def test_coherent_bin():
    assert coherent_bin(4096) == 2007
    assert coherent_bin(65536) % 2 == 1 and coherent_bin(65536) < 32768
    for points in (1000, 4):
        with pytest.raises(ValueError):
            coherent_bin(points)


def test_ideal_ten_bit_quantizer():
    codes = np.clip(np.floor(tone(512 * 10 ** (-0.5 / 20), 2007) + 512), 0, 1023)
    assert sndr_db(codes, 2007) == pytest.approx(61.46, abs=0.25)


@pytest.mark.parametrize("sigma", [0.01, 0.02])
def test_white_noise(sigma):
    record = tone(1.0, 2007) + np.random.default_rng(3).normal(0, sigma, POINTS)
    assert sndr_db(record, 2007) == pytest.approx(20 * math.log10(1 / math.sqrt(2) / sigma), abs=0.2)


def test_harmonic_counts_as_error():
    record = tone(1.0, 101) + 0.001 * np.sin(2 * math.pi * 303 * np.arange(POINTS) / POINTS)
    assert sndr_db(record, 101) == pytest.approx(60, abs=0.01)


@pytest.mark.parametrize("low, high", [(0.001, 0.003), (0.003, 0.001)])
def test_sfdr_takes_the_larger_spur_in_either_order(low, high):
    samples = np.arange(POINTS)
    record = tone(1.0, 101) + low * np.sin(2 * math.pi * 303 * samples / POINTS)
    record += high * np.sin(2 * math.pi * 505 * samples / POINTS)
    assert sfdr_db(record, 101) == pytest.approx(-20 * math.log10(max(low, high)), abs=0.01)


def test_enob():
    assert enob(61.96) == pytest.approx(10.0)


@pytest.mark.parametrize("codes, signal_bin", [
    (tone(1.0, 2007), 2005),
    (tone(1.0, 2007), 4000),
    (np.ones(POINTS), 2007),
    (np.append(tone(1.0, 2007)[:-1], np.nan), 2007),
    ([1, 2, 3], 1),
])
def test_garbled_records_raise(codes, signal_bin):
    with pytest.raises(ValueError):
        sndr_db(codes, signal_bin)
