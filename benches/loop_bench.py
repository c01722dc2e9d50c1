#!/usr/bin/env python3
"""Loop bench: oscillator and divider at the corner, the settling run, and ten cycles on transistors."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.loop import FREF, Loop, mash_sequence  # noqa: E402
from scripts import loop_measure  # noqa: E402
from scripts.measure import MeasureError, crossings, duty_pct, load_wrdata, supply_power  # noqa: E402

FCW = 1677722
TREF = 1 / FREF
REF_DELAY = 2e-9               # start of the first reference edge
REF_MID = REF_DELAY + 25e-12   # its mid-point with 50 ps edges
EDGE_DELAY = 21e-12            # phase-domain divider, threshold to mid-swing
PHASE_ERROR = 200e-12
BEHAVIOURAL_START = 1.55      # vt_mid
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                    r"no such command|is not a valid .* line|Undefined parameter|Unable to open|"
                    r"Too (few|many) parameters for subcircuit|cannot open", re.M)


class BenchError(Exception):
    pass


def target_hz(fcw=FCW):
    return fcw / 65536 * FREF


# SIMULATOR
class Run:
    """One ngspice process, started at once and checked when waited for."""

    def __init__(self, deck_path, label):
        self.deck, self.label = deck_path, label
        self.log = deck_path.with_suffix(".log")
        self.started = time.monotonic()
        self.handle = open(self.log, "w")
        self.process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                                        stdout=self.handle, stderr=subprocess.STDOUT)

    def stop(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.handle.close()

    def wait(self):
        code = self.process.wait()
        self.handle.close()
        seconds = time.monotonic() - self.started
        text = self.log.read_text(errors="replace")
        found = ERRORS.search(text)
        if code != 0 or found:
            reason = found.group(0) if found else f"exit code {code}"
            raise BenchError(f"{self.label}: ngspice failed ({reason}), see {self.log}")
        return seconds


def run_ngspice(deck_path, label):
    return Run(deck_path, label).wait()


def run_together(jobs):
    """Run (deck, label) pairs side by side and return their wall times."""
    runs = [Run(deck, label) for deck, label in jobs]
    try:
        return [run.wait() for run in runs]
    finally:
        for run in runs:
            run.stop()


def compile_cosim(folder, name, parameters):
    image = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(image)]
    command += [f"-Psfs_mash_cosim.{key}={value}" for key, value in parameters.items()]
    command += ["-s", "sfs_mash_cosim", str(ROOT / "rtl/sfs_mash.sv"), str(ROOT / "rtl/sfs_mash_cosim.sv")]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed: {done.stderr.strip()}")
    return image


def fill(template, values):
    text = (ROOT / "benches" / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z0-9_]+@", text)
    if left:
        raise BenchError(f"{template}: unfilled {sorted(set(left))}")
    return text


# OSCILLATOR TABLE
def linear_table(f_lock_hz, v_lock, kvco_hz_per_v):
    volts = np.round(np.arange(0.0, 3.31, 0.1), 2)
    return volts, f_lock_hz + kvco_hz_per_v * (volts - v_lock)


def table_text(volts, hertz):
    return ", ".join(f"{v:.4f}, {f / 1e9:.9f}" for v, f in zip(volts, hertz))


def lock_voltage(volts, hertz, f_hz):
    """Lowest tuning voltage at which the table reaches f_hz on a rising segment."""
    for index in range(volts.size - 1):
        low, high = hertz[index], hertz[index + 1]
        if low <= f_hz <= high and high > low:
            return float(volts[index] + (f_hz - low) / (high - low) * (volts[index + 1] - volts[index]))
    raise BenchError("the oscillator table does not reach the target")


# SETTLING RUN
def first_edge_plan(f_start, moduli, t_target, theta0):
    """Threshold offset that puts the edge nearest t_target there, for a constant start frequency."""
    thresholds = theta0 + np.concatenate(([0], np.cumsum(moduli)))
    reach = f_start * (t_target - 3e-9)
    index = int(np.searchsorted(thresholds - theta0, reach, side="right")) - 1
    if index < 1:
        raise BenchError("the closing edge comes before the first divider edge")
    return thresholds[index] - f_start * (t_target - EDGE_DELAY)


def closing_edge(t_close):
    """Mid-point of the first reference edge at or after t_close."""
    return REF_MID + math.ceil((t_close - REF_MID) / TREF) * TREF


def write_settle(folder, header, blocks, volts, hertz, v_start, close_edge, t_stop, phase_error=PHASE_ERROR,
                 tstep="100p", extra_control="", probes=""):
    folder.mkdir(parents=True, exist_ok=True)
    theta0 = 64
    image = compile_cosim(folder, "mash_settle", {"THETA0": theta0, "LOG": '"mash_settle.txt"', "DITHER": 1,
                                                  "PRELOAD": 1, "FCW": FCW})

    # The modulator starts from its reset state with reset released, so the
    # first cycle is P = 25 and the sequence follows.
    moduli = [25] + mash_sequence(FCW, int(t_stop * FREF * 1.2) + 10)
    f_start = float(np.interp(v_start, volts, hertz))
    phi0 = first_edge_plan(f_start, moduli, close_edge + phase_error, theta0)

    divider = fill("loop_phase_divider.sp", {
        "TABLE": table_text(volts, hertz), "PHI0": f"{phi0:.6f}", "WIDTH": 0.05,
        "CLOAD": "1p", "VVP": image.name})
    (folder / "loop_phase_divider.sp").write_text(divider)
    deck = fill("loop_settle.sp", {
        "HEADER": header, "PHASE_DIVIDER": "loop_phase_divider.sp", "TREF": f"{REF_DELAY:.4g}",
        "TCLOSE": f"{close_edge - 2e-9:.6g}", "BLOCKS": blocks, "TSTEP": tstep,
        "TSTOP": f"{t_stop:.6g}", "PROBES": probes, "EXTRA": extra_control})
    path = folder / "loop_settle.sp"
    path.write_text(deck)
    return path


def read_settle(folder, close_edge, window=2e-6):
    data = load_wrdata(folder / "settle.txt")
    t = data["time"]
    lock = loop_measure.lock_ppm(t, data["v(xdivider.phase)"], target_hz(), t[-1] - window, t[-1])
    ref_edges = crossings(t, data["v(ref)"], 0.6, "rise")
    div_edges = crossings(t, data["v(div_clk)"], 0.6, "rise")
    errors, ref_times = loop_measure.phase_errors(ref_edges, div_edges)
    closing = int(np.argmin(np.abs(ref_times - close_edge)))
    last = ref_times >= t[-1] - window
    return {"lock_ppm": lock, "points": t.size, "start_error_s": errors[closing],
            "window_error_s": (float(errors[last][0]), float(errors[last][-1])),
            "final_error_s": float(np.mean(errors[-50:])), "vtune_close": float(np.interp(close_edge, t, data["v(vtune)"])),
            "vtune_end": float(data["v(vtune)"][-1]), "data": data, "log": folder / "mash_settle.txt",
            "reference_gate": [float(np.interp(at, t, data["v(xcpf.vgp)"])) for at in (0.0, close_edge, t[-1])]
            if "v(xcpf.vgp)" in data else None}


def settling_run(folder, header, blocks, volts, hertz, v_start, t_close, t_stop, tstep, window=2e-6):
    close_edge = closing_edge(t_close)
    path = write_settle(folder, header, blocks, volts, hertz, v_start, close_edge, t_stop, tstep=tstep)
    seconds = run_ngspice(path, "settling run")
    return {**read_settle(folder, close_edge, window), "seconds": seconds}


# NETLIST
def subcircuits(text):
    """{name: (ports, body lines)} of every .subckt in a netlist, continuation lines joined."""
    lines = []
    for raw in text.split("\n"):
        # Parameter expressions hold spaces, so they go before the split.
        line = re.sub(r"\{[^}]*\}|'[^']*'", "x", raw.split("$")[0]).rstrip() if not raw.startswith("*") else ""
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line:
            lines.append(line)
    found, current = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
            found[current] = (ports, [])
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            found[current][1].append(words)
    return found


def instance_nodes(words):
    """Nodes and the subcircuit or model name of an X instance."""
    plain = [word.lower() for word in words[1:] if "=" not in word]
    return plain[:-1], plain[-1]


def walk(cells, name, prefix, mapping, visit):
    """Call visit(words, mapping, prefix) for every device line under subcircuit name, recursively."""
    ports, body = cells[name]
    for words in body:
        if words[0][0].lower() == "x":
            nodes, model = instance_nodes(words)
            if model in cells:
                inner_ports = cells[model][0]
                inner = {port: "0" if node == "0" else mapping.get(node, f"{prefix}{node}")
                         for port, node in zip(inner_ports, nodes)}
                walk(cells, model, f"{prefix}{words[0].lower()}.", inner, visit)
                continue
        visit(words, mapping, prefix)


def internal_nets(cells, name, prefix):
    """Hierarchical names of the nets inside a block that are not its ports."""
    nets = set()

    def visit(words, mapping, inner_prefix):
        if words[0][0].lower() in "xrcm":
            nodes = instance_nodes(words)[0] if words[0][0].lower() == "x" else [w.lower() for w in words[1:3]]
            for node in nodes:
                if node not in ("0", "vss", "gnd") and node not in mapping:
                    nets.add(f"{inner_prefix}{node}")

    walk(cells, name, prefix, {port: None for port in cells[name][0]}, visit)
    return sorted(nets)


def npn_terminals(cells, top, prefix, mapping):
    """(instance, collector, emitter) of every npn13G2 under a subcircuit, as global net names."""
    found = []

    def visit(words, mapping, inner_prefix):
        if words[0][0].lower() == "x":
            nodes, model = instance_nodes(words)
            if model == "npn13g2":
                name = lambda node: mapping.get(node) or ("0" if node in ("0", "vss") else f"{inner_prefix}{node}")
                found.append((f"{inner_prefix}{words[0].lower()}", name(nodes[0]), name(nodes[2])))

    walk(cells, top, prefix, mapping, visit)
    return found

BEHAVIOURAL_BLOCKS = """.include "{path}"
xpfd ref div_clk up dn vddd loop_behav_pfd
xcpf up dn close vtune loop_behav_cpf vstart={vstart}"""


def behavioural(args):
    folder = Path(args.dir).resolve()
    header = ".param vdd=3.3 vddd=1.2\n.temp 27"
    f_target = target_hz()
    volts, hertz = linear_table(f_target, 1.40, 45e6)
    v_start = BEHAVIOURAL_START
    blocks = BEHAVIOURAL_BLOCKS.format(path=ROOT / "benches/loop_behav_blocks.sp", vstart=v_start)
    result = settling_run(folder, header, blocks, volts, hertz, v_start, 0.5e-6, args.stop, "100p")
    print(f"# settling run loop_settle.sp, behavioural pfd pump filter, linear oscillator 45 MHz/V, "
          f"{result['points']} points in {result['seconds']:.0f} s, start error {result['start_error_s'] * 1e12:.0f} ps, "
          f"final phase error {result['final_error_s'] * 1e12:.1f} ps, vtune {result['vtune_end']:.4f} V")
    print("# lock_ppm: settling run, behavioural pfd pump filter and phase-domain oscillator and divider")
    print(f"lock_ppm = {result['lock_ppm']:.4g}")



# CORNER SETUP
class Setup:
    def __init__(self, args):
        self.corner = os.environ.get("SIGNOFF_CORNER")
        if self.corner:
            self.folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
            self.header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
            self.vddd = float(os.environ["SIGNOFF_VDDD"])
            self.coil = ""
        else:
            self.corner = args.corner
            self.folder = Path(args.dir).resolve() / self.corner
            self.folder.mkdir(parents=True, exist_ok=True)
            self.header, self.netlist, self.vddd = standalone_files(self.folder, self.corner, args.standin)
            self.coil = f'.include "{ROOT / "spice/coil.sp"}"'
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cells = subcircuits(self.netlist.read_text())
        # The coil comes with the header in signoff runs and is added here otherwise.
        self.top = self.folder / "subfracsyn_top.sp"
        self.top.write_text((self.coil + "\n" if self.coil else "") + (ROOT / "spice/subfracsyn.sp").read_text())
        self.divider_pins = {}
        self.reuse = None
        if getattr(args, "step1_from", None):
            if os.environ.get("SIGNOFF_CORNER"):
                raise BenchError("step 1 from an earlier run is for runs outside signoff")
            self.reuse = Path(args.step1_from).resolve()
        self.pfd_pins = {}


STANDALONE = {
    "tt": ("tt", "typ", 3.3, 1.2, 27),
    "ss": ("ss", "wcs", 3.135, 1.14, 125),
    "ff": ("ff", "bcs", 3.465, 1.26, -40),
}


def standalone_files(folder, corner, standin=None):
    """Header, cells and start-up file for a run outside signoff."""
    process, passive, vdd, vddd, temp = STANDALONE[corner]
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    sections = {"MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{passive}",
                "CAP": f"cap_{passive}", "HBT": f"hbt_{passive}", "DIO": f"dio_{process if process != 'tt' else 'tt'}"}
    lines = [f".lib {models}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".temp {temp}", f".param vdd={vdd}", f".param vddd={vddd}"]
    header = folder / "header.spice"
    header.write_text("\n".join(lines) + "\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "build/netlist" / f"{cell}.spice").read_text()
                               for cell in ("bgr", "pfd", "cpf", "vco", "div", "obuf")
                               if (ROOT / "build/netlist" / f"{cell}.spice").exists())
                       + (Path(standin).read_text() if standin else ""))
    osdi = sorted((models.parent / "osdi").glob("*.osdi"))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
                                       + "".join(f"osdi {path}\n" for path in osdi))
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    os.environ["PDK"] = "ihp-sg13g2"
    return header, netlist, vddd


# STEP 1: OSCILLATOR BAND AND DIVIDER
TUNE_POINTS = [0.5, 0.85, 1.2, 1.55, 1.9, 2.25, 2.6]
TUNE_HOLD = 3e-9
BAND_HOLD = 3e-9
LEAD = 3.5e-9       # oscillator start from the operating point
SETTLED = 1.2e-9    # switching left out of each count


def band_waves(codes, vddd):
    """Band code sources holding each of codes in turn after the start-up hold; a single code is a DC level."""
    level = lambda code, bit: vddd if code >> bit & 1 else 0
    if len(codes) == 1:
        return {f"BAND{bit}": f"dc {level(codes[0], bit)}" for bit in range(3)}
    waves = {}
    for bit in range(3):
        points = [f"0 {level(codes[0], bit)}"]
        for index, code in enumerate(codes):
            start = LEAD + index * BAND_HOLD
            points.append(f"{start + 0.1e-9:.4g} {level(code, bit)} {start + BAND_HOLD:.4g} {level(code, bit)}")
        waves[f"BAND{bit}"] = f"pwl({' '.join(points)})"
    return waves


def oscillator_loads(setup):
    """The divider at P = 25 and the buffer, or outside signoff before they exist, their input estimates."""
    if "div" in setup.cells and "obuf" in setup.cells:
        return "\n".join(["xdiv divp divn p0 p1 p2 p3 ib_div div_clk vdda vddd 0 div",
                          "xobuf outp outn ib_buf clk_out vdda vddd 0 obuf",
                          "Cclk_out clk_out 0 100f", "Cdiv_clk div_clk 0 40f"])
    if os.environ.get("SIGNOFF_CORNER"):
        raise BenchError("the netlist lacks div or obuf")
    return "\n".join(["* divider and buffer inputs not yet drawn: 30 fF estimates, bias into diode loads",
                      *(f"C{net} {net} 0 30f" for net in ("divp", "divn", "outp", "outn")),
                      *(f"XM{net} {net} {net} 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1" for net in ("ib_div", "ib_buf")),
                      "Vdiv_clk div_clk 0 0"])


DIVIDER_START = 6e-9


def divider_start(setup):
    """A static state of the divider alone, reached from ramped supplies, to hold through later operating points."""
    if "div" not in setup.cells:
        return {}
    nets = ["div_clk", *internal_nets(setup.cells, "div", "xdiv.")]
    deck = "\n".join([
        "* subfracsyn divider start state for the loop bench", f'.include "{setup.header}"',
        f'.include "{setup.netlist}"',
        "Vvdda vdda 0 pwl(0 0 1n {vdd})", "Vvddd vddd 0 pwl(0 0 1n {vddd})",
        "Iib vdda ib_div pwl(0 0 1n 0 1.1n 0.6m 1.6n 0.6m 1.7n 20u)",
        "Vinp inp 0 2.25", "Vinn inn 0 2.15", "Rinp inp divp 100", "Rinn inn divn 100",
        "Vp0 p0 0 pwl(0 0 1n {vddd})", "Vp3 p3 0 pwl(0 0 1n {vddd})", "Rp1 p1 0 1k", "Rp2 p2 0 1k",
        "xdiv divp divn p0 p1 p2 p3 ib_div div_clk vdda vddd 0 div", "Cdiv_clk div_clk 0 40f",
        ".option method=trap", ".control", f"tran 2p {DIVIDER_START:.4g} 0 2p uic",
        *(f"meas tran start{index} find v({net}) at={DIVIDER_START:.4g}" for index, net in enumerate(nets)),
        ".endc", ".end"])
    path = setup.folder / "loop_divider_start.sp"
    path.write_text(deck)
    if setup.reuse:
        shutil.copy(setup.reuse / path.with_suffix(".log").name, path.with_suffix(".log"))
    else:
        run_ngspice(path, "divider start")
    return read_values(path.with_suffix(".log"), "start", nets, "divider start")


def oscillator_deck(setup, name, codes, tune_wave, analysis):
    # The divider's own operating point does not converge, so its nodes are held at a
    # state reached from ramped supplies until the transient starts.
    pins = "\n".join(f".ic v({net})={value:.6g}" for net, value in setup.divider_pins.items())
    deck = fill("loop_vco.sp", {"HEADER": setup.header, "NETLIST": setup.netlist, "COIL": setup.coil,
                                "TUNE_WAVE": tune_wave, "LOADS": oscillator_loads(setup) + "\n" + pins,
                                **band_waves(codes, setup.vddd), "ANALYSIS": analysis})
    path = setup.folder / f"{name}.sp"
    path.write_text(deck)
    return path


def reuse_or_run(setup, jobs, outputs):
    """Run the jobs, or outside signoff, take their outputs from an earlier run's folder."""
    if not setup.reuse:
        return max(run_together(jobs))
    for name in outputs:
        shutil.copy(setup.reuse / name, setup.folder / name)
    return 0.0


def measure_bands(setup):
    """Centre frequency of every band at vtune 1.55 V, from two transients of four codes each."""
    groups = [list(range(0, 4)), list(range(4, 8))]
    jobs = []
    for index, codes in enumerate(groups):
        analysis = (f"tran 4p {LEAD + len(codes) * BAND_HOLD:.4g} 0 4p\nset wr_singlescale\nset wr_vecnames\n"
                    f"wrdata bands{index}.txt v(lp) v(ln)")
        jobs.append((oscillator_deck(setup, f"loop_vco_bands{index}", codes, "dc 1.55", analysis),
                     f"band search {index}"))
    seconds = reuse_or_run(setup, jobs, [f"bands{index}.txt" for index in range(len(groups))])
    centre = {}
    for index, codes in enumerate(groups):
        data = load_wrdata(setup.folder / f"bands{index}.txt")
        for slot, code in enumerate(codes):
            start = LEAD + slot * BAND_HOLD
            centre[code] = frequency(data, start + SETTLED, start + BAND_HOLD)
    return centre, seconds


def frequency(data, t_start, t_stop):
    from scripts.measure import frequency as measure_frequency
    return measure_frequency(data["time"], data["v(lp)"] - data["v(ln)"], 0.0, t_start, t_stop)


def measure_tables(setup, bands):
    """f(vtune) at TUNE_POINTS in each of bands, one transient per band side by side."""
    jobs = []
    for band in bands:
        wave = [f"pwl(0 {TUNE_POINTS[0]}"]
        for slot, volts in enumerate(TUNE_POINTS):
            start = LEAD + slot * TUNE_HOLD
            wave.append(f"{start + 0.2e-9:.4g} {volts} {start + TUNE_HOLD:.4g} {volts}")
        analysis = (f"tran 4p {LEAD + len(TUNE_POINTS) * TUNE_HOLD:.4g} 0 4p\nset wr_singlescale\nset wr_vecnames\n"
                    f"wrdata table{band}.txt v(lp) v(ln) v(div_clk) v(vtune)")
        jobs.append((oscillator_deck(setup, f"loop_vco_table{band}", [band], " ".join(wave) + ")", analysis),
                     f"oscillator table of band {band}"))
    seconds = reuse_or_run(setup, jobs, [f"table{band}.txt" for band in bands])
    tables = {}
    for band in bands:
        data = load_wrdata(setup.folder / f"table{band}.txt")
        hertz = [frequency(data, LEAD + slot * TUNE_HOLD + SETTLED, LEAD + (slot + 1) * TUNE_HOLD)
                 for slot in range(len(TUNE_POINTS))]
        counts = []
        if "div" in setup.cells:
            div_edges = crossings(data["time"], data["v(div_clk)"], setup.vddd / 2, "rise")
            div_edges = div_edges[div_edges > LEAD]
            if div_edges.size >= 2:
                counts = list(loop_measure.cycle_counts(data["time"], data["v(lp)"] - data["v(ln)"], div_edges))
        tables[band] = (np.array(TUNE_POINTS), np.array(hertz), counts)
    return tables, seconds


def extended_table(volts, hertz):
    """The measured points with a linear extension to 0 V and 3.3 V, so that the loop sees gain beyond them."""
    low = hertz[0] - (hertz[1] - hertz[0]) / (volts[1] - volts[0]) * volts[0]
    high = hertz[-1] + (hertz[-1] - hertz[-2]) / (volts[-1] - volts[-2]) * (3.3 - volts[-1])
    return np.concatenate(([0.0], volts, [3.3])), np.concatenate(([low], hertz, [high]))


def local_gain(volts, hertz, v_at):
    index = int(np.clip(np.searchsorted(volts, v_at) - 1, 0, volts.size - 2))
    return (hertz[index + 1] - hertz[index]) / (volts[index + 1] - volts[index])


# STEP 2: SETTLING RUN ON TRANSISTOR PFD, CPF AND BGR
CODE_NETS = ["en", "band0", "band1", "band2", "icp0", "icp1", "icp2", "icp3", "icp4", "icp5"]
STATE_BLOCKS = ("bgr", "pfd", "cpf")
STATE_NETS = ["vbg", "vcm", "vt_lo", "vt_mid", "vt_hi", "ib_pfd", "ib_opa", "up", "upb", "dn", "dnb", "vtune"]
PRESET_CODE = 1         # vt_sel: vtune follows the cpf's vt_mid input
T_CLOSE = 1.2e-6        # preset held while the pump's switched-capacitor reference settles from its static state
LOCK_LIMIT_PPM = 10
STATE_AFTER = 0.1e-6    # lock held before the state is taken for step 3
SETTLE_PROBES = " v(xcpf.cp) v(xcpf.vgp)"


def code_sources(band, vddd, icp=24):
    levels = {"en": 1, **{f"band{bit}": band >> bit & 1 for bit in range(3)},
              **{f"icp{bit}": icp >> bit & 1 for bit in range(6)}}
    return "\n".join(f"V{net} {net}_source 0 {vddd * levels[net]}\nR{net} {net}_source {net} 1k" for net in CODE_NETS)


def preset_sources(code, t_release, vddd):
    lines = []
    for bit in range(2):
        level = vddd if code >> bit & 1 else 0
        wave = f"pwl(0 {level} {t_release:.6g} {level} {t_release + 100e-12:.6g} 0)" if t_release else f"dc {level}"
        lines.append(f"Vvt_sel{bit} vt_sel{bit}_source 0 {wave}\nRvt_sel{bit} vt_sel{bit}_source vt_sel{bit} 1k")
    return "\n".join(lines)


def transistor_blocks(setup, band, t_release, preset_volts):
    return "\n".join([
        f'.include "{setup.netlist}"',
        code_sources(band, setup.vddd),
        preset_sources(PRESET_CODE, t_release, setup.vddd),
        "xbgr en vbg vcm vt_lo vt_mid vt_hi ib_pfd ib_opa ib_vco ib_var ib_div ib_buf vdda 0 bgr",
        "xpfd ref div_clk ib_pfd up upb dn dnb wide vddd 0 pfd",
        "xcpf up upb dn dnb ref icp0 icp1 icp2 icp3 icp4 icp5 vt_sel0 vt_sel1 vt_lo vt_preset vt_hi vcm vbg ib_opa",
        "+ vtune vt_low vt_high vdda vddd 0 cpf",
        "* The preset voltage is the lock point of the measured f(vtune), so the bench drives",
        "* the cpf's vt_mid input and the bgr's vt_mid output sees only its wire.",
        f"Vpreset vt_preset_source 0 {preset_volts:.5f}",
        "Rpreset vt_preset_source vt_preset 1k",
        "* bias outputs of the absent oscillator, divider and buffer, each into its diode load",
        *(f"XMload_{net} {net} {net} 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1" for net in ("ib_vco", "ib_var", "ib_div", "ib_buf")),
        "* wire load estimates",
        *(f"Cw_{net} {net} 0 10f" for net in ("up", "upb", "dn", "dnb")),
        "Cw_ref ref 0 40f", "Cw_vtune vtune 0 30f", "Cw_vt_mid vt_mid 0 40f", "Cw_vt_preset vt_preset 0 40f",
        "* bgr, pfd and pump together find no operating point, so bgr and pfd are held at",
        "* their own until the transient starts.",
        pins_text({**setup.pfd_pins, **pump_start()[0]}),
        "\n".join(f".nodeset v({net})={value:.6g}" for net, value in pump_start()[1].items())])


def pfd_start_deck(setup):
    """Operating point of bgr and pfd alone, whose state is held while the pump joins them."""
    nets = ["up", "upb", "dn", "dnb", "wide", "vbg", "vcm", "vt_lo", "vt_mid", "vt_hi",
            *internal_nets(setup.cells, "pfd", "xpfd."), *internal_nets(setup.cells, "bgr", "xbgr.")]
    deck = "\n".join([
        "* subfracsyn pfd start state for the loop bench", f'.include "{setup.header}"', f'.include "{setup.netlist}"',
        "Vvddd vddd 0 {vddd}", "Vvdda vdda 0 {vdd}", "Vref ref 0 0", "Vfb div_clk 0 0", "Ven en_source 0 {vddd}",
        "Ren en_source en 1k",
        "xbgr en vbg vcm vt_lo vt_mid vt_hi ib_pfd ib_opa ib_vco ib_var ib_div ib_buf vdda 0 bgr",
        "xpfd ref div_clk ib_pfd up upb dn dnb wide vddd 0 pfd",
        *(f"XMload_{net} {net} {net} 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1"
          for net in ("ib_opa", "ib_vco", "ib_var", "ib_div", "ib_buf")),
        *(f"Cw_{net} {net} 0 10f" for net in ("up", "upb", "dn", "dnb")),
        ".control", "op", *(f"print v({net})" for net in nets), ".endc", ".end"])
    path = setup.folder / "loop_pfd_start.sp"
    path.write_text(deck)
    return path, nets


def read_pfd_start(path, nets):
    text = path.with_suffix(".log").read_text()
    values = {}
    for net in nets:
        found = re.search(rf"^v\({re.escape(net)}\)\s*=\s*(\S+)", text, re.M)
        if not found:
            raise BenchError(f"pfd start: no value for {net}")
        values[net] = float(found.group(1))
    return values


def pump_start():
    """Start values of the cpf's switched-capacitor reference, from the .ic and .nodeset lines of the pump bench.

    From a static reference the operating point puts this loop far from its clocked state, and it
    takes microseconds to get there, so it is held at the pump bench's values instead."""
    text = (ROOT / "benches/pump.sp").read_text()
    found = {".ic": {}, ".nodeset": {}}
    for line in text.splitlines():
        kind = line.split()[0].lower() if line.strip() else ""
        if kind in found:
            for net, value in re.findall(r"v\(xcpf\.(\w+)\)\s*=\s*([-+0-9.eE]+)", line):
                if net not in ("cm", "cp"):
                    found[kind][f"xcpf.{net}"] = float(value)
    if "xcpf.vgp" not in found[".ic"]:
        raise BenchError("benches/pump.sp gives no start value for xcpf.vgp")
    return found[".ic"], found[".nodeset"]


def pins_text(pins):
    return "\n".join(f".ic v({net})={value:.6g}" for net, value in pins.items())


def preset_op(setup, band, preset_volts):
    """vtune and vbg at the operating point of the settling deck with the preset held."""
    deck = "\n".join([
        "* subfracsyn loop preset operating point", f'.include "{setup.header}"',
        "Vvddd vddd 0 {vddd}", "Vvdda vdda 0 {vdd}", "Vref ref 0 0", "Vfb div_clk 0 0",
        transistor_blocks(setup, band, 0, preset_volts),
        ".control", "op", "print v(vtune) v(vbg)", ".endc", ".end"])
    path = setup.folder / "loop_preset_op.sp"
    path.write_text(deck)
    return path


def read_preset_op(path):
    text = path.with_suffix(".log").read_text()
    values = {}
    for name in ("vtune", "vbg"):
        found = re.search(rf"^v\({name}\)\s*=\s*(\S+)", text, re.M)
        if not found:
            raise BenchError(f"preset operating point: no value for {name}")
        values[name] = float(found.group(1))
    return values


def state_measures(setup, t_at):
    nets = list(STATE_NETS)
    for block in STATE_BLOCKS:
        nets += internal_nets(setup.cells, block, f"x{block}.")
    lines = [f"meas tran state{index} find v({net}) at={t_at:.6g}" for index, net in enumerate(nets)]
    return nets, "\n".join(lines)


def read_values(log, prefix, nets, what):
    text = log.read_text()
    values = {}
    for index, net in enumerate(nets):
        found = re.search(rf"^{prefix}{index}\s*=\s*(\S+)", text, re.M)
        if not found:
            raise BenchError(f"{what}: no value for {net}")
        values[net] = float(found.group(1))
    return values


def settle_plan(setup, band, table_volts, table_hertz, preset_volts, v_start, close_edge, t_stop, phase_error,
                name, state=False):
    extra, nets = "", []
    if state:
        nets, extra = state_measures(setup, t_stop)
    blocks = transistor_blocks(setup, band, close_edge - 2e-9, preset_volts)
    path = write_settle(setup.folder / name, f'.include "{setup.header}"', blocks, table_volts, table_hertz,
                        v_start, close_edge, t_stop, phase_error, extra_control=extra, probes=SETTLE_PROBES)
    return path, nets


# STEP 3: TEN CYCLES ON TRANSISTORS
OFFSET = 150e-12            # reference ahead of the divider
TOP_NETS = ("ref_in clk_out div_clk wide vt_low vt_high en band0 band1 band2 icp0 icp1 icp2 icp3 icp4 icp5 "
            "vt_sel0 vt_sel1 p0 p1 p2 p3 vdda vddd 0")
PORT_NETS = ("div_clk", "clk_out")
CYCLES = 10
SNAPSHOT_FROM = 6e-9        # oscillator and divider running
SNAPSHOT_DELAY = 0.3e-9     # after the falling divider edge
RESTART = 1.5e-9            # oscillator restart and the reference lead, before the next divider edge
ALIGN_STOP = 16e-9


def top_name(net):
    return net if net in PORT_NETS else f"xtop.{net}"


def snapshot_deck(setup, band, v_lock):
    """Divider and buffer state just after a falling divider edge, at the lock point.

    div_clk must be low in the snapshot, as it is in the settled pfd state, or the pfd
    would take its release for a divider edge."""
    nets = ["ib_vco", "ib_var", "ib_div", "ib_buf", *PORT_NETS]
    for block in ("div", "obuf"):
        nets += internal_nets(setup.cells, block, f"x{block}.")
    analysis = "\n".join([
        f"tran 4p {SNAPSHOT_FROM + 9e-9:.4g} 0 4p",
        f"meas tran edge when v(div_clk)={setup.vddd / 2:g} fall=1 td={SNAPSHOT_FROM:.4g}",
        f"let snap_time = edge + {SNAPSHOT_DELAY:.4g}",
        *(f"meas tran snap{index} find v({net}) at=$&snap_time" for index, net in enumerate(nets)),
        "set wr_singlescale", "set wr_vecnames", "wrdata snapshot.txt v(div_clk)"])
    return oscillator_deck(setup, "loop_snapshot", [band], f"dc {v_lock:.5f}", analysis), nets


def read_snapshot(setup, path, nets):
    values = read_values(path.with_suffix(".log"), "snap", nets, "snapshot run")
    data = load_wrdata(setup.folder / "snapshot.txt")
    falls = crossings(data["time"], data["v(div_clk)"], setup.vddd / 2, "fall")
    falls = falls[falls > SNAPSHOT_FROM]
    if falls.size == 0:
        raise BenchError("snapshot run: no falling divider edge")
    snap_time = falls[0] + SNAPSHOT_DELAY
    rises = crossings(data["time"], data["v(div_clk)"], setup.vddd / 2, "rise")
    rises = rises[rises > falls[0]]
    if rises.size and rises[0] < snap_time + RESTART:
        raise BenchError(f"snapshot run: the next divider edge is {(rises[0] - snap_time) * 1e9:.2f} ns after the "
                         "snapshot, too soon for the restart")
    return {top_name(net): value for net, value in values.items()}


def transistor_deck(setup, name, band, pins, mash, ref_wave, analysis):
    # .ic without uic holds these nodes through the operating point and frees them at
    # the first step, so every device's inner nodes start consistent with them.
    ic = [f".ic v({net})={value:.6g}" for net, value in pins.items()]
    parameters = {"FCW": FCW, "DITHER": 1, "PRELOAD": 1, "ACC1_INIT": mash[2], "ACC2_INIT": mash[3],
                  "C2_INIT": mash[4], "P_INIT": mash[1] - 16, "LFSR_INIT": mash[5], "LOG": f'"mash_{name}.txt"'}
    image = compile_cosim(setup.folder, f"mash_{name}", parameters)
    deck = fill("loop_transistor.sp", {
        "HEADER": setup.header, "NETLIST": setup.netlist, "TOP": setup.top, "REF_WAVE": ref_wave,
        "CODES": code_sources(band, setup.vddd) + "\n" + preset_sources(0, 0, setup.vddd),
        "VVP": image.name, "IC": "\n".join(ic), "ANALYSIS": analysis})
    path = setup.folder / f"loop_{name}.sp"
    path.write_text(deck)
    return path


def transistor_runs(setup, band, pins, mash):
    # alignment run without reference edges: the first divider edge after the restart
    align = transistor_deck(setup, "align", band, pins, mash, "dc 0",
                            f"tran 4p {ALIGN_STOP:.4g} 0 4p\nset wr_singlescale\nset wr_vecnames\n"
                            "wrdata align.txt v(div_clk) v(xtop.lp) v(xtop.ln)")
    seconds = run_ngspice(align, "alignment run")
    data = load_wrdata(setup.folder / "align.txt")
    edges = crossings(data["time"], data["v(div_clk)"], setup.vddd / 2, "rise")
    if edges.size == 0:
        raise BenchError("alignment run: no divider edge")
    first = float(edges[0])
    if first < OFFSET + 0.5e-9:
        raise BenchError(f"alignment run: the first divider edge at {first * 1e9:.2f} ns leaves no room for the reference")

    # ten reference cycles with the reference ahead by OFFSET
    ref_start = first - OFFSET
    stop = ref_start + CYCLES * TREF + 1.5e-9
    cells = {**setup.cells, **subcircuits(setup.top.read_text())}
    nets = TOP_NETS.split()
    npn = npn_terminals(cells, "subfracsyn", "xtop.", dict(zip(cells["subfracsyn"][0], nets)))
    nodes = sorted({node for _, collector, emitter in npn for node in (collector, emitter) if node != "0"})
    vectors = "v(ref_in) v(div_clk) v(xtop.lp) v(xtop.ln) v(xtop.vtune) v(clk_out) i(vvdda) i(vvddd) " + \
        " ".join(f"v({node})" for node in nodes)
    wave = f"pulse(0 {setup.vddd} {ref_start - 25e-12:.6g} 50p 50p 3.95n 8n)"
    ten = transistor_deck(setup, "ten", band, pins, mash, wave,
                          f"tran 4p {stop:.6g} 0 4p\nset wr_singlescale\nset wr_vecnames\nwrdata ten.txt {vectors}")
    ten_seconds = run_ngspice(ten, "ten-cycle run")
    return ref_start, npn, seconds, ten_seconds, first


def ten_cycle_figures(setup, ref_start, npn):
    data = load_wrdata(setup.folder / "ten.txt")
    t = data["time"]
    window = (ref_start - 1e-9, ref_start + CYCLES * TREF)
    ref_edges = crossings(t, data["v(ref_in)"], setup.vddd / 2, "rise")
    div_edges = crossings(t, data["v(div_clk)"], setup.vddd / 2, "rise")
    div_edges = div_edges[div_edges >= window[0]][:CYCLES + 1]
    if div_edges.size < CYCLES + 1:
        raise BenchError(f"ten-cycle run: {div_edges.size} divider edges, {CYCLES + 1} needed")

    log = loop_measure.read_mash_log(setup.folder / "mash_ten.txt")
    moduli = loop_measure.moduli_for_edges(log[:, 0].astype(float), log[:, 1].astype(int), div_edges[:-1], 0.5e-9)
    counts = loop_measure.cycle_counts(t, data["v(xtop.lp)"] - data["v(xtop.ln)"], div_edges)
    count = loop_measure.count_error(counts, moduli)

    errors, ref_times = loop_measure.phase_errors(ref_edges, div_edges)
    vtune_start = loop_measure.window_mean(t, data["v(xtop.vtune)"], ref_start - 1e-9, ref_start - 0.1e-9)
    last = (ref_start + (CYCLES - 1) * TREF, ref_start + CYCLES * TREF)
    measured = loop_measure.window_mean(t, data["v(xtop.vtune)"], *last) - vtune_start
    predicted = Loop().vtune_change(errors, ref_times, *last)
    ratio = loop_measure.correction_ratio(measured, predicted)

    span = (ref_start, ref_start + CYCLES * TREF)
    vdd = float(os.environ.get("SIGNOFF_VDD", STANDALONE.get(setup.corner, (0, 0, 3.3))[2]))
    power_vdda = supply_power(t, data["i(vvdda)"], vdd, *span)
    power_vddd = supply_power(t, data["i(vvddd)"], setup.vddd, *span)
    duty = duty_pct(t, data["v(clk_out)"], setup.vddd / 2, *span)
    inside = (t >= span[0]) & (t <= span[1])
    vce = {}
    for instance, collector, emitter in npn:
        v_c = data[f"v({collector})"][inside] if collector != "0" else 0.0
        v_e = data[f"v({emitter})"][inside] if emitter != "0" else 0.0
        vce[instance] = float(np.max(v_c - v_e))
    if not vce:
        raise BenchError("no npn13G2 found in the loop")
    worst_name, worst_vce = loop_measure.worst_vce(vce)
    return {"count_error": count, "counts": counts, "moduli": moduli, "errors": errors,
            "measured": measured, "predicted": predicted, "correction_ratio": ratio,
            "power_mw": (power_vdda + power_vddd) * 1e3, "power_vdda_mw": power_vdda * 1e3,
            "power_vddd_mw": power_vddd * 1e3, "duty_pct": duty, "vce_max_v": worst_vce, "vce_device": worst_name}


def oscillator_step(setup, f_target):
    """Band and f(vtune) for the target: the bands on either side of it at 1.55 V, keeping the one that
    reaches it nearest the middle of the tuning range."""
    centre, seconds_bands = measure_bands(setup)
    above = [code for code in centre if centre[code] >= f_target]
    below = [code for code in centre if centre[code] < f_target]
    candidates = ([min(above, key=centre.get)] if above else []) + ([max(below, key=centre.get)] if below else [])
    tables, seconds_table = measure_tables(setup, candidates)
    reach = {}
    for band, (volts, hertz, _) in tables.items():
        try:
            reach[band] = lock_voltage(volts, hertz, f_target)
        except BenchError:
            pass
    print(f"# step 1 at {setup.corner}: centre frequencies at 1.55 V "
          + " ".join(f"{code}:{centre[code] / 1e9:.4f}" for code in range(8)) + " GHz")
    for band, (volts, hertz, counts) in tables.items():
        print(f"# step 1 at {setup.corner}: band {band} f(vtune) {' '.join(f'{f / 1e9:.4f}' for f in hertz)} GHz at "
              f"{' '.join(map(str, TUNE_POINTS))} V, lock point "
              f"{f'{reach[band]:.3f} V' if band in reach else 'out of reach'}, divider counts at P 25 "
              f"{' '.join(map(str, counts)) or 'none'}")
    if not reach:
        raise BenchError("no band reaches the target")
    band = min(reach, key=lambda code: abs(reach[code] - 1.55))
    table_volts, table_hertz = extended_table(*tables[band][:2])
    return table_volts, table_hertz, band, seconds_bands, seconds_table


def step_three(setup, band, v_lock, snapshot, short_path, state_nets):
    state = read_values(short_path.with_suffix(".log"), "state", state_nets, "state run")
    mash = loop_measure.read_mash_log(short_path.parent / "mash_settle.txt")[-1]
    pins = {**{top_name(net): value for net, value in state.items()}, **snapshot}
    ref_start, npn, seconds_align, seconds_ten, first = transistor_runs(setup, band, pins, mash)
    figures = ten_cycle_figures(setup, ref_start, npn)
    figures.update(seconds_align=seconds_align, seconds_ten=seconds_ten, first_edge=first)
    return figures


def transistor(args):
    started = time.monotonic()
    setup = Setup(args)
    corner = setup.corner
    f_target = target_hz()

    # step 1
    step_started = time.monotonic()
    setup.divider_pins = divider_start(setup)
    seconds_start = time.monotonic() - step_started
    if args.linear_table:
        if os.environ.get("SIGNOFF_CORNER"):
            raise BenchError("the linear table is for runs outside signoff")
        band, seconds_bands, seconds_table = 0, 0, 0
        table_volts, table_hertz = linear_table(f_target, 1.40, 45e6)
        print("# step 1 not run: linear oscillator table, 45 MHz/V, lock at 1.40 V")
    else:
        table_volts, table_hertz, band, seconds_bands, seconds_table = oscillator_step(setup, f_target)
    v_lock = lock_voltage(table_volts, table_hertz, f_target)
    kvco = local_gain(table_volts, table_hertz, v_lock)

    # The run ends once the 200 ps start error, by the linear model with the measured
    # gain, leaves every later 2 us average under half the limit.
    loop = Loop(kvco=kvco, n=f_target / FREF)
    after = loop.settling_time(PHASE_ERROR, args.window, LOCK_LIMIT_PPM / 2)
    if args.after:
        if os.environ.get("SIGNOFF_CORNER"):
            raise BenchError("a forced run length is for runs outside signoff")
        after = args.after
    close_edge = closing_edge(T_CLOSE)
    t_stop = close_edge + after
    state_stop = REF_DELAY + math.floor((close_edge + STATE_AFTER - REF_DELAY) / TREF) * TREF - 1e-9

    # pfd start and preset operating point, with the divider snapshot for step 3 beside them
    step_started = time.monotonic()
    pfd_path, pfd_nets = pfd_start_deck(setup)
    snapshot_run, settle = None, None
    if not args.settle_only:
        snap_path, snap_nets = snapshot_deck(setup, band, v_lock)
        snapshot_run = Run(snap_path, "snapshot run")
    failure, figures, seconds_state = None, None, 0
    try:
        run_ngspice(pfd_path, "pfd start")
        setup.pfd_pins = read_pfd_start(pfd_path, pfd_nets)
        preset_path = preset_op(setup, band, v_lock)
        run_ngspice(preset_path, "preset operating point")
        preset = read_preset_op(preset_path)
        preset_volts = 2 * v_lock - preset["vtune"]
        seconds_preset = time.monotonic() - step_started
        print(f"# preset at {corner}: lock point {v_lock:.4f} V, local gain {kvco / 1e6:.1f} MHz/V, follower gives "
              f"{preset['vtune']:.4f} V from {v_lock:.4f} V, so the preset source is set to {preset_volts:.4f} V; "
              f"run ends {after * 1e6:.2f} us after closing at {close_edge * 1e6:.3f} us", flush=True)

        # step 2 in the background; its short copy with no phase error gives step 3 its state
        settle_path, _ = settle_plan(setup, band, table_volts, table_hertz, preset_volts, v_lock, close_edge, t_stop,
                                     PHASE_ERROR, "settle")
        settle = Run(settle_path, "settling run")
        try:
            if snapshot_run:
                snapshot_run.wait()
                snapshot = read_snapshot(setup, snap_path, snap_nets)
                short_path, state_nets = settle_plan(setup, band, table_volts, table_hertz, preset_volts, v_lock,
                                                     close_edge, state_stop, 0.0, "state", state=True)
                seconds_state = run_ngspice(short_path, "state run")
                figures = step_three(setup, band, v_lock, snapshot, short_path, state_nets)
        except (BenchError, MeasureError) as error:
            failure = error
    except BaseException:
        for run in (snapshot_run, settle):
            if run:
                run.stop()
        raise
    seconds_settle = settle.wait()
    result = read_settle(setup.folder / "settle", close_edge, args.window)
    print(f"# settling run at {corner}: band {band}, preset {preset_volts:.4f} V into the cpf's vt_mid input, vtune "
          f"{result['vtune_close']:.4f} V at closing against lock point {v_lock:.4f} V, start error "
          f"{result['start_error_s'] * 1e12:.0f} ps, error {result['window_error_s'][0] * 1e12:.1f} ps and "
          f"{result['window_error_s'][1] * 1e12:.1f} ps at the ends of the lock window, pump reference gate "
          f"{' '.join(f'{v:.3f}' for v in result['reference_gate'])} V at start, closing and end, {result['points']} points "
          f"in {seconds_settle:.0f} s")
    print(f"# lock_ppm: settling run loop_settle.sp at {corner}, schematic pfd cpf bgr, phase-domain oscillator "
          "and divider fitted to step 1")
    print(f"lock_ppm = {result['lock_ppm']:.4g}")
    if failure:
        raise failure
    if figures is None:
        print(f"# wall time {time.monotonic() - started:.0f} s, ten-cycle run not made")
        return

    run = f"ten-cycle run loop_ten.sp at {corner}, schematic of the whole loop started in lock"
    print(f"# {run}: counts {' '.join(map(str, figures['counts']))} against moduli "
          f"{' '.join(map(str, figures['moduli']))}, phase errors "
          f"{' '.join(f'{e * 1e12:.0f}' for e in figures['errors'])} ps, vtune change "
          f"{figures['measured'] * 1e3:.2f} mV against {figures['predicted'] * 1e3:.2f} mV from model/loop.py, "
          f"power VDDA {figures['power_vdda_mw']:.2f} mW VDDD {figures['power_vddd_mw']:.2f} mW, "
          f"worst Vce at {figures['vce_device']}")
    for name in ("count_error", "correction_ratio", "power_mw", "duty_pct", "vce_max_v"):
        print(f"# {name}: {run}")
        value = figures[name]
        print(f"{name} = {value}" if name == "count_error" else f"{name} = {value:.4g}")
    print(f"# wall time {time.monotonic() - started:.0f} s: divider start {seconds_start:.0f} s, bands "
          f"{seconds_bands:.0f} s, table {seconds_table:.0f} s, "
          f"preset and snapshot {seconds_preset:.0f} s, settling {seconds_settle:.0f} s beside state "
          f"{seconds_state:.0f} s, alignment {figures['seconds_align']:.0f} s and ten cycles "
          f"{figures['seconds_ten']:.0f} s")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--behavioural", action="store_true", help="reference loop without the kit")
    parser.add_argument("--dir", default="build/loop_behav")
    parser.add_argument("--stop", type=float, default=10.5e-6)
    parser.add_argument("--corner", default="tt", help="corner for a run outside signoff")
    parser.add_argument("--window", type=float, default=2e-6, help="lock window at the end of the settling run")
    parser.add_argument("--settle-only", action="store_true")
    parser.add_argument("--after", type=float, help="settling time after closing, outside signoff only")
    parser.add_argument("--step1-from", help="folder of an earlier run whose step 1 is taken, outside signoff only")
    parser.add_argument("--linear-table", action="store_true", help="skip step 1, outside signoff only")
    parser.add_argument("--standin", help="extra subcircuits for cells not yet drawn, outside signoff only")
    args = parser.parse_args()
    try:
        if args.behavioural:
            behavioural(args)
        else:
            transistor(args)
    except (BenchError, MeasureError) as error:
        print(f"# loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
