# ==============================================================================
# records.py : long model records outside CI
# ==============================================================================

import argparse
import csv
import json
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from satvo import linearity, sampling, sar, spectrum
from satvo.comparator import trip_point
from satvo.model import Converter, full_scale, sine_record
from satvo.parameters import load

SEED           = 20270
SPEC_RESIDUAL  = 1.5e-3       # the specification's limit on transistors, for comparison


# ------------------------------------------------------------------------------
# Residual offset
# ------------------------------------------------------------------------------

def residual_offsets(parameters, sigma_before, draws, runlen, seed=SEED):
    """Offset before trim, trim code and residual offset of each mismatch draw of the comparator."""
    rng = np.random.default_rng(seed)
    before = parameters.trip32 + sigma_before * rng.standard_normal(draws)
    rows = []
    for index, trip32 in enumerate(before):
        drawn = replace(parameters, trip32=float(trip32))
        converter = Converter(drawn, seed + 1 + index)
        code = converter.calibrate(runlen)
        rows.append({"draw": index, "offset_before_mv": 1e3 * trip32, "trim_code": code,
                     "residual_mv": 1e3 * trip_point(drawn, code)})
    return rows


def offset_summary(rows):
    residual = np.array([row["residual_mv"] for row in rows])
    return {"draws": len(rows), "mean_mv": float(residual.mean()), "sigma_mv": float(residual.std()),
            "worst_mv": float(linearity.worst(residual)),
            "beyond_limit": int(np.sum(np.abs(residual) > 1e3 * SPEC_RESIDUAL)),
            "end_codes": int(sum(row["trim_code"] in (0, 63) for row in rows))}


# ------------------------------------------------------------------------------
# Spectrum and linearity
# ------------------------------------------------------------------------------

def long_spectrum(parameters, points, seed=SEED):
    """Coherent tone near Nyquist on a converter with a DAC mismatch draw."""
    converter = Converter(parameters, seed, mismatch=True)
    converter.calibrate(16)
    codes, signal_bin = sine_record(converter, points)
    power = spectrum.power_spectrum(codes)
    sndr = spectrum.sndr_db(codes, signal_bin)
    figures = {"points": points, "signal_bin": signal_bin,
               "frequency_mhz": signal_bin / (points * sar.conversion_period()) / 1e6,
               "sndr_db": sndr, "sfdr_db": spectrum.sfdr_db(codes, signal_bin), "enob": spectrum.enob(sndr),
               "trim_code": converter.trim}
    return figures, power


def ramp_linearity(parameters, hits_per_code, seed=SEED):
    """DNL and INL from the code histogram of a slow ramp just past both ends of the range."""
    converter = Converter(parameters, seed, mismatch=True)
    converter.calibrate(16)
    lsb = full_scale(parameters) / 512
    points = hits_per_code * linearity.CODES
    period = sar.conversion_period()
    span = 2 * full_scale(parameters) + 4 * lsb

    def differential(time):
        return -full_scale(parameters) - 2 * lsb + span * time / (points * period)

    sampled = sampling.sample(parameters, differential, period * np.arange(points), converter.sampling_rng)
    counts = linearity.histogram(converter.convert(sampled))
    figures = linearity.from_histogram(counts)
    summary = {"hits_per_code": hits_per_code, "worst_dnl_lsb": linearity.worst(figures["dnl"]),
               "worst_inl_lsb": linearity.worst(figures["inl"]),
               "missing_codes": int(np.sum(counts[1:-1] == 0)), "trim_code": converter.trim}
    return summary, figures


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def corner_sources(arguments):
    """(corner, parameters file, where it came from) from --run and --parameters."""
    sources = []
    for text, kind in [(text, "model run folder") for text in arguments.run] + \
                      [(text, "parameters file") for text in arguments.parameters]:
        corner, separator, place = text.partition("=")
        if not separator or not corner or not place:
            raise ValueError(f"'{text}' is not CORNER=PATH")
        path = Path(place) / "parameters.json" if kind == "model run folder" else Path(place)
        sources.append((corner, path, f"{kind} {place}"))
    if not sources:
        raise ValueError("no corner given: name a model run folder or a parameters file")
    return sources


def record_corner(corner, parameters, arguments, folder):
    folder.mkdir(parents=True, exist_ok=True)
    result = {"corner": corner}

    for runlen in (1, 16):
        rows = residual_offsets(parameters, arguments.offset_sigma, arguments.draws, runlen)
        write_csv(folder / f"residual_offset_run{runlen}.csv", list(rows[0]), [list(row.values()) for row in rows])
        result[f"residual_offset_run{runlen}"] = offset_summary(rows)

    figures, power = long_spectrum(parameters, arguments.points)
    with np.errstate(divide="ignore"):
        decibels = 10 * np.log10(power / power[figures["signal_bin"]])
    frequencies = np.arange(power.size) / (arguments.points * sar.conversion_period()) / 1e6
    write_csv(folder / "spectrum.csv", ["frequency_mhz", "dbc"], zip(frequencies.tolist(), decibels.tolist()))
    result["spectrum"] = figures

    summary, curves = ramp_linearity(parameters, arguments.hits)
    write_csv(folder / "linearity.csv", ["code", "dnl_lsb", "inl_lsb"],
              zip(range(1, linearity.CODES - 1), curves["dnl"].tolist(), curves["inl"].tolist()))
    result["linearity"] = summary

    (folder / "summary.json").write_text(json.dumps(result, indent=2) + "\n")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="long model records")
    parser.add_argument("--run", action="append", default=[], metavar="CORNER=FOLDER",
                        help="model run folder holding parameters.json")
    parser.add_argument("--parameters", action="append", default=[], metavar="CORNER=FILE")
    parser.add_argument("--offset-sigma", type=float, required=True,
                        help="comparator offset sigma before trim, volts (calibration bench offset_before_trim)")
    parser.add_argument("--draws", type=int, default=1000)
    parser.add_argument("--points", type=int, default=65536)
    parser.add_argument("--hits", type=int, default=64, help="ramp conversions for each code")
    parser.add_argument("--out", type=Path, default=Path("build/records"))
    arguments = parser.parse_args(argv)
    if arguments.draws < 1000 or arguments.offset_sigma <= 0:
        parser.error("at least 1000 draws and a positive offset sigma are needed")

    print(f"offset sigma before trim {1e3 * arguments.offset_sigma:.3f} mV: given on the command line")
    results = []
    for corner, path, origin in corner_sources(arguments):
        parameters = load(path)
        print(f"{corner}: parameters from {origin}")
        result = record_corner(corner, parameters, arguments, arguments.out / corner)
        results.append(result)
        for runlen in (1, 16):
            offsets = result[f"residual_offset_run{runlen}"]
            print(f"{corner} residual offset, run of {runlen}: mean {offsets['mean_mv']:+.3f} mV, "
                  f"sigma {offsets['sigma_mv']:.3f} mV, "
                  f"worst {offsets['worst_mv']:+.3f} mV, {offsets['beyond_limit']} of {offsets['draws']} "
                  f"beyond 1.5 mV, {offsets['end_codes']} at an end code")
        spectrum_figures, line = result["spectrum"], result["linearity"]
        print(f"{corner} spectrum: {spectrum_figures['points']} points at "
              f"{spectrum_figures['frequency_mhz']:.4f} MHz, SNDR {spectrum_figures['sndr_db']:.2f} dB, "
              f"SFDR {spectrum_figures['sfdr_db']:.2f} dB, ENOB {spectrum_figures['enob']:.2f}")
        print(f"{corner} linearity: DNL {line['worst_dnl_lsb']:+.3f} LSB, INL {line['worst_inl_lsb']:+.3f} LSB, "
              f"{line['missing_codes']} missing codes")
    (arguments.out / "records.json").write_text(json.dumps(results, indent=2) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, RuntimeError) as error:
        sys.exit(f"records: {error}")
