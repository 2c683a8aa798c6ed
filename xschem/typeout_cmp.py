#!/usr/bin/env python3
"""Type out the comparator and DAC driver schematics and symbols from their device lists."""

import sys
from pathlib import Path

PMOS = "sg13g2_pr/sg13_lv_pmos.sym"
NMOS = "sg13g2_pr/sg13_lv_nmos.sym"


def nmos(name, drain, gate, source, w, l, ng=1, reason="", body="VSS"):
    return dict(kind="n", name=name, pins=dict(D=drain, G=gate, S=source, B=body), w=w, l=l, ng=ng, reason=reason)


def pmos(name, drain, gate, source, w, l, ng=1, reason="", body="VDD"):
    return dict(kind="p", name=name, pins=dict(D=drain, G=gate, S=source, B=body), w=w, l=l, ng=ng, reason=reason)


def wire(name, net, farad, reason=""):
    return dict(kind="c", name=name, pins=dict(c0=net, c1="VSS"), c=farad, reason=reason)


# pin offsets of the kit symbols at rotation 0
OFFSETS = {
    "n": dict(D=(20, -30), G=(-20, 0), S=(20, 30), B=(20, 0)),
    "p": dict(D=(20, 30), G=(-20, 0), S=(20, -30), B=(20, 0)),
    "c": dict(c0=(0, -30), c1=(0, 30)),
}


def schematic(groups, ports, notes):
    lines = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "T {Typed out by xschem/typeout_cmp.py: edit that script and run it again, not this file.} -600 -700 0 0 0.3 0.3 {}"]
    for text, x, y in notes:
        lines.append(f"T {{{text}}} {x} {y} 0 0 0.3 0.3 {{}}")
    for i, port in enumerate(ports):
        y = -400 + 60 * i
        lines.append(f"C {{devices/iopin.sym}} -600 {y} 0 1 {{name=p{i + 1} lab={port}}}")
        lines.append(f"N -600 {y} -540 {y} {{lab={port}}}")
        lines.append(f"C {{devices/lab_pin.sym}} -540 {y} 0 1 {{name=lp{i + 1} sig_type=std_logic lab={port}}}")
    label = 0
    for column, (title, devices) in enumerate(groups):
        x0 = column * 420
        lines.append(f"T {{{title}}} {x0 - 60} -520 0 0 0.4 0.4 {{}}")
        for row, device in enumerate(devices):
            x, y = x0, -400 + row * 170
            if device["kind"] == "c":
                body = f"name={device['name']} model=cparasitic C={device['c']} spiceprefix=X"
                lines.append(f"C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 {{{body}}}")
            else:
                model = "sg13_lv_nmos" if device["kind"] == "n" else "sg13_lv_pmos"
                symbol = NMOS if device["kind"] == "n" else PMOS
                body = (f"name={device['name']}\nl={device['l']}\nw={device['w']}\nng={device['ng']}\nm=1\n"
                        f"model={model}\nspiceprefix=X\n")
                lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{body}}}")
            for pin, net in device["pins"].items():
                dx, dy = OFFSETS[device["kind"]][pin]
                label += 1
                flip = 0 if pin == "G" else 1
                lines.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 {flip} "
                             f"{{name=l{label} sig_type=std_logic lab={net}}}")
            if device["reason"]:
                lines.append(f"T {{{device['reason']}}} {x - 60} {y + 40} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def symbol(ports, label):
    count = len(ports)
    half = 20 * ((count + 1) // 2) + 20
    lines = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             f"L 4 -60 {-half} 60 {-half} {{}}", f"L 4 -60 {half} 60 {half} {{}}",
             f"L 4 -60 {-half} -60 {half} {{}}", f"L 4 60 {-half} 60 {half} {{}}"]
    left = [name for name, side in ports if side == "left"]
    right = [name for name, side in ports if side == "right"]
    place = {name: (-80, -half + 20 + 20 * i) for i, name in enumerate(left)}
    place |= {name: (80, -half + 20 + 20 * i) for i, name in enumerate(right)}

    # pin boxes in port order, which sets the netlist's port order
    for name, _ in ports:
        x, y = place[name]
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir=inout}}")

    for name in left:
        y = place[name][1]
        lines.append(f"L 4 -80 {y} -60 {y} {{}}")
        lines.append(f"T {{{name}}} -55 {y - 5} 0 0 0.15 0.15 {{}}")
    for name in right:
        y = place[name][1]
        lines.append(f"L 4 60 {y} 80 {y} {{}}")
        lines.append(f"T {{{name}}} 55 {y - 5} 0 1 0.15 0.15 {{}}")
    lines.append(f"T {{{label}}} -20 {-half - 25} 0 0 0.2 0.2 {{}}")
    lines.append(f"T {{@name}} -20 {half + 5} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


LMIN = "0.13u"
LIN = "6u"  # unit NMOS length, as in the OTA first stage


def cmp_cell():
    clock = [
        pmos("MCKP1", "ckb", "CLK", "VDD", "1u", LMIN, reason="first clock stage, light load on the source"),
        nmos("MCKN1", "ckb", "CLK", "VSS", "0.5u", LMIN, reason="first clock stage"),
        pmos("MCKP2", "ck", "ckb", "VDD", "4u", LMIN, ng=2, reason="drives the tail, four resets and both flip-flops"),
        nmos("MCKN2", "ck", "ckb", "VSS", "2u", LMIN, reason="drives the tail, four resets and both flip-flops"),
        wire("CW1", "ck", "6f", reason="clock spine"),
        wire("CW2", "ckb", "3f", reason="short local route"),
    ]
    strongarm = [
        nmos("MT", "tail", "ck", "VSS", "2u", LMIN, reason="tail, strong enough to pull the sources near VSS"),
        nmos("MIP", "xp", "INP", "tail", "4u", LIN, reason="unit length tracks VCM, 24 um2 for offset"),
        nmos("MIN", "xn", "INN", "tail", "4u", LIN, reason="unit length tracks VCM, 24 um2 for offset"),
        nmos("MLP", "setb", "resetb", "xp", "1u", LMIN, reason="regeneration, short for speed"),
        nmos("MLN", "resetb", "setb", "xn", "1u", LMIN, reason="regeneration, short for speed"),
        pmos("MPP", "setb", "resetb", "VDD", "1u", LMIN, reason="regeneration and restore to VDD"),
        pmos("MPN", "resetb", "setb", "VDD", "1u", LMIN, reason="regeneration and restore to VDD"),
    ]
    reset = [
        pmos("MRS", "setb", "ck", "VDD", "0.5u", LMIN, reason="output reset, settles in a few ns"),
        pmos("MRR", "resetb", "ck", "VDD", "0.5u", LMIN, reason="output reset"),
        pmos("MRP", "xp", "ck", "VDD", "0.5u", LMIN, reason="clears the pair drain, no memory"),
        pmos("MRN", "xn", "ck", "VDD", "0.5u", LMIN, reason="clears the pair drain, no memory"),
        wire("CW3", "setb", "2f", reason="short local routes"),
        wire("CW4", "resetb", "2f", reason="short local routes"),
    ]
    isolation = [
        pmos("MIS1", "set", "setb", "VDD", "0.5u", LMIN, reason="minimum, equal load on both outputs"),
        nmos("MIS2", "set", "setb", "VSS", "0.3u", LMIN, reason="minimum, equal load on both outputs"),
        pmos("MIS3", "sb", "set", "VDD", "1u", LMIN, reason="drives the latch input"),
        nmos("MIS4", "sb", "set", "VSS", "0.5u", LMIN, reason="drives the latch input"),
        pmos("MIR1", "rst", "resetb", "VDD", "0.5u", LMIN, reason="twin of MIS1"),
        nmos("MIR2", "rst", "resetb", "VSS", "0.3u", LMIN, reason="twin of MIS2"),
        pmos("MIR3", "rb", "rst", "VDD", "1u", LMIN, reason="twin of MIS3"),
        nmos("MIR4", "rb", "rst", "VSS", "0.5u", LMIN, reason="twin of MIS4"),
    ]
    latch = [
        pmos("MSP1", "lq", "sb", "VDD", "0.5u", LMIN, reason="set pull-up"),
        pmos("MSP2", "lq", "lqb", "VDD", "0.5u", LMIN, reason="hold pull-up"),
        nmos("MSN1", "lq", "sb", "sa", "1u", LMIN, reason="series pair, twice the unit"),
        nmos("MSN2", "sa", "lqb", "VSS", "1u", LMIN, reason="series pair, twice the unit"),
        pmos("MQP1", "lqb", "rb", "VDD", "0.5u", LMIN, reason="reset pull-up"),
        pmos("MQP2", "lqb", "lq", "VDD", "0.7u", LMIN, reason="hold pull-up, wider to tip the latch at power-up"),
        nmos("MQN1", "lqb", "rb", "ra", "1u", LMIN, reason="series pair, twice the unit"),
        nmos("MQN2", "ra", "lq", "VSS", "1u", LMIN, reason="series pair, twice the unit"),
    ]
    # One flip-flop per latch output, so that Q and QB come out of twin paths after the same edge.
    # With Q alone retimed, it rose up to 77 ps sooner than it fell, and the loop made a second harmonic.
    def gated_latch(stage, data, node, out, open_n, open_p, tag):
        """One transmission-gate latch, open while open_n is high, with a keeper clocked the other way."""
        letter = stage[0].upper()
        phase = "high" if open_n == "ck" else "low"
        other = "low" if phase == "high" else "high"
        keep_p, keep_n = f"{stage[0]}fp{tag}", f"{stage[0]}fn{tag}"
        return [
            nmos(f"M{letter}T1{tag}", data, open_n, node, "0.5u", LMIN, reason=f"{stage} gate, open while CLK is {phase}"),
            pmos(f"M{letter}T2{tag}", data, open_p, node, "0.5u", LMIN, reason=f"{stage} gate"),
            pmos(f"M{letter}I1{tag}", out, node, "VDD", "0.5u", LMIN, reason="minimum inverter"),
            nmos(f"M{letter}I2{tag}", out, node, "VSS", "0.3u", LMIN, reason="minimum inverter"),
            pmos(f"M{letter}F1{tag}", keep_p, out, "VDD", "0.3u", LMIN, reason="weak keeper"),
            pmos(f"M{letter}F2{tag}", node, open_n, keep_p, "0.3u", LMIN, reason=f"keeper on while CLK is {other}"),
            nmos(f"M{letter}F3{tag}", node, open_p, keep_n, "0.3u", LMIN, reason=f"keeper on while CLK is {other}"),
            nmos(f"M{letter}F4{tag}", keep_n, out, "VSS", "0.3u", LMIN, reason="weak keeper"),
        ]

    def flip_flop(data, tag):
        master = gated_latch("master", data, f"m1{tag}", f"m2{tag}", "ck", "ckb", tag)
        slave = gated_latch("slave", f"m2{tag}", f"s1{tag}", f"s2{tag}", "ckb", "ck", tag)
        return master, slave

    master, slave = flip_flop("lq", "")
    master_b, slave_b = flip_flop("lqb", "b")
    output = [
        pmos("MOQ1", "Q", "s1", "VDD", "2u", LMIN, reason="drives the DAC driver's D input and the route"),
        nmos("MOQ2", "Q", "s1", "VSS", "1u", LMIN, reason="drives the DAC driver's D input and the route"),
        pmos("MOB1", "QB", "s1b", "VDD", "2u", LMIN, reason="twin of MOQ1 on the second flip-flop"),
        nmos("MOB2", "QB", "s1b", "VSS", "1u", LMIN, reason="twin of MOQ2"),
        wire("CW5", "Q", "10f", reason="route to the DAC driver"),
        wire("CW6", "QB", "10f", reason="twin route to the DAC driver"),
    ]
    groups = [("CLOCK BUFFER", clock), ("STRONGARM", strongarm), ("RESET", reset), ("OUTPUT ISOLATION", isolation), ("NAND SR LATCH", latch),
              ("MASTER ON LQ", master), ("SLAVE ON LQ", slave), ("MASTER ON LQB", master_b),
              ("SLAVE ON LQB", slave_b), ("OUTPUT BUFFERS", output)]
    ports = ["VDD", "VSS", "INP", "INN", "CLK", "Q", "QB"]
    notes = [("Wire loads are estimated at 2 fF for a local net, 6 fF for the clock spine and 10 fF for the route to the DAC drivers.", -600, -680),
             ("The latch is driven through two inverters per side. Driven directly, its input capacitance follows the stored state\nand gave the StrongARM a hysteresis larger than 1 mV.", -600, -640)]
    sides = [("VDD", "left"), ("VSS", "left"), ("INP", "left"), ("INN", "left"), ("CLK", "left"), ("Q", "right"), ("QB", "right")]
    return schematic(groups, ports, notes), symbol(sides, "cmp")


def dacdrv_cell():
    # Twin chains from Q and QB, so that a rising and a falling decision pass the same edges. Four times
    # the minimum width lowered the skew's spread under mismatch.
    def chain(data, first, second, gate, tag):
        return [
            pmos(f"MBP1{tag}", first, data, "VDD", "4u", LMIN, ng=2, reason="input buffer, four times the minimum for mismatch"),
            nmos(f"MBN1{tag}", first, data, "VSS", "2u", LMIN, reason="input buffer"),
            pmos(f"MBP2{tag}", second, first, "VDD", "8u", LMIN, ng=2, reason="second stage"),
            nmos(f"MBN2{tag}", second, first, "VSS", "4u", LMIN, ng=2, reason="second stage"),
            pmos(f"MBP3{tag}", gate, second, "VDD", "8u", LMIN, ng=2, reason="drives the reference inverter's gates"),
            nmos(f"MBN3{tag}", gate, second, "VSS", "4u", LMIN, ng=2, reason="drives the reference inverter's gates"),
        ]
    buffer_p = chain("D", "pa", "pb", "dpg", "")
    buffer_n = chain("DB", "na", "nb", "dng", "B")
    bitstream = [
        pmos("MSP", "BS", "pa", "VDD", "1u", LMIN, reason="bitstream output, off the DP chain's first node"),
        nmos("MSN", "BS", "pa", "VSS", "0.5u", LMIN, reason="bitstream output"),
        pmos("MSPB", "bsd", "na", "VDD", "1u", LMIN, reason="dummy twin of MSP, equal load on na"),
        nmos("MSNB", "bsd", "na", "VSS", "0.5u", LMIN, reason="dummy twin of MSN"),
    ]
    drivers = [
        pmos("MDPP", "DP", "dpg", "VREFP", "24u", LMIN, ng=6, body="VREFP",
             reason="Vsg is only VREFP, 24 um for under 0.6 kohm at VCM 0.35 V cold"),
        nmos("MDPN", "DP", "dpg", "VREFN", "6u", LMIN, ng=2, reason="6 um for under 0.5 kohm at VCM 0.6 V cold"),
        pmos("MDNP", "DN", "dng", "VREFP", "24u", LMIN, ng=6, body="VREFP", reason="same as the DP pull-up"),
        nmos("MDNN", "DN", "dng", "VREFN", "6u", LMIN, ng=2, reason="same as the DP pull-down"),
        wire("CW1", "DP", "10f", reason="route to two DAC resistors"),
        wire("CW2", "DN", "10f", reason="route to two DAC resistors"),
    ]
    groups = [("DP CHAIN", buffer_p), ("DN CHAIN", buffer_n), ("BITSTREAM OUTPUT", bitstream),
              ("REFERENCE INVERTERS", drivers)]
    ports = ["VREFP", "VREFN", "VDD", "VSS", "D", "DB", "DP", "DN", "BS"]
    notes = [("Wire loads are estimated at 10 fF on each output, which runs to two DAC resistors.", -600, -620)]
    sides = [("VREFP", "left"), ("VREFN", "left"), ("VDD", "left"), ("VSS", "left"), ("D", "left"), ("DB", "left"),
             ("DP", "right"), ("DN", "right"), ("BS", "right")]
    return schematic(groups, ports, notes), symbol(sides, "dacdrv")


if __name__ == "__main__":
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent
    for name, maker in (("cmp", cmp_cell), ("dacdrv", dacdrv_cell)):
        sch, sym = maker()
        (out / f"{name}.sch").write_text(sch)
        (out / f"{name}.sym").write_text(sym)
