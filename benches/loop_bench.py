#!/usr/bin/env python3
"""Loop bench: the oscillator table at the corner, the settling run and ten cycles on transistors."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.vco_bench import VTUNE, stimulus, windows  # noqa: E402
from model.loop import FREF, Loop, mash_sequence  # noqa: E402
from scripts import loop_measure  # noqa: E402
from scripts.measure import MeasureError, crossings, duty_pct, frequency, load_wrdata, supply_power  # noqa: E402

FCW = 1677722
TARGET = FCW / 65536 * FREF
TREF = 1 / FREF
LOCK_LIMIT_PPM = 10
# The run goes on until the linear model is within a quarter of the limit, because the
# transistor loop pulls in through the pump's large-signal range and lags the model: at
# tt with 11.7 MHz to pull in by the run's table it read 9.06 ppm where the model had 5 ppm.
SETTLE_TARGET_PPM = LOCK_LIMIT_PPM / 4
LOCK_WINDOW = 1e-6
MIDDLE = 1.55                  # vt_mid
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                    r"no such command|Undefined parameter|Unable to open|cannot open|"
                    r"Too (few|many) parameters for subcircuit", re.M)


class BenchError(Exception):
    pass


# SIMULATOR
class Run:
    """One ngspice process in the run folder, checked when waited for."""

    def __init__(self, deck, label):
        self.deck, self.label = Path(deck), label
        self.log = self.deck.with_suffix(".log")
        self.started = time.monotonic()
        self.handle = open(self.log, "w")
        self.process = subprocess.Popen(["ngspice", "-b", self.deck.name], cwd=self.deck.parent,
                                        stdout=self.handle, stderr=subprocess.STDOUT)

    def stop(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.handle.close()

    def wait(self):
        code = self.process.wait()
        self.handle.close()
        self.seconds = time.monotonic() - self.started
        self.text = self.log.read_text(errors="replace")
        found = ERRORS.search(self.text)
        if code != 0 or found:
            reason = self.text[found.start():].strip().splitlines()[0] if found else f"exit code {code}"
            raise BenchError(f"{self.label}: ngspice failed ({reason}), see {self.log}")
        return self


def simulate(deck, label):
    """One ngspice run to its end."""
    run = Run(deck, label)
    try:
        return run.wait()
    finally:
        run.stop()


def fill(template, values, folder, name=None):
    text = (ROOT / "benches" / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@[A-Z0-9_]+@", text)))
    if left:
        raise BenchError(f"{template}: unfilled {left}")
    path = folder / (name or template)
    path.write_text(text)
    return path


def compile_mash(folder, name, parameters):
    image = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(image)]
    command += [f"-Psfs_mash_cosim.{key}={value}" for key, value in parameters.items()]
    command += ["-s", "sfs_mash_cosim", str(ROOT / "rtl/sfs_mash.sv"), str(ROOT / "rtl/sfs_mash_cosim.sv")]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed: {done.stderr.strip()}")
    return image


def effort(run, t_stop):
    usage = loop_measure.read_rusage(run.text)
    cycles = t_stop * FREF
    solved = max(usage["accepted"] + usage["rejected"], 1)
    return (f"{usage['accepted'] / cycles:.0f} points and {usage['rejected'] / cycles:.0f} rejected a reference "
            f"cycle, {usage['iterations'] / solved:.1f} iterations a point, {usage['equations']:.0f} equations, "
            f"operating point {usage['total_s'] - usage['transient_s']:.0f} s, transient {usage['transient_s']:.0f} s "
            f"of which {usage['load_s']:.0f} s loading, wall {run.seconds:.0f} s")


def report_effort(setup, runs):
    for run, t_stop in runs:
        print(f"# {run.label} at {setup.corner}: {effort(run, t_stop)}", flush=True)


def smooth_steps(levels, times, edge):
    """A sum of tanh steps through levels, the first held from time zero."""
    terms = [f"{levels[0]:.4g}"]
    for level, previous, at in zip(levels[1:], levels[:-1], times):
        if level != previous:
            terms.append(f"{(level - previous) / 2:.4g}*(1+tanh((time-{at:.4g})/{edge / 4:.4g}))")
    return "+".join(terms)


# STEP 1: OSCILLATOR
SURVEY_LEAD = 8e-9
SURVEY_HOLD = 6e-9             # the bank switches' bias settles in about 5 ns
SURVEY_MEASURE = 2e-9
OSCILLATOR_STEP = 8e-12


def band_levels(band, vddd):
    return [vddd if band >> bit & 1 else 0.0 for bit in range(3)]


def survey(setup):
    """Frequency of every band at vt_mid from one transient through the eight codes, with bgr's vt_mid."""
    starts = [SURVEY_LEAD + band * SURVEY_HOLD for band in range(8)]
    stop = starts[-1] + SURVEY_HOLD
    levels = [band_levels(band, setup.vddd) for band in range(8)]
    values = {f"BAND{bit}": smooth_steps([level[bit] for level in levels], [at - 0.25e-9 for at in starts[1:]],
                                         0.3e-9) for bit in range(3)}
    deck = fill("loop_vco.sp", {**values, "HEADER": setup.header_path, "TUNE": f"{MIDDLE}",
                                "TSTEP": f"{OSCILLATOR_STEP:g}", "TSTOP": f"{stop:.4g}", "WAVE": "survey.txt"},
                setup.folder, "loop_survey.sp")
    run = simulate(deck, "band survey")
    data = load_wrdata(setup.folder / "survey.txt")
    tank = data["v(lp)"] - data["v(ln)"]
    centres = {band: frequency(data["time"], tank, 0.0, at + SURVEY_HOLD - SURVEY_MEASURE, at + SURVEY_HOLD)
               for band, at in zip(range(8), starts)}
    preset = loop_measure.window_mean(data["time"], data["v(vt_mid)"], stop - SURVEY_MEASURE, stop)
    return centres, preset, (run, stop)


def tables(setup, bands):
    """f(vtune) of each band at the oscillator bench's tuning points, one transient a band."""
    tune, stop = stimulus()
    found, runs = {}, []
    for band in bands:
        levels = band_levels(band, setup.vddd)
        deck = fill("loop_vco.sp", {**{f"BAND{bit}": f"{levels[bit]:g}" for bit in range(3)},
                                    "HEADER": setup.header_path, "TUNE": tune, "TSTEP": f"{OSCILLATOR_STEP:g}",
                                    "TSTOP": f"{stop:.4g}", "WAVE": f"table{band}.txt"},
                    setup.folder, f"loop_table{band}.sp")
        runs.append((simulate(deck, f"table of band {band}"), stop))
        data = load_wrdata(setup.folder / f"table{band}.txt")
        tank = data["v(lp)"] - data["v(ln)"]
        found[band] = (VTUNE.copy(), np.array([frequency(data["time"], tank, 0.0, *span) for span in windows()]))
    return found, runs


def extended(volts, hertz):
    """The table with its end slopes carried on to 0 V and 3.3 V, so that the loop keeps its gain past them."""
    low = hertz[0] - (hertz[1] - hertz[0]) / (volts[1] - volts[0]) * volts[0]
    high = hertz[-1] + (hertz[-1] - hertz[-2]) / (volts[-1] - volts[-2]) * (3.3 - volts[-1])
    return np.concatenate(([0.0], volts, [3.3])), np.concatenate(([low], hertz, [high]))


def oscillator(setup):
    centres, preset, survey_run = survey(setup)
    candidates = loop_measure.neighbour_bands(centres, TARGET)
    found, table_runs = tables(setup, candidates)
    band, v_lock = loop_measure.best_band(found, TARGET, MIDDLE)
    volts, hertz = found[band]
    print(f"# step 1 at {setup.corner}: band frequencies at {MIDDLE} V "
          + " ".join(f"{code}:{centres[code] / 1e9:.4f}" for code in range(8)) + " GHz")
    for code in candidates:
        print(f"# step 1 at {setup.corner}: band {code} f(vtune) at " + " ".join(f"{v:g}" for v in found[code][0]) + " V "
              + " ".join(f"{f / 1e9:.4f}" for f in found[code][1]) + " GHz")
    kvco = loop_measure.local_gain(volts, hertz, v_lock)
    print(f"# step 1 at {setup.corner}: band {band}, lock point {v_lock:.4f} V, local gain {kvco / 1e6:.1f} MHz/V, "
          f"bgr's vt_mid {preset:.4f} V")
    report_effort(setup, [survey_run] + table_runs)
    return band, v_lock, kvco, (volts, hertz), preset


# STEP 2: SETTLING RUN
PHASE_ERROR = 200e-12          # divider late at closing
REF_DELAY = 4e-9
DIVIDER_OPEN = 2.5e-9          # first phase-domain edge allowed
REF_EDGE = 100e-12
SETTLE_READY = 0.5e-6          # presets and the pump's unit-current reference settled
EDGE_DELAY = 60e-12            # phase-domain edge to div_clk at half swing
EDGE_WIDTH = 0.1               # cycles, about the transistor divider's 60 ps edge
THETA0 = 64
SETTLE_STEP = 20e-12
# A divider edge that comes before the reference edge has nothing to shorten the step
# ahead of it. At a 100 ps largest step such edges scattered by 13.3 ps rms at trtol 7
# (0.33 ps at trtol 1, for twice the time), which moved lock_ppm by up to 10 ppm;
# at 50 ps they scatter by 3.4 ps.
SETTLE_MAX_STEP = 50e-12
SETTLE_LONGEST = 8e-6          # run after closing, a bound on the model's length
VTUNE_LOAD = "2.2p"            # the oscillator's varactors


def ref_mid(index):
    return REF_DELAY + REF_EDGE / 2 + index * TREF


def phase_plan(moduli, ready):
    """Closing edge, phase offset and phase step of the settling run.

    The offset puts the mean divider edge on the reference before closing. The modulator
    moves single edges by up to a few hundred ps from that mean, so the loop closes at the
    first of eight edges after ready whose own offset is nearest the mean; the step (in
    seconds of delay) then puts that edge PHASE_ERROR late."""
    thresholds = THETA0 + np.concatenate(([0], np.cumsum(moduli[:ready + 8])))
    lag = thresholds / TARGET + EDGE_DELAY - ref_mid(np.arange(ready + 9))
    mean = float(np.mean(lag[:ready]))
    closing = ready + int(np.argmin(np.abs(lag[ready:ready + 8] - mean)))
    return closing, TARGET * mean, PHASE_ERROR - (lag[closing] - mean)


BLOCKS = """* CODES: en high, icp 24
Vhigh high 0 {vddd}
Ren high en 1k
Ricp0 0 icp0 1k
Ricp1 0 icp1 1k
Ricp2 0 icp2 1k
Ricp3 high icp3 1k
Ricp4 high icp4 1k
Ricp5 0 icp5 1k

xbgr en vbg vcm vt_lo vt_mid vt_hi ib_pfd ib_opa ib_vco ib_var ib_div ib_buf vdda 0 bgr
xpfd ref div_clk ib_pfd up upb dn dnb wide vddd 0 pfd
xcpf up upb dn dnb ref icp0 icp1 icp2 icp3 icp4 icp5 vt_sel0 vt_sel1 vt_lo vt_mid vt_hi vcm vbg ib_opa
+ vtune vt_low vt_high vdda vddd 0 cpf

* bias outputs of the absent oscillator, divider and buffer, into their diode loads
XMload_vco ib_vco ib_vco 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=4
XMload_var ib_var ib_var 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=4
XMload_div ib_div ib_div 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=4
XMload_buf ib_buf ib_buf 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=4

* wire loads of spice/subfracsyn.sp
Cw_up up 0 10f
Cw_upb upb 0 10f
Cw_dn dn 0 10f
Cw_dnb dnb 0 10f
Cw_vtune vtune 0 30f
Cw_vbg vbg 0 60f
Cw_vcm vcm 0 40f
Cw_vt_lo vt_lo 0 40f
Cw_vt_mid vt_mid 0 40f
Cw_vt_hi vt_hi 0 40f
Cw_ib_pfd ib_pfd 0 40f
Cw_ib_opa ib_opa 0 40f
Cwide wide 0 5f"""

BEHAVIOURAL_BLOCKS = """.include "{path}"
Vmid vt_mid 0 {middle}
xpfd ref div_clk up dn vddd loop_behav_pfd
xcpf up dn vt_sel0 vtune vt_mid loop_behav_cpf"""


def settling_run(setup, blocks, table, kvco, preset, trtol, probes="", longest=SETTLE_LONGEST):
    """Write the settling run and run it, with its plan."""
    folder = setup.folder / "settle"
    folder.mkdir(parents=True, exist_ok=True)
    ready = math.ceil((SETTLE_READY - ref_mid(0)) / TREF)
    closing, phi0, delay = phase_plan([25] + mash_sequence(FCW, ready + 8), ready)
    t_close = ref_mid(closing)
    volts, hertz = table
    offset = float(np.interp(preset, volts, hertz)) - TARGET
    needed = loop_length(kvco, max(abs(delay), PHASE_ERROR), offset)
    after = min(needed, longest)
    t_stop = t_close + after
    moduli = [25] + mash_sequence(FCW, int(t_stop * FREF) + 20)
    if not DIVIDER_OPEN + 0.5e-9 < (THETA0 - phi0) / TARGET < REF_DELAY + TREF:
        raise BenchError(f"the first divider edge would come at {(THETA0 - phi0) / TARGET * 1e9:.2f} ns")
    image = compile_mash(folder, "mash_settle", {"THETA0": THETA0, "LOG": '"mash_settle.txt"', "DITHER": 1,
                                                  "PRELOAD": 1, "FCW": FCW})
    # The step comes between two edges and delays every divider edge from the closing edge on.
    step = f"-{TARGET * delay:.6f}*0.5*(1+tanh((time-{t_close - 3.5e-9:.6g})/0.1n))"
    fill("loop_phase_divider.sp", {
        "TABLE": ", ".join(f"{v:.4f}, {(f - TARGET) / 1e6:.6f}" for v, f in zip(volts, hertz)),
        "FTARGET": f"{TARGET:.6f}", "PHI0": f"{phi0:.6f}{step}", "OPEN": f"{DIVIDER_OPEN:g}", "WIDTH": EDGE_WIDTH,
        "RUN": f"{t_close:.6g}", "RUNNING": f"{t_close + 10e-12:.6g}", "CLOAD": VTUNE_LOAD, "VVP": image.name},
        folder)
    deck = fill("loop_settle.sp", {
        "HEADER": setup.header_path, "BLOCKS": blocks, "REF_DELAY": f"{REF_DELAY:.4g}", "REF_EDGE": f"{REF_EDGE:.4g}",
        "REF_HIGH": f"{TREF / 2 - REF_EDGE:.4g}", "RELEASE": f"{t_close - 2e-9:.6g}",
        "RELEASED": f"{t_close - 1.9e-9:.6g}", "TSTEP": f"{SETTLE_STEP:g}", "TSTOP": f"{t_stop:.6g}",
        "TMAX": f"{SETTLE_MAX_STEP:g}", "XTRTOL": trtol, "PROBES": probes}, folder)
    plan = {"t_close": t_close, "t_stop": t_stop, "moduli": moduli, "after": after, "needed": needed, "step": delay,
            "preset": preset, "offset": offset, "table": table}
    return Run(deck, "settling run"), plan


def settling_figures(setup, run, plan):
    folder = setup.folder / "settle"
    data = load_wrdata(folder / "settle.txt")
    t = data["time"]
    log = loop_measure.read_mash_log(folder / "mash_settle.txt")
    logged = [int(value) for value in log[:, 1]]
    if logged != plan["moduli"][:len(logged)]:
        raise BenchError("the modulator's moduli differ from the plan of the phase offset")
    ref_edges = crossings(t, data["v(ref)"], setup.vddd / 2, "rise")
    div_edges = crossings(t, data["v(div_clk)"], setup.vddd / 2, "rise")
    errors, ref_times = loop_measure.phase_errors(ref_edges, div_edges)
    before = (ref_times > plan["t_close"] - 0.2e-6) & (ref_times < plan["t_close"] - 1e-9)
    closing = int(np.argmin(np.abs(ref_times - plan["t_close"])))
    lock = loop_measure.lock_ppm(t, 1e-3 * data["v(xdivider.dphase)"], TARGET, t[-1] - LOCK_WINDOW, t[-1])
    release = plan["t_close"] - 2e-9
    inner = {net: [loop_measure.window_mean(t, data[f"v({net})"], max(at - TREF, t[0]), at)
                   for at in (TREF, release, t[-1])]
             for net in ("xcpf.vgp", "xcpf.cp") if f"v({net})" in data}
    vtune_close = loop_measure.window_mean(t, data["v(vtune)"], release - TREF, release)
    vtune_end = loop_measure.window_mean(t, data["v(vtune)"], t[-1] - TREF, t[-1])
    return {"lock_ppm": lock, "inner": inner, "error_closing": float(errors[closing]),
            "error_before": float(np.mean(errors[before])) if before.any() else math.nan,
            "error_peak": float(np.max(np.abs(errors[ref_times > plan["t_close"]]))),
            "error_last": float(np.mean(errors[ref_times > t[-1] - LOCK_WINDOW])),
            "vtune_close": vtune_close, "vtune_end": vtune_end,
            "offset_close": float(np.interp(vtune_close, *plan["table"])) - TARGET,
            "offset_end": float(np.interp(vtune_end, *plan["table"])) - TARGET}


def report_settling(setup, run, plan, figures, v_lock, kvco, name):
    print(f"# settling run at {setup.corner}: vt_mid {plan['preset']:.4f} V against the lock point {v_lock:.4f} V, "
          f"where the table is {plan['offset'] / 1e6:+.3f} MHz from the target; the divider's phase steps "
          f"{plan['step'] * 1e12:.0f} ps late before the closing edge; the run goes on {plan['after'] * 1e6:.2f} us "
          f"after closing, and model/loop.py with {kvco / 1e6:.1f} MHz/V has that offset and step within "
          f"{SETTLE_TARGET_PPM:g} ppm over every later {LOCK_WINDOW * 1e6:.0f} us from {plan['needed'] * 1e6:.2f} us on")
    print(f"# settling run at {setup.corner}: vtune {figures['vtune_close']:.4f} V at closing "
          f"{plan['t_close'] * 1e6:.3f} us ({figures['offset_close'] / 1e6:+.3f} MHz on the table) and "
          f"{figures['vtune_end']:.4f} V at the end {plan['t_stop'] * 1e6:.3f} us "
          f"({figures['offset_end'] / 1e6:+.3f} MHz), so "
          f"{(figures['offset_close'] - figures['offset_end']) / 1e6:+.3f} MHz pulled in; mean phase error "
          f"{figures['error_before'] * 1e12:.0f} ps over the last 0.2 us of preset, "
          f"{figures['error_closing'] * 1e12:.0f} ps at the closing edge, {figures['error_peak'] * 1e12:.0f} ps at "
          f"most after it, {figures['error_last'] * 1e12:.1f} ps over the lock window")
    for net, values in figures["inner"].items():
        print(f"# settling run at {setup.corner}: {net} " + " ".join(f"{v:.4f}" for v in values)
              + " V over the first cycle, the cycle before the release and the last cycle")
    print(f"# settling run at {setup.corner}: {effort(run, plan['t_stop'])}")
    print(f"# lock_ppm: settling run loop_settle.sp at {setup.corner}, {name}, last {LOCK_WINDOW * 1e6:.0f} us")
    print(f"lock_ppm = {figures['lock_ppm']:.4g}", flush=True)


# STEP 3: TEN CYCLES ON TRANSISTORS
CYCLES = 10
OFFSET = 500e-12               # reference ahead of the divider
RELEASE_LEAD = 3e-9            # vt_sel released before the first reference edge
ALIGN_STOP = 20e-9
FIRST_AFTER = 4e-9             # earliest divider edge that the reference may meet
# A 10 ps step reads the oscillator low (trapezoidal warping), which moves the word
# and the phase errors, and saves only a quarter of the time because each point
# then needs more Newton iterations. The step divides none of the deck's source
# times: with 4 ps, which divides the reference's 100 ps edge and 3.9 ns high time,
# a point fell a few 1e-17 s short of an edge's breakpoint at ff, and the remainder
# step failed with a time step too small in the oscillator's core.
TEN_STEP = 3.97e-12
TOP_NETS = ["ref_in", "clk_out", "div_clk", "wide", "vt_low", "vt_high", "en", "band0", "band1", "band2",
            "icp0", "icp1", "icp2", "icp3", "icp4", "icp5", "vt_sel0", "vt_sel1", "p0", "p1", "p2", "p3",
            "vdda", "vddd", "0"]


def ten_deck(setup, name, band, fcw, ref_wave, sel0_wave, t_stop, saves):
    image = compile_mash(setup.folder, f"mash_{name}", {"FCW": fcw, "DITHER": 1, "PRELOAD": 1, "P_INIT": 9,
                                                       "LOG": f'"mash_{name}.txt"'})
    codes = [f"R{net} {'high' if level else '0'} {net} 1k" for net, level in
             [(f"band{bit}", band >> bit & 1) for bit in range(3)] + [(f"icp{bit}", 24 >> bit & 1) for bit in range(6)]]
    return fill("loop_transistor.sp", {"HEADER": setup.header_path, "TOP": setup.top_include, "REF_WAVE": ref_wave,
                                       "CODES": "\n".join(codes), "SEL0_WAVE": sel0_wave, "VVP": image.name,
                                       "SAVES": saves, "TSTEP": f"{TEN_STEP:g}", "TSTOP": f"{t_stop:.6g}",
                                       "WAVE": f"{name}.txt"},
                setup.folder, f"loop_{name}.sp")


def column(data, *names):
    for name in names:
        if name in data:
            return data[name]
    raise MeasureError(f"none of {', '.join(names)} in the waveforms")


def ten_figures(setup, data, log, npn, ref_first):
    """Figures of the ten-cycle run from its waveforms and the modulator's log."""
    t = data["time"]
    span = (ref_first, ref_first + CYCLES * TREF)
    ref_edges = crossings(t, data["v(ref_in)"], setup.vddd / 2, "rise")
    div_edges = crossings(t, data["v(div_clk)"], setup.vddd / 2, "rise")
    div_edges = div_edges[div_edges > ref_first - 1e-9][:CYCLES + 1]
    if div_edges.size < CYCLES + 1:
        raise BenchError(f"ten-cycle run: {div_edges.size} divider edges, {CYCLES + 1} needed")
    moduli = loop_measure.moduli_for_edges(log[:, 0].astype(float), log[:, 1].astype(int), div_edges[:-1], 0.5e-9)
    counts = loop_measure.cycle_counts(t, data["v(xtop.lp)"] - data["v(xtop.ln)"], div_edges)
    errors, ref_times = loop_measure.phase_errors(ref_edges, div_edges[:-1])
    vtune = data["v(xtop.vtune)"]
    before = loop_measure.window_mean(t, vtune, ref_first - 1e-9, ref_first - 0.1e-9)
    last = (span[1] - TREF, span[1])
    measured = loop_measure.window_mean(t, vtune, *last) - before
    predicted = Loop().vtune_change(errors, ref_times, *last)
    power_vdda = supply_power(t, column(data, "i(vvdda)", "vvdda#branch"), setup.vdd, *span)
    power_vddd = supply_power(t, column(data, "i(vvddd)", "vvddd#branch"), setup.vddd, *span)
    inside = (t >= span[0]) & (t <= span[1])
    vce = {}
    for device, (collector, _, emitter) in npn.items():
        v_c = data[f"v({collector})"][inside] if collector != "0" else 0.0
        v_e = data[f"v({emitter})"][inside] if emitter != "0" else 0.0
        vce[device] = float(np.max(v_c - v_e))
    worst_device, worst_vce = loop_measure.worst_vce(vce)
    figures = {"count_error": loop_measure.count_error(counts, moduli),
               "correction_ratio": loop_measure.correction_ratio(measured, predicted),
               "power_mw": (power_vdda + power_vddd) * 1e3,
               "duty_pct": duty_pct(t, data["v(clk_out)"], setup.vddd / 2, *span), "vce_max_v": worst_vce}
    return {"figures": figures, "counts": counts, "moduli": moduli, "errors": errors, "measured": measured,
            "predicted": predicted, "power_vdda": power_vdda, "power_vddd": power_vddd, "worst_device": worst_device}


def ten_cycles(setup, band):
    # alignment: the same start with no reference edges and the preset held
    saves = "v(ref_in) v(div_clk) v(xtop.lp) v(xtop.ln) v(xtop.vtune)"
    align_run = simulate(ten_deck(setup, "align", band, FCW, "dc 0", "dc {vddd}", ALIGN_STOP, saves),
                         "alignment run")
    data = load_wrdata(setup.folder / "align.txt")
    t = data["time"]
    rises = crossings(t, data["v(div_clk)"], setup.vddd / 2, "rise")
    if rises.size == 0 or rises[0] < FIRST_AFTER:
        raise BenchError(f"alignment run: the first divider edge at "
                         f"{rises[0] * 1e9 if rises.size else math.nan:.2f} ns leaves no room for the reference")
    first = float(rises[0])
    f0 = frequency(t, data["v(xtop.lp)"] - data["v(xtop.ln)"], 0.0, 8e-9, t[-1])
    fcw = int(round(f0 / FREF * 65536))
    vtune_preset = float(np.interp(first, t, data["v(xtop.vtune)"]))

    # ten reference cycles, the first reference edge OFFSET ahead of the first divider edge
    npn = loop_measure.npn_terminals(setup.netlist_path.read_text(), setup.top_text, TOP_NETS)
    nodes = sorted({net for terminals in npn.values() for net in terminals if net != "0"})
    saves += " v(clk_out) i(vvdda) i(vvddd) " + " ".join(f"v({net})" for net in nodes)
    ref_first = first - OFFSET
    t_stop = ref_first + CYCLES * TREF + 1.5e-9
    wave = (f"pulse(0 {{vddd}} {ref_first - REF_EDGE / 2:.6g} {REF_EDGE:g} {REF_EDGE:g} {TREF / 2 - REF_EDGE:g} "
            f"{TREF:g})")
    release = f"pwl(0 {{vddd}} {ref_first - RELEASE_LEAD:.6g} {{vddd}} {ref_first - RELEASE_LEAD + 0.1e-9:.6g} 0)"
    cycles_run = simulate(ten_deck(setup, "ten", band, fcw, wave, release, t_stop, saves), "ten-cycle run")

    details = ten_figures(setup, load_wrdata(setup.folder / "ten.txt"),
                          loop_measure.read_mash_log(setup.folder / "mash_ten.txt"), npn, ref_first)
    figures = details.pop("figures")
    counts, moduli, errors = details["counts"], details["moduli"], details["errors"]
    measured, predicted = details["measured"], details["predicted"]
    power_vdda, power_vddd, worst_device = details["power_vdda"], details["power_vddd"], details["worst_device"]

    name = f"ten-cycle run loop_ten.sp at {setup.corner}, whole loop on transistors started in lock"
    print(f"# {name}: band {band}, oscillator {f0 / 1e9:.6f} GHz at the preset {vtune_preset:.4f} V, so the word is "
          f"{fcw}; first divider edge {first * 1e9:.3f} ns, reference {OFFSET * 1e12:.0f} ps ahead of it")
    print(f"# {name}: counts {' '.join(map(str, counts))} against moduli {' '.join(map(str, moduli))}; phase errors "
          f"{' '.join(f'{e * 1e12:.0f}' for e in errors)} ps; vtune change {measured * 1e3:.2f} mV against "
          f"{predicted * 1e3:.2f} mV from model/loop.py; VDDA {power_vdda * 1e3:.2f} mW, "
          f"VDDD {power_vddd * 1e3:.2f} mW; worst Vce at {worst_device} of {len(npn)} npn13G2")
    report_effort(setup, [(align_run, ALIGN_STOP), (cycles_run, t_stop)])
    for key, value in figures.items():
        print(f"# {key}: {name}")
        print(f"{key} = {value}" if key == "count_error" else f"{key} = {value:.4g}")


# SETUP
class Setup:
    def __init__(self, folder, header, netlist, vdd, vddd, corner):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header_path, self.netlist_path = Path(header).resolve(), Path(netlist).resolve() if netlist else None
        self.vdd, self.vddd, self.corner = vdd, vddd, corner
        header_text = self.header_path.read_text()
        top = ROOT / "spice/subfracsyn.sp"
        self.top_text = top.read_text()
        # signoff's header brings the top with its [spice] includes
        self.top_include = "" if "subfracsyn.sp" in header_text else f'.include "{top}"'
        if self.netlist_path:
            self.header_path = self.folder / "header_cells.spice"
            self.header_path.write_text(f'.include "{Path(header).resolve()}"\n.include "{self.netlist_path}"\n')


def loop_length(kvco, error, offset):
    """Run length after closing: the model's pull-in of the offset and the phase step to a quarter of the limit."""
    loop = Loop(kvco=kvco, n=TARGET / FREF)
    return loop.pull_in_time(error, offset, LOCK_WINDOW, SETTLE_TARGET_PPM)


def transistor():
    started = time.monotonic()
    setup = Setup(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                  float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"]), os.environ["SIGNOFF_CORNER"])
    band, v_lock, kvco, table, preset = oscillator(setup)
    seconds = {"step 1": time.monotonic() - started}

    # One ngspice at a time, as signoff spreads the benches over the cores. Either
    # failure is raised once both runs have been read.
    failure = None
    mark = time.monotonic()
    try:
        ten_cycles(setup, band)
    except (BenchError, MeasureError) as error:
        print(f"# ten-cycle run at {setup.corner} failed: {error}", flush=True)
        failure = error
    seconds["ten cycles"] = time.monotonic() - mark

    mark = time.monotonic()
    settle, plan = settling_run(setup, BLOCKS, extended(*table), kvco, preset, 7, " v(xcpf.vgp) v(xcpf.cp)")
    try:
        settle.wait()
        report_settling(setup, settle, plan, settling_figures(setup, settle, plan), v_lock, kvco,
                        "transistor bgr, pfd and cpf with the phase-domain oscillator and divider fitted in step 1")
    except (BenchError, MeasureError) as error:
        print(f"# settling run at {setup.corner} failed: {error}", flush=True)
        failure = failure or error
    finally:
        settle.stop()
        seconds["settling run"] = time.monotonic() - mark
        total = time.monotonic() - started
        print(f"# loop bench at {setup.corner}: {total / 60:.1f} minutes, "
              + ", ".join(f"{step} {spent / 60:.1f}" for step, spent in seconds.items()), flush=True)
    if failure:
        raise failure


def behavioural(folder):
    """The reference loop on behavioural pfd, pump and filter with a linear 45 MHz/V oscillator."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "header.spice").write_text(".param vdd=3.3 vddd=1.2\n.temp 27\n")
    setup = Setup(folder, Path(folder) / "header.spice", None, 3.3, 1.2, "behavioural")
    volts = np.round(np.arange(0.0, 3.31, 0.1), 2)
    kvco, v_lock = 45e6, 1.40
    blocks = BEHAVIOURAL_BLOCKS.format(path=ROOT / "benches/loop_behav_blocks.sp", middle=MIDDLE)
    settle, plan = settling_run(setup, blocks, (volts, TARGET + kvco * (volts - v_lock)), kvco, MIDDLE, 1, longest=math.inf)
    try:
        settle.wait()
    finally:
        settle.stop()
    report_settling(setup, settle, plan, settling_figures(setup, settle, plan), v_lock, kvco,
                    "behavioural pfd, pump and filter, linear oscillator 45 MHz/V")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--behavioural", action="store_true", help="the reference loop without the kit")
    parser.add_argument("--dir", default="build/loop_behav", help="run folder of the behavioural loop")
    args = parser.parse_args()
    try:
        if args.behavioural:
            behavioural(args.dir)
        else:
            transistor()
    except (BenchError, MeasureError, KeyError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
