"""Write xschem/bgr.sch from the device list below."""
import sys
from pathlib import Path

OUT = sys.argv[1] if len(sys.argv) > 1 else str(Path(__file__).resolve().parents[1] / "bgr.sch")
PR = "sg13g2_pr"

PORTS = [("ipin", "en")] + [("opin", p) for p in
         "vbg vcm vt_lo vt_mid vt_hi ib_pfd ib_opa ib_vco ib_var ib_div ib_buf".split()] \
        + [("iopin", "VDDA"), ("iopin", "VSS")]

# core resistor lengths (rppd, w = 1 um)
R1_L = "7.52u"
R2_L = "57.9u"
RB_L = "14.2u"
RN_L = "11.8u"
RS_L = "57.8u"  # unit source degeneration, 15 kOhm for 0.15 V at 10 uA

# ladder lengths for 0.05 V steps of 160 uA, taps at 0.9 / 1.2 / 1.5 / 1.55 / 2.2 V
LADDER = [("vt_hi", "vt_mid", "15.539u", 1, "13 steps, 1.55 to 2.2 V"),
          ("vt_mid", "vcm", "4.594u", 4, "1 step as 4 in parallel, 1.5 to 1.55 V"),
          ("vcm", "vbg", "7.026u", 1, "6 steps, 1.2 to 1.5 V"),
          ("vbg", "vt_lo", "7.026u", 1, "6 steps, 0.9 to 1.2 V"),
          ("vt_lo", "VSS", "21.621u", 1, "18 steps, 0 to 0.9 V")]

devices = []


def mos(kind, d, g, s, w, l, note, m=1):
    body = "VSS" if kind == "n" else "VDDA"
    devices.append(("mos", kind, dict(d=d, g=g, s=s, b=body), dict(w=w, l=l, m=m), note))


def res(p, m_, l, note, w="1u", m=1):
    devices.append(("res", "rppd", dict(p=p, m=m_), dict(w=w, l=l, m=m), note))


def pnp(e, area_w, area_l, m, note):
    devices.append(("pnp", "pnpMPA", dict(e=e), dict(w=area_w, l=area_l, m=m), note))


def cap(p, m_, value, note):
    devices.append(("capa", "", dict(p=p, m=m_), dict(value=value), note))


# LEVEL SHIFT
mos("n", "en_n", "en", "VSS", "2u", "0.45u", "en shift: wins over the 3 uA pull-up from 1.14 V")
mos("p", "en_n", "VSS", "VDDA", "0.3u", "10u", "en shift pull-up: 3 uA, only while enabled")
mos("p", "en_h", "en_n", "VDDA", "1u", "0.45u", "inverter to VDDA")
mos("n", "en_h", "en_n", "VSS", "0.5u", "0.45u", "inverter to VDDA")

# POWER DOWN
mos("p", "pb", "en_h", "VDDA", "1u", "0.45u", "off: mirror gates to VDDA")
mos("n", "ng", "en_n", "VSS", "1u", "0.45u", "off: NMOS gates to VSS")

# START-UP
mos("p", "kick", "en_n", "VDDA", "0.3u", "10u", "start-up pull-up: 3 uA, only while enabled")
mos("p", "sense", "pb", "s_sense", "10u", "1u", "sense copy: one unit")
res("VDDA", "s_sense", RS_L, "degeneration, one unit")
res("sense", "VSS", "233u", "Rs 120 kOhm: 1.2 V at full current", w="0.5u")
mos("n", "kick", "sense", "VSS", "1u", "1u", "sense: releases the kick near 60% of the unit current")
mos("n", "kick", "en_n", "VSS", "0.5u", "0.45u", "off: start-up held low")
mos("n", "pb", "kick", "VSS", "0.3u", "4u", "kick: about 50 uA into pb until the sense trips")

# CORE MIRROR
res("VDDA", "s1", RS_L, "degeneration: 8 units, 0.15 V", m=8)
mos("p", "d1", "pb", "s1", "10u", "1u", "8 units of 10 uA: 80 um2 against mirror offset", m=8)
mos("p", "ncg", "pc", "d1", "16u", "0.4u", "cascode, 4x W/L of the unit", m=8)
res("VDDA", "s2", RS_L, "degeneration: 8 units, 0.15 V", m=8)
mos("p", "d2", "pb", "s2", "10u", "1u", "8 units of 10 uA: 80 um2 against mirror offset", m=8)
mos("p", "pb", "pc", "d2", "16u", "0.4u", "cascode, 4x W/L of the unit", m=8)
res("pb", "pc", RB_L, "Rb 3.75 kOhm: 0.3 V cascode bias at 80 uA")

# CORE NMOS PAIR
res("ncg", "ng", RN_L, "Rn 3.1 kOhm: 0.25 V cascode bias at 80 uA")
mos("n", "ng", "ncg", "x1", "32u", "1u", "cascode: equal Vds on the pair")
mos("n", "pc", "ncg", "x2", "32u", "1u", "cascode: equal Vds on the pair")
mos("n", "x1", "ng", "va", "64u", "4u", "pair: forces va = vb, 256 um2 for 0.6 mV offset")
mos("n", "x2", "ng", "vb", "64u", "4u", "pair: forces va = vb, 256 um2 for 0.6 mV offset")

# BANDGAP CORE
pnp("va", "2u", "5u", 1, "Q1: 10 um2, carries the 27 uA PTAT share")
pnp("vq", "2u", "5u", 8, "Q2: 8 x Q1 for 54 mV dVbe")
res("vb", "vq", R1_L, "R1 2.0 kOhm: PTAT part of the core current")
res("va", "VSS", R2_L, "R2 15 kOhm: CTAT part, R2/R1 sets zero TC")
res("vb", "VSS", R2_L, "R2 15 kOhm: CTAT part, R2/R1 sets zero TC")

# LADDER
res("VDDA", "sl", RS_L, "degeneration: 16 units", m=16)
mos("p", "dl", "pb", "sl", "10u", "1u", "16 units, 160 uA into the ladder", m=16)
mos("p", "vt_hi", "pc", "dl", "16u", "0.4u", "ladder cascode", m=16)
for top, bottom, length, count, note in LADDER:
    res(top, bottom, length, note, m=count)

# BIAS OUTPUTS
for port in "ib_pfd ib_opa ib_vco ib_var ib_div ib_buf".split():
    res("VDDA", f"s_{port}", RS_L, "degeneration: 2 units", m=2)
    mos("p", f"d_{port}", "pb", f"s_{port}", "10u", "1u", f"{port}: 2 units, 20 uA", m=2)
    mos("p", port, "pc", f"d_{port}", "16u", "0.4u", "cascode: 0.3 to 2.5 V compliance", m=2)

# WIRE ESTIMATES
cap("pb", "VDDA", "60f", "wire estimate: pb runs to every mirror")
cap("pc", "VDDA", "60f", "wire estimate: pc runs to every cascode")
cap("vbg", "VSS", "20f", "wire estimate: vbg tap")

lines = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}"]
label_count = 0


def label(x, y, net):
    global label_count
    label_count += 1
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{label_count} sig_type=std_logic lab={net}}}")


for index, (kind, net) in enumerate(PORTS):
    lines.append(f"C {{{kind}.sym}} -400 {index * 40} 0 0 {{name=p{index + 1} lab={net}}}")

counts = {"M": 0, "R": 0, "Q": 0, "C": 0}
for index, (kind, model, pins, size, note) in enumerate(devices):
    x = (index % 8) * 260
    y = (index // 8) * 200
    if kind == "mos":
        counts["M"] += 1
        name = f"M{counts['M']}"
        model_name = "sg13_hv_nmos" if model == "n" else "sg13_hv_pmos"
        lines.append(f"C {{{PR}/{model_name}.sym}} {x} {y} 0 0 {{name={name} l={size['l']} w={size['w']} "
                     f"ng=1 m={size['m']} model={model_name} spiceprefix=X}}")
        dy = -30 if model == "n" else 30
        label(x + 20, y + dy, pins["d"])
        label(x + 20, y - dy, pins["s"])
        label(x - 20, y, pins["g"])
        label(x + 20, y, pins["b"])
    elif kind == "res":
        counts["R"] += 1
        name = f"R{counts['R']}"
        lines.append(f"C {{{PR}/rppd.sym}} {x} {y} 0 0 {{name={name} w={size['w']} l={size['l']} "
                     f"model=rppd body=VSS spiceprefix=X b=0 m={size['m']}}}")
        label(x, y - 30, pins["p"])
        label(x, y + 30, pins["m"])
    elif kind == "pnp":
        counts["Q"] += 1
        name = f"Q{counts['Q']}"
        lines.append(f"C {{{PR}/pnpMPA.sym}} {x} {y} 0 0 {{name={name} model=pnpMPA spiceprefix=X "
                     f"w={size['w']} l={size['l']} m={size['m']}}}")
        label(x + 20, y - 30, pins["e"])
        label(x - 20, y, "VSS")
        label(x + 20, y + 30, "VSS")
    else:
        counts["C"] += 1
        name = f"C{counts['C']}"
        lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={size['value']}}}")
        label(x, y - 30, pins["p"])
        label(x, y + 30, pins["m"])
    lines.append(f"T {{{note}}} {x - 60} {y + 45} 0 0 0.2 0.2 {{}}")

with open(OUT, "w") as handle:
    handle.write("\n".join(lines) + "\n")

with open(OUT, "a") as handle:
    handle.write('T {Drawn by xschem/draw/bgr.py from its device list. Edit the script and run make schematics, not this file.} -400 -300 0 0 0.4 0.4 {}\n')
