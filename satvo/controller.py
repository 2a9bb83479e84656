# ==============================================================================
# controller.py : controller testbenches and ideal converter reference
# ==============================================================================

import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

from satvo import spice

ROOT       = Path(__file__).resolve().parent.parent
RTL        = ROOT / "rtl" / "controller.sv"
BENCHES    = {"controller_tb": ROOT / "rtl" / "tb" / "controller_tb.sv",
              "controller_reset_tb": ROOT / "rtl" / "tb" / "controller_reset_tb.sv"}
BITS       = 10
TRIM_CODES = 64


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Ideal converter
# ------------------------------------------------------------------------------

def ideal_code(volts, vref=1.2):
    """Offset-binary code of a differential input, 512 at zero, one LSB of vref / 512."""
    code = math.floor(volts / (vref / 512)) + 2 ** (BITS - 1)
    return min(max(code, 0), 2 ** BITS - 1)


def ideal_trim(offset, step):
    """Code at which a noise-free sign search ends: the highest code whose decision is still a one."""
    if step <= 0:
        raise ValueError("the trim step must be positive")
    ones = [code for code in range(TRIM_CODES) if offset - (code - 31.5) * step > 0]
    return max(ones) if ones else 0


# ------------------------------------------------------------------------------
# Bridge corner
# ------------------------------------------------------------------------------

def bridge_process(process):
    """The process parameter of controller_bridge: -1 for ss, 0 for tt and 1 for ff Liberty figures."""
    settings = {"ss": -1, "tt": 0, "ff": 1}
    if process not in settings:
        raise ValueError(f"no Liberty figures for process {process!r}")
    return settings[process]


# ------------------------------------------------------------------------------
# Testbench output
# ------------------------------------------------------------------------------

def read_figures(text, names):
    """The named figures printed once each; a FAIL line must be counted."""
    try:
        found = spice.read_values(text, names)
    except spice.SimulationError as error:
        raise BenchError(str(error)) from None
    fails = sum(line.startswith("FAIL") for line in text.splitlines())
    if "failures" in found and fails > found["failures"]:
        raise BenchError(f"{fails} FAIL lines but failures = {found['failures']:g}")
    return found


def simulate(name, folder):
    """Compile one testbench with the RTL and run it; its output is returned."""
    image = Path(folder) / f"{name}.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", name, str(RTL), str(BENCHES[name])],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog failed on {name}: {compile_run.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    output = run.stdout + run.stderr
    (Path(folder) / f"{name}.log").write_text(output)
    if run.returncode != 0:
        raise BenchError(f"vvp exited with {run.returncode} on {name}")
    return output


def bench(folder):
    checked = read_figures(simulate("controller_tb", folder), ["checks", "failures", "cal_time_ns"])
    reset = read_figures(simulate("controller_reset_tb", folder), ["reset_checks", "reset_unknowns"])
    if checked["cal_time_ns"] <= 0:
        raise BenchError("no calibration with runs of sixteen was timed")
    return {"failures": int(checked["failures"]), "reset_unknowns": int(reset["reset_unknowns"]),
            "cal_time_ns": checked["cal_time_ns"]}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    with tempfile.TemporaryDirectory() as scratch:
        figures = bench(folder or scratch)
    print(f"failures = {figures['failures']}")
    print(f"reset_unknowns = {figures['reset_unknowns']}")
    print(f"cal_time_ns = {figures['cal_time_ns']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        sys.exit(f"controller bench: {error}")
