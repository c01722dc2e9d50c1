"""Write benches/pfd.sp and benches/pfd_slip.sp."""
import sys
from pathlib import Path

PERIOD = 8e-9
START = 5e-9
EDGE = 80e-12
SLIP = 12.8e-12          # 1600 ppm of 8 ns
SLIP_FROM = 0.4e-9
SLIP_CYCLES = 100

TRANSFER = [-470, -100, -30, -10, -3, 0, 3, 10, 30, 100, 470]
WIDE = [500, 1200, 1800, 4000]
SENTINEL = "-1e30"


def tag(ps):
    return ("m" if ps < 0 else "p") + str(abs(ps))


def ns(seconds):
    return f"{seconds * 1e9:.4f}n"


def t_ref(k):
    return START + PERIOD * k


def fb_source(phase):
    points = ["0 0"]
    for k, ph in enumerate(phase):
        t = t_ref(k) + ph
        points += [f"{ns(t)} 0", f"{ns(t + EDGE)} {{vddd}}", f"{ns(t + PERIOD / 2)} {{vddd}}",
                   f"{ns(t + PERIOD / 2 + EDGE)} 0"]
    rows = [" ".join(points[k:k + 8]) for k in range(0, len(points), 8)]
    return ["vfb fb_src 0 pwl(" + rows[0]] + ["+ " + r for r in rows[1:]] + ["+ )"]


def netlist(title, stimulus, phase):
    return [
        title,
        "",
        ".param period=8n edge=80p start=5n",
        ".option method=trap",
        "",
        "* SUPPLIES AND BIAS",
        "* ib_pfd stands in for the 20 uA that bgr sources from VDDA.",
        "vdda vdda 0 {vdd}",
        "vdd vddd 0 {vddd}",
        "iib vdda ib_pfd 20u",
        "",
        "* CLOCKS",
        *stimulus,
        "vref ref_src 0 pulse(0 {vddd} {start} {edge} {edge} {period/2-edge} {period})",
        *fb_source(phase),
        "rref ref_src ref 200",
        "rfb fb_src fb 200",
        "",
        "* DEVICE UNDER TEST",
        "xpfd ref fb ib_pfd up upb dn dnb wide vddd 0 pfd",
        "cup up 0 15f                   $ pump switch input, estimate",
        "cupb upb 0 15f",
        "cdn dn 0 15f",
        "cdnb dnb 0 15f",
        "cwide wide 0 5f                $ logic input, estimate",
        "",
    ]


class Control:
    """Measures preset to a sentinel, so a failed one stops the run before anything is printed."""

    def __init__(self, tstop, step):
        self.lines = [".control", "set num_threads=1", f"tran {step} {ns(tstop)}",
                      "if length(time) < 100", "  echo \"pfd bench: transient failed\"", "  quit 2", "end", "",
                      "let half = v(vddd)[0]/2", ""]
        self.measured = []

    def add(self, *lines):
        self.lines.extend(lines)

    def meas(self, name, text):
        self.lines += [f"let {name} = {SENTINEL}", f"meas tran {name} {text}"]
        self.measured.append(name)

    def check(self):
        self.add("", "* A FAILED MEASURE STOPS THE RUN", "let failed = 0")
        for name in self.measured:
            self.add(f"if {name} = {SENTINEL}", f"  echo \"{name} failed\"", "  let failed = 1", "end")
        self.add("if failed > 0", "  quit 1", "end", "")

    def finish(self, figures):
        self.add("* FIGURES")
        self.add(*[f"echo \"{f} = ${f}\"".replace(f"${f}", f"$&{f}") for f in figures])
        self.add("quit 0", ".endc", "", ".end")


def crossing(trace, edge, td):
    return f"v({trace}) val=$&half {edge}=1 td={ns(td)}"


def short_bench():
    cases = [("warm", 0)] + [(f"x_{tag(p)}", p) for p in TRANSFER]
    wide = [("lead_500", -500), ("lead_1200", -1200), ("pause", 0), ("lead_1800", -1800), ("lead_4000", -4000)]
    wide += [(f"lag_{w}", w) for w in WIDE]
    first, phase = {}, []
    for name, ps in cases:
        first[name] = len(phase)
        phase.append(ps * 1e-12)
    for name, ps in wide:
        first[name] = len(phase)
        phase += [ps * 1e-12] * 2
    phase.append(0)
    tstop = t_ref(len(phase) - 1) + 1e-9

    stimulus = ["* ref is a 125 MHz clock. fb takes each phase of the transfer for one cycle,",
                "* then leads and lags ref for two cycles each to trip wide. Both enter",
                "* through 200 Ohm with 80 ps edges."]
    out = netlist("* pfd unit testbench", stimulus, phase)
    c = Control(tstop, "10p")

    c.add("* ZERO PHASE")
    k = first["x_p0"]
    td = t_ref(k) - 1e-9
    c.meas("reset_up", f"trig {crossing('up', 'rise', td)} targ {crossing('up', 'fall', td)}")
    c.meas("reset_dn", f"trig {crossing('dn', 'rise', td)} targ {crossing('dn', 'fall', td)}")
    c.meas("delay_up", f"trig {crossing('ref', 'rise', td)} targ {crossing('up', 'rise', td)}")
    for side in ("up", "dn"):
        c.meas(f"skew_{side}_rise", f"trig {crossing(side, 'rise', td)} targ {crossing(side + 'b', 'fall', td)}")
        c.meas(f"skew_{side}_fall", f"trig {crossing(side, 'fall', td)} targ {crossing(side + 'b', 'rise', td)}")
    c.meas("supply", f"avg i(vdd) from={ns(t_ref(k) - 2e-9)} to={ns(t_ref(k) + 6e-9)}")
    c.meas("bias", f"avg i(vdda) from={ns(t_ref(k) - 2e-9)} to={ns(t_ref(k) + 6e-9)}")

    c.add("", "* TRANSFER", "* Pulse areas over vddd give the charge the pump sees; crossings give the widths.")
    for p in TRANSFER:
        k = first[f"x_{tag(p)}"]
        lo, hi = t_ref(k) - 1.5e-9, t_ref(k) + 2.5e-9
        c.meas(f"area_up_{tag(p)}", f"integ v(up) from={ns(lo)} to={ns(hi)}")
        c.meas(f"area_dn_{tag(p)}", f"integ v(dn) from={ns(lo)} to={ns(hi)}")
        c.meas(f"width_up_{tag(p)}", f"trig {crossing('up', 'rise', lo)} targ {crossing('up', 'fall', lo)}")
        c.meas(f"width_dn_{tag(p)}", f"trig {crossing('dn', 'rise', lo)} targ {crossing('dn', 'fall', lo)}")

    c.add("", "* WIDE AT THE REF EDGE THAT CLOSES EACH CASE")
    # a lead pulse starts before ref edge k, a lag pulse after it and is sampled at k+1
    for name, ps in wide:
        if name == "pause":
            continue
        k = first[name] + 1 + (1 if ps > 0 else 0)
        c.meas(f"wide_{name}", f"find v(wide) at={ns(t_ref(k) + 40e-12)}")
    k = first["lag_4000"] + 1
    c.meas("trip_up", f"trig {crossing('up', 'rise', t_ref(k) - 0.5e-9)} targ {crossing('wide', 'rise', t_ref(k) - 0.5e-9)}")
    k = first["lead_1800"]
    c.meas("trip_dn", f"trig {crossing('dn', 'rise', t_ref(k) - 2.5e-9)} targ {crossing('wide', 'rise', t_ref(k) - 2.5e-9)}")
    k = first["lag_1800"] + 2
    c.meas("hold", f"trig {crossing('ref', 'rise', t_ref(k) - 0.5e-9)} targ {crossing('wide', 'fall', t_ref(k) - 0.5e-9)}")
    c.check()

    c.add("let vdd_out = 2*half",
          "let reset_width_ps = 1e12*min(reset_up, reset_dn)",
          "let reset_mismatch_ps = 1e12*(reset_up - reset_dn)",
          "let delay_ps = 1e12*delay_up",
          "let skew_max_ps = 1e12*max(max(abs(skew_up_rise), abs(skew_up_fall)), max(abs(skew_dn_rise), abs(skew_dn_fall)))",
          "let power_vddd_uw = -1e6*supply*vdd_out",
          "let power_vdda_uw = -1e6*bias*v(vdda)[0]",
          "let gain_err_max_pct = 0")
    figures = ["reset_width_ps", "reset_mismatch_ps", "delay_ps", "skew_max_ps"]
    for p in TRANSFER:
        t = tag(p)
        c.add(f"let q_{t}_ps = 1e12*(area_up_{t} - area_dn_{t})/vdd_out",
              f"let cross_{t}_ps = 1e12*(width_up_{t} - width_dn_{t})")
        figures += [f"q_{t}_ps", f"cross_{t}_ps"]
        if p:
            c.add(f"let gain_{t} = q_{t}_ps/{p}",
                  f"let gain_err_max_pct = max(gain_err_max_pct, 100*abs(gain_{t} - 1))")
            figures.append(f"gain_{t}")
    figures.append("gain_err_max_pct")
    for name, ps in wide:
        if name != "pause":
            c.add(f"let wide_{name}_high = wide_{name} gt half")
            figures.append(f"wide_{name}_high")
    c.add("let wide_trip_up_ps = 1e12*trip_up", "let wide_trip_dn_ps = 1e12*trip_dn", "let wide_hold_ps = 1e12*hold")
    figures += ["wide_trip_up_ps", "wide_trip_dn_ps", "wide_hold_ps", "power_vddd_uw", "power_vdda_uw"]
    c.finish(figures)
    return "\n".join(out + c.lines) + "\n", len(phase)


def slip_bench():
    phase = [0.0, 0.0, 2e-9]
    slow_start = len(phase)
    phase += [SLIP_FROM + SLIP * n for n in range(SLIP_CYCLES)]
    fast_start = len(phase)
    phase += [-SLIP_FROM - SLIP * n for n in range(SLIP_CYCLES)]
    tstop = t_ref(len(phase) - 1) + 1e-9

    stimulus = ["* fb slips against the 125 MHz ref by 1600 ppm, first slow and then fast,",
                "* starting 0.4 ns off. The phase at which wide first rises is printed."]
    out = netlist("* pfd frequency slip testbench", stimulus, phase)
    c = Control(tstop, "20p")

    c.add("* FIRST RISE OF WIDE IN EACH SLIP")
    c.meas("slip_slow_t", f"when v(wide)=$&half rise=1 td={ns(t_ref(slow_start) + 2e-9)}")
    c.meas("slip_fast_t", f"when v(wide)=$&half rise=1 td={ns(t_ref(fast_start) + 0.5e-9)}")
    c.check()
    c.add("* wide must rise inside its own slip",
          f"if slip_slow_t > {t_ref(fast_start):g}", "  echo \"wide never rose in the slow slip\"", "  quit 1", "end",
          f"let wide_slip_slow_ps = 1e12*({SLIP_FROM:g} + {SLIP:g}*floor((slip_slow_t - {t_ref(slow_start):g})/{PERIOD:g}))",
          f"let wide_slip_fast_ps = -1e12*({SLIP_FROM:g} + {SLIP:g}*ceil((slip_fast_t - {t_ref(fast_start):g})/{PERIOD:g}))")
    c.finish(["wide_slip_slow_ps", "wide_slip_fast_ps"])
    return "\n".join(out + c.lines) + "\n", len(phase)


if __name__ == "__main__":
    where = sys.argv[1] if len(sys.argv) > 1 else str(Path(__file__).resolve().parents[1])
    for name, (text, cycles) in (("pfd", short_bench()), ("pfd_slip", slip_bench())):
        open(f"{where}/{name}.sp", "w").write(text.replace("\n", "\n* Written by benches/gen/pfd_benches.py\n", 1))
        print(f"{where}/{name}.sp: {cycles} cycles")
