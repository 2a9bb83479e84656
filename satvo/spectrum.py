# ==============================================================================
# spectrum.py : coherent sine test and SNDR
# ==============================================================================

import math

import numpy as np


def coherent_bin(points, fraction=0.49):
    """Odd bin nearest fraction of the sampling rate, so that every code of a power-of-two record is hit."""
    if points < 8 or points & (points - 1):
        raise ValueError(f"a coherent record has a power-of-two length, not {points}")
    target = fraction * points
    candidate = 2 * int(target // 2) + 1
    if candidate >= points // 2:
        candidate -= 2
    return candidate


def power_spectrum(codes):
    """One-sided power of each bin from DC to Nyquist, the mean removed, as a share of the total."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 8:
        raise ValueError("a spectrum needs a record of at least 8 codes")
    if not np.all(np.isfinite(codes)):
        raise ValueError("a code is not a finite number")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[1:(codes.size + 1) // 2] *= 2
    total = power.sum()
    if total == 0:
        raise ValueError("the record holds one code only")
    return power / total


def sndr_db(codes, signal_bin):
    """Signal to noise and distortion of a coherent record, every bin but DC and the tone's counted as error."""
    power = power_spectrum(codes)
    if not 0 < signal_bin < power.size:
        raise ValueError(f"bin {signal_bin} lies outside the spectrum")
    if np.argmax(power) != signal_bin:
        raise ValueError(f"the largest bin is {np.argmax(power)}, not the tone's bin {signal_bin}")
    signal = power[signal_bin]
    error = power[1:].sum() - signal
    if error <= 0:
        raise ValueError("the record holds no error, so SNDR is undefined")
    return 10 * math.log10(signal / error)


def sfdr_db(codes, signal_bin):
    """Tone over the largest other bin, DC excluded."""
    power = power_spectrum(codes)
    if not 0 < signal_bin < power.size:
        raise ValueError(f"bin {signal_bin} lies outside the spectrum")
    others = np.delete(power[1:], signal_bin - 1)
    if others.max() <= 0:
        raise ValueError("the record holds no spur, so SFDR is undefined")
    return 10 * math.log10(power[signal_bin] / others.max())


def enob(sndr):
    return (sndr - 1.76) / 6.02
