#!/usr/bin/env python3
# ==============================================================================
# draw_comparator.py : types out the comparator schematics and symbols
# ==============================================================================
"""Writes preamp, latch, trimdac and comparator (.sch and .sym) into design/.

Every device sits on a grid with a lab_pin on each of its pins, so the
connections are by name. Run from the project root after changing a size.
"""

import os

HERE = os.path.dirname(os.path.abspath(__file__))
HEADER = "v {xschem version=3.4.5 file_version=1.2\n}\n"

KIT = "sky130_fd_pr"
AD = "'int((nf+1)/2) * W/nf * 0.29'"
PD = "'2*int((nf+1)/2) * (W/nf + 0.29)'"
AS = "'int((nf+2)/2) * W/nf * 0.29'"
PS = "'2*int((nf+2)/2) * (W/nf + 0.29)'"

# Pin offsets of the kit symbols (rotation 0).
NMOS_PINS = {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}
PMOS_PINS = {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}


# ------------------------------------------------------------------------------
# Schematic writer
# ------------------------------------------------------------------------------

class Sheet:
    def __init__(self, name, title):
        self.name = name
        self.items = []
        self.labels = 0
        self.points = {}
        self.text(0, -120, "%s : %s" % (name, title), size=0.5)

    def text(self, x, y, words, size=0.25):
        self.items.append("T {%s} %g %g 0 0 %g %g {}" % (words, x, y, size, size))

    def label(self, x, y, net, right=False):
        if self.points.setdefault((x, y), net) != net:
            raise ValueError("%s: %s and %s meet at %g, %g" % (self.name, net, self.points[(x, y)], x, y))
        self.labels += 1
        flip = 1 if right else 0
        self.items.append("C {devices/lab_pin.sym} %g %g 0 %d {name=l%d sig_type=std_logic lab=%s}"
                          % (x, y, flip, self.labels, net))

    def pin(self, kind, x, y, net, index):
        self.items.append("C {devices/%s.sym} %g %g 0 0 {name=p%d lab=%s}" % (kind, x, y, index, net))

    def mos(self, model, name, x, y, d, g, s, b, w, l, mult=1, why=""):
        pins = PMOS_PINS if model.startswith("pfet") else NMOS_PINS
        attrs = ("name=%s\nW=%g\nL=%g\nnf=1\nmult=%d\nad=\"%s\"\npd=\"%s\"\nas=\"%s\"\nps=\"%s\"\n"
                 "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\nsa=0 sb=0 sd=0\nmodel=%s\nspiceprefix=X"
                 % (name, w, l, mult, AD, PD, AS, PS, model))
        self.items.append("C {%s/%s.sym} %g %g 0 0 {%s}" % (KIT, model, x, y, attrs))
        for pin, net in (("D", d), ("G", g), ("S", s), ("B", b)):
            dx, dy = pins[pin]
            self.label(x + dx, y + dy, net, right=(dx > 0))
        if why:
            self.text(x + 60, y + 20, why, size=0.2)

    def cap(self, name, x, y, plus, minus, value, why):
        self.items.append("C {devices/capa.sym} %g %g 0 0 {name=%s\nm=1\nvalue=%s}" % (x, y, name, value))
        self.label(x, y - 30, plus)
        self.label(x, y + 30, minus)
        self.text(x + 20, y - 10, why, size=0.2)

    def block(self, symbol, name, x, y, ports, nets):
        self.items.append("C {%s.sym} %g %g 0 0 {name=%s}" % (symbol, x, y, name))
        for (pin, px, py, _), net in zip(ports, nets):
            self.label(x + px, y + py, net, right=(px > 0))

    def inverter(self, name, x, y, a, z, wn, wp, why=""):
        self.mos("pfet_01v8", "MP" + name, x, y, z, a, "VDD", "VDD", wp, 0.15)
        self.mos("nfet_01v8", "MN" + name, x, y + 100, z, a, "VSS", "VSS", wn, 0.15, why=why)

    def write(self, ports):
        for i, (net, kind) in enumerate(ports):
            self.pin(kind, -400, -100 + 30 * i, net, i + 1)
        path = os.path.join(HERE, self.name + ".sch")
        with open(path, "w") as out:
            out.write(HEADER + "G {}\nK {}\nV {}\nS {}\nE {}\n")
            out.write("\n".join(self.items) + "\n")


# ------------------------------------------------------------------------------
# Symbol writer
# ------------------------------------------------------------------------------

def symbol_ports(ports):
    """Pin geometry: inputs and supplies on the left, outputs on the right."""
    left = [p for p in ports if p[1] != "opin"]
    right = [p for p in ports if p[1] == "opin"]
    height = 20 * max(len(left), len(right)) + 20
    geometry = []
    for net, kind in ports:
        side = right if kind == "opin" else left
        row = side.index((net, kind))
        x = 80 if kind == "opin" else -80
        geometry.append((net, x, -height / 2 + 20 + 20 * row, kind))
    return geometry, height


def write_symbol(name, ports):
    geometry, height = symbol_ports(ports)
    top, bottom = -height / 2, height / 2
    lines = [HEADER + "G {}",
             "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}",
             "V {}", "S {}", "E {}",
             "L 4 -60 %g 60 %g {}" % (top, top), "L 4 -60 %g 60 %g {}" % (bottom, bottom),
             "L 4 -60 %g -60 %g {}" % (top, bottom), "L 4 60 %g 60 %g {}" % (top, bottom)]
    for net, x, y, kind in geometry:
        direction = {"ipin": "in", "opin": "out", "iopin": "inout"}[kind]
        lines.append("B 5 %g %g %g %g {name=%s dir=%s}" % (x - 2.5, y - 2.5, x + 2.5, y + 2.5, net, direction))
        inner = 60 if x > 0 else -60
        lines.append("L 7 %g %g %g %g {}" % (x, y, inner, y))
        if x > 0:
            lines.append("T {%s} 55 %g 0 1 0.2 0.2 {}" % (net, y - 5))
        else:
            lines.append("T {%s} -55 %g 0 0 0.2 0.2 {}" % (net, y - 5))
    lines.append("T {@symname} 0 %g 0 0 0.25 0.25 {hcenter=true}" % (top - 20))
    lines.append("T {@name} 0 %g 0 0 0.25 0.25 {hcenter=true}" % (bottom + 5))
    with open(os.path.join(HERE, name + ".sym"), "w") as out:
        out.write("\n".join(lines) + "\n")
    return geometry


# ------------------------------------------------------------------------------
# Preamplifier
# ------------------------------------------------------------------------------

PREAMP_PORTS = [("VDD", "iopin"), ("VSS", "iopin"), ("CLK", "ipin"), ("INP", "ipin"),
                ("INN", "ipin"), ("OUTP", "opin"), ("OUTN", "opin")]


def preamp():
    sheet = Sheet("preamp", "dynamic integrating preamplifier")
    sheet.inverter("1", 0, 0, "CLK", "CLKB", 0.42, 0.84, "clock input buffer")
    sheet.inverter("2", 200, 0, "CLKB", "EN", 1, 2, "drives tail and reset gates, 12 fF")
    sheet.cap("CW1", 400, 50, "EN", "VSS", "2f", "wire load estimate")
    sheet.mos("pfet_01v8", "MR1", 600, 0, "OUTN", "EN", "VDD", "VDD", 1, 0.15,
              why="reset to VDD within 0.3 ns")
    sheet.mos("pfet_01v8", "MR2", 900, 0, "OUTP", "EN", "VDD", "VDD", 1, 0.15)
    sheet.mos("nfet_01v8_lvt", "M1", 600, 150, "OUTN", "INP", "TAIL", "VSS", 16, 0.3,
              why="W/L 16/0.3 LVT: I/gm near 50 mV at 0.8 V common mode, ss cold")
    sheet.mos("nfet_01v8_lvt", "M2", 900, 150, "OUTP", "INN", "TAIL", "VSS", 16, 0.3)
    sheet.mos("nfet_01v8", "MT", 750, 300, "TAIL", "EN", "VSS", "VSS", 1.5, 0.5,
              why="1.5/0.5: sets the integration current and the trim step spread")
    sheet.write(PREAMP_PORTS)
    return write_symbol("preamp", PREAMP_PORTS)


# ------------------------------------------------------------------------------
# StrongARM latch and SR latch
# ------------------------------------------------------------------------------

LATCH_PORTS = PREAMP_PORTS


def latch():
    sheet = Sheet("latch", "PMOS-input StrongARM latch with NOR SR latch")
    sheet.inverter("1", 0, 0, "CLK", "CLKN", 0.84, 1.68, "tail and reset clock")
    sheet.mos("pfet_01v8", "MT", 400, -150, "TAIL", "CLKN", "VDD", "VDD", 4, 0.15,
              why="tail switch, 4 um for 2.3 ns at ss cold")
    sheet.mos("pfet_01v8", "M1", 300, 0, "SP", "INN", "TAIL", "VDD", 2, 0.15,
              why="input pair on the falling preamp outputs")
    sheet.mos("pfet_01v8", "M2", 500, 0, "SN", "INP", "TAIL", "VDD", 2, 0.15)
    sheet.mos("pfet_01v8", "M3", 300, 150, "XP", "XN", "SP", "VDD", 1, 0.15,
              why="cross-coupled pair")
    sheet.mos("pfet_01v8", "M4", 500, 150, "XN", "XP", "SN", "VDD", 1, 0.15)
    sheet.mos("nfet_01v8", "M5", 300, 300, "XP", "XN", "VSS", "VSS", 1, 0.15)
    sheet.mos("nfet_01v8", "M6", 500, 300, "XN", "XP", "VSS", "VSS", 1, 0.15)
    for i, net in enumerate(("XP", "XN", "SP", "SN")):
        sheet.mos("nfet_01v8", "MR%d" % (i + 1), 700 + 150 * i, 300, net, "CLKN", "VSS", "VSS", 0.42, 0.15,
                  why="reset to VSS" if i == 0 else "")
    sheet.cap("CW1", 700, 100, "XP", "VSS", "1f", "wire load estimate")
    sheet.cap("CW2", 850, 100, "XN", "VSS", "1f", "wire load estimate")

    # NOR SR latch, set by XP and reset by XN
    for side, (out, other, x_in) in enumerate((("OUTP", "OUTN", "XN"), ("OUTN", "OUTP", "XP"))):
        x = 1400 + 350 * side
        mid = "M" + out
        sheet.mos("pfet_01v8", "MS%d" % (4 * side + 1), x, 0, mid, x_in, "VDD", "VDD", 1.26, 0.15,
                  why="NOR gate, drives the capture flip-flop" if side == 0 else "")
        sheet.mos("pfet_01v8", "MS%d" % (4 * side + 2), x, 150, out, other, mid, "VDD", 1.26, 0.15)
        sheet.mos("nfet_01v8", "MS%d" % (4 * side + 3), x, 300, out, x_in, "VSS", "VSS", 0.42, 0.15)
        sheet.mos("nfet_01v8", "MS%d" % (4 * side + 4), x + 150, 300, out, other, "VSS", "VSS", 0.42, 0.15)
    sheet.write(LATCH_PORTS)
    return write_symbol("latch", LATCH_PORTS)


# ------------------------------------------------------------------------------
# Trim DAC
# ------------------------------------------------------------------------------

TRIM_PORTS = [("VDD", "iopin"), ("VSS", "iopin"), ("NP", "iopin"), ("NN", "iopin"), ("T[5:0]", "ipin")]


def trimdac():
    sheet = Sheet("trimdac", "6-bit MOS capacitor trim on the latch inputs")
    sheet.text(0, -80, "A set bit turns its NP capacitor off and its NN capacitor on, "
                       "so a higher code lowers the probability of OUTP high.")
    for bit in range(6):
        x = 500 * bit
        weight = 2 ** bit
        # Drivers are scaled with the capacitor so every bit settles with the same RC;
        # a shared minimum driver made the MSB worth 0.8 LSB less than bits 0 to 4.
        width = 0.42 * max(1, weight // 2)
        why = "driver %g um, scaled with the bit" % width
        sheet.inverter("I%d" % bit, x, 0, "T[%d]" % bit, "TN%d" % bit, width, width, why)
        sheet.inverter("J%d" % bit, x + 200, 0, "TN%d" % bit, "TP%d" % bit, width, width)
        sheet.mos("nfet_01v8", "MCP%d" % bit, x, 300, "TP%d" % bit, "NP", "TP%d" % bit, "VSS", 0.42, 0.15,
                  mult=weight, why="%d unit(s), 0.32 fF switched each" % weight)
        sheet.mos("nfet_01v8", "MCN%d" % bit, x + 200, 300, "TN%d" % bit, "NN", "TN%d" % bit, "VSS", 0.42, 0.15,
                  mult=weight)
    sheet.write(TRIM_PORTS)
    return write_symbol("trimdac", TRIM_PORTS)


# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------

COMPARATOR_PORTS = [("VDD", "iopin"), ("VSS", "iopin"), ("CLK", "ipin"), ("INP", "ipin"), ("INN", "ipin"),
                    ("T[5:0]", "ipin"), ("OUTP", "opin"), ("OUTN", "opin")]


def comparator(preamp_pins, latch_pins, trim_pins):
    sheet = Sheet("comparator", "preamplifier, latch, trim DAC and clock buffer")
    sheet.text(0, -80, "Pin CLK is inverted here, so the comparator resets while CLK is high "
                       "and evaluates while it is low.")
    sheet.inverter("1", 0, 0, "CLK", "CK", 0.84, 1.68, "comparator clock buffer, inverting")
    sheet.cap("CW1", 200, 50, "CK", "VSS", "5f", "wire load estimate")
    sheet.block("preamp", "x1", 500, 0, preamp_pins, ["VDD", "VSS", "CK", "INP", "INN", "PP", "PN"])
    sheet.block("latch", "x2", 900, 0, latch_pins, ["VDD", "VSS", "CK", "PP", "PN", "OUTP", "OUTN"])
    sheet.block("trimdac", "x3", 700, 300, trim_pins, ["VDD", "VSS", "PP", "PN", "T[5:0]"])
    sheet.cap("CW2", 1200, 300, "PP", "VSS", "3f", "wire load estimate")
    sheet.cap("CW3", 1350, 300, "PN", "VSS", "3f", "wire load estimate")
    sheet.write(COMPARATOR_PORTS)
    write_symbol("comparator", COMPARATOR_PORTS)


if __name__ == "__main__":
    comparator(preamp(), latch(), trimdac())
