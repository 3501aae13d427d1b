# ============================================================================
# measure.py    Waveform measurements for the lucsac benches
# ============================================================================

import math
from pathlib import Path

import numpy as np

HIGH_SHARE = 0.7
LOW_SHARE  = 0.3
EDGES      = ("rise", "fall", "either")


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# ngspice wrdata tables
# ----------------------------------------------------------------------------

def read_table(path, names):
    names = list(names)
    path = Path(path)
    if not names:
        raise MeasureError("no vector names given")
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    width = 2 * len(names)
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()]
    lines = [words for words in lines if words]
    if lines and len(lines[0]) == width and not _numeric(lines[0]):
        lines = lines[1:]    # header of set wr_vecnames
    if len(lines) < 2:
        raise MeasureError(f"{path}: {len(lines)} rows, too short for a waveform")

    try:
        rows = [[float(word) for word in words] for words in lines]
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if any(len(row) != width for row in rows):
        raise MeasureError(f"{path}: expected {width} columns for {len(names)} vectors in every row")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value that is not finite")
    time = data[:, 0]
    if np.any(data[:, 0::2] != time[:, None]):
        raise MeasureError(f"{path}: the vectors do not share one time scale")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")

    table = {"time": time}
    for index, name in enumerate(names):
        table[name] = data[:, 2 * index + 1]
    return table


def _numeric(words):
    try:
        [float(word) for word in words]
    except ValueError:
        return False
    return True


# ----------------------------------------------------------------------------
# Waveform points
# ----------------------------------------------------------------------------

def crossing(t, v, level, edge="rise", after=0.0):
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, not {edge!r}")
    t, v = _waveform(t, v)

    below, above = v[:-1] < level, v[1:] >= level
    rising = below & above
    falling = (v[:-1] > level) & (v[1:] <= level)
    found = {"rise": rising, "fall": falling, "either": rising | falling}[edge]

    for index in np.flatnonzero(found):
        start, stop = t[index], t[index + 1]
        share = (level - v[index]) / (v[index + 1] - v[index])
        when = start + share * (stop - start)
        if when >= after:
            return float(when)
    raise MeasureError(f"no {edge} crossing of {level:g} after {after:g}")


def crossings(time, values, level, edge="either"):
    """Every crossing of a level in one direction or both, in time order."""
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, not {edge!r}")
    time, values = _waveform(time, values)
    above = values >= level
    found = np.flatnonzero(above[:-1] != above[1:])
    if edge == "rise":
        found = found[above[found + 1]]
    elif edge == "fall":
        found = found[~above[found + 1]]
    share = (level - values[found]) / (values[found + 1] - values[found])
    return time[found] + share * (time[found + 1] - time[found])


def value_at(t, v, time):
    t, v = _waveform(t, v)
    if not t[0] <= time <= t[-1]:
        raise MeasureError(f"time {time:g} outside the data, {t[0]:g} to {t[-1]:g}")
    return float(np.interp(time, t, v))


def level_bits(t, v, times, vdd):
    bits = []
    for time in times:
        value = value_at(t, v, time)
        if value > HIGH_SHARE * vdd:
            bits.append(1)
        elif value < LOW_SHARE * vdd:
            bits.append(0)
        else:
            bits.append(None)
    return bits


def _waveform(t, v):
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasureError("a waveform needs matching time and value vectors of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    return t, v


# ----------------------------------------------------------------------------
# Reductions
# ----------------------------------------------------------------------------

def worst(values):
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values to take the worst of")
    if any(math.isnan(value) for value in values):
        raise MeasureError("NaN among the values")
    index = max(range(len(values)), key=lambda position: abs(values[position]))
    return index, values[index]


def majority(bits):
    bits = list(bits)
    if len(bits) % 2 == 0:
        raise MeasureError(f"a majority needs an odd count of bits, not {len(bits)}")
    if any(bit not in (0, 1) for bit in bits):
        raise MeasureError(f"bits must be 0 or 1: {bits}")
    return int(sum(bits) > len(bits) // 2)
