"""Storvo bias tree and OTAs, typed out as xschem schematics."""
import sys
from pathlib import Path
from sheet import Sheet, symbol

OTA_PINS = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VBP", "VBPO"]
BIAS_PINS = ["VDD", "VSS", "IBIAS", "MODE", "VBP1", "VBPO1", "VBP2", "VBPO2", "VCM"]

UNIT = ("1.5u", "6u", "4u", "4u")
WIRE_NOTE = "Wire loads are estimated at 0.1 fF per um of Metal2 over field: 5 fF on local nets, 20 fF on the outputs."


def ota(path, p, straight=False):
    s = Sheet()
    s.pins(OTA_PINS)
    s.note(-300, -60, WIRE_NOTE)
    s.note(-300, -90, "The unit inverter (NMOS 1.5 by 6 um, PMOS 4 by 4 um) is sized for VCM, 0.56 V fast and 0.39 V slow at typical.")
    s.note(-300, -30, "The output inverters are parallel instances of one size. A single PMOS finger wider than about 20 um carries less current than a 20 um one in the kit model.")
    u = p["unit"]
    o = p["out"]
    # FIRST STAGE
    s.ninv("xmainp", "VDD", "VSS", "INP", "XP", "VBP", u, "unit, matched first stage")
    s.ninv("xrepp", "VDD", "VSS", "INP", "YP", "VBP", u, "replica of main")
    s.ninv("xdiodep", "VDD", "VSS", "YP", "YP", "VBP", u, "unit load, replica gain -1")
    s.ninv("xcrossp", "VDD", "VSS", "YP", "XP" if straight else "XN", "VBP", u, "unit, cross feedforward")
    s.ninv("xmainn", "VDD", "VSS", "INN", "XN", "VBP", u, "unit, matched first stage")
    s.ninv("xrepn", "VDD", "VSS", "INN", "YN", "VBP", u, "replica of main")
    s.ninv("xdioden", "VDD", "VSS", "YN", "YN", "VBP", u, "unit load, replica gain -1")
    s.ninv("xcrossn", "VDD", "VSS", "YN", "XN" if straight else "XP", "VBP", u, "unit, cross feedforward")
    # SECOND STAGE
    for index in range(p["outs"]):
        s.ninv(f"xoutp{index}", "VDD", "VSS", "XP", "OUTP", "VBPO", o, p["out_why"])
    for index in range(p["outs"]):
        s.ninv(f"xoutn{index}", "VDD", "VSS", "XN", "OUTN", "VBPO", o, p["out_why"])
    s.res("rhigh", "RAP", "OUTP", "CMS", "VSS", p["avg_w"], p["avg_l"], p["avg_why"])
    s.res("rhigh", "RAN", "OUTN", "CMS", "VSS", p["avg_w"], p["avg_l"], p["avg_why"])
    s.cap("CAP", "OUTP", "CMS", p["ca_w"], p["ca_l"], p["ca_why"])
    s.cap("CAN", "OUTN", "CMS", p["ca_w"], p["ca_l"], p["ca_why"])
    s.ninv("xsense", "VDD", "VSS", "CMS", "CMI", "VBP", p["cm_unit"], "unit, senses VCM")
    s.ninv("xcmdiode", "VDD", "VSS", "CMI", "CMI", "VBP", p["cm_unit"], "unit load, gain -1")
    s.ninv("xinjp", "VDD", "VSS", "CMI", "XP", "VBP", p["cm_unit"], "unit, common-mode injection")
    s.ninv("xinjn", "VDD", "VSS", "CMI", "XN", "VBP", p["cm_unit"], "unit, common-mode injection")
    # COMPENSATION
    s.res("rppd", "RCP", "XP", "MCP", "VSS", p["rc_w"], p["rc_l"], p["rc_why"])
    s.cap("CCP", "MCP", "OUTP", p["cc_w"], p["cc_l"], p["cc_why"])
    s.res("rppd", "RCN", "XN", "MCN", "VSS", p["rc_w"], p["rc_l"], p["rc_why"])
    s.cap("CCN", "MCN", "OUTN", p["cc_w"], p["cc_l"], p["cc_why"])
    # WIRE LOADS
    for net in ("XP", "XN", "YP", "YN", "CMS", "CMI"):
        s.wire(f"CW{net}", net, "VSS", "5f")
    for net in ("OUTP", "OUTN"):
        s.wire(f"CW{net}", net, "VSS", "20f")
    s.write(path + ".sch")
    symbol(path + ".sym", OTA_PINS)


def bias(path, p):
    s = Sheet()
    s.pins(BIAS_PINS)
    s.note(-300, -60, "Wire loads are estimated at 0.1 fF per um of Metal2 over field: 20 fF on each bias line, which runs to both OTAs.")
    s.note(-300, -30, "Every mirror finger is 2 um by 4 um and carries 1.25 uA. Ratios are set by finger count, because narrow fingers carry less current per um in the kit model.")
    # INPUT DIODE
    s.mos("nmos", "MNIN", "IBIAS", "IBIAS", "VSS", "VSS", "16u", "4u", "10 uA diode, eight 2 um fingers", ng=8)
    # MASTERS
    for line, master, fixed, switched, why in p["lines"]:
        s.mos("pmos", f"MP_{line}", line, line, "VDD", "VDD", master[0], master[1], why)
        s.mos("nmos", f"MNA_{line}", line, "IBIAS", "VSS", "VSS", f"{2*fixed}u", "4u", "leg on in both modes", ng=fixed)
        s.mos("nmos", f"MS_{line}", line, "MODE", f"S_{line}", "VSS", "1u", "0.5u", "switch, off when MODE low")
        s.mos("nmos", f"MNB_{line}", f"S_{line}", "IBIAS", "VSS", "VSS", f"{2*switched}u", "4u", "leg on in fast mode", ng=switched)
    # VCM REPLICA
    s.ninv("xvcm", "VDD", "VSS", "VCM", "VCM", "VBP1", p["unit"], "OTA unit, so VCM tracks the first stage")
    for net in ("VBP1", "VBPO1", "VBP2", "VBPO2", "IBIAS"):
        s.wire(f"CW{net}", net, "VSS", "20f")
    s.write(path + ".sch")
    symbol(path + ".sym", BIAS_PINS)


OTA1 = dict(unit=UNIT, cm_unit=("1.5u", "6u", "4u", "4u"), outs=10, out=("1u", "2u", "4u", "2u"), out_why="one tenth of output, 5 uA fast",
            avg_w="0.5u", avg_l="1000u", avg_why="about 3 Mohm, over ten times slow rout",
            rc_w="0.5u", rc_l="16u", rc_why="about 8.3 kohm, above 1/gm2 slow",
            cc_w="18u", cc_l="18u", cc_why="0.5 pF Miller, loop crossover near 15 MHz",
            ca_w="16u", ca_l="16u", ca_why="0.4 pF, cancels averaging pole")
OTA2 = dict(OTA1, outs=6, out_why="one sixth of output, 5 uA fast",
            rc_l="30u", rc_why="about 15.5 kohm, above 1/gm2 slow",
            cc_w="22u", cc_l="22u", cc_why="0.75 pF Miller, Rz limits feedback at high frequency")
BIAS = dict(unit=UNIT, lines=[
    ("VBP1", ("4u", "4u"), 1, 3, "unit PMOS, 5 uA fast, 1.25 uA slow"),
    ("VBPO1", ("4u", "2u"), 2, 2, "output finger, 5 uA fast, 2.5 uA slow"),
    ("VBP2", ("4u", "4u"), 1, 3, "unit PMOS, 5 uA fast, 1.25 uA slow"),
    ("VBPO2", ("4u", "2u"), 2, 2, "output finger, 5 uA fast, 2.5 uA slow")])

if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else str(Path(__file__).parent)
    ota(out + "/ota1", OTA1)
    ota(out + "/ota2", OTA2)
    bias(out + "/bias", BIAS)
