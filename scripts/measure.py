"""Waveform measurements shared by the benches."""

import math
import os

import numpy as np


class MeasureError(Exception):
    pass


# READING

def load_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} columns, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}")
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: first column is not time")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: non-finite values")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: table[:, column] for column, name in enumerate(header)}


# EDGES

def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value arrays differ or are too short")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _window(times, t_start, t_stop):
    return times[(times >= t_start) & (times <= t_stop)]


def frequency(t, v, level, t_start, t_stop):
    """Mean frequency over the whole periods between the first and last rising crossings."""
    rises = _window(crossings(t, v, level, "rise"), t_start, t_stop)
    if rises.size < 3:
        raise MeasureError(f"only {rises.size} rising crossings of {level} in the window")
    return (rises.size - 1) / (rises[-1] - rises[0])


def duty_pct(t, v, level, t_start, t_stop):
    """High time as a share of the period, averaged over whole periods."""
    rises = _window(crossings(t, v, level, "rise"), t_start, t_stop)
    falls = crossings(t, v, level, "fall")
    if rises.size < 3:
        raise MeasureError(f"only {rises.size} rising crossings of {level} in the window")
    high = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling crossings in the period from {first:.4g} s")
        high.append(inside[0] - first)
    return 100.0 * sum(high) / (rises[-1] - rises[0])


# SUPPLIES

def supply_power(t, i_branch, volts, t_start, t_stop):
    """Mean power delivered by a voltage source, from its ngspice branch current (negative when sourcing)."""
    t = np.asarray(t, dtype=float)
    i_branch = np.asarray(i_branch, dtype=float)
    if t.shape != i_branch.shape:
        raise MeasureError("time and current arrays differ")
    if not t_stop > t_start or t_start < t[0] or t_stop > t[-1]:
        raise MeasureError(f"window {t_start:.4g} to {t_stop:.4g} s is not inside the run")
    grid = np.linspace(t_start, t_stop, 20001)
    current = np.interp(grid, t, i_branch)
    return -volts * np.trapezoid(current, grid) / (t_stop - t_start)


# FIGURES

def worst(values):
    """Name and value of the largest entry."""
    if not values:
        raise MeasureError("nothing to pick a worst from")
    name = max(values, key=lambda key: values[key])
    value = values[name]
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return name, value


def ppm(f, f_target):
    if f_target <= 0:
        raise MeasureError("target frequency must be positive")
    return (f - f_target) / f_target * 1e6
