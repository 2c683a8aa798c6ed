"""Storvo bias tree and OTAs, typed out as xschem schematics and symbols by the writer in sheet.py."""
import sys
from pathlib import Path

from sheet import MOS_PITCH, WIRE_PITCH, Sheet, cap, ninv, ninvs, nmos, pmos, res, wire

OTA_PINS = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VBP", "VBPS", "VBPO", "MODE"]
BIAS_PINS = ["VDD", "VSS", "IBIAS", "MODE", "VBP1", "VBP1S", "VBPO1", "VBP2", "VBP2S", "VBPO2", "VCM"]

WIRE_NOTE = "Wire loads are estimated at 0.1 fF per um of Metal2 over field: 5 fF on local nets, 20 fF on the outputs."


def ota(cell, p):
    notes = [WIRE_NOTE] if p.get("wires", True) else []
    notes += [p["unit_note"],
              "Every first-stage and common-mode inverter is a switched unit (ninvs): four equal quarters, three of them off in slow mode, so each stays at its fast-mode current density and VCM does not move with MODE.",
              "The output inverters are parallel instances of one size. A single PMOS finger wider than about 20 um carries less current than a 20 um one in the kit model."]
    s = Sheet(cell, "xschem/typeout.py", OTA_PINS, right=("OUTP", "OUTN"), notes=notes)
    u = p["unit"]
    o = p["out"]

    sense = p.get("sense", u)

    def unit(name, inp, out, why, size=u):
        return ninvs(name, "VDD", "VSS", "MODE", inp, out, "VBP", "VBPS", size, why)

    s.stage("FIRST STAGE (row 1 drives XP, row 2 drives XN)", [
        unit("xmainp", "INP", "XP", "main, matched first stage"),
        unit("xrepp", "INP", "YP", "replica of main"),
        unit("xdiodep", "YP", "YP", "load, replica gain -1"),
        unit("xcrossp", "YP", "XN", "cross feedforward"),
        unit("xmainn", "INN", "XN", "main, matched first stage"),
        unit("xrepn", "INN", "YN", "replica of main"),
        unit("xdioden", "YN", "YN", "load, replica gain -1"),
        unit("xcrossn", "YN", "XP", "cross feedforward")])

    half = p["outs"] // 2
    s.stage(f"SECOND STAGE ({p['outs']} parallel inverters a side: OUTP in rows 1-2, OUTN in rows 3-4)",
            [ninv(f"xout{side}{index}", "VDD", "VSS", f"X{side.upper()}", f"OUT{side.upper()}", "VBPO", o, p["out_why"])
             for side in "pn" for index in range(p["outs"])], columns=half)

    s.stage("COMMON-MODE FEEDBACK", [
        res("rhigh", "RAP", "OUTP", "CMS", "VSS", p["avg_w"], p["avg_l"], p["avg_why"]),
        res("rhigh", "RAN", "OUTN", "CMS", "VSS", p["avg_w"], p["avg_l"], p["avg_why"]),
        cap("CAP", "OUTP", "CMS", p["ca_w"], p["ca_l"], p["ca_why"]),
        cap("CAN", "OUTN", "CMS", p["ca_w"], p["ca_l"], p["ca_why"]),
        unit("xsense", "CMS", "CMI", p.get("sense_why", "senses VCM"), sense),
        unit("xcmdiode", "CMI", "CMI", "load, gain -1", sense),
        unit("xinjp", "CMI", "XP", p["inj_why"], p["inj"]),
        unit("xinjn", "CMI", "XN", p["inj_why"], p["inj"])], columns=2, pitch=(700, 280), new_row=True)

    s.stage("COMPENSATION (XP side, XN side)", [
        res("rppd", "RCP", "XP", "MCP", "VSS", p["rc_w"], p["rc_l"], p["rc_why"]),
        cap("CCP", "MCP", "OUTP", p["cc_w"], p["cc_l"], p["cc_why"]),
        res("rppd", "RCN", "XN", "MCN", "VSS", p["rc_w"], p["rc_l"], p["rc_why"]),
        cap("CCN", "MCN", "OUTN", p["cc_w"], p["cc_l"], p["cc_why"])], columns=2, pitch=(700, 280))

    if p.get("wires", True):
        s.stage("WIRE LOADS (estimated)", [wire(f"CW{net}", net, "5f") for net in ("XP", "XN", "YP", "YN", "CMS", "CMI")]
                + [wire(f"CW{net}", net, "20f") for net in ("OUTP", "OUTN")], columns=4, pitch=WIRE_PITCH)
    return s


def bias(p):
    s = Sheet("bias", "xschem/typeout.py", BIAS_PINS, right=BIAS_PINS[4:], notes=[
        "Wire loads are estimated at 0.1 fF per um of Metal2 over field: 20 fF on each bias line, which runs to both OTAs.",
        "Every NMOS mirror finger is 2 um by 4 um and carries 1.25 uA. Ratios are set by finger count, because narrow fingers carry less current per um in the kit model."])

    s.stage("INPUT DIODE AND MODE INVERTER", [
        nmos("MNIN", "IBIAS", "IBIAS", "VSS", "16u", "4u", ng=8, why="10 uA diode, eight 2 um fingers"),
        pmos("MMBP", "MODEB", "MODE", "VDD", "1u", "0.13u", why="MODE inverter, static"),
        nmos("MMBN", "MODEB", "MODE", "VSS", "0.5u", "0.13u", why="MODE inverter, static")], columns=1, pitch=MOS_PITCH)

    for line, (width, length, fingers, why) in p["masters"].items():
        s.stage(f"{line} LEG: UNIT MASTER, {line}S SWITCHED LINE", [
            pmos(f"MP_{line}", line, line, "VDD", width, length, ng=fingers, why=why),
            nmos(f"MNA_{line}", line, "IBIAS", "VSS", f"{2*fingers}u", "4u", ng=fingers, why=f"{fingers} fingers, on in both modes"),
            nmos(f"MTN_{line}", f"{line}S", "MODE", line, "1u", "0.13u", why="passes the line in fast mode"),
            pmos(f"MTP_{line}", f"{line}S", "MODEB", line, "1u", "0.13u", why="passes the line in fast mode"),
            pmos(f"MOFF_{line}", f"{line}S", "MODE", "VDD", "0.5u", "0.13u", why="idle quarters off in slow mode")],
            columns=2, pitch=MOS_PITCH)

    for index, (line, fixed, switched) in enumerate((("VBPO1", 3, 1), ("VBPO2", 2, 2))):
        s.stage(f"{line} LEG: OUTPUT-STAGE MASTER", [
            pmos(f"MP_{line}", line, line, "VDD", "4u", "2u",
                 why=f"output finger, 5 uA fast, {5*fixed/(fixed+switched):g} uA slow"),
            nmos(f"MNA_{line}", line, "IBIAS", "VSS", f"{2*fixed}u", "4u", ng=fixed, why="leg on in both modes"),
            nmos(f"MS_{line}", line, "MODE", f"S_{line}", "1u", "0.5u", why="switch, off when MODE low"),
            nmos(f"MNB_{line}", f"S_{line}", "IBIAS", "VSS", f"{2*switched}u", "4u", ng=switched,
                 why="leg on in fast mode")], columns=2, pitch=MOS_PITCH, new_row=index == 0)

    s.stage("VCM REPLICA", [ninvs("xvcm", "VDD", "VSS", "MODE", "VCM", "VCM", "VBP1", "VBP1S", p["unit"],
                                  "first OTA unit, so VCM tracks its first stage")], columns=1)
    s.stage("WIRE LOADS (estimated)", [wire(f"CW{net}", net, "20f")
                                       for net in ("VBP1", "VBP1S", "VBPO1", "VBP2", "VBP2S", "VBPO2", "IBIAS")],
            columns=3, pitch=WIRE_PITCH)
    return s


QUARTER = ("0.5u", "6u", "2u", "16u")
TRIPLE = ("1.5u", "6u", "6u", "16u")
OTA1 = dict(unit=TRIPLE, unit_note="Unit quarter NMOS 1.5/6 um with a 6/16 um PMOS load: three VCM-replica quarters in parallel at "
                                   "the same current density, so VCM holds. First-stage flicker limited the slow-mode SNDR, "
                                   "and three times the gate area cuts the band noise by about 5 dB. A longer NMOS at the "
                                   "same W/L loads YP harder for the same noise and cost the common-mode margin.",
            sense=QUARTER, sense_why="senses VCM, kept at one replica quarter because its noise is common mode and cancels",
            outs=10, out=("2u", "2u", "8u", "2u"), out_why="one tenth of output, 10 uA fast, second pole above 10 MHz",
            avg_w="0.5u", avg_l="1000u", avg_why="about 3 Mohm, over ten times slow rout",
            rc_w="0.5u", rc_l="5.4u", rc_why="about 2.8 kohm, zero near 40 MHz with the 1.4 pF Cc, above 1/gm2 slow",
            cc_w="31u", cc_l="31u", cc_why="about 1.4 pF Miller, three times the old one with the triple unit: less loses common-mode margin to the YP pole in slow mode",
            ca_w="16u", ca_l="16u", ca_why="0.4 pF, cancels averaging pole",
            inj=("0.25u", "6u", "1u", "16u"), inj_why="half replica quarter, same density, sets the common-mode loop gain",
            wires=False)
SHORT = ("0.385u", "4.5u", "1u", "4u")
OTA2 = dict(OTA1, wires=True, unit=SHORT, sense=SHORT, sense_why="senses VCM",
            ca_w="7u", ca_l="7u", ca_why="0.07 pF, small for common-mode margin with the small Cc",
            unit_note="Unit quarter NMOS 0.385/4.5 um: short, so the second integrator loop crosses at three clock frequencies or more; its Vgs stays within 10 mV of the 0.5/6 VCM replica at every corner.",
            inj=("0.15u", "7u", "0.25u", "4u"), inj_why="quarter current, keeps the common-mode crossover below the second pole",
            outs=10, out=("0.5u", "1u", "4u", "2u"),
            out_why="one tenth of output, 5 uA fast, short for a high second pole",
            rc_l="50u", rc_why="about 26 kohm, zero of Cc just above the crossover",
            cc_w="11u", cc_l="11u", cc_why="about 0.18 pF Miller, crossover above three clock frequencies")
BIAS = dict(unit=QUARTER, masters={
    "VBP1": ("32u", "16u", 16, "sixteen 2/16 um fingers, 20 uA in both modes. Four times the unit density's "
                                "5 uA, because the tripled first-OTA loads hang about 40 pF on VBP1 and VBP1S, "
                                "which 5 uA took 37 cycles to pull down after the supply ramp in fast mode"),
    "VBP2": ("4u", "4u", 4, "four unit PMOS quarters, 5 uA in both modes")})

if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else str(Path(__file__).parent)
    ota("ota1", OTA1).write(out)
    ota("ota2", OTA2).write(out)
    bias(BIAS).write(out)
