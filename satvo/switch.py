# ==============================================================================
# switch.py : on-resistance of the sampling switch at the input extremes
# ==============================================================================

import os
import sys
from pathlib import Path

from satvo import blocks, spice

LEVELS = (blocks.RON_LEVELS[0], blocks.RON_LEVELS[-1])   # ends of each pin's input range


def figures(table):
    """The resistance at each end of the range and the larger of the two, in ohms."""
    ohms = dict(table)
    if sorted(ohms) != sorted(LEVELS):
        raise spice.SimulationError(f"switch resistance read at {sorted(ohms)}, not at {list(LEVELS)}")
    low, high = ohms[LEVELS[0]], ohms[LEVELS[1]]
    return {"ron_low_ohm": low, "ron_high_ohm": high, "ron_ohm": max(low, high)}


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd, vref, vcm = (float(os.environ[f"SIGNOFF_{name}"]) for name in ("VDD", "VREF", "VCM"))
        corner = (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, vref, vcm)
        text = spice.run(blocks.switch_deck(corner, LEVELS), folder, "switch")
        values = figures(blocks.read_switch(text, LEVELS))
    except (KeyError, OSError, spice.SimulationError) as error:
        sys.exit(f"switch: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
