"""Decision-path figures"""

import numpy as np

from .spectrum import MeasurementError

BAND = 0.1


def _series(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise MeasurementError("a waveform needs matching time and value arrays of two points or more")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(values)):
        raise MeasurementError("a waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("the time axis is not increasing")
    return time, values


def crossings(time, values, level, direction=0):
    """Times at which a waveform crosses level, interpolated between points.

    direction is +1 for rising crossings only, -1 for falling only, 0 for both.
    """
    time, values = _series(time, values)
    above = values >= level
    if direction > 0:
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif direction < 0:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        index = np.flatnonzero(above[:-1] != above[1:])
    step = values[index + 1] - values[index]
    return time[index] + (level - values[index]) * (time[index + 1] - time[index]) / step


def element_codes(ep1, ep2, en1, en2, low, high):
    """DAC codes -1, 0 or +1 from the four element nodes, nan where a pair disagrees.

    Element k is on when epk sits at the low reference and enk at the high one,
    which is how a code of +1 drives both elements. The code is the number of
    elements on, less one.
    """
    if not high > low:
        raise MeasurementError("the high reference must lie above the low one")
    nodes = [np.asarray(node, dtype=float) for node in (ep1, ep2, en1, en2)]
    if any(node.shape != nodes[0].shape for node in nodes):
        raise MeasurementError("the element nodes must be sampled at the same instants")
    if any(not np.all(np.isfinite(node)) for node in nodes):
        raise MeasurementError("an element node holds a value that is not a number")
    middle = (low + high) / 2
    positive_high = [nodes[0] > middle, nodes[1] > middle]
    negative_high = [nodes[2] > middle, nodes[3] > middle]
    codes = np.full(nodes[0].shape, -1.0)
    defined = np.ones(nodes[0].shape, dtype=bool)
    for positive, negative in zip(positive_high, negative_high):
        defined &= positive != negative
        codes += negative & ~positive
    codes[~defined] = np.nan
    return codes


def output_codes(upper, lower, supply):
    """Codes from the quantizer outputs: 11 is +1, 01 and 10 are 0, 00 is -1."""
    upper = np.asarray(upper, dtype=float)
    lower = np.asarray(lower, dtype=float)
    if upper.shape != lower.shape:
        raise MeasurementError("upper and lower must be sampled at the same instants")
    if not np.all(np.isfinite(upper)) or not np.all(np.isfinite(lower)):
        raise MeasurementError("an output holds a value that is not a number")
    return (upper > supply / 2).astype(float) + (lower > supply / 2).astype(float) - 1.0


def split_clocks(codes):
    """Clocks whose consumers do not all hold the same code.

    codes has one row a clock and one column a consumer. A code that could not
    be read (nan) counts as a disagreement.
    """
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 2 or codes.shape[1] < 2 or codes.shape[0] == 0:
        raise MeasurementError("codes need one row a clock and two consumers or more")
    unreadable = np.any(np.isnan(codes), axis=1)
    differ = np.nanmax(np.where(np.isnan(codes), -np.inf, codes), axis=1) != \
        np.nanmin(np.where(np.isnan(codes), np.inf, codes), axis=1)
    return int(np.count_nonzero(unreadable | differ))


def midswing_count(levels, low, high):
    """Samples between 10% and 90% of the swing from low to high."""
    if not high > low:
        raise MeasurementError("the high level must lie above the low one")
    levels = np.asarray(levels, dtype=float)
    if levels.size == 0 or not np.all(np.isfinite(levels)):
        raise MeasurementError("no readable element levels")
    swing = high - low
    inside = (levels > low + BAND * swing) & (levels < high - BAND * swing)
    return int(np.count_nonzero(inside))


def offsets(edges, references, before, after):
    """Times of edges against the reference they fall near.

    Each edge is taken against the reference from which it lies between before
    ahead and after behind. An edge near no reference is left out.
    """
    edges = np.asarray(edges, dtype=float)
    references = np.asarray(references, dtype=float)
    if references.size == 0:
        raise MeasurementError("no reference edges")
    result = []
    for edge in edges:
        nearest = references[np.argmin(np.abs(references - edge))]
        if -before <= edge - nearest <= after:
            result.append(edge - nearest)
    return np.array(result)


def dac_delay(clock_falls, node_edges, period):
    """Mean and spread of the delay from each clock fall to the element edges after it.

    node_edges holds the mid-swing crossings of every element node. Each is taken
    against the last clock fall before it, which must lie within one period.
    """
    clock_falls = np.sort(np.asarray(clock_falls, dtype=float))
    node_edges = np.asarray(node_edges, dtype=float)
    if clock_falls.size == 0 or node_edges.size == 0:
        raise MeasurementError("no clock fall or no element edge to time")
    index = np.searchsorted(clock_falls, node_edges) - 1
    if np.any(index < 0):
        raise MeasurementError("an element edge comes before the first clock fall")
    delays = node_edges - clock_falls[index]
    if np.any(delays > period):
        raise MeasurementError("an element edge comes more than a period after its clock fall")
    return float(np.mean(delays)), float(np.max(delays) - np.min(delays))


def settle_slack(time, values, closes, supply, window):
    """Least time by which a master node settles before its flip-flop closes.

    For each close (clkb rising), a node that crossed half supply within window
    before it must lie within 10% of the rail it is heading for at the close.
    The slack is the close less the node's last entry into that band, or, for a
    node not yet settled, the close less its first entry after it (negative). A
    node that does not settle within window after the close counts as window
    late. Closes before which the node did not move give no figure, and None is
    returned if it moved before none.
    """
    time, values = _series(time, values)
    moves = crossings(time, values, supply / 2)
    slacks = []
    for close in np.asarray(closes, dtype=float):
        if close - window < time[0] or close + window > time[-1]:
            raise MeasurementError("a close lies too near the ends of the record")
        if not np.any((moves > close - window) & (moves <= close)):
            continue
        rising = np.interp(close + window, time, values) > supply / 2
        target = (1 - BAND) * supply if rising else BAND * supply
        entries = crossings(time, values, target, 1 if rising else -1)
        level = np.interp(close, time, values)
        if (level >= target) if rising else (level <= target):
            before = entries[(entries > close - window) & (entries <= close)]
            slacks.append(close - before[-1] if before.size else window)
        else:
            after = entries[(entries > close) & (entries <= close + window)]
            slacks.append(close - after[0] if after.size else -window)
    return min(slacks) if slacks else None
