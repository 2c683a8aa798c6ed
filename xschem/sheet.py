"""Sheets and symbols for the xschem cells that typeout.py writes."""
import sys
from pathlib import Path

HEAD = "v {xschem version=3.4.8RC file_version=1.3}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


class Sheet:
    def __init__(self, columns=6, pitch=(320, 260)):
        self.lines, self.count, self.columns, self.pitch = [], 0, columns, pitch
        self.labels = 0

    def spot(self):
        column, row = self.count % self.columns, self.count // self.columns
        self.count += 1
        return 100 + column * self.pitch[0], 100 + row * self.pitch[1]

    def label(self, x, y, net, flip=0):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def note(self, x, y, text):
        self.lines.append(f"T {{{text}}} {x} {y} 0 0 0.25 0.25 {{}}")

    def ninv(self, name, vdd, vss, inp, out, vbp, size, why):
        x, y = self.spot()
        self.lines.append(f"C {{ninv.sym}} {x} {y} 0 0 {{name={name} w_n={size[0]} l_n={size[1]} w_p={size[2]} l_p={size[3]}}}")
        self.label(x, y - 40, vdd, 1)
        self.label(x, y + 40, vss, 1)
        self.label(x - 40, y, inp)
        self.label(x + 40, y, out, 1)
        self.label(x - 20, y - 40, vbp)
        self.note(x - 60, y + 60, why)

    def ninvs(self, name, vdd, vss, mode, inp, out, vbp, vbps, size, why):
        x, y = self.spot()
        self.lines.append(f"C {{ninvs.sym}} {x} {y} 0 0 {{name={name} w_n={size[0]} l_n={size[1]} w_p={size[2]} l_p={size[3]}}}")
        self.label(x, y - 40, vdd, 1)
        self.label(x, y + 40, vss, 1)
        self.label(x + 20, y + 40, mode, 1)
        self.label(x - 40, y, inp)
        self.label(x + 40, y, out, 1)
        self.label(x - 20, y - 40, vbp)
        self.label(x + 20, y - 40, vbps, 1)
        self.note(x - 60, y + 60, why)

    def mos(self, kind, name, drain, gate, source, body, w, l, why, ng=1):
        x, y = self.spot()
        self.lines.append(f"C {{sg13g2_pr/sg13_lv_{kind}.sym}} {x} {y} 0 0 {{name={name}\nl={l}\nw={w}\nng={ng}\nm=1\n"
                          f"model=sg13_lv_{kind}\nspiceprefix=X\n}}")
        top, bottom = (drain, source) if kind == "nmos" else (source, drain)
        self.label(x + 20, y - 30, top, 1)
        self.label(x + 20, y + 30, bottom, 1)
        self.label(x - 20, y, gate)
        self.label(x + 20, y, body, 1)
        self.note(x - 60, y + 50, why)

    def res(self, model, name, plus, minus, body, w, l, why):
        x, y = self.spot()
        self.lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nw={w}\nl={l}\nmodel={model}\n"
                          f"body={body}\nspiceprefix=X\nb=0\nm=1\n}}")
        self.label(x, y - 30, plus)
        self.label(x, y + 30, minus)
        self.note(x - 60, y + 50, why)

    def cap(self, name, top, bottom, w, l, why):
        x, y = self.spot()
        self.lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name}\nmodel=cap_cmim\nw={w}\nl={l}\nm=1\nspiceprefix=X\n}}")
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)
        self.note(x - 60, y + 50, why)

    def wire(self, name, net, ground, value):
        x, y = self.spot()
        self.lines.append(f"C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 {{name={name} model=cparasitic C={value} spiceprefix=X}}")
        self.label(x, y - 30, net)
        self.label(x, y + 30, ground)
        self.note(x - 60, y + 50, f"wire {net}")

    def pins(self, names):
        x, y = -300, 100
        for index, pin in enumerate(names):
            self.lines.append(f"C {{devices/iopin.sym}} {x} {y + 30 * index} 0 0 {{name=p{index + 1} lab={pin}}}")

    def write(self, path):
        self.note(-300, -120, "Typed out by xschem/typeout.py: edit that script and run it again, not this file.")
        Path(path).write_text(HEAD + "\n".join(self.lines) + "\n")


def symbol(path, pins, template="name=x1"):
    left = pins[: (len(pins) + 1) // 2]
    right = pins[(len(pins) + 1) // 2:]
    height = 20 * max(len(left), len(right)) + 20
    lines = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}",
             f'K {{type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="{template}"\n}}', "V {}", "S {}", "E {}",
             f"B 4 -60 -20 60 {height - 20} {{}}"]
    for side, group in ((-1, left), (1, right)):
        for index, pin in enumerate(group):
            y = 20 * index
            x = 80 * side
            lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={pin} dir=inout}}")
            lines.append(f"L 4 {x} {y} {60 * side} {y} {{}}")
            anchor = -55 if side < 0 else 55
            lines.append(f"T {{{pin}}} {anchor} {y - 6} 0 {1 if side > 0 else 0} 0.2 0.2 {{}}")
    lines += ["T {@symname} -30 -40 0 0 0.25 0.25 {}", "T {@name} -30 -60 0 0 0.25 0.25 {}"]
    Path(path).write_text("\n".join(lines) + "\n")
