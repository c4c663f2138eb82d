# ------------------------------------------------------------
# measure.py  waveform measurements of the converter benches
# ------------------------------------------------------------
import math

import numpy as np


class MeasurementError(Exception):
    """A waveform that cannot give the figure asked of it."""


class MissingFigure(MeasurementError):
    """A readable waveform in which one figure never happened, such as a DRV that never rises."""

    def __init__(self, name, reason):
        super().__init__(reason)
        self.name = name


# ------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------
def read_columns(path, names, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns {scale: array} for the first column and {name: array} for each
    name asked for, matched without case. With scale="time" the first column
    must be time and must not run backwards.
    """
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasurementError(f"no waveform file: {error}") from None
    if scale == "time" and (not header or header[0].lower() != "time"):
        raise MeasurementError(f"{path}: the first column is not time")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasurementError(f"{path}: a row is not numeric or is short") from None
    if table.ndim != 2 or table.shape[1] != len(header) or len(table) < 2:
        raise MeasurementError(f"{path}: {len(header)} columns named, rows do not match")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: the waveform holds a value that is not finite")
    if scale == "time" and np.any(np.diff(table[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    index = {name.lower(): column for column, name in enumerate(header)}
    columns = {scale: table[:, 0]}
    for name in names:
        if name.lower() not in index:
            raise MeasurementError(f"{path}: no column {name}")
        columns[name] = table[:, index[name.lower()]]
    return columns


def read_wrdata(path, names):
    """Columns of a transient's wrdata file: time and each name asked for."""
    return read_columns(path, names)


# ------------------------------------------------------------
# Edges
# ------------------------------------------------------------
def edges(time, value, low, high):
    """Logic edges as (time, +1 rising or -1 falling).

    An edge is counted once the signal has gone from beyond one threshold to beyond
    the other, and is timed where it crossed the midpoint last before that.
    """
    if not low < high:
        raise MeasurementError(f"thresholds out of order: {low} and {high}")
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    middle = (low + high) / 2
    state = None if low < value[0] < high else value[0] >= high
    found, last_middle = [], None
    for index in range(1, len(value)):
        before, after = value[index - 1], value[index]
        if (before - middle) * (after - middle) <= 0 and before != after:
            share = (middle - before) / (after - before)
            last_middle = time[index - 1] + share * (time[index] - time[index - 1])
        if state is not True and after >= high:
            if state is False:
                found.append((last_middle, +1))
            state = True
        elif state is not False and after <= low:
            if state is True:
                found.append((last_middle, -1))
            state = False
    return found


def double_edges(found, shortest):
    """Pulses, high or low, shorter than shortest seconds: a comparator that chattered."""
    return sum(1 for first, second in zip(found, found[1:]) if second[0] - first[0] < shortest)


def value_at(time, value, when):
    if not time[0] <= when <= time[-1]:
        raise MeasurementError(f"{when:.4g} s lies outside the waveform")
    return float(np.interp(when, time, value))


def average(time, value, start, stop):
    """Time average between two instants, by the trapezoid rule."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([value_at(time, value, start)], value[inside], [value_at(time, value, stop)]))
    return float(np.sum((y[1:] + y[:-1]) * np.diff(t)) / 2 / (stop - start))


# ------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------
GLITCH = 300e-9


def logic_edges(time, drive, supply):
    found = edges(time, drive, 0.3 * supply, 0.7 * supply)
    if double_edges(found, GLITCH):
        raise MeasurementError(f"DRV chattered: {double_edges(found, GLITCH)} pulses under {GLITCH * 1e9:.0f} ns")
    return found


def loop_figures(time, drive, current, supply, cycles=6):
    """Average, peak and valley current over whole switching cycles after the first."""
    rises = [when for when, direction in logic_edges(time, drive, supply) if direction > 0]
    if len(rises) < cycles + 2:
        raise MeasurementError(f"{max(len(rises) - 2, 0)} whole cycles after the first, {cycles} needed")
    start, stop = rises[1], rises[cycles + 1]
    window = (time >= start) & (time <= stop)
    return {
        "iavg_a": average(time, current, start, stop),
        "ipeak_a": float(np.max(current[window])),
        "ivalley_a": float(np.min(current[window])),
        "fsw_khz": cycles / (stop - start) / 1e3,
    }


def trip_figures(time, drive, sense, supply, start=0.0):
    """Trip points of one slow ramp up and back, read at DRV in millivolts.

    Edges before start, while the circuit leaves its operating point, are not counted.
    """
    found = [edge for edge in logic_edges(time, drive, supply) if edge[0] >= start]
    if [direction for _, direction in found] != [-1, +1]:
        raise MeasurementError(f"DRV gave edges {[d for _, d in found]}, one fall and one rise expected")
    return {"vhi_mv": 1e3 * value_at(time, sense, found[0][0]),
            "vlo_mv": 1e3 * value_at(time, sense, found[1][0])}


def first_steady_high(time, drive, supply, settled, hold=1e-6):
    """First instant from which DRV stays high, with settled true, for hold seconds."""
    good = (np.asarray(drive) >= 0.5 * supply) & np.asarray(settled, dtype=bool)
    start = None
    for index, ok in enumerate(good):
        if not ok:
            start = None
            continue
        if start is None:
            start = time[index]
        if time[index] - start >= hold:
            return float(start)
    raise MeasurementError(f"no DRV high of {hold * 1e6:g} us with the bias settled")


def format_figures(figures):
    lines = []
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
        lines.append(f"{name} = {value:.6g}")
    return "\n".join(lines)
