# ==============================================================================
# test_blocks.py : figures that the block simulations hand to the model
# ==============================================================================

import math
from pathlib import Path

import pytest

from satvo import blocks
from satvo.spice import SimulationError

CASES   = Path(__file__).parent / "cases"
NETLIST = (CASES / "cdac_capacitors.spice").read_text()
BINARY  = (1, 2, 4, 8, 16, 32, 64, 128, 256)
VREF    = 1.2


# ------------------------------------------------------------------------------
# Capacitor weights
# ------------------------------------------------------------------------------

def test_weights_of_the_binary_array():
    assert blocks.bit_weights(NETLIST) == BINARY


def test_units_count_both_halves_and_skip_dummies():
    units = blocks.capacitor_units(NETLIST)
    assert units[("p", 8)] == 256 and units[("n", 8)] == 256
    assert units[("p", 0)] == 1 and units[("n", 0)] == 1
    assert sum(value for (side, _), value in units.items() if side == "p") == 511


def test_array_holds_512_units_a_side_with_its_dummy():
    assert blocks.array_units(NETLIST) == 512


def test_a_short_half_shrinks_the_array_and_unequal_sides_fail():
    slipped = NETLIST.replace("XCPA7 TOPP bpa7 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=64 m=64 mult=64",
                              "XCPA7 TOPP bpa7 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=56 m=56 mult=56")
    with pytest.raises(ValueError):
        blocks.array_units(slipped)
    both = slipped.replace("XCNA7 TOPN bna7 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=64 m=64 mult=64",
                           "XCNA7 TOPN bna7 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=56 m=56 mult=56")
    assert blocks.array_units(both) == 504


def test_one_short_half_lowers_its_bit_by_half_the_slip():
    text = NETLIST.replace("XCPA7 TOPP bpa7 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=64 m=64 mult=64",
                           "XCPA7 TOPP bpa7 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=56 m=56 mult=56")
    weights = blocks.bit_weights(text)
    assert weights[7] == 124
    assert weights[:7] + weights[8:] == BINARY[:7] + BINARY[8:]


def test_continuation_lines_are_joined():
    text = NETLIST.replace("XCNB3 TOPN bnb3 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=4 m=4 mult=4",
                           "XCNB3 TOPN bnb3 sky130_fd_pr__cap_mim_m3_1\n+ W=1 L=1 MF=4 m=4 mult=4")
    assert blocks.bit_weights(text) == BINARY


@pytest.mark.parametrize("old, new", [
    ("MF=32 m=32 mult=32", "MF=32 m=32 mult=16"),
    ("XCPA1 TOPP bpa1 sky130_fd_pr__cap_mim_m3_1 W=1 L=1", "XCPA1 TOPP bpa1 sky130_fd_pr__cap_mim_m3_1 W=2 L=1"),
    ("XCPA1 TOPP bpa1 sky130_fd_pr__cap_mim_m3_1 W=1 L=1", "XCPA1 TOPP bpa1 sky130_fd_pr__cap_mim_m3_1 L=1"),
    ("XCNL TOPN bnl", "XCNL TOPN bpl"),
    ("XCNB2 TOPN bnb2", "XCNB2 TOPN node7"),
    ("m=2 mult=2", "m=two mult=two"),
])
def test_garbled_capacitor_lines_raise(old, new):
    assert old in NETLIST
    with pytest.raises(ValueError):
        blocks.bit_weights(NETLIST.replace(old, new))


def test_missing_bit_raises():
    text = "\n".join(line for line in NETLIST.splitlines() if " bpa4 " not in line and " bpb4 " not in line)
    with pytest.raises(ValueError, match="p4"):
        blocks.bit_weights(text)


def test_netlist_without_the_dac_raises():
    with pytest.raises(ValueError):
        blocks.bit_weights(NETLIST.replace(".subckt cdac", ".subckt cdac2"))
    with pytest.raises(ValueError):
        blocks.bit_weights(NETLIST.replace(".ends", ""))


# ------------------------------------------------------------------------------
# Alpha and the unit capacitor
# ------------------------------------------------------------------------------

def residues(share, scale=0.99, offset=1e-3):
    """Top-plate reads before and after the switch, +vin then -vin, each pair scaled alike by the read."""
    pairs = []
    for bits in blocks.ALPHA_STEPS:
        vin = VREF * sum(BINARY[bit] for bit in bits) / 512
        pairs.append((scale * vin + offset, scale * (vin - share * vin) + offset,
                      -scale * vin + offset, scale * (share * vin - vin) + offset))
    return pairs


def inputs():
    return [VREF * sum(BINARY[bit] for bit in bits) / 512 for bits in blocks.ALPHA_STEPS]


def test_alpha_known_answer_whatever_the_read_scale_and_offset():
    assert blocks.alpha(residues(0.95), BINARY, VREF, inputs(), 512) == pytest.approx([0.95], abs=1e-12)
    assert blocks.alpha(residues(0.95, scale=0.5), BINARY, VREF, inputs(), 512) == pytest.approx([0.95], abs=1e-12)


def test_alpha_of_a_weight_read_at_half_is_refused():
    with pytest.raises(SimulationError):
        blocks.alpha(residues(0.95), BINARY[:8] + (128,), VREF, inputs(), 512)


def test_alpha_with_reads_swapped_fails():
    swapped = [(after_p, before_p, after_n, before_n) for before_p, after_p, before_n, after_n in residues(0.95)]
    with pytest.raises(SimulationError):
        blocks.alpha(swapped, BINARY, VREF, inputs(), 512)
    crossed = [(before_n, after_n, before_p, after_p) for before_p, after_p, before_n, after_n in residues(0.95)]
    with pytest.raises(SimulationError):
        blocks.alpha(crossed, BINARY, VREF, inputs(), 512)


def printed_alpha(share, unit_charge=-1.3542e-12, drop=None):
    lines = []
    for pair, (before_p, after_p, before_n, after_n) in enumerate(residues(share)):
        lines += [f"before_{pair}_0          =  {before_p:.6e}", f"after_{pair}_0           =  {after_p:.6e}",
                  f"before_{pair}_1          =  {before_n:.6e}", f"after_{pair}_1           =  {after_n:.6e}"]
    lines.append(f"unit_charge         =  {unit_charge:.5e} from=  0.00000e+00 to=  1.00000e-08")
    return "\n".join(line for line in lines if not drop or not line.startswith(drop + " "))


def test_alpha_and_unit_read_from_printed_values():
    shares, unit = blocks.read_alpha(printed_alpha(0.962), BINARY, VREF, inputs(), 512)
    assert shares == pytest.approx([0.962], abs=1e-6)
    assert unit == pytest.approx(2.645e-15, rel=1e-3)


@pytest.mark.parametrize("text", [printed_alpha(0.962, drop="after_0_1"), printed_alpha(0.962, unit_charge=1.3542e-12),
                                  printed_alpha(0.962).replace("-", "x", 1), ""])
def test_missing_or_garbled_alpha_run_raises(text):
    with pytest.raises(SimulationError):
        blocks.read_alpha(text, BINARY, VREF, inputs(), 512)


# ------------------------------------------------------------------------------
# Switch, trim, noise and decision time
# ------------------------------------------------------------------------------

def printed_drops(ohms):
    lines = []
    for index, value in enumerate(ohms):
        lines += [f"drop{index}_0 = 1.0e-4", f"drop{index}_1 = {1.0e-4 + value * blocks.RON_CURRENT:.6e}"]
    return "\n".join(lines)


def test_switch_resistance_at_each_level():
    table = blocks.read_switch(printed_drops([70, 77, 84, 93, 102]))
    assert [volts for volts, _ in table] == list(blocks.RON_LEVELS)
    assert [ohms for _, ohms in table] == pytest.approx([70, 77, 84, 93, 102])


def test_switch_run_with_a_level_missing_or_open_raises():
    with pytest.raises(SimulationError):
        blocks.read_switch(printed_drops([70, 77, 84, 93]))
    with pytest.raises(SimulationError):
        blocks.read_switch(printed_drops([70, 77, 84, 93, -5]))


def test_trip_point_and_step():
    trip32, step = blocks.read_trim("trip_31 = -0.0015\ntrip_32 = -0.0007\ntrip_33 = 0.0001\n")
    assert trip32 == pytest.approx(-0.7e-3)
    assert step == pytest.approx(0.8e-3)


def test_trip_points_falling_with_the_code_raise():
    with pytest.raises(SimulationError):
        blocks.read_trim("trip_31 = 0.0001\ntrip_32 = -0.0007\ntrip_33 = -0.0015\n")
    with pytest.raises(SimulationError):
        blocks.read_trim("trip_31 = -0.0015\ntrip_32 = -0.0007\n")


def test_noise_in_volts_and_garbled_noise():
    assert blocks.read_noise("noise_mv = 0.163156\n") == pytest.approx(0.163156e-3)
    with pytest.raises(SimulationError):
        blocks.read_noise("noise_mv = nan\n")


def printed_delays(times):
    names = [f"delay_{name}_{sign}_{side}" for name in ("1mv", "250uv") for sign in ("high", "low") for side in ("p", "n")]
    return "\n".join(f"{name} = {time:.6e} targ= 8.6e-09 trig= 7.3e-09" for name, time in zip(names, times))


@pytest.mark.parametrize("order", [1, -1])
def test_decision_time_is_the_slowest_edge_in_either_order(order):
    slow = [1.26e-9, 1.37e-9, 1.38e-9, 1.26e-9][::order]
    quarter = [1.31e-9, 1.43e-9, 1.44e-9, 1.33e-9][::order]
    assert blocks.read_delay(printed_delays(slow + quarter)) == pytest.approx((1.38e-9, 1.44e-9))


def test_decision_time_outside_the_half_cycle_raises():
    with pytest.raises(SimulationError):
        blocks.read_delay(printed_delays([1.26e-9, 1.37e-9, 3.2e-9, 1.26e-9] + [1.4e-9] * 4))


def test_regeneration_from_two_decision_times():
    assert blocks.regeneration(1.375e-9, 1.375e-9 + math.log(4) * 45e-12) == pytest.approx(45e-12)


def test_regeneration_with_the_times_swapped_raises():
    with pytest.raises(ValueError):
        blocks.regeneration(1.4375e-9, 1.375e-9)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_extracted_comparator_probes_are_flattened():
    text = "meas tran t_on when v(xdut.x1.en)=0.9\nlet level = v(xdut.pp)\n.ic v(xdut.qp)=0\n"
    renamed = blocks.probes(text, extracted=True)
    assert "v(xdut.x1_en)" in renamed and "v(xdut.pp)" in renamed and "v(xdut.qp)" in renamed
    assert blocks.probes(text, extracted=False) == text


def test_extraction_is_told_from_a_schematic():
    schematic = ".subckt comparator VDD VSS\nx1 VDD VSS a b preamp\nx2 VDD VSS a b latch\n.ends\n"
    extracted = ".subckt comparator VDD VSS\nX0 qp qn VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15\n.ends\n"
    assert not blocks.flattened(schematic)
    assert blocks.flattened(extracted)


def test_reused_benches_keep_their_circuit_and_lose_their_control():
    lines = blocks.circuit_lines("trim")
    assert ".include levels.spice" in lines
    assert not any(line.strip().lower() in (".control", ".end") for line in lines)
    assert any(line.startswith("xdut ") for line in lines)


def halved(lo, hi, rounds, trip):
    """Inputs that a bisection evaluates and the bracket it ends at."""
    inputs = []
    for _ in range(rounds):
        mid = (lo + hi) / 2
        inputs.append(mid)
        lo, hi = (lo, mid) if mid > trip else (mid, hi)
    return inputs, (lo, hi)


@pytest.mark.parametrize("trip", [-1.8e-3, -1.2e-3, -0.9375e-3 + 1e-9, -0.41e-3, -0.05e-3])
def test_narrowed_search_ends_as_the_wide_one(trip):
    wide = (-30e-3, 30e-3, 14)
    first = blocks.narrowed(*wide, blocks.TRIP_GUESS, 6)
    assert first[2] == 9
    inputs, end = halved(*first, trip)
    wide_inputs, wide_end = halved(*wide, trip)
    assert end == pytest.approx(wide_end, abs=1e-15)
    assert all(any(abs(value - other) < 1e-15 for other in wide_inputs) for value in inputs)


def test_narrowed_bracket_stays_inside_the_wide_one():
    for guess in (-1.0, -3.1e-3, 0.6e-3, 1.0):
        lo, hi, rounds = blocks.narrowed(-3.0e-3, 0.5e-3, 11, guess, 3)
        assert -3.0e-3 <= lo < hi <= 0.5e-3
        assert hi - lo == pytest.approx(3.5e-3 / 4) and rounds == 9


def test_searches_start_narrow_and_widen_once():
    corner = ("header.spice", "cells.spice", 1.8, 1.2, 0.9)
    trim = blocks.trim_deck(corner)
    assert "let lo_start = -1.875000e-03" in trim and "let lo_start = -3.000000e-02" in trim
    assert trim.count("let widened = 1") == 3 and trim.count("quit 1") == 3
    assert "trip32 - trip31" in trim.split("alterparam code = 33")[0].split("alterparam code = 31")[1]
    delay = blocks.delay_deck(corner, -0.6e-3, extracted=False)
    assert "let lo_start = -6.000000e-04" in delay and "let hi_start = -4.000000e-04" in delay
    assert "let rounds = 7" in delay and "let rounds = 9" in delay


def test_alpha_run_ends_at_its_last_read():
    corner = ("header.spice", "cells.spice", 1.8, 1.2, 0.9)
    text, _ = blocks.alpha_deck(corner, BINARY, 512, {"registered_rise": 0.9, "registered_fall": 0.9})
    reads = [float(line.split("at=")[1]) for line in text.splitlines() if "find residue at=" in line]
    stop = float(next(line for line in text.splitlines() if line.startswith("tran ")).split()[2])
    assert 0 < stop - max(reads) <= 0.1e-9


def printed_runs(weights, units):
    """ngspice output of each block run, with alpha 0.95, as spice.run would return it."""
    lines = []
    for pair, bits in enumerate(blocks.ALPHA_STEPS):
        vin = VREF * sum(weights[bit] for bit in bits) / units
        for half, sign in enumerate((1, -1)):
            lines += [f"before_{pair}_{half} = {sign * vin:.6e}", f"after_{pair}_{half} = {sign * 0.05 * vin:.6e}"]
    alpha = "\n".join(lines + ["unit_charge = -1.3e-12"])
    switch = "\n".join(f"drop{index}_{end} = {end * 0.008:.4e}" for index in range(len(blocks.RON_LEVELS)) for end in range(2))
    trim = "trip_31 = -1.45e-3\ntrip_32 = -0.64e-3\ntrip_33 = 0.19e-3"
    delay = "\n".join(f"delay_{name}_{sign}_{side} = {time:.4e}" for name, time in (("1mv", 1.38e-9), ("250uv", 1.44e-9))
                      for sign in ("high", "low") for side in ("p", "n"))
    return {"alpha": alpha, "switch": switch, "trim": trim, "noise": "noise_mv = 0.163", "delay": delay}


@pytest.mark.parametrize("noise", [True, False])
def test_noise_run_is_left_out_when_asked(tmp_path, monkeypatch, noise):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST + ".subckt comparator VDD VSS\nX0 a b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    runs = printed_runs(blocks.bit_weights(NETLIST), blocks.array_units(NETLIST))
    names = []

    def run(deck, folder, name):
        names.append(name)
        return runs[name]

    monkeypatch.setattr(blocks.spice, "run", run)
    parameters, _ = blocks.measure("header.spice", netlist, tmp_path / "blocks", "tt", 1.8, VREF, 0.9, 300.15, noise=noise)
    assert names == ["alpha", "switch", "trim"] + ["noise"] * noise + ["delay"]
    assert parameters.noise == pytest.approx(0.163e-3 if noise else 0.0)
    assert parameters.alpha == pytest.approx(0.95)


# ------------------------------------------------------------------------------
# Capture windows from the routed delays
# ------------------------------------------------------------------------------

def routed(dac=(-0.30, -0.28), decision=(-0.25, -0.27)):
    table = {"clock_fall": 1.0115}
    for group, (rise, fall) in (("capture_dac", dac), ("capture_decision", decision)):
        table[f"{group}_rise"], table[f"{group}_fall"] = rise, fall
    return table


def test_window_is_half_period_less_clock_and_capture():
    dac, decision = blocks.capture_windows(routed())
    assert dac == pytest.approx(3.125e-9 - (1.0115 - 0.28) * 1e-9)
    assert decision == pytest.approx(3.125e-9 - (1.0115 - 0.25) * 1e-9)


def test_window_takes_the_earlier_capture_in_either_order():
    assert blocks.capture_windows(routed(dac=(-0.28, -0.30)))[0] == pytest.approx(blocks.capture_windows(routed())[0])


def test_missing_capture_fails():
    table = routed()
    del table["capture_dac_fall"]
    with pytest.raises(KeyError):
        blocks.capture_windows(table)


def test_window_outside_the_half_cycle_fails():
    with pytest.raises(SimulationError):
        blocks.capture_windows(routed(decision=(2.5, 2.5)))
