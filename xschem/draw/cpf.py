#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

PR = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/sg13g2_pr")
DEV = "/usr/local/share/xschem/xschem_library/devices"
OUT = sys.argv[1] if len(sys.argv) > 1 else str(Path(__file__).resolve().parents[1] / "cpf.sch")

# FILTER AND REFERENCE VALUES
C1_PF = 22.0
C2_PF = 5.7
CS_PF = 0.71
K_RATIO = 4  # integral current Icp / k
CU_PF = 0.033  # unit-current capacitor, Iu = vbg fref Cu
CREF_PF = 8 * CU_PF
SWITCH_W = 40
INT_PSW_W = 17  # sets the dynamic balance of the integral pump
INT_NSW_W = SWITCH_W // K_RATIO
TAIL_M = 80
PORTS = [("up", "i"), ("upb", "i"), ("dn", "i"), ("dnb", "i"), ("ref", "i"),
         ("icp0", "i"), ("icp1", "i"), ("icp2", "i"), ("icp3", "i"), ("icp4", "i"), ("icp5", "i"),
         ("vt_sel0", "i"), ("vt_sel1", "i"), ("vt_lo", "i"), ("vt_mid", "i"), ("vt_hi", "i"),
         ("vcm", "i"), ("vbg", "i"), ("ib_opa", "i"), ("vtune", "o"), ("vt_low", "o"), ("vt_high", "o"),
         ("VDDA", "io"), ("VDDD", "io"), ("VSS", "io")]


def pin_offsets(path):
    pins = {}
    for line in open(path):
        match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", line)
        if match:
            x1, y1, x2, y2 = map(float, match.groups()[:4])
            pins[match.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return pins


SYMBOLS = {
    "nh": ("sg13g2_pr/sg13_hv_nmos.sym", "sg13_hv_nmos"),
    "ph": ("sg13g2_pr/sg13_hv_pmos.sym", "sg13_hv_pmos"),
    "nl": ("sg13g2_pr/sg13_lv_nmos.sym", "sg13_lv_nmos"),
    "pl": ("sg13g2_pr/sg13_lv_pmos.sym", "sg13_lv_pmos"),
    "cap": ("sg13g2_pr/cap_cmim.sym", "cap_cmim"),
    "rppd": ("sg13g2_pr/rppd.sym", "rppd"),
    "rhigh": ("sg13g2_pr/rhigh.sym", "rhigh"),
    "capa": ("devices/capa.sym", None),
}
OFFSETS = {}
for key, (sym, _) in SYMBOLS.items():
    root = DEV if sym.startswith("devices/") else PR
    OFFSETS[key] = pin_offsets(os.path.join(root, os.path.basename(sym)))

devices = []


def mos(kind, name, d, g, s, w, l, m=1, b=None, note=""):
    body = b or ("VSS" if kind[0] == "n" else ("VDDD" if kind == "pl" else "VDDA"))
    devices.append((kind, name, {"D": d, "G": g, "S": s, "B": body},
                    f"w={w}u l={l}u ng=1 m={m}", note or default_note(kind, name)))


def default_note(kind, name):
    if name.startswith("TG"):
        return "switch: a few kOhm into gate loads"
    if name.startswith("LS"):
        return "level shift to VDDA"
    if name.startswith(("NP", "IP")):
        return "phase logic on VDDA"
    if name.startswith("MC"):
        return "comparator, matched to its pair"
    if kind in ("nl", "pl"):
        return "1.2 V logic, small"
    return "sized with its pair or mirror"


def nh(*args, **kw):
    mos("nh", *args, **kw)


def ph(*args, **kw):
    mos("ph", *args, **kw)


def nl(*args, **kw):
    mos("nl", *args, **kw)


def pl(*args, **kw):
    mos("pl", *args, **kw)


def cmim_side(c_pf):
    # 1.5 fF/um2 area and 0.04 fF/um edge
    side = (-0.16 + math.sqrt(0.16 ** 2 + 4 * 1.5 * c_pf * 1000)) / 3.0
    return round(side, 2)


def cap(name, p, n, c_pf, note):
    side = cmim_side(c_pf)
    devices.append(("cap", name, {"c0": p, "c1": n}, f"w={side}e-6 l={side}e-6 m=1", note))


def res(kind, name, p, n, ohms, note, w=0.5):
    sheet, trim = (260.0, 6e-3) if kind == "rppd" else (1360.0, -0.04)
    length = round(ohms / sheet * (w + trim), 2)
    devices.append((kind, name, {"P": p, "M": n}, f"w={w}e-6 l={length}e-6 m=1 b=0", note))


def wire(name, p, ff, note="wire estimate"):
    devices.append(("capa", name, {"p": p, "m": "VSS"}, f"value={ff}f m=1", note))


def inv_lv(name, a, y):
    pl(name + "p", y, a, "VDDD", 1.0, 0.13)
    nl(name + "n", y, a, "VSS", 0.5, 0.13)


def inv_hv(name, a, y, wp=2.0, wn=1.0):
    ph(name + "p", y, a, "VDDA", wp, 0.4)
    nh(name + "n", y, a, "VSS", wn, 0.45)


def nor_hv(name, a, b, y):
    ph(name + "pa", name + "_x", a, "VDDA", 4.0, 0.4)
    ph(name + "pb", y, b, name + "_x", 4.0, 0.4)
    nh(name + "na", y, a, "VSS", 1.0, 0.45)
    nh(name + "nb", y, b, "VSS", 1.0, 0.45)


def shifter(name, a, ab, o, ob):
    nh(name + "n1", ob, a, "VSS", 6.0, 0.45, note="level shift: pull-down beats the 0.6/1 pull-up at vddd 1.14 V")
    nh(name + "n2", o, ab, "VSS", 6.0, 0.45)
    ph(name + "p1", ob, o, "VDDA", 0.6, 1.0)
    ph(name + "p2", o, ob, "VDDA", 0.6, 1.0)


def tgate(name, a, b, on, off, wn=2.0, wp=4.0, note=""):
    nh(name + "n", a, on, b, wn, 0.45, note=note)
    ph(name + "p", a, off, b, wp, 0.4)


# BIAS FROM ib_opa (NB unit 4u/2u at 5 uA)
nh("MNB0", "ib_opa", "ib_opa", "VSS", 4, 2, m=4, note="ib_opa 20 uA diode, 5 uA a unit")
nh("MNB1", "pb", "ib_opa", "VSS", 4, 2, m=2, note="10 uA into PMOS bias diode")
ph("MPB0", "pb", "pb", "VDDA", 7, 1, m=2, note="PMOS bias diode, 5 uA a unit at 0.2 V overdrive")

# SWITCHED-CAPACITOR UNIT REFERENCE: 40 uA = vbg fref Cref
nh("MNSC", "sc_t", "ib_opa", "VSS", 3.2, 2, note="servo tail 4 uA")
res("rhigh", "RSA", "sc_sa", "sc_t", 30e3, "degeneration: gm 20 uS at 4 uA, so the start-up slew stays above 1 V/us")
res("rhigh", "RSB", "sc_sb", "sc_t", 30e3, "")
nh("MSA", "sc_a", "scx", "sc_sa", 4, 2)
nh("MSB", "vgp", "vbg", "sc_sb", 4, 2)
ph("MSLA", "sc_a", "sc_a", "VDDA", 2, 2)
ph("MSLB", "vgp", "sc_a", "VDDA", 2, 2)
res("rhigh", "RZSC", "vgp", "sc_z", 28e3, "servo zero at half the 4 MHz crossover")
cap("CCSC", "VDDA", "sc_z", 3.0, "servo integrator")
ph("MPREF", "scx", "vgp", "VDDA", 3, 1, m=8, note="reference 40 uA at 0.3 V overdrive")
cap("CFSC", "scx", "VSS", 6.0, "holds scx, 50 mV ripple per cycle")
nh("MSW1", "scx", "p2d", "cut", 2, 0.45, note="Cref to scx while ref is low")
nh("MSW2", "cut", "p1d", "VSS", 2, 0.45, note="Cref emptied while ref is high")
cap("CREF", "cut", "VSS", CREF_PF, "Cref = 40 uA / (vbg fref), 8 units of 33 fF")
ph("MPCOPY", "dref", "vgp", "VDDA", 3, 1, m=8, note="copy of the 40 uA reference")

# PUMP CURRENT DAC: Icp = 5 uA (16 + icp)
nh("MNDRC", "dref", "vbg", "dr_c", 16, 0.45, note="cascode at the density of MNDC, so legs and diode see the same drain voltage")
nh("MNDR", "dr_c", "dref", "dr_s", 4, 2, m=8, note="DAC reference 8 units")
nl("MSDR", "dr_s", "VDDD", "VSS", 1, 0.13, m=8, note="dummy of the leg switches")
nh("MNDF", "dsum", "dref", "df_s", 4, 2, m=16, note="fixed 16 units")
nl("MSDF", "df_s", "VDDD", "VSS", 1, 0.13, m=16)
for bit in range(6):
    nh(f"MND{bit}", "dsum", "dref", f"d{bit}_s", 4, 2, m=2 ** bit, note=f"icp{bit}: {2 ** bit} units")
    nl(f"MSD{bit}", f"d{bit}_s", f"icp{bit}", "VSS", 1, 0.13, m=2 ** bit)
nh("MNDC", "idac", "vbg", "dsum", 80, 0.45, note="cascode: legs see 0.35 to 0.45 V, near the 0.75 V of their diode")
ph("MPD", "idac", "idac", "VDDA", 4, 2, m=40, note="Icp diode, 40 units")
ph("MKP", "idac", "pre_hb", "VDDA", 2, 0.4, note="pump off in preset")
ph("MPF", "ntref", "idac", "VDDA", 4, 2, m=10, note="Icp/4 feed to the NMOS tails")
nh("MNTR", "ntref", "ntref", "VSS", 9, 2, m=TAIL_M // K_RATIO, note="tail diode at the density of the tails")
nh("MKN", "ntref", "pre_h", "VSS", 2, 0.45, note="pump off in preset")

# SWITCH DRIVERS
# Each steering pair switches where its two gates cross. NMOS gates rise fast
# and fall slowly, so they cross near VDDD and the tail keeps its headroom
# through the edge. PMOS gates fall fast and rise slowly, so they cross near 0.
# upb and dnb lag up and dn by a gate in the pfd. Such a lag widens a pair whose
# output gate follows the leading signal, so the PMOS gates are made from the
# other input through one more inversion. Every pair then widens alike and up
# and dn stay balanced. The extra stage only delays the PMOS pulses.
def driver(name, a, n_load, p_load, rise):
    pl(name + "1p", name + "_i", a, "VDDD", 4, 0.13)
    nl(name + "1n", name + "_i", a, "VSS", 2, 0.13)
    pl(name + "np", a + "_n", name + "_i", "VDDD", round(n_load * rise, 2), 0.13,
       note=f"fast rise into {n_load} um of NMOS gate")
    nl(name + "nn", a + "_n", name + "_i", "VSS", max(0.15, round(n_load / 250, 2)), 0.5,
       note="slow fall")
    pl(name + "2p", name + "_j", name + "_i", "VDDD", 2, 0.13)
    nl(name + "2n", name + "_j", name + "_i", "VSS", 1, 0.13)
    nl(name + "pn", a + "_pi", name + "_j", "VSS", round(p_load / 20, 2), 0.13,
       note=f"fast fall into {p_load} um of PMOS gate")
    pl(name + "pp", a + "_pi", name + "_j", "VDDD", max(0.15, round(p_load / 80, 2)), 0.13,
       note="slow rise")


# The integral pump needs the sharper NMOS rise to stay balanced at ss.
driver("DU", "up", INT_NSW_W, 40, 0.33)
driver("DUB", "upb", INT_NSW_W, 40, 0.33)
driver("DD", "dn", SWITCH_W, INT_PSW_W, 0.1)
driver("DDB", "dnb", SWITCH_W, INT_PSW_W, 0.1)

# PUMPS
# Each pump steers its currents between its output and vcmb, the buffered vcm.
# The opamp holds cp and cm near vcm, so the source nodes barely move when a
# switch changes over, and a long run of up or dn pulses only loads the buffer.
ph("MPPS", "sp_p", "idac", "VDDA", 4, 2, m=28, note="0.7 Icp, 1% sigma")
ph("MPPT", "sp_p", "ptrim", "VDDA", 2, 1, m=12, note="trim 0 to 0.6 Icp, set by the replica servo")
ph("MPPO", "cp", "up_pi", "sp_p", 40, 0.45, note="steering, body at VDDA: off with 1.2 V gate")
ph("MPPD", "vcmb", "upb_pi", "sp_p", 40, 0.45)
nh("MNPO", "cp", "dn_n", "sn_p", SWITCH_W, 0.45, note="steering, 40 um: wider ones load the drivers and unbalance the pump")
nh("MNPD", "vcmb", "dnb_n", "sn_p", SWITCH_W, 0.45)
nh("MNPT", "sn_p", "ntref", "VSS", 9, 2, m=TAIL_M, note="tail Icp, 0.15 V overdrive at code 63")

ph("MPIS", "sp_i", "idac", "VDDA", 4, 2, m=28 // K_RATIO, note="0.7 Icp/4")
ph("MPIT", "sp_i", "ptrim", "VDDA", 2, 1, m=12 // K_RATIO, note="trim 0 to 0.6 Icp/4, a quarter of MPPT")
ph("MPIO", "cm", "dn_pi", "sp_i", INT_PSW_W, 0.45, note="width trims the dynamic up/dn balance, 4 ps per um")
ph("MPID", "vcmb", "dnb_pi", "sp_i", INT_PSW_W, 0.45)
nh("MNIO", "cm", "up_n", "sn_i", INT_NSW_W, 0.45)
nh("MNID", "vcmb", "upb_n", "sn_i", INT_NSW_W, 0.45)
nh("MNIT", "sn_i", "ntref", "VSS", 9, 2, m=TAIL_M // K_RATIO, note="tail Icp/4")

# REPLICA: both switches on, output servoed onto vcmb through ptrim
ph("MPRS", "sp_r", "idac", "VDDA", 4, 2, m=28 // K_RATIO, note="replica of the integral pump")
ph("MPRT", "sp_r", "ptrim", "VDDA", 2, 1, m=12 // K_RATIO)
ph("MPRO", "rep", "VSS", "sp_r", INT_PSW_W, 0.45, note="on, like a steering switch in its on state")
nh("MNRO", "rep", "VDDD", "sn_r", INT_NSW_W, 0.45)
nh("MNRT", "sn_r", "ntref", "VSS", 9, 2, m=TAIL_M // K_RATIO)
cap("CREP", "rep", "VSS", 2.0, "replica node, dominant pole of the servo")
nh("MNRFT", "rf_t", "ntref", "VSS", 9, 2, m=2, note="servo tail Icp/40")
nh("MNRFA", "rf_a", "rep", "rf_t", 4, 1)
nh("MNRFB", "ptrim", "vcmb", "rf_t", 4, 1)
ph("MPRLA", "rf_a", "rf_a", "VDDA", 2, 1)
ph("MPRLB", "ptrim", "rf_a", "VDDA", 2, 1)
res("rhigh", "RZR", "ptrim", "rf_z", 7.7e3, "servo zero")
cap("CCR", "VDDA", "rf_z", 3.9, "servo integrator, crossover near 5 MHz")

# VCM BUFFER: takes the steered-off currents and resets Cs
ph("MPBT", "bt", "pb", "VDDA", 7, 1, m=4, note="tail 20 uA")
ph("MPBA", "b1", "vcm", "bt", 20, 1, b="bt", note="input pair, own well")
ph("MPBB", "ba", "vcmb", "bt", 20, 1, b="bt")
nh("MNBA", "b1", "ba", "VSS", 2, 0.5)
nh("MNBB", "ba", "ba", "VSS", 2, 0.5)
nh("MNB2", "vcmb", "b1", "VSS", 40, 0.5, note="sinks up to 0.75 Icp at code 63 on a long dn run")
ph("MPB2", "vcmb", "idac", "VDDA", 4, 2, m=40, note="sources Icp, above the 0.75 Icp of a long up run")
ph("MPB3", "vcmb", "pb", "VDDA", 7, 1, m=8, note="40 uA kept in preset, for the Cs reset and a stable second pole")
res("rppd", "RZB", "b1", "bz", 1.0e3, "nulling resistor")
cap("CCB", "bz", "vcmb", 3.0, "Miller, GBW about 16 MHz")
cap("CVCMB", "vcmb", "VSS", 4.0, "holds vcmb against the switch edges")

# LOOP FILTER
cap("C1", "cm", "vtune", C1_PF, "C1 = fref Cs / (2 pi k fz), k = 4, fz = 0.16 MHz")
cap("C2", "cp", "VSS", C2_PF, "C2 = fref Cs / (2 pi fp), fp = 2.5 MHz")
cap("CS", "cst", "VSS", CS_PF, "Cs = 1 / (fref Rsc), Rsc = 11.3 kOhm")
nh("MSC1", "cp", "p1d", "cst", 8, 0.45, note="Cs on C2 while ref is high, 0.5 ns settling")
nh("MSC2", "vcmb", "p2d", "cst", 8, 0.45, note="Cs reset to vcm while ref is low")
wire("CWT", "vtune", 100)
wire("CWP", "cp", 50)
wire("CWM", "cm", 50)
wire("CWB", "vcmb", 50)

# OPAMP: PMOS input for 0.9 to 2.2 V followers
ph("MPOT", "ot", "pb", "VDDA", 7, 1, m=8, note="tail 40 uA")
ph("MPIA", "o1", "opp", "ot", 40, 1, b="ot", note="input pair near weak inversion, own well")
ph("MPIB", "oa", "opn", "ot", 40, 1, b="ot")
nh("MNLA", "o1", "oa", "VSS", 2, 0.5)
nh("MNLB", "oa", "oa", "VSS", 2, 0.5)
nh("MNO2", "vtune", "o1", "VSS", 15, 0.5, note="second stage 150 uA, 7.5x the load")
ph("MPO2", "vtune", "pb", "VDDA", 7, 1, m=30, note="output source 150 uA, 0.2 V from the rail")
res("rppd", "RZO", "o1", "oz", 1.5e3, "nulling resistor above 1/gm2")
cap("CCO", "oz", "vtune", 3.0, "Miller, GBW about 15 MHz")

# REFERENCE PHASES
inv_lv("IRF", "ref", "refb")
shifter("LSR", "ref", "refb", "rh", "rhb")
nor_hv("NP1", "rhb", "p2d", "p1")
nor_hv("NP2", "rh", "p1d", "p2")
inv_hv("IP1A", "p1", "p1x")
inv_hv("IP1B", "p1x", "p1d", wp=4, wn=2)
inv_hv("IP2A", "p2", "p2x")
inv_hv("IP2B", "p2x", "p2d", wp=4, wn=2)

# MODE DECODE: vt_sel 0 closes the loop, 1 2 3 preset
inv_lv("IS0", "vt_sel0", "sel0b")
inv_lv("IS1", "vt_sel1", "sel1b")
pl("NLPa", "nl_x", "vt_sel0", "VDDD", 2, 0.13)
pl("NLPb", "lpd", "vt_sel1", "nl_x", 2, 0.13)
nl("NLNa", "lpd", "vt_sel0", "VSS", 0.5, 0.13)
nl("NLNb", "lpd", "vt_sel1", "VSS", 0.5, 0.13)
inv_lv("IPR", "lpd", "prd")
shifter("LS0", "vt_sel0", "sel0b", "s0h", "s0hb")
shifter("LS1", "vt_sel1", "sel1b", "s1h", "s1hb")
shifter("LSP", "prd", "lpd", "pre_h", "pre_hb")

# PRESET MUX AND FOLLOWER SWITCHES
tgate("TGL", "va", "vt_lo", "s0hb", "s0h")
tgate("TGH", "va", "vt_hi", "s0h", "s0hb")
tgate("TGM", "vpre", "vt_mid", "s1hb", "s1h")
tgate("TGV", "vpre", "va", "s1h", "s1hb")
tgate("TGA", "opn", "cm", "pre_hb", "pre_h", note="loop: minus input on cm")
tgate("TGB", "opn", "vtune", "pre_h", "pre_hb", note="preset: follower")
tgate("TGD", "opp", "cp", "pre_hb", "pre_h", note="loop: plus input on cp")
tgate("TGE", "opp", "vpre", "pre_h", "pre_hb")
tgate("TGC", "cm", "cp", "pre_h", "pre_hb", wn=4, wp=8, note="preset: C1 left plate held at cp")

# WINDOW COMPARATORS
# Both thresholds are ratios of like rppd units times vcm, which the bgr ladder
# makes from vbg (vcm = 1.25 vbg): 0.6 V = 2/5 vcm, and 3/5 of 2.5 V = vcm.
for index in range(5):
    top, bottom = ("vcmb", "vl1", "vl2", "vlref", "vl3", "VSS")[index:index + 2]
    res("rppd", f"RL{index}", top, bottom, 40e3, "0.6 V reference, 2 of 5 units of 40 kOhm" if index == 0 else "")
for index in range(5):
    top, bottom = ("vtune", "vh1", "vtd", "vh2", "vh3", "VSS")[index:index + 2]
    res("rppd", f"RH{index}", top, bottom, 50e3, "vtune 2.5 V puts vcm on vtd, 3 of 5 units of 50 kOhm" if index == 0 else "")
for tag, a, b, flag in (("L", "vtune", "vlref", "vt_low"), ("H", "vcmb", "vtd", "vt_high")):
    ph(f"MC{tag}T", f"c{tag}t", "pb", "VDDA", 7, 1, note="5 uA")
    ph(f"MC{tag}A", f"c{tag}a", a, f"c{tag}t", 4, 1, b=f"c{tag}t")
    ph(f"MC{tag}B", f"c{tag}b", b, f"c{tag}t", 4, 1, b=f"c{tag}t")
    nh(f"MC{tag}LA", f"c{tag}a", f"c{tag}b", "VSS", 2, 1)
    nh(f"MC{tag}LB", f"c{tag}b", f"c{tag}b", "VSS", 2, 1)
    nh(f"MC{tag}X", f"c{tag}x", f"c{tag}a", "VSS", 1, 0.45, note="down to the 1.2 V domain")
    pl(f"MC{tag}U", f"c{tag}x", "VSS", "VDDD", 0.15, 2, note="weak pull-up, about 1 uA")
    inv_lv(f"IC{tag}", f"c{tag}x", flag)


# WRITE
def main():
    lines = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    label = 0
    for index, (port, kind) in enumerate(PORTS):
        sym = {"i": "ipin", "o": "opin", "io": "iopin"}[kind]
        lines.append(f"C {{devices/{sym}.sym}} -400 {index * 40} 0 0 {{name=p{index} lab={port}}}")
    columns = 8
    for index, (kind, name, pins, params, note) in enumerate(devices):
        x = (index % columns) * 300
        y = (index // columns) * 220
        sym, model = SYMBOLS[kind]
        extra = f" model={model} spiceprefix=X" if model and kind in ("nh", "ph", "nl", "pl") else ""
        if kind == "cap":
            extra = " model=cap_cmim spiceprefix=X"
        if kind in ("rppd", "rhigh"):
            extra = f" model={kind} body=VSS spiceprefix=X"
        lines.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name} {params}{extra}}}")
        for pin, net in pins.items():
            px, py = OFFSETS[kind][pin]
            label += 1
            lines.append(f"C {{devices/lab_pin.sym}} {x + px:g} {y + py:g} 0 0 {{name=l{label} lab={net}}}")
        if note:
            lines.append(f"T {{{note}}} {x - 20} {y + 45} 0 0 0.15 0.15 {{}}")
    with open(OUT, "w") as handle:
        handle.write("\n".join(lines) + "\n")


main()

with open(OUT, "a") as handle:
    handle.write('T {Drawn by xschem/draw/cpf.py from its device list. Edit the script and run make schematics, not this file.} -400 -300 0 0 0.4 0.4 {}\n')
