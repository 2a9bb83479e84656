# ==============================================================================
# flow.py : controller through ORFS, routed slack and bridge delays
# ==============================================================================

import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from satvo import interface

ROOT      = Path(__file__).resolve().parent.parent
CONFIG    = ROOT / "flow" / "config.mk"
TIMING    = ROOT / "flow" / "routed_timing.tcl"
DELAYS    = ROOT / "benches" / "controller_delays.inc"
WORK      = ROOT / "build" / "flow"
RESULTS   = WORK / "results" / "sky130hd" / "controller" / "base"
ROUTE_LOG = WORK / "logs" / "sky130hd" / "controller" / "base" / "5_2_route.json"
LIBERTY   = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
SOURCES   = [ROOT / "rtl" / "controller.sv", *sorted((ROOT / "flow").iterdir())]
THREADS   = 2

# Corners that the flow closes at, and the Liberty corner of each bridge process: a slow library at or below
# the analog corner's supply and a fast one at or above it, the safe side for races.
FLOW_CORNERS   = {"slow": "ss_100C_1v60", "cold": "ss_n40C_1v60", "fast": "ff_n40C_1v95"}
SLOW_CORNERS   = ("slow", "cold")
BRIDGE_CORNERS = {"ss": "ss_n40C_1v60", "tt": "tt_025C_1v80", "ff": "ff_100C_1v95"}

# Output groups of the bridges, each timed by its latest pin. UP and DN rise at a clock edge and fall only
# through the clear, which is a group of its own.
GROUPS = {"dac":    r"(up|dn)\[\d\]|sample|short",
          "status": r"dout\[\d\]|dvalid|cal_done",
          "trim":   r"trim\[\d\]",
          "clock":  r"cmp_clk"}
EDGES     = ("rise", "fall")
CAPTURES  = ("capture", "capture_decision", "capture_dac")
FIGURES   = ([f"{group}_{edge}" for group in GROUPS for edge in EDGES] + ["clear_fall"]
             + [f"{capture}_{edge}" for capture in CAPTURES for edge in EDGES])

# Least delay that a bridge stage is given, and the margin kept above it by the clock shift. An input reaches
# Icarus only after its edge has passed, because the analog solver can still reject the step in which it
# crossed, and Icarus cannot step back (d_cosim then reports a time reversal). The shifted clock must also
# reach Icarus before the edge of the comparator's clock at the pins starts, since the analog solver rejects
# steps often in the comparator's reset that follows it (make bridge-delays checks it). Its fall, which only
# the clock gates' latches take, reaches Icarus LEAST after the shift, but LEAST ahead of the start of
# cmp_clk's falling edge (the bridges).
LEAST          = 0.030     # ns
EDGE           = 0.050     # ns, the output edge of every bridge


class FlowError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------

def run_flow():
    """The whole ORFS flow from the RTL, in a fresh work folder."""
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
               f"NUM_CORES={THREADS}"]
    with open(WORK / "flow.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {done.returncode}, see {WORK / 'flow.log'}")


def run_timing(mode, corner):
    """Output of one OpenSTA run on the routed design with one Liberty corner."""
    library = Path(os.environ["PDK_ROOT"]) / LIBERTY.format(corner=corner)
    if not library.exists():
        raise FlowError(f"no Liberty file {library}")
    environment = os.environ | {"SATVO_MODE": mode, "SATVO_RESULTS": str(RESULTS), "SATVO_LIBERTY": str(library)}
    done = subprocess.run(["openroad", "-no_init", "-threads", "1", "-exit", str(TIMING)],
                          capture_output=True, text=True, env=environment)
    (WORK / f"timing_{mode}_{corner}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "[ERROR" in done.stdout + done.stderr:
        raise FlowError(f"OpenSTA failed on {mode} at {corner}, see {WORK / f'timing_{mode}_{corner}.log'}")
    return done.stdout


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

VALUE = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
LINES = {"setup_slack":      rf"setup_slack {VALUE}",
         "hold_slack":       rf"hold_slack {VALUE}",
         "trim_margin":      rf"trim_margin {VALUE}",
         "dn_overlap":       rf"dn_overlap {VALUE}",
         "sample_margin":    rf"sample_margin {VALUE}",
         "recovery_slack":   rf"recovery_slack {VALUE}",
         "removal_slack":    rf"removal_slack {VALUE}",
         "clear_hold_slack": rf"clear_hold_slack {VALUE}",
         "clear_hold_paths": r"clear_hold_paths (\d+)",
         "output":           rf"output (\S+) (rise|fall) {VALUE}",
         "clear":            rf"clear ((?:up|dn)\[\d\]) {VALUE}",
         "capture":          rf"capture (rise|fall) {VALUE}",
         "capture_decision": rf"capture_decision (rise|fall) {VALUE}",
         "capture_dac":      rf"capture_dac (rise|fall) {VALUE}",
         "cmp_load":         rf"cmp_load {VALUE}"}
SLACKS = ("setup_slack", "hold_slack", "trim_margin", "sample_margin", "recovery_slack", "removal_slack")


def read_timing(text):
    """Figures printed by routed_timing.tcl, keyed by their words; a garbled or repeated line fails."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in LINES:
            continue
        match = re.fullmatch(LINES[words[0]], line.strip())
        if not match:
            raise FlowError(f"unparsed timing line: {line!r}")
        key, value = (words[0], *match.groups()[:-1]), float(match.groups()[-1])
        if key in found:
            raise FlowError(f"timing line repeated: {line!r}")
        found[key] = value
    return found


def slacks(text):
    """Setup and hold slack, the trim margin, SAMPLE's margin after cmp_clk and the slacks of the asynchronous
    arcs, of one corner. The code register's hold against the clear is None where no path joins them, as in a
    code that does not take the DAC registers; a count of such paths must be given, and a slack if it is not 0."""
    found = read_timing(text)
    missing = [name for name in SLACKS if (name,) not in found]
    if missing:
        raise FlowError(f"no {' or '.join(missing)} in the timing report")
    result = {name: found[(name,)] for name in SLACKS}
    paths = found.get(("clear_hold_paths",))
    if paths is None or (paths > 0) != (("clear_hold_slack",) in found):
        raise FlowError("the report gives no count of clear-to-code paths, or no slack beside a count above 0")
    result["clear_hold_slack"] = found[("clear_hold_slack",)] if paths else None
    return result


def worse_slacks(by_corner):
    """The worst setup and hold slack over the flow's corners, and the least trim margin at its slow ones."""
    if set(by_corner) != set(FLOW_CORNERS):
        raise FlowError(f"slack for corners {sorted(by_corner)}, not {sorted(FLOW_CORNERS)}")
    worst = {name: min(values[name] for values in by_corner.values()) for name in ("setup_slack", "hold_slack")}
    worst["trim_margin"] = min(by_corner[corner]["trim_margin"] for corner in SLOW_CORNERS)
    return worst


def worst_pulse(by_corner):
    """Widest wrong-sense pulse over the flow's corners, in ns; every corner must have been swept."""
    if set(by_corner) != set(FLOW_CORNERS):
        raise FlowError(f"pulses swept at corners {sorted(by_corner)}, not {sorted(FLOW_CORNERS)}")
    return max(width for width, _ in by_corner.values())


def route_violations(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"no detailed-route metrics: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(count, int) or count < 0:
        raise FlowError(f"detailed-route violation count is {count!r}")
    return count


def bridge_figures(text, period=6.25):
    """Latest output time of each group, the clear, and capture times of cmp, in ns from the clk pin.

    cmp_clk is the clock itself, so its fall counts from the falling edge of clk. The routed capacitance of cmp,
    in fF, is returned as cmp_load.
    """
    found = read_timing(text)
    figures = {}
    for group, pattern in GROUPS.items():
        for edge in EDGES:
            times = [value - (period / 2 if group == "clock" and edge == "fall" else 0)
                     for (kind, *rest), value in found.items()
                     if kind == "output" and rest[1] == edge and re.fullmatch(pattern, rest[0])]
            if not times:
                raise FlowError(f"no {edge} time for the {group} outputs")
            figures[f"{group}_{edge}"] = max(times)
    cleared = [value for (kind, *rest), value in found.items() if kind == "clear"]
    if len(cleared) != 18:
        raise FlowError(f"clear times for {len(cleared)} of the 18 UP and DN pins")
    figures["clear_fall"] = max(cleared)
    for capture in CAPTURES:
        for edge in EDGES:
            if (capture, edge) not in found:
                raise FlowError(f"no {edge} {capture.replace('_', ' ')} time of cmp")
            figures[f"{capture}_{edge}"] = found[(capture, edge)]
    for edge in EDGES:
        latest = max(figures[f"{capture}_{edge}"] for capture in CAPTURES[1:])
        if abs(figures[f"capture_{edge}"] - latest) > 1e-3:
            raise FlowError(f"the {edge} capture time of cmp is not the later of the decision and DAC ones")
    if ("cmp_load",) not in found or found[("cmp_load",)] <= 0:
        raise FlowError("no routed capacitance of cmp")
    figures["cmp_load"] = found[("cmp_load",)]
    if ("dn_overlap",) not in found:
        raise FlowError("no overlap of the DN flag and register")
    figures["dn_overlap"] = found[("dn_overlap",)]
    figures["shift"] = clock_shift(figures)
    return figures


def capture_window(figures, group="capture", period=6.25):
    """Time from the falling edge of cmp_clk until cmp must be at a group of registers, in ns.

    The comparator evaluates from the falling edge of cmp_clk, clock_fall after the falling edge of clk at half
    the period. A capture figure is the time from a rising edge of clk by which cmp must have arrived, negative
    when it may come after the edge, so the deadline is period - capture, and the later capture figure of the
    two edges is the earlier deadline:

        window = period - period / 2 - clock_fall - max(capture_rise, capture_fall)
    """
    capture = max(figures[f"{group}_rise"], figures[f"{group}_fall"])
    return period - period / 2 - figures["clock_fall"] - capture


def clock_shift(figures):
    """Delay of the cosimulated clock, so that the bridge on cmp, capture plus shift, is at least LEAST.

    Every output but cmp_clk leaves the cosimulation behind the shifted clock. The bridges take cmp_clk from the
    clk pin, so it needs only to exceed LEAST itself.
    """
    shift = max(0.0, -min(figures["capture_rise"], figures["capture_fall"])) + LEAST
    stages = {name: figures[name] - (0 if name.startswith("clock") else shift)
              for name in FIGURES if not name.startswith("capture")}
    short = [name for name, value in stages.items() if value < LEAST + 0.05]
    if short:
        raise FlowError(f"outputs {', '.join(short)} leave the clock too early for a bridge behind a shifted clock")
    return shift


def clock_ahead(figures):
    """The shifted clock reaches the cosimulated controller before cmp_clk's edge at the pins starts.

    The table that the converter's bridges take must hold to it; the flow bench only compares a fresh route with
    that table, so a design that moves the figures fails its drift row instead.
    """
    if figures["shift"] > figures["clock_rise"] - EDGE / 2:
        raise FlowError(f"the shifted clock, {figures['shift']:.4f} ns, reaches the controller inside the edge of "
                        f"cmp_clk, which starts at {figures['clock_rise'] - EDGE / 2:.4f} ns")


# ------------------------------------------------------------------------------
# Committed table
# ------------------------------------------------------------------------------

def source_digest():
    digest = hashlib.sha256()
    for path in SOURCES:
        digest.update(path.name.encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()[:16]


def table_text(by_process, cmp_load, digest):
    names = FIGURES + ["shift"]
    lines = ["* " + "=" * 78,
             "* controller_delays.inc : routed delays of the controller bridges",
             "* " + "=" * 78,
             "* Generated by 'make bridge-delays' (python3 -m satvo.flow --write) from a",
             f"* fresh ORFS run of flow/config.mk, sources digest {digest} (rtl/controller.sv",
             "* and flow/). OpenSTA reads the routed design with its SPEF at one Liberty",
             "* corner for each bridge process. Times in ns from the clk pin of the",
             "* controller, without derates. UP and DN fall only through the clear.",
             "* Capture times are the earliest at any cmp endpoint, at the decision",
             "* flip-flop and at the DAC registers.",
             ""]
    for process, figures in by_process.items():
        lines.append(f"* {process}: {BRIDGE_CORNERS[process]}")
        lines += [f".param routed_{process}_{name:<22s} = {figures[name]:.4f}n" for name in names]
        lines.append("")
    lines += ["* Routed capacitance of net cmp with its pins, the largest of the three corners",
              f".param routed_cmp_load = {cmp_load:.4f}f", "",
              "* Least delay of a bridge stage, which the clock's fall takes",
              f".param bridge_least = {LEAST:.4f}n", ""]
    return "\n".join(lines)


def read_table(text):
    """{process: {figure: ns}} from the committed table; every figure of every process must be there."""
    table = {}
    for match in re.finditer(rf"^\.param routed_(ss|tt|ff)_(\w+?)\s*=\s*{VALUE}n\s*$", text, re.M):
        process, name, value = match[1], match[2], float(match[3])
        if name in table.get(process, {}):
            raise FlowError(f"routed_{process}_{name} is set twice")
        table.setdefault(process, {})[name] = value
    for process in BRIDGE_CORNERS:
        missing = [name for name in FIGURES + ["shift"] if name not in table.get(process, {})]
        if missing:
            raise FlowError(f"the table has no {process} figures {', '.join(missing)}")
    return table


def read_cmp_load(text):
    """Routed capacitance of cmp in fF, set once in the committed table."""
    values = re.findall(rf"^\.param routed_cmp_load\s*=\s*{VALUE}f\s*$", text, re.M)
    if len(values) != 1 or float(values[0]) <= 0:
        raise FlowError(f"routed_cmp_load is set {len(values)} times, or not above zero")
    return float(values[0])


def drift(committed, fresh):
    """Largest difference between two tables of the same figures."""
    return max(abs(committed[process][name] - fresh[process][name])
               for process in BRIDGE_CORNERS for name in FIGURES + ["shift"])


def load_drift(committed, fresh):
    """Change of the cmp load as a share of the committed value."""
    return abs(fresh - committed) / committed


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def routed_tables():
    """Bridge figures of each process and the largest routed capacitance of cmp over them."""
    tables = {process: bridge_figures(run_timing("delays", corner)) for process, corner in BRIDGE_CORNERS.items()}
    return tables, max(figures["cmp_load"] for figures in tables.values())


def bench():
    run_flow()
    by_corner = {name: slacks(run_timing("slack", corner)) for name, corner in FLOW_CORNERS.items()}
    worst = worse_slacks(by_corner)
    violations = route_violations(ROUTE_LOG)
    committed = DELAYS.read_text()
    tables, cmp_load = routed_tables()
    moved = drift(read_table(committed), tables)
    load_moved = load_drift(read_cmp_load(committed), cmp_load)

    # Late decisions on the routed netlist at the slow bridge corner, whose window is the shortest, and the
    # wrong-sense pulses at the DAC pins in the same sweep at each of the flow's corners, each across its own
    # routed window.
    window = capture_window(tables["ss"])
    capture_error, (pulse, wrong), (_, _, steps) = interface.run(RESULTS, WORK / "interface", BRIDGE_CORNERS["ss"],
                                                                 window)
    pulse_by_corner = {"cold": (pulse, wrong)}
    overlap = {"cold": tables["ss"]["dn_overlap"]}
    for name in ("slow", "fast"):
        corner = FLOW_CORNERS[name]
        figures = bridge_figures(run_timing("delays", corner))
        overlap[name] = figures["dn_overlap"]
        _, pulse_by_corner[name], _ = interface.run(RESULTS, WORK / f"interface_{name}", corner,
                                                    capture_window(figures))
    widest = worst_pulse(pulse_by_corner)

    print(f"setup_slack_ns = {worst['setup_slack']:.4f}")
    print(f"hold_slack_ns = {worst['hold_slack']:.4f}")
    print(f"trim_margin_ns = {worst['trim_margin']:.4f}")
    for name, values in by_corner.items():
        for figure in ("recovery_slack", "removal_slack", "clear_hold_slack"):
            if values[figure] is not None:
                print(f"{figure}_{name}_ns = {values[figure]:.4f}")
    print(f"sample_margin_fast_ns = {by_corner['fast']['sample_margin']:.4f}")
    print(f"route_violations = {violations}")
    print(f"bridge_delay_drift_ns = {moved:.4f}")
    print(f"cmp_load_ff = {cmp_load:.2f}")
    print(f"cmp_load_drift_pct = {100 * load_moved:.2f}")
    print(f"capture_window_ns = {window:.4f}")
    print(f"capture_sweep_points = {len(interface.CASES) * steps}")
    print(f"capture_error_lsb = {capture_error}")
    for name, (width, found) in pulse_by_corner.items():
        print(f"wrong_pulse_{name}_ns = {width:.3f}")
        print(f"wrong_pulses_{name} = {len(found)}")
    print(f"wrong_pulse_ns = {widest:.3f}")
    for name, value in overlap.items():
        print(f"dn_overlap_{name}_ns = {value:.4f}")



def write(path):
    run_flow()
    tables, cmp_load = routed_tables()
    for figures in tables.values():
        clock_ahead(figures)
    Path(path).write_text(table_text(tables, cmp_load, source_digest()))


def main(argv):
    try:
        if argv[1:2] == ["--write"] and len(argv) == 3:
            write(argv[2])
        elif len(argv) == 1:
            bench()
        else:
            raise SystemExit("usage: python3 -m satvo.flow [--write FILE]")
    except (FlowError, interface.InterfaceError, OSError, KeyError) as error:
        sys.exit(f"flow: {error}")


if __name__ == "__main__":
    main(sys.argv)
