#!/usr/bin/env python3
"""Device lists of the Husdiv leaves, each with the reason for its size; types out their schematics."""

from pathlib import Path

from leafgen import mim, n, p, r, wire, write

HERE = Path(__file__).resolve().parent
SUPPLIES = [("VDD", "inout"), ("VSS", "inout")]


# BIAS
def bias():
    ports = SUPPLIES + [("IREF", "in"), ("VBN", "out"), ("VBCK", "out"), ("VCMI", "out")]
    devices = [
        n("M1", 5, 0.5, "IREF", "IREF", "VSS", "IREF diode: 50 uA, 10 uA/um for every L=0.5 tail"),
        r("R1", 0.35, 2, "IREF", "VBN", "VBN filter, 2.9 kohm, no DC current: 4 ns with the tail gates"),
        mim("C1", 20, 20, "VBN", "VSS", "0.8 pF: 80 ohm at 2.5 GHz, holds VBN against tail kickback"),
        n("M2", 2.5, 0.5, "PG", "VBN", "VSS", "25 uA sink at 10 uA/um"),
        p("M3", 4, 0.5, "PG", "PG", "VDD", "PMOS diode, 25 uA"),
        p("M4", 4, 0.5, "VBCK", "PG", "VDD", "1:1 mirror, 25 uA into M6"),
        p("M5", 8, 0.5, "VCMI", "PG", "VDD",
          "1:2 mirror, 50 uA into M7 and R2: charges the input coupling caps in 40 ns"),
        n("M6", 1, 0.15, "VBCK", "VBCK", "VSS", "clock replica: 25 uA per um of div45 clock width"),
        n("M7", 2.8, 0.15, "VCMI", "VCMI", "VS", "input-pair replica at 18 uA/um, near the pair's 16"),
        r("R2", 0.35, 6, "VS", "VSS", "6.5 kohm: 0.33 V at 50 uA, the tail's headroom"),
        mim("C2", 20, 20, "VBCK", "VSS", "0.8 pF: VBCK feeds the clock gates via inbuf"),
        wire("Cw1", "20f", "VBN"), wire("Cw2", "10f", "VBCK"), wire("Cw3", "5f", "VCMI"),
        wire("Cw4", "2f", "PG"),
    ]
    write(HERE, "bias", ports, devices,
          "bias: 50 uA IREF to VBN, VBCK (clock replica) and VCMI (input-pair replica plus tail headroom)")


# INPUT BUFFER
def inbuf():
    ports = SUPPLIES + [("INP", "in"), ("INN", "in"), ("VBN", "in"), ("VBCK", "in"), ("VCMI", "in"),
                        ("CKP", "out"), ("CKN", "out")]
    devices = []
    for index in range(3):
        devices.append(r(f"R{1 + index}", 5.73, 1.36, "INP", "CT",
                         "150 ohm; three in parallel: 50 ohm from INP to the tap"))
    for index in range(3):
        devices.append(r(f"R{4 + index}", 5.73, 1.36, "INN", "CT",
                         "150 ohm; three in parallel: 50 ohm from INN to the tap"))
    devices += [
        mim("C1", 20, 20, "CT", "VSS", "0.8 pF: AC ground at the termination's tap"),
        mim("C2", 20, 20, "GP", "INP", "0.8 pF: 92% to the pair's 70 fF gate"),
        mim("C3", 20, 20, "GN", "INN", "0.8 pF: 92% to the pair's 70 fF gate"),
        r("R7", 0.35, 2.5, "GP", "VCMI", "3.45 kohm: 2.8 ns with C2 (3.2 ns at high res)"),
        r("R8", 0.35, 2.5, "GN", "VCMI", "3.45 kohm: 2.8 ns with C3 (3.2 ns at high res)"),
        n("M1", 40, 0.15, "DN", "GP", "TAIL", "pair: 0.65 mA at 16 uA/um, gm 7 mS", nf=20),
        n("M2", 40, 0.15, "DP", "GN", "TAIL", "pair: 0.65 mA at 16 uA/um, gm 7 mS", nf=20),
        n("M3", 130, 0.5, "TAIL", "VBN", "VSS", "tail 1.3 mA at 10 uA/um", nf=13),
        r("R9", 2.85, 5.5, "VDD", "DP", "770 ohm load: gain 3 with the pair, limits near 1.1 Vppd"),
        r("R10", 2.85, 5.5, "VDD", "DN", "770 ohm load: gain 3 with the pair, limits near 1.1 Vppd"),
        mim("C4", 16, 16, "CKP", "DP", "0.52 pF: 92% onto 45 fF of clock gates"),
        mim("C5", 16, 16, "CKN", "DN", "0.52 pF: 92% onto 45 fF of clock gates"),
        r("R11", 0.35, 4.2, "CKP", "VBCK", "5.1 kohm: 2.7 ns with C4 (3.1 ns at high res)"),
        r("R12", 0.35, 4.2, "CKN", "VBCK", "5.1 kohm: 2.7 ns with C5 (3.1 ns at high res)"),
        wire("Cw1", "15f", "DP", "wire load estimate, with C4 bottom plate"),
        wire("Cw2", "15f", "DN", "wire load estimate, with C5 bottom plate"),
        wire("Cw3", "3f", "GP"), wire("Cw4", "3f", "GN"), wire("Cw5", "5f", "TAIL"),
        wire("Cw6", "5f", "CT"),
    ]
    write(HERE, "inbuf", ports, devices,
          "inbuf: 100 ohm termination, AC-coupled limiting NMOS pair, AC-coupled onto the clock gates at VBCK")


# MCML LATCHES (div45)
CLOCKS = SUPPLIES + [("CKP", "in"), ("CKN", "in")]
WHY_LOAD = "load, about 2 kohm: 0.41 V swing at 700 mVppd CK, 0.32 V at 300"


def sensing_clock():
    return n("MCS", 2, 0.15, "S1", "CKP", "VSS",
             "sensing clock device: 50 uA quiescent; small, so self-oscillation x4 sits at 3.2-3.8 GHz")


def hold_half():
    return [
        n("MCH", 4, 0.15, "S2", "CKN", "VSS",
          "hold clock device: 100 uA quiescent, twice the sensing side so a 300 mVppd CK still latches",
          nf=2),
        n("MH1", 4, 0.15, "QN", "QP", "S2",
          "latch pair: strong regeneration at the hold current (sensitivity at 2.0-2.6 GHz)"),
        n("MH2", 4, 0.15, "QP", "QN", "S2", "latch pair, as MH1"),
        wire("Cw3", "1f", "S2"),
    ]


def mcml_loads():
    return [
        r("RP", 0.69, 3.5, "VDD", "QP", WHY_LOAD),
        r("RN", 0.69, 3.5, "VDD", "QN", "load, as RP"),
        wire("Cw1", "2f", "QP"), wire("Cw2", "2f", "QN"), wire("Cw4", "1f", "S1"),
    ]


def mcml_latch():
    devices = [
        sensing_clock(),
        n("MS1", 1.5, 0.15, "QN", "DP", "S1", "sensing pair: switches on a 0.45 V swing"),
        n("MS2", 1.5, 0.15, "QP", "DN", "S1", "sensing pair, as MS1"),
    ] + hold_half() + mcml_loads()
    write(HERE, "mcml_latch", CLOCKS + [("DP", "in"), ("DN", "in"), ("QP", "out"), ("QN", "out")], devices,
          "mcml_latch: tailless MCML D latch, transparent while CKP is high")


def mcml_latch_nor():
    devices = [
        sensing_clock(),
        n("MB1", 2, 0.15, "QP", "BP", "S1", "lower pair on Q3: a switch near triode, same levels as the upper pair"),
        n("MB2", 2, 0.15, "X", "BN", "S1", "lower pair, as MB1"),
        n("MA1", 2, 0.15, "QP", "AP", "X", "upper pair on Q2"),
        n("MA2", 2, 0.15, "QN", "AN", "X", "upper pair, as MA1"),
        wire("Cw5", "1f", "X"),
    ] + hold_half() + mcml_loads()
    write(HERE, "mcml_latch_nor",
          CLOCKS + [("AP", "in"), ("AN", "in"), ("BP", "in"), ("BN", "in"), ("QP", "out"), ("QN", "out")],
          devices, "mcml_latch_nor: master latch with D = NOR(A, B) merged; B on the clock device, A stacked")


def mcml_latch_and():
    devices = [
        sensing_clock(),
        n("MA1", 2, 0.15, "X", "AP", "S1", "lower pair on Q2"),
        n("MA2", 2, 0.15, "QP", "AN", "S1", "lower pair, as MA1"),
        n("MM1", 2, 0.15, "QN", "MC5P", "X",
          "MC5 switch above the Q2 pair: a gap between MC5P and MC5N edges cuts only the Q2-high branch"),
        n("MM2", 2, 0.15, "QP", "MC5N", "X", "MC5 switch, as MM1"),
        n("MK", 0.42, 1, "QP", "VDD", "X", "keeper: X keeps a path to Q=0 while MC5P and MC5N are both low"),
        wire("Cw5", "1f", "X"),
    ] + hold_half() + mcml_loads()
    write(HERE, "mcml_latch_and",
          CLOCKS + [("AP", "in"), ("AN", "in"), ("MC5P", "in"), ("MC5N", "in"), ("QP", "out"), ("QN", "out")],
          devices, "mcml_latch_and: master latch with D = AND(A, MC5) merged; MC5 (CMOS) stacked above A")


# LEVEL SHIFTER
def lshift():
    ports = SUPPLIES + [("INP", "in"), ("INN", "in"), ("VBN", "in"), ("OUTP", "out"), ("OUTN", "out")]
    devices = [
        n("M1", 15, 0.5, "T", "VBN", "VSS", "tail 150 uA at 10 uA/um", nf=3),
        n("M2", 4, 0.15, "AN", "INP", "T", "input pair: fully steers the tail at 0.45 V in", nf=2),
        n("M3", 4, 0.15, "AP", "INN", "T", "input pair", nf=2),
        p("M4", 3, 0.15, "AN", "AN", "VDD", "diode load: small swing, master of the mirrors"),
        p("M5", 3, 0.15, "AP", "AP", "VDD", "diode load"),
        p("M6", 0.42, 0.15, "AN", "AP", "VDD", "cross-coupled, 1/7 of the diode: idle side to VDD, no hysteresis"),
        p("M7", 0.42, 0.15, "AP", "AN", "VDD", "cross-coupled"),
        p("M8", 4, 0.15, "YP", "AN", "VDD", "mirror x1.33 of the AN diode: 200 uA pulls YP up"),
        p("M9", 4, 0.15, "YN", "AP", "VDD", "mirror of the AP diode: pulls YN up"),
        p("M10", 4, 0.15, "ZP", "AN", "VDD", "mirror of AN into the ZP diode"),
        p("M11", 4, 0.15, "ZN", "AP", "VDD", "mirror of AP into the ZN diode"),
        n("M16", 1.5, 0.15, "ZP", "ZP", "VSS", "NMOS diode: 1:1 master"),
        n("M17", 1.5, 0.15, "ZN", "ZN", "VSS", "NMOS diode: 1:1 master"),
        n("M18", 1.5, 0.15, "YN", "ZP", "VSS", "1:1 mirror: pulls YN down"),
        n("M19", 1.5, 0.15, "YP", "ZN", "VSS", "1:1 mirror: pulls YP down"),
        p("M12", 2, 0.15, "OUTP", "YN", "VDD", "output inverter: 12 fF of div8 clock gates"),
        n("M13", 1, 0.15, "OUTP", "YN", "VSS", "output inverter"),
        p("M14", 2, 0.15, "OUTN", "YP", "VDD", "output inverter"),
        n("M15", 1, 0.15, "OUTN", "YP", "VSS", "output inverter"),
        wire("Cw1", "1f", "AP"), wire("Cw2", "1f", "AN"), wire("Cw3", "1f", "YP"), wire("Cw4", "1f", "YN"),
    ]
    write(HERE, "lshift", ports, devices,
          "lshift: MCML to CMOS; NMOS pair on a 150 uA VBN tail into PMOS diodes with weak cross-coupled "
          "loads, mirrored into push-pull nodes, then inverters; OUTP follows INP")


# DCVSL FLIP-FLOPS (div8)
def dcvsl_latch(prefix, clock, clock_bar, data, data_bar, out, out_bar, tag):
    return [
        p(prefix + "P1", 2.5, 0.15, out, out_bar, "VDD", tag + ": cross-coupled load, half the series tree"),
        p(prefix + "P2", 2.5, 0.15, out_bar, out, "VDD", "cross-coupled load"),
        n(prefix + "N1", 3, 0.15, prefix + "E", clock, "VSS", "clocked foot, wide: two in series"),
        n(prefix + "N2", 2.5, 0.15, out_bar, data, prefix + "E", "D pulls QB low, as wide as the foot"),
        n(prefix + "N3", 2.5, 0.15, out, data_bar, prefix + "E", "DB pulls Q low"),
        n(prefix + "N4", 0.42, 0.15, prefix + "H", clock_bar, "VSS", "hold foot, minimum: static when opaque"),
        n(prefix + "N5", 0.42, 0.15, out_bar, out, prefix + "H", "hold pair, minimum"),
        n(prefix + "N6", 0.42, 0.15, out, out_bar, prefix + "H", "hold pair, minimum"),
        wire("Cw" + prefix, "0.5f", prefix + "E"),
    ]


def dcvsl_flipflops():
    inner = [wire("Cw1", "1f", "M"), wire("Cw2", "1f", "MB")]
    toggle = dcvsl_latch("M", "CK", "CKB", "QB", "Q", "M", "MB", "master, open while CK high") \
        + dcvsl_latch("S", "CKB", "CK", "M", "MB", "Q", "QB", "slave, open while CK low") + inner
    write(HERE, "dcvsl_tff", SUPPLIES + [("CK", "in"), ("CKB", "in"), ("Q", "out"), ("QB", "out")], toggle,
          "dcvsl_tff: DCVSL toggle flip-flop, master-slave with D = QB; Q toggles on the fall of CK")
    retime = dcvsl_latch("M", "CK", "CKB", "D", "DB", "M", "MB", "master, open while CK high") \
        + dcvsl_latch("S", "CKB", "CK", "M", "MB", "Q", "QB", "slave, open while CK low") + inner
    write(HERE, "dcvsl_dff",
          SUPPLIES + [("CK", "in"), ("CKB", "in"), ("D", "in"), ("DB", "in"), ("Q", "out"), ("QB", "out")],
          retime, "dcvsl_dff: DCVSL D flip-flop, master-slave; Q takes D on the fall of CK")


# MODULUS OR (div8)
def mc_or():
    ports = SUPPLIES + [("A", "in"), ("AB", "in"), ("B", "in"), ("BB", "in"), ("C", "in"), ("CB", "in"),
                        ("MCQ", "in"), ("MC5P", "out"), ("MC5N", "out")]
    devices = [
        p("M1", 1.0, 0.15, "X1", "AB", "VDD", "NAND2(/A,/B) = A+B; pull-ups set the release of MC5P"),
        p("M2", 1.0, 0.15, "X1", "BB", "VDD", "NAND2 pull-up"),
        n("M3", 2, 0.15, "X1", "AB", "N1", "NAND2 series"),
        n("M4", 2, 0.15, "N1", "BB", "VSS", "NAND2 series"),
        p("M5", 1.0, 0.15, "X2", "CB", "VDD", "NAND2(/C,MCQ) = C+/MCQ"),
        p("M6", 1.0, 0.15, "X2", "MCQ", "VDD", "NAND2 pull-up"),
        n("M7", 2, 0.15, "X2", "CB", "N2", "/C nearest the output: C is last; wide, /C rises late"),
        n("M8", 2, 0.15, "N2", "MCQ", "VSS", "MCQ settled long before"),
        p("M9", 4, 0.15, "MC5P", "X2", "N3", "NOR2 series, X2 (from C) nearest the output; 4 um into 15 fF"),
        p("M10", 4, 0.15, "N3", "X1", "VDD", "NOR2 series"),
        n("M11", 1.0, 0.15, "MC5P", "X1", "VSS", "NOR2 pull-down, 1 um: release matched to MC5N rise"),
        n("M12", 1.0, 0.15, "MC5P", "X2", "VSS", "NOR2 pull-down"),
        p("M13", 2, 0.15, "Y1", "A", "N4", "NOR2(A,B)"),
        p("M14", 2, 0.15, "N4", "B", "VDD", "NOR2 series"),
        n("M15", 1.5, 0.15, "Y1", "A", "VSS", "NOR2 pull-down"),
        n("M16", 1.5, 0.15, "Y1", "B", "VSS", "NOR2 pull-down"),
        p("M17", 2, 0.15, "Y2", "C", "N5", "NOR2(C,/MCQ), C nearest the output; 2 um, C falls early"),
        p("M18", 2, 0.15, "N5", "MCQB", "VDD", "NOR2 series"),
        n("M19", 1.5, 0.15, "Y2", "C", "VSS", "NOR2 pull-down"),
        n("M20", 1.5, 0.15, "Y2", "MCQB", "VSS", "NOR2 pull-down"),
        p("M21", 2, 0.15, "MC5N", "Y1", "VDD", "NAND2 pull-up, 2 um: release, A rises late"),
        p("M22", 2, 0.15, "MC5N", "Y2", "VDD", "NAND2 pull-up"),
        n("M23", 1, 0.15, "MC5N", "Y2", "N6",
          "NAND2 series, Y2 (from C) nearest the output; 1 um: assert matched to MC5P rise"),
        n("M24", 1, 0.15, "N6", "Y1", "VSS", "NAND2 series"),
        p("M25", 0.42, 0.15, "MCQB", "MCQ", "VDD", "/MCQ, minimum: MCQ settles a Q2 cycle early"),
        n("M26", 0.42, 0.15, "MCQB", "MCQ", "VSS", "/MCQ"),
        wire("Cw1", "1f", "X1"), wire("Cw2", "1f", "X2"), wire("Cw3", "1f", "Y1"), wire("Cw4", "1f", "Y2"),
    ]
    write(HERE, "mc_or", ports, devices,
          "mc_or: MC5P = NOR2(NAND2(/A,/B), NAND2(/C,MCQ)), MC5N = NAND2(NOR2(A,B), NOR2(C,/MCQ)), "
          "both two levels from both DCVSL rails, C on the device nearest the output")


# OUTPUT DRIVER
def outdrv():
    devices = [
        p("M1", 1, 0.15, "X", "IN", "VDD", "first inverter: light load on the flop node"),
        n("M2", 0.5, 0.15, "X", "IN", "VSS", "first inverter"),
        p("M3", 4, 0.15, "OUT", "X", "VDD", "drives 4 flop CLK pins + 20 fF in ~100 ps", nf=2),
        n("M4", 2, 0.15, "OUT", "X", "VSS", "output pull-down", nf=2),
        wire("Cw1", "1f", "X"),
    ]
    write(HERE, "outdrv", SUPPLIES + [("IN", "in"), ("OUT", "out")], devices,
          "outdrv: two inverters, OUT follows IN")


def main():
    for leaf in (bias, inbuf, mcml_latch, mcml_latch_nor, mcml_latch_and, lshift, dcvsl_flipflops, mc_or,
                 outdrv):
        leaf()


if __name__ == "__main__":
    main()
