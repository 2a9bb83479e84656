# ==============================================================================
# interface.py : late decisions on the routed controller, gate level
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
BENCH     = ROOT / "rtl" / "tb" / "interface_tb.sv"
CELLS     = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
LIBERTY   = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
STEP      = 0.020                # ns between late decisions, no more than 20 ps
REACH     = 1.0                  # ns swept each side of the routed capture window
FAST      = 1.0                  # ns, decision time of every other residue
WIRE_FLOOR = 0.001               # ns, the SDF's resolution; shorter wire delays are dropped
CASES     = ((9, 1), (9, -1), (5, 129), (5, 127))     # (bit, input in quarter LSB)

POINT = re.compile(r"^point (\d+) bit (\d+) input (-?\d+) late (\d+) code (\d+)$")


class InterfaceError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Gate-level netlist and timing
# ------------------------------------------------------------------------------

def sdf_script(results, liberty, sdf):
    """OpenSTA commands that write the routed design's SDF with the flow's constraints: the loads on the
    outputs, the edges at the inputs and the derates, with a propagated clock."""
    return "\n".join([f"read_liberty {liberty}",
                      f"read_db {results}/6_final.odb",
                      f"read_spef {results}/6_final.spef",
                      f"read_sdc {results}/6_final.sdc",
                      "set_propagated_clock [all_clocks]",
                      f"write_sdf -no_timestamp -no_version {sdf}",
                      ""])


def slow(triple):
    """The slow (maximum) value of an SDF triple, or its one value.

    OpenSTA writes the early and late delays of the constraints' derates as the minimum and maximum, so the
    maximum is the slowest that the flow times.
    """
    values = [value for value in triple.split(":")]
    if len(values) not in (1, 3):
        raise InterfaceError(f"unreadable SDF value {triple!r}")
    try:
        return float(values[-1])
    except ValueError:
        raise InterfaceError(f"unreadable SDF value {triple!r}") from None


def setup_times(text):
    """{(instance, pin): (rise, fall)} setup times of every timed pin in the SDF, names unescaped, in ns."""
    setups, instance = {}, None
    for line in text.splitlines():
        if match := re.match(r"\s*\(INSTANCE\s*([^)\s]*)\s*\)", line):
            instance = re.sub(r"\\(.)", r"\1", match[1])
        elif match := re.search(r"\(SETUP \((posedge|negedge) (\w+)\) \([^)]*\) \(([^)]*)\)\)", line):
            if not instance:
                raise InterfaceError(f"setup outside a cell instance: {line.strip()}")
            value = slow(match[3])
            if value < 0:
                raise InterfaceError(f"{instance} has a negative setup, which no delay can carry")
            entry = setups.setdefault((instance, match[2]), [None, None])
            edge = 0 if match[1] == "posedge" else 1
            entry[edge] = value if entry[edge] is None else max(entry[edge], value)
    for (instance, pin), (rise, fall) in setups.items():
        if rise is None or fall is None:
            raise InterfaceError(f"{instance}/{pin} has a setup for one edge only")
    return {key: tuple(value) for key, value in setups.items()}


def with_setup(netlist, setups):
    """The netlist with a delay of its setup time ahead of every timed pin.

    Icarus applies no timing check, so a register would take its data at the clock edge itself. Behind a delay
    of its setup, it takes the value that was there a setup time before the edge, as the register does. The
    delay is inertial, so a pulse shorter than the setup does not pass. Hold is not modelled.
    """
    carried, wires = set(), []

    def instance(match):
        cell, name, pins = match[1], match[2], match[3]
        plain = name[1:] if name.startswith("\\") else name

        def pin(connection):
            key = (plain, connection[1])
            if key not in setups:
                return connection[0]
            rise, fall = setups[key]
            wire = f"\\setup_{plain}_{connection[1]} "
            wires.append((f"wire {wire};", f"assign #({rise:.4f}, {fall:.4f}) {wire} = {connection[2].strip()} ;"))
            carried.add(key)
            return f".{connection[1]}({wire})"

        connections = re.sub(r"\.(\w+)\(\s*(\\\S+\s|[^)\s]+)\s*\)", pin, pins)
        return f"{cell} {name} ({connections});"

    text = re.sub(r"(sky130_fd_sc_hd__\w+)\s+(\\\S+|\w+)\s*\((.*?)\);", instance, netlist, flags=re.S)
    if missing := sorted(set(setups) - carried):
        raise InterfaceError(f"no pin {missing[0][0]}/{missing[0][1]} in the netlist to carry its setup")
    # Wires are declared after the port list, ahead of their use, and driven at the end.
    header = text.index(");", text.index("module ")) + 2
    body = text.rindex("endmodule")
    declarations = "\n".join(declaration for declaration, _ in wires)
    assignments = "\n".join(assignment for _, assignment in wires)
    return ("`timescale 1ns / 1ps\n" + text[:header] + "\n" + declarations + "\n" + text[header:body]
            + assignments + "\n" + text[body:])


def flat_names(netlist):
    """The netlist with every dot inside an escaped name made an underscore.

    Synthesis names a cell of a generate loop as an escaped name with a dot (dac_bit[0].gate), which the
    SDF reader of Icarus takes as a level of hierarchy. for_icarus renames them alike in the SDF.
    """
    return re.sub(r"\\(\S+)", lambda match: "\\" + match[1].replace(".", "_"), netlist)


def wire_delays(text):
    """{(instance, pin): (rise, fall)} of the INTERCONNECT entries into each cell pin, names unescaped, in ns."""
    wires = {}
    for match in re.finditer(r"^\s*\(INTERCONNECT\s+\S+\s+(\S+)/(\w+)\s+\(([^)]*)\)\s*(?:\(([^)]*)\))?\)\s*$", text, re.M):
        rise = slow(match[3])
        fall = slow(match[4]) if match[4] else rise
        wires[(re.sub(r"\\(.)", r"\1", match[1]), match[2])] = (rise, fall)
    return wires


def for_icarus(text, carried=()):
    """The SDF less its conditions and its INTERCONNECT entries of no more than WIRE_FLOOR.

    Icarus reads the typical value of each triple, so each triple becomes its slow value, the one that the
    setup delays take too; OpenSTA leaves the voltage, process and temperature lines empty. Icarus also
    cannot place a wire delay on a net that is an output port, and every such wire in this design reads 1 ps
    at most; one that reads more fails the sweep. Escaped dots in names become underscores, as flat_names
    makes them. The wires into the pins that with_setup delays are dropped, since that delay holds them.
    """
    def slowest(match):
        if not match[3]:
            return match[0]
        slow(match[3])
        return f"({match[3]}:{match[3]}:{match[3]})"

    text = re.sub(r"\((-?[\d.]*):(-?[\d.]*):(-?[\d.]*)\)", slowest, text)
    kept = []
    for line in text.replace("\\.", "_").splitlines():
        if re.match(r"\s*\((VOLTAGE|PROCESS|TEMPERATURE)\s", line):
            continue
        if (match := re.match(r"\s*\(INTERCONNECT\s+\S+\s+(\S+)/(\w+)\s", line)) \
                and (re.sub(r"\\(.)", r"\1", match[1]), match[2]) in carried:
            continue
        if line.strip().startswith("(INTERCONNECT"):
            delays = re.findall(r"\(([-\d.:]*)\)", line)
            if not delays:
                raise InterfaceError(f"unparsed wire delay: {line.strip()}")
            values = [float(value) for delay in delays for value in delay.split(":") if value]
            if values and all(abs(value) <= WIRE_FLOOR for value in values):
                continue
        kept.append(line)
    return "\n".join(kept) + "\n"


def cell_modules(netlist, library):
    """The library's modules and primitives that the netlist uses, with everything they use in turn."""
    blocks = {match[2]: match[0] for match in
              re.finditer(r"^\s*(module|primitive)\s+([\w$]+)\s*[(;].*?^\s*end(module|primitive)\b", library, re.M | re.S)}
    wanted = set(re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+\S+\s*\(", netlist, re.M))
    if not wanted:
        raise InterfaceError("the netlist instantiates no library cell")
    found, order = set(), []
    while wanted:
        name = wanted.pop()
        if name in found:
            continue
        if name not in blocks:
            raise InterfaceError(f"the cell library has no {name}")
        found.add(name)
        order.append(blocks[name])
        body = blocks[name].split("\n", 1)[-1]
        wanted |= set(re.findall(r"\b(sky130_fd_sc_hd__[\w$]+)", body)) - found
    return "`timescale 1ns / 1ps\n" + "\n\n".join(order) + "\n"


# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

def sweep(window):
    """First late decision and number of steps, in ps, reaching REACH each side of the window."""
    first = max(FAST + STEP, window - REACH)
    steps = int(round((window + REACH - first) / STEP)) + 1
    return round(first * 1000), round(STEP * 1000), steps


def ideal_code(quarters):
    """Code of an input given in quarter LSB, 512 at zero."""
    return 512 + quarters // 4


PULSE = re.compile(r"^pulse (up|dn) bit (\d) conversion (-?\d+) edge (\d+) start (\d+) width (\d+)$")
CODE  = re.compile(r"^conversion (\d+) code (\d+)$")


def pulses(text):
    """Every pulse at a DAC pin that the sweep printed, and the code of every conversion; a garbled line fails."""
    found, codes = [], {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("pulse"):
            match = PULSE.match(line)
            if not match:
                raise InterfaceError(f"unparsed pulse line: {line!r}")
            pin, bit, conversion, edge, start, width = match[1], *(int(value) for value in match.groups()[1:])
            found.append({"pin": pin, "bit": bit, "conversion": conversion, "edge": edge, "start_ps": start,
                          "width_ps": width})
        elif line.startswith("conversion"):
            match = CODE.match(line)
            if not match:
                raise InterfaceError(f"unparsed conversion line: {line!r}")
            if int(match[1]) in codes:
                raise InterfaceError(f"conversion {match[1]} reported twice")
            codes[int(match[1])] = int(match[2])
    if not codes:
        raise InterfaceError("the sweep reported no conversion")
    return found, codes


def wrong_sense(found, codes):
    """The pulses that drive a DAC bit against its decision, in the order found.

    DAC bit k is bit k + 1 of the code. A pulse on UP of a bit decided zero, on DN of a bit decided one, in no
    conversion with a code, or on the right pin beside a wider one in the same conversion, is of the wrong sense;
    so a bit applied against the code that records it shows as a wrong pulse. Every bit of every coded
    conversion must have been driven by some pulse, or the sweep did not watch its pins.
    """
    wrong, applied, driven = [], {}, set()
    for pulse in found:
        driven.add((pulse["conversion"], pulse["bit"]))
        code = codes.get(pulse["conversion"])
        if code is None:
            wrong.append(pulse)
            continue
        decided = code >> (pulse["bit"] + 1) & 1
        if (pulse["pin"] == "up") != bool(decided):
            wrong.append(pulse)
            continue
        applied.setdefault((pulse["conversion"], pulse["bit"]), []).append(pulse)
    for (conversion, bit), right in applied.items():
        right.sort(key=lambda pulse: pulse["width_ps"], reverse=True)
        wrong += right[1:]
    missing = [(conversion, bit) for conversion in codes for bit in range(9) if (conversion, bit) not in driven]
    if missing:
        conversion, bit = missing[0]
        raise InterfaceError(f"bit {bit} of conversion {conversion} was driven by no pulse ({len(missing)} such bits)")
    return wrong


def widest_wrong(text):
    """Widest wrong-sense pulse in ns, 0 when there is none, and the pulses of the wrong sense."""
    wrong = wrong_sense(*pulses(text))
    widest = max((pulse["width_ps"] for pulse in wrong), default=0)
    return widest / 1000, wrong


def worst_error(text, steps):
    """Largest |code - ideal| over the sweep; every point must be there once, in the cases planned."""
    seen = {}
    for line in text.splitlines():
        if not line.startswith("point"):
            continue
        match = POINT.match(line.strip())
        if not match:
            raise InterfaceError(f"unparsed sweep line: {line.strip()!r}")
        point, bit, quarters, _, code = (int(value) for value in match.groups())
        if point in seen:
            raise InterfaceError(f"point {point} reported twice")
        if not 0 <= point < len(CASES) * steps or CASES[point // steps] != (bit, quarters):
            raise InterfaceError(f"point {point} is not the case planned: bit {bit}, input {quarters}")
        seen[point] = abs(code - ideal_code(quarters))
    if len(seen) != len(CASES) * steps:
        raise InterfaceError(f"the sweep reported {len(seen)} of {len(CASES) * steps} points")
    if "sweep done" not in text:
        raise InterfaceError("the sweep did not finish")
    return max(seen.values())


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run(results, folder, corner, window):
    """Worst code error of late decisions swept across a routed capture window at one Liberty corner, in LSB,
    the widest wrong-sense pulse at a DAC pin in ns with the list of such pulses, and the sweep."""
    folder, results = Path(folder).resolve(), Path(results).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ["PDK_ROOT"])
    liberty = kit / LIBERTY.format(corner=corner)
    if not liberty.exists():
        raise InterfaceError(f"no Liberty file {liberty}")

    (folder / "sdf.tcl").write_text(sdf_script(results, liberty, folder / "raw.sdf"))
    done = subprocess.run(["openroad", "-no_init", "-threads", "1", "-exit", "sdf.tcl"], cwd=folder,
                          capture_output=True, text=True)
    (folder / "sdf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "[ERROR" in done.stdout + done.stderr:
        raise InterfaceError(f"OpenSTA could not write the SDF, see {folder / 'sdf.log'}")
    raw = (folder / "raw.sdf").read_text().replace("\\.", "_")

    library = subprocess.run(["iverilog", "-E", "-o", "-", str(kit / CELLS / "primitives.v"),
                              str(kit / CELLS / "sky130_fd_sc_hd.v")], capture_output=True, text=True)
    if library.returncode != 0:
        raise InterfaceError(f"the cell library does not preprocess: {library.stderr[-500:]}")
    netlist = flat_names((results / "6_final.v").read_text())
    wires = wire_delays(raw)
    delays = {key: tuple(setup + wire for setup, wire in zip(value, wires.get(key, (0.0, 0.0))))
              for key, value in setup_times(raw).items()}
    (folder / "controller.v").write_text(with_setup(netlist, delays))
    (folder / "controller.sdf").write_text(for_icarus(raw, set(delays)))
    (folder / "cells.v").write_text(cell_modules(netlist, library.stdout))

    first, step, steps = sweep(window)
    compile_command = ["iverilog", "-g2012", "-gspecify", "-ginterconnect", "-o", "interface.vvp",
                       f"-Pinterface_tb.FIRST_PS={first}", f"-Pinterface_tb.STEP_PS={step}",
                       f"-Pinterface_tb.STEPS={steps}", f"-Pinterface_tb.FAST_PS={round(FAST * 1000)}",
                       str(BENCH), "controller.v", "cells.v"]
    built = subprocess.run(compile_command, cwd=folder, capture_output=True, text=True)
    (folder / "compile.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        raise InterfaceError(f"the gate-level bench does not compile, see {folder / 'compile.log'}")

    simulated = subprocess.run(["vvp", "-n", "interface.vvp"], cwd=folder, capture_output=True, text=True)
    output = simulated.stdout + simulated.stderr
    (folder / "interface.log").write_text(output)
    if simulated.returncode != 0 or re.search(r"SDF ERROR|VPI error|Error:|WARNING(?!: \S+: TIMINGCHECK not supported)", output):
        raise InterfaceError(f"the gate-level sweep failed, see {folder / 'interface.log'}")
    return worst_error(output, steps), widest_wrong(output), (first, step, steps)
