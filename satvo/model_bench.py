# ==============================================================================
# model_bench.py : model SNDR from block simulations at the corner
# ==============================================================================

import os
import sys
from pathlib import Path

from satvo import blocks, model, parameters as parameter_file

SEED = 1


def report(parameters, figures):
    """The parameters as printed, in the units of the datasheet."""
    lines = [("alpha", parameters.alpha)]
    lines += [(f"weight{bit}", weight) for bit, weight in enumerate(parameters.weights)]
    lines += [("unit_cap_ff", parameters.unit_cap * 1e15)]
    lines += [(f"switch_ron_{round(volts * 1000)}mv_ohm", ohms) for volts, ohms in parameters.switch_ron]
    lines += [("trip32_mv", parameters.trip32 * 1e3),
              ("trim_step_mv", parameters.trim_step * 1e3),
              ("noise_mv", parameters.noise * 1e3),
              ("decision_1mv_ns", parameters.decision_1mv * 1e9),
              ("decision_250uv_ns", figures["decision_250uv"] * 1e9),
              ("regeneration_ps", parameters.regeneration * 1e12),
              ("capture_dac_ns", parameters.capture_dac * 1e9),
              ("capture_decision_ns", parameters.capture_decision * 1e9)]
    return [f"{name} = {value:.6g}" for name, value in lines]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, vref, vcm = (float(os.environ[f"SIGNOFF_{name}"]) for name in ("VDD", "VREF", "VCM"))
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15

    parameters, figures = blocks.measure(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder,
                                         os.environ["SIGNOFF_PROCESS"], vdd, vref, vcm, temperature)
    parameter_file.save(parameters, folder / "parameters.json")
    print("\n".join(report(parameters, figures)))
    print(f"sndr_db = {model.sndr_db(parameters, SEED):.4f}")


if __name__ == "__main__":
    sys.exit(main())
