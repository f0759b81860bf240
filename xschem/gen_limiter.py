#!/usr/bin/env python3
"""Type out limiter.sch from the device lists below.

usage: python3 xschem/gen_limiter.py xschem [params.json]
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gen_housekeeping import (  # noqa: E402
    DEFAULTS as HOUSEKEEPING, RHIGH_PER_UM, Grid, Sheet, arguments, placers, trim_select)

PORTS = ["VRAIL", "ILIM", "VSS", "VT", "EN", "TRIM0", "TRIM1", "TRIM2", "TRIM3"]

DEFAULTS = {
    "rdiv_ohm": 26e6,    # divider total, 38 nA at 1 V
    "vt_nom": HOUSEKEEPING["vt_nom"],
    "step": 1.034,       # tap ratio per trim code
    "vknee": 1.17,       # tap target at the code that centres PG; the 1 uA knee lands about 30 mV higher
    "segment_um": 60,    # rhigh segment length between bends
    "bias_fingers": 4,   # ILIM diode fingers of 1/4 against one tail finger
    "tail_l": 2,
    "pair_w": 2,
    "pair_l": 4,
    "replica_l": 2,
    "boost_fingers": 4,  # adaptive mirror gain
    "boost_l": 1,
    "clamp_w": 16,
    "clamp_l": 1,
    "clamp_fingers": 4,
    "cc_side_um": 60,
    "gate_hold": [0.5, 4],  # MGD, long so that its off-state leakage stays well under the amplifier's output
}


def tap_ratios(p):
    """Tap over rail at codes 0 to 15; code 8 puts the knee at vknee with V_T at vt_nom."""
    middle = p["vt_nom"] / p["vknee"]
    return [middle * p["step"] ** (8 - k) for k in range(16)]


def bends_for(ohm, segment_um):
    return max(0, round(ohm / RHIGH_PER_UM / segment_um) - 1)


def limiter(p):
    sh = Sheet(PORTS, "gen_limiter.py")
    g = Grid(sh)
    n, pm = placers(sh, g)

    g.section("BIAS AND ENABLE")
    bias = p["bias_fingers"]
    pm("MPB", "ILIM", "ILIM", "VRAIL", "VRAIL", bias, 4, bias,
       f"{bias} units of 1/4, sources ILIM (I_ref/5 to I_ref/7) into the reference's MNL")
    tail = p["tail_l"]
    pm("MPT", "CS", "ILIM", "VRAIL", "VRAIL", 1, tail, 1,
       f"1/{tail:g}, quiescent tail of ILIM/{bias * tail / 4:g}; CC keeps the 10 nF margin at this gm")
    pm("MEB", "ILIM", "EN", "VRAIL", "VRAIL", 0.5, 0.5, 1, "holds the tail off until reference good")
    pm("MEZ", "Z", "EN", "VRAIL", "VRAIL", 0.5, 0.5, 1, "holds the adaptive tail off until reference good")
    pm("MIP", "ENB", "EN", "VRAIL", "VRAIL", 0.5, 0.5, 1, "ENB is the rail until reference good")
    n("MIN", "ENB", "EN", "VSS", "VSS", 0.5, 0.5, 1, "inverter pull-down, no static current")
    hold_w, hold_l = p["gate_hold"]
    n("MGD", "G", "ENB", "VSS", "VSS", hold_w, hold_l, 1,
      "holds the clamp gate low until reference good, against CC's share of the rising rail")

    g.section("INPUT PAIR")
    w, l = p["pair_w"], p["pair_l"]
    pm("M1", "N1", "VP", "CS", "VRAIL", 2 * w, l, 2, f"tap side, two units of {w:g}/{l:g} against M2 and M3")
    pm("M2", "G", "VT", "CS", "VRAIL", w, l, 1,
       "one unit, drives the clamp gate; body at the rail lifts CS and so the swing of G")
    pm("M3", "Y", "VT", "CS", "VRAIL", w, l, 1, "one unit, replica of M2 for the adaptive tail")
    n("MN1", "N1", "N1", "VSS", "VSS", 4, 16, 2, "load diode, two units of 2/16")
    n("MN2", "G", "N1", "VSS", "VSS", 2, 16, 1, "one unit, sinks half of M1, so no pull-down before EN")
    n("MN3", "Y", "N1", "VSS", "VSS", 2, 16, 1, "one unit, Y takes M3 less half of M1")

    g.section("ADAPTIVE TAIL")
    boost = p["boost_fingers"]
    n("MN4", "Y", "Y", "VSS", "VSS", 0.5, p["replica_l"], 1, "takes the excess of M3 once the rail is above the knee")
    n("MN5", "Z", "Y", "VSS", "VSS", 0.5, p["replica_l"], 1,
      "copies MN4, narrow because MPA multiplies its leakage, short so that Y charges in microseconds")
    pm("MPZ", "Z", "Z", "VRAIL", "VRAIL", 1, p["boost_l"], 1, "one MPA unit, short for a small Z capacitance")
    pm("MPA", "CS", "Z", "VRAIL", "VRAIL", boost, p["boost_l"], boost,
       f"{boost} units, the tail grows with the error")

    g.section("CLAMP")
    n("MC", "VRAIL", "G", "VSS", "VSS", p["clamp_w"], p["clamp_l"], p["clamp_fingers"],
      "short and wide, so that CC alone takes 55 uA below 1.3 V from a 1.0 V start at slow_cold")
    side = p["cc_side_um"]
    sh.cap(*g.next(), "CC", "VRAIL", "G", side,
           f"{1.5 * side * side / 1000:.2f} pF, over 20 clamp gates, zero of the loop and fast rises to G")

    g.section("DIVIDER")
    rtot = p["rdiv_ohm"]
    ratios = tap_ratios(p)
    top = rtot * (1 - ratios[0])
    sh.res(*g.next(), "RTOP", "VRAIL", "T0", top, bends_for(top, p["segment_um"]),
           "fills the string to the code 0 tap")
    for k in range(15):
        step = rtot * (ratios[k] - ratios[k + 1])
        sh.res(*g.next(), f"RS{k + 1}", f"T{k}", f"T{k + 1}", step, bends_for(step, p["segment_um"]),
               f"one trim step, {100 * (p['step'] - 1):.1f}% of the tap ratio")
    bottom = rtot * ratios[15]
    sh.res(*g.next(), "RBOT", "T15", "VSS", bottom, bends_for(bottom, p["segment_um"]),
           "bottom of the string, sets the code 15 tap")

    trim_select(g, n, pm, "NMOS pass, the taps sit near 0.36 V")
    return sh


def main():
    out, p = arguments(DEFAULTS)
    limiter(p).write(os.path.join(out, "limiter.sch"))


if __name__ == "__main__":
    main()
