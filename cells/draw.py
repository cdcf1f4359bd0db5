#!/usr/bin/env python3
"""Writes cells/NAME.sch and cells/NAME.sym for the quantizer's leaf cells from the device lists below.

The schematics are label-only: every device pin carries a net label, so the netlist is the list itself.
Edit the lists here and rerun `python3 cells/draw.py` instead of editing the generated files by hand.
"""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
JUNCTIONS = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
             "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
             "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")
MOS = {"n": "nfet_01v8", "nl": "nfet_01v8_lvt", "p": "pfet_01v8"}


class Sheet:
    def __init__(self, name):
        self.name = name
        self.lines = [HEADER.rstrip("\n")]
        self.ports = []
        self.count = {"M": 0, "C": 0, "R": 0, "l": 0, "W": 0}
        self.x, self.y = 0, 0
        self.wires = []

    def label(self, x, y, net, flip=False):
        self.count["l"] += 1
        self.lines.append("C {devices/lab_pin.sym} %g %g %d 0 {name=l%d lab=%s}"
                          % (x, y, 2 if flip else 0, self.count["l"], net))

    def text(self, words, x, y, size=0.2):
        self.lines.append("T {%s} %g %g 0 0 %g %g {}" % (words, x, y, size, size))

    def port(self, net, kind):
        self.ports.append((net, kind))
        symbol = {"in": "ipin", "out": "opin", "io": "iopin"}[kind]
        self.lines.append("C {devices/%s.sym} -300 %d 0 0 {name=p%d lab=%s}"
                          % (symbol, 30 * (len(self.ports) - 1), len(self.ports), net))

    def group(self, words):
        self.x = 0
        self.y += 400
        self.text(words, 0, self.y - 120, 0.4)

    def place(self):
        x, y = self.x, self.y
        self.x += 200
        if self.x > 3000:
            self.x = 0
            self.y += 260
        return x, y

    def mos(self, kind, name, drain, gate, source, body, w, l, nf=1, note=None):
        x, y = self.place()
        model = MOS[kind]
        self.lines.append("C {sky130_fd_pr/%s.sym} %g %g 0 0 {name=%s L=%g W=%g nf=%d mult=1 %s model=%s spiceprefix=X}"
                          % (model, x, y, name, l, w, nf, JUNCTIONS, model))
        top, bottom = (source, drain) if kind == "p" else (drain, source)
        self.label(x + 20, y - 30, top, flip=True)
        self.label(x - 20, y, gate)
        self.label(x + 20, y + 30, bottom, flip=True)
        self.label(x + 20, y, body, flip=True)
        if note:
            self.text(note, x + 40, y + 40)

    def mim(self, name, top, bottom, w, l, mf=1, note=None):
        x, y = self.place()
        self.lines.append("C {sky130_fd_pr/cap_mim_m3_1.sym} %g %g 0 0 {name=%s model=cap_mim_m3_1 W=%g L=%g MF=%d spiceprefix=X}"
                          % (x, y, name, w, l, mf))
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)
        if note:
            self.text(note, x + 20, y + 40)

    def res(self, name, plus, minus, body, w, l, note=None):
        x, y = self.place()
        self.lines.append("C {sky130_fd_pr/res_high_po.sym} %g %g 0 0 {name=%s W=%g L=%g model=res_high_po spiceprefix=X mult=1}"
                          % (x, y, name, w, l))
        self.label(x, y - 30, plus)
        self.label(x, y + 30, minus)
        self.label(x - 20, y, body)
        if note:
            self.text(note, x + 20, y + 40)

    def wire(self, net, farads, ground="vss"):
        self.wires.append((net, farads, ground))

    def finish(self):
        if self.wires:
            self.group("wire load estimate")
            for net, farads, ground in self.wires:
                x, y = self.place()
                self.count["W"] += 1
                self.lines.append("C {devices/capa.sym} %g %g 0 0 {name=CW%d m=1 value=%s footprint=1206 device=\"wire load estimate\"}"
                                  % (x, y, self.count["W"], farads))
                self.label(x, y - 30, net)
                self.label(x, y + 30, ground)
        return "\n".join(self.lines) + "\n"

    def symbol(self):
        left = [p for p in self.ports if p[1] != "out"]
        right = [p for p in self.ports if p[1] == "out"]
        height = 20 * max(len(left), len(right))
        lines = [HEADER.split("\n")[0], 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
                 "V {}", "S {}", "E {}",
                 "L 4 -160 -20 160 -20 {}", "L 4 -160 %d 160 %d {}" % (height, height),
                 "L 4 -160 -20 -160 %d {}" % height, "L 4 160 -20 160 %d {}" % height,
                 "T {@symname} -40 -45 0 0 0.3 0.3 {}", "T {@name} 120 -45 0 0 0.2 0.2 {}"]
        direction = {"in": "in", "out": "out", "io": "inout"}
        # pins in port order, which sets the subcircuit's node order
        for net, kind in self.ports:
            if kind == "out":
                y = 20 * right.index((net, kind))
                lines += ["B 5 177.5 %g 182.5 %g {name=%s dir=out}" % (y - 2.5, y + 2.5, net),
                          "L 4 160 %d 180 %d {}" % (y, y), "T {%s} 155 %d 0 1 0.2 0.2 {}" % (net, y - 4)]
            else:
                y = 20 * left.index((net, kind))
                lines += ["B 5 -182.5 %g -177.5 %g {name=%s dir=%s}" % (y - 2.5, y + 2.5, net, direction[kind]),
                          "L 4 -160 %d -180 %d {}" % (y, y), "T {%s} -155 %d 0 0 0.2 0.2 {}" % (net, y - 4)]
        return "\n".join(lines) + "\n"


def inverter(sheet, name, out, inp, wn=0.42, wp=0.42, note=None):
    sheet.mos("p", name + "p", out, inp, "vdd", "vdd", wp, 0.15, note=note)
    sheet.mos("n", name + "n", out, inp, "vss", "vss", wn, 0.15)


def cmp_unit():
    s = Sheet("cmp_unit")
    s.port("vdd", "io")
    s.port("vss", "io")
    for net in ("inp", "inn", "refp", "refn", "p2", "lat", "t0", "t1", "t2", "t3", "t4",
                "trimup", "trimdown", "halfup", "halfdown", "vtail", "vload", "vcasc", "vcmo"):
        s.port(net, "in")
    s.port("q", "out")
    s.port("qb", "out")

    s.group("preamplifier, signal pair on the adder, threshold pair on gp and gn")
    s.mos("nl", "MS1", "cp", "inp", "ss", "vss", 3, 3, note="9 um2 for about 1.8 mV sigma, vov 0.2 at 5 uA")
    s.mos("nl", "MS2", "cn", "inn", "ss", "vss", 3, 3)
    s.mos("nl", "MT1", "cn", "gp", "st", "vss", 3, 3, note="same device as the signal pair")
    s.mos("nl", "MT2", "cp", "gn", "st", "vss", 3, 3)
    s.mos("n", "MTS", "ss", "vtail", "vss", "vss", 20, 4, note="long and wide for the gain ratio, vdsat near 0.1 V")
    s.mos("n", "MTT", "st", "vtail", "vss", "vss", 20, 4, note="own instance, its own mismatch draw")
    s.mos("nl", "MC1", "xn", "vcasc", "cp", "vss", 4, 0.5, note="holds both input drains still")
    s.mos("nl", "MC2", "xp", "vcasc", "cn", "vss", 4, 0.5)
    s.mos("p", "ML1", "xn", "vload", "vdd", "vdd", 12, 3, note="strong inversion keeps gm below twice the pair's")
    s.mos("p", "ML2", "xp", "vload", "vdd", "vdd", 12, 3)
    s.res("RL1", "xn", "vcmo", "vss", 0.35, 125, note="126k, gain about 5, carries only the load mismatch")
    s.res("RL2", "xp", "vcmo", "vss", 0.35, 125)

    s.group("strongarm latch on the preamplifier output")
    s.mos("n", "MA0", "sx", "lat", "vss", "vss", 2, 0.15)
    s.mos("n", "MA1", "ap", "xp", "sx", "vss", 2, 0.15, note="latch offset is divided by the preamplifier gain")
    s.mos("n", "MA2", "an", "xn", "sx", "vss", 2, 0.15)
    s.mos("n", "MB1", "rm", "rp", "ap", "vss", 1, 0.15)
    s.mos("n", "MB2", "rp", "rm", "an", "vss", 1, 0.15)
    s.mos("p", "MP1", "rm", "rp", "vdd", "vdd", 1, 0.15)
    s.mos("p", "MP2", "rp", "rm", "vdd", "vdd", 1, 0.15)
    s.mos("p", "MR1", "rm", "lat", "vdd", "vdd", 0.84, 0.15)
    s.mos("p", "MR2", "rp", "lat", "vdd", "vdd", 0.84, 0.15)
    s.mos("p", "MR3", "ap", "lat", "vdd", "vdd", 0.42, 0.15, note="a latch that held one decision for many cycles kept it against 30 mV without these")
    s.mos("p", "MR4", "an", "lat", "vdd", "vdd", 0.42, 0.15)
    s.mim("CAP", "ap", "vss", UNIT, UNIT, note="stretches the integration, the modulator's time steps skipped a 20 ps one")
    s.mim("CAN", "an", "vss", UNIT, UNIT)

    s.group("output latch, holds q while lat is low")
    inverter(s, "MO1", "xs", "rm", wn=0.84, note="two stages keep the latch state off rp and rm, which dip together before they split")
    inverter(s, "MO2", "ys", "rp", wn=0.84)
    inverter(s, "MO3", "xd", "xs")
    inverter(s, "MO4", "yd", "ys")
    s.mos("p", "MN1", "q", "xd", "vdd", "vdd", 0.42, 0.15)
    s.mos("p", "MN2", "q", "qb", "vdd", "vdd", 0.42, 0.15)
    s.mos("n", "MN3", "q", "xd", "nq", "vss", 0.84, 0.15)
    s.mos("n", "MN4", "nq", "qb", "vss", "vss", 0.84, 0.15)
    s.mos("p", "MN5", "qb", "yd", "vdd", "vdd", 0.42, 0.15)
    s.mos("p", "MN6", "qb", "q", "vdd", "vdd", 0.42, 0.15)
    s.mos("n", "MN7", "qb", "yd", "nqb", "vss", 0.84, 0.15)
    s.mos("n", "MN8", "nqb", "q", "vss", "vss", 0.84, 0.15)

    s.group("threshold nodes, sampled from the taps in p2")
    s.mos("nl", "MGP1", "gp", "p2", "refp", "vss", 4, 0.15, note="small, its channel charge follows the tap; 40k at ss -40 C")
    s.mos("nl", "MGN1", "gn", "p2", "refn", "vss", 4, 0.15)
    s.mim("CGP", "gp", "vss", UNIT, UNIT, FIXED, note="fixed part of the node in bank units, so the step is a ratio at every corner")
    s.mim("CGN", "gn", "vss", UNIT, UNIT, FIXED)

    s.group("trim banks, code c moves gp by (2c - 31) Cu Vt / C and gn the other way")
    for bit in range(5):
        inverter(s, "MI%da" % bit, "t%db" % bit, "t%d" % bit, note="bit buffer" if bit == 0 else None)
        inverter(s, "MI%db" % bit, "t%dd" % bit, "t%db" % bit)
        s.mos("nl", "MU%dp" % bit, "bp%d" % bit, "t%dd" % bit, "trimup", "vss", 0.42, 0.15,
              note="static selectors, the rails move" if bit == 0 else None)
        s.mos("nl", "MD%dp" % bit, "bp%d" % bit, "t%db" % bit, "trimdown", "vss", 0.42, 0.15)
        s.mos("nl", "MU%dn" % bit, "bn%d" % bit, "t%db" % bit, "trimup", "vss", 0.42, 0.15)
        s.mos("nl", "MD%dn" % bit, "bn%d" % bit, "t%dd" % bit, "trimdown", "vss", 0.42, 0.15)
        s.mim("CB%dp" % bit, "gp", "bp%d" % bit, UNIT, UNIT, 2 ** bit, note="2^%d units" % bit if bit == 0 else None)
        s.mim("CB%dn" % bit, "gn", "bn%d" % bit, UNIT, UNIT, 2 ** bit)
    s.mim("CHP", "gp", "halfdown", UNIT, UNIT, note="half step down while cal is high")
    s.mim("CHN", "gn", "halfup", UNIT, UNIT)

    for net, farads in (("gp", "3f"), ("gn", "3f"), ("xp", "2f"), ("xn", "2f"), ("cp", "1f"), ("cn", "1f"),
                        ("ss", "1f"), ("st", "1f"), ("rp", "1.5f"), ("rm", "1.5f"), ("ap", "0.5f"), ("an", "0.5f"),
                        ("q", "1f"), ("qb", "1f"), ("xs", "0.5f"), ("ys", "0.5f"), ("xd", "0.5f"), ("yd", "0.5f"), ("inp", "0.5f"), ("inn", "0.5f")):
        s.wire(net, farads)
    for bit in range(5):
        s.wire("bp%d" % bit, "0.5f")
        s.wire("bn%d" % bit, "0.5f")
    return s


def ladder():
    s = Sheet("ladder")
    s.port("vdd", "io")
    s.port("vss", "io")
    for net in ("vrefp", "vrefn", "vcm", "cal", "calb", "half", "halfb", "p1", "p2", "vbn"):
        s.port(net, "in")
    for tap in range(15):
        s.port("tap%d" % tap, "out")
    for net in ("trimup", "trimdown", "halfup", "halfdown", "vtail", "vload", "vcasc", "vcmo"):
        s.port(net, "out")

    s.group("threshold string, %d units, taps one unit apart" % MAIN_UNITS)
    below = (MAIN_UNITS - 14) // 2
    nodes = ["bottom"] + ["lo%d" % k for k in range(1, below)] + ["tap%d" % k for k in range(15)]
    nodes += ["hi%d" % k for k in range(1, below)] + ["top"]
    for index in range(len(nodes) - 1):
        s.res("R%d" % (index + 1), nodes[index + 1], nodes[index], "vss", 1, 0.86,
              note="%d units of 660 ohm, taps g times 62.5 mV apart" % MAIN_UNITS if index == 0 else None)
    for tap in range(15):
        s.mim("CT%d" % tap, "tap%d" % tap, "vss", 8.51, 8.51, note="150 fF" if tap == 0 else None)

    s.group("string ends, on the references or on vcm while cal is high")
    s.mos("p", "ME1", "top", "cal", "vrefp", "vdd", 20, 0.15, note="about 50 ohm, 0.1% of the string")
    s.mos("n", "ME2", "bottom", "calb", "vrefn", "vss", 10, 0.15)
    s.mos("nl", "ME3", "top", "cal", "vcm", "vss", 10, 0.15, note="no current flows in cal, taps reach vcm in about 0.3 us")
    s.mos("p", "ME4", "top", "calb", "vcm", "vdd", 10, 0.15)
    s.mos("nl", "ME5", "bottom", "cal", "vcm", "vss", 10, 0.15)
    s.mos("p", "ME6", "bottom", "calb", "vcm", "vdd", 10, 0.15)

    s.group("trim levels and preamplifier levels, %d units across the references" % TRIM_UNITS)
    levels = {1: "vtdown", 3: "vtmid", 5: "vtup", CASCODE_UNIT: "vcasc", OUTPUT_UNIT: "vcmo"}
    nodes = ["vrefn"] + [levels.get(k, "d%d" % k) for k in range(1, TRIM_UNITS)] + ["vrefp"]
    for index in range(TRIM_UNITS):
        s.res("RD%d" % (index + 1), nodes[index + 1], nodes[index], "vss", TRIM_WIDTH, TRIM_LENGTH,
              note="units of %s, about %s mA" % (TRIM_NOTE, TRIM_CURRENT) if index == 0 else None)
    for net in ("vtdown", "vtmid", "vtup"):
        s.mim("CD" + net[2:], net, "vss", 22, 22, note="1 pF, takes the first share of the rail charge" if net == "vtdown" else None)
    s.mim("CDcasc", "vcasc", "vss", 15, 15)
    s.mim("CDcmo", "vcmo", "vss", 15, 15)

    s.group("bank rails, mid in p2, up or down by Vt in p1")
    s.mos("nl", "MR1", "trimup", "p2", "vtmid", "vss", 4, 0.15, note="rails carry about 4.7 pF of banks")
    s.mos("nl", "MR2", "trimup", "p1", "vtup", "vss", 4, 0.15)
    s.mos("nl", "MR3", "trimdown", "p2", "vtmid", "vss", 4, 0.15)
    s.mos("nl", "MR4", "trimdown", "p1", "vtdown", "vss", 4, 0.15)
    s.mos("nl", "MH1", "halfup", "p2", "vtmid", "vss", 1, 0.15, note="half-step rails move only while cal is high")
    s.mos("nl", "MH2", "halfup", "halfb", "vtmid", "vss", 1, 0.15)
    s.mos("nl", "MH3", "halfup", "half", "hu", "vss", 1, 0.15)
    s.mos("nl", "MH4", "hu", "p1", "vtup", "vss", 1, 0.15)
    s.mos("nl", "MH5", "halfdown", "p2", "vtmid", "vss", 1, 0.15)
    s.mos("nl", "MH6", "halfdown", "halfb", "vtmid", "vss", 1, 0.15)
    s.mos("nl", "MH7", "halfdown", "half", "hd", "vss", 1, 0.15)
    s.mos("nl", "MH8", "hd", "p1", "vtdown", "vss", 1, 0.15)

    s.group("preamplifier bias, 10 uA from vbn")
    s.mos("n", "MB1", "vload", "vbn", "vss", "vss", 4, 1, note="copy of the bias cell's diode")
    s.mos("p", "MB2", "vload", "vload", "vdd", "vdd", 12, 3, note="same device as the loads")
    s.mos("p", "MB3", "vtail", "vload", "vdd", "vdd", 36, 3, nf=3, note="30 uA slews 15 pF of tail gates in 0.3 us")
    s.mos("n", "MB4", "vtail", "vtail", "vss", "vss", 60, 4, nf=3, note="three tails")

    for tap in range(15):
        s.wire("tap%d" % tap, "2f")
    for net in ("trimup", "trimdown"):
        s.wire(net, "60f")
    for net in ("halfup", "halfdown"):
        s.wire(net, "20f")
    for net in ("vtail", "vload", "vcasc", "vcmo"):
        s.wire(net, "20f")
    return s


MAIN_UNITS = 90
TRIM_UNITS = 25
TRIM_WIDTH, TRIM_LENGTH = 5.73, 0.5
TRIM_NOTE, TRIM_CURRENT = "89 ohm", "0.45"
CASCODE_UNIT, OUTPUT_UNIT = 18, 22


UNIT = 2.0
FIXED = 124

CELLS = {"cmp_unit": cmp_unit, "ladder": ladder}


def main(names):
    for name in names or sorted(CELLS):
        sheet = CELLS[name]()
        text = sheet.finish()
        with open(os.path.join(HERE, name + ".sch"), "w") as handle:
            handle.write(text)
        with open(os.path.join(HERE, name + ".sym"), "w") as handle:
            handle.write(sheet.symbol())


if __name__ == "__main__":
    main(sys.argv[1:])
