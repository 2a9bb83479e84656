# ==============================================================================
# dc.py : DC code error and gain error of the converter
# ==============================================================================

import math

BITS = 10
MID  = 2 ** (BITS - 1)


def lsb(vref):
    """One LSB of the differential full scale of +/- vref."""
    return 2 * vref / 2 ** BITS


def ideal_position(vin, vref):
    """Input in LSB about the code centre that the transfer holds at zero: code c spans (c - 512) to (c - 511) LSB."""
    return vin / lsb(vref) + MID - 0.5


def code_from_bits(bits):
    """Offset-binary code from its bits, MSB first, each given as a logic level of 0 or 1."""
    if len(bits) != BITS:
        raise ValueError(f"a code has {BITS} bits, not {len(bits)}")
    code = 0
    for bit in bits:
        if bit not in (0, 1):
            raise ValueError(f"a bit is {bit!r}, neither 0 nor 1")
        code = 2 * code + bit
    return code


def logic_level(volts, vdd):
    """0 or 1 from a node voltage; a level between 20 % and 80 % of vdd is undecided and raises."""
    if not math.isfinite(volts) or 0.2 * vdd < volts < 0.8 * vdd:
        raise ValueError(f"{volts} V is no logic level at {vdd} V")
    return int(volts >= 0.5 * vdd)


def centred(inputs, codes, vref):
    """Ideal positions and codes about the zero-input centre, both in LSB, after checking the pairs."""
    if len(inputs) != len(codes) or len(inputs) < 2:
        raise ValueError("need at least two inputs, each with its code")
    if not all(math.isfinite(vin) for vin in inputs):
        raise ValueError("an input is not a finite voltage")
    if any(code != int(code) or not 0 <= code < 2 ** BITS for code in codes):
        raise ValueError("a code is no whole number within the converter's range")
    ideal = [ideal_position(vin, vref) - (MID - 0.5) for vin in inputs]
    measured = [code - (MID - 0.5) for code in codes]
    return ideal, measured


def dc_figures(inputs, codes, vref):
    """Gain error (%) and the worst code error (LSB) once the gain is divided out.

    The gain is the least-squares slope of code about the zero-input centre against the ideal position, through
    the origin, because the offset is the calibration's to remove and must show in the error.
    """
    ideal, measured = centred(inputs, codes, vref)
    denominator = sum(value * value for value in ideal)
    if denominator == 0:
        raise ValueError("the inputs give no span to fit a gain on")
    gain = sum(x * y for x, y in zip(ideal, measured)) / denominator
    errors = [y - gain * x for x, y in zip(ideal, measured)]
    worst = max(range(len(errors)), key=lambda index: abs(errors[index]))
    return {"gain_error_pct": 100 * (gain - 1), "dc_error_lsb": abs(errors[worst]), "worst_input": worst, "errors": errors}


def model_error(codes, model_codes):
    """Largest code difference between the transistors and the model, input by input."""
    if len(codes) != len(model_codes) or not codes:
        raise ValueError(f"{len(codes)} transistor codes against {len(model_codes)} model codes")
    return max(abs(code - model_code) for code, model_code in zip(codes, model_codes))


def offset_fit(inputs, codes, vref):
    """Least-squares gain and offset of code against ideal position; the offset is signed, in LSB of code."""
    ideal, measured = centred(inputs, codes, vref)
    count = len(ideal)
    mean_x, mean_y = sum(ideal) / count, sum(measured) / count
    spread = sum((x - mean_x) ** 2 for x in ideal)
    if spread == 0:
        raise ValueError("the inputs give no span to fit a gain on")
    gain = sum((x - mean_x) * (y - mean_y) for x, y in zip(ideal, measured)) / spread
    offset = mean_y - gain * mean_x
    return {"gain": gain, "offset_lsb": offset}


def spread_inputs(vref, count=8, span=1.05):
    """Differential inputs at code centres, symmetric about zero and spread evenly within +/- span."""
    half = int(span / lsb(vref) - 0.5)
    step = 2 * half // (count - 1)
    positions = [-half + index * step for index in range(count // 2)]
    positions += [-value for value in reversed(positions)]
    return [(value - 0.5 if value < 0 else value + 0.5) * lsb(vref) for value in positions]
