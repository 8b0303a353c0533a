#!/usr/bin/env python3
"""Writes xschem/dco_dac.sch, the DCO's steered fine DAC.

The array repeats one element 37 times, so the schematic is generated. Edit the sizes here
and run `python3 xschem/dco_dac.py`, then commit both files.
"""
from pathlib import Path

# SIZES
FINGER = dict(W=0.42, L=14)     # nfet_01v8, the one current device of the array
SWITCH = dict(W=0.84, L=0.15)   # nfet_01v8, one per eight fingers (at least one)
DUMMY = dict(W=0.42, L=0.15)    # half a switch, both ends on vp
UNIT_DIODE_FINGERS = 156        # carries the MREF copy, so a finger carries about 180 nA
FOLLOWER_WIDTH = 8              # 10 um devices
FOLLOWER_SINK = 8               # MD devices, so the follower carries 4 x ibias
COMPENSATION = 8                # 10 x 10 um gates, about 7 pF: with 2 the diode loop rang at about 30 MHz and grew once the fast-charge switch opened
FAST_SWITCHES = 8               # MFAST devices, about 300 Ohm: the follower, not the switch, sets the charge time,
                                # and each device adds junction leakage to the held gates
# The source switches are 5 um fingers: the 10 um bin of nfet_01v8 gives a NaN channel
# noise in triode at ff and -40 C, which stops the noise budget.
FOOTER_WIDTH = 5
FINGER_FOOTER = 52              # MFOOT devices, about 2 mV under the fingers
DIODE_FOOTER = 4                # MFOOTD, the same drop under MUD (156 against 2048 fingers)
BASE_FOOTER = 32                # MFOOTB, about 3 mV under MBASE
BIAS_FOOTER = 4                 # MFOOTR, the same drop under MD and MREF (2 x ibias against 16)
BLEED_FINGERS = 160             # keeps the dump supply fast when nearly every finger is on vp

TRACKING = [("fine0", 1), ("fine1", 2), ("fine2", 4)]
ACQUISITION = [("fine3", 8), ("fine4", 16), ("fine5", 32)]
SEGMENTS = [(f"seg{k}", 64) for k in range(1, 32)]

JUNCTIONS = """ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0"""

HEADER = """v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
"""


class Sheet:
    def __init__(self):
        self.lines = []
        self.labels = 0

    def text(self, x, y, words, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, x, y, net, flip=0):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def mos(self, x, y, name, model, d, g, s, b, W, L, mult=1, note=None):
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} W={W} L={L} nf=1 "
                          f"mult={mult} model={model} spiceprefix=X\n{JUNCTIONS}}}")
        top, bottom = (d, s) if model.startswith("nfet") else (s, d)
        self.label(x + 20, y - 30, top, 1)
        self.label(x - 20, y, g)
        self.label(x + 20, y + 30, bottom, 1)
        self.label(x + 20, y, b, 1)
        if note:
            self.text(x + 40, y - 60, note)

    def cell(self, x, y, symbol, name, pins, note=None):
        self.lines.append(f"C {{sky130_stdcells/{symbol}.sym}} {x} {y} 0 0 {{name={name} VGND=VSS VNB=VSS "
                          "VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }")
        for (px, py, net, flip) in pins:
            self.label(x + px, y + py, net, flip)
        if note:
            self.text(x - 40, y - 60, note)

    def resistor(self, x, y, name, plus, minus, body, length, note=None):
        self.lines.append(f"C {{sky130_fd_pr/res_xhigh_po_0p35.sym}} {x} {y} 0 0 {{name={name} L={length} "
                          "model=res_xhigh_po_0p35 spiceprefix=X mult=1}")
        self.label(x, y - 30, plus)
        self.label(x, y + 30, minus)
        self.label(x - 20, y, body)
        if note:
            self.text(x + 40, y - 60, note)

    def mim(self, x, y, name, top, bottom, side, note=None):
        self.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} W={side} L={side} "
                          "MF=1 model=cap_mim_m3_1 spiceprefix=X}")
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)
        if note:
            self.text(x + 40, y - 60, note)


def pins(sheet):
    lines = [name for name, _ in TRACKING + ACQUISITION]
    ports = [("iopin", "ibias"), ("ipin", "dco_en"), ("ipin", "dco_start")]
    ports += [("ipin", name) for name in lines]
    ports += [("ipin", name + "_b") for name in lines]
    ports += [("ipin", name) for name, _ in SEGMENTS]
    ports += [("ipin", name + "_b") for name, _ in SEGMENTS]
    ports += [("opin", "run"), ("opin", "vp"), ("opin", "vn"), ("iopin", "VDDA"), ("iopin", "VSS")]
    for index, (kind, net) in enumerate(ports):
        sheet.lines.append(f"C {{{kind}.sym}} -2400 {40 * (index + 1)} 0 0 {{name=p{index + 1} lab={net}}}")


def enables(sheet):
    sheet.text(-1800, -1700, "ENABLE AND STANDBY", 0.4)
    sheet.cell(-1700, -1500, "inv_1", "x1", [(-40, 0, "dco_en", 0), (40, 0, "en_b", 1)])
    sheet.cell(-1700, -1300, "and2_2", "x2", [(-60, -20, "dco_en", 0), (-60, 20, "dco_start", 0),
                                               (60, 0, "run", 1)], "run = dco_en and dco_start")
    sheet.mos(-1300, -1500, "MEN", "nfet_01v8", "ibias", "keep", "vbias", "VSS", 2, 0.15,
              note="opens the bias path in standby")
    sheet.mos(-1000, -1500, "MBOFF", "nfet_01v8", "vbias", "drop", "VSS", "VSS", 0.42, 0.15,
              note="mirror gates off")
    sheet.mos(-700, -1500, "MUOFF", "nfet_01v8", "vb_diode", "drop", "VSS", "VSS", 0.42, 0.15,
              note="finger diode off")
    sheet.mos(-400, -1500, "MPOFF", "pfet_01v8", "vp", "dco_en", "VDDA", "VDDA", 0.42, 0.15,
              note="PMOS tails off")
    sheet.mos(-100, -1500, "MNOFF", "nfet_01v8", "vn", "en_b", "VSS", "VSS", 0.42, 0.15,
              note="NMOS tails off")
    sheet.mos(500, -1500, "MROFF", "pfet_01v8", "vr", "keep", "VDDA", "VDDA", 0.42, 0.15,
              note="copy off")
    sheet.mos(800, -1500, "MXOFF", "nfet_01v8", "ud", "drop", "VSS", "VSS", 0.42, 0.15,
              note="follower gate low")
    sheet.mos(-1300, -1800, "MSFON", "pfet_01v8", "sf_top", "drop", "VDDA", "VDDA", 4, 0.15, 4,
              note="follower supply: the native follower still conducts with its gate low, "
                   "about 70 uA into MUOFF in standby without this switch")
    sheet.cell(-1000, -1800, "inv_4", "x9", [(-40, 0, "en_b", 0), (40, 0, "en_on", 1)])
    sheet.text(-400, -1860, "Source switches open in standby, so that the held gates draw no current. Each pair is sized "
               "to its currents for equal drops, and no settling current flows under the fingers or MBASE.")
    sheet.mos(-400, -1800, "MFOOT", "nfet_01v8", "vs", "en_on", "VSS", "VSS", FOOTER_WIDTH, 0.15, FINGER_FOOTER,
              note="fingers, the same current at every code")
    sheet.mos(-100, -1800, "MFOOTD", "nfet_01v8", "vs_diode", "en_on", "VSS", "VSS", FOOTER_WIDTH, 0.15, DIODE_FOOTER,
              note="finger diode, the same drop as under the fingers")
    sheet.mos(200, -1800, "MFOOTB", "nfet_01v8", "vs_base", "en_on", "VSS", "VSS", FOOTER_WIDTH, 0.15, BASE_FOOTER,
              note="MBASE")
    sheet.mos(500, -1800, "MFOOTR", "nfet_01v8", "vs_bias", "en_on", "VSS", "VSS", FOOTER_WIDTH, 0.15, BIAS_FOOTER,
              note="MD and MREF, the same drop as under MBASE")
    sheet.resistor(-1300, -1300, "RD", "dco_en", "en_rc", "VSS", 350,
                   note="res_xhigh_po, about 2 MOhm")
    sheet.mos(-1000, -1300, "MCD_EN", "nfet_01v8", "VSS", "en_rc", "VSS", "VSS", 10, 10, 1,
              note="gate capacitor, about 0.85 pF: en_late rises about 0.8 us after dco_en, once ibias and the finger diode have settled")
    sheet.mos(-700, -1300, "MRST", "nfet_01v8", "en_rc", "en_b", "VSS", "VSS", 0.42, 0.15,
              note="resets the delay in standby")
    sheet.cell(-400, -1300, "inv_1", "x5", [(-40, 0, "en_rc", 0), (40, 0, "en_late_b", 1)])
    sheet.cell(-200, -1300, "inv_1", "x6", [(-40, 0, "en_late_b", 0), (40, 0, "en_late", 1)])
    sheet.cell(100, -1300, "nor2_1", "x7", [(-60, -20, "en_b", 0), (-60, 20, "en_late_b", 0), (60, 0, "link", 1)],
               "link = dco_en and en_late: the held gates reconnect once the diode has settled, "
               "and let go at once when dco_en falls")
    sheet.cell(400, -1300, "nor3_1", "x3", [(-60, -40, "en_b", 0), (-60, 0, "en_late_b", 0), (-60, 40, "dco_start", 0),
                                             (60, 0, "fast", 1)],
               "fast charge only while the DCO is stopped with the diode settled, never in standby")
    sheet.cell(700, -1300, "inv_1", "x4", [(-40, 0, "fast", 0), (40, 0, "fast_b", 1)],
               "fast_b lags fast by one gate")
    sheet.cell(1000, -1300, "or2_1", "x13", [(-60, -20, "dco_en", 0), (-60, 20, "fast", 0), (60, 0, "keep", 1)],
               "keep = dco_en or fast: a refresh in standby ends with the fast-charge switches closed, "
               "so the diodes and the bias path let go only once they are open")
    sheet.cell(1300, -1300, "nor2_1", "x14", [(-60, -20, "dco_en", 0), (-60, 20, "fast", 0), (60, 0, "drop", 1)],
               "drop = not keep")
    sheet.mos(200, -1500, "MSOFF", "pfet_01v8", "servo", "dco_en", "VDDA", "VDDA", 0.42, 0.15,
              note="dump supply off")
    sheet.resistor(-1300, -2100, "RDE", "dco_en", "catch_rc", "VSS", 40,
                   note="res_xhigh_po, about 230 kOhm: catch lasts about 90 ns, until ibias has started the servo")
    sheet.mos(-1000, -2100, "MCE", "nfet_01v8", "VSS", "catch_rc", "VSS", "VSS", 10, 10, 1,
              note="gate capacitor, about 0.85 pF, the same as the enable delay's")
    sheet.mos(-700, -2100, "MRSTE", "nfet_01v8", "catch_rc", "en_b", "VSS", "VSS", 0.42, 0.15,
              note="resets the catch delay in standby")
    sheet.cell(-400, -2100, "inv_1", "x10", [(-40, 0, "catch_rc", 0), (40, 0, "catch_end_b", 1)])
    sheet.cell(-200, -2100, "inv_1", "x11", [(-40, 0, "catch_end_b", 0), (40, 0, "catch_end", 1)])
    sheet.cell(100, -2100, "nor2_1", "x12", [(-60, -20, "en_b", 0), (-60, 20, "catch_end", 0), (60, 0, "catch", 1)],
               "catch = dco_en for its first 90 ns")


def reference(sheet):
    sheet.text(-1800, -1150, "FINGER REFERENCE", 0.4)
    sheet.text(-1800, -1100, "MUD is an active diode: the follower MSF drives the finger gates from MUD's drain, "
               "so that they charge in a few hundred ns. MUD alone would take microseconds.")
    sheet.mos(-1300, -1000, "MD", "nfet_01v8_lvt", "vbias", "vbias", "vs_bias", "VSS", 3.65, 1, 2,
              note="ibias diode, small so that the bias starts into a light load")
    sheet.mos(-1000, -1000, "MREF", "nfet_01v8_lvt", "vr", "vbias", "vs_bias", "VSS", 0.42, 4.6, 78,
              note="about 1 x ibias; long devices near weak inversion, whose share of ibias falls as the die heats, "
                   "as the bias's shaping expects")
    sheet.mos(-700, -1000, "MPR", "pfet_01v8", "vr", "vr", "VDDA", "VDDA", 4, 1, 4,
              note="PMOS diode of the copy, wide enough to leave MREF in saturation")
    sheet.mos(-400, -1000, "MPS", "pfet_01v8", "ud", "vr", "VDDA", "VDDA", 4, 1, 4,
              note="1:1 into the finger diode")
    sheet.mos(-100, -1000, "MUD", "nfet_01v8", "ud", "vb_diode", "vs_diode", "VSS",
              FINGER["W"], FINGER["L"], UNIT_DIODE_FINGERS,
              note=f"finger diode, {UNIT_DIODE_FINGERS} fingers, so that a finger carries about 180 nA")
    sheet.mos(-1300, -700, "MSF", "nfet_03v3_nvt", "sf_top", "ud", "vb_diode", "VSS", 10, 0.5, FOLLOWER_WIDTH,
              note="native follower: its gate sits near its source, so MUD's drain stays near the fingers' drains; wide for gm")
    sheet.mos(-1000, -700, "MSINK", "nfet_01v8_lvt", "vb_diode", "vbias", "VSS", "VSS", 3.65, 1, FOLLOWER_SINK,
              note="follower current")
    sheet.mos(-700, -700, "MCX", "nfet_01v8", "VSS", "ud", "VSS", "VSS", 10, 10, COMPENSATION,
              note="gate capacitor on ud, the dominant pole of the diode loop")


def mirror(sheet):
    sheet.text(200, -1150, "CONTROL DIODES", 0.4)
    sheet.mos(300, -1000, "MBASE", "nfet_01v8_lvt", "vp", "vbase", "vs_base", "VSS", 3.7, 1, 32,
              note="base current, 16 x ibias, sets fine code 0; matched to MD so that it keeps its ratio over temperature")
    sheet.mos(600, -1000, "MPD", "pfet_01v8", "vp", "vp", "VDDA", "VDDA", 4, 0.3, 16,
              note="PMOS control diode, stage tails are 13/16 of it: four times the former DAC current, so the fingers run near strong inversion")
    sheet.mos(900, -1000, "MPM", "pfet_01v8", "vn", "vp", "VDDA", "VDDA", 4, 0.3, 4,
              note="copies a quarter of the sum into the NMOS diode")
    sheet.mos(1200, -1000, "MND", "nfet_01v8_lvt", "vn", "vn", "VSS", "VSS", 2, 0.3, 4,
              note="NMOS control diode, stage tails are 3.25 x")


def filter_(sheet):
    sheet.text(1600, -1700, "MIRROR GATE FILTER", 0.4)
    sheet.text(1600, -1650, "The finger gates are the capacitor of the first filter. The body of the resistor is tied to vb, "
               "so its own capacitance moves with vb and takes no charge from it. The base gate has its own filter.")
    sheet.text(1600, -1620, "There are no stacked devices, so nothing but gates hangs on vb.")
    sheet.text(1600, -1590, "Both filters hold their gates through standby: MLINK, MLINKB and the fast-charge switches "
               "are open while dco_en is low, and the footer MFOOT stops the fingers and MBASE.")
    sheet.text(1600, -1560, "A wake therefore starts on the gates as they were, and the diode takes them back only "
               "once it has settled again.")
    sheet.mos(1400, -1500, "MLINK", "nfet_01v8", "vb_diode", "link", "vb_in", "VSS", 0.84, 0.15,
              note="filter input switch, about 1 kOhm against RF; its junction is the one it adds to the held gates")
    sheet.resistor(1700, -1500, "RF", "vb_in", "vb", "vb", 32,
                   note="res_xhigh_po, 32 um for about 190 kOhm: corner near 10 kHz with the finger gates")
    sheet.mos(2100, -1500, "MFAST", "nfet_01v8", "vb_diode", "fast", "vb", "VSS", 0.84, 0.15, FAST_SWITCHES,
              note="fast charge, closed while the DCO is stopped with the diode settled; twice minimum width for a half-width dummy")
    sheet.mos(2400, -1500, "MDUMMY", "nfet_01v8", "vb", "fast_b", "vb", "VSS", 0.42, 0.15, FAST_SWITCHES,
              note="turns on after MFAST is off and takes back its channel charge")
    sheet.mos(1400, -1300, "MLINKB", "nfet_01v8", "vbias", "link", "vbase_in", "VSS", 0.42, 0.15,
              note="base filter input switch, small against 5 MOhm")
    sheet.resistor(1700, -1300, "RB0", "vbase_in", "vbase_1", "vbase", 140,
                   note="res_xhigh_po, three 140 um segments for 2.5 MOhm: corner near 9 kHz with CB and MBASE")
    sheet.resistor(1850, -1300, "RB1", "vbase_1", "vbase_2", "vbase", 140)
    sheet.resistor(2000, -1300, "RB2", "vbase_2", "vbase", "vbase", 140)
    sheet.mim(2200, -1300, "CB", "vbase", "VSS", 50,
              note="MIM, 5 pF: holds the base gate through standby against about 11 pA of junction leakage at slow")
    sheet.mos(2400, -1300, "MFASTB", "nfet_01v8", "vbias", "fast", "vbase", "VSS", 0.84, 0.15,
              note="fast charge of the base gate")
    sheet.mos(2700, -1300, "MDUMMYB", "nfet_01v8", "vbase", "fast_b", "vbase", "VSS", 0.42, 0.15,
              note="half width, takes back the channel charge of MFASTB")


def servo(sheet):
    sheet.text(1600, -1150, "DUMP NODE SERVO", 0.4)
    sheet.text(1600, -1100, "An amplifier drives the dump supply MPX so that the dump node vd follows vp "
               "over the whole fine span. MCD holds vd through a switching edge.")
    sheet.mos(1700, -1000, "MSA", "pfet_01v8", "sa", "vd", "tail", "VDDA", 4, 4,
              note="sense pair, PMOS for headroom above vp; 16 um2 each for a few mV of offset")
    sheet.mos(2000, -1000, "MSB", "pfet_01v8", "servo", "vp", "tail", "VDDA", 4, 4,
              note="matched to MSA")
    sheet.mos(1700, -850, "MLA", "nfet_01v8", "sa", "sa", "VSS", "VSS", 2, 4,
              note="mirror load")
    sheet.mos(2000, -850, "MLB", "nfet_01v8", "servo", "sa", "VSS", "VSS", 2, 4,
              note="matched to MLA")
    sheet.mos(1850, -1150, "MTAIL", "pfet_01v8", "tail", "vr", "VDDA", "VDDA", 4, 1, 4,
              note="servo tail, a copy of the ibias copy; slews the servo about 30 V/us into CC")
    sheet.mos(2300, -1000, "MPX", "pfet_01v8", "vd", "servo", "VDDA", "VDDA", 4, 0.5, 8,
              note="dump supply, carries every dumped finger and the bleed")
    sheet.mos(2600, -1000, "MBLEED", "nfet_01v8", "vd", "vb_diode", "VSS", "VSS",
              FINGER["W"], FINGER["L"], BLEED_FINGERS,
              note="bleed, keeps MPX fast when nearly every finger is on vp")
    sheet.mim(2300, -750, "CC", "servo", "vd", 22, note="Miller compensation, about 1 pF")
    sheet.mos(2600, -750, "MCD", "pfet_01v8", "VDDA", "vd", "VDDA", "VDDA", 10, 10, 3,
              note="PMOS gate capacitor, about 2.5 pF on vd")
    sheet.mos(2900, -1000, "MCATCH", "nfet_01v8", "vd", "catch", "vp", "VSS", 0.84, 0.15, 4,
              note="holds vd at vp for the first 90 ns after dco_en: the dumped fingers draw their current "
                   "at once, while the servo waits for ibias, and vd would fall into their linear region")
    sheet.mos(2900, -750, "MCATCHS", "nfet_01v8", "servo", "catch", "vp", "VSS", 0.84, 0.15,
              note="starts the servo output at vp, near its operating point, so that it takes over without a step")


def element(sheet, x, line, fingers):
    node = f"e_{line}"
    switches = max(1, fingers // 8)
    sheet.mos(x, 200, f"MSW_{line}", "nfet_01v8", "vp", line, node, "VSS", SWITCH["W"], SWITCH["L"], switches)
    sheet.mos(x, 350, f"MDM_{line}", "nfet_01v8", "vp", f"{line}_b", "vp", "VSS",
              DUMMY["W"], DUMMY["L"], switches)
    sheet.mos(x, 500, f"MDP_{line}", "nfet_01v8", "vd", f"{line}_b", node, "VSS", SWITCH["W"], SWITCH["L"], switches)
    sheet.mos(x, 650, f"MF_{line}", "nfet_01v8", node, "vb", "vs", "VSS", FINGER["W"], FINGER["L"], fingers)


def array(sheet):
    sheet.text(-1800, 50, "FINGER ARRAY", 0.4)
    sheet.text(-1800, 90, "Each element steers its fingers to vp (MSW, gated by its line) or to the dump node vd "
               "(MDP, gated by the complement), so no finger ever stops.")
    sheet.text(-1800, 120, "MDM, half a switch with both ends on vp, takes the complement's edge and cancels "
               "the charge that MSW couples into vp.")
    sheet.text(-1800, 150, "Switches and dumps: one 0.84/0.15 device per eight fingers, "
               "so every element's drain sits a few mV from vp or vd.")
    x = -1700
    sheet.text(x, 750, f"finger, {FINGER['W']}/{FINGER['L']} um nfet_01v8: about 180 nA, near strong inversion, "
               "about 2 % current spread (mismatch samples at tt)")
    for line, fingers in TRACKING:
        element(sheet, x, line, fingers)
        sheet.text(x - 40, 800, f"{fingers} of 8")
        x += 300
    node = "e_spare"
    sheet.mos(x, 500, "MDP_spare", "nfet_01v8", "vd", "VDDA", node, "VSS", SWITCH["W"], SWITCH["L"])
    sheet.mos(x, 650, "MF_spare", "nfet_01v8", node, "vb", "vs", "VSS", FINGER["W"], FINGER["L"])
    sheet.text(x - 40, 800, "eighth finger, always dumped")
    x += 300
    for line, fingers in ACQUISITION:
        element(sheet, x, line, fingers)
        sheet.text(x - 40, 800, f"{fingers // 8} units")
        x += 300
    sheet.text(x - 40, 850, "segments, 8 units each, one for each thermometer line")
    for line, fingers in SEGMENTS:
        element(sheet, x, line, fingers)
        x += 300


def main():
    sheet = Sheet()
    sheet.text(-1800, -1900, "Written by xschem/dco_dac.py; edit the sizes there.")
    pins(sheet)
    enables(sheet)
    reference(sheet)
    mirror(sheet)
    filter_(sheet)
    servo(sheet)
    array(sheet)
    path = Path(__file__).with_suffix(".sch")
    path.write_text(HEADER + "\n".join(sheet.lines) + "\n")


if __name__ == "__main__":
    main()
