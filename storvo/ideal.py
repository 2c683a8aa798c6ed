"""The modulator loop as netlisted, with ideal integrators, simulated in continuous time."""

import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.linalg import expm

from storvo import bench

ROOT = Path(__file__).resolve().parents[1]
REFERENCE = 0.6         # VREFP - VREFN, also the differential full scale
COMMON_MODE = 0.5       # bias of the elements while their values are measured
SUBSTEPS = 8            # points per half cycle at which the swings are read
PROBE_FREQUENCY = 100e3
STATES = 6

# Each loop element is every instance between two nodes of the P half of an integrator.
# Instances in parallel add up, so a split or doubled element is followed.
ELEMENTS = {
    "rin1": ("integ1", "INP", "SUMN"),
    "rdac1": ("integ1", "DN", "SUMN"),
    "c1": ("integ1", "SUMN", "OUTP"),
    "r2": ("integ2", "INP", "SUMN"),
    "rdac2": ("integ2", "DP", "SUMN"),
    "rz": ("integ2", "OUTP", "ZP"),
    "cz": ("integ2", "OUTP", "ZP"),
    "c2": ("integ2", "SUMN", "ZP"),
    "rres_in": ("integ2", "OUTP", "MIDP"),
    "rres_shunt": ("integ2", "MIDP", "MIDN"),
    "rres_out": ("integ2", "MIDP", "TP"),
}
CAPACITORS = {"c1", "c2", "cz"}
CAPACITOR_MODELS = ("cap_cmim", "capbank")
AMPLIFIER_MODELS = ("ota1", "ota2", "cparasitic")
LOOP_NODES = {f"{net}{side}" for net in ("in", "sum", "out", "gate", "d", "z", "mid", "t") for side in "pn"}
SUPPLIES = {"vss": "0", "vdd": "vdd", "mode": "mode"}


# NETLIST

@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    parameters: list


def subcircuit_lines(path, name):
    """Instance lines of one .subckt in a SPICE file, continuation lines joined."""
    lines, inside = [], False
    for raw in Path(path).read_text().splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        words = line.lower().split()
        if words[0] == ".subckt":
            inside = words[1] == name.lower()
        elif words[0] == ".ends":
            inside = False
        elif inside:
            lines.append(line)
    if not lines:
        raise ValueError(f"{path}: no instances of subcircuit {name}")
    return lines


def parse_instance(line):
    words = line.split()
    positional = [word for word in words[1:] if "=" not in word]
    return Instance(words[0].lower(), [node.lower() for node in positional[:-1]], positional[-1].lower(),
                    [word for word in words[1:] if "=" in word])


def netlist_elements(folder=ROOT / "spice"):
    """The instances that make each loop element, read from the integrator netlists."""
    elements = {}
    for role, (subcircuit, first, second) in ELEMENTS.items():
        pair = {first.lower(), second.lower()}
        found = [instance for instance in map(parse_instance, subcircuit_lines(folder / f"{subcircuit}.spice", subcircuit))
                 if instance.name.startswith("x") and set(instance.nodes[:2]) == pair
                 and (instance.model in CAPACITOR_MODELS) == (role in CAPACITORS)]
        if not found:
            raise ValueError(f"{subcircuit}.spice: no instance between {first} and {second} for {role}")
        elements[role] = found
    return elements


def support_instances(folder=ROOT / "spice"):
    """Instances of the integrators that touch no loop node and are no OTA or wire load, for example
    a driver of a bank's MODE pin. The values deck copies them, so an element sees its own control."""
    found = []
    for subcircuit in sorted({subcircuit for subcircuit, _, _ in ELEMENTS.values()}):
        for instance in map(parse_instance, subcircuit_lines(folder / f"{subcircuit}.spice", subcircuit)):
            if instance.model not in AMPLIFIER_MODELS and not LOOP_NODES & set(instance.nodes):
                found.append((subcircuit, instance))
    return found


def deck_node(subcircuit, node):
    return SUPPLIES.get(node, f"{subcircuit}_{node}")


# ELEMENT VALUES AT A CORNER

def values_deck(elements, mode, header, netlist, support=()):
    """ngspice deck that prints every element instance's resistance or capacitance at the corner."""
    lines = ["* Loop element values at the corner", f'.include "{header}"', f'.include "{netlist}"', "",
             "vdd vdd 0 {vdd}", f"vmode mode 0 {{{mode}*vdd}}", ""]
    for subcircuit, instance in support:
        nodes = " ".join(deck_node(subcircuit, node) for node in instance.nodes)
        lines.append(" ".join([f"x_{subcircuit}_{instance.name}", nodes, instance.model] + instance.parameters))
    resistors, capacitors = [], []
    for role, instances in elements.items():
        for index, instance in enumerate(instances):
            tag = f"{role}_{index}"
            rest = [deck_node(ELEMENTS[role][0], node) for node in instance.nodes[2:]]
            device = " ".join(rest + [instance.model] + instance.parameters)
            if role in CAPACITORS:
                lines += [f"va_{tag} a_{tag} 0 {COMMON_MODE}",
                          f"vb_{tag} d_{tag} 0 dc {COMMON_MODE} ac 1",
                          f"rb_{tag} d_{tag} b_{tag} 1k",
                          f"x_{tag} a_{tag} b_{tag} {device}"]
                capacitors.append(tag)
            else:
                lines += [f"va_{tag} a_{tag} 0 {COMMON_MODE + 0.05}",
                          f"vb_{tag} b_{tag} 0 {COMMON_MODE - 0.05}",
                          f"x_{tag} a_{tag} b_{tag} {device}"]
                resistors.append(tag)

    lines += ["", ".control", "op"]
    lines += [f"let value_{tag} = 0.1/i(vb_{tag})" for tag in resistors]
    lines += [f"print value_{tag}" for tag in resistors]
    lines += [f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}"]
    lines += [f"let value_{tag} = real(abs(imag(i(va_{tag})/(v(b_{tag})-v(a_{tag}))))/(2*pi*frequency))"
              for tag in capacitors]
    lines += [f"print value_{tag}" for tag in capacitors]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_values(text, elements):
    """Element values from the deck's log: resistors in parallel, capacitors summed."""
    printed = {}
    for name, number in re.findall(r"^value_(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE):
        printed[name] = float(number)
    values = {}
    for role, instances in elements.items():
        parts = []
        for index in range(len(instances)):
            tag = f"{role}_{index}"
            if tag not in printed or not np.isfinite(printed[tag]) or printed[tag] <= 0:
                raise ValueError(f"element values: no valid value for {tag} in the log")
            parts.append(printed[tag])
        values[role] = sum(parts) if role in CAPACITORS else 1 / sum(1 / part for part in parts)
    return values


def measure_values(folder, mode, header, netlist, elements=None):
    elements = elements or netlist_elements()
    deck = values_deck(elements, mode, header, netlist, support_instances())
    log = bench.run_deck(folder, f"loop_values_mode{mode}", deck)
    return parse_values(log, elements)


# LOOP

@dataclass
class Loop:
    period: float
    rin1: float
    rdac1: float
    r2: float
    rdac2: float
    rz: float
    rres: float
    c1: float
    c2: float
    cz: float = 0.0

    @classmethod
    def from_values(cls, values, period):
        """The T-network's shunt is split by the differential virtual ground, so each side sees half."""
        arm_in, arm_out, shunt = values["rres_in"], values["rres_out"], values["rres_shunt"] / 2
        rres = arm_in + arm_out + arm_in * arm_out / shunt
        return cls(period, values["rin1"], values["rdac1"], values["r2"], values["rdac2"], values["rz"], rres,
                   values["c1"], values["c2"], values.get("cz", 0.0))

    def loop_matrix(self):
        """State matrix of (v1, vc2) with the input and DAC at zero: the resonator. Cz is left out,
        because its pole lies far above the clock and it does not move the resonance."""
        return replace(self, cz=0.0).matrix(0.0)[:2, :2]

    def matrix(self, omega):
        """d/dt of (v1, vc2, sin, cos, dac, vz), where the input is sin times its amplitude in volts.

        v1 is the first integrator's differential output, vc2 the voltage on C2 and vz that on Rz
        with its lead capacitor Cz. Both carry the current i = v1 / R2 + dac / Rdac2, and
        Cz dvz/dt = i - vz / Rz. The second integrator's output is v2 = -vc2 - vz, which feeds the
        resonator. Without Cz, vz = Rz i.
        """
        v2 = self.output()
        m = np.zeros((STATES, STATES))
        m[0] = v2 / (self.rres * self.c1)
        m[0, 4] += 1 / (self.rdac1 * self.c1)
        m[1, 0] = 1 / (self.r2 * self.c2)
        m[1, 4] = 1 / (self.rdac2 * self.c2)
        m[2, 3] = omega
        m[3, 2] = -omega
        if self.cz > 0:
            m[5, 0] = 1 / (self.r2 * self.cz)
            m[5, 4] = 1 / (self.rdac2 * self.cz)
            m[5, 5] = -1 / (self.rz * self.cz)
        return m

    def input_column(self):
        """Column that the input's amplitude in volts multiplies, into the sin state."""
        column = np.zeros(STATES)
        column[0] = -1 / (self.rin1 * self.c1)
        return column

    def output(self):
        if self.cz > 0:
            return np.array([0.0, -1.0, 0.0, 0.0, 0.0, -1.0])
        return np.array([-self.rz / self.r2, -1.0, 0.0, 0.0, -self.rz / self.rdac2, 0.0])


def ntf_zeros(loop):
    """Frequencies in Hz of the NTF zeros, the loop filter's poles sampled at the clock."""
    poles = np.exp(np.linalg.eigvals(loop.loop_matrix()) * loop.period)
    return np.sort(np.abs(np.angle(poles))) / (2 * np.pi * loop.period)


@dataclass
class Run:
    decisions: np.ndarray   # +1 or -1 for each cycle, the comparator's sample at its rising edge
    v1_peak: float          # largest differential swing over the window, V
    v2_peak: float
    v2_samples: np.ndarray  # second integrator at each rising edge


def simulate(loop, cycles, amplitude=0.0, frequency=0.0, window=None, dac=None, initial=-1.0, skew=0.0):
    """Runs the loop for `cycles` clock cycles from rest, the first rising edge at t = 0.

    The input is amplitude * sin(2 pi frequency t), differential in volts. The decision taken at
    edge k drives the DAC from half a cycle after it to half a cycle after the next edge. With dac
    given (one value per cycle, scaled by REFERENCE) the loop is open and the quantizer unused.
    window = (first, last) cycles, counted from 1, over which the peaks are taken.
    skew delays each rising DAC step by that many seconds against the falling ones (negative: the
    falling steps come later). It enters as the charge of the late step, an impulse on the
    states, which is exact to first order in skew over the period.
    """
    first, last = window or (1, cycles)
    omega = 2 * np.pi * frequency
    m = loop.matrix(omega)
    m[:, 2] += amplitude * loop.input_column()
    step = expm(m * loop.period / (2 * SUBSTEPS))
    powers = [np.eye(STATES)]
    for _ in range(SUBSTEPS):
        powers.append(step @ powers[-1])
    advance = np.stack(powers[1:])        # the state after 1 to SUBSTEPS sub-steps
    output = loop.output()

    state = np.array([0.0, 0.0, 0.0, 1.0, initial * REFERENCE, 0.0])
    decisions = np.zeros(cycles)
    samples = np.zeros(cycles)
    v1_peak = v2_peak = 0.0
    for k in range(cycles):
        samples[k] = output @ state
        decisions[k] = (1.0 if samples[k] > 0 else -1.0) if dac is None else dac[k]
        for half in range(2):
            if half:
                if skew:
                    step = decisions[k] * REFERENCE - state[4]
                    late = max(skew, 0.0) if step > 0 else max(-skew, 0.0)
                    state = state - m[:, 4] * step * late
                state[4] = decisions[k] * REFERENCE
            points = advance @ state
            if first <= k + 1 <= last:
                v1_peak = max(v1_peak, abs(state[0]), np.abs(points[:, 0]).max())
                v2_peak = max(v2_peak, abs(output @ state), np.abs(points @ output).max())
            state = points[-1]
    return Run(decisions, v1_peak, v2_peak, samples)
