import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sheet import Sch, cmim_side, rhigh_len, rppd_len, um

UNIT_W, UNIT_L = "2u", "0.5u"      # HV NMOS mirror unit, 20 uA



S = Sch()
for kind, net in (("ipin", "inp"), ("ipin", "inn"), ("ipin", "p0"), ("ipin", "p1"), ("ipin", "p2"), ("ipin", "p3"),
                  ("ipin", "ib_div"), ("opin", "div_clk"), ("iopin", "VDDA"), ("iopin", "VDDD"), ("iopin", "VSS")):
    S.port(kind, net)

P = dict(i1=20, r1=750.0, e1=5, i2=10, r2=1500.0, e2=3, sh=5, rsh=3000.0, shp=3, rshp=5000.0,
         cc1=150e-15, cc2=80e-15, rbias=20e3, rdelta=2e3, ccv=100e-15, rfb=20e3, rbleed=47e3)

# BIAS
S.mos("nhv", "ib_div", "ib_div", "VSS", "bias diode: 20 uA unit of every tail", UNIT_W, UNIT_L)


def tail(node, mult, note):
    S.mos("nhv", node, "ib_div", "VSS", note, UNIT_W, UNIT_L, m=mult)


# clock-level bias: two Vbe and 0.3 V below VDDA
S.npn("VDDA", "VDDA", "vbd1", "bias diode: first Vbe below VDDA")
S.npn("vbd1", "vbd1", "vbd2", "bias diode: second Vbe")
S.res("rppd", "vbd2", "vck", "0.2 V at 100 uA: clock pairs stay out of saturation, Vce stays under 1.4 V", "1u", um(rppd_len(P["rdelta"])))
tail("vck", 5, "clock bias current 100 uA")
S.cap("vck", "VSS", "decoupling of the clock bias", um(cmim_side(1e-12)), um(cmim_side(1e-12)))


def ef(inp, out, mult, note):
    S.npn("VDDA", inp, out, note)
    tail(out, mult, f"follower sink {20 * mult} uA")


def cml_latch(tag, ck, ckb, a, b, q, r, mult):
    """CML latch, Q = A and B while ck is high. a at VDDA level, b one Vbe lower (or None)."""
    qp, qn = q
    ne, ns, nh, nt, nh2 = (f"{tag}_{x}" for x in ("e", "s", "h", "t", "h2"))
    tail(ne, mult, f"latch tail {20 * mult} uA, {0.3 * 1000:.0f} mV swing in {r:.0f} Ohm")
    S.npn(ns, ck, ne, "clock pair, level 1")
    S.npn(nh, ckb, ne, "clock pair, level 1")
    for node in (ns, nh):
        S.res("rppd", node, ne, "bleed about 20 uA keeps the idle side from floating up (Vce under 1.4 V)",
              "0.5u", um(rppd_len(P["rbleed"], 0.5)))
    if b is None:
        S.npn(nt, nt, ns, "diode: level spacer for plain data")
    else:
        nu = f"{tag}_u"
        S.npn(nt, b[0], ns, "AND input, level 2")
        S.npn(nu, b[1], ns, "AND input, level 2")
        S.npn(qp, "VDDA", nu, "cascode: holds Vce of level 2 under 1.4 V")
    S.npn(qn, a[0], nt, "data pair, level 3")
    S.npn(qp, a[1], nt, "data pair, level 3")
    S.npn(nh2, nh2, nh, "diode: level spacer for hold pair")
    S.npn(qn, qp, nh2, "hold pair")
    S.npn(qp, qn, nh2, "hold pair")
    for node in (qp, qn):
        S.res("rppd", "VDDA", node, f"load {r:.0f} Ohm: 0.3 V swing", "1u", um(rppd_len(r)))


def cml_cell(tag, ck, modin, p, imult, r, emult):
    """2/3 cell. ck = (p, n) at clock level. Returns fo (emitter level) and modout (VDDA level)."""
    q = {k: (f"{tag}_q{k}p", f"{tag}_q{k}n") for k in (1, 2, 3, 4)}
    e = {k: (f"{tag}_q{k}pe", f"{tag}_q{k}ne") for k in (2, 3, 4)}
    ckp, ckn = ck
    inv = lambda pair: (pair[1], pair[0])
    cml_latch(f"{tag}_l1", ckn, ckp, inv(q[2]), inv(e[4]), q[1], r, imult)
    cml_latch(f"{tag}_l2", ckp, ckn, q[1], None, q[2], r, imult)
    cml_latch(f"{tag}_l3", ckn, ckp, modin, e[2], q[3], r, imult)
    cml_latch(f"{tag}_l4", ckp, ckn, p, e[3], q[4], r, imult)
    for k in (2, 3, 4):
        for side in (0, 1):
            ef(q[k][side], e[k][side], emult, "level shift to level 2")
    return e[2], q[3]


def ac_clock(src, dst, c, note):
    for side in (0, 1):
        S.cap(src[side], dst[side], note, um(cmim_side(c)), um(cmim_side(c)))
        S.res("rppd", "vck", dst[side], f"bias feed {P['rbias'] / 1e3:.0f} kOhm, corner {1 / 6.28 / P['rbias'] / c / 1e6:.0f} MHz",
              "0.5u", um(rppd_len(P["rbias"], 0.5)))


def shifter(tag, inp, inn, out, mult, r):
    """1.2 V CMOS pair to VDDA-level CML."""
    ns = f"{tag}_s"
    S.mos("nhv", out[1], inp, ns, "level shifter switch", "2u", "0.45u")
    S.mos("nhv", out[0], inn, ns, "level shifter switch", "2u", "0.45u")
    tail(ns, mult, f"level shifter tail {20 * mult} uA")
    for node in out:
        S.res("rppd", "VDDA", node, f"shifter load {r:.0f} Ohm: 0.3 V swing", "1u", um(rppd_len(r)))


# CML CELLS
S.wire("inp", "30f", "wire estimate from the oscillator")
S.wire("inn", "30f", "wire estimate from the oscillator")
ac_clock(("inp", "inn"), ("ck1p", "ck1n"), P["cc1"], "input coupling, oscillator common mode 2.0 to 2.5 V")
fo1, mo1 = cml_cell("c1", ("ck1p", "ck1n"), ("c2_q3p", "c2_q3n"), ("p0hp", "p0hn"), P["i1"], P["r1"], P["e1"])
ac_clock(fo1, ("ck2p", "ck2n"), P["cc2"], "coupling to the second cell")
fo2, mo2 = cml_cell("c2", ("ck2p", "ck2n"), ("m3hp", "m3hn"), ("p1hp", "p1hn"), P["i2"], P["r2"], P["e2"])
for node in ("ck1p", "ck1n", "ck2p", "ck2n"):
    S.wire(node, "5f", "wire estimate")

# LEVEL SHIFTERS
shifter("shm", "m3p", "m3n", ("m3hp", "m3hn"), P["sh"], P["rsh"])
shifter("sh0", "r0p", "r0n", ("p0hp", "p0hn"), P["shp"], P["rshp"])
shifter("sh1", "r1p", "r1n", ("p1hp", "p1hn"), P["shp"], P["rshp"])


# CMOS
def inv(a, y, note, wn=0.5, wp=1.0):
    S.mos("nlv", y, a, "VSS", note, um(wn), "0.13u")
    S.mos("plv", y, a, "VDDD", note, um(wp), "0.13u")


def clocked(kind, ins, y, en, enb, note, wn=0.6, wp=1.0):
    """Clocked inv, nand or nor driving y while en is high."""
    tag = y + "_" + en
    mp, mn = f"{tag}_mp", f"{tag}_mn"
    S.mos("plv", mp, enb, "VDDD", note, um(wp), "0.13u")
    S.mos("nlv", mn, en, "VSS", note, um(wn), "0.13u")
    if kind == "inv":
        S.mos("plv", y, ins[0], mp, note, um(wp), "0.13u")
        S.mos("nlv", y, ins[0], mn, note, um(wn), "0.13u")
    elif kind == "nand":
        S.mos("plv", y, ins[0], mp, note, um(wp), "0.13u")
        S.mos("plv", y, ins[1], mp, note, um(wp), "0.13u")
        S.mos("nlv", y, ins[0], f"{tag}_mm", note, um(wn), "0.13u")
        S.mos("nlv", f"{tag}_mm", ins[1], mn, note, um(wn), "0.13u")
    else:
        S.mos("plv", f"{tag}_mm", ins[0], mp, note, um(wp), "0.13u")
        S.mos("plv", y, ins[1], f"{tag}_mm", note, um(wp), "0.13u")
        S.mos("nlv", y, ins[0], mn, note, um(wn), "0.13u")
        S.mos("nlv", y, ins[1], mn, note, um(wn), "0.13u")


def cmos_latch(kind, ins, x, y, en, enb):
    clocked(kind, ins, x, en, enb, "latch input gate")
    inv(x, y, "latch output", 0.5, 1.0)
    clocked("inv", (y,), x, enb, en, "keeper", 0.3, 0.5)


def cmos_cell(tag, ck, ckb, modin, p):
    x = {k: f"{tag}_x{k}" for k in (1, 2, 3, 4)}
    y = {k: f"{tag}_y{k}" for k in (1, 2, 3, 4)}
    cmos_latch("nor", (x[2], y[4]), x[1], y[1], ckb, ck)
    cmos_latch("inv", (y[1],), x[2], y[2], ck, ckb)
    cmos_latch("nand", (modin, x[2]), x[3], y[3], ckb, ck)
    cmos_latch("nand", (y[3], p), x[4], y[4], ck, ckb)
    return x, y


# CML TO CMOS
# The converter inputs are biased from a replica of their inverter through
# 20 kOhm, so the bias settles in 2 ns after power-up. Any offset here moves
# one edge of ck3 against ck2 and breaks the timing of modin into cell 2.
inv("vrep", "vrep", "replica of the converter inverter, input tied to output", 0.5, 1.0)
S.cap("vrep", "VSS", "replica decoupling", um(cmim_side(200e-15)), um(cmim_side(200e-15)))
for side, (src, dst) in enumerate(((fo2[1], "cva"), (fo2[0], "cvb"))):
    S.cap(src, dst, "converter coupling", um(cmim_side(100e-15)), um(cmim_side(100e-15)))
    S.res("rhigh", "vrep", dst, "bias feed 20 kOhm, 2 ns: settles within the first reference cycle", "0.5u", um(rhigh_len(P["rfb"])))
    inv(dst, f"{dst}1", "converter inverter, 0.3 V input swing", 1.0, 2.0)
inv("cva1", "ck3", "clock driver, cell 3", 1.0, 2.0)
inv("cvb1", "ck3b", "clock driver, cell 3", 1.0, 2.0)
inv("cva1", "cvb1", "weak cross coupling for complementary clocks", 0.3, 0.6)
inv("cvb1", "cva1", "weak cross coupling for complementary clocks", 0.3, 0.6)

# CMOS CELLS
x3, y3 = cmos_cell("c3", "ck3", "ck3b", "c4_y3", "rq2")
inv(y3[2], "ck4", "clock driver, cell 4")
inv(x3[2], "ck4b", "clock driver, cell 4")
x4, y4 = cmos_cell("c4", "ck4", "ck4b", "VDDD", "rq3")

# OUTPUT AND MODULUS REGISTER
inv(x3[3], "m3p", "modout of cell 3 to the shifter")   # buffered copies for the shifter
inv(y3[3], "m3n", "modout of cell 3 to the shifter")
inv(y3[3], "dckb", "div_clk predriver")
inv("dckb", "div_clk", "div_clk driver for 30 fF", 2.0, 4.0)
inv(y4[3], "rckb", "register clock from modout of cell 4, 6 input cycles before div_clk, clear of every sampling window")
inv("rckb", "rck", "register clock", 1.0, 2.0)
for bit, src in enumerate(("p0", "p1", "p2", "p3")):
    xm, ym, xs, ys = (f"r{bit}_{k}" for k in ("xm", "ym", "xs", "ys"))
    cmos_latch("inv", (src,), xm, ym, "rckb", "rck")
    cmos_latch("inv", (ym,), xs, ys, "rck", "rckb")
    S.wire(src, "2f", "wire estimate")
    if bit < 2:
        inv(xs, f"r{bit}p", "register output buffer")
        inv(ys, f"r{bit}n", "register output buffer")
    else:
        inv(xs, f"rq{bit}", "register output buffer")

open(sys.argv[1], "w").write(S.text())
print(len(S.devices), "devices")

with open(sys.argv[1], "a") as handle:
    handle.write('T {Drawn by xschem/draw/div.py from its device list. Edit the script and run make schematics, not this file.} -400 -300 0 0 0.4 0.4 {}\n')
