# ==============================================================================
# calibration.py : trim sign search and trip points on the comparator
# ==============================================================================

import os
import sys
from pathlib import Path

from satvo import blocks, controller, spice

ROOT       = Path(__file__).resolve().parent.parent
DECK       = ROOT / "benches" / "calibration.sp"
COMPARATOR = f".include {ROOT}/build/xschem/comparator.spice"
FIGURES    = ["trim_code", "residual_offset_mv", "offset_before_trim_mv", "final_step_mv", "first_decision_shift_mv",
              "first_decision_error_mv"]
CROSS_MODE = "residual_offset_cm_mv"   # from the searches at 0.8 V and 1.0 V, which run at tt alone


def deck(header, netlist, parameters, extracted, comparator=None, bench=DECK):
    """A bench that holds the comparator, the calibration bench unless named, on the corner's header and netlist.

    The bench's own include of the schematic comparator is dropped, or replaced by the include comparator, so that
    the netlist's comparator is the one simulated, and its inner nets take the extraction's names where extracted.
    The parameters are set last, so that they override the bench's own; the calibration bench takes process, which
    picks the bridges' routed times, from them alone.
    """
    lines = Path(bench).read_text().replace("$ROOT", str(ROOT)).splitlines()
    if COMPARATOR not in lines:
        raise spice.SimulationError(f"{Path(bench).name} no longer includes the comparator as expected")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    body = [f".include {comparator}" if line == COMPARATOR else line for line in body
            if line != COMPARATOR or comparator]
    settings = " ".join(f"{name}={value}" for name, value in parameters.items())
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, f".param {settings}", ".end", ""])
    return blocks.probes(text, extracted)


def figures(text, process):
    """The bench's figures by name; at tt they include the offset after a trim at the other end of the
    common-mode range."""
    return spice.read_values(text, FIGURES + [CROSS_MODE] if process == 0 else FIGURES)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        process = controller.bridge_process(os.environ["SIGNOFF_PROCESS"])
        extracted = blocks.flattened(Path(netlist).read_text())
        text = spice.run(deck(header, netlist, {"process": process}, extracted), folder, "calibration")
        values = figures(text, process)
    except (KeyError, OSError, ValueError, spice.SimulationError) as error:
        sys.exit(f"calibration: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
