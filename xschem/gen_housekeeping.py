#!/usr/bin/env python3
"""Type out bias.sch and pgood.sch from the device lists below.

usage: python3 xschem/gen_housekeeping.py xschem [params.json]
"""
import json
import os
import sys

# rhigh at w=0.5u: ohm per um of effective length, head resistance, length per bend
RHIGH_PER_UM = 3238.4
RHIGH_HEAD = 300.0
RHIGH_BEND_UM = 0.677

DEFAULTS = {
    "rb_ohm": 1.988e6,   # beta-multiplier resistor
    "rb_bends": 9,
    "rt_ohm": 7.70e6,    # threshold resistor, V_T 1.2% over vt_nom centres the corners in the code range
    "rt_bends": 39,
    "good_tap": 0.4,     # share of R_T between the reference-good tap and VD
    "rdiv_ohm": 30e6,    # divider total, rising state
    "vt_nom": 0.3581,    # places the taps, also of the limiter
    "hyst": 0.0889,      # R_H over the divider total
    "step": 1.034,       # tap ratio per trim code
    "vmid": 0.90,        # rising threshold wanted at code 8
    "speedup_um": 21,    # side of the MIM cap across the top of the divider
    "good_w": 0.4,       # MG, against two 2/4 units of MT
    "good_l": 18,
}


def rhigh_length(ohm, bends):
    """Segment length in um that gives ohm with the given number of bends."""
    return (((ohm - RHIGH_HEAD) / RHIGH_PER_UM) - RHIGH_BEND_UM * bends) / (bends + 1)


def tap_ratios(p):
    """Tap over rail in the rising state at codes 0 to 15; code 8 trips at vmid with V_T at vt_nom."""
    return [p["vt_nom"] / p["vmid"] * p["step"] ** (8 - k) for k in range(16)]


class Sheet:
    def __init__(self, ports, generator="gen_housekeeping.py"):
        self.ports = ports
        self.generator = generator
        self.lines = []
        self.count = 0

    def label(self, x, y, net, flip):
        self.count += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.count} lab={net}}}")

    def text(self, x, y, words, size=0.25):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def mos(self, x, y, kind, name, d, g, s, b, w, l, ng, why):
        sym = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
        self.lines.append(
            f"C {{sg13g2_pr/{sym}.sym}} {x} {y} 0 0 "
            f"{{name={name} l={l}u w={w}u ng={ng} m=1 model={sym} spiceprefix=X}}")
        dy, sy = (-30, 30) if kind == "n" else (30, -30)
        self.label(x + 20, y + dy, d, 1)
        self.label(x + 20, y + sy, s, 1)
        self.label(x - 20, y, g, 0)
        self.label(x + 20, y, b, 1)
        self.text(x + 90, y - 20, why)

    def two_pin(self, x, y, top, bottom, why):
        self.label(x, y - 30, top, 0)
        self.label(x, y + 30, bottom, 0)
        self.text(x + 40, y - 20, why)

    def res(self, x, y, name, p, m, ohm, bends, why):
        length = rhigh_length(ohm, bends)
        self.lines.append(
            f"C {{sg13g2_pr/rhigh.sym}} {x} {y} 0 0 "
            f"{{name={name} w=0.5e-6 l={length:.3f}e-6 model=rhigh body=VSS spiceprefix=X b={bends} m=1}}")
        self.two_pin(x, y, p, m, why)

    def cap(self, x, y, name, top, bottom, side_um, why):
        self.lines.append(
            f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 "
            f"{{name={name} model=cap_cmim w={side_um}e-6 l={side_um}e-6 m=1 spiceprefix=X}}")
        self.two_pin(x, y, top, bottom, why)

    def write(self, path):
        head = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        pins = []
        for i, port in enumerate(self.ports):
            pins.append(f"C {{iopin.sym}} -400 {-200 + 20 * i} 0 0 {{name=p{i + 1} lab={port}}}")
        note = [f"T {{Typed out by {self.generator} beside this file. Edit the script, not this sheet.}}"
                " -400 -260 0 0 0.3 0.3 {}"]
        with open(path, "w") as f:
            f.write("\n".join(head + note + pins + self.lines) + "\n")


class Grid:
    """Places devices left to right in rows, one section per row band."""

    def __init__(self, sheet):
        self.sheet = sheet
        self.y = 0
        self.x = 0

    def section(self, title):
        self.y += 400 if self.x or self.y else 0
        self.x = 0
        self.sheet.text(-100, self.y - 150, title, 0.5)

    def next(self):
        spot = (self.x, self.y)
        self.x += 1000
        if self.x > 1000 * 3:
            self.x = 0
            self.y += 220
        return spot


def placers(sheet, grid):
    """Functions that place the next NMOS and PMOS of a sheet on its grid."""
    def n(*a):
        sheet.mos(*grid.next(), "n", *a)

    def pm(*a):
        sheet.mos(*grid.next(), "p", *a)

    return n, pm


def trim_select(grid, n, pm, pass_why):
    """Static inverters on TRIM0 to TRIM3 and a tree of NMOS switches that passes tap T<code> to VP."""
    grid.section("TRIM DECODE")
    for bit in range(4):
        n(f"MTN{bit}", f"TRIMB{bit}", f"TRIM{bit}", "VSS", "VSS", 0.3, 0.13, 1, "static inverter, minimum size")
        pm(f"MTP{bit}", f"TRIMB{bit}", f"TRIM{bit}", "VRAIL", "VRAIL", 0.6, 0.13, 1, "static inverter, minimum size")

    grid.section("TAP SELECT")
    level_in = [f"T{k}" for k in range(16)]
    for bit in range(4):
        outs = []
        for j in range(len(level_in) // 2):
            out = "VP" if bit == 3 else f"S{bit}_{j}"
            n(f"MX{bit}_{2 * j}", level_in[2 * j], f"TRIMB{bit}", out, "VSS", 0.5, 0.13, 1, pass_why)
            n(f"MX{bit}_{2 * j + 1}", level_in[2 * j + 1], f"TRIM{bit}", out, "VSS", 0.5, 0.13, 1, pass_why)
            outs.append(out)
        level_in = outs


def bias(p):
    sh = Sheet(["VRAIL", "ILIM", "ITHR", "ICMP", "VSS"])
    g = Grid(sh)
    n, pm = placers(sh, g)

    g.section("BETA MULTIPLIER")
    pm("MP1", "NC", "PB", "VRAIL", "VRAIL", 4, 4, 2, "2 units of 2/4, weak inversion keeps V_SG near 0.3 V")
    pm("MP2", "PB", "PB", "VRAIL", "VRAIL", 4, 4, 2, "matches MP1, long L for low output conductance")
    n("MC1", "NC", "NC", "NG", "VSS", 4, 2, 1, "cascode bias diode, wide for a small V_GS")
    n("MC2", "PB", "NC", "ND", "VSS", 16, 2, 4, "4 fingers of MC1, holds MN2 V_DS near that of MN1 against DIBL")
    n("MN1", "NG", "NG", "VSS", "VSS", 2, 8, 4, "4 units of 0.5/8, V_GS stays above 0.1 V at fast_hot")
    n("MN2", "ND", "NG", "NR", "VSS", 16, 8, 32, "32 units, K = 8")
    sh.res(*g.next(), "RB", "NR", "VSS", p["rb_ohm"], p["rb_bends"],
           "sets I_ref = V_t ln(8) / R_B, about 30 nA")

    g.section("OUTPUTS")
    pm("MPT", "ITHR", "PB", "VRAIL", "VRAIL", 4, 4, 2, "1x copy into the pgood threshold branch")
    pm("MPC", "ICMP", "PB", "VRAIL", "VRAIL", 1, 4, 1, "half a unit, 1/4 copy for reference good")
    n("MNL", "ILIM", "NG", "VSS", "VSS", 0.5, 16, 1,
      "one MN1 unit at twice its L, I_ref/5.3 to I_ref/7 over the corners, all that the limiter's "
      "bias mirror needs; no cascode so that the pin works down to 0.15 V")

    g.section("START-UP")
    n("MS1", "VRAIL", "SA", "NC", "VSS", 0.3, 1, 1, "0.3/1 follower into NC, kicks the core within a few us, off once SA is low")
    n("MS2", "SP", "NG", "SM", "VSS", 0.5, 8, 1, "two MN2 units in series on NR, I_ref/64")
    n("MS3", "SM", "NG", "NR", "VSS", 0.5, 8, 1, "two MN2 units in series on NR, I_ref/64")
    pm("MS4", "SP", "SP", "VRAIL", "VRAIL", 0.5, 2, 1, "diode for the MS2 current, small to keep SA fast")
    pm("MS5", "SA", "SP", "VRAIL", "VRAIL", 2, 2, 4, "4 units of MS4, SA is pulled up while V(NR) < V_t ln 2")
    n("MS6", "SA", "NG", "VSS", "VSS", 0.5, 8, 1, "one MN1 unit, I_ref/4")
    sh.cap(*g.next(), "MS7", "VRAIL", "SA", 3, "lifts SA with the rail on a fast ramp, small so that SA falls within a few us")
    return sh


def pgood(p):
    sh = Sheet(["VRAIL", "ITHR", "ICMP", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "PG", "GOOD", "VSS"])
    g = Grid(sh)
    n, pm = placers(sh, g)

    g.section("THRESHOLD")
    below = p["good_tap"] * p["rt_ohm"]
    lower_bends = round(p["good_tap"] * (p["rt_bends"] + 1)) - 1
    sh.res(*g.next(), "RT", "ITHR", "VG", p["rt_ohm"] - below, p["rt_bends"] - lower_bends - 1,
           "R_T/R_B sets the PTAT part against the V_GS drift of MT")
    sh.res(*g.next(), "RTG", "VG", "VD", below, lower_bends,
           f"lower {100 * p['good_tap']:.0f}% of R_T, taps the reference-good gate")
    n("MT", "VD", "VD", "VSS", "VSS", 4, 4, 2, "2 units of 2/4, wide units for a smaller process spread")

    g.section("DIVIDER")
    rtot = p["rdiv_ohm"]
    taps = [rtot * ratio for ratio in tap_ratios(p)]
    rh = p["hyst"] * rtot
    rtop = rtot - rh - taps[0]
    sh.res(*g.next(), "RH", "VRAIL", "DH", rh, 11,
           f"{100 * p['hyst']:.1f}% of the string, shorted while PG is high")
    pm("MH", "DH", "PGB", "VRAIL", "VRAIL", 1, 0.13, 1, "a few kohm on, small against R_H")
    sh.res(*g.next(), "RTOP", "DH", "T0", rtop, 59, f"fills the string to {rtot / 1e6:.0f} Mohm")
    for k in range(15):
        sh.res(*g.next(), f"RS{k + 1}", f"T{k}", f"T{k + 1}", taps[k] - taps[k + 1], 0,
               f"one trim step, {100 * (p['step'] - 1):.2f}% of the tap ratio")
    sh.res(*g.next(), "RBOT", "T15", "VSS", taps[15], 44, "bottom of the string, sets the code 15 tap")
    side = p["speedup_um"]
    sh.cap(*g.next(), "CSU", "VRAIL", "T0", side,
           f"{1.5 * side * side / 1000:.2f} pF. The string's own rhigh capacitance held the taps about "
           "3 us behind a rising rail, so PG tripped far above its threshold. Sized a little below "
           "the value that makes the taps track the rail, so that a fast rise never trips early")

    trim_select(g, n, pm, "NMOS pass, the rail on its gate is well above the 0.35 V taps")

    g.section("COMPARATOR")
    n("MTL", "CS", "VD", "VSS", "VSS", 2, 4, 1, "tail, one MT unit, I_ref/2")
    n("MI1", "O1B", "ITHR", "CS", "VSS", 2, 2, 1, "input pair, small gates so the taps settle fast")
    n("MI2", "O1", "VP", "CS", "VSS", 2, 2, 1, "tap side on the high-impedance node, so O2 reads below at power-up")
    pm("MPL1", "O1B", "O1B", "VRAIL", "VRAIL", 2, 2, 1, "load diode, 2/2 like MPL2 for matching")
    pm("MPL2", "O1", "O1B", "VRAIL", "VRAIL", 2, 2, 1, "matches MPL1")
    pm("MPS", "O2", "O1", "VRAIL", "VRAIL", 2, 2, 1, "second stage, same size as the load")
    n("MNS", "O2", "VD", "VSS", "VSS", 1, 4, 1, "half the tail, so the second stage adds no offset")

    g.section("REFERENCE GOOD")
    n("MG", "ICMP", "VG", "VSS", "VSS", p["good_w"], p["good_l"], 1,
      "copy of the MT current raised by exp(I R_TG / n V_t), because its gate sits on the tap. "
      "I R_T / n V_t is set by R_T/R_B and ln 8, so it passes the I_ref/4 on ICMP at a fixed "
      "fraction of the final I_ref. A plain mirror of MT would pass while I_ref still rises with the rail")
    pm("MHL", "ICMP", "VRAIL", "VRAIL", "VRAIL", 10, 0.5, 1,
       "off device, its leakage beats the MG leakage while the bias is off")
    sh.cap(*g.next(), "CH", "VRAIL", "ICMP", 4, "24 fF, keeps ICMP with the rail on a fast ramp")
    n("MRN", "GOOD", "ICMP", "VSS", "VSS", 1, 0.13, 1, "strong side, GOOD falls once ICMP passes about 0.15 V")
    pm("MRP", "GOOD", "ICMP", "VRAIL", "VRAIL", 0.15, 10, 1, "weak side, limits the current while ICMP is high")
    sh.cap(*g.next(), "CG", "GOOD", "VSS", 4, "24 fF, holds GOOD low while the rail rises")

    g.section("OUTPUT LOGIC")
    n("MBN", "BELOW", "O2", "VSS", "VSS", 0.3, 0.13, 1, "minimum size, static")
    pm("MBP", "BELOW", "O2", "VRAIL", "VRAIL", 0.6, 0.13, 1, "minimum size, static")
    n("MAN", "ABOVE", "BELOW", "VSS", "VSS", 0.3, 0.13, 1, "minimum size, static")
    pm("MAP", "ABOVE", "BELOW", "VRAIL", "VRAIL", 0.6, 0.13, 1, "minimum size, static")
    n("MQN1", "PGB", "ABOVE", "QN", "VSS", 0.3, 0.13, 1, "NAND of ABOVE and GOOD, minimum size")
    n("MQN2", "QN", "GOOD", "VSS", "VSS", 0.3, 0.13, 1, "NAND of ABOVE and GOOD, minimum size")
    pm("MQP1", "PGB", "ABOVE", "VRAIL", "VRAIL", 0.6, 0.13, 1, "NAND of ABOVE and GOOD, minimum size")
    pm("MQP2", "PGB", "GOOD", "VRAIL", "VRAIL", 0.6, 0.13, 1, "NAND of ABOVE and GOOD, minimum size")
    n("MON", "PG", "PGB", "VSS", "VSS", 0.5, 0.13, 1, "output driver, wider than the logic for the PG load")
    pm("MOP", "PG", "PGB", "VRAIL", "VRAIL", 1, 0.13, 1, "output driver, wider than the logic for the PG load")
    n("MPD", "PG", "ICMP", "VSS", "VSS", 0.3, 0.13, 1,
      "weak pull-down while ICMP follows the rail, before any gate can drive PG. Minimum L, because "
      "the kit's longer and narrower devices leak more with ICMP resting near 45 mV at fast_hot")
    return sh


def arguments(defaults):
    """Output folder and parameters from the command line: FOLDER [params.json]."""
    out = sys.argv[1]
    p = dict(defaults)
    if len(sys.argv) > 2:
        with open(sys.argv[2]) as f:
            p.update(json.load(f))
    os.makedirs(out, exist_ok=True)
    return out, p


def main():
    out, p = arguments(DEFAULTS)
    bias(p).write(os.path.join(out, "bias.sch"))
    pgood(p).write(os.path.join(out, "pgood.sch"))


if __name__ == "__main__":
    main()
