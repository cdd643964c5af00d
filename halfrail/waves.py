"""Reading ngspice wrdata tables and measuring over whole pulse periods."""

import math

import numpy as np


class MeasureError(Exception):
    """A waveform or measurement file that cannot give the figure asked for."""


def read_table(path):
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
        raise MeasureError(f"{path}: fewer than two samples")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {len(header)} names but rows of other widths")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(header)}


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name}; have {', '.join(table)}")
    return table[name]


def rising_edges(time, signal, level):
    """Times where signal crosses level going up, linearly interpolated."""
    below = signal[:-1] < level
    above = signal[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def whole_periods(edges, start, stop):
    """First and last edge inside [start, stop]; at least two are needed."""
    inside = [edge for edge in edges if start <= edge <= stop]
    if len(inside) < 2:
        raise MeasureError(
            f"{len(inside)} pulse edges between {start:.3g} and {stop:.3g} s; "
            "a mean over whole periods needs two")
    return inside[0], inside[-1]


def span(time, values, start, stop):
    """Samples in [start, stop], with both ends interpolated in."""
    if stop <= start:
        raise MeasureError("empty window")
    inner = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inner], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inner],
                        [np.interp(stop, time, values)]))
    return t, v


def mean(time, values, start, stop):
    t, v = span(time, values, start, stop)
    return float(np.trapezoid(v, t) / (stop - start))


def peak_to_peak(time, values, start, stop):
    _, v = span(time, values, start, stop)
    return float(v.max() - v.min())


def running_mean(time, values, window):
    """Mean over the preceding window, at every sample past the first window."""
    if window <= 0:
        raise MeasureError("window must be positive")
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    begin = time - window
    valid = begin >= time[0]
    area_begin = np.interp(begin[valid], time, area)
    return time[valid], (area[valid] - area_begin) / window


def settle_time(time, values, low, high):
    """First time after which values stay within [low, high] to the end."""
    inside = (values >= low) & (values <= high)
    if not inside[-1]:
        return math.inf
    outside = np.nonzero(~inside)[0]
    if len(outside) == 0:
        return float(time[0])
    return float(time[outside[-1] + 1])


def check_operating_point(path):
    """Fail when ngspice's log shows that the operating point fell back to a transient one.

    That fallback drops every .ic of the deck, so a run that should start
    from a charged or parked state starts from wherever the solver left it.
    """
    try:
        with open(path) as log:
            text = log.read()
    except OSError as error:
        raise MeasureError(f"no simulator log to check the operating point: {error}") from error
    if not text.strip():
        raise MeasureError(f"simulator log {path} is empty")
    if "transient op started" in text.lower():
        raise MeasureError("the operating point fell back to a transient one, so the deck's .ic was dropped")
