"""Writes xschem/comparator.sch and xschem/input_swap.sch, which are generated files.

Usage: python3 scripts/schematic/make_cells.py [output folder, default xschem/]
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from schgen import Sheet  # noqa: E402

OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "xschem")


def comparator():
    s = Sheet()
    for kind, net, y in [("ipin", "INP", -640), ("ipin", "INM", -600), ("ipin", "CLK", -560), ("opin", "OUT", -520),
                         ("iopin", "VDD", -480), ("iopin", "VSS", -440)]:
        s.port(kind, net, -560, y)
    s.text("StrongARM comparator with SR output latch", -560, -900, 0.5)
    s.text("CLK low: precharge, OUT holds. CLK high: evaluate.\n"
           "OUT = 1 when V(INP) > V(INM) at the rising CLK edge.", -560, -840, 0.3)

    # precharge and PMOS latch
    s.device("pmos", "M7", 0, -640, dict(S="VDD", G="CLK", D="LP", B="VDD"), "1/0.13: resets LP well within\nthe 25 ns precharge", w="1u", l="0.13u")
    s.device("pmos", "M5", 600, -640, dict(S="VDD", G="LM", D="LP", B="VDD"), "3/0.5: latch PMOS, its share of\nthe offset sigma stays below 0.6 mV", w="3u", l="0.5u")
    s.device("pmos", "M6", 1200, -640, dict(S="VDD", G="LP", D="LM", B="VDD"), "3/0.5: matches M5", w="3u", l="0.5u")
    s.device("pmos", "M8", 1800, -640, dict(S="VDD", G="CLK", D="LM", B="VDD"), "1/0.13: matches M7", w="1u", l="0.13u")
    s.device("pmos", "M9", 0, -400, dict(S="VDD", G="CLK", D="DP", B="VDD"), "1/0.13: resets DP, so no\ndecision is carried over", w="1u", l="0.13u")
    s.device("pmos", "M10", 1800, -400, dict(S="VDD", G="CLK", D="DM", B="VDD"), "1/0.13: matches M9", w="1u", l="0.13u")

    # NMOS latch, input pair, tail
    s.device("nmos", "M3", 600, -400, dict(D="LP", G="LM", S="DP", B="VSS"),
             "12/1 ng=2: its mismatch reaches the input\nwith gain up to 1.0 at 1.05 V CM, so large area", w="12u", l="1u", ng=2)
    s.device("nmos", "M4", 1200, -400, dict(D="LM", G="LP", S="DM", B="VSS"), "12/1 ng=2: matches M3", w="12u", l="1u", ng=2)
    s.device("nmos", "M1", 600, -160, dict(D="DP", G="INP", S="TAIL", B="VSS"),
             "24/0.5 ng=4: 12 um2 for 1.6 mV pair\noffset sigma", w="24u", l="0.5u", ng=4)
    s.device("nmos", "M2", 1200, -160, dict(D="DM", G="INM", S="TAIL", B="VSS"), "24/0.5 ng=4: matches M1", w="24u", l="0.5u", ng=4)
    s.device("nmos", "M0", 900, 80, dict(D="TAIL", G="CLK", S="VSS", B="VSS"),
             "0.5/1: starved tail keeps the pair near weak\ninversion up to 1.05 V CM, for high\n"
             "integration gain ahead of the latch", w="0.5u", l="1u")

    # buffers
    s.device("pmos", "M11", 2600, -640, dict(S="VDD", G="LP", D="SETP", B="VDD"),
             "0.5/0.13: pull-up weaker than the pull-down for a low\nthreshold, so the losing side's dip to 0.55 V\nnever reaches the latch", w="0.5u", l="0.13u")
    s.device("nmos", "M12", 2600, -400, dict(D="SETP", G="LP", S="VSS", B="VSS"), "1/0.13: strong pull-down, same reason", w="1u", l="0.13u")
    s.device("pmos", "M13", 3200, -640, dict(S="VDD", G="LM", D="SETM", B="VDD"), "0.5/0.13: matches M11", w="0.5u", l="0.13u")
    s.device("nmos", "M14", 3200, -400, dict(D="SETM", G="LM", S="VSS", B="VSS"), "1/0.13: matches M12", w="1u", l="0.13u")

    # NOR latch
    s.device("pmos", "M15", 2600, -160, dict(S="VDD", G="SETM", D="STACK1", B="VDD"), "2/0.13: series pull-up, four times\nthe NMOS width", w="2u", l="0.13u")
    s.device("pmos", "M16", 2600, 80, dict(S="STACK1", G="OUTB", D="OUT", B="VDD"), "2/0.13: drives OUT, 10 fF", w="2u", l="0.13u")
    s.device("nmos", "M17", 2600, 320, dict(D="OUT", G="SETM", S="VSS", B="VSS"), "0.5/0.13: resets OUT", w="0.5u", l="0.13u")
    s.device("nmos", "M18", 3200, 320, dict(D="OUT", G="OUTB", S="VSS", B="VSS"), "0.5/0.13: holds OUT low", w="0.5u", l="0.13u")
    s.device("pmos", "M19", 3200, -160, dict(S="VDD", G="SETP", D="STACK2", B="VDD"), "2/0.13: matches M15", w="2u", l="0.13u")
    s.device("pmos", "M20", 3200, 80, dict(S="STACK2", G="OUT", D="OUTB", B="VDD"), "2/0.13: matches M16", w="2u", l="0.13u")
    s.device("nmos", "M21", 3800, 320, dict(D="OUTB", G="SETP", S="VSS", B="VSS"), "0.5/0.13: sets OUT", w="0.5u", l="0.13u")
    s.device("nmos", "M22", 3800, 80, dict(D="OUTB", G="OUT", S="VSS", B="VSS"), "0.5/0.13: holds OUTB low", w="0.5u", l="0.13u")

    # wire estimates
    for index, (net, cap, why) in enumerate([("INP", "5f", "5 fF: route from input_swap"), ("INM", "5f", "5 fF: route from input_swap"),
                                             ("DP", "2f", "2 fF: drain strap"), ("DM", "2f", "2 fF: drain strap"),
                                             ("LP", "3f", "3 fF: cross-coupled wiring"), ("LM", "3f", "3 fF: cross-coupled wiring"),
                                             ("TAIL", "2f", "2 fF: source strap")]):
        s.device("cpara", f"C{index + 1}", index * 600, 600, dict(c0=net, c1="VSS"), why, C=cap)
    s.write(f"{OUT}/comparator.sch")


def input_swap():
    s = Sheet()
    for kind, net, y in [("ipin", "INP", -640), ("ipin", "INM", -600), ("ipin", "SWAP", -560), ("opin", "OUTP", -520),
                         ("opin", "OUTM", -480), ("iopin", "VDD", -440), ("iopin", "VSS", -400)]:
        s.port(kind, net, -560, y)
    s.text("Input swap and low-pass ahead of the comparator", -560, -900, 0.5)
    s.text("SWAP = 0: OUTP follows INP, OUTM follows INM.\nSWAP = 1: OUTP follows INM, OUTM follows INP.", -560, -840, 0.3)

    s.device("pmos", "M1", 0, -640, dict(S="VDD", G="SWAP", D="SWAPB", B="VDD"), "1/0.13: SWAP complement,\nminimum inverter", w="1u", l="0.13u")
    s.device("nmos", "M2", 0, -400, dict(D="SWAPB", G="SWAP", S="VSS", B="VSS"), "0.5/0.13: inverter NMOS", w="0.5u", l="0.13u")

    why_n = "6/0.13 ng=2: with the PMOS, at most 5 kohm\n(0.58 V CM, slow_cold), small against R1"
    why_p = "12/0.13 ng=2: carries the high CM,\nwhere the NMOS is off"
    gates = [("INP", "MIDP", "SWAPB", "SWAP"), ("INM", "MIDM", "SWAPB", "SWAP"),
             ("INM", "MIDP", "SWAP", "SWAPB"), ("INP", "MIDM", "SWAP", "SWAPB")]
    for index, (source, mid, gate_n, gate_p) in enumerate(gates):
        x = 600 * (index + 1)
        s.device("nmos", f"M{2 * index + 3}", x, -640, dict(D=source, G=gate_n, S=mid, B="VSS"),
                 why_n if index == 0 else f"6/0.13 ng=2: matches M3", w="6u", l="0.13u", ng=2)
        s.device("pmos", f"M{2 * index + 4}", x, -400, dict(S=source, G=gate_p, D=mid, B="VDD"),
                 why_p if index == 0 else f"12/0.13 ng=2: matches M4", w="12u", l="0.13u", ng=2)

    s.device("rppd", "R1", 600, -100, dict(P="MIDP", M="OUTP"),
             "0.5/36: 18 kohm, with C1 and the comparator\ninput a 7 ns time constant", w="0.5e-6", l="36e-6")
    s.device("rppd", "R2", 1200, -100, dict(P="MIDM", M="OUTM"), "0.5/36: matches R1", w="0.5e-6", l="36e-6")
    s.device("cmim", "C1", 1800, -100, dict(c0="OUTP", c1="VSS"),
             "15x15: 0.34 pF, kept small so that\nthe input load stays below 0.5 pF", w="15e-6", l="15e-6")
    s.device("cmim", "C2", 2400, -100, dict(c0="OUTM", c1="VSS"), "15x15: matches C1", w="15e-6", l="15e-6")
    s.write(f"{OUT}/input_swap.sch")


comparator()
input_swap()
