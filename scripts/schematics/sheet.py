"""xschem sheets typed out from device lists"""
import sys
from pathlib import Path

HEADER = "v {xschem version=3.4.8RC file_version=1.3}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
PINS = {  # pin offsets at rotation 0
    "nmos": {"d": (20, -30), "s": (20, 30), "g": (-20, 0), "b": (20, 0)},
    "pmos": {"s": (20, -30), "d": (20, 30), "g": (-20, 0), "b": (20, 0)},
}


class Sheet:
    def __init__(self):
        self.lines = []
        self.label = 0

    def pin_label(self, x, y, net, right):
        self.label += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{self.label} lab={net}}}")

    def mos(self, kind, name, x, y, d, g, s, b, w, l, ng=1, flavour="lv"):
        model = f"sg13_{flavour}_{kind}"
        self.lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 "
                          f"{{name={name} l={l}u w={w}u ng={ng} m=1 model={model} spiceprefix=X}}")
        nets = {"d": d, "g": g, "s": s, "b": b}
        for pin, (dx, dy) in PINS[kind].items():
            self.pin_label(x + dx, y + dy, nets[pin], pin != "g")

    def text(self, x, y, words):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def ports(self, names, x=-400, y=-400):
        for i, net in enumerate(names):
            self.label += 1
            self.lines.append(f"C {{iopin.sym}} {x} {y + 30 * i} 0 0 {{name=p{i + 1} lab={net}}}")

    def cap(self, name, x, y, top, bottom, w, l, m=1):
        self.lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w={w}e-6 l={l}e-6 m={m} spiceprefix=X}}")
        self.pin_label(x, y - 30, top, False)
        self.pin_label(x, y + 30, bottom, False)

    def write(self, path, script):
        self.text(-400, -500, f"typed out by scripts/schematics/{script}; edit the script, not this file")
        with open(path, "w") as handle:
            handle.write(HEADER + "\n".join(self.lines) + "\n")


def symbol(path, ports):
    left = ports[: (len(ports) + 1) // 2]
    right = ports[len(left):]
    height = 20 * max(len(left), len(right)) + 20
    out = [
        "v {xschem version=3.4.8RC file_version=1.3}",
        "G {}",
        'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
        "V {}", "S {}", "E {}",
        f"L 4 -80 -10 80 -10 {{}}", f"L 4 -80 {height} 80 {height} {{}}",
        f"L 4 -80 -10 -80 {height} {{}}", f"L 4 80 -10 80 {height} {{}}",
    ]
    for i, net in enumerate(left):
        y = 20 * i + 10
        out.append(f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={net} dir=inout}}")
        out.append(f"L 4 -100 {y} -80 {y} {{}}")
        out.append(f"T {{{net}}} -75 {y - 6} 0 0 0.12 0.12 {{}}")
    for i, net in enumerate(right):
        y = 20 * i + 10
        out.append(f"B 5 97.5 {y - 2.5} 102.5 {y + 2.5} {{name={net} dir=inout}}")
        out.append(f"L 4 80 {y} 100 {y} {{}}")
        out.append(f"T {{{net}}} 75 {y - 6} 0 1 0.12 0.12 {{}}")
    out.append(f"T {{@symname}} -40 {height + 5} 0 0 0.2 0.2 {{}}")
    out.append(f"T {{@name}} -40 -30 0 0 0.2 0.2 {{}}")
    with open(path, "w") as handle:
        handle.write("\n".join(out) + "\n")




def run(*cells):
    """Type out each cell into the folder given on the command line, or into cells/."""
    target = sys.argv[1] if len(sys.argv) > 1 else str(Path(__file__).resolve().parents[2] / "cells")
    for cell in cells:
        cell(target)
    print(f"wrote {', '.join(cell.__name__ for cell in cells)} to {target}")
