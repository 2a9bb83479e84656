# ==============================================================================
# liberty.py : clock-to-output delay of a cell chain from Liberty
# ==============================================================================

import re
import sys
from pathlib import Path

import numpy as np

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# input edges that launch each output edge
SENSES = {"positive_unate": {"rise": ("rise",), "fall": ("fall",)},
          "negative_unate": {"rise": ("fall",), "fall": ("rise",)},
          "non_unate":      {"rise": ("rise", "fall"), "fall": ("rise", "fall")}}
LAUNCH = {"rising_edge": ("rise",), "falling_edge": ("fall",)}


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


def timing_groups(text, cell, pin, related):
    """The bodies of every timing group of one pin of one cell with the given related pin."""
    match = re.search(rf"\bcell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)\s*{{", text)
    if not match:
        raise ValueError(f"no cell {cell}")
    body = group(text, match.start())
    match = re.search(rf"\bpin\s*\(\s*\"?{re.escape(pin)}\"?\s*\)\s*{{", body)
    if not match:
        raise ValueError(f"no pin {pin} in {cell}")
    pin_body = group(body, match.start())
    bodies = [group(pin_body, timing.start()) for timing in re.finditer(r"\btiming\s*\(\s*\)\s*{", pin_body)]
    return [body for body in bodies if re.search(rf"related_pin\s*:\s*\"?{re.escape(related)}\"?\s*;", body)]


def attribute(body, name):
    match = re.search(rf"\b{name}\s*:\s*\"?(\w+)\"?\s*;", body)
    return match[1] if match else None


def timing_group(text, cell, pin, related, kind=None):
    """The body of one timing group of one pin of one cell, picked by related pin and timing type."""
    for body in timing_groups(text, cell, pin, related):
        if not kind or attribute(body, "timing_type") == kind:
            return body
    raise ValueError(f"no {kind or 'timing'} arc {related} to {pin} in {cell}")


def arcs(text, cell, pin, related):
    """Every delay arc of one cell from one related pin: its sense, the input edges that launch it, and four tables.

    A multiplexer's select pin has a positive and a negative arc, and a flip-flop's clock arc is launched by the
    rising edge alone, so a chain must follow all of them.
    """
    found = []
    for body in timing_groups(text, cell, pin, related):
        kind = attribute(body, "timing_type") or "combinational"
        sense = attribute(body, "timing_sense")
        if kind in LAUNCH:
            launch = {edge: LAUNCH[kind] for edge in ("rise", "fall")}
        elif kind == "combinational" and sense in SENSES:
            launch = {edge: SENSES[sense][edge] for edge in ("rise", "fall")}
        elif kind == "combinational":
            raise ValueError(f"arc {related} to {pin} in {cell} has no timing sense")
        else:
            continue
        found.append({"sense": sense, "launch": launch, **{name: table(body, name) for name in TABLES}})
    if not found:
        raise ValueError(f"no delay arc {related} to {pin} in {cell}")
    return found


def arc(text, cell, pin, related):
    """The first delay arc of one cell from one related pin."""
    return arcs(text, cell, pin, related)[0]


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
    """Latest rising and falling output of a chain of stages, each (arcs, load), from a rising edge at its input.

    Each stage keeps, for each output edge, the latest arrival over its arcs and launching edges, with that
    arrival's slew.
    """
    arrivals = {"rise": (0.0, input_slew)}
    for entries, load in stages:
        latest = {}
        for entry in entries:
            for edge in ("rise", "fall"):
                for source in entry["launch"][edge]:
                    if source not in arrivals:
                        continue
                    time, slew = arrivals[source]
                    candidate = (time + lookup(entry[f"cell_{edge}"], slew, load), lookup(entry[f"{edge}_transition"], slew, load))
                    if edge not in latest or candidate[0] > latest[edge][0]:
                        latest[edge] = candidate
        if not latest:
            raise ValueError("a stage has no arc from the edges that reach it")
        arrivals = latest
    if set(arrivals) != {"rise", "fall"}:
        raise ValueError(f"the chain gives only a {', '.join(arrivals)} edge at its output")
    return {edge: time for edge, (time, _) in arrivals.items()}


# ------------------------------------------------------------------------------
# Bridge figures
# ------------------------------------------------------------------------------

LIBRARY    = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
PREFIX     = "sky130_fd_sc_hd__"
CLOCK_SLEW = 0.10          # ns at the flip-flop clock pin
DATA_SLEW  = 0.10          # ns of the comparator output at pin cmp

# The analog corner of each bridge process and the Liberty corner that times it. The supply is at or below
# the analog corner's. Of the ff libraries at or below 1.9 V (1.56, 1.65 and 1.76 V at -40 C, 1.65 V at
# 100 C), the 100 C one is nearest to 85 C.
CORNERS    = {"ss": "ss_n40C_1v60", "tt": "tt_025C_1v80", "ff": "ff_100C_1v65"}

# Paths from a register to a pin, from a Yosys synthesis of rtl/controller.sv to sky130_fd_sc_hd at tt with
# loads from its fanout, each ending in the buffer that drives the pin. UP, DN, SAMPLE, SHORT and the status
# outputs leave registers; the trim chain is the slowest TRIM path, whose multiplexer select comes from the
# state register.
CHAINS     = {             # cell, output pin, input pin, load in pF
    "registered": [("dfrtp_1",  "Q", "CLK",  0.004),
                   ("buf_2",    "X", "A",    0.020)],
    "trim":       [("dfrtp_1",  "Q", "CLK",  0.057),
                   ("mux2_1",   "X", "S",    0.002),
                   ("buf_2",    "X", "A",    0.020)],
}

# Pin cmp reaches the UP and DN registers through their enable multiplexer, so the bridge takes it late by
# that multiplexer's data arc and the flip-flop's setup. An inverting multiplexer is taken, because the
# non-inverting one is 0.6 ns slower on a falling input at the slow corner.
CAPTURE    = ("mux2i_1", "Y", "A1", 0.002)


def capture_time(entry, setups, slew, load):
    """Time from an edge at the multiplexer input to the clock edge that still takes it, for each input edge."""
    if entry["sense"] not in ("positive_unate", "negative_unate"):
        raise ValueError("the capture arc must be unate")
    turned = {SENSES[entry["sense"]][output][0]: output for output in ("rise", "fall")}
    return {edge: lookup(entry[f"cell_{turned[edge]}"], slew, load) + setups[turned[edge]] for edge in ("rise", "fall")}


def bridge_figures(pdk_root, corner):
    """Clock to output of each chain and the capture time of pin cmp, rise and fall, in ns."""
    text = (Path(pdk_root) / LIBRARY.format(corner=corner)).read_text()
    figures = {}
    for name, chain in CHAINS.items():
        stages = [(arcs(text, PREFIX + cell, pin, related), load) for cell, pin, related, load in chain]
        delays = chain_delay(stages, CLOCK_SLEW)
        figures |= {f"{name}_rise": delays["rise"], f"{name}_fall": delays["fall"]}
    cell, pin, related, load = CAPTURE
    setups = setup(text, PREFIX + "dfrtp_1", "D", "CLK", CLOCK_SLEW, DATA_SLEW)
    capture = capture_time(arc(text, PREFIX + cell, pin, related), setups, DATA_SLEW, load)
    return figures | {f"capture_{edge}": capture[edge] for edge in ("rise", "fall")}


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m satvo.liberty PDK_ROOT")
    names = [f"{name}_{edge}" for name in CHAINS for edge in ("rise", "fall")] + ["capture_rise", "capture_fall"]
    print(f"{'process':8s} {'library':14s}" + "".join(f" {name:>16s}" for name in names))
    for process, corner in CORNERS.items():
        figures = bridge_figures(argv[1], corner)
        print(f"{process:8s} {corner:14s}" + "".join(f" {figures[name]:16.3f}" for name in names))


if __name__ == "__main__":
    main(sys.argv)
