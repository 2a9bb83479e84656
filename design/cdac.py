#!/usr/bin/env python3
# ==============================================================================
# cdac.py : writes the capacitor DAC schematic cdac.sch
# ==============================================================================
"""Types out design/cdac.sch, the two split-switched arrays and their drivers.

Run from the project root: python3 design/cdac.py
"""

import pathlib

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

# Units in each half of bit k (k = 1..8). Bit 0 is one unit on each side.
HALF_UNITS = {k: 2 ** (k - 1) for k in range(1, 9)}

# Bottom-plate driver per half, (PMOS W, fingers, NMOS W) in um, scaled with the
# half so that every bit settles with about the same time constant.
DRIVER = {
    8: (40.0, 8, 2.5),
    7: (20.0, 4, 1.3),
    6: (10.0, 2, 0.65),
    5: (5.0, 1, 0.42),
    4: (2.6, 1, 0.42),
    3: (1.3, 1, 0.42),
    2: (0.64, 1, 0.42),
    1: (0.42, 1, 0.42),
    0: (0.42, 1, 0.42),
}

# Control buffer of each bit, (NMOS W, PMOS W) in um of the input inverter and
# of the second inverter. The input inverters of bits 8 and 7 are a quarter
# and a half of their second ones, so that UP and DN load the controller's pins
# with about 12 fF, route estimate included, like the other bits, and DN's NOR
# closes the clock-to-DAC budget at the cold slow corner.
BUFFER = {
    8: ((0.5, 1.0), (2.0, 4.0)),
    7: ((0.5, 1.0), (1.0, 2.0)),
    6: ((0.5, 1.0), (0.5, 1.0)),
}
BUFFER_MIN = ((0.42, 0.84), (0.42, 0.84))

TOP_WIRE_FF    = 15     # top-plate routing over one array
DECAP_COUNT    = 14     # 30 um x 30 um MIM squares on VREF
SHORT_N_WIDTH  = 3.0
SHORT_P_WIDTH  = 3.0

PORTS = ["VDD", "VSS", "VREF", "TOPP", "TOPN", "UP[8:0]", "DN[8:0]", "SHORT"]
PORT_KIND = {"VDD": "iopin", "VSS": "iopin", "VREF": "iopin",
             "TOPP": "iopin", "TOPN": "iopin"}

# ------------------------------------------------------------------------------
# Symbol pins (offsets from the origin, rotation 0)
# ------------------------------------------------------------------------------

PINS = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "mim":  {"c0": (0, -30), "c1": (0, 30)},
    "capa": {"p": (0, -30), "m": (0, 30)},
}
SYMBOL = {
    "nfet_01v8": ("sky130_fd_pr/nfet_01v8.sym", "nfet"),
    "pfet_01v8": ("sky130_fd_pr/pfet_01v8.sym", "pfet"),
    "nfet_01v8_lvt": ("sky130_fd_pr/nfet_01v8_lvt.sym", "nfet"),
    "pfet_01v8_lvt": ("sky130_fd_pr/pfet_01v8_lvt.sym", "pfet"),
}

JUNCTIONS = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\n"
             "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
             "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\n"
             "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
             "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\n"
             "sa=0 sb=0 sd=0")


class Sheet:
    def __init__(self):
        self.lines = []
        self.labels = 0

    def text(self, x, y, words, size=0.3):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, x, y, net):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 0 "
                          f"{{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def place(self, symbol, kind, x, y, attributes, nets):
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
        for pin, net in nets.items():
            dx, dy = PINS[kind][pin]
            self.label(x + dx, y + dy, net)

    def fet(self, model, name, x, y, width, fingers, drain, gate, source, bulk):
        symbol, kind = SYMBOL[model]
        length = 0.35 if model == "pfet_01v8_lvt" else 0.15
        attributes = (f"name={name}\nL={length}\nW={width}\nnf={fingers}\nmult=1\n"
                      f"{JUNCTIONS}\nmodel={model}\nspiceprefix=X\n")
        self.place(symbol, kind, x, y, attributes,
                   {"D": drain, "G": gate, "S": source, "B": bulk})

    def inverter(self, name, x, y, widths, supply, well, gate_net, output):
        nwidth, pwidth = widths
        self.fet("pfet_01v8", f"{name}P", x, y, pwidth, 1, output, gate_net, supply, well)
        self.fet("nfet_01v8", f"{name}N", x, y + 100, nwidth, 1, output, gate_net, "VSS", "VSS")

    def driver(self, name, x, y, bit, gate, plate):
        pwidth, fingers, nwidth = DRIVER[bit]
        self.fet("pfet_01v8", f"{name}P", x, y, pwidth, fingers, plate, gate, "VREF", "VREF")
        self.fet("nfet_01v8", f"{name}N", x, y + 100, nwidth, 1, plate, gate, "VSS", "VSS")

    # The kit scales a MIM capacitor's mismatch by mult alone, so the instance
    # format adds mult to the symbol's m.
    def mim(self, name, x, y, units, top, bottom, side=1):
        attributes = (f"name={name} model=cap_mim_m3_1 W={side} L={side} "
                      f"MF={units} spiceprefix=X "
                      f"format=\"@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF\"")
        self.place("sky130_fd_pr/cap_mim_m3_1.sym", "mim", x, y, attributes,
                   {"c0": top, "c1": bottom})

    def wire_load(self, name, x, y, net, femto):
        self.place("devices/capa.sym", "capa", x, y,
                   f"name={name}\nm=1\nvalue={femto}f",
                   {"p": net, "m": "VSS"})
        self.text(x + 20, y + 40, "wire load estimate", 0.25)

    def pin(self, kind, x, y, net, number):
        self.lines.append(f"C {{devices/{kind}.sym}} {x} {y} 0 0 {{name=p{number} lab={net}}}")


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def bit_slice(sheet, bit, x):
    """Control buffers, four drivers and four capacitor halves of one bit."""
    units = HALF_UNITS[bit]
    first, second = BUFFER.get(bit, BUFFER_MIN)
    pwidth, fingers, nwidth = DRIVER[bit]
    sheet.text(x - 40, -260, f"bit {bit}, {units} + {units} units a side")
    sheet.text(x - 40, -220, f"drivers P {pwidth} u, N {nwidth} u: 0.32 u of PMOS a unit "
               f"holds tau under 0.2 ns at ss_cold, cap-high", 0.22)
    sheet.text(x - 40, -190, f"buffers N/P {first[0]}/{first[1]} u, then {second[0]}/{second[1]} u, "
               f"the first small for the controller pin, the second sized for the driver gates", 0.22)

    for control, y in (("UP", 0), ("DN", 500)):
        low = control.lower()
        sheet.inverter(f"MB{control}1_{bit}", x - 180, y, first, "VDD", "VDD",
                       f"{control}[{bit}]", f"{low}b{bit}")
        sheet.inverter(f"MB{control}2_{bit}", x - 60, y, second, "VDD", "VDD",
                       f"{low}b{bit}", f"{low}t{bit}")

    # UP lowers the P-side VREF half and raises the N-side VSS half; DN the opposite
    sheet.driver(f"MDPA{bit}", x + 100, 0, bit, f"upt{bit}", f"bpa{bit}")
    sheet.driver(f"MDNB{bit}", x + 100, 250, bit, f"upb{bit}", f"bnb{bit}")
    sheet.driver(f"MDPB{bit}", x + 100, 500, bit, f"dnb{bit}", f"bpb{bit}")
    sheet.driver(f"MDNA{bit}", x + 100, 750, bit, f"dnt{bit}", f"bna{bit}")

    sheet.mim(f"CPA{bit}", x + 220, 0, units, "TOPP", f"bpa{bit}")
    sheet.mim(f"CNB{bit}", x + 220, 250, units, "TOPN", f"bnb{bit}")
    sheet.mim(f"CPB{bit}", x + 220, 500, units, "TOPP", f"bpb{bit}")
    sheet.mim(f"CNA{bit}", x + 220, 750, units, "TOPN", f"bna{bit}")


def lsb_slice(sheet, x):
    """One unit a side that falls from VREF, P side by UP[0], N side by DN[0]."""
    sheet.text(x - 40, -260, "bit 0, one unit a side, and the dummies")
    for control, side, top, y in (("UP", "P", "TOPP", 0), ("DN", "N", "TOPN", 500)):
        low = control.lower()
        sheet.inverter(f"MB{control}1_0", x - 180, y, BUFFER_MIN[0], "VDD", "VDD",
                       f"{control}[0]", f"{low}b0")
        sheet.inverter(f"MB{control}2_0", x - 60, y, BUFFER_MIN[1], "VDD", "VDD",
                       f"{low}b0", f"{low}t0")
        sheet.driver(f"MD{side}L", x + 100, y, 0, f"{low}t0", f"b{side.lower()}l")
        sheet.mim(f"C{side}L", x + 220, y, 1, top, f"b{side.lower()}l")
        sheet.mim(f"C{side}D", x + 220, y + 250, 1, top, "VSS")
    sheet.text(x + 240, 280, "dummy unit fills the side to 512", 0.22)
    sheet.text(x + 240, 780, "dummy unit fills the side to 512", 0.22)


def short_and_decoupling(sheet, x):
    sheet.text(x - 40, -260, "calibration short and VREF decoupling")
    sheet.inverter("MBS1", x - 180, 0, BUFFER_MIN[0], "VDD", "VDD", "SHORT", "shortb")
    sheet.inverter("MBS2", x - 60, 0, BUFFER_MIN[1], "VDD", "VDD", "shortb", "shortt")
    sheet.fet("nfet_01v8_lvt", "MSN", x + 100, 0, SHORT_N_WIDTH, 1, "TOPP", "shortt", "TOPN", "VSS")
    sheet.fet("pfet_01v8_lvt", "MSP", x + 100, 150, SHORT_P_WIDTH, 1, "TOPN", "shortb", "TOPP", "VDD")
    sheet.text(x + 150, 40, "3 u low-Vt pair: plates equal within a few cycles, "
               "while its drains cost alpha only 3 fF", 0.22)

    sheet.mim("CDECAP", x + 100, 500, DECAP_COUNT, "VREF", "VSS", side=30)
    sheet.text(x + 150, 540, f"{DECAP_COUNT} x 900 um2: over 20 pF at cap-low", 0.22)

    sheet.wire_load("CWP", x + 100, 750, "TOPP", TOP_WIRE_FF)
    sheet.wire_load("CWN", x + 260, 750, "TOPN", TOP_WIRE_FF)


def schematic():
    sheet = Sheet()
    sheet.text(-600, -600, "cdac.sch : split-switched capacitor DAC, both sides", 0.5)
    sheet.text(-600, -540, "Generated by design/cdac.py. Edit the script and "
               "run it again, not this file.", 0.35)

    for number, port in enumerate(PORTS):
        kind = PORT_KIND.get(port, "ipin")
        sheet.pin(kind, -560, -460 + 30 * number, port, number + 1)

    x = 0
    for bit in range(8, 0, -1):
        bit_slice(sheet, bit, x)
        x += 700
    lsb_slice(sheet, x)
    short_and_decoupling(sheet, x + 700)

    header = ["v {xschem version=3.4.5 file_version=1.2", "}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    return "\n".join(header + sheet.lines) + "\n"


def main():
    target = pathlib.Path(__file__).with_name("cdac.sch")
    target.write_text(schematic())


if __name__ == "__main__":
    main()
