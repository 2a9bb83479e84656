# ==============================================================================
# liberty.py : clock-to-output delay of a cell chain from Liberty
# ==============================================================================

import re
import sys
from pathlib import Path

import numpy as np

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def group(text, start):
    """The text of the braced group whose header begins at start."""
    opening = text.index("{", start)
    depth = 0
    for index in range(opening, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[opening + 1:index]
    raise ValueError("unbalanced braces")


def numbers(text):
    return [float(word) for word in re.findall(r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?", text)]


def table(text, name):
    match = re.search(rf"\b{name}\s*\(\s*\"?[\w.]*\"?\s*\)\s*{{", text)
    if not match:
        raise ValueError(f"no {name} table")
    body = group(text, match.start())
    index_1 = re.search(r"index_1\s*\(\s*\"([^\"]*)\"", body)
    index_2 = re.search(r"index_2\s*\(\s*\"([^\"]*)\"", body)
    values = re.search(r"values\s*\((.*?)\)\s*;", body, re.S)
    if not (index_1 and index_2 and values):
        raise ValueError(f"{name} is not a two-index table")
    slews, loads = numbers(index_1[1]), numbers(index_2[1])
    grid = np.array(numbers(values[1]))
    if grid.size != len(slews) * len(loads):
        raise ValueError(f"{name} holds {grid.size} values for a {len(slews)} x {len(loads)} grid")
    return np.array(slews), np.array(loads), grid.reshape(len(slews), len(loads))


def timing_group(text, cell, pin, related, kind=None):
    """The body of one timing group of one pin of one cell, picked by related pin and timing type."""
    match = re.search(rf"\bcell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)\s*{{", text)
    if not match:
        raise ValueError(f"no cell {cell}")
    body = group(text, match.start())
    match = re.search(rf"\bpin\s*\(\s*\"?{re.escape(pin)}\"?\s*\)\s*{{", body)
    if not match:
        raise ValueError(f"no pin {pin} in {cell}")
    pin_body = group(body, match.start())
    for timing in re.finditer(r"\btiming\s*\(\s*\)\s*{", pin_body):
        timing_body = group(pin_body, timing.start())
        if not re.search(rf"related_pin\s*:\s*\"?{re.escape(related)}\"?\s*;", timing_body):
            continue
        if kind and not re.search(rf"timing_type\s*:\s*\"?{kind}\"?\s*;", timing_body):
            continue
        return timing_body
    raise ValueError(f"no {kind or 'timing'} arc {related} to {pin} in {cell}")


def arc(text, cell, pin, related):
    """The four delay and transition tables of one timing arc of one cell."""
    body = timing_group(text, cell, pin, related)
    return {name: table(body, name) for name in TABLES}


def setup(text, cell, pin, related, clock_slew, data_slew):
    """Setup time for rising and falling data; index 1 is the clock transition."""
    body = timing_group(text, cell, pin, related, "setup_rising")
    return {edge: lookup(table(body, f"{edge}_constraint"), clock_slew, data_slew) for edge in ("rise", "fall")}


# ------------------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------------------

def lookup(entry, slew, load):
    """Bilinear interpolation in an NLDM table, extended linearly past its edges."""
    slews, loads, grid = entry

    def bracket(axis, value):
        upper = int(np.clip(np.searchsorted(axis, value), 1, len(axis) - 1))
        lower = upper - 1
        return lower, upper, (value - axis[lower]) / (axis[upper] - axis[lower])

    row, row_up, row_weight = bracket(slews, slew)
    col, col_up, col_weight = bracket(loads, load)
    near = grid[row, col] + (grid[row, col_up] - grid[row, col]) * col_weight
    far = grid[row_up, col] + (grid[row_up, col_up] - grid[row_up, col]) * col_weight
    return float(near + (far - near) * row_weight)


def chain_delay(stages, input_slew):
    """Rising and falling output delay of non-inverting stages, each (arc, load)."""
    delays = {}
    for edge in ("rise", "fall"):
        total, slew = 0.0, input_slew
        for entry, load in stages:
            total += lookup(entry[f"cell_{edge}"], slew, load)
            slew = lookup(entry[f"{edge}_transition"], slew, load)
        delays[edge] = total
    return delays


# ------------------------------------------------------------------------------
# Bridge figures
# ------------------------------------------------------------------------------

LIBRARY    = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
PREFIX     = "sky130_fd_sc_hd__"
CLOCK_SLEW = 0.10          # ns at the flip-flop clock pin
DATA_SLEW  = 0.10          # ns of the comparator output at pin cmp
STAGES     = [             # cell, output pin, input pin, load in pF
    ("dfrtp_1", "Q", "CLK", 0.004),
    ("and2_1",  "X", "A",   0.004),
    ("buf_2",   "X", "A",   0.020),
]


def bridge_figures(pdk_root, corner):
    """Clock to output of the steered output chain and setup of the decision flip-flop, in ns."""
    text = (Path(pdk_root) / LIBRARY.format(corner=corner)).read_text()
    stages = [(arc(text, PREFIX + cell, pin, related), load) for cell, pin, related, load in STAGES]
    delays = chain_delay(stages, CLOCK_SLEW)
    setups = setup(text, PREFIX + "dfrtp_1", "D", "CLK", CLOCK_SLEW, DATA_SLEW)
    return {"rise": delays["rise"], "fall": delays["fall"], "setup_rise": setups["rise"], "setup_fall": setups["fall"]}


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: python3 -m satvo.liberty PDK_ROOT CORNER...")
    print(f"{'corner':14s} {'rise':>7s} {'fall':>7s} {'setup_r':>8s} {'setup_f':>8s}")
    for corner in argv[2:]:
        figures = bridge_figures(argv[1], corner)
        print(f"{corner:14s} {figures['rise']:7.3f} {figures['fall']:7.3f} "
              f"{figures['setup_rise']:8.3f} {figures['setup_fall']:8.3f}")


if __name__ == "__main__":
    main(sys.argv)
