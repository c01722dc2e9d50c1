import csv
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from scripts.measure import MeasureError, frequency, load_wrdata, worst  # noqa: E402

BANDS = 8
# The ends of the usable range, the trim's points (vt_lo, vt_mid, vt_hi) and 2.4 V, where the gain falls off at ss
TABLE = np.array([0.5, 0.9, 1.55, 2.2, 2.4, 2.6])
RAILS = (0.05, 3.0)    # vtune where the cpf bench's 2 ns trains end at ff (1.4 us up from vt_hi, 1.3 us dn from vt_lo), read for the oxide
RAIL_BANDS = (0,)
PUSH_VTUNE = (0.5, 2.6)
PUSH_BANDS = (0, 7)
PUSH_STEP = 0.1        # VDDA above the corner's supply
T_START = 3.5e-9       # first window, within 0.4 MHz of a 12 ns start at tt, ss and ff
T_MEASURE = 1.25e-9    # at least three rising edges down to 2.5 GHz
TIME_STEP = 7e-12      # 8 ps stopped band 0 at ff with a time step too small in an npn13G2; about 1.6 MHz a ps
R_TUNE = 1e3           # loop filter output at the step's time scale
KVCO_LOW, KVCO_HIGH = 0.9, 2.2   # the trim's two points, vt_lo and vt_hi
FLAT_LOW, FLAT_HIGH = KVCO_LOW, KVCO_HIGH
OUTPUTS = ["divp", "divn", "outp", "outn"]
VCO_NETS = ["vtune", "band0", "band1", "band2", "en", "ib_vco", "ib_var", "lp", "ln", "lc",
            "divp", "divn", "outp", "outn", "vdda_vco", "vddd_vco", "0"]

# STEPPED TUNING FOR THE LOOP BENCH
# The loop bench reads its f(vtune) tables from one transient a band through VTUNE. A step leaves the
# varactors' vk ladder moving for 15 to 20 ns, so each point after a step reads up to 7 MHz low
# against a run from its own operating point, which this bench uses.
VTUNE = np.array([0.5, 0.7, 0.9, 1.55, 2.2, 2.4, 2.6])
T_LEAD = 4e-9
T_EDGE = 0.5e-9
T_SETTLE = 2e-9
T_STEP = T_MEASURE + T_EDGE + T_SETTLE


class BenchError(Exception):
    pass


# DECK
def netlist_text(path, depth=0):
    """A netlist with its .include files written out."""
    path = Path(path)
    if depth > 8:
        raise BenchError(f"{path}: includes nest too deep")
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".include" and len(words) > 1:
            included = Path(words[1].strip("\"'"))
            lines.append(netlist_text(included if included.is_absolute() else path.parent / included, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def vco_hbts(netlist_text):
    """Collector, base and emitter nets of every npn13G2 in the vco subcircuit, as seen from the bench."""
    match = re.search(r"^\.subckt\s+vco\s+(.*?)$(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise BenchError("no .subckt vco in the netlist")
    ports = match.group(1).split()
    if len(ports) != len(VCO_NETS):
        raise BenchError(f"vco has {len(ports)} ports, the bench connects {len(VCO_NETS)}")
    outside = dict(zip(ports, VCO_NETS))
    hbts = {}
    for line in match.group(2).replace("\n+", " ").splitlines():
        fields = line.split()
        if len(fields) > 4 and fields[0][0] in "xX" and "npn13g2" in (field.lower() for field in fields[4:6]):
            hbts[fields[0].lower()] = [outside.get(node, f"xvco.{node}") for node in fields[1:4]]
    if not hbts:
        raise BenchError("no npn13G2 in the vco subcircuit")
    return hbts


def vco_varactors(netlist_text):
    """Channel nets of every varactor segment in the vco subcircuit, as seen from the bench."""
    match = re.search(r"^\.subckt\s+vco\s.*?$(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise BenchError("no .subckt vco in the netlist")
    gates = []
    for line in match.group(1).replace("\n+", " ").splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0][0] in "xX" and fields[-1].lower() == "vco_var":
            gates += [f"xvco.{fields[0].lower()}.gp", f"xvco.{fields[0].lower()}.gn"]
    if not gates:
        raise BenchError("no vco_var segment in the vco subcircuit")
    return gates


def stimulus():
    """Tuning voltage as a sum of tanh steps, with its stop time."""
    terms = []
    for index in range(1, len(VTUNE)):
        centre = T_LEAD + (index - 1) * T_STEP + T_MEASURE + T_EDGE / 2
        half = (VTUNE[index] - VTUNE[index - 1]) / 2
        terms.append(f"{half:.4f}*(1+tanh((time-{centre:.6g})/{T_EDGE / 8:.4g}))")
    stop = T_LEAD + (len(VTUNE) - 1) * T_STEP + T_MEASURE
    return f"{VTUNE[0]:.3f}+" + "+".join(terms), stop


def windows():
    return [(T_LEAD + index * T_STEP, T_LEAD + index * T_STEP + T_MEASURE) for index in range(len(VTUNE))]


def points(band):
    """Tuning voltage and VDDA offset of every run of a band: the table, the rails, then pushing."""
    runs = [(float(volts), 0.0) for volts in TABLE]
    if band in RAIL_BANDS:
        runs += [(volts, 0.0) for volts in RAILS]
    if band in PUSH_BANDS:
        runs += [(volts, PUSH_STEP) for volts in PUSH_VTUNE]
    return runs


def run_name(band, run):
    return f"vco_band{band}_{run}"


def deck(band, volts, supply, header, netlist, hbts, gates, wave):
    """One transient from its own operating point at one tuning voltage and VDDA."""
    bits = [(band >> bit) & 1 for bit in range(3)]
    stop = T_START + T_MEASURE
    window = f"from={T_START:.6g} to={stop:.6g}"
    nodes = {node for terminals in hbts.values() for node in terminals} | set(gates)
    nodes |= {"vtune", "divp", "divn", "outp", "outn", "vdda_vco"}
    nodes.discard("0")
    saves = " ".join(f"v({node})" for node in sorted(nodes)) + " vdda_vco#branch vddd_vco#branch"
    stress = []
    for name, (collector, base, emitter) in hbts.items():
        stress.append(f"let vce_max = vecmax(v({collector}) - v({emitter}))")
        stress.append(f"let vbr_max = vecmax(v({emitter}) - v({base}))")
        stress.append(f'echo "STRESS {name} $&vce_max $&vbr_max"')
    # Oxide from T_START on. In the first picoseconds after the operating point the kick pulls
    # vtune through its 1 kOhm source down by up to 1.4 V, and the product starts its oscillator
    # with vtune at vt_mid. The whole run, start included, is printed beside them and judged by no row.
    stress.append("let gbv = abs(v(vdda_vco) - v(vtune))")
    stress.append(f"meas tran gb max gbv {window}")
    stress.append("let gball = vecmax(gbv)")
    # One measure name a gate, so that a failed measure leaves no earlier value
    for number, gate in enumerate(gates):
        stress.append(f"let gsv = abs(v({gate}) - v(vtune))")
        stress.append(f"meas tran gs{number} max gsv {window}")
        stress.append(f"let gsall{number} = vecmax(gsv)")
        stress.append(f'echo "OXIDE {gate} $&gb $&gs{number} $&gball $&gsall{number}"')
    stress_lines = "\n".join(stress)
    code_lines = "\n".join(f"Vb{bit} b{bit}_src 0 {{vddd * {value}}}\nRb{bit} b{bit}_src band{bit} 1k"
                           for bit, value in enumerate(bits))
    return f"""vco band {band} at vtune {volts:.4f} V and VDDA {supply:.4f} V
.include {header}
.include {netlist}

* SUPPLIES
Vdda vdda 0 {supply:.4f}
Vddd vddd 0 {{vddd}}
Vdda_vco vdda_vco 0 {supply:.4f}
Vddd_vco vddd_vco 0 {{vddd}}

* ENABLE AND CODES
Ven en_src 0 {{vddd}}
Ren en_src en 1k
Ikick 0 lp pwl(0 0 0.1n 0 0.15n 50u 0.35n 50u 0.4n 0)
{code_lines}
Vtune vt_src 0 {volts:.4f}
Rtune vt_src vtune {R_TUNE:g}

* BIAS
xbgr en vbg vcm vt_lo vt_mid vt_hi ib_pfd ib_opa ib_vco ib_var ib_div ib_buf vdda 0 bgr
XMload_pfd ib_pfd ib_pfd 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
XMload_opa ib_opa ib_opa 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1

* OSCILLATOR, COIL AND LOADS
xvco {' '.join(VCO_NETS)} vco
xcoil lp ln lc coil
xdiv divp divn 0 0 0 0 ib_div div_clk vdda vddd 0 div
Cdiv div_clk 0 30f
xobuf outp outn ib_buf clk_out vdda vddd 0 obuf
Cobuf clk_out 0 100f

.options method=trap klu
.control
set num_threads=1
save {saves}
tran {TIME_STEP:g} {stop:.6g} 0 {TIME_STEP:g}
{stress_lines}
let supply_vdda = -i(vdda_vco)
let supply_vddd = -i(vddd_vco)
meas tran idda avg supply_vdda {window}
meas tran iddd avg supply_vddd {window}
echo "SUPPLY $&idda $&iddd"
set wr_singlescale
set wr_vecnames
wrdata {wave} v(divp) v(divn) v(outp) v(outn)
quit 0
.endc
.end
"""


# REDUCTION
def band_frequencies(data, level_of, spans):
    """Frequency of the differential output in each window, in Hz."""
    t = data["time"]
    signal = data["v(divp)"] - data["v(divn)"]
    return [frequency(t, signal, level_of, start, stop) for start, stop in spans]


def output_levels(data, spans):
    """Least peak amplitude and the common-mode range of the four outputs over the windows."""
    t = data["time"]
    peaks, modes = [], []
    for name in OUTPUTS:
        wave = data[f"v({name})"]
        for start, stop in spans:
            inside = wave[(t >= start) & (t <= stop)]
            if inside.size < 10:
                raise MeasureError(f"too few points of {name} in {start:.4g} to {stop:.4g} s")
            peaks.append((inside.max() - inside.min()) / 2)
            modes.append(inside.mean())
    return min(peaks), min(modes), max(modes)


def span(freqs):
    values = np.asarray(freqs, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError("a band needs at least two finite frequencies")
    return float(values.min()), float(values.max())


def overlap_pct(bands):
    """Least overlap of two adjacent bands in frequency order, as a share of the narrower span."""
    if len(bands) < 2:
        raise MeasureError("overlap needs two bands")
    ranges = sorted((span(freqs) for freqs in bands.values()), key=lambda r: r[0] + r[1])
    shares = []
    for (low_a, high_a), (low_b, high_b) in zip(ranges[:-1], ranges[1:]):
        common = min(high_a, high_b) - max(low_a, low_b)
        narrower = min(high_a - low_a, high_b - low_b)
        if narrower <= 0:
            raise MeasureError("a band does not tune")
        shares.append(100.0 * common / narrower)
    return min(shares)


def kvco(volts, freqs, low=KVCO_LOW, high=KVCO_HIGH):
    """Slope between two tuning voltages, in the frequency unit per volt."""
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if volts.shape != freqs.shape or not (volts.min() <= low < high <= volts.max()):
        raise MeasureError("tuning voltages do not cover the slope's points")
    return float((np.interp(high, volts, freqs) - np.interp(low, volts, freqs)) / (high - low))


def kvco_spread_pct(volts, freqs, low=FLAT_LOW, high=FLAT_HIGH):
    """Largest departure of the step-to-step slope from its mean between low and high."""
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    keep = (volts >= low - 1e-9) & (volts <= high + 1e-9)
    if keep.sum() < 3:
        raise MeasureError("too few points for the slope spread")
    slopes = np.diff(freqs[keep]) / np.diff(volts[keep])
    mean = (freqs[keep][-1] - freqs[keep][0]) / (volts[keep][-1] - volts[keep][0])
    if mean == 0:
        raise MeasureError("no tuning between the spread's points")
    return float(100.0 * np.max(np.abs(slopes - mean)) / abs(mean))


def local_gains(volts, freqs, low=FLAT_LOW, high=FLAT_HIGH):
    """Least and largest step-to-step slope between low and high, in the frequency unit per volt."""
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if volts.shape != freqs.shape or not np.all(np.isfinite(freqs)):
        raise MeasureError("tuning table is garbled")
    order = np.argsort(volts)
    volts, freqs = volts[order], freqs[order]
    keep = (volts >= low - 1e-9) & (volts <= high + 1e-9)
    if keep.sum() < 2 or volts[keep].min() > low + 1e-9 or volts[keep].max() < high - 1e-9:
        raise MeasureError("tuning voltages do not cover the gain range")
    slopes = np.diff(freqs[keep]) / np.diff(volts[keep])
    return float(slopes.min()), float(slopes.max())


def pushing(nominal, raised, step=PUSH_STEP):
    """Frequency change per volt of VDDA from runs at the corner's supply and step above it."""
    if not (np.isfinite(nominal) and np.isfinite(raised)) or step <= 0:
        raise MeasureError("pushing needs two finite frequencies and a positive step")
    return (raised - nominal) / step


def largest_magnitude(named):
    """Name and value of the entry farthest from zero, sign kept."""
    if not named:
        raise MeasureError("nothing to compare")
    name = max(named, key=lambda key: abs(named[key]))
    return name, named[name]


def parse_log(text):
    """Per-device stress maxima and the supply currents from a run's log."""
    vce, vbr, supply = {}, {}, None
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["STRESS"]:
            if len(fields) != 4:
                raise MeasureError(f"garbled stress line {line!r}")
            vce[fields[1]] = float(fields[2])
            vbr[fields[1]] = float(fields[3])
        elif fields[:1] == ["SUPPLY"]:
            if len(fields) != 3:
                raise MeasureError(f"garbled supply line {line!r}")
            supply = (float(fields[1]), float(fields[2]))
    if not vce or supply is None:
        raise MeasureError("stress or supply lines missing from the log")
    return vce, vbr, supply


def parse_oxide(text):
    """Worst gate-to-well and gate-to-channel voltage of each varactor segment, from a run's log:
    from the end of the start on, and over the whole run."""
    bulk, channel, bulk_all, channel_all = {}, {}, {}, {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["OXIDE"]:
            if len(fields) != 6:
                raise MeasureError(f"garbled oxide line {line!r}")
            try:
                values = [float(field) for field in fields[2:]]
            except ValueError:
                raise MeasureError(f"garbled oxide line {line!r}") from None
            name = fields[1]
            bulk[name], channel[name], bulk_all[name], channel_all[name] = values
    if not bulk:
        raise MeasureError("oxide lines missing from the log")
    return bulk, channel, bulk_all, channel_all


# RUN
def run_bands(folder, header, netlist, hbts, gates, vdd):
    # One ngspice at a time. signoff already spreads benches and samples over every core.
    # Every point is a deck of its own, because an operating point searched from the end of
    # an earlier transient fails in the divider or lands the level shifters in another state.
    logs = {}
    for band in range(BANDS):
        for run, (volts, offset) in enumerate(points(band)):
            name = run_name(band, run)
            path = folder / f"{name}.sp"
            wave = folder / f"{name}.txt"
            log = folder / f"{name}.log"
            wave.unlink(missing_ok=True)
            path.write_text(deck(band, volts, vdd + offset, header, netlist, hbts, gates, wave.name))
            with open(log, "w") as handle:
                done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                      stderr=subprocess.STDOUT)
            text = log.read_text(errors="replace")
            if done.returncode != 0 or re.search(r"^\s*error|timestep too small", text, re.M | re.I):
                raise BenchError(f"band {band} at {volts:g} V: ngspice failed, see {log.name}")
            logs[(band, run)] = text
    return logs


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    folder.mkdir(parents=True, exist_ok=True)
    text = netlist_text(netlist)
    logs = run_bands(folder, header, netlist, vco_hbts(text), vco_varactors(text), vdd)
    report(folder, logs, vdd, vddd)


def read_band(folder, band, logs):
    """Frequency, output levels and log entries of every run of a band, keyed by its point."""
    window = [(T_START, T_START + T_MEASURE)]
    found = {}
    for run, point in enumerate(points(band)):
        if (band, run) not in logs:
            raise MeasureError(f"band {band}: run {run} has no log")
        text = logs[(band, run)]
        data = load_wrdata(folder / f"{run_name(band, run)}.txt")
        hertz = band_frequencies(data, 0.0, window)[0]
        found[point] = (hertz, output_levels(data, window), parse_log(text), parse_oxide(text))
    return found


def report(folder, logs, vdd, vddd):
    bands, rails, pushes = {}, {}, {}
    vce, vbr, bulk, channel, bulk_all, channel_all = {}, {}, {}, {}, {}, {}
    peaks, modes, power_vdda, power_vddd = [], [], [], []
    usable = {float(volts) for volts in TABLE}
    for band in range(BANDS):
        found = read_band(folder, band, logs)
        bands[band] = [found[(float(volts), 0.0)][0] for volts in TABLE]
        for volts in RAILS if band in RAIL_BANDS else ():
            rails[(band, volts)] = found[(volts, 0.0)][0]
        for volts in PUSH_VTUNE if band in PUSH_BANDS else ():
            pushes[(band, volts)] = pushing(found[(volts, 0.0)][0], found[(volts, PUSH_STEP)][0])
        for (volts, offset), (_, (peak, mode_low, mode_high), stress, oxide) in found.items():
            if offset != 0.0:
                continue
            point = f"band{band}@{volts:g}V"
            for table, values in zip((vce, vbr), stress[:2]):
                table.update({f"{point}.{name}": value for name, value in values.items()})
            for table, values in zip((bulk, channel, bulk_all, channel_all), oxide):
                table.update({f"{point}.{name}": value for name, value in values.items()})
            if volts in usable:
                peaks.append(peak)
                modes += [mode_low, mode_high]
                idda, iddd = stress[2]
                power_vdda.append(idda * vdd)
                power_vddd.append(iddd * vddd)

    with open(folder / "vco_table.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vtune_v", "f_ghz"])
        for band, freqs in bands.items():
            for volts, hertz in zip(TABLE, freqs):
                writer.writerow([band, f"{volts:.2f}", f"{hertz / 1e9:.6f}"])

    every = [f for freqs in bands.values() for f in freqs]
    vce_name, vce_max = worst(vce)
    vbr_name, vbr_max = worst(vbr)
    bulk_name, bulk_max = worst(bulk)
    channel_name, channel_max = worst(channel)
    gains = {band: local_gains(TABLE, freqs, KVCO_LOW, KVCO_HIGH) for band, freqs in bands.items()}
    edges = {band: local_gains(TABLE, freqs, TABLE[0], TABLE[-1]) for band, freqs in bands.items()}
    spreads = {band: kvco_spread_pct(TABLE, freqs) for band, freqs in bands.items()}
    print(f"f_low_ghz = {min(every) / 1e9:.4f}")
    print(f"f_high_ghz = {max(every) / 1e9:.4f}")
    print(f"overlap_pct = {overlap_pct(bands):.1f}")
    print(f"vce_max_v = {vce_max:.3f}")
    print(f"vbe_rev_max_v = {vbr_max:.3f}")
    print(f"var_gate_well_max_v = {bulk_max:.3f}")
    print(f"var_gate_channel_max_v = {channel_max:.3f}")
    print(f"var_gate_well_with_start_v = {worst(bulk_all)[1]:.3f}")
    print(f"var_gate_channel_with_start_v = {worst(channel_all)[1]:.3f}")
    print(f"kvco_min_mhz_v = {min(least for least, _ in gains.values()) / 1e6:.1f}")
    print(f"kvco_max_mhz_v = {max(largest for _, largest in gains.values()) / 1e6:.1f}")
    print(f"kvco_spread_pct = {max(spreads.values()):.1f}")
    print(f"kvco_edge_min_mhz_v = {min(least for least, _ in edges.values()) / 1e6:.1f}")
    # Figure names hold no dot, so the tuning ends are named low and high
    for end, volts in zip(("low", "high"), PUSH_VTUNE):
        _, value = largest_magnitude({band: pushes[(band, at)] for band, at in pushes if at == volts})
        print(f"pushing_{end}_mhz_v = {value / 1e6:.1f}")
        for band in PUSH_BANDS:
            print(f"pushing_{end}_mhz_v_band{band} = {pushes[(band, volts)] / 1e6:.1f}")
    for end, volts in zip(("low", "high"), RAILS):
        for band in RAIL_BANDS:
            print(f"f_rail_{end}_ghz_band{band} = {rails[(band, volts)] / 1e9:.4f}")
    for band, freqs in bands.items():
        low, high = span(freqs)
        print(f"kvco_min_mhz_v_band{band} = {gains[band][0] / 1e6:.1f}")
        print(f"kvco_max_mhz_v_band{band} = {gains[band][1] / 1e6:.1f}")
        print(f"kvco_edge_min_mhz_v_band{band} = {edges[band][0] / 1e6:.1f}")
        print(f"kvco_mhz_per_v_band{band} = {kvco(TABLE, freqs) / 1e6:.1f}")
        print(f"span_mhz_band{band} = {(high - low) / 1e6:.1f}")
        print(f"f_min_ghz_band{band} = {low / 1e9:.4f}")
        print(f"f_max_ghz_band{band} = {high / 1e9:.4f}")
        print(f"kvco_spread_pct_band{band} = {spreads[band]:.1f}")
    print(f"out_peak_min_v = {min(peaks):.3f}")
    print(f"out_cm_min_v = {min(modes):.3f}")
    print(f"out_cm_max_v = {max(modes):.3f}")
    power = [analog + logic for analog, logic in zip(power_vdda, power_vddd)]
    print(f"power_mw = {max(power) * 1e3:.2f}")
    print(f"power_vdda_mw = {max(power_vdda) * 1e3:.2f}")
    print(f"power_vddd_mw = {max(power_vddd) * 1e3:.3f}")
    print(f"# worst Vce {vce_name}, worst reverse Vbe {vbr_name}")
    print(f"# worst gate to well {bulk_name}, worst gate to channel {channel_name}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, KeyError, OSError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
