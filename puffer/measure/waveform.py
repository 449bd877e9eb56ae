"""Waveform files from the benches"""

import os

import numpy as np

from .spectrum import MeasurementError


def read_table(path, columns=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of column name to array. columns, if given, must all be present.
    """
    if not os.path.isfile(path):
        raise MeasurementError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, 2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasurementError(f"{path}:{number}: {len(fields)} fields, {len(header)} expected")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: cannot read '{line.strip()}'")
    if not header or not rows:
        raise MeasurementError(f"{path} holds no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds a value that is not a number")
    data = {name: table[:, index] for index, name in enumerate(header)}
    for name in columns or ():
        if name not in data:
            raise MeasurementError(f"{path} has no column {name}")
    return data


def sample(time, values, instants):
    """Values at the given instants, which must lie inside the record."""
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasurementError("a sampling instant lies outside the record")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("the time axis is not increasing")
    return np.interp(instants, time, values)


def thermometer_codes(upper, lower, supply):
    """Codes -1, 0, +1 from the two comparator outputs in volts.

    A level within 10% of the supply of mid-rail is undecided and fails, and so
    does 10 (upper without lower), which the thermometer code never holds.
    """
    upper = np.asarray(upper)
    lower = np.asarray(lower)
    for name, levels in (("upper", upper), ("lower", lower)):
        if np.any(np.abs(levels - supply / 2) < 0.4 * supply):
            raise MeasurementError(f"{name} is between logic levels at a sampling instant")
    upper_bit = upper > supply / 2
    lower_bit = lower > supply / 2
    if np.any(upper_bit & ~lower_bit):
        raise MeasurementError("upper is set while lower is not")
    return upper_bit.astype(float) + lower_bit.astype(float) - 1.0


def clock_instants(period, first, count, phase):
    """Instants first*period + phase*period onwards, one a period."""
    return (first + np.arange(count) + phase) * period


def decision_times(time, levels, supply, period, first_rise, clocks):
    """Time from each clock's rising edge to the last half-supply crossing of any level in it.

    The rising edge of clock k is at first_rise + k*period, and its window ends at the next one.
    levels holds one array for each held output, all on the time axis `time`. Only clocks in which an
    output crossed are returned, in clock order, as times in seconds.
    """
    time = np.asarray(time, dtype=float)
    clocks = np.asarray(clocks, dtype=int)
    if time.ndim != 1 or time.size < 2:
        raise MeasurementError("a time axis of at least two points is needed")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasurementError("the time axis is not increasing")
    if len(levels) == 0:
        raise MeasurementError("no held output to read")
    if not supply > 0 or not period > 0:
        raise MeasurementError("the supply and the period must be positive")
    if clocks.ndim != 1 or clocks.size == 0 or np.any(np.diff(clocks) <= 0):
        raise MeasurementError("the clocks to read must be listed once each, in order")
    starts = first_rise + clocks * period
    if starts.min() < time[0] or starts.max() + period > time[-1]:
        raise MeasurementError("a clock lies outside the record")

    # Find every crossing of half supply, by straight lines between points
    latest = np.full(clocks.size, -np.inf)
    for level in levels:
        level = np.asarray(level, dtype=float)
        if level.shape != time.shape or not np.all(np.isfinite(level)):
            raise MeasurementError("a held output does not match the time axis")
        high = level > supply / 2
        index = np.nonzero(high[:-1] != high[1:])[0]
        fraction = (supply / 2 - level[index]) / (level[index + 1] - level[index])
        crossings = time[index] + fraction * (time[index + 1] - time[index])

        # Keep the last crossing in each clock
        clock = np.floor((crossings - first_rise) / period).astype(int)
        position = np.searchsorted(clocks, clock)
        inside = (position < clocks.size) & (clocks[np.minimum(position, clocks.size - 1)] == clock)
        np.maximum.at(latest, position[inside], crossings[inside] - (first_rise + clock[inside] * period))
    return latest[np.isfinite(latest)]
