"""Waveform and sweep measurements that ngspice's meas cannot make."""

import math
import sys

import numpy as np


class MeasureError(Exception):
    pass


# READING

def read_table(path, columns):
    """Read an ngspice wrdata file: pairs of (scale, value) columns, one pair a vector."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    if not rows:
        raise MeasureError(f"{path}: no data")
    width = 2 * columns
    data = []
    for number, row in enumerate(rows, 1):
        if len(row) != width:
            raise MeasureError(f"{path}:{number}: {len(row)} fields, {width} expected")
        try:
            data.append([float(field) for field in row])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
    table = np.array(data)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: non-finite value")
    scale = table[:, 0]
    if len(scale) < 2 or np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path}: time is not increasing")
    return scale, [table[:, 2 * k + 1] for k in range(columns)]


# EDGES AND PERIODS

def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, linearly interpolated."""
    time = np.asarray(time, float)
    value = np.asarray(value, float) - level
    if rising:
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    share = value[index] / (value[index] - value[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def ramp_crossings(time, value, level, band):
    """Rising crossings of level by a ramp, each counted once: after a counted crossing, the next
    counts only once value has fallen below level - band. A comparator's kick that pulls the ramp
    back across the level for a moment is thereby not a new crossing."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    result, armed = [], bool(value[0] < level - band) if len(value) else False
    candidates = crossings(time, value, level, rising=True)
    lows = time[value < level - band]
    for at in candidates:
        if not armed and np.any((lows < at) & (lows > (result[-1] if result else -np.inf))):
            armed = True
        if armed:
            result.append(at)
            armed = False
    return np.array(result)


def whole_clocks(edges, clock_period, tolerance=0.25):
    """Intervals between successive edges in whole clocks; each must lie near a whole number."""
    intervals = np.diff(np.asarray(edges, float)) / clock_period
    counts = np.rint(intervals)
    off = np.abs(intervals - counts)
    if np.any(off > tolerance):
        worst = intervals[np.argmax(off)]
        raise MeasureError(f"interval of {worst:.3f} clocks is not a whole number of clocks")
    return counts.astype(int)


def period_range(edges, clock_period, first, last):
    """Shortest and longest of periods first..last (period n runs from edge n to edge n+1)."""
    counts = whole_clocks(edges, clock_period)
    if len(counts) < last:
        raise MeasureError(f"{len(counts)} complete periods, period {last} needed")
    chosen = counts[first - 1:last]
    return int(chosen.min()), int(chosen.max())


def overlap_cycles(time, a, b, level, clock_period, start=0.0):
    """Clock cycles after start in which a and b are both above level at some instant."""
    time = np.asarray(time, float)
    both = (np.asarray(a) > level) & (np.asarray(b) > level) & (time >= start)
    if not np.any(both):
        return 0
    return len(np.unique(np.floor(time[both] / clock_period)))


# LINEARITY

def line_error_pct(x, y):
    """Largest deviation from the least-squares line, in % of the line's span over x."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if len(x) != len(y) or len(x) < 3:
        raise MeasureError("a line needs three or more points of x and y")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("non-finite point")
    slope, offset = np.polyfit(x, y, 1)
    span = abs(slope) * (x.max() - x.min())
    if span <= 1e-9 * np.max(np.abs(y)):
        raise MeasureError("flat line: no span")
    return float(np.max(np.abs(y - (slope * x + offset))) / span * 100)


def settle_time(time, value, start, band):
    """Time after start at which value last leaves band (a fraction) of its final value."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    final = value[-1]
    if final == 0:
        raise MeasureError("final value is zero")
    outside = np.nonzero((np.abs(value - final) > band * abs(final)) & (time >= start))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if time[last] > start + 0.9 * (time[-1] - start):
        raise MeasureError("not settled by the end of the run")
    return float(time[last + 1] - start)


def emit(name, value):
    if isinstance(value, float) and not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value}")
    sys.stdout.flush()
