"""The one writer of Storvo's typed-out xschem cells: each schematic and its symbol.

typeout.py (bias, ota1, ota2) and typeout_cmp.py (cmp, dacdrv) list each cell's devices by stage, with
their nets and the reason for each size. A Sheet places each stage as a block of devices under a title,
with a net label on every pin and the reason under each device, and writes the cell's .sch and .sym.
The devices are written in the order given, which is the order of the netlist.
"""
import textwrap
from pathlib import Path

VERSION = "v {xschem version=3.4.8RC file_version=1.3}"

# Each kind: its symbol, each pin's place on it at rotation 0 with the side its label's text goes to and
# the length of the wire that leads to the label (to clear the kit's own texts), and how far the drawing
# reaches left, right and up from the device's origin and where its reason starts below it.
INVERTER_PINS = {"VDD": (0, -40, "up", 0), "VSS": (0, 40, "down", 0), "IN": (-40, 0, "left", 0),
                 "OUT": (40, 0, "right", 0), "VBP": (-20, -40, "up", 0)}
INVERTER = dict(left=90, right=100, up=95, reason=120)
KINDS = {
    "ninv": ("ninv.sym", INVERTER_PINS, INVERTER),
    "ninvs": ("ninvs.sym", dict(INVERTER_PINS, MODE=(20, 40, "down", 0), VBPS=(20, -40, "up", 0)), INVERTER),
    "nmos": ("sg13g2_pr/sg13_lv_nmos.sym", {"D": (20, -30, "up", 0), "G": (-20, 0, "left", 0), "S": (20, 30, "down", 0),
                                            "B": (20, 0, "right", 80)}, dict(left=90, right=170, up=95, reason=100)),
    "pmos": ("sg13g2_pr/sg13_lv_pmos.sym", {"D": (20, 30, "down", 0), "G": (-20, 0, "left", 0), "S": (20, -30, "up", 0),
                                            "B": (20, 0, "right", 80)}, dict(left=90, right=170, up=95, reason=100)),
    "res": (None, {"P": (0, -30, "left", 0), "M": (0, 30, "left", 0)}, dict(left=70, right=660, up=45, reason=60)),
    "cap": (None, {"c0": (0, -30, "left", 0), "c1": (0, 30, "left", 0)}, dict(left=70, right=90, up=45, reason=60)),
    "cmim": (None, {"c0": (0, -30, "left", 0), "c1": (0, 30, "left", 0)}, dict(left=310, right=90, up=45, reason=60)),
}
# lab_pin's rotation and flip for each side its text goes to
LABEL = {"left": (0, 0), "right": (0, 1), "up": (1, 0), "down": (3, 0)}
TEXT = 0.25        # size of the reasons and notes
CHAR = 6.5         # width of one character of that size, in schematic units
LINE = 18          # and the height of one of its lines
TITLE = 0.5        # size of each stage's title
TITLE_CHAR = 13    # and the width of one of its characters
MOS_PITCH = (300, 240)   # column and row pitch of a stage of single transistors
WIRE_PITCH = (260, 160)  # and of a stage of wire loads


class Device:
    def __init__(self, kind, name, nets, attributes, why, model=None):
        self.kind, self.name, self.nets, self.why = kind, name, nets, why
        self.symbol, self.pins, self.reach = KINDS[kind]
        self.symbol = self.symbol or f"sg13g2_pr/{model}.sym"
        self.attributes = {"name": name, **attributes}

    def reason(self, width):
        """The reason for the size, wrapped to width."""
        return "\n".join(textwrap.wrap(self.why, max(12, int(width / CHAR)))) if self.why else ""

    def below(self, width):
        """How far the device and its reason reach below its origin."""
        return self.reach["reason"] + LINE * (self.reason(width).count("\n") + 1)

    def lines(self, x, y, labels, width):
        body = "\n".join(f"{key}={value}" for key, value in self.attributes.items())
        out = [f"C {{{self.symbol}}} {x} {y} 0 0 {{{body}\n}}"]
        for pin, net in self.nets.items():
            dx, dy, side, lead = self.pins[pin]
            rotation, flip = LABEL[side]
            if lead:
                out.append(f"N {x + dx} {y + dy} {x + dx + lead} {y + dy} {{lab={net}}}")
            out.append(f"C {{devices/lab_pin.sym}} {x + dx + lead} {y + dy} {rotation} {flip} "
                       f"{{name=l{next(labels)} sig_type=std_logic lab={net}}}")
        if self.why:
            out.append(f"T {{{self.reason(width)}}} {x - 60} {y + self.reach['reason']} 0 0 {TEXT} {TEXT} {{}}")
        return out


def _size(size):
    return dict(zip(("w_n", "l_n", "w_p", "l_p"), size))


def ninv(name, vdd, vss, inp, out, vbp, size, why):
    """A plain inverter unit (ninv.sym); size is (w_n, l_n, w_p, l_p)."""
    return Device("ninv", name, dict(VDD=vdd, VSS=vss, IN=inp, OUT=out, VBP=vbp), _size(size), why)


def ninvs(name, vdd, vss, mode, inp, out, vbp, vbps, size, why):
    """A switched inverter unit (ninvs.sym), three of its four quarters off when mode is low."""
    return Device("ninvs", name, dict(VDD=vdd, VSS=vss, MODE=mode, IN=inp, OUT=out, VBP=vbp, VBPS=vbps),
                  _size(size), why)


def _mos(kind, name, drain, gate, source, w, l, ng, why, body):
    attributes = dict(l=l, w=w, ng=ng, m=1, model=f"sg13_lv_{kind}", spiceprefix="X")
    return Device(kind, name, dict(D=drain, G=gate, S=source, B=body), attributes, why)


def nmos(name, drain, gate, source, w, l, ng=1, why="", body="VSS"):
    return _mos("nmos", name, drain, gate, source, w, l, ng, why, body)


def pmos(name, drain, gate, source, w, l, ng=1, why="", body="VDD"):
    return _mos("pmos", name, drain, gate, source, w, l, ng, why, body)


def res(model, name, plus, minus, body, w, l, why):
    """A kit resistor, rhigh or rppd."""
    attributes = dict(w=w, l=l, model=model, body=body, spiceprefix="X", b=0, m=1)
    return Device("res", name, dict(P=plus, M=minus), attributes, why, model)


def cap(name, top, bottom, w, l, why):
    """A MIM capacitor."""
    attributes = dict(model="cap_cmim", w=w, l=l, m=1, spiceprefix="X")
    return Device("cmim", name, dict(c0=top, c1=bottom), attributes, why, "cap_cmim")


def wire(name, net, value, why=None, ground="VSS"):
    """An estimated wire load from net to ground."""
    attributes = dict(model="cparasitic", C=value, spiceprefix="X")
    return Device("cap", name, dict(c0=net, c1=ground), attributes, why or f"wire {net}", "cap_cpara")


class Sheet:
    """One cell: its ports, its notes, and its devices by stage, each stage a block with its title."""

    def __init__(self, cell, generator, ports, right=(), notes=()):
        self.cell, self.generator, self.ports, self.right = cell, generator, list(ports), set(right)
        self.notes = [f"Typed out by {generator} with xschem/sheet.py: edit those and run {generator} again, "
                      "not this file."] + list(notes)
        self.stages = []

    def stage(self, title, devices, columns=4, rows=None, places=None, pitch=(340, 280), new_row=False):
        """A block of devices under its title, filled row by row in columns, column by column in rows, or at
        places, one (column, row) for each device. new_row starts the block below the blocks before it."""
        devices = list(devices)
        if places is None:
            if rows:
                places = [(index // rows, index % rows) for index in range(len(devices))]
            else:
                places = [(index % columns, index // columns) for index in range(len(devices))]
        self.stages.append(dict(title=title, devices=devices, places=places, pitch=pitch, new_row=new_row))

    def schematic(self):
        lines = [VERSION, "G {}", "K {}", "V {}", "S {}", "E {}"]
        notes_top = -40 - LINE * sum(note.count("\n") + 1 for note in self.notes) - 20 * len(self.notes)
        y = notes_top
        for note in self.notes:
            lines.append(f"T {{{note}}} -400 {y} 0 0 {TEXT} {TEXT} {{}}")
            y += LINE * (note.count("\n") + 1) + 20
        for index, port in enumerate(self.ports):
            lines.append(f"C {{devices/iopin.sym}} -400 {60 + 30 * index} 0 0 {{name=p{index + 1} lab={port}}}")
        labels = iter(range(1, 100000))
        left = top = band = 0
        for stage in self.stages:
            devices, places, (px, py) = stage["devices"], stage["places"], stage["pitch"]
            if stage["new_row"]:
                left, top, band = 0, top + band + 80, 0
            # the first column and row clear the frame and the title; the frame clears the last ones
            x0 = 20 + max(max(d.reach["left"] for d, (c, _) in zip(devices, places) if c < 1), 60)
            y0 = 60 + max(d.reach["up"] for d, (_, r) in zip(devices, places) if r < 1)
            width = max(max(x0 + c * px + max(d.reach["right"], px - 100) for d, (c, _) in zip(devices, places)) + 20,
                        40 + len(stage["title"]) * TITLE_CHAR)
            height = max(y0 + r * py + d.below(px - 40) for d, (_, r) in zip(devices, places)) + 20
            lines.append(f"T {{{stage['title']}}} {left + 20} {top + 10} 0 0 {TITLE} {TITLE} {{}}")
            corners = [(left, top), (left + width, top), (left + width, top + height), (left, top + height)]
            for (xa, ya), (xb, yb) in zip(corners, corners[1:] + corners[:1]):
                lines.append(f"L 4 {xa} {ya} {xb} {yb} {{dash=8}}")
            for device, (column, row) in zip(devices, places):
                lines += device.lines(round(left + x0 + column * px), round(top + y0 + row * py), labels, px - 40)
            left += width + 80
            band = max(band, height)
        return "\n".join(lines) + "\n"

    def symbol(self):
        left = [port for port in self.ports if port not in self.right]
        right = [port for port in self.ports if port in self.right]
        count = max(len(left), len(right))
        half = 10 * count + (10 if count % 2 else 20)  # keeps the pins on a 20 grid
        place = {port: (-80, -half + 20 + 20 * index) for index, port in enumerate(left)}
        place |= {port: (80, -half + 20 + 20 * index) for index, port in enumerate(right)}
        # typed_out_by is read by no tool: it says where the symbol comes from
        lines = [VERSION, "G {}", 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n'
                 f'typed_out_by="{self.generator} with xschem/sheet.py"\n}}',
                 "V {}", "S {}", "E {}", f"B 4 -60 {-half} 60 {half} {{fill=false}}"]
        # pin boxes in port order, which sets the netlist's port order
        for port in self.ports:
            x, y = place[port]
            lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir=inout}}")
        for port in self.ports:
            x, y = place[port]
            side = 1 if x > 0 else -1
            lines.append(f"L 4 {x} {y} {60 * side} {y} {{}}")
            lines.append(f"T {{{port}}} {55 * side} {y - 6} 0 {1 if side > 0 else 0} 0.2 0.2 {{}}")
        lines += [f"T {{@symname}} -30 {-half - 25} 0 0 0.25 0.25 {{}}", f"T {{@name}} -30 {half + 5} 0 0 0.25 0.25 {{}}"]
        return "\n".join(lines) + "\n"

    def write(self, folder):
        folder = Path(folder)
        (folder / f"{self.cell}.sch").write_text(self.schematic())
        (folder / f"{self.cell}.sym").write_text(self.symbol())
