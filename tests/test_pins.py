# ==============================================================================
# test_pins.py : analog pin loads of the controller's outputs
# ==============================================================================

import pytest

from satvo import pins
from satvo.pins import PinError

VDD = 1.8


def charges(farads, scale=1.0):
    """ngspice-like charge values for every port, the falling edge scale times the rising one."""
    values = {}
    for port, net in pins.PORTS.items():
        values[f"q_{net}_a"] = farads[port] * VDD
        values[f"q_{net}_b"] = -farads[port] * VDD * scale
    return values


def uniform(farads):
    return {port: farads for port in pins.PORTS}


# ------------------------------------------------------------------------------
# Capacitance from charge
# ------------------------------------------------------------------------------

def test_capacitance_is_charge_over_swing():
    found = pins.capacitances(charges(uniform(5e-15)), VDD)
    assert found["up[8]"] == pytest.approx(5e-15)


def test_larger_edge_is_taken_in_either_order():
    assert pins.capacitances(charges(uniform(4e-15), 1.5), VDD)["sample"] == pytest.approx(6e-15)
    assert pins.capacitances(charges(uniform(6e-15), 1 / 1.5), VDD)["sample"] == pytest.approx(6e-15)


def test_no_charge_fails():
    with pytest.raises(PinError):
        pins.capacitances(charges(uniform(0.0)), VDD)


def test_missing_charge_fails():
    values = charges(uniform(5e-15))
    del values["q_t5_b"]
    with pytest.raises(KeyError):
        pins.capacitances(values, VDD)


# ------------------------------------------------------------------------------
# Loads file
# ------------------------------------------------------------------------------

def test_loads_take_the_largest_corner_and_the_route():
    low, high = uniform(2e-15), uniform(2e-15)
    high["trim[5]"] = 20e-15
    loads = pins.read_loads(pins.loads_text({"tt": low, "ss_cold": high}))
    assert loads["trim[5]"] == pytest.approx(20e-15 + pins.ROUTE_ESTIMATE)
    assert loads["up[0]"] == pytest.approx(2e-15 + pins.ROUTE_ESTIMATE)


def test_corner_short_of_a_port_fails():
    partial = uniform(2e-15)
    del partial["sample"]
    with pytest.raises(PinError):
        pins.loads_text({"tt": uniform(2e-15), "ss_cold": partial})


def test_garbled_load_line_fails():
    text = pins.loads_text({"tt": uniform(2e-15)}) + "set_load 0.02 [all_outputs]\n"
    with pytest.raises(PinError):
        pins.read_loads(text)


def test_missing_port_fails():
    text = "\n".join(line for line in pins.loads_text({"tt": uniform(2e-15)}).splitlines() if "{short}" not in line)
    with pytest.raises(PinError):
        pins.read_loads(text)


def test_repeated_port_fails():
    text = pins.loads_text({"tt": uniform(2e-15)})
    with pytest.raises(PinError):
        pins.read_loads(text + "set_load -pin_load 0.01 [get_ports {short}]\n")


def test_worst_ratio_finds_the_short_port_in_either_order():
    committed = pins.read_loads(pins.loads_text({"tt": uniform(5e-15)}))
    measured = uniform(5e-15)
    measured["up[8]"] = 20e-15
    ratio, port = pins.worst_ratio(measured, committed)
    assert port == "up[8]"
    assert ratio == pytest.approx((20e-15 + pins.ROUTE_ESTIMATE) / (5e-15 + pins.ROUTE_ESTIMATE))
    measured["up[8]"], measured["dn[0]"] = 5e-15, 20e-15
    assert pins.worst_ratio(measured, committed)[1] == "dn[0]"


def test_route_estimate_is_read_in_farads():
    assert pins.route_estimate("* note\n.param top_route_estimate = 12.5f\n") == pytest.approx(12.5e-15)


@pytest.mark.parametrize("text", ["", ".param top_route_estimate = 10f\n.param top_route_estimate = 10f\n",
                                  ".param top_route_estimate = 10p\n", ".param top_route_estimate = 0f\n"])
def test_missing_repeated_or_garbled_route_estimate_fails(text):
    with pytest.raises(pins.PinError):
        pins.route_estimate(text)
