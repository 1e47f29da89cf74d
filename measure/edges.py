"""Edge measurements on ngspice transient output (wrdata with wr_vecnames and wr_singlescale)."""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text().split("\n")
    names = lines[0].split() if lines else []
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: first line must name the columns, starting with time")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}: column named more than once: {', '.join(repeated)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns where the header names {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: value that is not finite: {line.strip()[:60]}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two time points")

    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: data[:, column] for column, name in enumerate(names)}


def crossings(time, value, level, rising=True):
    """Times at which value crosses level, rising or falling, by linear interpolation."""
    time = np.asarray(time, float)
    value = np.asarray(value, float) - level
    if rising:
        hits = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        hits = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    share = value[hits] / (value[hits] - value[hits + 1])
    return time[hits] + share * (time[hits + 1] - time[hits])


def period(edges):
    edges = np.asarray(edges, float)
    if len(edges) < 2:
        raise MeasureError("a period needs at least two edges")
    return float(np.mean(np.diff(edges)))


def paired_phase_errors(ref_edges, div_edges, cycle=None):
    """Each feedback edge within half a cycle of a reference edge, with its offset from the nearest one
    (positive when div is late). The cycle defaults to the reference's mean period."""
    ref_edges = np.asarray(ref_edges, float)
    div_edges = np.asarray(div_edges, float)
    if len(ref_edges) < 2 or len(div_edges) < 1:
        raise MeasureError("phase error needs at least two reference edges and one feedback edge")
    half = (period(ref_edges) if cycle is None else cycle) / 2
    nearest = ref_edges[np.argmin(np.abs(ref_edges[None, :] - div_edges[:, None]), axis=1)]
    offsets = div_edges - nearest
    kept = np.abs(offsets) <= half
    if not np.any(kept):
        raise MeasureError("no feedback edge lies within half a period of a reference edge")
    return div_edges[kept], offsets[kept]


def phase_errors(ref_edges, div_edges):
    """Offset of each feedback edge from the nearest reference edge (positive when div is late)."""
    return paired_phase_errors(ref_edges, div_edges)[1]


def spacing_errors(early_edges, late_edges, quarter_of=None):
    """Delay from each early rising edge to the next late one, less a quarter period."""
    early_edges = np.asarray(early_edges, float)
    late_edges = np.asarray(late_edges, float)
    cycle = period(early_edges) if quarter_of is None else quarter_of
    errors = []
    for edge in early_edges:
        following = late_edges[late_edges > edge]
        if len(following) and following[0] - edge < cycle:
            errors.append(following[0] - edge - cycle / 4)
    if not errors:
        raise MeasureError("no late edge follows an early one within a period")
    return np.array(errors)


def duty(rising_edges, falling_edges):
    """Mean high time over whole periods, as a share of the period."""
    rising_edges = np.asarray(rising_edges, float)
    falling_edges = np.asarray(falling_edges, float)
    cycle = period(rising_edges)
    highs = []
    for start, stop in zip(rising_edges[:-1], rising_edges[1:]):
        inside = falling_edges[(falling_edges > start) & (falling_edges < stop)]
        if len(inside) == 1:
            highs.append(inside[0] - start)
    if not highs:
        raise MeasureError("no whole period with one falling edge")
    return float(np.mean(highs) / cycle)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to pick a worst from")
    return float(values.flat[np.argmax(np.abs(values))])


def time_mean(time, value, start, stop):
    """Mean of a sampled waveform over [start, stop], weighted by time, so that dense steps at edges do not count more."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the averaging span lies outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    level = np.interp(grid, time, value)
    return float(np.sum(np.diff(grid) * (level[1:] + level[:-1]) / 2) / (stop - start))
