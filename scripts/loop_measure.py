"""Loop measurements: cycle counts, lock error, phase offsets and the correction ratio."""

import math

import numpy as np

from scripts.measure import MeasureError, crossings


def _finite(values, what):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{what} is empty or not finite")
    return values


# LOCK
def lock_ppm(t, phase_cycles, f_target, t_start, t_stop):
    """Frequency error over a window, in ppm of the target, from the oscillator phase in cycles."""
    t = _finite(t, "time")
    phase_cycles = _finite(phase_cycles, "phase")
    if t.shape != phase_cycles.shape:
        raise MeasureError("time and phase arrays differ")
    if f_target <= 0:
        raise MeasureError("target frequency must be positive")
    if not (t[0] <= t_start < t_stop <= t[-1]):
        raise MeasureError(f"window {t_start:.4g} to {t_stop:.4g} s is not inside the run")
    start, stop = np.interp([t_start, t_stop], t, phase_cycles)
    mean_hz = (stop - start) / (t_stop - t_start)
    return abs(mean_hz / f_target - 1) * 1e6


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
    """Reference edge ahead of the divider edge, in seconds (positive drives up), with the reference times."""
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
def worst_vce(vce):
    """Device and value of the highest collector-emitter voltage."""
    if not vce:
        raise MeasureError("no transistors")
    for name, value in vce.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name}: collector-emitter voltage is not finite")
    name = max(vce, key=vce.get)
    return name, vce[name]
