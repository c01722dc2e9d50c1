import math
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import vco_sheet as g

g.PINS["rsil"] = {"P": (0, -30), "M": (0, 30)}

P = dict(
    nx_core=4, nx_follow=2,
    tail_m=240, follow_m=40, ref_r=15e3, ref_w="2u", ref_l="1u",
    r_lc=60.0, r_cf=144.0,
    c_fix=0.857e-12,
    bit_c=100e-15, bit_w="40u", bit_ng=8, bit_r=50e3,
    var_w="32u", var_ng=16, var_cc=320e-15, var_r=8e3, var_count=5,
    ladder=[1.1, 1.45, 1.8, 2.13, 2.45], ladder_r=82.5e3,
)
if len(sys.argv) > 1:
    P.update(eval(sys.argv[1]))


def um(value):
    return f"{value * 1e6:.2f}u"


def cmim(c):
    side = math.sqrt(c / 1.5e-15) * 1e-6
    return dict(model="cap_cmim", w=um(side), l=um(side), m=1, spiceprefix="X")


def rppd(r, w=1e-6):
    l = (r - 70e-6 / w) * (w + 6e-9) / 260.0
    return dict(model="rppd", w=um(w), l=um(l), m=1, b=0, body="VSS", spiceprefix="X")


def rsil(r, w=0.5e-6):
    l = (r - 9e-6 / w) * (w + 1e-8) / 7.0
    return dict(model="rsil", w=um(w), l=um(l), m=1, b=0, body="VSS", spiceprefix="X")


def rhigh(r, w=0.5e-6):
    l = (r - 1.6e-4 / w) * (w - 0.04e-6) / 1360.0
    return dict(model="rhigh", w=um(w), l=um(l), m=1, b=0, body="VSS", spiceprefix="X")


def mos(model, w, l, ng=1, m=1, **extra):
    return dict(model=model, w=w, l=l, ng=ng, m=m, spiceprefix="X", **extra)


def npn(nx):
    return dict(model="npn13G2", Nx=nx, spiceprefix="X")


# LEVEL SHIFTER
LS_PORTS = [("in", "in"), ("out", "out"), ("outb", "out"), ("VDDA", "io"), ("VDDD", "io"), ("VSS", "io")]
s = g.Sheet()
s.ports(LS_PORTS)
s.device("sg13_lv_pmos", "M1", dict(S="VDDD", G="in", D="inb", B="VDDD"), "input inverter on VDDD", **mos("sg13_lv_pmos", "1u", "0.13u"))
s.device("sg13_lv_nmos", "M2", dict(D="inb", G="in", S="VSS", B="VSS"), "input inverter on VDDD", **mos("sg13_lv_nmos", "0.5u", "0.13u"))
s.device("sg13_hv_nmos", "M3", dict(D="xb", G="in", S="VSS", B="VSS"), "pull-down: must beat M5 at 1.14 V gate drive, ss 125 C", **mos("sg13_hv_nmos", "4u", "0.45u", 2))
s.device("sg13_hv_nmos", "M4", dict(D="x", G="inb", S="VSS", B="VSS"), "pull-down: must beat M6 at 1.14 V gate drive, ss 125 C", **mos("sg13_hv_nmos", "4u", "0.45u", 2))
s.device("sg13_hv_pmos", "M5", dict(S="VDDA", G="x", D="xb", B="VDDA"), "weak latch load, long channel", **mos("sg13_hv_pmos", "0.5u", "1u"))
s.device("sg13_hv_pmos", "M6", dict(S="VDDA", G="xb", D="x", B="VDDA"), "weak latch load, long channel", **mos("sg13_hv_pmos", "0.5u", "1u"))
s.device("sg13_hv_pmos", "M7", dict(S="VDDA", G="xb", D="out", B="VDDA"), "output inverter, drives bank switch gates", **mos("sg13_hv_pmos", "2u", "0.45u"))
s.device("sg13_hv_nmos", "M8", dict(D="out", G="xb", S="VSS", B="VSS"), "output inverter", **mos("sg13_hv_nmos", "1u", "0.45u"))
s.device("sg13_hv_pmos", "M9", dict(S="VDDA", G="x", D="outb", B="VDDA"), "complement output inverter", **mos("sg13_hv_pmos", "2u", "0.45u"))
s.device("sg13_hv_nmos", "M10", dict(D="outb", G="x", S="VSS", B="VSS"), "complement output inverter", **mos("sg13_hv_nmos", "1u", "0.45u"))
s.write(f"{g.OUT}/vco_ls.sch")
g.symbol(f"{g.OUT}/vco_ls.sym", LS_PORTS)
g.subcell_pins("vco_ls", LS_PORTS)

# VARACTOR SEGMENT
VAR_PORTS = [("p", "io"), ("n", "io"), ("vt", "in"), ("vb", "in"), ("VSS", "io")]
s = g.Sheet()
s.ports(VAR_PORTS)
cc = P["var_cc"]
s.device("cap_cmim", "C1", dict(c0="p", c1="gp"), f"coupling {cc * 1e15:.0f} fF, about 4x the varactor's top C", **cmim(cc))
s.device("cap_cmim", "C2", dict(c0="n", c1="gn"), f"coupling {cc * 1e15:.0f} fF", **cmim(cc))
s.device("sg13_hv_rf_nmos", "M1", dict(D="vt", G="gp", S="vt", B="VSS"), "varactor, channel side on vtune, 2 um fingers for Q", **mos("sg13_hv_nmos", P["var_w"], "0.45u", P["var_ng"], rfmode=1))
s.device("sg13_hv_rf_nmos", "M2", dict(D="vt", G="gn", S="vt", B="VSS"), "varactor", **mos("sg13_hv_nmos", P["var_w"], "0.45u", P["var_ng"], rfmode=1))
s.device("rhigh", "R1", dict(P="gp", M="vb"), f"gate bias {P['var_r'] / 1e3:.0f} kOhm: tank loss small, settles in a few ns", **rhigh(P["var_r"]))
s.device("rhigh", "R2", dict(P="gn", M="vb"), "gate bias", **rhigh(P["var_r"]))
s.write(f"{g.OUT}/vco_var.sch")
g.symbol(f"{g.OUT}/vco_var.sym", VAR_PORTS)
g.subcell_pins("vco_var", VAR_PORTS)

# BANK UNIT
BIT_PORTS = [("p", "io"), ("n", "io"), ("sw", "in"), ("vb", "in"), ("VSS", "io")]
s = g.Sheet()
s.ports(BIT_PORTS)
cb = P["bit_c"]
s.device("cap_cmim", "C1", dict(c0="p", c1="a"), f"unit {cb * 1e15:.0f} fF: band steps of 45 to 55 MHz, 30 % overlap at ss", **cmim(cb))
s.device("cap_cmim", "C2", dict(c0="n", c1="b"), f"unit {cb * 1e15:.0f} fF", **cmim(cb))
s.device("sg13_hv_nmos", "M1", dict(D="a", G="sw", S="b", B="VSS"), "switch: 40 um for low on-resistance against the unit capacitor", **mos("sg13_hv_nmos", P["bit_w"], "0.45u", P["bit_ng"]))
s.device("rhigh", "R1", dict(P="a", M="vb"), "keeps switch ends near 1.1 V: junctions reverse biased, no oxide stress", **rhigh(P["bit_r"]))
s.device("rhigh", "R2", dict(P="b", M="vb"), "switch end bias", **rhigh(P["bit_r"]))
s.write(f"{g.OUT}/vco_bit.sch")
g.symbol(f"{g.OUT}/vco_bit.sym", BIT_PORTS)
g.subcell_pins("vco_bit", BIT_PORTS)

# OSCILLATOR
VCO_PORTS = [("vtune", "in"), ("band0", "in"), ("band1", "in"), ("band2", "in"), ("en", "in"),
             ("ib_vco", "io"), ("ib_var", "io"), ("lp", "io"), ("ln", "io"), ("lc", "io"),
             ("divp", "out"), ("divn", "out"), ("outp", "out"), ("outn", "out"),
             ("VDDA", "io"), ("VDDD", "io"), ("VSS", "io")]
s = g.Sheet()
s.ports(VCO_PORTS)
itail = P["tail_m"] * 20e-6
ifol = P["follow_m"] * 20e-6

# core
s.device("npn13G2", "Q1", dict(C="lp", B="ln", E="tail", S="VSS"), f"core: bases DC-coupled, so Vce stays near one Vbe", **npn(P["nx_core"]))
s.device("npn13G2", "Q2", dict(C="ln", B="lp", E="tail", S="VSS"), f"core, Nx={P['nx_core']} for {itail * 1e3:.1f} mA switched", **npn(P["nx_core"]))
# The reference leg is degenerated with rsil (+3100 ppm/K) and every copy with rppd (+170 ppm/K),
# so the copies rise with temperature and the swing at the hot, slow corner gains margin.
vref = 20e-6 * P["ref_r"]
s.device("sg13_hv_nmos", "M1", dict(D="tail", G="nb", S="st", B="VSS"), f"tail {itail * 1e3:.1f} mA at 27 C, takes the supply above the pair", **mos("sg13_hv_nmos", P["ref_w"], P["ref_l"], 1, P["tail_m"]))
s.device("rppd", "R4", dict(P="st", M="VSS"), f"tail degeneration {P['ref_r'] * 20e-6 / itail:.1f} Ohm, {vref:.2f} V like the reference", **rppd(P["ref_r"] * 20e-6 / itail, 10e-6))
s.device("sg13_hv_nmos", "M2", dict(D="ib_vco", G="ib_vco", S="sr", B="VSS"), "bias diode for the 20 uA from bgr", **mos("sg13_hv_nmos", P["ref_w"], P["ref_l"]))
s.device("rsil", "R5", dict(P="sr", M="VSS"), f"reference {P['ref_r'] / 1e3:.0f} kOhm rsil, {vref:.2f} V: copies about +0.25 %/K, folded in layout", **rsil(P["ref_r"]))
s.device("rppd", "R1", dict(P="ib_vco", M="nb"), "bias filter 20 kOhm", **rppd(20e3))
s.device("cap_cmim", "C1", dict(c0="nb", c1="VSS"), "bias filter 2 pF", **cmim(2e-12))
s.device("sg13_hv_nmos", "M3", dict(D="ib_vco", G="enb", S="VSS", B="VSS"), "disable", **mos("sg13_hv_nmos", "2u", "0.45u"))
s.device("sg13_hv_nmos", "M4", dict(D="nb", G="enb", S="VSS", B="VSS"), "disable", **mos("sg13_hv_nmos", "2u", "0.45u"))
s.device("rppd", "R2", dict(P="VDDA", M="lc"), f"centre-tap feed {P['r_lc']:.0f} Ohm, sets the output common mode", **rppd(P["r_lc"], 10e-6))
s.device("cap_cmim", "C2", dict(c0="lc", c1="VSS"), "centre-tap decoupling", **cmim(1.35e-12))
s.device("cap_cmim", "C3", dict(c0="lp", c1="ln"), f"fixed tank {P['c_fix'] * 1e12:.2f} pF differential, centres the bands on 3.2 GHz", **cmim(P["c_fix"]))

# followers
s.device("rppd", "R3", dict(P="VDDA", M="vcf"), f"follower collectors {P['r_cf']:.0f} Ohm below VDDA: keeps their Vce under 1.3 V at ff", **rppd(P["r_cf"], 10e-6))
s.device("cap_cmim", "C4", dict(c0="vcf", c1="VSS"), "follower collector decoupling", **cmim(1.35e-12))
for index, (out, base) in enumerate([("divp", "lp"), ("divn", "ln"), ("outp", "lp"), ("outn", "ln")]):
    s.device("npn13G2", f"Q{3 + index}", dict(C="vcf", B=base, E=out, S="VSS"), "emitter follower", **npn(P["nx_follow"]))
    s.device("sg13_hv_nmos", f"M{5 + index}", dict(D=out, G="nb", S=f"sf{index}", B="VSS"), f"follower sink {ifol * 1e3:.1f} mA at 27 C", **mos("sg13_hv_nmos", P["ref_w"], P["ref_l"], 1, P["follow_m"]))
    s.device("rppd", f"R{6 + index}", dict(P=f"sf{index}", M="VSS"), f"sink degeneration {P['ref_r'] * 20e-6 / ifol:.0f} Ohm", **rppd(P["ref_r"] * 20e-6 / ifol, 2e-6))
    s.device("capa", f"C{5 + index}", dict(p=out, m="VSS"), "wire estimate 30 fF", value="30f", m=1)
s.device("capa", "C9", dict(p="lp", m="VSS"), "wire estimate 20 fF, core to coil", value="20f", m=1)
s.device("capa", "C10", dict(p="ln", m="VSS"), "wire estimate 20 fF, core to coil", value="20f", m=1)
s.device("capa", "C11", dict(p="vtune", m="VSS"), "wire estimate 20 fF", value="20f", m=1)

# bank
bits = [("sw0", 1), ("sw1", 2), ("sw2", 4)]
count = 0
for sw, weight in bits:
    for copy in range(weight):
        count += 1
        s.device("vco_bit", f"x{count}", dict(p="lp", n="ln", sw=sw, vb="vk1", VSS="VSS"), f"bank unit of {sw}")
for index, (code, sw) in enumerate([("band0", "sw0"), ("band1", "sw1"), ("band2", "sw2"), ("en", "en_hv")]):
    complement = "enb" if code == "en" else sw + "b"
    s.device("vco_ls", f"x{20 + index}", dict(**{"in": code}, out=sw, outb=complement, VDDA="VDDA", VDDD="VDDD", VSS="VSS"), "1.2 V to VDDA level shifter")

# varactors
taps = [f"vk{index + 1}" for index in range(len(P["ladder"]))]
for index in range(P["var_count"]):
    tap = taps[min(index, len(taps) - 1)]
    s.device("vco_var", f"x{30 + index}", dict(p="lp", n="ln", vt="vtune", vb=tap, VSS="VSS"), f"varactor segment on {tap}")

# ladder
# The taps divide VDDA, so they move 5 % with the supply and not with the bias current. The top tap
# sets the worst gate-to-bulk voltage (tap plus about 0.62 V of gate swing at ff): 3.2 V at 3.465 V.
s.device("sg13_hv_nmos", "M9", dict(D="ib_var", G="ib_var", S="VSS", B="VSS"), "sink for ib_var, kept as the bgr's load", **mos("sg13_hv_nmos", P["ref_w"], P["ref_l"]))
s.device("sg13_hv_nmos", "M13", dict(D="ib_var", G="enb", S="VSS", B="VSS"), "disable", **mos("sg13_hv_nmos", "2u", "0.45u"))
s.device("sg13_hv_pmos", "M12", dict(S="VDDA", G="enb", D="vtop", B="VDDA"), "ladder switch, 1 kOhm on: 1 % of the string", **mos("sg13_hv_pmos", "10u", "0.45u", 2))
levels = [0.0] + P["ladder"] + [3.3]
nodes = ["VSS"] + taps + ["vtop"]
for index in range(len(levels) - 1):
    r = (levels[index + 1] - levels[index]) / 3.3 * P["ladder_r"]
    note = f"ladder {r / 1e3:.2f} kOhm: {nodes[index + 1]} = {levels[index + 1]:.2f} V at 3.3 V" if index < len(taps) else f"ladder top {r / 1e3:.2f} kOhm"
    s.device("rppd", f"R{10 + index}", dict(P=nodes[index + 1], M=nodes[index]), note, **rppd(r))
    if index < len(taps):
        s.device("cap_cmim", f"C{20 + index}", dict(c0=taps[index], c1="VSS"), "tap decoupling", **cmim(0.5e-12))
s.write(f"{g.OUT}/vco.sch")
g.symbol(f"{g.OUT}/vco.sym", VCO_PORTS)
print("written")

with open(f"{g.OUT}/vco.sch", "a") as handle:
    handle.write('T {Drawn by xschem/draw/vco.py from its device list. Edit the script and run make schematics, not this file.} -400 -300 0 0 0.4 0.4 {}\n')

with open(f"{g.OUT}/vco_bit.sch", "a") as handle:
    handle.write('T {Drawn by xschem/draw/vco.py from its device list. Edit the script and run make schematics, not this file.} -400 -300 0 0 0.4 0.4 {}\n')

with open(f"{g.OUT}/vco_ls.sch", "a") as handle:
    handle.write('T {Drawn by xschem/draw/vco.py from its device list. Edit the script and run make schematics, not this file.} -400 -300 0 0 0.4 0.4 {}\n')

with open(f"{g.OUT}/vco_var.sch", "a") as handle:
    handle.write('T {Drawn by xschem/draw/vco.py from its device list. Edit the script and run make schematics, not this file.} -400 -300 0 0 0.4 0.4 {}\n')
