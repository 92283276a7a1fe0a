# ---------------------------------------------------------------------------
# waveform.py   ngspice tables, crossings and charge integrals
# ---------------------------------------------------------------------------

import argparse
import sys

import numpy as np


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------ tables

def read_table(path, required=()):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    if not header or header[0] != "time":
        raise MeasureError(f"{path}: no 'time' header line")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")

    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed data line ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the {len(header)} header columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time is not increasing")

    table = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in required if name.lower() not in table]
    if missing:
        raise MeasureError(f"{path}: missing columns {', '.join(missing)}")
    return table


# ------------------------------------------------------------------ crossings

def crossings(time, value, level, edge):
    """Times where value crosses level, linearly interpolated.

    edge is "rise" or "fall". A sample exactly on the level counts once.
    """
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    time = np.asarray(time, dtype=float)
    above = np.asarray(value, dtype=float) >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    v0 = value[index]
    v1 = value[index + 1]
    t0 = time[index]
    t1 = time[index + 1]
    fraction = (level - v0) / (v1 - v0)
    return t0 + fraction * (t1 - t0)


def first_after(times, start, stop=np.inf):
    """First time in [start, stop), or None."""
    selected = times[(times >= start) & (times < stop)]
    return float(selected[0]) if selected.size else None


# ------------------------------------------------------------------ integrals

def integrate(time, value, start, stop):
    """Trapezoidal integral of value over [start, stop], end points interpolated."""
    if stop <= start:
        raise MeasureError("integration window is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("integration window leaves the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, value)
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)))


def window_mean(time, value, start, stop):
    return integrate(time, value, start, stop) / (stop - start)


# ------------------------------------------------------------------ steps

def find_steps(time, value, min_slew, min_height=0.0, min_gap=5e-9):
    """Start and end times of fast rising steps in a staircase input.

    A step is a run of samples whose slope exceeds min_slew (V/s). Runs
    closer than min_gap merge into one step, and a step that rises less
    than min_height (V) is dropped.
    """
    slope = np.diff(value) / np.diff(time)
    fast = slope > min_slew
    edges = np.diff(fast.astype(int))
    starts = list(np.flatnonzero(edges == 1) + 1)
    stops = list(np.flatnonzero(edges == -1) + 1)
    if fast[0]:
        starts.insert(0, 0)
    if fast[-1]:
        stops.append(fast.size)

    steps = []
    for first, last in zip(starts, stops):
        begin, end = float(time[first]), float(time[last])
        if steps and begin - steps[-1][1] < min_gap:
            steps[-1] = (steps[-1][0], end)
        else:
            steps.append((begin, end))
    return [(begin, end) for begin, end in steps
            if np.interp(end, time, value) - np.interp(begin, time, value) >= min_height]


def step_time(time, value, begin, end):
    """Time the step passes half its height."""
    low = float(np.interp(begin, time, value))
    high = float(np.interp(end, time, value))
    inside = (time >= begin) & (time <= end)
    t = np.concatenate(([begin], time[inside], [end]))
    v = np.interp(t, time, value)
    found = crossings(t, v, 0.5 * (low + high), "rise")
    if not found.size:
        raise MeasureError(f"step at {begin:.3e} s has no mid-level crossing")
    return float(found[0])


# ------------------------------------------------------------------ command line

def command(name, columns, measure, report, argv=None):
    """Read the table named on the command line, measure it and print the figures.

    A figure that could not be measured is left out of the report, so the
    row that reads it fails on its own. An unreadable table exits with 1.
    """
    parser = argparse.ArgumentParser(description=f"{name} bench figures from a wrdata table")
    parser.add_argument("table")
    args = parser.parse_args(argv)
    try:
        result = measure(read_table(args.table, columns))
    except MeasureError as error:
        print(f"{name} measurement failed: {error}", file=sys.stderr)
        return 1
    report(result)
    return 0
