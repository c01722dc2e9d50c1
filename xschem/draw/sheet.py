"""Write xschem schematics from a device list (scratch generator)."""

PINS = {
    "npn": ("sg13g2_pr/npn13G2.sym", {"C": (20, -30), "B": (-20, 0), "E": (20, 30), "S": (20, 0)}),
    "nhv": ("sg13g2_pr/sg13_hv_nmos.sym", {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}),
    "phv": ("sg13g2_pr/sg13_hv_pmos.sym", {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)}),
    "nlv": ("sg13g2_pr/sg13_lv_nmos.sym", {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}),
    "plv": ("sg13g2_pr/sg13_lv_pmos.sym", {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)}),
    "rppd": ("sg13g2_pr/rppd.sym", {"P": (0, -30), "M": (0, 30)}),
    "rhigh": ("sg13g2_pr/rhigh.sym", {"P": (0, -30), "M": (0, 30)}),
    "cmim": ("sg13g2_pr/cap_cmim.sym", {"c0": (0, -30), "c1": (0, 30)}),
    "capa": ("capa.sym", {"p": (0, -30), "m": (0, 30)}),
}


class Sch:
    def __init__(self):
        self.devices = []
        self.ports = []
        self.counts = {}

    def port(self, kind, net):
        self.ports.append((kind, net))

    def add(self, kind, pins, note, **params):
        prefix = {"npn": "Q", "nhv": "M", "phv": "M", "nlv": "M", "plv": "M",
                  "rppd": "R", "rhigh": "R", "cmim": "C", "capa": "C"}[kind]
        self.counts[prefix] = self.counts.get(prefix, 0) + 1
        name = f"{prefix}{self.counts[prefix]}"
        self.devices.append((kind, name, pins, note, params))
        return name

    def npn(self, c, b, e, note, nx=1):
        return self.add("npn", {"C": c, "B": b, "E": e, "S": "VSS"}, note, Nx=nx)

    def mos(self, kind, d, g, s, note, w, l, m=1, bulk=None):
        if bulk is None:
            bulk = {"nhv": "VSS", "nlv": "VSS", "phv": "VDDA", "plv": "VDDD"}[kind]
        return self.add(kind, {"D": d, "G": g, "S": s, "B": bulk}, note, w=w, l=l, m=m)

    def res(self, kind, p, m, note, w, l, mult=1):
        return self.add(kind, {"P": p, "M": m}, note, w=w, l=l, m=mult)

    def cap(self, p, m, note, w, l, mult=1):
        return self.add("cmim", {"c0": p, "c1": m}, note, w=w, l=l, m=mult)

    def wire(self, p, value, note):
        return self.add("capa", {"p": p, "m": "VSS"}, note, value=value)

    def text(self):
        out = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        for index, (kind, net) in enumerate(self.ports):
            out.append(f"C {{{kind}.sym}} -400 {index * 40} 0 0 {{name=p{index + 1} lab={net}}}")
        label = 0
        columns = 10
        for index, (kind, name, pins, note, params) in enumerate(self.devices):
            x = (index % columns) * 400
            y = (index // columns) * 300
            symbol, pinmap = PINS[kind]
            if kind in ("npn",):
                attrs = f"name={name} model=npn13G2 spiceprefix=X Nx={params['Nx']}"
            elif kind in ("nhv", "phv", "nlv", "plv"):
                model = {"nhv": "sg13_hv_nmos", "phv": "sg13_hv_pmos", "nlv": "sg13_lv_nmos", "plv": "sg13_lv_pmos"}[kind]
                attrs = f"name={name} l={params['l']} w={params['w']} ng=1 m={params['m']} model={model} spiceprefix=X"
            elif kind in ("rppd", "rhigh"):
                attrs = (f"name={name} w={params['w']} l={params['l']} model={kind} body=VSS "
                         f"spiceprefix=X b=0 m={params['m']}")
            elif kind == "cmim":
                attrs = f"name={name} model=cap_cmim w={params['w']} l={params['l']} m={params['m']} spiceprefix=X"
            else:
                attrs = f"name={name} m=1 value={params['value']}"
            out.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attrs}}}")
            for pin, net in pins.items():
                px, py = pinmap[pin]
                label += 1
                flip = 1 if px > 0 else 0
                out.append(f"C {{lab_pin.sym}} {x + px} {y + py} 0 {flip} {{name=l{label} sig_type=std_logic lab={net}}}")
            out.append(f"T {{{note}}} {x - 60} {y + 50} 0 0 0.2 0.2 {{}}")
        return "\n".join(out) + "\n"


# KIT SIZES
def um(x):
    return f"{x:.3g}u"


def rppd_len(r, w=1.0):
    return (r - 70e-6 / (w * 1e-6)) * (w + 0.006) / 260


def rhigh_len(r, w=0.5):
    return (r - 1.6e-4 / (w * 1e-6)) * (w - 0.04) / 1360


def cmim_side(c):
    return (c / 1.5e-15) ** 0.5
