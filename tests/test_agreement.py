"""Model agreement and recovery tests"""

import numpy as np
import pytest

from puffer.measure import agreement
from puffer.measure.spectrum import MeasurementError


def pattern(level, clocks):
    """First-order modulator codes of a DC level in full scale."""
    codes = np.zeros(clocks)
    state = 0.0
    for index in range(clocks):
        codes[index] = 1.0 if state >= 0 else -1.0
        state += level - codes[index]
    return codes


def test_gap_known_answer():
    print("agreement: gap of means 0.004 apart at one level")
    assert agreement.mean_gap_pct([-0.5, 0.0, 0.504], [-0.5, 0.0, 0.5]) == pytest.approx(0.4)


def test_gap_worst_in_both_orders():
    print("agreement: the worst gap is taken in either place and sign")
    assert agreement.mean_gap_pct([-0.49, 0.0, 0.5], [-0.5, 0.003, 0.5]) == pytest.approx(1.0)
    assert agreement.mean_gap_pct([-0.5, 0.003, 0.5], [-0.49, 0.0, 0.5]) == pytest.approx(1.0)
    assert agreement.mean_gap_pct([-0.5, 0.0, 0.497], [-0.502, 0.0, 0.5]) == pytest.approx(0.3)


@pytest.mark.parametrize("model, transistors", [
    ([0.1, 0.2], [0.1, 0.2, 0.3]),
    ([], []),
    ([0.1, float("nan")], [0.1, 0.2]),
    ([0.1, 1.5], [0.1, 0.2]),
])
def test_gap_bad_input_fails(model, transistors):
    print(f"agreement: {model} against {transistors} must fail")
    with pytest.raises(MeasurementError):
        agreement.mean_gap_pct(model, transistors)


def test_recovery_known_answer():
    print("agreement: a record that leaves +1 at clock 300 for a 0.25 FS pattern")
    codes = np.concatenate([np.ones(300), pattern(0.25, 1200)])
    clocks = agreement.recovery_clocks(codes, 300, 0.25)
    # The window mean reaches 0.25 within 1% once it holds under 3 of the 300 ones.
    assert 0 <= clocks <= 4


def test_recovery_counts_the_window():
    print("agreement: a long overload recovers a window's length after its end")
    codes = np.concatenate([np.ones(100), -np.ones(200), pattern(0.0, 1200)])
    assert agreement.recovery_clocks(codes, 100, 0.0) == pytest.approx(200, abs=4)
    assert agreement.recovery_clocks(codes, 300, 0.0) == 0


def test_recovery_sign_matters():
    print("agreement: a settled record at -0.25 is not settled at +0.25")
    codes = pattern(-0.25, 1500)
    assert agreement.recovery_clocks(codes, 0, -0.25) == 0
    with pytest.raises(MeasurementError):
        agreement.recovery_clocks(codes, 0, 0.25)


@pytest.mark.parametrize("codes, end", [
    (np.ones(400), 0),
    (np.full(1200, 0.5), 0),
    (np.ones(1200), -1),
])
def test_recovery_bad_input_fails(codes, end):
    print("agreement: a short, garbled or misplaced record must fail")
    with pytest.raises(MeasurementError):
        agreement.recovery_clocks(codes, end, 1.0)
