#!/usr/bin/env python3
"""Types out the leaf schematics of siblna from the device lists below (make schematics)."""
from pathlib import Path

FET = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
       'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
       'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')
FETS = {"nfet": "nfet_01v8", "pfet": "pfet_01v8", "nlvt": "nfet_01v8_lvt", "plvt": "pfet_01v8_lvt"}
RESISTORS = {"r1": "res_high_po_1p41", "r5": "res_high_po_5p73"}


# repeated units as one vector instance, which xschem writes out one by one, because the
# kit's resistors ignore m
def vector(name, count):
    return name if count == 1 else f"{name}[{count - 1}:0]"


class Sheet:
    def __init__(self, ports):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
                      "T {typed out by xschem/gen_schematics.py} -600 -1400 0 0 0.3 0.3 {}"]
        self.label = 0
        self.column = 0
        self.row = 0
        for index, (kind, name) in enumerate(ports):
            self.pin(kind, name, -600, -1300 + 30 * index)

    def text(self, words, x, y, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def pin(self, kind, name, x, y):
        self.label += 1
        self.lines.append(f"C {{devices/{kind}.sym}} {x} {y} 0 0 {{name=p{self.label} lab={name}}}")

    def lab(self, net, x, y):
        self.label += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 0 {{name=l{self.label} lab={net}}}")

    def group(self, title):
        self.column += 1
        self.row = 0
        self.text(title, 700 * self.column, -1300, 0.3)

    def place(self):
        x, y = 700 * self.column, -1150 + 150 * self.row
        self.row += 1
        return x, y

    def mos(self, kind, name, drain, gate, source, body, width, length, fingers=1, note=None, count=1):
        x, y = self.place()
        model = FETS[kind]
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={vector(name, count)} L={length} "
                          f"W={width} nf={fingers} mult=1\n{FET} model={model} spiceprefix=X}}")
        top, bottom = (drain, source) if kind[0] == "n" else (source, drain)
        self.lab(gate, x - 20, y)
        self.lab(top, x + 20, y - 30)
        self.lab(bottom, x + 20, y + 30)
        self.lab(body, x + 20, y)
        if note:
            self.text(note, x + 60, y - 10)

    def resistor(self, kind, name, top, bottom, length, note=None, count=1):
        x, y = self.place()
        model = RESISTORS[kind]
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={vector(name, count)} L={length} "
                          f"model={model} spiceprefix=X mult=1}}")
        self.lab(top, x, y - 30)
        self.lab(bottom, x, y + 30)
        self.lab("VSS", x - 20, y)
        if note:
            self.text(note, x + 40, y - 10)

    def capacitor(self, name, top, bottom, width, length, count, note=None):
        x, y = self.place()
        self.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 "
                          f"W={width} L={length} MF={count} spiceprefix=X}}")
        self.lab(top, x, y - 30)
        self.lab(bottom, x, y + 30)
        if note:
            self.text(note, x + 40, y - 10)

    def write(self, cell):
        Path(__file__).with_name(f"{cell}.sch").write_text("\n".join(self.lines) + "\n")


def lna_core():
    sheet = Sheet([("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "RFIN"), ("opin", "OUT1"), ("ipin", "VB"),
                   ("ipin", "VCAS"), ("ipin", "VNREF")])

    sheet.group("input stage")
    sheet.capacitor("CIN", "RFIN", "G", 30, 30, 28, "50 pF; its corner with the 50 ohm match sits at 64 MHz, so the MIM spread barely moves the band")
    sheet.mos("nfet", "M1", "X", "G", "VSS", "VSS", 640, 0.18, 160,
              "110 mS at 9 mA; 4 um fingers, shared with MR and the replica legs: the best gm at 9 mA whose gate poly stays near 3.3 ohm")
    sheet.mos("nfet", "M2", "OUT1", "VCAS", "X", "VSS", 480, 0.15, 64,
              "2.9 mA from the servo; wide, gm 43 mS against 4 mS at X")
    sheet.resistor("r5", "RL1", "VDD", "OUT1", 2.4, "RL is two units, 104 ohm; each replica load is the same pair")
    sheet.resistor("r5", "RL2", "VDD", "OUT1", 2.4)
    sheet.resistor("r5", "RF", "OUT1", "F", 5.0, "356 ohm, with gm RL sets 16 dB and the match")
    sheet.capacitor("CF", "F", "G", 30, 30, 12, "22 pF feedback dc block, corner 20 MHz with RF")
    sheet.resistor("r1", "RB", "VB", "G", 12, "3 kohm, no switch; the replica has its own bias")

    sheet.group("bleed into the cascode node")
    for index in range(1, 11):
        sheet.resistor("r5", f"RSB{index}", "VDD", "S1", 1.2,
                       "14 ohm in ten: bleed noise near 4kT/R, 0.25 V at code 63" if index == 1 else None)
    sheet.mos("plvt", "MB1", "P1", "VBPF", "S1", "VDD", 1200, 0.35, 150,
              "low Vt so the servo can reach 17 mA at slow, code 63")
    sheet.mos("plvt", "MB2", "X", "VCASP", "P1", "P1", 1600, 0.35, 400,
              "cascode in its own n-well, body on source; 4 um fingers keep the well near its ties")

    sheet.group("bleed mirror and cascode bias")
    sheet.resistor("r5", "RSP", "VDD", "SP", 8.67, "forty times the bleed degeneration, so SP copies S1")
    sheet.mos("plvt", "MP1", "P1R", "VBP", "SP", "VDD", 30, 0.35, 3, "1:40 of MB1")
    sheet.mos("plvt", "MP2", "VBP", "VCASP", "P1R", "P1R", 40, 0.35, 4)
    sheet.resistor("r1", "RBF", "VBP", "VBPF", 4, "1.2 kohm into 1.8 pF and the bleed gate, above the servo crossover")
    sheet.capacitor("CBF", "VDD", "VBPF", 30, 30, 1)
    sheet.mos("plvt", "MQ", "VCASP", "VCASP", "SP", "SP", 1, 4, 1,
              "VCASP one low-Vt diode below SP, so MB1 keeps its margin as the bleed and corner move")
    sheet.mos("nfet", "MKQ", "VCASP", "VNREF", "VSS", "VSS", 2, 4, 1, "5 uA, small beside MP1's current in RSP")
    sheet.capacitor("CCASP", "VDD", "VCASP", 30, 30, 2)

    sheet.group("servo drive")
    sheet.mos("nfet", "MD", "VBP", "CTL", "SD", "VSS", 40, 0.5, 8,
              "degenerated, so CTL stays 0.4 V or more below VDD at every bleed current")
    sheet.resistor("r1", "RDG", "SD", "VSS", 0.6)

    sheet.group("servo amplifier")
    sheet.resistor("r1", "RS1", "OUT1", "SEN", 45, "sense 0.55 OUT1, which keeps the pair's tail above 0.1 V at slow")
    sheet.resistor("r1", "RS2", "SEN", "VSS", 55)
    sheet.capacitor("CS", "SEN", "VSS", 20, 20, 1)
    sheet.resistor("r1", "RR1", "VDD", "REF", 52, "0.458 VDD, so OUT1 sits 0.167 VDD below VDD")
    sheet.resistor("r1", "RR2", "REF", "VSS", 44)
    sheet.mos("nfet", "MT", "TL", "VNREF", "VSS", "VSS", 8, 1, 4)
    sheet.mos("nlvt", "MI1", "O1", "REF", "TL", "VSS", 32, 2, 8, "low Vt pair, long for gain")
    sheet.mos("nlvt", "MI2", "CTL", "SEN", "TL", "VSS", 32, 2, 8)
    sheet.mos("pfet", "ML1", "O1", "O1", "VDD", "VDD", 16, 2, 4)
    sheet.mos("pfet", "ML2", "CTL", "O1", "VDD", "VDD", 16, 2, 4)
    sheet.capacitor("CC", "CTL", "VSS", 30, 30, 20, "dominant pole; returns to VSS so the bleed starts off")

    decoupling(sheet, 20)
    sheet.write("lna_core")


def decoupling(sheet, units):
    sheet.group("supply decoupling")
    sheet.resistor("r5", "RCD", "VDD", "DK", 0.6, "two 107 ohm units a cap, 2.2 ohm in all, damp the package VDD wire to a Q near 1",
                   count=2 * units)
    sheet.mos("nfet", "MCD", "VSS", "DK", "VSS", "VSS", 120, 8, 4,
              "7.6 pF each, 182 pF with the buffer's, resonance with the 1 nH wire at 380 MHz", count=units)


def rf_buffer():
    sheet = Sheet([("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "OUT1"), ("opin", "RFOUT"), ("ipin", "VBUF")])
    sheet.group("source follower")
    sheet.mos("nfet", "MF", "VDD", "OUT1", "RFOUT", "RFOUT", 400, 0.18, 80,
              "wide and short for gm at 5 mA, its noise being most of the buffer's; 5 um fingers combed at both "
              "ends keep the gate poly near 2.4 ohm; own p-well over deep n-well, body on source")
    sheet.mos("nfet", "MS", "RFOUT", "VBUF", "SS", "VSS", 500, 0.5, 50,
              "5 mA sink; wide for a low overdrive, so it stays saturated at slow above the 0.22 V across RS")
    sheet.resistor("r5", "RS", "SS", "VSS", 2.6,
                   "43 ohm in five units, gm RS near 2, cuts the sink's noise current about threefold; "
                   "about 1 mA a unit, 190 uA per um of width", count=5)

    decoupling(sheet, 4)
    sheet.write("rf_buffer")


def bias_dac():
    sheet = Sheet([("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "IREF")] +
                  [("ipin", f"CODE{bit}") for bit in range(6)] +
                  [("ipin", "CAL_EN"), ("opin", "VB"), ("opin", "VCAS"), ("opin", "VNREF"), ("opin", "VBUF"),
                   ("opin", "IREP")])

    sheet.group("reference")
    for unit in range(4):
        sheet.mos("nfet", f"MI{unit}", "VNREF", "VNREF", "VSS", "VSS", 2, 4, 1,
                  "four units; L 4 for matching" if unit == 0 else None)
    sheet.resistor("r1", "RIN", "IREF", "VNREF", 1)
    sheet.capacitor("CREF", "VNREF", "VSS", 30, 30, 1)

    sheet.group("offset units")
    for unit in range(18):
        sheet.mos("nfet", f"MUOFF_{unit}", "GOFF", "VNREF", "VSS", "VSS", 2, 4, 1,
                  "18 units always on" if unit == 0 else None)
    sheet.mos("nfet", "MUH", "GHALF", "VNREF", "VSS", "VSS", 1, 4, 1, "half unit, off while CAL_EN is high")
    for bit in range(6):
        sheet.group(f"bit {bit}")
        for unit in range(2 ** bit):
            sheet.mos("nfet", f"MU{bit}_{unit}", f"G{bit}", "VNREF", "VSS", "VSS", 2, 4, 1)

    sheet.group("steering switches")
    sheet.mos("nfet", "MSOFF", "SUM", "VDD", "GOFF", "VSS", 4, 0.15)
    for bit, width in enumerate([1, 1, 2, 4, 8, 16]):
        sheet.mos("nfet", f"MS{bit}", "SUM", f"CODE{bit}", f"G{bit}", "VSS", width, 0.15,
                  note="a bit's current is steered, never stopped, so the units stay saturated and "
                       "their gate charge does not kick VNREF" if bit == 0 else None)
        sheet.mos("nfet", f"MX{bit}", "VDD", f"CODEB{bit}", f"G{bit}", "VSS", width, 0.15)
    sheet.mos("nfet", "MSHALF", "SUM", "ENB", "GHALF", "VSS", 1, 0.15)
    sheet.mos("nfet", "MXHALF", "VDD", "CAL_EN", "GHALF", "VSS", 1, 0.15)

    sheet.group("code inverters")
    for bit in range(6):
        sheet.mos("nfet", f"MIN{bit}", f"CODEB{bit}", f"CODE{bit}", "VSS", "VSS", 0.5, 0.15)
        sheet.mos("pfet", f"MIP{bit}", f"CODEB{bit}", f"CODE{bit}", "VDD", "VDD", 1, 0.15)
    sheet.mos("nfet", "MEN", "ENB", "CAL_EN", "VSS", "VSS", 0.5, 0.15)
    sheet.mos("pfet", "MEP", "ENB", "CAL_EN", "VDD", "VDD", 1, 0.15)

    sheet.group("core and replica bias")
    sheet.mos("pfet", "MPD", "SUM", "SUM", "VDD", "VDD", 80, 0.5, 8)
    sheet.mos("pfet", "MPB", "PB", "SUM", "VDD", "VDD", 400, 0.5, 40, "five times the dac sum")
    sheet.mos("pfet", "MPBS", "VB", "VSS", "PB", "VDD", 160, 0.15, 16, "always on, matches the replica's switch")
    sheet.mos("nfet", "MRC", "VB", "VCAS", "XR", "VSS", 80, 0.15, 8)
    sheet.mos("nfet", "MR", "XR", "VB", "VSS", "VSS", 64, 0.18, 16, "16 fingers of M1, 1:10; large for matching against the replica")
    sheet.capacitor("CVB", "VB", "VSS", 30, 30, 1)
    sheet.mos("pfet", "MPR", "RP", "SUM", "VDD", "VDD", 400, 0.5, 40, "the replica's copy of MPB")
    sheet.mos("pfet", "MPRS", "IREP", "ENB", "RP", "VDD", 160, 0.15, 16)

    sheet.group("cascode bias")
    sheet.mos("pfet", "MPC", "VCAS", "QP", "VDD", "VDD", 4, 0.5, 1, "20 uA from the fixed buffer-bias mirror")
    sheet.mos("nfet", "MC", "VCAS", "VCAS", "XT", "VSS", 2, 0.15, 1, "copy of M2 at its current density")
    sheet.resistor("r1", "RX", "XT", "VSS", 75,
                   "X held near 0.4 V at every code, where M1 output conductance stays small at code 63")
    sheet.capacitor("CCAS", "VCAS", "VSS", 30, 30, 1)

    sheet.group("buffer bias")
    for unit in range(8):
        sheet.mos("nfet", f"MK{unit}", "QP", "VNREF", "VSS", "VSS", 2, 4, 1, "40 uA" if unit == 0 else None)
    sheet.mos("pfet", "MQ", "QP", "QP", "VDD", "VDD", 8, 0.5)
    sheet.mos("pfet", "MH", "VBUF", "QP", "VDD", "VDD", 8, 0.5)
    sheet.mos("nfet", "MBD", "VBUF", "VBUF", "SB", "VSS", 4, 0.5, 1, "1:125 of the buffer sink")
    for unit in range(25):
        sheet.resistor("r5", f"RBD{unit}", "SB" if unit == 0 else f"SB{unit}", "VSS" if unit == 24 else f"SB{unit + 1}",
                       2.6, "25 of the sink's five RS units in series, 125 RS, so the ratio holds over corners"
                       if unit == 0 else None)
    sheet.capacitor("CBUF", "VBUF", "VSS", 30, 30, 2, "keeps RFOUT off the sink gate")
    sheet.write("bias_dac")


def gm_replica():
    sheet = Sheet([("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "IREP"), ("ipin", "VCAS"), ("ipin", "CAL_EN"),
                   ("ipin", "VNREF"), ("opin", "VRP"), ("opin", "VRN")])

    sheet.group("enable and own bias")
    sheet.mos("nfet", "MIN", "ENB", "CAL_EN", "VSS", "VSS", 0.5, 0.15)
    sheet.mos("pfet", "MIP", "ENB", "CAL_EN", "VDD", "VDD", 1, 0.15)
    sheet.mos("nfet", "MRRC", "IREP", "VCAS", "XRR", "VSS", 80, 0.15, 8, "copies of the dac's MRC and MR")
    sheet.mos("nfet", "MRR", "XRR", "IREP", "VSS", "VSS", 64, 0.18, 16)
    sheet.mos("nfet", "MOFF", "IREP", "ENB", "VSS", "VSS", 1, 0.15, 1, "legs off after calibration")

    sheet.group("delta chain")
    sheet.mos("nfet", "MKN", "KD", "VNREF", "KS", "VSS", 8, 8, 1, "8 uA; MKN, MDN and MTH are large because K rests on their ratio")
    sheet.mos("nfet", "MKS", "KS", "CAL_EN", "VSS", "VSS", 4, 0.15)
    sheet.mos("pfet", "MKP", "KD", "KD", "VDD", "VDD", 80, 2, 8, "long, so push and pull match within 1%")
    sheet.mos("pfet", "MKU", "KD", "CAL_EN", "VDD", "VDD", 1, 0.15)
    sheet.mos("pfet", "MPU", "VGA", "KD", "VDD", "VDD", 80, 2, 8)
    sheet.resistor("r1", "RD1", "VGA", "IREP", 14, "3.5 kohm each side, delta near 73 mV")
    sheet.resistor("r1", "RD2", "IREP", "VGB", 14)
    sheet.mos("nfet", "MDN", "VGB", "VNREF", "DS", "VSS", 8, 8, 1,
              "push and pull match, so the diode carries no chain current")
    sheet.mos("nfet", "MDS", "DS", "CAL_EN", "VSS", "VSS", 4, 0.15)

    sheet.group("legs")
    sheet.mos("nfet", "MLA", "XA", "VGA", "VSS", "VSS", 160, 0.18, 40, "a quarter of M1, same fingers")
    sheet.mos("nfet", "MLB", "XB", "VGB", "VSS", "VSS", 160, 0.18, 40)
    sheet.mos("nfet", "MCA", "DA", "VCAS", "XA", "VSS", 192, 0.15, 24)
    sheet.mos("nfet", "MCB", "DB", "VCAS", "XB", "VSS", 192, 0.15, 24)
    for leg in "AB":
        for unit in (1, 2):
            sheet.resistor("r5", f"R{leg}{unit}", "VDD", f"D{leg}", 2.4,
                           "the RL pair, so the decision is gm RL against K" if leg + str(unit) == "A1" else None)

    sheet.group("threshold")
    for unit in range(1, 5):
        sheet.resistor("r1", f"RK{unit}", "DB" if unit == 1 else f"K{unit - 1}", "VRP" if unit == 4 else f"K{unit}",
                       17.5, "K is the ratio of RK to RD times the current ratio" if unit == 1 else None)
    for unit in range(1, 5):
        sheet.resistor("r1", f"RN{unit}", "DA" if unit == 1 else f"N{unit - 1}", "VRN" if unit == 4 else f"N{unit}",
                       17.5)
    sheet.capacitor("CKP", "VRP", "VSS", 10, 10, 1, "holds the comparator's kickback under a tenth of an LSB")
    sheet.capacitor("CKN", "VRN", "VSS", 10, 10, 1)
    sheet.mos("nfet", "MTH", "VRP", "VNREF", "TS", "VSS", 8, 8, 1)
    sheet.mos("nfet", "MTS", "TS", "CAL_EN", "VSS", "VSS", 4, 0.15)
    sheet.write("gm_replica")


if __name__ == "__main__":
    lna_core()
    rf_buffer()
    bias_dac()
    gm_replica()
