#!/usr/bin/env python3
# ==============================================================================
# plots.py : datasheet curves from a sign-off run and model records
# ==============================================================================

import argparse
import csv
import json
import math
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}
TRIP    = re.compile(r"^trip at code (\d+): (\S+) mV$", re.M)
VALUE   = re.compile(r"^(\w+) = (\S+)$", re.M)
SIZE    = (5.0, 3.2)


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def logs(run, bench):
    """Text of the log of every run of one bench, by its folder name: run.log of a deck, command.log of a
    command."""
    found = {}
    for name in ("run.log", "command.log"):
        for path in sorted((Path(run) / "spec" / bench).glob(f"*/{name}")):
            found.setdefault(path.parent.name, path.read_text())
    if not found:
        raise FileNotFoundError(f"{run} holds no run of {bench}")
    return found


def values(text, names):
    found = {match[1]: float(match[2]) for match in VALUE.finditer(text) if match[1] in names}
    if missing := [name for name in names if name not in found]:
        raise ValueError(f"no value for {', '.join(missing)}")
    return found


def trim_curves(run):
    """Trip point of each simulated code, in mV, for each corner at 0.9 V common mode: every code at tt, the
    codes on both sides of each carry elsewhere, as the trim bench runs them."""
    curves = {}
    for folder, text in logs(run, "trim").items():
        corner, _, vcm = folder.partition("_vcm_")
        if vcm != "0.9":
            continue
        trips = {int(code): float(volts) for code, volts in TRIP.findall(text)}
        if not trips or not set(trips) <= set(range(64)) or (corner == "tt" and sorted(trips) != list(range(64))):
            raise ValueError(f"trim run {folder} printed {len(trips)} trip points, not the codes planned")
        curves[corner] = sorted(trips.items())
    if "tt" not in curves:
        raise ValueError("no trim run at tt and 0.9 V")
    return curves


def calibration_offsets(run):
    """Offset before trim (signed) and residual offset (magnitude) of every mismatch sample, in mV."""
    offsets = {}
    for folder, text in logs(run, "calibration").items():
        corner = folder.split("_sample_")[0]
        found = values(text, ["offset_before_trim_mv", "residual_offset_mv"])
        before, after = offsets.setdefault(corner, ([], []))
        before.append(found["offset_before_trim_mv"])
        after.append(found["residual_offset_mv"])
    return offsets


def decision_times(run):
    """Decision times in ns at 1 mV and 0.25 mV overdrive, by corner and common mode."""
    times = {}
    for folder, text in logs(run, "comparator_delay").items():
        corner, _, vcm = folder.partition("_vcm_")
        found = values(text, ["decision_time_ns", "decision_time_250uv_ns"])
        times.setdefault(corner, {})[float(vcm)] = (found["decision_time_ns"], found["decision_time_250uv_ns"])
    return times


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path}")


def plot_trim(run, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, points in trim_curves(run).items():
        codes, trips = zip(*points)
        style = ".-" if corner == "tt" else "."
        axes.plot(codes, trips, style, markersize=3, color=COLOURS.get(corner), label=corner)
    axes.set_xlabel("trim code")
    axes.set_ylabel("trip point (mV)")
    axes.grid(alpha=0.3)
    axes.legend()
    save(figure, path)


def plot_offsets(run, draws, path):
    """Model draws as histograms, transistor samples as one row of ticks for each corner below them."""
    offsets = calibration_offsets(run)
    figure, (before_axes, after_axes) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.4, SIZE[1]))
    before_axes.hist(draws["offset_before_mv"], bins=40, density=True, color="0.8", label="model, tt")
    after_axes.hist([abs(value) for value in draws["residual_mv"]], bins=40, density=True, color="0.8", label="model, tt")
    for row, (corner, (before, after)) in enumerate(sorted(offsets.items())):
        level = -0.03 * (row + 1)
        before_axes.plot(before, [level] * len(before), "|", markersize=6, color=COLOURS.get(corner), label=corner)
        after_axes.plot(after, [level * 10] * len(after), "|", markersize=6, color=COLOURS.get(corner), label=corner)
    before_axes.set_xlabel("offset before trim (mV)")
    after_axes.set_xlabel("offset after calibration, magnitude (mV)")
    after_axes.axvline(1.5, color="k", linestyle="--", linewidth=0.8)
    for axes in (before_axes, after_axes):
        axes.set_yticks([])
        axes.legend(fontsize=7)
    save(figure, path)


def plot_decision(run, path):
    """Measured times at two overdrives, joined by t = t(1 mV) + tau ln(1 mV / v) with tau from the same two points."""
    figure, axes = plt.subplots(figsize=SIZE)
    overdrive = [0.1 * 1.1 ** step for step in range(60)]
    for corner, by_vcm in sorted(decision_times(run).items()):
        for vcm, (time_1mv, time_250uv) in sorted(by_vcm.items()):
            tau = (time_250uv - time_1mv) / math.log(4)
            axes.semilogx(overdrive, [time_1mv + tau * math.log(1 / mv) for mv in overdrive], "-", linewidth=0.8,
                          color=COLOURS.get(corner), alpha=0.4 + 0.3 * (vcm - 0.8) / 0.1)
            axes.semilogx([1, 0.25], [time_1mv, time_250uv], "o", markersize=3, color=COLOURS.get(corner))
        axes.plot([], [], "o-", color=COLOURS.get(corner), label=corner)
    axes.axhline(3.0, color="k", linestyle="--", linewidth=0.8)
    axes.set_xlabel("overdrive (mV)")
    axes.set_ylabel("decision time (ns)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    save(figure, path)


def table(path):
    """Columns of a CSV of the model records, as lists of numbers."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path} holds no rows")
    return {name: [float(row[name]) for row in rows] for name in rows[0]}


def plot_spectrum(records, path):
    spectrum = table(Path(records) / "spectrum.csv")
    figures = json.loads((Path(records) / "summary.json").read_text())["spectrum"]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(spectrum["frequency_mhz"][1:], spectrum["dbc"][1:], linewidth=0.4)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBc)")
    axes.set_title(f"{figures['points']} points, tone {figures['frequency_mhz']:.3f} MHz, "
                   f"SNDR {figures['sndr_db']:.1f} dB, SFDR {figures['sfdr_db']:.1f} dB", fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, path)


def plot_linearity(records, path):
    linearity = table(Path(records) / "linearity.csv")
    figure, (dnl_axes, inl_axes) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.4), sharex=True)
    dnl_axes.plot(linearity["code"], linearity["dnl_lsb"], linewidth=0.5)
    inl_axes.plot(linearity["code"], linearity["inl_lsb"], linewidth=0.5)
    dnl_axes.set_ylabel("DNL (LSB)")
    inl_axes.set_ylabel("INL (LSB)")
    inl_axes.set_xlabel("code")
    for axes in (dnl_axes, inl_axes):
        axes.grid(alpha=0.3)
    save(figure, path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="folder of a signoff run of signoff/satvo.toml")
    parser.add_argument("--records", required=True, help="one corner's folder of the model records (make records)")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    draws = table(Path(arguments.records) / "residual_offset_run1.csv")
    plot_trim(arguments.run, out / "trim_characteristic.png")
    plot_offsets(arguments.run, draws, out / "offset_calibration.png")
    plot_decision(arguments.run, out / "decision_time.png")
    plot_spectrum(arguments.records, out / "model_spectrum.png")
    plot_linearity(arguments.records, out / "model_linearity.png")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"plots: {error}")
