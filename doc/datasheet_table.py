#!/usr/bin/env python3
# ==============================================================================
# datasheet_table.py : electrical characteristics from a sign-off run
# ==============================================================================

import argparse
import csv
import re
import statistics
import sys
import tomllib
from pathlib import Path

BEGIN   = ".. characteristics begin"
END     = ".. characteristics end"
CONFIGS = ["signoff/satvo.limits.toml", "signoff/satvo.toml"]

# Where each bench's figures come from
SOURCES = {
    "comparator_delay": "extracted",
    "comparator_noise": "extracted",
    "trim":             "extracted",
    "calibration":      "extracted",
    "trim_settle":      "extracted",
    "bootstrap":        "schematic",
    "switch":           "schematic",
    "cdac":             "schematic",
    "converter":        "extracted comparator, schematic switches and DAC",
    "pins":             "extracted comparator, schematic switches and DAC",
    "model":            "model, block runs at the corner",
    "controller":       "RTL in Icarus",
    "flow":             "routed controller",
}

# Figures whose source differs from their bench's
FIGURE_SOURCES = {
    "converter.model_error_lsb": "model against the converter's transistors",
    "model.alpha":               "block run, extracted comparator, schematic switches and DAC",
    "flow.capture_error_lsb":    "routed controller, gate level with its SDF",
}


# ------------------------------------------------------------------------------
# Rows and values
# ------------------------------------------------------------------------------

def rows(root):
    """Every row of the configuration, locked rows first, in file order."""
    found = []
    for name in CONFIGS:
        found += tomllib.loads((Path(root) / name).read_text()).get("spec", [])
    return found


def run_values(run):
    """Values of a run by row name, each as (where, value)."""
    table = {}
    with open(Path(run) / "spec" / "values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            if record["value"] in ("", None):
                continue
            table.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    if not table:
        raise ValueError(f"{run} holds no values")
    return table


def typical(entries):
    """The value at tt (0.9 V common mode where swept), else the median of the tt samples."""
    for where, value in entries:
        if where in ("tt", "tt vcm=0.9"):
            return value
    samples = [value for where, value in entries if where.startswith("tt ")]
    return statistics.median(samples) if samples else None


def number(value):
    return "" if value is None else f"{value:.4g}"


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = ", ".join(parts) or "reported"
    return f"{text} (stretch)" if row.get("stretch") else text


def table(root, run):
    measured = run_values(run)
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 34 8 8 8 14 7 21", "",
             "   * - Parameter", "     - Min", "     - Typ", "     - Max", "     - Limit", "     - Unit", "     - Source"]
    for row in rows(root):
        bench = row["figure"].split(".")[0]
        entries = measured.get(row["name"], [])
        low = min((value for _, value in entries), default=None)
        high = max((value for _, value in entries), default=None)
        source = FIGURE_SOURCES.get(row["figure"], SOURCES.get(bench))
        if source is None:
            raise ValueError(f"row {row['name']} reads bench {bench}, whose source is not named")
        if not entries:
            source += ", not measured"
        lines += [f"   * - {row['about'][0].upper()}{row['about'][1:]}", f"     - {number(low)}", f"     - {number(typical(entries))}",
                  f"     - {number(high)}", f"     - {limit(row)}", f"     - {row.get('unit', '')}", f"     - {source}"]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="folder of a signoff run of signoff/satvo.toml")
    parser.add_argument("--name", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--datasheet", default="doc/datasheet.rst")
    arguments = parser.parse_args()
    path = Path(arguments.datasheet)
    text = path.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        sys.exit(f"{path} needs one pair of characteristics markers")
    section = "\n".join([BEGIN, "", f"Figures from {arguments.name}, written by doc/datasheet_table.py.", "",
                         table(".", arguments.run), "", END])
    path.write_text(re.sub(rf"(?s){re.escape(BEGIN)}.*?{re.escape(END)}", lambda _: section, text))


if __name__ == "__main__":
    main()
