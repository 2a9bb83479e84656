# ==============================================================================
# pins.py : input capacitance of the analog pins the controller drives
# ==============================================================================

import json
import os
import re
import sys
from pathlib import Path

from satvo import blocks, spice

ROOT    = Path(__file__).resolve().parent.parent
LOADS   = ROOT / "flow" / "loads.tcl"
EDGE    = 100e-12
SLOT    = 8e-9                  # each pin rises at the start of its slot and falls half-way
WINDOW  = 3.5e-9                # charge is summed from just before an edge over this long
TRIM    = 32                    # trim code held while the other pins move

# Controller output and the satvo_analog pin it drives. The comparator is held in
# reset (CLK high) and every other pin low, as between conversions.
PORTS = {"cmp_clk": "clk", "sample": "sample", "short": "short",
         **{f"up[{bit}]": f"up{bit}" for bit in range(9)},
         **{f"dn[{bit}]": f"dn{bit}" for bit in range(9)},
         **{f"trim[{bit}]": f"t{bit}" for bit in range(6)}}

# No top level is drawn yet, so each net also carries the route estimate that
# benches/top_route.inc sets for every bench.
TOP_ROUTE = ROOT / "benches" / "top_route.inc"

LOAD_LINE = re.compile(r"^set_load\s+-pin_load\s+(\S+)\s+\[get_ports\s+\{([^}]+)\}\]\s*$")


class PinError(RuntimeError):
    pass


def route_estimate(text):
    """The route estimate in farads, set once in top_route.inc in fF."""
    values = re.findall(r"^\.param\s+top_route_estimate\s*=\s*(\d+(?:\.\d+)?)f\s*$", text, re.M)
    if len(values) != 1 or float(values[0]) <= 0:
        raise PinError(f"top_route_estimate is set {len(values)} times, or not above zero")
    return float(values[0]) * 1e-15


ROUTE_ESTIMATE = route_estimate(TOP_ROUTE.read_text())


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def resting(port, vdd):
    if port == "cmp_clk":
        return vdd
    if port.startswith("trim["):
        return vdd if TRIM >> int(port[5:-1]) & 1 else 0.0
    return 0.0


def deck(header, netlist, vdd, vref, vcm):
    sources, measures = [], []
    for slot, (port, net) in enumerate(PORTS.items()):
        rest = resting(port, vdd)
        other = vdd - rest
        first = (slot + 0.25) * SLOT
        second = first + SLOT / 2
        points = [(0.0, rest), (first, rest), (first + EDGE, other), (second, other), (second + EDGE, rest)]
        pwl = " ".join(f"{time * 1e9:.4f}n {volts:.4f}" for time, volts in points)
        sources.append(f"v{net:<7} {net:<7} 0 pwl({pwl})")
        for name, at in (("a", first), ("b", second)):
            measures.append(f"meas tran q_{net}_{name} integ i(v{net}) from={at - EDGE:.6e} to={at + WINDOW:.6e}")
    up = " ".join(f"up{bit}" for bit in reversed(range(9)))
    dn = " ".join(f"dn{bit}" for bit in reversed(range(9)))
    trim = " ".join(f"t{bit}" for bit in reversed(range(6)))
    stop = len(PORTS) * SLOT
    body = [".include levels.spice",
            "",
            "* supplies, reference through 10 ohm, inputs at the common mode",
            f"vsupply    vdd         0 {vdd}",
            f"vreference vref_source 0 {vref}",
            "rreference vref_source vref 10",
            f"vinp       inp_source  0 {vcm}",
            f"vinn       inn_source  0 {vcm}",
            "rinp       inp_source  inp 50",
            "rinn       inn_source  inn 50",
            "",
            "* one pin moves at a time, straight from its source",
            *sources,
            "",
            f"xdut vdd 0 vref inp inn clk sample short {up} {dn} {trim} outp outn satvo_analog",
            "",
            ".control",
            "set num_threads=1",
            "save " + " ".join(f"i(v{net})" for net in PORTS.values()),
            f"tran 10p {stop:.6e}",
            *measures,
            ".endc"]
    return blocks.deck("Satvo input capacitance of the controller-driven pins", (header, netlist), body)


def capacitances(values, vdd):
    """Farads of each port, the larger charge of its two edges over the swing."""
    found = {}
    for port, net in PORTS.items():
        charges = [abs(values[f"q_{net}_{edge}"]) for edge in ("a", "b")]
        farads = max(charges) / vdd
        if not 0 < farads < 2e-12:
            raise PinError(f"{port} reads {farads:.4g} F")
        found[port] = farads
    return found


# ------------------------------------------------------------------------------
# Loads file
# ------------------------------------------------------------------------------

def loads_text(by_corner):
    """flow/loads.tcl: the largest capacitance of each port over the corners, plus the route estimate."""
    ports = list(PORTS)
    if not by_corner or any(set(values) != set(ports) for values in by_corner.values()):
        raise PinError("every corner must give every port")
    lines = ["# " + "=" * 78,
             "# loads.tcl : loads of the controller's analog outputs",
             "# " + "=" * 78,
             "# Generated by 'make pin-loads' (python3 -m satvo.pins --write) from the pins",
             f"# bench at {', '.join(sorted(by_corner))}: the largest input capacitance of the",
             "# satvo_analog pin over those corners, plus a route estimate of",
             f"# {ROUTE_ESTIMATE * 1e15:.0f} fF until the top level is drawn. Values in pF.",
             ""]
    for port in ports:
        farads = max(values[port] for values in by_corner.values()) + ROUTE_ESTIMATE
        lines.append(f"set_load -pin_load {farads * 1e12:.5f} [get_ports {{{port}}}]")
    return "\n".join(lines) + "\n"


def read_loads(text):
    """{port: farads} from a loads file; every port once, nothing unread."""
    loads = {}
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = LOAD_LINE.match(line.strip())
        if not match:
            raise PinError(f"unparsed load line: {line!r}")
        try:
            value = float(match[1]) * 1e-12
        except ValueError:
            raise PinError(f"load is not a number: {line!r}") from None
        if match[2] in loads:
            raise PinError(f"{match[2]} is loaded twice")
        if not value > 0:
            raise PinError(f"{match[2]} has no positive load")
        loads[match[2]] = value
    if missing := [port for port in PORTS if port not in loads]:
        raise PinError(f"no load for {', '.join(missing)}")
    if extra := sorted(set(loads) - set(PORTS)):
        raise PinError(f"loads for unknown ports {', '.join(extra)}")
    return loads


def worst_ratio(measured, committed):
    """Largest ratio of a port's simulated load, route estimate added, to the committed one, and its port."""
    ratios = {port: (measured[port] + ROUTE_ESTIMATE) / committed[port] for port in PORTS}
    port = max(ratios, key=ratios.get)
    return ratios[port], port


# ------------------------------------------------------------------------------
# Bench and writer
# ------------------------------------------------------------------------------

def pin_name(port):
    """A port as a figure name: up[3] becomes up3."""
    return re.sub(r"\W", "", port)


def bench():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, vref, vcm = (float(os.environ[f"SIGNOFF_{name}"]) for name in ("VDD", "VREF", "VCM"))
    (folder / "levels.spice").write_text(blocks.levels_netlist())
    names = [f"q_{net}_{edge}" for net in PORTS.values() for edge in ("a", "b")]
    text = spice.run(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, vref, vcm), folder, "pins")
    measured = capacitances(spice.read_values(text, names), vdd)
    (folder / "pins.json").write_text(json.dumps(measured, indent=2) + "\n")
    ratio, port = worst_ratio(measured, read_loads(LOADS.read_text()))
    for name, farads in measured.items():
        print(f"pin_{pin_name(name)}_ff = {farads * 1e15:.4f}")
    print(f"pin_load_ratio = {ratio:.4f}")
    print(f"largest ratio at {port}")


def write(target, folders):
    by_corner = {}
    for folder in folders:
        path = Path(folder) / "pins.json"
        try:
            by_corner[Path(folder).name] = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise PinError(f"{path}: {error}") from None
    Path(target).write_text(loads_text(by_corner))


def main(argv):
    try:
        if argv[1:2] == ["--write"] and len(argv) > 3:
            write(argv[2], argv[3:])
        elif len(argv) == 1:
            bench()
        else:
            raise SystemExit("usage: python3 -m satvo.pins [--write FILE RUN_FOLDER ...]")
    except (PinError, spice.SimulationError, OSError, KeyError) as error:
        sys.exit(f"pins: {error}")


if __name__ == "__main__":
    main(sys.argv)
