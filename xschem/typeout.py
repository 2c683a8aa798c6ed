"""Storvo bias tree and OTAs, typed out as xschem schematics."""
import sys
from pathlib import Path
from sheet import Sheet, symbol

OTA_PINS = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VBP", "VBPS", "VBPO", "MODE"]
BIAS_PINS = ["VDD", "VSS", "IBIAS", "MODE", "VBP1", "VBP1S", "VBPO1", "VBP2", "VBP2S", "VBPO2", "VCM"]

WIRE_NOTE = "Wire loads are estimated at 0.1 fF per um of Metal2 over field: 5 fF on local nets, 20 fF on the outputs."


def ota(path, p):
    s = Sheet()
    s.pins(OTA_PINS)
    if p.get("wires", True):
        s.note(-300, -60, WIRE_NOTE)
    s.note(-300, -90, "Every first-stage and common-mode inverter is a switched unit (ninvs): four equal quarters, three of them off in slow mode, so each stays at its fast-mode current density and VCM does not move with MODE.")
    s.note(-300, -30, "The output inverters are parallel instances of one size. A single PMOS finger wider than about 20 um carries less current than a 20 um one in the kit model.")
    s.note(-300, -120, p["unit_note"])
    u = p["unit"]
    o = p["out"]

    def unit(name, inp, out, why, size=u):
        s.ninvs(name, "VDD", "VSS", "MODE", inp, out, "VBP", "VBPS", size, why)

    # FIRST STAGE
    unit("xmainp", "INP", "XP", "main, matched first stage")
    unit("xrepp", "INP", "YP", "replica of main")
    unit("xdiodep", "YP", "YP", "load, replica gain -1")
    unit("xcrossp", "YP", "XN", "cross feedforward")
    unit("xmainn", "INN", "XN", "main, matched first stage")
    unit("xrepn", "INN", "YN", "replica of main")
    unit("xdioden", "YN", "YN", "load, replica gain -1")
    unit("xcrossn", "YN", "XP", "cross feedforward")

    # SECOND STAGE
    for index in range(p["outs"]):
        s.ninv(f"xoutp{index}", "VDD", "VSS", "XP", "OUTP", "VBPO", o, p["out_why"])
    for index in range(p["outs"]):
        s.ninv(f"xoutn{index}", "VDD", "VSS", "XN", "OUTN", "VBPO", o, p["out_why"])

    # COMMON-MODE FEEDBACK
    s.res("rhigh", "RAP", "OUTP", "CMS", "VSS", p["avg_w"], p["avg_l"], p["avg_why"])
    s.res("rhigh", "RAN", "OUTN", "CMS", "VSS", p["avg_w"], p["avg_l"], p["avg_why"])
    s.cap("CAP", "OUTP", "CMS", p["ca_w"], p["ca_l"], p["ca_why"])
    s.cap("CAN", "OUTN", "CMS", p["ca_w"], p["ca_l"], p["ca_why"])
    unit("xsense", "CMS", "CMI", "senses VCM")
    unit("xcmdiode", "CMI", "CMI", "load, gain -1")
    unit("xinjp", "CMI", "XP", p["inj_why"], p["inj"])
    unit("xinjn", "CMI", "XN", p["inj_why"], p["inj"])

    # COMPENSATION
    s.res("rppd", "RCP", "XP", "MCP", "VSS", p["rc_w"], p["rc_l"], p["rc_why"])
    s.cap("CCP", "MCP", "OUTP", p["cc_w"], p["cc_l"], p["cc_why"])
    s.res("rppd", "RCN", "XN", "MCN", "VSS", p["rc_w"], p["rc_l"], p["rc_why"])
    s.cap("CCN", "MCN", "OUTN", p["cc_w"], p["cc_l"], p["cc_why"])

    # WIRE LOADS
    if p.get("wires", True):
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
    s.note(-300, -30, "Every NMOS mirror finger is 2 um by 4 um and carries 1.25 uA. Ratios are set by finger count, because narrow fingers carry less current per um in the kit model.")

    # INPUT DIODE AND MODE INVERTER
    s.mos("nmos", "MNIN", "IBIAS", "IBIAS", "VSS", "VSS", "16u", "4u", "10 uA diode, eight 2 um fingers", ng=8)
    s.mos("pmos", "MMBP", "MODEB", "MODE", "VDD", "VDD", "1u", "0.13u", "MODE inverter, static")
    s.mos("nmos", "MMBN", "MODEB", "MODE", "VSS", "VSS", "0.5u", "0.13u", "MODE inverter, static")

    # UNIT MASTERS AND SWITCHED LINES
    for line in ("VBP1", "VBP2"):
        s.mos("pmos", f"MP_{line}", line, line, "VDD", "VDD", "4u", "4u", "four unit PMOS quarters, 5 uA in both modes", ng=4)
        s.mos("nmos", f"MNA_{line}", line, "IBIAS", "VSS", "VSS", "8u", "4u", "four fingers, on in both modes", ng=4)
        s.mos("nmos", f"MTN_{line}", f"{line}S", "MODE", line, "VSS", "1u", "0.13u", "passes the line in fast mode")
        s.mos("pmos", f"MTP_{line}", f"{line}S", "MODEB", line, "VDD", "1u", "0.13u", "passes the line in fast mode")
        s.mos("pmos", f"MOFF_{line}", f"{line}S", "MODE", "VDD", "VDD", "0.5u", "0.13u", "idle quarters off in slow mode")

    # OUTPUT-STAGE MASTERS
    for line, fixed, switched in (("VBPO1", 3, 1), ("VBPO2", 2, 2)):
        s.mos("pmos", f"MP_{line}", line, line, "VDD", "VDD", "4u", "2u", f"output finger, 5 uA fast, {5*fixed/(fixed+switched):g} uA slow")
        s.mos("nmos", f"MNA_{line}", line, "IBIAS", "VSS", "VSS", f"{2*fixed}u", "4u", "leg on in both modes", ng=fixed)
        s.mos("nmos", f"MS_{line}", line, "MODE", f"S_{line}", "VSS", "1u", "0.5u", "switch, off when MODE low")
        s.mos("nmos", f"MNB_{line}", f"S_{line}", "IBIAS", "VSS", "VSS", f"{2*switched}u", "4u", "leg on in fast mode", ng=switched)

    # VCM REPLICA
    s.ninvs("xvcm", "VDD", "VSS", "MODE", "VCM", "VCM", "VBP1", "VBP1S", p["unit"], "first OTA unit, so VCM tracks its first stage")
    for net in ("VBP1", "VBP1S", "VBPO1", "VBP2", "VBP2S", "VBPO2", "IBIAS"):
        s.wire(f"CW{net}", net, "VSS", "20f")
    s.write(path + ".sch")
    symbol(path + ".sym", BIAS_PINS)


QUARTER = ("0.5u", "6u", "1u", "4u")
OTA1 = dict(unit=QUARTER, unit_note="Unit quarter NMOS 0.5/6 um: long for gain and low flicker in the first integrator.",
            outs=10, out=("1u", "2u", "4u", "2u"), out_why="one tenth of output, 5 uA fast",
            avg_w="0.5u", avg_l="1000u", avg_why="about 3 Mohm, over ten times slow rout",
            rc_w="0.5u", rc_l="16u", rc_why="about 8.3 kohm, above 1/gm2 slow",
            cc_w="18u", cc_l="18u", cc_why="0.5 pF Miller, loop crossover near 15 MHz",
            ca_w="16u", ca_l="16u", ca_why="0.4 pF, cancels averaging pole",
            inj=("0.25u", "6u", "0.5u", "4u"), inj_why="half unit, same density, halves the common-mode loop gain",
            wires=False)
SHORT = ("0.385u", "4.5u", "1u", "4u")
OTA2 = dict(OTA1, wires=True, unit=SHORT,
            ca_w="7u", ca_l="7u", ca_why="0.07 pF, small for common-mode margin with the small Cc",
            unit_note="Unit quarter NMOS 0.385/4.5 um: short, so the second integrator loop crosses at three clock frequencies or more; its Vgs stays within 10 mV of the 0.5/6 VCM replica at every corner.",
            inj=("0.15u", "7u", "0.25u", "4u"), inj_why="quarter current, keeps the common-mode crossover below the second pole",
            outs=10, out=("0.5u", "1u", "4u", "2u"),
            out_why="one tenth of output, 5 uA fast, short for a high second pole",
            rc_l="50u", rc_why="about 26 kohm, zero of Cc just above the crossover",
            cc_w="11u", cc_l="11u", cc_why="about 0.18 pF Miller, crossover above three clock frequencies")
BIAS = dict(unit=QUARTER)

if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else str(Path(__file__).parent)
    ota(out + "/ota1", OTA1)
    ota(out + "/ota2", OTA2)
    bias(out + "/bias", BIAS)
