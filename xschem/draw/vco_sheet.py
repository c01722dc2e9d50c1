from pathlib import Path
"""Writes the vco schematics (xschem 3.4 text) from one table of devices."""
import sys

OUT = str(Path(__file__).resolve().parents[1])
PR = "sg13g2_pr"

PINS = {
    "npn13G2": {"C": (20, -30), "B": (-20, 0), "E": (20, 30), "S": (20, 0)},
    "sg13_hv_nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "sg13_hv_rf_nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "sg13_lv_nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "sg13_hv_pmos": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "sg13_lv_pmos": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "cap_cmim": {"c0": (0, -30), "c1": (0, 30)},
    "rppd": {"P": (0, -30), "M": (0, 30)},
    "rhigh": {"P": (0, -30), "M": (0, 30)},
    "capa": {"p": (0, -30), "m": (0, 30)},
}


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.slot = 0
        self.labels = 0

    def _place(self):
        x = 400 * (self.slot % 8)
        y = 300 * (self.slot // 8)
        self.slot += 1
        return x, y

    def label(self, x, y, net):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def device(self, kind, name, nets, note, **attrs):
        x, y = self._place()
        if kind in PINS:
            pins = PINS[kind]
            sym = "devices/capa.sym" if kind == "capa" else f"{PR}/{kind}.sym"
        else:
            pins = SUBCELL_PINS[kind]
            sym = f"xschem/{kind}.sym"
        text = " ".join(f"{key}={value}" for key, value in attrs.items())
        self.lines.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name} {text}}}")
        for pin, net in nets.items():
            dx, dy = pins[pin]
            self.label(x + dx, y + dy, net)
        self.lines.append(f"T {{{note}}} {x + 40} {y + 40} 0 0 0.2 0.2 {{}}")

    def ports(self, ports):
        for index, (net, kind) in enumerate(ports):
            x, y = -400, 30 * index
            sym = {"in": "ipin", "out": "opin", "io": "iopin"}[kind]
            self.lines.append(f"C {{{sym}.sym}} {x} {y} 0 0 {{name=p{index + 1} lab={net}}}")

    def text(self, note):
        x, y = self._place()
        self.lines.append(f"T {{{note}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def write(self, path):
        with open(path, "w") as handle:
            handle.write("\n".join(self.lines) + "\n")


def symbol(path, ports):
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}"]
    height = 20 * len(ports) + 20
    lines.append(f"L 4 -60 -20 60 -20 {{}}")
    lines.append(f"L 4 -60 {height - 20} 60 {height - 20} {{}}")
    lines.append(f"L 4 -60 -20 -60 {height - 20} {{}}")
    lines.append(f"L 4 60 -20 60 {height - 20} {{}}")
    for index, (net, kind) in enumerate(ports):
        y = 20 * index
        direction = {"in": "in", "out": "out", "io": "inout"}[kind]
        lines.append(f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={net} dir={direction}}}")
        lines.append(f"L 4 -80 {y} -60 {y} {{}}")
        lines.append(f"T {{{net}}} -55 {y - 6} 0 0 0.2 0.2 {{}}")
    lines.append("T {@symname} -40 -40 0 0 0.25 0.25 {}")
    lines.append("T {@name} 65 -40 0 0 0.2 0.2 {}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


SUBCELL_PINS = {}


def subcell_pins(name, ports):
    SUBCELL_PINS[name] = {net: (-80, 20 * index) for index, (net, _) in enumerate(ports)}
