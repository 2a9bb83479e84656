# ==============================================================================
# converter.py : whole-converter bench, calibration then eight DC codes
# ==============================================================================

import os
import sys
from pathlib import Path

from satvo import blocks, calibration, controller, dc, model, spice

ROOT       = Path(__file__).resolve().parent.parent
PERIOD     = 6.25e-9
CYCLES     = 16
BITS       = 10
TRIM       = 6
RELEASE    = 2                   # clock cycles of reset before its release at a falling edge
CAL        = 26                  # rising edges from release to cal_done with runs of one
SETTLE     = 1                   # conversions dropped after calibration, so the rest run in steady state
STEP       = 20e-12              # 30 ps met a time reversal in d_cosim at ss_cold
UP         = " ".join(f"up{bit}" for bit in reversed(range(9)))
DN         = " ".join(f"dn{bit}" for bit in reversed(range(9)))
TRIMS      = " ".join(f"trim{bit}" for bit in reversed(range(TRIM)))
DOUT       = " ".join(f"dout{bit}" for bit in reversed(range(BITS)))
MODEL_SEED = 1


# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------

def edge(index):
    """Time of rising clock edge number index; the clock source rises from 0 over 100 ps."""
    return index * PERIOD + 50e-12


def conversion_start(index):
    """Rising edge that opens conversion index, counted from the first after calibration."""
    return edge(RELEASE + CAL + index * CYCLES)


def stimulus(inputs, vcm):
    """Pin voltages: input i is converted in conversion SETTLE + i, and applied half-way through the one before.

    Each input moves a quarter cycle after a clock edge. With the input breakpoint on the edge itself, the
    bridges' events fell on round times and ngspice stopped with a timestep too small at ss_cold.
    """
    pins = {1: [(0.0, vcm + inputs[0] / 2)], -1: [(0.0, vcm - inputs[0] / 2)]}
    for index, vin in enumerate(inputs[1:], start=1):
        at = conversion_start(SETTLE + index - 1) + CYCLES * PERIOD / 2 + PERIOD / 4
        for sign, points in pins.items():
            points += [(at, points[-1][1]), (at + 1e-9, vcm + sign * vin / 2)]
    return [" ".join(f"{time * 1e9:.4f}n {volts:.6f}" for time, volts in pins[sign]) for sign in (1, -1)]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(header, netlist, inputs, process, vdd, vcm, vref):
    first, last = conversion_start(SETTLE), conversion_start(SETTLE + len(inputs))
    stop = last + 2 * PERIOD
    pin_p, pin_n = stimulus(inputs, vcm)
    measures = [f"meas tran cal_done_at when v(cal_done)={vdd / 2} rise=1",
                f"meas tran supply_avg avg i(vsupply) from={first:.6e} to={last:.6e}",
                f"meas tran ref_integral integ i(vreference) from={first:.6e} to={last:.6e}"]
    measures += [f"meas tran trim_{bit} find v(trim{bit}) at={first:.6e}" for bit in range(TRIM)]
    for index in range(len(inputs)):
        fall = SETTLE + index + 1
        measures += [f"meas tran code{index}_{bit} find v(dout{bit}) when v(dvalid)={vdd / 2} fall={fall}" for bit in range(BITS)]
    release = (RELEASE + 0.5) * PERIOD
    return f"""Satvo converter on transistors with its controller
.include {header}
.include {netlist}
.include levels.spice
.include {ROOT}/benches/controller_bridge.inc
.include {ROOT}/benches/top_route.inc

* supplies, reference through 10 ohm
vsupply    vdd         0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 10

* clock with 100 ps edges, reset released at a falling edge; the comparator
* takes its clock from the controller's tree on cmp_clk
vclock     clk_source  0 pulse(0 {vdd} 0 100p 100p 3.025n 6.25n)
rclock     clk_source  clk 50
vreset     rst_n       0 pwl(0 0 {release * 1e9:.4f}n 0 {release * 1e9 + 0.1:.4f}n {vdd})
vrun       runlen16    0 0

* inputs through 50 ohm
vinp       inp_source  0 pwl({pin_p})
vinn       inn_source  0 pwl({pin_n})
rinp       inp_source  inp 50
rinn       inn_source  inn 50

xdut vdd 0 vref inp inn cmp_clk sample short {UP} {DN} {TRIMS} outp outn satvo_analog

* routed load of the cmp net on both comparator outputs, from the bridges' table,
* and the route estimate to the controller
coutp      outp        0 {{routed_cmp_load+top_route_estimate}}
coutn      outn        0 {{routed_cmp_load+top_route_estimate}}
xcontrol clk rst_n runlen16 outp cmp_clk sample short {UP} {DN} {TRIMS} {DOUT} dvalid cal_done
+ controller_bridge supply={vdd} process={process}

.control
set num_threads=1
save v(cal_done) v(dvalid) {" ".join(f"v(dout{bit})" for bit in range(BITS))} {" ".join(f"v(trim{bit})" for bit in range(TRIM))} vsupply#branch vreference#branch
tran {STEP:.3e} {stop:.6e}
{chr(10).join(measures)}
.endc
.end
"""


def calibration_deck(header, netlist, vdd, vcm, vref, process):
    """The calibration bench's sign search on the comparator alone, with the corner's parameters set last.

    The bench stops after its sign search, which probes no inner net, because only the trim code is compared.
    """
    return calibration.deck(header, netlist, {"vdd": vdd, "vref": vref, "vcm": vcm, "code_only": 1, "process": process},
                            extracted=False, comparator="levels.spice")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(text, inputs, vdd, vref):
    names = ["cal_done_at", "supply_avg", "ref_integral"] + [f"trim_{bit}" for bit in range(TRIM)]
    names += [f"code{index}_{bit}" for index in range(len(inputs)) for bit in range(BITS)]
    values = spice.read_values(text, names)
    expected = edge(RELEASE + CAL)
    if not 0 < values["cal_done_at"] - expected < 2.5e-9:
        raise spice.SimulationError(f"cal_done rose at {values['cal_done_at']:.4e} s, not just after {expected:.4e} s")
    codes = [dc.code_from_bits([dc.logic_level(values[f"code{index}_{bit}"], vdd) for bit in reversed(range(BITS))])
             for index in range(len(inputs))]
    trim = dc.code_from_bits([0] * (BITS - TRIM) + [dc.logic_level(values[f"trim_{bit}"], vdd) for bit in reversed(range(TRIM))])
    result = dc.dc_figures(inputs, codes, vref)
    offset = dc.offset_fit(inputs, codes, vref)["offset_lsb"]
    conversions = len(inputs)
    return codes, {
        "dc_error_lsb": result["dc_error_lsb"],
        "gain_error_pct": result["gain_error_pct"],
        "offset_lsb": abs(offset),
        "offset_signed_lsb": offset,
        "supply_current_ua": -values["supply_avg"] * 1e6,
        "ref_charge_pc": -values["ref_integral"] / conversions * 1e12,
        "trim_code": trim,
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, vref, vcm = (float(os.environ[f"SIGNOFF_{name}"]) for name in ("VDD", "VREF", "VCM"))
    process = controller.bridge_process(os.environ["SIGNOFF_PROCESS"])
    inputs = dc.spread_inputs(vref)

    (folder / "levels.spice").write_text(blocks.levels_netlist())
    image = folder / "controller_cosim.vvp"
    image.unlink(missing_ok=True)
    image.symlink_to(ROOT / "build" / "rtl" / "controller_cosim.vvp")

    text = spice.run(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], inputs, process, vdd, vcm, vref), folder, "converter")
    codes, values = figures(text, inputs, vdd, vref)

    # The comparator and the blocks alone take other mismatch draws than the ones in the converter, so samples
    # skip the calibration reference and the model.
    model_codes = []
    if not os.environ.get("SIGNOFF_SEED"):
        reference = spice.read_values(spice.run(calibration_deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, vcm, vref, process),
                                                folder, "calibration"), ["trim_code"])["trim_code"]
        values["trim_code_reference"] = reference
        values["trim_code_error"] = abs(values["trim_code"] - reference)

        temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        # Transient simulation is noiseless, so the model converts without comparator or kT/C noise, which
        # would otherwise move its sign search or a code by one in some seeds, and the noise run is left out.
        parameters, _ = blocks.measure(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder / "blocks",
                                       os.environ["SIGNOFF_PROCESS"], vdd, vref, vcm, temperature, noise=False)
        model_codes, model_trim = model.convert(parameters, inputs, MODEL_SEED, runlen=1, noise=False)
        values["model_error_lsb"] = dc.model_error(codes, list(model_codes))
        values["model_trim_code"] = model_trim

    for index, (vin, code) in enumerate(zip(inputs, codes)):
        print(f"input{index + 1} = {vin:.6f}")
        print(f"code{index + 1} = {code}")
    for index, code in enumerate(model_codes):
        print(f"model_code{index + 1} = {code}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
