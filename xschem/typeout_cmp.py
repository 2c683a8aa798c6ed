#!/usr/bin/env python3
"""Type out the comparator and DAC driver schematics and symbols from their device lists, by the writer in sheet.py."""

import sys
from pathlib import Path

from sheet import MOS_PITCH, WIRE_PITCH, Sheet, nmos, pmos, wire

LMIN = "0.13u"
LIN = "6u"  # unit NMOS length, as in the OTA first stage
LOCAL = "2f"  # estimated load of a local net, as on setb and resetb


def local_wires(nets):
    """The estimated local-net load on each net that has no wire of its own (design review, M4)."""
    return [wire(f"CW_{net}", net, LOCAL, why="local net") for net in nets]


def cmp_cell():
    clock = [
        pmos("MCKP1", "ckb", "CLK", "VDD", "1u", LMIN, why="first clock stage, light load on the source"),
        nmos("MCKN1", "ckb", "CLK", "VSS", "0.5u", LMIN, why="first clock stage"),
        pmos("MCKP2", "ck", "ckb", "VDD", "4u", LMIN, ng=2, why="drives the tail, four resets and both flip-flops"),
        nmos("MCKN2", "ck", "ckb", "VSS", "2u", LMIN, why="drives the tail, four resets and both flip-flops"),
        wire("CW1", "ck", "6f", why="clock spine"),
        wire("CW2", "ckb", "3f", why="short local route"),
    ]
    strongarm = [
        nmos("MT", "tail", "ck", "VSS", "2u", LMIN, why="tail, strong enough to pull the sources near VSS"),
        nmos("MIP", "xp", "INP", "tail", "4u", LIN, why="unit length tracks VCM, 24 um2 for offset"),
        nmos("MIN", "xn", "INN", "tail", "4u", LIN, why="unit length tracks VCM, 24 um2 for offset"),
        nmos("MLP", "setb", "resetb", "xp", "1u", LMIN, why="regeneration, short for speed"),
        nmos("MLN", "resetb", "setb", "xn", "1u", LMIN, why="regeneration, short for speed"),
        pmos("MPP", "setb", "resetb", "VDD", "1u", LMIN, why="regeneration and restore to VDD"),
        pmos("MPN", "resetb", "setb", "VDD", "1u", LMIN, why="regeneration and restore to VDD"),
    ]
    reset = [
        pmos("MRS", "setb", "ck", "VDD", "0.5u", LMIN, why="output reset, settles in a few ns"),
        pmos("MRR", "resetb", "ck", "VDD", "0.5u", LMIN, why="output reset"),
        pmos("MRP", "xp", "ck", "VDD", "0.5u", LMIN, why="clears the pair drain, no memory"),
        pmos("MRN", "xn", "ck", "VDD", "0.5u", LMIN, why="clears the pair drain, no memory"),
        wire("CW3", "setb", "2f", why="short local routes"),
        wire("CW4", "resetb", "2f", why="short local routes"),
    ]
    isolation = [
        pmos("MIS1", "set", "setb", "VDD", "0.5u", LMIN, why="minimum, equal load on both outputs"),
        nmos("MIS2", "set", "setb", "VSS", "0.3u", LMIN, why="minimum, equal load on both outputs"),
        pmos("MIS3", "sb", "set", "VDD", "1u", LMIN, why="drives the latch input"),
        nmos("MIS4", "sb", "set", "VSS", "0.5u", LMIN, why="drives the latch input"),
        pmos("MIR1", "rst", "resetb", "VDD", "0.5u", LMIN, why="twin of MIS1"),
        nmos("MIR2", "rst", "resetb", "VSS", "0.3u", LMIN, why="twin of MIS2"),
        pmos("MIR3", "rb", "rst", "VDD", "1u", LMIN, why="twin of MIS3"),
        nmos("MIR4", "rb", "rst", "VSS", "0.5u", LMIN, why="twin of MIS4"),
    ]
    latch = [
        pmos("MSP1", "lq", "sb", "VDD", "0.5u", LMIN, why="set pull-up"),
        pmos("MSP2", "lq", "lqb", "VDD", "0.5u", LMIN, why="hold pull-up"),
        nmos("MSN1", "lq", "sb", "sa", "1u", LMIN, why="series pair, twice the unit"),
        nmos("MSN2", "sa", "lqb", "VSS", "1u", LMIN, why="series pair, twice the unit"),
        pmos("MQP1", "lqb", "rb", "VDD", "0.5u", LMIN, why="reset pull-up"),
        pmos("MQP2", "lqb", "lq", "VDD", "0.7u", LMIN, why="hold pull-up, wider to tip the latch at power-up"),
        nmos("MQN1", "lqb", "rb", "ra", "1u", LMIN, why="series pair, twice the unit"),
        nmos("MQN2", "ra", "lq", "VSS", "1u", LMIN, why="series pair, twice the unit"),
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
            nmos(f"M{letter}T1{tag}", data, open_n, node, "0.5u", LMIN, why=f"{stage} gate, open while CLK is {phase}"),
            pmos(f"M{letter}T2{tag}", data, open_p, node, "0.5u", LMIN, why=f"{stage} gate"),
            pmos(f"M{letter}I1{tag}", out, node, "VDD", "0.5u", LMIN, why="minimum inverter"),
            nmos(f"M{letter}I2{tag}", out, node, "VSS", "0.3u", LMIN, why="minimum inverter"),
            pmos(f"M{letter}F1{tag}", keep_p, out, "VDD", "0.3u", LMIN, why="weak keeper"),
            pmos(f"M{letter}F2{tag}", node, open_n, keep_p, "0.3u", LMIN, why=f"keeper on while CLK is {other}"),
            nmos(f"M{letter}F3{tag}", node, open_p, keep_n, "0.3u", LMIN, why=f"keeper on while CLK is {other}"),
            nmos(f"M{letter}F4{tag}", keep_n, out, "VSS", "0.3u", LMIN, why="weak keeper"),
        ]

    def flip_flop(data, tag):
        master = gated_latch("master", data, f"m1{tag}", f"m2{tag}", "ck", "ckb", tag)
        slave = gated_latch("slave", f"m2{tag}", f"s1{tag}", f"s2{tag}", "ckb", "ck", tag)
        return master, slave

    master, slave = flip_flop("lq", "")
    master_b, slave_b = flip_flop("lqb", "b")
    output = [
        pmos("MOQ1", "Q", "s1", "VDD", "2u", LMIN, why="drives the DAC driver's D input and the route"),
        nmos("MOQ2", "Q", "s1", "VSS", "1u", LMIN, why="drives the DAC driver's D input and the route"),
        pmos("MOB1", "QB", "s1b", "VDD", "2u", LMIN, why="twin of MOQ1 on the second flip-flop"),
        nmos("MOB2", "QB", "s1b", "VSS", "1u", LMIN, why="twin of MOQ2"),
        wire("CW5", "Q", "10f", why="route to the DAC driver"),
        wire("CW6", "QB", "10f", why="twin route to the DAC driver"),
    ]
    wires = local_wires(["tail", "xp", "xn", "set", "sb", "rst", "rb", "lq", "lqb", "sa", "ra"]
                        + [net + tag for tag in ("", "b") for net in ("m1", "m2", "mfp", "mfn", "s1", "s2", "sfp", "sfn")])
    notes = ["Wire loads are estimated at 2 fF for a local net, 6 fF for the clock spine and 10 fF for the route to the DAC drivers.\n"
             "Every net carries one, the stack and keeper nodes included.",
             "The latch is driven through two inverters per side. Driven directly, its input capacitance follows the stored state\nand gave the StrongARM a hysteresis larger than 1 mV."]
    s = Sheet("cmp", "xschem/typeout_cmp.py", ["VDD", "VSS", "INP", "INN", "CLK", "Q", "QB"], right=("Q", "QB"), notes=notes)
    s.stage("CLOCK BUFFER", clock, rows=2, pitch=MOS_PITCH)
    # drawn as the circuit stands: the cross-coupled PMOS on top, then the NMOS pair, the input pair, the tail
    s.stage("STRONGARM", strongarm, places=[(0.5, 3), (0, 2), (1, 2), (0, 1), (1, 1), (0, 0), (1, 0)], pitch=MOS_PITCH)
    s.stage("STRONGARM RESET", reset, columns=2, pitch=MOS_PITCH)
    s.stage("OUTPUT ISOLATION (set side, reset side)", isolation, rows=4, pitch=MOS_PITCH, new_row=True)
    s.stage("NAND SR LATCH (LQ side, LQB side)", latch, rows=4, pitch=MOS_PITCH)
    s.stage("FLIP-FLOP ON LQ (master, slave)", master + slave, rows=8, pitch=MOS_PITCH, new_row=True)
    s.stage("FLIP-FLOP ON LQB (master, slave)", master_b + slave_b, rows=8, pitch=MOS_PITCH)
    s.stage("OUTPUT BUFFERS", output, rows=2, pitch=MOS_PITCH)
    s.stage("WIRE LOADS (estimated, 2 fF local nets)", wires, columns=9, pitch=WIRE_PITCH, new_row=True)
    return s


def dacdrv_cell():
    # Twin chains from Q and QB, so that a rising and a falling decision pass the same edges. Four times
    # the minimum width lowered the skew's spread under mismatch.
    def chain(data, first, second, gate, tag):
        return [
            pmos(f"MBP1{tag}", first, data, "VDD", "4u", LMIN, ng=2, why="input buffer, four times the minimum for mismatch"),
            nmos(f"MBN1{tag}", first, data, "VSS", "2u", LMIN, why="input buffer"),
            pmos(f"MBP2{tag}", second, first, "VDD", "8u", LMIN, ng=2, why="second stage"),
            nmos(f"MBN2{tag}", second, first, "VSS", "4u", LMIN, ng=2, why="second stage"),
            pmos(f"MBP3{tag}", gate, second, "VDD", "8u", LMIN, ng=2, why="drives the reference inverter's gates"),
            nmos(f"MBN3{tag}", gate, second, "VSS", "4u", LMIN, ng=2, why="drives the reference inverter's gates"),
        ]
    buffer_p = chain("D", "pa", "pb", "dpg", "")
    buffer_n = chain("DB", "na", "nb", "dng", "B")
    bitstream = [
        pmos("MSP", "BS", "pa", "VDD", "1u", LMIN, why="bitstream output, off the DP chain's first node"),
        nmos("MSN", "BS", "pa", "VSS", "0.5u", LMIN, why="bitstream output"),
        pmos("MSPB", "bsd", "na", "VDD", "1u", LMIN, why="dummy twin of MSP, equal load on na"),
        nmos("MSNB", "bsd", "na", "VSS", "0.5u", LMIN, why="dummy twin of MSN"),
    ]
    drivers = [
        pmos("MDPP", "DP", "dpg", "VREFP", "24u", LMIN, ng=6, body="VREFP",
             why="Vsg is only VREFP, 24 um for under 0.6 kohm at VCM 0.35 V cold"),
        nmos("MDPN", "DP", "dpg", "VREFN", "6u", LMIN, ng=2, why="6 um for under 0.5 kohm at VCM 0.6 V cold"),
        pmos("MDNP", "DN", "dng", "VREFP", "24u", LMIN, ng=6, body="VREFP", why="same as the DP pull-up"),
        nmos("MDNN", "DN", "dng", "VREFN", "6u", LMIN, ng=2, why="same as the DP pull-down"),
        wire("CW1", "DP", "10f", why="route to two DAC resistors"),
        wire("CW2", "DN", "10f", why="route to two DAC resistors"),
    ]
    s = Sheet("dacdrv", "xschem/typeout_cmp.py", ["VREFP", "VREFN", "VDD", "VSS", "D", "DB", "DP", "DN", "BS"],
              right=("DP", "DN", "BS"),
              notes=["Wire loads are estimated at 10 fF on each output, which runs to two DAC resistors, and at 2 fF on every\n"
                     "other net, as in the comparator."])
    s.stage("DP CHAIN (three inverters from D)", buffer_p, rows=2, pitch=MOS_PITCH)
    s.stage("DN CHAIN (three inverters from DB)", buffer_n, rows=2, pitch=MOS_PITCH)
    s.stage("BITSTREAM OUTPUT", bitstream, rows=2, pitch=MOS_PITCH, new_row=True)
    s.stage("REFERENCE INVERTERS (DP, DN)", drivers, rows=2, pitch=MOS_PITCH)
    s.stage("WIRE LOADS (estimated, 2 fF local nets)", local_wires(["pa", "pb", "dpg", "na", "nb", "dng", "BS", "bsd"]),
            columns=4, pitch=WIRE_PITCH, new_row=True)
    return s


if __name__ == "__main__":
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent
    cmp_cell().write(out)
    dacdrv_cell().write(out)
