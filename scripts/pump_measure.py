"""Static phase error of the pump, from the charge a cycle on the integral capacitor."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts.measure import MeasureError, crossings, load_wrdata  # noqa: E402

WAVEFORMS = "pump.dat"
OFFSETS = 3  # div_clk offsets in benches/pump.sp
MEASURED_CYCLES = 4
SETTLE_CYCLES = 2
SAMPLE_BEFORE_EDGE = 1e-9
PAIR_LIMIT = 2e-9
SEGMENT_STEP = 5e-12
DRIFT_LIMIT = 2e-12
VTUNE_RANGE = (0.5, 2.6)


# EDGES

def cycle_offsets(ref_edges, div_edges, limit=PAIR_LIMIT):
    """div_clk edge minus the nearest earlier or later ref edge, for every ref edge that has one."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if ref_edges.size < 2 or div_edges.size < 1:
        raise MeasureError("too few clock edges")
    index = []
    offsets = []
    for number, edge in enumerate(ref_edges):
        nearest = div_edges[np.argmin(np.abs(div_edges - edge))]
        if abs(nearest - edge) <= limit:
            index.append(number)
            offsets.append(nearest - edge)
    if not index:
        raise MeasureError(f"no div_clk edge within {limit:.3g} s of a ref edge")
    return np.array(index), np.array(offsets)


def segments(index, offsets, step=SEGMENT_STEP, min_cycles=SETTLE_CYCLES + MEASURED_CYCLES):
    """Runs of consecutive ref cycles whose offset stays within step of the run's first, as (first, last) ref indices."""
    runs = []
    first = 0
    for position in range(1, len(index) + 1):
        ended = (position == len(index)
                 or index[position] != index[position - 1] + 1
                 or abs(offsets[position] - offsets[first]) > step)
        if ended:
            runs.append((first, position - 1))
            first = position
    kept = [(index[a], index[b]) for a, b in runs if b - a + 1 >= min_cycles]
    if len(kept) < 2:
        raise MeasureError(f"{len(kept)} offset segments of at least {min_cycles} cycles, need two")
    return kept


# CHARGE

def charge_per_cycle(t, held, ref_edges, last, c1, cycles=MEASURED_CYCLES, before=SAMPLE_BEFORE_EDGE):
    """Charge a cycle on C1 over the last cycles of a segment, and its change from the first to the second half."""
    if last + 1 >= len(ref_edges):
        raise MeasureError(f"no ref edge after cycle {last}, the run stops too early")
    numbers = np.arange(last + 1 - cycles, last + 2)
    if numbers[0] < 0 or cycles < 4:
        raise MeasureError(f"cycle {last} has fewer than {cycles} cycles before it, or fewer than 4 are measured")
    times = np.asarray(ref_edges)[numbers] - before
    if times[0] < t[0] or times[-1] > t[-1]:
        raise MeasureError("sample times fall outside the run")
    samples = c1 * np.interp(times, t, held)
    half = cycles // 2
    mean = np.polyfit(numbers - numbers[0], samples, 1)[0]
    drift = (samples[-1] - samples[-1 - half]) / half - (samples[half] - samples[0]) / half
    return mean, drift


# ZERO CROSSING

def zero_crossing(offsets, charges):
    """Offset where the charge a cycle rises through zero, linearly interpolated, and the slope there.

    Offsets are div_clk minus ref and charge is positive when it raises vtune. More lag gives more up
    charge and a faster oscillator, which pulls div_clk back, so the loop settles at this crossing and a
    positive result means div_clk lags ref in lock.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.size < 2 or offsets.shape != charges.shape:
        raise MeasureError("need at least two offsets with one charge each")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasureError("offsets or charges are not finite")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) <= 0):
        raise MeasureError("two segments share an offset")
    found = []
    for number in range(offsets.size - 1):
        low, high = charges[number], charges[number + 1]
        if low < 0 <= high:
            slope = (high - low) / (offsets[number + 1] - offsets[number])
            found.append((offsets[number] - low / slope, slope))
        elif low >= 0 > high:
            raise MeasureError(f"charge falls through zero near {offsets[number] * 1e12:.1f} ps, the loop would not settle there")
    if not found:
        raise MeasureError(f"charge does not change sign from {offsets[0] * 1e12:.1f} to {offsets[-1] * 1e12:.1f} ps")
    if len(found) > 1:
        raise MeasureError(f"charge rises through zero {len(found)} times")
    return found[0]


def offset_tag(offset):
    """Name of an offset on a 5 ps grid, so that small load differences between corners keep the name."""
    ps = 5 * int(round(offset * 1e12 / 5))
    return f"m{-ps}" if ps < 0 else f"p{ps}"


# RUN

def measure(data, figures=None, offsets_expected=None):
    """Figures of one run, filled into figures as they are found, so that a caller can print them on a failure."""
    figures = {} if figures is None else figures
    for name in ("time", "v(ref)", "v(div_clk)", "v(vtune)", "v(xcpf.cm)", "c1"):
        if name not in data:
            raise MeasureError(f"no vector {name} in the waveforms")
    t = data["time"]
    c1 = float(data["c1"][0])
    if not 1e-12 < c1 < 1e-9:
        raise MeasureError(f"C1 of {c1:.3g} F is not a plausible capacitance")

    ref = data["v(ref)"]
    level = 0.5 * (ref.min() + ref.max())
    if ref.max() - ref.min() < 0.5:
        raise MeasureError("ref does not swing")
    ref_edges = crossings(t, ref, level, "rise")
    div_edges = crossings(t, data["v(div_clk)"], level, "rise")
    index, offsets = cycle_offsets(ref_edges, div_edges)

    held = data["v(vtune)"] - data["v(xcpf.cm)"]
    vtune = data["v(vtune)"]
    points = []
    drifts = []
    runs = segments(index, offsets)
    if offsets_expected is not None and len(runs) != offsets_expected:
        raise MeasureError(f"{len(runs)} offset segments, the deck holds {offsets_expected}; the run may have stopped early")
    for first, last in runs:
        inside = (t >= ref_edges[first]) & (t <= ref_edges[min(last + 1, len(ref_edges) - 1)])
        if vtune[inside].min() < VTUNE_RANGE[0] or vtune[inside].max() > VTUNE_RANGE[1]:
            raise MeasureError(f"vtune leaves {VTUNE_RANGE[0]} to {VTUNE_RANGE[1]} V in cycles {first} to {last}")
        offset = offsets[(index >= first) & (index <= last)].mean()
        charge, drift = charge_per_cycle(t, held, ref_edges, last, c1)
        tag = offset_tag(offset)
        if f"q_{tag}_fc" in figures:
            raise MeasureError(f"two segments near {tag} ps")
        figures[f"q_{tag}_fc"] = charge * 1e15
        drifts.append(drift)
        points.append((offset, charge))

    spe, slope = zero_crossing([p[0] for p in points], [p[1] for p in points])
    figures["slope_fc_per_ps"] = slope * 1e15 * 1e-12
    figures["spe_ps"] = spe * 1e12

    # A segment whose charge a cycle still moves across its window has not
    # settled. Only the two segments around the crossing move spe.
    order = np.argsort([p[0] for p in points])
    offsets_sorted = np.array([p[0] for p in points])[order]
    above = min(max(int(np.searchsorted(offsets_sorted, spe)), 1), len(points) - 1)
    pair = order[[above - 1, above]]
    drift_ps = max(abs(drifts[number]) for number in pair) / slope
    figures["drift_ps"] = drift_ps * 1e12
    if drift_ps > DRIFT_LIMIT:
        raise MeasureError(f"charge a cycle near the crossing still moves by {drift_ps * 1e12:.2f} ps within its window")
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    figures = {}
    try:
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        measure(load_wrdata(os.path.join(folder, WAVEFORMS)), figures, OFFSETS)
        failure = None
    except MeasureError as error:
        failure = error

    # A refused run still shows how far off the balance is, but only as comment
    # lines, so that no figure of it can be judged.
    prefix = "# refused: " if failure else ""
    for name, value in figures.items():
        print(f"{prefix}{name} = {value:.6g}")
    if failure:
        print(f"pump_measure: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
