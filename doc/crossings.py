#!/usr/bin/env python3
# ==============================================================================
# crossings.py : corner crossings run outside CI, and their record
# ==============================================================================

import argparse
import datetime
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "signoff/satvo.toml"
RECORD = Path("doc/crossings.rst")

# name, base corner, settings over the base corner, benches
BLOCKS = ["comparator_delay", "trim", "trim_settle", "bootstrap", "switch", "cdac", "model"]
CROSSINGS = [
    ("ss, 85 C, 1.7 V",        "ss_cold", ["temp=85", "vdd=1.7"],  BLOCKS),
    ("ff, -40 C, 1.9 V",       "ff_hot",  ["temp=-40", "vdd=1.9"], BLOCKS),
    ("ff, 85 C, 1.7 V",        "ff_hot",  ["temp=85", "vdd=1.7"],  BLOCKS),
    ("tt, -40 C, 1.7 V",       "tt",      ["temp=-40", "vdd=1.7"], BLOCKS),
    ("ss transistors with low resistors and capacitors, -40 C, 1.7 V",
                               "ss_cold_passive_low",  [],         ["bootstrap", "switch", "cdac", "model"]),
    ("ff transistors with high resistors and capacitors, 85 C, 1.9 V",
                               "ff_hot_passive_high",  [],         ["bootstrap", "switch", "cdac", "model"]),
    ("tt, common mode 0.8 V",  "tt",      ["vcm=0.8"],             ["converter"]),
    ("tt, common mode 1.0 V",  "tt",      ["vcm=1.0"],             ["converter"]),
]

# Corners with the passives set against the transistors, in a configuration that adds them to the sign-off one
PASSIVES = Path("build/crossings/passives.toml")
PASSIVE_CORNERS = """include = "signoff/satvo.toml"

[[corner]]
name    = "ss_cold_passive_low"
process = "ss"
vdd     = 1.7
temp    = -40
res     = "low"
cap     = "low"
params  = { vref = 1.2, vcm = 0.9 }

[[corner]]
name    = "ff_hot_passive_high"
process = "ff"
vdd     = 1.9
temp    = 85
res     = "high"
cap     = "high"
params  = { vref = 1.2, vcm = 0.9 }
"""


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def command(base, settings, benches, folder, cores):
    config = str(PASSIVES) if "passive" in base else CONFIG
    line = ["signoff", "sim", config, *benches, "--corner", base, "-j", str(cores), "--out", str(folder)]
    for setting in settings:
        line += ["--at", setting]
    return line


def run(index, crossing, cores):
    """Command line, the table's rows (None when the run left none), and the exit code or the reason."""
    name, base, settings, benches = crossing
    folder = Path("build/crossings") / str(index)
    line = command(base, settings, benches, folder, cores)
    done = subprocess.run(line, capture_output=True, text=True)
    table = folder / "spec" / "table.md"
    last = (done.stdout.strip().splitlines() or ["no output"])[-1]
    if not table.exists():
        return line, None, f"the run failed with exit code {done.returncode}: {last}"
    rows = [row for row in table.read_text().splitlines() if row.startswith("|")]
    if len(rows) < 3:
        return line, None, "the run left no row in its table"
    return line, rows, done.returncode


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def rst_table(rows):
    """A markdown table from signoff as an RST list table, cells as printed."""
    cells = [[cell.strip() for cell in row.strip().strip("|").split("|")] for row in rows if not set(row) <= set("|-: ")]
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in cells:
        lines.append("   * - " + (row[0] or " "))
        lines += ["     - " + (cell or " ") for cell in row[1:]]
    return lines


def record(results, commit, today):
    title = "Satvo corner crossings"
    lines = [".. " + "=" * 76,
             ".. crossings.rst : corner crossings outside CI, written by doc/crossings.py",
             ".. " + "=" * 76, "",
             "=" * len(title), title, "=" * len(title), "",
             f"The runs below were made by ``make crossings`` on commit {commit} ({today}) with ``signoff sim``, "
             "which judges each row against its limit. Each crossing takes a corner of the sign-off configuration "
             "and moves its temperature, supply or input common mode, or sets the kit's resistors and capacitors against "
             "its transistors. The comparator is its extraction in every run, "
             "and the sampling switch and DAC are schematics, which signoff marks as on the schematic. Rows that are "
             "not met stay in the tables, and a run that failed is recorded as such.", ""]
    for number, (crossing, (line, rows, outcome)) in enumerate(zip(CROSSINGS, results), start=1):
        heading = f"{number}. {crossing[0]}"
        lines += [heading, "=" * len(heading), "", "Command: ``" + " ".join(line) + "``", ""]
        if rows is None:
            lines += [f"Result: {outcome}.", ""]
        elif outcome:
            lines += [f"The run ended with exit code {outcome}, because a row in the table below is not met.", "",
                      *rst_table(rows), ""]
        else:
            lines += ["The table gives the rows that the run judged.", "", *rst_table(rows), ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", "--cores", type=int, default=8)
    arguments = parser.parse_args()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
    PASSIVES.parent.mkdir(parents=True, exist_ok=True)
    PASSIVES.write_text(PASSIVE_CORNERS)
    # Four crossings at a time, each on its share of the cores
    share = max(1, arguments.cores // 4)
    with ThreadPoolExecutor(max_workers=4) as pool:
        results = list(pool.map(lambda job: run(*job, share), enumerate(CROSSINGS)))
    for crossing, result in zip(CROSSINGS, results):
        print(f"{crossing[0]}: {'no table' if result[1] is None else f'exit code {result[2]}'}")
    RECORD.write_text(record(results, commit, datetime.date.today().isoformat()) + "\n")
    failed = [crossing[0] for crossing, result in zip(CROSSINGS, results) if result[1] is None]
    if failed:
        sys.exit("crossings that did not run: " + ", ".join(failed))


if __name__ == "__main__":
    main()
