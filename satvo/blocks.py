# ==============================================================================
# blocks.py : block simulations that set the model's parameters
# ==============================================================================

import math
import re
from pathlib import Path

from satvo import flow, spice
from satvo.parameters import Parameters

ROOT          = Path(__file__).resolve().parent.parent
CELLS         = ["bootstrap", "cdac", "comparator"]
COMPARATOR    = "comparator.spice"
BITS          = 9
RON_LEVELS    = (0.2, 0.55, 0.9, 1.25, 1.6)
RON_CURRENT   = 100e-6
UNIT_COUNT    = 512
ALPHA_STEPS   = ((8, 7, 6),)             # bits switched against an input of their own ideal weight
PERIOD        = 6.25e-9
EDGE          = 50e-12
SAMPLE_CYCLES = 5
FRAME         = 10                       # cycles of each sampled input
PRECHARGE     = 4                        # cycles before the first sample
READ          = 3.0e-9                   # from a rising edge to the top-plate read, just before the comparator evaluates
TRIM_CODES    = (31, 32, 33)
TRIP_GUESS    = -0.9e-3                  # trip point at code 32, -0.41 to -1.06 mV over tt, ss_cold and ff_hot
STEP_GUESS    = 0.8e-3                   # trim step next to code 32, 0.57 to 0.95 mV
DELAY_GUESS   = 0.06e-3                  # decision time bench's trip above trip32, 43 to 81 uV

MIM     = re.compile(r"^\s*x\S+\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\b(.*)$", re.IGNORECASE)
SETTING = re.compile(r"(\w+)\s*=\s*(\S+)")
BOTTOM  = re.compile(r"^b([pn])[ab]?([0-8]|l)$", re.IGNORECASE)


# ------------------------------------------------------------------------------
# Capacitor weights from the netlist
# ------------------------------------------------------------------------------

def subcircuit_body(text, name):
    """The lines of one subcircuit, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?$(.*?)^\.ends\b", joined)
    if not match:
        raise ValueError(f"no subcircuit {name} with its .ends")
    return match[1].splitlines()


def top_plate_capacitors(text):
    """(side, bottom plate, units) of every MIM capacitor on a top plate of cdac, dummies included.

    A unit is one 1 um x 1 um capacitor, and its count is the instance's m, which must equal its mult.
    """
    found = []
    for line in subcircuit_body(text, "cdac"):
        match = MIM.match(line)
        if not match:
            continue
        top, bottom = match[1].lower(), match[2].lower()
        if top not in ("topp", "topn"):
            continue
        settings = {key.lower(): value for key, value in SETTING.findall(match[3])}
        try:
            width, length = float(settings["w"]), float(settings["l"])
            count, mult = float(settings.get("m", "1")), float(settings.get("mult", "1"))
        except (KeyError, ValueError) as error:
            raise ValueError(f"capacitor line not understood: {line.strip()}") from error
        if width != 1 or length != 1:
            raise ValueError(f"a DAC capacitor is not a 1 um unit: {line.strip()}")
        if count != mult or count != int(count) or count < 1:
            raise ValueError(f"a DAC capacitor's m and mult disagree or are no count: {line.strip()}")
        found.append((top[-1], bottom, int(count)))
    return found


def capacitor_units(text):
    """Units of every switched MIM capacitor on a top plate of cdac, as {(side, bit): units}, bit 0 to 8.

    The dummies (bottom plate on VSS) are left out.
    """
    units = {}
    for side, bottom, count in top_plate_capacitors(text):
        if bottom == "vss":
            continue
        plate = BOTTOM.match(bottom)
        if not plate or plate[1] != side:
            raise ValueError(f"bottom plate {bottom} belongs to no bit of side top{side}")
        bit = 0 if plate[2].lower() == "l" else int(plate[2])
        units[(side, bit)] = units.get((side, bit), 0) + count
    return units


def array_units(text):
    """Units on each top plate of cdac, dummies included, which must be the same on both sides."""
    totals = {"p": 0, "n": 0}
    for side, _, count in top_plate_capacitors(text):
        totals[side] += count
    if totals["p"] != totals["n"] or totals["p"] == 0:
        raise ValueError(f"the DAC's sides hold {totals['p']} and {totals['n']} units")
    return totals["p"]


def bit_weights(text):
    """Units of each bit's switched capacitor, bits 0 to 8, the mean of the two sides."""
    units = capacitor_units(text)
    missing = [f"{side}{bit}" for bit in range(BITS) for side in "pn" if (side, bit) not in units]
    if missing:
        raise ValueError(f"the DAC has no capacitor for {', '.join(missing)}")
    return tuple((units[("p", bit)] + units[("n", bit)]) / 2 for bit in range(BITS))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def regeneration(decision_1mv, decision_quarter):
    """Latch time constant from the decision times at 1 mV and 0.25 mV overdrive."""
    if not decision_quarter > decision_1mv > 0:
        raise ValueError(f"decision at 0.25 mV ({decision_quarter:.4g} s) is not later than at 1 mV ({decision_1mv:.4g} s)")
    return (decision_quarter - decision_1mv) / math.log(4)


def alpha(residues, weights, vref, inputs, units):
    """Array share of the top-plate capacitance at each input pair, the bits needed to null the input.

    Each input is sampled as +vin and as -vin, and the top-plate difference is read before and after its bits
    switch, up for +vin and down for -vin, both times at the end of the comparator's reset. The difference
    before the switch gives the sampled input and the change gives the bits' step, each scaled alike by the
    capacitance at the read, so their ratio holds whatever the comparator's input adds then.
    """
    shares = []
    for (before_p, after_p, before_n, after_n), bits, vin in zip(residues, ALPHA_STEPS, inputs):
        ideal = vref * sum(weights[bit] for bit in bits) / units
        sampled = (before_p - before_n) / (2 * vin)
        step = ((before_p - after_p) - (before_n - after_n)) / (2 * ideal)
        if not sampled > 0:
            raise spice.SimulationError(f"the sampled input reads {sampled:.4g} of its source")
        shares.append(step / sampled)
    if not all(0.5 < share <= 1 for share in shares):
        raise spice.SimulationError(f"alpha {shares} is no share of the top-plate capacitance")
    return shares


def capture_windows(routed, period=PERIOD):
    """Latest decision after the comparator clock falls that the DAC and decision registers take, in seconds."""
    windows = []
    for group in ("capture_dac", "capture_decision"):
        window = flow.capture_window(routed, group, period * 1e9) * 1e-9
        if not 0 < window < period / 2:
            raise spice.SimulationError(f"{group} leaves the comparator a window of {window:.4g} s")
        windows.append(window)
    return tuple(windows)


def trim_figures(trips):
    """Trip point at code 32 and the mean step over the codes measured, which must rise with the code."""
    codes = sorted(trips)
    steps = [(trips[high] - trips[low]) / (high - low) for low, high in zip(codes, codes[1:])]
    if not all(step > 0 for step in steps):
        raise spice.SimulationError(f"trip points {trips} do not rise with the trim code")
    return trips[32], (trips[codes[-1]] - trips[codes[0]]) / (codes[-1] - codes[0])


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def levels_netlist():
    """satvo_analog and the comparator's leaves, less the listed cells, whose definitions come from signoff."""
    text = (ROOT / "build" / "xschem" / "satvo_analog.spice").read_text()
    return spice.without_subcircuits(text, CELLS)


def bench_lines(bench):
    """A committed bench without its title and .end, its comparator taken from the run folder's levels."""
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().replace("$ROOT", str(ROOT)).splitlines()
    include = f".include {ROOT}/build/xschem/{COMPARATOR}"
    lines = [".include levels.spice" if line == include else line for line in lines[1:]]
    return [line for line in lines if line.strip().lower() != ".end"]


def circuit_lines(bench):
    """A committed bench up to its control section."""
    lines = bench_lines(bench)
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(starts) != 1:
        raise spice.SimulationError(f"benches/{bench}.sp has no single control section")
    return lines[:starts[0]]


def clock_edge(index):
    """Mid-supply time of rising clock edge number index; the clock rises from 0 over 100 ps."""
    return index * PERIOD + 50e-12


def flattened(text, cell="comparator"):
    """True when the cell's netlist calls none of the project's subcircuits, as an extraction does."""
    calls = {line.split()[-1].lower() for line in subcircuit_body(text, cell) if line[:1].lower() == "x"}
    return not calls & {"preamp", "latch", "trimdac"}


def probes(text, extracted):
    """Inner nets of the comparator as the extraction names them: v(xdut.x1.en) becomes v(xdut.x1_en)."""
    if not extracted:
        return text
    return re.sub(r"\bxdut\.((?:\w+\.)+)(\w+)", lambda match: "xdut." + match[1].replace(".", "_") + match[2], text)


def deck(title, corner, body):
    header, netlist = corner[:2]
    return "\n".join([title, f".include {header}", f".include {netlist}", *body, ".end", ""])


def alpha_deck(corner, weights, units, bridge):
    """satvo_analog clocked as in the converter, sampling +/- vin and switching bits of the same ideal weight.

    SAMPLE falls at a rising clock edge, late by the controller's clock-to-output, as in the converter, because
    a comparator clock edge while the switches open would move charge on the top plates. The comparator is
    held in reset while SAMPLE is high, so this timing must show no such edge.
    """
    _, _, vdd, vref, vcm = corner
    controls = {f"{kind}{bit}": [(0.0, 0.0)] for kind in ("up", "dn") for bit in range(BITS)}
    inputs, pin_p, pin_n, sample, measures = [], [(0.0, vcm)], [(0.0, vcm)], [(0.0, 0.0)], []

    def switch(points, at, level, delay):
        middle = at + delay * 1e-9
        points += [(middle - EDGE / 2, points[-1][1]), (middle + EDGE / 2, level)]

    for pair, bits in enumerate(ALPHA_STEPS):
        vin = vref * sum(weights[bit] for bit in bits) / units
        inputs.append(vin)
        for half, sign in enumerate((1, -1)):
            first = (2 * pair + half) * FRAME + PRECHARGE
            for points, pin_sign in ((pin_p, 1), (pin_n, -1)):
                at = clock_edge(first - 3) + PERIOD / 4
                points += [(at, points[-1][1]), (at + 1e-9, vcm + pin_sign * sign * vin / 2)]
            switch(sample, clock_edge(first), vdd, bridge["registered_rise"])
            switch(sample, clock_edge(first + SAMPLE_CYCLES), 0.0, bridge["registered_fall"])
            for bit in bits:
                points = controls[f"{'up' if sign > 0 else 'dn'}{bit}"]
                switch(points, clock_edge(first + SAMPLE_CYCLES + 1), vdd, bridge["registered_rise"])
                switch(points, clock_edge(first + SAMPLE_CYCLES + 2), 0.0, bridge["registered_fall"])
            for moment, cycle in (("before", SAMPLE_CYCLES), ("after", SAMPLE_CYCLES + 1)):
                at = clock_edge(first + cycle) + READ
                measures.append(f"meas tran {moment}_{pair}_{half} find residue at={at:.6e}")

    # the run ends at the last read
    stop = clock_edge((2 * len(ALPHA_STEPS) - 1) * FRAME + PRECHARGE + SAMPLE_CYCLES + 1) + READ + EDGE

    def pwl(points):
        return " ".join(f"{time * 1e9:.4f}n {volts:.6f}" for time, volts in points)

    up = " ".join(f"up{bit}" for bit in reversed(range(BITS)))
    dn = " ".join(f"dn{bit}" for bit in reversed(range(BITS)))
    sources = [f"v{name:<9} {name:<11} 0 pwl({pwl(points)})" for name, points in controls.items()]
    body = [".include levels.spice",
            f".include {ROOT}/benches/controller_delays.inc",
            f".include {ROOT}/benches/top_route.inc",
            "",
            "* supplies, reference through 10 ohm",
            f"vsupply    vdd         0 {vdd}",
            f"vreference vref_source 0 {vref}",
            "rreference vref_source vref 10",
            "",
            "* clock with 100 ps edges, trim at the mid code",
            f"vclock     clk_source  0 pulse(0 {vdd} 0 100p 100p 3.025n 6.25n)",
            "rclock     clk_source  clk 50",
            "vshort     short       0 0",
            f"vt5        t5          0 {vdd}",
            "vt4        t4          0 0",
            "vt3        t3          0 0",
            "vt2        t2          0 0",
            "vt1        t1          0 0",
            "vt0        t0          0 0",
            "",
            "* inputs through 50 ohm, controls with 50 ps edges",
            f"vinp       inp_source  0 pwl({pwl(pin_p)})",
            f"vinn       inn_source  0 pwl({pwl(pin_n)})",
            "rinp       inp_source  inp 50",
            "rinn       inn_source  inn 50",
            f"vsample    sample      0 pwl({pwl(sample)})",
            *sources,
            "",
            f"xdut vdd 0 vref inp inn clk sample short {up} {dn} t5 t4 t3 t2 t1 t0 outp outn satvo_analog",
            "coutp      outp        0 {routed_cmp_load+top_route_estimate}",
            "coutn      outn        0 {routed_cmp_load+top_route_estimate}",
            "",
            "* one kit unit, charged by a ramp",
            "vunit      unit        0 pwl(0 0 10n 1)",
            f"xunit      unit        0 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 m={UNIT_COUNT} mult={UNIT_COUNT}",
            "",
            ".control",
            "set num_threads=1",
            "save v(xdut.topp) v(xdut.topn) i(vunit)",
            f"tran 20p {stop:.6e}",
            "let residue = v(xdut.topp) - v(xdut.topn)",
            *measures,
            "meas tran unit_charge integ i(vunit) from=0 to=10n",
            ".endc"]
    return deck("Satvo top-plate share of the DAC with its real loads", corner, body), inputs


def switch_deck(corner, levels=RON_LEVELS):
    """The bootstrap bench's circuit, its switch held on at each input level with a test current.

    The switch only settles here, so steps may grow to 100 ps.
    """
    control = [".control", "set num_threads=1", "save v(inp) v(outp)"]
    for index, level in enumerate(levels):
        control += ["alterparam ron_mode = 1", f"alterparam level = {level}", "reset", "tran 10p 130n 0 100p",
                    "let drop = v(inp) - v(outp)",
                    f"meas tran drop{index}_0 find drop at=108n",
                    f"meas tran drop{index}_1 find drop at=128n",
                    "setplot const"]
    control.append(".endc")
    return deck("Satvo sampling switch resistance over the input range", corner, circuit_lines("bootstrap") + control)


def narrowed(lo, hi, rounds, guess, depth):
    """A bracket inside lo to hi that a search of the same resolution starts from, depth - 1 rounds shorter.

    Its centre is the grid point of that depth nearest to guess, and its half-width the bracket width at that
    depth, so every input it evaluates is one that the search from lo to hi evaluates, and both end alike.
    """
    width = (hi - lo) / 2 ** depth
    index = min(max(round((guess - lo) / width), 1), 2 ** depth - 1)
    return round(lo + (index - 1) * width, 12), round(lo + (index + 1) * width, 12), rounds - depth + 1


def bisection(first, wide, stop, read_at, sources, message):
    """Control lines that halve a bracket on the decision at read_at, each bracket given as (lo, hi, rounds).

    The search starts from first, a bracket that narrowed gives from wide. A search that ends at an edge of it
    runs again from wide, and one that ends at an edge of wide fails.
    """
    lines = [f"let lo_start = {first[0]}", f"let hi_start = {first[1]}", f"let rounds = {first[2]}",
             "let widened = 0",
             "let searching = 1",
             "while searching = 1",
             "  let lo = lo_start",
             "  let hi = hi_start",
             "  let k = 0",
             "  while k < rounds",
             "    let mid = (lo + hi) / 2"]
    lines += [f"    alterparam {source} = $&mid" for source in sources]
    lines += ["    reset",
              f"    tran 20p {stop}",
              f"    meas tran decision find v(outp) at={read_at}",
              "    set level = \"$&decision\"",
              "    setplot const",
              "    if $level > $&half",
              "      let hi = mid",
              "    else",
              "      let lo = mid",
              "    end",
              "    let k = k + 1",
              "  end",
              "  let searching = 0",
              "  if lo = lo_start | hi = hi_start",
              "    if widened = 1",
              f"      echo \"{message}\"",
              "      quit 1",
              "    end",
              "    echo \"search left its first bracket, widened\"",
              f"    let lo_start = {wide[0]}",
              f"    let hi_start = {wide[1]}",
              f"    let rounds = {wide[2]}",
              "    let widened = 1",
              "    let searching = 1",
              "  end",
              "end"]
    return lines


def expressions(bracket, base=""):
    """A bracket of numbers, or of offsets from base, as ngspice expressions."""
    lo, hi, rounds = bracket
    return (f"{base} + {lo:.6e}", f"{base} + {hi:.6e}", rounds) if base else (f"{lo:.6e}", f"{hi:.6e}", rounds)


def trim_deck(corner):
    """The trim bench's circuit, the trip point bisected at codes 32, 31 and 33.

    Code 32 searches -30 to 30 mV in 14 rounds and codes 31 and 33 a 3.5 mV bracket about trip32 in 11, each
    from a narrower first bracket. That of code 33 is placed on trip32 plus the step that code 31 gave.
    """
    control = [".control", "set num_threads=1", "save v(outp)"]
    wide = {32: (-30e-3, 30e-3, 14), 31: (-3.0e-3, 0.5e-3, 11), 33: (-0.5e-3, 3.0e-3, 11)}
    first = {32: expressions(narrowed(*wide[32], TRIP_GUESS, 6)),
             31: expressions(narrowed(*wide[31], -STEP_GUESS, 3), "trip32")}

    # code 33 from the step below code 32, on its grid at depth 5
    lo, hi, rounds = wide[33]
    width = (hi - lo) / 2 ** 5
    first[33] = (f"trip32 + centre - {width:.6e}", f"trip32 + centre + {width:.6e}", rounds - 4)
    placement = [f"let centre = {lo:.6e} + {width:.6e} * floor((trip32 - trip31 - {lo:.6e}) / {width:.6e} + 0.5)",
                 f"if centre < {lo + width:.6e}",
                 f"  let centre = {lo + width:.6e}",
                 "end",
                 f"if centre > {hi - width:.6e}",
                 f"  let centre = {hi - width:.6e}",
                 "end"]

    for code in (32, 31, 33):
        control += placement if code == 33 else []
        control += [f"alterparam code = {code}",
                    *bisection(first[code], expressions(wide[code], "" if code == 32 else "trip32"), "5.1n", "5.1n", ["vd"],
                               f"trip search at code {code} left its bracket"),
                    f"let trip{code} = (lo + hi) / 2",
                    f"echo \"trip_{code} = $&trip{code}\""]
    control.append(".endc")
    return deck("Satvo comparator trip points about the mid trim code", corner, circuit_lines("trim") + control)


def delay_deck(corner, trip32, extracted):
    """The decision time bench's circuit, its trip point bisected near the one given, then the four overdrives."""
    wide = (trip32 - 0.4e-3, trip32 + 0.4e-3, 9)
    first = narrowed(*wide, trip32 + DELAY_GUESS, 3)
    control = [".control", "set num_threads=1", "save v(clk) v(outp) v(outn)",
               "alterparam tlow = 6n",
               *bisection(expressions(first), expressions(wide), "13.25n", "13.2n", ["vd", "vpre"],
                          "trip search for the decision time left its bracket"),
               "let trip = (lo + hi) / 2",
               "echo \"trip_delay = $&trip\"",
               "alterparam tlow = 3.025n"]

    # Each case presets the opposite decision 30 mV away, so the SR latch must toggle.
    for name, overdrive in (("1mv", 1e-3), ("250uv", 0.25e-3)):
        for sign, output_p, output_n in ((1, "rise", "fall"), (-1, "fall", "rise")):
            case = f"{name}_{'high' if sign > 0 else 'low'}"
            control += [f"let level = trip + {sign * overdrive:.4e}",
                        f"let preset = trip - {sign * 30e-3:.4e}",
                        "alterparam vd = $&level",
                        "alterparam vpre = $&preset",
                        "reset",
                        "tran 10p 11n",
                        f"meas tran delay_{case}_p trig v(clk) val=$&half fall=1 td=7n targ v(outp) val=$&half {output_p}=1 td=7n",
                        f"meas tran delay_{case}_n trig v(clk) val=$&half fall=1 td=7n targ v(outn) val=$&half {output_n}=1 td=7n",
                        "setplot const"]
    control.append(".endc")
    return probes(deck("Satvo comparator decision time", corner, circuit_lines("comparator_delay") + control), extracted)


def noise_deck(corner, extracted):
    return probes(deck("Satvo comparator noise estimate", corner, bench_lines("comparator_noise")), extracted)


def decision_time(values, name):
    """The slower output edge of the slower of the two input signs."""
    cases = [f"delay_{name}_{sign}_{side}" for sign in ("high", "low") for side in ("p", "n")]
    times = [values[case] for case in cases]
    if not all(0 < time < 3.125e-9 for time in times):
        raise spice.SimulationError(f"a decision time at {name} lies outside the evaluation half cycle: {times}")
    return max(times)


# ------------------------------------------------------------------------------
# Reading the runs
# ------------------------------------------------------------------------------

def read_alpha(text, weights, vref, inputs, units):
    """Alpha at each input pair and one kit unit of capacitance."""
    reads = [(moment, half) for half in range(2) for moment in ("before", "after")]
    names = [f"{moment}_{pair}_{half}" for pair in range(len(ALPHA_STEPS)) for moment, half in reads] + ["unit_charge"]
    values = spice.read_values(text, names)
    residues = [tuple(values[f"{moment}_{pair}_{half}"] for moment, half in reads) for pair in range(len(ALPHA_STEPS))]
    unit_cap = -values["unit_charge"] / UNIT_COUNT
    if not 1e-15 < unit_cap < 5e-15:
        raise spice.SimulationError(f"one MIM unit reads {unit_cap:.4g} F")
    return alpha(residues, weights, vref, inputs, units), unit_cap


def read_switch(text, levels=RON_LEVELS):
    """(input volts, ohms) of the sampling switch at each level, from the drop that the test current adds."""
    names = [f"drop{index}_{end}" for index in range(len(levels)) for end in range(2)]
    values = spice.read_values(text, names)
    table = tuple((level, (values[f"drop{index}_1"] - values[f"drop{index}_0"]) / RON_CURRENT)
                  for index, level in enumerate(levels))
    if not all(0 < ohms < 10e3 for _, ohms in table):
        raise spice.SimulationError(f"switch resistance {table} is not that of a closed switch")
    return table


def read_trim(text):
    values = spice.read_values(text, [f"trip_{code}" for code in TRIM_CODES])
    return trim_figures({code: values[f"trip_{code}"] for code in TRIM_CODES})


def read_noise(text):
    noise = spice.read_values(text, ["noise_mv"])["noise_mv"] * 1e-3
    if not 0 <= noise < 0.1:
        raise spice.SimulationError(f"comparator noise reads {noise:.4g} V")
    return noise


def read_delay(text):
    """Decision times at 1 mV and 0.25 mV overdrive."""
    names = [f"delay_{name}_{sign}_{side}" for name in ("1mv", "250uv") for sign in ("high", "low") for side in ("p", "n")]
    values = spice.read_values(text, names)
    return decision_time(values, "1mv"), decision_time(values, "250uv")


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def measure(header, netlist, folder, process, vdd, vref, vcm, temperature, noise=True):
    """Run the block simulations at one corner; the model's parameters and the figures behind them.

    Without noise the noise run is left out and the parameters carry no comparator noise, for a model that
    converts without it.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = (header, netlist, vdd, vref, vcm)
    (folder / "levels.spice").write_text(levels_netlist())
    cells = Path(netlist).read_text()
    weights = bit_weights(cells)
    units = array_units(cells)
    extracted = flattened(cells)

    # The deck clocks the comparator straight from its clock, so the controls lag by their routed delay less
    # that of cmp_clk, the tree branch that clocks the comparator in the converter.
    routed = flow.read_table(flow.DELAYS.read_text())[process]
    bridge = {"registered_rise": routed["dac_rise"] - routed["clock_rise"],
              "registered_fall": routed["dac_fall"] - routed["clock_rise"]}
    text, inputs = alpha_deck(corner, weights, units, bridge)
    shares, unit_cap = read_alpha(spice.run(text, folder, "alpha"), weights, vref, inputs, units)
    ron = read_switch(spice.run(switch_deck(corner), folder, "switch"))
    trip32, trim_step = read_trim(spice.run(trim_deck(corner), folder, "trim"))
    comparator_noise = read_noise(spice.run(noise_deck(corner, extracted), folder, "noise")) if noise else 0.0
    decision_1mv, decision_quarter = read_delay(spice.run(delay_deck(corner, trip32, extracted), folder, "delay"))

    capture_dac, capture_decision = capture_windows(routed)
    parameters = Parameters(vref=vref, temperature=temperature, weights=weights, units=units, unit_cap=unit_cap,
                            alpha=shares[-1], switch_ron=ron, trip32=trip32, trim_step=trim_step, noise=comparator_noise,
                            decision_1mv=decision_1mv, regeneration=regeneration(decision_1mv, decision_quarter),
                            capture_dac=capture_dac, capture_decision=capture_decision,
                            common_mode=vcm)
    return parameters, {"decision_250uv": decision_quarter}
