"""Loop measurements: oscillator table, lock error, cycle counts, correction and stress."""

import math
import re

import numpy as np

from scripts.measure import MeasureError, crossings


def _finite(values, what):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{what} is empty or not finite")
    return values


# OSCILLATOR TABLE
def lock_voltage(volts, hertz, f_hz):
    """Lowest tuning voltage at which a table reaches f_hz on a rising segment."""
    volts = _finite(volts, "table voltages")
    hertz = _finite(hertz, "table frequencies")
    if volts.shape != hertz.shape or volts.size < 2:
        raise MeasureError("the table needs two or more points of equal length")
    for index in range(volts.size - 1):
        low, high = hertz[index], hertz[index + 1]
        if high > low and low <= f_hz <= high:
            return float(volts[index] + (f_hz - low) / (high - low) * (volts[index + 1] - volts[index]))
    raise MeasureError(f"the table does not reach {f_hz / 1e9:.6f} GHz")


def local_gain(volts, hertz, v_at):
    """Slope of the table segment that holds v_at."""
    volts = _finite(volts, "table voltages")
    hertz = _finite(hertz, "table frequencies")
    if not volts[0] <= v_at <= volts[-1]:
        raise MeasureError(f"{v_at:.3f} V is outside the table")
    index = int(np.clip(np.searchsorted(volts, v_at) - 1, 0, volts.size - 2))
    return float((hertz[index + 1] - hertz[index]) / (volts[index + 1] - volts[index]))


def neighbour_bands(centres, f_hz):
    """The band just above f_hz and the band just below it, from their centre frequencies."""
    if not centres:
        raise MeasureError("no band centres")
    above = [band for band, f in centres.items() if f >= f_hz]
    below = [band for band, f in centres.items() if f < f_hz]
    chosen = ([min(above, key=centres.get)] if above else []) + ([max(below, key=centres.get)] if below else [])
    return sorted(chosen)


def best_band(tables, f_hz, middle):
    """Band whose table reaches f_hz nearest the middle voltage, with that voltage."""
    reach = {}
    for band, (volts, hertz) in tables.items():
        try:
            reach[band] = lock_voltage(volts, hertz, f_hz)
        except MeasureError:
            continue
    if not reach:
        raise MeasureError(f"no band reaches {f_hz / 1e9:.6f} GHz")
    band = min(sorted(reach), key=lambda code: abs(reach[code] - middle))
    return band, reach[band]


# LOCK
def lock_ppm(t, deviation_cycles, f_target, t_start, t_stop):
    """Mean frequency error over a window in ppm, from the phase ahead of the target in cycles."""
    t = _finite(t, "time")
    deviation_cycles = _finite(deviation_cycles, "phase")
    if t.shape != deviation_cycles.shape:
        raise MeasureError("time and phase arrays differ")
    if f_target <= 0:
        raise MeasureError("target frequency must be positive")
    if not (t[0] <= t_start < t_stop <= t[-1]):
        raise MeasureError(f"window {t_start:.4g} to {t_stop:.4g} s is not inside the run")
    start, stop = np.interp([t_start, t_stop], t, deviation_cycles)
    return abs((stop - start) / (t_stop - t_start)) / f_target * 1e6


# EDGES AND PHASE
def pair_edges(ref_edges, div_edges, limit):
    """Each divider edge with the nearest reference edge within limit seconds, as (ref, div) pairs."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if ref_edges.size == 0 or div_edges.size == 0:
        raise MeasureError("no edges to pair")
    pairs = []
    for edge in div_edges:
        nearest = ref_edges[np.argmin(np.abs(ref_edges - edge))]
        if abs(nearest - edge) <= limit:
            pairs.append((nearest, edge))
    if not pairs:
        raise MeasureError(f"no divider edge within {limit:.3g} s of a reference edge")
    return np.array(pairs)


def phase_errors(ref_edges, div_edges, limit=2e-9):
    """Divider edge less reference edge in seconds (positive drives up), with the reference times."""
    pairs = pair_edges(ref_edges, div_edges, limit)
    return pairs[:, 1] - pairs[:, 0], pairs[:, 0]


# CYCLE COUNT
def cycle_counts(t, differential, div_edges):
    """Oscillator rising zero crossings between consecutive divider edges."""
    div_edges = _finite(div_edges, "divider edges")
    if div_edges.size < 2:
        raise MeasureError("fewer than two divider edges")
    rises = crossings(t, differential, 0.0, "rise")
    if rises.size == 0:
        raise MeasureError("the oscillator never crosses zero")
    if rises[0] > div_edges[0] or rises[-1] < div_edges[-1]:
        raise MeasureError("the oscillator record does not cover the divider edges")
    return np.array([np.count_nonzero((rises > first) & (rises <= second))
                     for first, second in zip(div_edges[:-1], div_edges[1:])])


def count_error(counts, moduli):
    counts = np.asarray(counts)
    moduli = np.asarray(moduli)
    if counts.size == 0 or counts.shape != moduli.shape:
        raise MeasureError(f"{counts.size} counts against {moduli.size} moduli")
    return int(np.sum(np.abs(counts - moduli)))


def moduli_for_edges(log_times, log_moduli, div_edges, limit):
    """The modulus the modulator logged at each divider edge, matched by time."""
    log_times = np.asarray(log_times, dtype=float)
    if log_times.size == 0:
        raise MeasureError("empty modulator log")
    chosen = []
    for edge in div_edges:
        index = int(np.argmin(np.abs(log_times - edge)))
        if abs(log_times[index] - edge) > limit:
            raise MeasureError(f"no modulator entry within {limit:.3g} s of the edge at {edge:.4g} s")
        chosen.append(log_moduli[index])
    return np.array(chosen)


def read_mash_log(path):
    """Rows of time (s), modulus, acc1, acc2, carry2, lfsr, threshold from the co-simulation log."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if not rows:
        raise MeasureError(f"{path} is empty")
    table = []
    for number, fields in enumerate(rows, start=1):
        if len(fields) != 7:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected 7")
        try:
            values = [int(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not an integer") from None
        table.append([values[0] * 1e-12, *values[1:]])
    return np.array(table, dtype=object)


# CORRECTION
def window_mean(t, v, t_start, t_stop):
    t = _finite(t, "time")
    v = _finite(v, "value")
    if not (t[0] <= t_start < t_stop <= t[-1]):
        raise MeasureError(f"window {t_start:.4g} to {t_stop:.4g} s is not inside the run")
    grid = np.linspace(t_start, t_stop, 2001)
    return float(np.mean(np.interp(grid, t, v)))


def correction_ratio(measured_change, predicted_change):
    """Measured over predicted tuning change; negative when the sign is wrong."""
    if not (math.isfinite(measured_change) and math.isfinite(predicted_change)):
        raise MeasureError("tuning change is not finite")
    if abs(predicted_change) < 1e-6:
        raise MeasureError(f"predicted change {predicted_change:.3g} V is too small to compare")
    return measured_change / predicted_change


# BREAKDOWN
def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw)
    return lines


def npn_terminals(netlist, top, bench_nets):
    """Collector, base and emitter net of every npn13G2 in the loop, as the bench names them.

    The blocks' npn13G2 sit directly in their subcircuits, and the top's block instances
    give the nets; an npn13G2 anywhere else would be missed, so it fails instead."""
    blocks, current, total = {}, None, 0
    for line in _logical_lines(netlist):
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            blocks[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif len(words) > 5 and words[0][0] in "xX" and words[5].lower() == "npn13g2":
            if not current:
                raise MeasureError(f"npn13G2 {words[0]} outside any subcircuit")
            blocks[current][1].append(words[:4])
            total += 1
    header = re.search(r"^\.subckt\s+subfracsyn\s", top, re.M | re.I)
    if not header:
        raise MeasureError("no .subckt subfracsyn in the top")
    top_lines = _logical_lines(top[header.start():])
    top_ports = top_lines[0].split()[2:]
    outside = dict(zip(top_ports, bench_nets))
    if len(top_ports) != len(bench_nets):
        raise MeasureError(f"the top has {len(top_ports)} ports, the bench connects {len(bench_nets)}")

    def top_net(net):
        return outside.get(net, f"xtop.{net.lower()}")

    found, placed = {}, 0
    for line in top_lines[1:]:
        words = [word for word in line.split() if "=" not in word]
        if words[0].lower() == ".ends":
            break
        if words[0][0] not in "xX" or words[-1].lower() not in blocks:
            continue
        ports, devices = blocks[words[-1].lower()]
        mapping = dict(zip(ports, words[1:-1]))
        for device in devices:
            path = f"xtop.{words[0].lower()}.{device[0].lower()}"
            found[path] = tuple(top_net(mapping[net]) if net in mapping else f"xtop.{words[0].lower()}.{net.lower()}"
                                for net in device[1:4])
            placed += 1
    if not found or placed != total:
        raise MeasureError(f"{placed} of the netlist's {total} npn13G2 placed in the top")
    return found


def worst_vce(vce):
    """Device and value of the highest collector-emitter voltage."""
    if not vce:
        raise MeasureError("no transistors")
    for name, value in vce.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name}: collector-emitter voltage is not finite")
    name = max(vce, key=vce.get)
    return name, vce[name]


# SIMULATOR EFFORT
RUSAGE = {"accepted": "Accepted timepoints", "rejected": "Rejected timepoints",
          "iterations": "Transient iterations", "equations": "Circuit Equations",
          "total_s": "Total analysis time (seconds)", "transient_s": "Transient analysis time",
          "load_s": "Transient load time"}


def read_rusage(text):
    """ngspice's rusage counts of a transient run."""
    values = {}
    for key, label in RUSAGE.items():
        found = re.findall(rf"^{re.escape(label)}\s*=\s*(\S+)", text, re.M)
        if not found:
            raise MeasureError(f"no '{label}' in the log")
        try:
            values[key] = float(found[-1])
        except ValueError:
            raise MeasureError(f"'{label}' is {found[-1]!r}") from None
    return values
