import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sheet import Sch, cmim_side, rhigh_len, rppd_len, um

S = Sch()
for kind, net in (("ipin", "inp"), ("ipin", "inn"), ("ipin", "ib_buf"), ("opin", "clk_out"),
                  ("iopin", "VDDA"), ("iopin", "VDDD"), ("iopin", "VSS")):
    S.port(kind, net)

P = dict(tail=50, rload=1000.0, cc=200e-15, rb=10e3, rlp=20e3, clp=100e-15, rdiv=100e3, rtail=60e3, cctl=4e-12)


def inv(a, y, note, wn, wp):
    S.mos("nlv", y, a, "VSS", note, um(wn), "0.13u")
    S.mos("plv", y, a, "VDDD", note, um(wp), "0.13u")


def cap(p, m, c, note):
    side = um(cmim_side(c))
    S.cap(p, m, note, side, side)


# INPUT STAGE
S.wire("inp", "30f", "wire estimate from the oscillator")
S.wire("inn", "30f", "wire estimate from the oscillator")
S.mos("nhv", "ib_buf", "ib_buf", "VSS", "bias diode: 20 uA unit", "2u", "0.5u")
S.mos("nhv", "tail", "ib_buf", "VSS", "tail 1 mA, 50 units", "2u", "0.5u", m=P["tail"])
S.mos("nhv", "oan", "inp", "tail", "input pair: HV gates take the 2.0 to 2.75 V input, no Vce limit", "20u", "0.45u")
S.mos("nhv", "oap", "inn", "tail", "input pair", "20u", "0.45u")
for node in ("oap", "oan"):
    S.res("rppd", "VDDA", node, "load 1 kOhm: 1 V swing at 1 mA", "1u", um(rppd_len(P["rload"])))

# LEVEL SHIFT
cap("oan", "xa", P["cc"], "coupling 200 fF, 15 times the inverter gate")
S.res("rhigh", "vctl", "xa", "bias feed 10 kOhm, 2 ns: fast enough for the duty loop", "0.5u", um(rhigh_len(P["rb"])))
cap("oap", "xb", P["cc"], "coupling, load balance of the input pair")
S.res("rhigh", "xb1", "xb", "self bias of the balance inverter", "0.5u", um(rhigh_len(P["rb"] * 5)))
inv("xb", "xb1", "balance inverter, same load as the signal side", 4.0, 9.0)

# DRIVER
inv("xa", "a1", "input inverter, trip point set by the duty loop", 4.0, 9.0)
inv("a1", "a2", "fanout 1: a1 swings fully at ss up to 3.45 GHz", 4.0, 9.0)
inv("a2", "a3", "taper 2", 8.0, 18.0)
inv("a3", "clk_out", "drives 100 fF in about 25 ps at ss", 16.0, 36.0)

# DUTY LOOP
# The loop holds the mean of clk_out at VDDD/2 by moving the trip point of the
# input inverter, so that the clock duty does not depend on the inverters' skew.
S.res("rhigh", "clk_out", "avg", "duty sense low-pass 20 kOhm, 2 ns", "0.5u", um(rhigh_len(P["rlp"])))
cap("avg", "VSS", P["clp"], "duty sense low-pass 100 fF, ripple 50 mV")
S.res("rhigh", "VDDD", "half", "VDDD/2 reference, 6 uA", "0.5u", um(rhigh_len(P["rdiv"])))
S.res("rhigh", "half", "VSS", "VDDD/2 reference", "0.5u", um(rhigh_len(P["rdiv"])))
cap("half", "VSS", 200e-15, "reference decoupling")
S.mos("nlv", "vctl", "avg", "ots", "error amplifier pair, weak inversion for gain", "4u", "0.5u")
S.mos("nlv", "otm", "half", "ots", "error amplifier pair", "4u", "0.5u")
S.mos("plv", "otm", "otm", "VDDD", "mirror load", "2u", "0.5u")
S.mos("plv", "vctl", "otm", "VDDD", "mirror load", "2u", "0.5u")
S.res("rhigh", "ots", "VSS", "amplifier tail about 2.5 uA", "0.5u", um(rhigh_len(P["rtail"])))
cap("vctl", "VSS", P["cctl"], "dominant pole: loop crosses below 10 MHz")

open(sys.argv[1], "w").write(S.text())
print(len(S.devices), "devices")

with open(sys.argv[1], "a") as handle:
    handle.write('T {Drawn by xschem/draw/obuf.py from its device list. Edit the script and run make schematics, not this file.} -400 -300 0 0 0.4 0.4 {}\n')
