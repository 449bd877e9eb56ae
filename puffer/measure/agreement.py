"""Model agreement and recovery figures"""

import numpy as np

from .spectrum import MeasurementError

WINDOW_CLOCKS = 256
TOLERANCE_FS = 0.01


def mean_gap_pct(model_means, transistor_means):
    """Largest gap between the model's and the transistors' mean outputs, in % of full scale."""
    model = np.asarray(model_means, dtype=float)
    transistors = np.asarray(transistor_means, dtype=float)
    if model.ndim != 1 or model.size == 0 or model.shape != transistors.shape:
        raise MeasurementError("one model mean is needed for each transistor mean")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise MeasurementError("a mean is not a number")
    if np.any(np.abs(model) > 1) or np.any(np.abs(transistors) > 1):
        raise MeasurementError("a mean output lies outside full scale")
    return float(100 * np.max(np.abs(model - transistors)))


def recovery_clocks(codes, event_end, level, window=WINDOW_CLOCKS, tolerance=TOLERANCE_FS):
    """Clocks after event_end until every later window mean lies within tolerance of level.

    codes holds one output code a clock, level is the DC input in full scale. The last
    window must end inside the record, and a record that never settles fails.
    """
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or not np.all(np.isin(codes, (-1.0, 0.0, 1.0))):
        raise MeasurementError("codes must be -1, 0 or +1, one a clock")
    if not 0 <= event_end <= codes.size - 2 * window:
        raise MeasurementError(f"{codes.size} clocks leave no two windows after clock {event_end}")
    sums = np.concatenate([[0.0], np.cumsum(codes)])
    means = (sums[window:] - sums[:-window]) / window
    outside = np.nonzero(np.abs(means[event_end:] - level) > tolerance)[0]
    if outside.size == 0:
        return 0
    last = int(outside[-1]) + 1
    if event_end + last > means.size - window:
        raise MeasurementError("the output mean does not settle within the record")
    return last
