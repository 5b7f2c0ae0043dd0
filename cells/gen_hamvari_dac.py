#!/usr/bin/env python3
# =============================================================================
# gen_hamvari_dac.py   Netlist generator for hamvari_dac
# =============================================================================
"""Write cells/hamvari_dac.spice from the device tables below."""

import pathlib

Z1, Z2 = 0.34, 0.38


def junctions(w, ng):
    """Kit junction formulas in um, returned as SPICE strings."""
    wf = w / ng
    if ng % 2:
        a = wf * (Z1 + (ng - 1) / 2 * Z2)
        p = 2 * (wf * ((ng - 1) / 2 + 1) + Z1 + (ng - 1) / 2 * Z2)
        return a, a, p, p
    as_ = wf * (2 * Z1 + (ng - 2) / 2 * Z2)
    ad = wf * Z2 / 2 * ng
    ps = 2 * (wf * (2 + (ng - 2) / 2) + 2 * Z1 + (ng - 2) / 2 * Z2)
    pd = (wf + Z2) * ng
    return as_, ad, ps, pd


def fmt(x):
    return f"{x:.4g}"


class Netlist:
    def __init__(self):
        self.lines = []

    def raw(self, text=""):
        self.lines.append(text)

    def mos(self, name, d, g, s, b, kind, w, l, ng, note=""):
        as_, ad, ps, pd = junctions(w, ng)
        model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
        text = (f"XM{name:<8} {d:<6} {g:<6} {s:<6} {b:<4} {model} "
                f"w={fmt(w)}u l={fmt(l)}u ng={ng} "
                f"as={fmt(as_)}p ad={fmt(ad)}p ps={fmt(ps)}u pd={fmt(pd)}u")
        if note:
            text += f"  $ {note}"
        self.lines.append(text)

    def stack(self, name, d, g, s, b, kind, w, l, ng, note=""):
        """Two parallel branches of two devices in series: the unit's W/L
        at four times its area."""
        for branch in "ab":
            mid = f"{name.lower()}{branch}"
            self.mos(f"{name}{branch.upper()}1", d, g, mid, b, kind, w, l, ng,
                     note if branch == "a" else "")
            self.mos(f"{name}{branch.upper()}2", mid, g, s, b, kind, w, l, ng)

    def rule(self, title):
        self.raw()
        self.raw("* " + "-" * 77)
        self.raw(f"* {title}")
        self.raw("* " + "-" * 77)


# device geometries (w um, l um, ng)
# The unit gate net carries all 32 units, so the unit is kept at W L = 20 um^2
# (1.5 % sigma): a larger one made the net settle over microseconds after a
# code step.
UNIT = (40, 0.5, 8)       # PMOS unit source, 1 uA, W/L 80 for weak inversion
HALF = (20, 0.5, 4)       # half unit, 0.5 uA
SUB = (5, 0.5, 1)         # eighth unit, 0.125 uA
SWITCH = (2, 0.13, 1)     # PMOS steering switch
# The constant and PTAT families feed copies whose drains sit near VMID, so
# they are drawn at L = 1 um: at L = 0.5 um their drain conductance alone
# moved Iu by 1.5 % over the supply range.
UNITL = (80, 1, 8)        # PTAT and constant diodes, 1 uA
HALFL = (40, 1, 4)        # skew and centre-trim half units, 0.5 uA
SUBL = (2.5, 1, 1)        # blend sub, 31.25 nA
REFN = (2, 2, 1)          # the reference unit sink of VBN and VBC
SINKH = (1, 2, 1)          # main sink half unit, 0.5 uA, small for a fast sink net
CASF = (1, 4)             # cascode finger, 0.5 uA, long against DIBL
REFH = (1, 2, 1)          # half reference unit
# The current chain into the unit diode is drawn at four times the area of
# the reference unit and the sink half unit.  Their mismatch, in moderate
# inversion, changes with temperature as exp(dVT / n UT), so the slope trim
# at 27 C cannot take it out at -40 and 105 C.  The reference feeds are two
# by two stacks of the reference unit, because a single 4 um by 4 um device
# ran 50 % above the 2 um by 2 um diode it copies.
SINKB = (2, 4, 1)         # blend and trim chain, 0.5 uA
TSP = (1, 10, 1)          # PMOS slope-trim sub, 12.5 nA
INVN = (1, 0.13, 1)
INVP = (2, 0.13, 1)

# blend of the unit current: 1/32-unit subs (31.25 nA) into the blend
# diode, 1 PTAT and 15 constant.  The share is fitted so that the trimmed
# range at -40 C and at 105 C falls by about the same amount at every
# process corner, with VDS0 along its law.
BLEND_PTAT_SUBS = 1
BLEND_CONST_SUBS = 15
# skew: PTAT half units into VCP and PTAT half sinks on VCN.  In the
# gain-law runs a PTAT skew held code 16 flatter over temperature than a
# constant one, which let it fall by 0.37 dB from -40 to 105 C.
SKEW_HALF_UNITS = 3
# copies of the trim current in the unit diode PD and the sink diode ND
PD_COPIES = 16
ND_COPIES = 4
# resistor segments of RP and RN each, for Iu R near 14.7 mV, so that the
# untrimmed range at TS = 8 lands near the 13.3 dB target
SEGMENTS = 11
# slope trim: TS bit k switches in 2**k sub-sinks beside 32 fixed ones
TS_FIXED = 32
# 41 rather than 40 diode subs take out the +2.5 % that the copies gain from
# drain conductance along the chain, so Iu is 1.0 uA at TS = 8 and 27 C
TS_DIODE = 41


def cascode(fingers):
    """Cascode of 0.5 uA fingers, so that every replica has the same density."""
    return CASF[0] * fingers, CASF[1], fingers


def build():
    n = Netlist()
    r = n.raw
    r("* " + "=" * 77)
    r("* hamvari_dac.spice   Control DAC, trims and resistor pair")
    r("* " + "=" * 77)
    r("* Generated by gen_hamvari_dac.py from its device tables; edit the script.")
    r()
    r(".subckt hamvari_dac D0 D1 D2 D3 D4 TS0 TS1 TS2 TS3 TC0 TC1 TC2 TC3")
    r("+ VBN VBC VMID VCP VCN VDD VSS")

    # bit drivers
    n.rule("Bit drivers, complement then true")
    bits = [f"D{k}" for k in range(5)] + [f"TS{k}" for k in range(4)] \
        + [f"TC{k}" for k in range(4)]
    for bit in bits:
        comp, true = f"{bit.lower()}_b", f"{bit.lower()}_t"
        n.mos(f"{bit}_N1", comp, bit, "VSS", "VSS", "n", *INVN)
        n.mos(f"{bit}_P1", comp, bit, "VDD", "VDD", "p", *INVP)
        n.mos(f"{bit}_N2", true, comp, "VSS", "VSS", "n", *INVN)
        n.mos(f"{bit}_P2", true, comp, "VDD", "VDD", "p", *INVP)
    for bit in bits:
        r(f"XCW_{bit.lower()}_t {bit.lower()}_t VSS cparasitic c=10f")

    # reference feeds
    n.rule("Reference feeds of the PTAT and constant diodes")
    r("* The reference units sit at VDS near VGS because their drain conductance")
    r("* is near 40 %/V, so every one of them is cascoded from CGA.")
    n.stack("FP", "spp", "VBN", "VSS", "VSS", "n", *REFN, "reference unit, PTAT")
    n.mos("FPC", "gp", "CGA", "spp", "VSS", "n", *cascode(2))
    n.mos("PP", "gp", "gp", "VDD", "VDD", "p", *UNITL, "PTAT diode, 1 uA")
    n.stack("FC", "spc", "VBC", "VSS", "VSS", "n", *REFN, "reference unit, constant")
    n.mos("FCC", "gc", "CGA", "spc", "VSS", "n", *cascode(2))
    n.mos("PC", "gc", "gc", "VDD", "VDD", "p", *UNITL, "constant diode, 1 uA")

    n.rule("Cascode gate CGA, VDS of the reference units")
    r("* The start feed has no cascode, so CGA cannot hold the cascoded feeds at")
    r("* zero current. Its supply dependence only moves CGA by a few millivolts.")
    chain = ["gx", "fx1", "fx2", "fx3", "VSS"]
    for k in range(4):
        n.mos(f"FX{k}", chain[k], "VBC", chain[k + 1], "VSS", "n", *REFN,
              "four high, Ic/4")
    n.mos("PX0", "gx", "gx", "VDD", "VDD", "p", *SUB)
    n.mos("PX1", "gx", "gx", "VDD", "VDD", "p", *SUB)
    n.mos("PXC", "CGA", "gx", "VDD", "VDD", "p", *HALF, "0.5 uA")
    n.mos("CAR", "CGA", "CGA", "sar", "VSS", "n", *cascode(1), "replica")
    n.mos("UAR", "sar", "sar", "VSS", "VSS", "n", *REFH,
          "half reference unit, VDS of VBC")
    r("XCW_cga CGA VSS cparasitic c=30f")

    # blend and slope trim
    n.rule(f"Blend, {BLEND_PTAT_SUBS} PTAT and {BLEND_CONST_SUBS} constant subs "
           f"into NB (0.5 uA)")
    for k in range(BLEND_PTAT_SUBS):
        n.mos(f"BP{k}", "cgt", "gp", "VDD", "VDD", "p", *SUBL)
    for k in range(BLEND_CONST_SUBS):
        n.mos(f"BC{k}", "cgt", "gc", "VDD", "VDD", "p", *SUBL)
    n.mos("CTR", "cgt", "cgt", "nbg", "VSS", "n", *cascode(1), "replica of MCT")
    n.mos("NB", "nbg", "nbg", "VSS", "VSS", "n", *SINKB)
    n.mos("NBC", "stb", "nbg", "VSS", "VSS", "n", *SINKB)
    n.mos("CT", "gb", "cgt", "stb", "VSS", "n", *cascode(1))

    n.rule(f"Slope trim, {TS_FIXED} fixed and 1, 2, 4, 8 switched subs into NT")
    r("* The subs are PMOS because NMOS ones at 12.5 nA fall below 4 UT of VGS")
    r("* at ff 105 C and leave the diode in triode.")
    for k in range(TS_DIODE):
        n.mos(f"TB{k:02d}", "gb", "gb", "VDD", "VDD", "p", *TSP)
    for k in range(TS_FIXED):
        n.mos(f"TF{k:02d}", "cgn", "gb", "VDD", "VDD", "p", *TSP)
    for bit in range(4):
        for k in range(2 ** bit):
            n.mos(f"T{bit}_{k}", f"st{bit}", "gb", "VDD", "VDD", "p", *TSP)
        n.mos(f"TSW{bit}", "cgn", f"ts{bit}_b", f"st{bit}", "VDD", "p",
              0.3, 2, 1, "long, off leakage near 1 sub at ff 105 C")
    r("XCW_gb gb VSS cparasitic c=20f")

    n.rule(f"Unit diode PD, {PD_COPIES} half units")
    r("* PD runs 16 times the trim current so that the unit gate net recovers")
    r("* within tens of ns from the kick of a code step.")
    n.mos("CNR", "cgn", "cgn", "snt", "VSS", "n", *cascode(1), "replica")
    n.mos("NT", "snt", "snt", "VSS", "VSS", "n", *SINKB)
    for k in range(PD_COPIES):
        n.mos(f"NTC{k:02d}", "sdp", "snt", "VSS", "VSS", "n", *SINKB)
    n.mos("CDP", "pg", "cgn", "sdp", "VSS", "n", *cascode(PD_COPIES))
    for k in range(PD_COPIES):
        n.mos(f"PD{k:02d}", "pg", "pg", "VDD", "VDD", "p", *HALF,
              "half unit, (32+TS)/80 uA" if k == 0 else "")
    r("XCW_pg pg VSS cparasitic c=60f")

    # unit array
    n.rule("Unit array, bit k steers 2**k units, unit 31 always to VCN")
    unit = 0
    for bit in range(5):
        for k in range(2 ** bit):
            node = f"u{unit:02d}"
            n.mos(f"U{unit:02d}", node, "pg", "VDD", "VDD", "p", *UNIT)
            n.mos(f"U{unit:02d}P", "VCP", f"d{bit}_b", node, "VDD", "p", *SWITCH)
            n.mos(f"U{unit:02d}N", "VCN", f"d{bit}_t", node, "VDD", "p", *SWITCH)
            unit += 1
    r("* the spare keeps an on switch so that its drop matches the others")
    n.mos("U31", "u31", "pg", "VDD", "VDD", "p", *UNIT)
    n.mos("U31N", "VCN", "VSS", "u31", "VDD", "p", *SWITCH)

    # main sinks
    n.rule("Sinks of 16 units on VCP and VCN")
    r("* ND is fed from PG, so the sinks follow the units through PD's low VSD")
    r("* at ff 105 C and only mismatch reaches VMID.")
    for k in range(ND_COPIES):
        n.mos(f"NDF{k}", "cgb", "pg", "VDD", "VDD", "p", *HALF, "half units into ND")
    n.mos("CBR", "cgb", "cgb", "snb", "VSS", "n", *cascode(ND_COPIES), "replica")
    for k in range(ND_COPIES):
        n.mos(f"ND{k}", "snb", "snb", "VSS", "VSS", "n", *SINKH)
    for side, out in (("P", "VCP"), ("N", "VCN")):
        for k in range(32):
            n.mos(f"S{side}{k:02d}", f"sb{side.lower()}", "snb", "VSS", "VSS",
                  "n", *SINKH)
        n.mos(f"CB{side}", out, "cgb", f"sb{side.lower()}", "VSS", "n",
              *cascode(32))
    r("XCW_snb snb VSS cparasitic c=30f")

    # skew and centre trim
    n.rule(f"Code-16 skew, {SKEW_HALF_UNITS} PTAT half units in on VCP "
           f"and out of VCN")
    for k in range(SKEW_HALF_UNITS):
        n.mos(f"K{k}", f"k{k}", "gp", "VDD", "VDD", "p", *HALFL)
        n.mos(f"K{k}P", "VCP", "VSS", f"k{k}", "VDD", "p", *SWITCH)

    n.rule("Centre trim, It = 0.5 uA, bit k steers 2**k of It")
    cell = 0
    for bit in range(4):
        for k in range(2 ** bit):
            node = f"c{cell:02d}"
            n.mos(f"C{cell:02d}", node, "gc", "VDD", "VDD", "p", *HALFL)
            n.mos(f"C{cell:02d}P", "VCP", f"tc{bit}_b", node, "VDD", "p", *SWITCH)
            n.mos(f"C{cell:02d}N", "VCN", f"tc{bit}_t", node, "VDD", "p", *SWITCH)
            cell += 1
    n.mos("C15", "c15", "gc", "VDD", "VDD", "p", *HALFL, "fixed It to VCN")
    n.mos("C15N", "VCN", "VSS", "c15", "VDD", "p", *SWITCH)

    r("* 8 It sinks on each side, plus the skew sink on VCN")
    for k in range(4):
        n.mos(f"EP{k}", "sap", "VBC", "VSS", "VSS", "n", *REFN)
    n.mos("CAP", "VCP", "CGA", "sap", "VSS", "n", *cascode(8))
    for k in range(4):
        n.mos(f"EN{k}", "san", "VBC", "VSS", "VSS", "n", *REFN)
    for k in range(SKEW_HALF_UNITS):
        n.mos(f"KN{k}", "san", "VBN", "VSS", "VSS", "n", *REFH, "skew sink")
    n.mos("CAN", "VCN", "CGA", "san", "VSS", "n", *cascode(8 + SKEW_HALF_UNITS))

    # resistor pair
    n.rule(f"Resistor pair, {SEGMENTS} segments each side, and filter caps")
    for side, out in (("p", "VCP"), ("n", "VCN")):
        nodes = [out] + [f"r{side}{k}" for k in range(1, SEGMENTS)] + ["VMID"]
        for k in range(SEGMENTS):
            r(f"XR{side.upper()}{k} {nodes[k]:<5} {nodes[k + 1]:<5} VSS rppd "
              f"w=1u l=5u b=0")
    r("XCP VCP VSS cap_cmim w=52u l=52u  $ 4 pF, pole near 3 MHz")
    r("XCN VCN VSS cap_cmim w=52u l=52u")
    r("XCW_vcp VCP  VSS cparasitic c=40f")
    r("XCW_vcn VCN  VSS cparasitic c=40f")
    r("XCW_vmid VMID VSS cparasitic c=20f")
    r()
    r(".ends hamvari_dac")
    return "\n".join(n.lines) + "\n"


if __name__ == "__main__":
    here = pathlib.Path(__file__).resolve().parent
    (here / "hamvari_dac.spice").write_text(build())
