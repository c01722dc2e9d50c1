"""Write xschem/pfd.sch from the device list below."""
import sys
from pathlib import Path

ARGS = [a for a in sys.argv[1:] if "=" not in a]
OUT = ARGS[0] if ARGS else str(Path(__file__).resolve().parents[1] / "pfd.sch")

PR = "sg13g2_pr"
L_LOGIC = "0.13u"

items = []      # (kind, dict)
counter = {"M": 0, "C": 0}


def mos(kind, d, g, s, w, l=L_LOGIC, note="", ng=1):
    counter["M"] += 1
    name = f"M{counter['M']}"
    bulk = "VSS" if kind == "n" else "VDDD"
    items.append(("mos", dict(kind=kind, name=name, d=d, g=g, s=s, b=bulk,
                              w=w, l=l, ng=ng, note=note)))


def inv(a, y, wn=0.3, wp=0.6, note="inverter"):
    mos("n", y, a, "VSS", f"{wn}u", note=note)
    mos("p", y, a, "VDDD", f"{wp}u", note=note)


def nand(inputs, y, wn, wp, note, wp_list=None):
    # first input at the output end of the stack
    node = y
    for k, a in enumerate(inputs):
        below = "VSS" if k == len(inputs) - 1 else f"{y}_s{k + 1}"
        mos("n", node, a, below, f"{wn}u", note=note)
        node = below
    for k, a in enumerate(inputs):
        mos("p", y, a, "VDDD", f"{wp_list[k] if wp_list else wp}u", note=note)


def nor(inputs, y, wn, wp, note):
    node = y
    for k, a in enumerate(inputs):
        above = "VDDD" if k == len(inputs) - 1 else f"{y}_s{k + 1}"
        mos("p", node, a, above, f"{wp}u", note=note)
        node = above
    for a in inputs:
        mos("n", y, a, "VSS", f"{wn}u", note=note)


def tgate(a, y, wn, wp, note):
    mos("n", y, "VDDD", a, f"{wn}u", note=note)
    mos("p", y, "VSS", a, f"{wp}u", note=note)


def cap_mim(p, m, w, l, note):
    counter["C"] += 1
    items.append(("mim", dict(name=f"C{counter['C']}", p=p, m=m, w=w, l=l, note=note)))


def cap_wire(p, value, note):
    counter["C"] += 1
    items.append(("wire", dict(name=f"C{counter['C']}", p=p, value=value, note=note)))


# ---------------------------------------------------------------- circuit
P = dict(
    w_in_n=1.2, w_in_p=2.4,        # input inverters
    w_s_n=1.6, w_s_p=1.6,          # set NAND2
    w_l_n=1.0, w_l_p=1.0,          # latch NAND2
    w_o_n=4.0, w_o_p=1.6, w_o_pr=5.0,   # NAND3 driving the output stage
    w_sp_n=1.6, w_sp_p=3.2,        # phase splitter
    w_nor_n=1.5, w_nor_p=4.0,      # NOR2 driver of up and dn
    w_nand_n=2.5, w_nand_p=3.5,    # NAND2 driver of upb and dnb
    w_r_n=3.0, w_r_p=1.5,          # ramp stack and precharge
    w_t_n=0.15, l_t_n=0.5, w_t_p=2.0,  # trip inverter
    w_k=0.5, l_k=1.0,              # ramp keeper
    cx=1.0,                        # MIM side of the reset ramp, um
    w_src_r=8.0,                   # reset sink, 4x mirror
    w_rs_n=1.5, w_rs_p=3.0,        # trip squarer and reset splitter
    w_rh_n=2.0, w_rh_p=4.0,        # true reset leg
    w_rb_n=2.5, w_rb_p=5.0,        # latch reset buffer
    w_src_w=2.0,                   # wide ramp sources, 1x mirror
    cw=4.3,                        # MIM side of the wide ramps, um
)


def build(p):
    # BIAS
    mos("n", "ib_pfd", "ib_pfd", "VSS", "2u", l="1u",
        note="bias diode: 20 uA at about 0.2 V overdrive")
    mos("n", "vbp", "ib_pfd", "VSS", "2u", l="1u",
        note="mirror 1:1 into the PMOS diode")
    mos("p", "vbp", "vbp", "VDDD", "2u", l="1u",
        note="PMOS diode: 20 uA, reference of every ramp source")
    cap_mim("vbp", "VDDD", "10u", "10u", "150 fF holds vbp against switching kicks")
    cap_mim("ib_pfd", "VSS", "10u", "10u", "150 fF holds the mirror gate")

    # INPUT BUFFERS
    inv("ref", "refb", p["w_in_n"], p["w_in_p"], "input inverter, drives two set NAND2")
    inv("fb", "fbb", p["w_in_n"], p["w_in_p"], "input inverter, drives two set NAND2")
    inv("ref", "refc", 0.3, 0.6, "clear path tap, small load on ref")
    inv("fb", "fbc", 0.3, 0.6, "dummy twin of the clear tap, equal input load")

    # LATCHES
    # The set NAND2 drives the output NAND3 directly. A short set path leaves the
    # lagging pulse settled for about 180 ps before the reset, so its reset edge
    # does not depend on how long ago it was set.
    for a, b, pre, ramp_in in (("n", "refb", "upbi", "n1r"), ("m", "fbb", "dnbi", "m1r")):
        nand([b, pre], f"{a}1", p["w_s_n"], p["w_s_p"], "set NAND2, drives the 4 um NAND3 input")
        nand([b, pre], ramp_in, 1.2, 1.2, "copy of the set NAND2 for the ramp stack, keeps its load off the set path")
        nand([f"{a}1", f"{a}3"], f"{a}2", p["w_l_n"], p["w_l_p"], "latch NAND2, drives the 4 um NAND3 input")
        nand([f"{a}2", "rdb"], f"{a}3", p["w_l_n"], p["w_l_p"], "latch NAND2")
        nand([f"{a}1", f"{a}2", "rdb"], pre, p["w_o_n"], p["w_o_p"],
             "NAND3: 4 um series NMOS settle the set edge within 50 ps",
             wp_list=[p["w_o_p"], p["w_o_p"], p["w_o_pr"]])

    # STARVED RESET GATE
    # n1 and m1 both high steer the sink into the ramp. Otherwise the sink dumps
    # into VDDD, so it never leaves saturation and never kicks the bias node.
    # On release n2 or m2 falls and its precharge PMOS overrides the sink until
    # ref or fb falls.
    mos("n", "ramp", "n1r", "ramp_s1", f"{p['w_r_n']}u", note="stack switch, 0.1 V drop at 80 uA")
    mos("n", "ramp_s1", "m1r", "ramp_s2", f"{p['w_r_n']}u", note="stack switch, 0.1 V drop at 80 uA")
    nand(["n1r", "m1r"], "dump", 0.3, 0.3, "dump steering drive, off the critical path")
    mos("n", "VDDD", "dump", "ramp_s2", "1u", note="dump switch, holds the sink drain near 0.5 V")
    mos("n", "ramp_s2", "ib_pfd", "VSS", f"{p['w_src_r']}u", l="1u",
        note="reset sink: 80 uA, 4x mirror of the bias diode")
    for a in ["n2", "m2"]:
        mos("p", "ramp", a, "VDDD", f"{p['w_r_p']}u", note="precharge, overrides the 80 uA sink")
    mos("p", "ramp", "VSS", "VDDD", f"{p['w_k']}u", l=f"{p['l_k']}u",
        note="keeper: about 14 uA, more at fast corners, slows the ramp there")
    cap_mim("ramp", "VSS", f"{p['cx']}u", f"{p['cx']}u",
            "1.5 fF beside about 10 fF of device load, trims the reset width")
    # The trip point sits about one PMOS threshold below VDDD, which falls when hot
    # and at low supply, so the ramp shortens where the logic is slow.
    mos("n", "rst", "ramp", "VSS", f"{p['w_t_n']}u", l=f"{p['l_t_n']}u", note="weak pull-down, trip set by the PMOS")
    mos("p", "rst", "ramp", "VDDD", f"{p['w_t_p']}u", note="trip device, one threshold below VDDD")

    # RESET DISTRIBUTION
    # The drivers are reset first, and the latches one stage later, so the pulse
    # ends one gate after the reset and the residue left on upbi or dnbi by a
    # recent set edge does not move it.
    inv("rst", "rstl_i", p["w_rs_n"], p["w_rs_p"], "squares the slow trip edge")
    inv("rstl_i", "rsth", p["w_rh_n"], p["w_rh_p"], "true reset leg, drives two NOR2 and the latch buffer")
    tgate("rstl_i", "rstl", p["w_rs_n"], p["w_rs_p"], "complement reset leg, matches the inverter delay")
    inv("rsth", "rdb", p["w_rb_n"], p["w_rb_p"], "latch reset buffer, drives six NAND inputs")
    mos("n", "VSS", "rstl", "VSS", f"{p['w_rb_n']}u", note="dummy gate, matches the latch buffer on rsth")
    mos("p", "VDDD", "rstl", "VDDD", f"{p['w_rb_p']}u", note="dummy gate, matches the latch buffer on rsth")

    # OUTPUT STAGES
    for pre, tag in (("upbi", "up"), ("dnbi", "dn")):
        inv(pre, f"{tag}_t", p["w_sp_n"], p["w_sp_p"], "phase splitter, inverting leg")
        tgate(pre, f"{tag}_c", p["w_sp_n"], p["w_sp_p"], "phase splitter, matches the inverter delay")
        nor([f"{tag}_c", "rsth"], tag, p["w_nor_n"], p["w_nor_p"], "NOR2 driver: 25 fF, series PMOS 2x")
        nand([f"{tag}_t", "rstl"], f"{tag}b", p["w_nand_n"], p["w_nand_p"], "NAND2 driver: 25 fF, matched to the NOR2")
        cap_wire(tag, "5f", "wire estimate to the pump")
        cap_wire(f"{tag}b", "5f", "wire estimate to the pump")

    # WIDE RAMPS
    # The ramps hang on the driven outputs, each output carrying one steering PMOS
    # gate and one NMOS gate, to keep the splitter legs equally loaded.
    for tag, pulse, pulse_b in (("u", "up", "upb"), ("d", "dn", "dnb")):
        mos("p", f"r{tag}", "vbp", "VDDD", f"{p['w_src_w']}u", l="1u",
            note="wide ramp source: 20 uA, 1x mirror, always on")
        mos("p", f"w{tag}", pulse_b, f"r{tag}", "1u", note="steers the source into the ramp")
        mos("p", "VSS", pulse, f"r{tag}", "1u", note="steers the source to ground")
        mos("n", f"w{tag}", pulse_b, "VSS", "0.5u", note="ramp discharge between pulses")
        mos("n", "VSS", pulse, "VSS", "0.5u", note="dummy gate, balances the discharge gate load")
        cap_mim(f"w{tag}", "VSS", f"{p['cw']}u", f"{p['cw']}u", "1.3 ns to trip at 20 uA")
        inv(f"w{tag}", f"t{tag}a", 0.3, 0.6, "ramp trip inverter")
        inv(f"t{tag}a", f"t{tag}s", 0.3, 0.6, "squares the slow trip edge")
        inv(f"t{tag}s", f"t{tag}b", 0.5, 1.0, "squares the slow trip edge")

    # CLEAR PULSE ON REF RISING
    for k in range(4):
        mos("n", f"rc{k + 1}", f"rc{k}" if k else "refc", "VSS", "0.15u", l="0.3u",
            note="clear pulse delay, long L for about 50 ps a stage")
        mos("p", f"rc{k + 1}", f"rc{k}" if k else "refc", "VDDD", "0.3u", l="0.3u",
            note="clear pulse delay, long L for about 50 ps a stage")
    nand(["refc_n", "rc4"], "clrb", 0.5, 0.5, "clear pulse, low for about 200 ps after the ref edge")
    inv("refc", "refc_n", 0.3, 0.6, "clear pulse, ref polarity")

    # WIDE LATCH
    # Set wins over clear. A lead pulse still runs through the ref edge, so its
    # set outlasts the short clear and wide stays high for the next sample too.
    nand(["tub", "tdb", "wqb"], "wq", 0.6, 0.6, "set side, trip of either ramp")
    nand(["clrb", "wq"], "wqb", 0.8, 1.0, "clear side, stronger than the set side holds")
    inv("wq", "wide_i", 0.3, 0.6, "output buffer")
    inv("wide_i", "wide", 0.6, 1.2, "drives the logic input")
    cap_wire("wide", "5f", "wire estimate to the logic")

for arg in sys.argv[1:]:
    if "=" in arg:
        key, value = arg.split("=")
        if key not in P:
            sys.exit(f"unknown parameter {key}")
        P[key] = float(value)

build(P)

# ---------------------------------------------------------------- xschem text
PORTS = [("ref", "ipin"), ("fb", "ipin"), ("ib_pfd", "ipin"), ("up", "opin"),
         ("upb", "opin"), ("dn", "opin"), ("dnb", "opin"), ("wide", "opin"),
         ("VDDD", "iopin"), ("VSS", "iopin")]

lines = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}"]
label_id = [0]


def label(x, y, net):
    label_id[0] += 1
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{label_id[0]} sig_type=std_logic lab={net}}}")


for k, (net, kind) in enumerate(PORTS):
    x = -400
    y = k * 40
    lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{k + 1} lab={net}}}")

COLS = 12
for k, (kind, d) in enumerate(items):
    x = (k % COLS) * 400
    y = (k // COLS) * 250
    if kind == "mos":
        sym = "sg13_lv_nmos" if d["kind"] == "n" else "sg13_lv_pmos"
        lines.append(f"C {{{PR}/{sym}.sym}} {x} {y} 0 0 {{name={d['name']} l={d['l']} w={d['w']} "
                     f"ng={d['ng']} m=1 model={sym} spiceprefix=X}}")
        top, bottom = (d["d"], d["s"]) if d["kind"] == "n" else (d["s"], d["d"])
        label(x + 20, y - 30, top)
        label(x + 20, y + 30, bottom)
        label(x - 20, y, d["g"])
        label(x + 20, y, d["b"])
        lines.append(f"T {{{d['note']}}} {x - 60} {y + 45} 0 0 0.2 0.2 {{}}")
    elif kind == "mim":
        lines.append(f"C {{{PR}/cap_cmim.sym}} {x} {y} 0 0 {{name={d['name']} model=cap_cmim "
                     f"w={d['w']} l={d['l']} m=1 spiceprefix=X}}")
        label(x, y - 30, d["p"])
        label(x, y + 30, d["m"])
        lines.append(f"T {{{d['note']}}} {x - 60} {y + 45} 0 0 0.2 0.2 {{}}")
    else:
        lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={d['name']} m=1 value={d['value']} "
                     f"footprint=1206 device=\"wire estimate\"}}")
        label(x, y - 30, d["p"])
        label(x, y + 30, "VSS")
        lines.append(f"T {{{d['note']}}} {x - 60} {y + 45} 0 0 0.2 0.2 {{}}")

with open(OUT, "w") as f:
    f.write("\n".join(lines) + "\n")
print(f"{OUT}: {counter['M']} MOS, {counter['C']} C")

with open(OUT, "a") as handle:
    handle.write('T {Drawn by xschem/draw/pfd.py from its device list. Edit the script and run make schematics, not this file.} -400 -300 0 0 0.4 0.4 {}\n')
