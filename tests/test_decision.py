"""Decision-path measurement tests"""

import numpy as np
import pytest

from puffer.measure import decision
from puffer.measure.spectrum import MeasurementError

LOW, HIGH = 0.4, 1.4


def ramp(edges, rising_first, start=0.0, stop=10.0, width=0.1):
    """A logic waveform from 0 to 1 V with linear edges centred on the given times."""
    time = [start]
    level = 0.0 if rising_first else 1.0
    values = [level]
    for edge in edges:
        time += [edge - width / 2, edge + width / 2]
        values += [level, 1.0 - level]
        level = 1.0 - level
    time.append(stop)
    values.append(level)
    return np.array(time), np.array(values)


def test_crossings_known_answer():
    time, values = ramp([2.0, 5.0], True)
    assert decision.crossings(time, values, 0.5) == pytest.approx([2.0, 5.0])


def test_crossings_direction():
    time, values = ramp([2.0, 5.0], True)
    assert decision.crossings(time, values, 0.5, 1) == pytest.approx([2.0])
    assert decision.crossings(time, values, 0.5, -1) == pytest.approx([5.0])


def test_crossings_level_moves_the_time():
    time, values = ramp([2.0], True, width=1.0)
    assert decision.crossings(time, values, 0.75) == pytest.approx([2.25])


def test_crossings_garbled_input_fails():
    with pytest.raises(MeasurementError):
        decision.crossings([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(MeasurementError):
        decision.crossings([0.0, 1.0], [0.0, np.nan], 0.5)
    with pytest.raises(MeasurementError):
        decision.crossings([0.0], [0.0], 0.5)


def test_element_codes_known_answer():
    # +1: both elements on (ep low, en high); 0: one of them; -1: none
    ep1 = [LOW, HIGH, HIGH, LOW]
    ep2 = [LOW, LOW, HIGH, HIGH]
    en1 = [HIGH, LOW, LOW, HIGH]
    en2 = [HIGH, HIGH, LOW, LOW]
    assert list(decision.element_codes(ep1, ep2, en1, en2, LOW, HIGH)) == [1, 0, -1, 0]


def test_element_codes_swapped_sides_change_the_sign():
    codes = decision.element_codes([HIGH], [HIGH], [LOW], [LOW], LOW, HIGH)
    swapped = decision.element_codes([LOW], [LOW], [HIGH], [HIGH], LOW, HIGH)
    assert codes[0] == -1 and swapped[0] == 1


def test_element_codes_disagreeing_pair_is_unreadable():
    codes = decision.element_codes([HIGH], [LOW], [HIGH], [HIGH], LOW, HIGH)
    assert np.isnan(codes[0])


def test_element_codes_bad_input_fails():
    with pytest.raises(MeasurementError):
        decision.element_codes([LOW], [LOW, LOW], [HIGH], [HIGH], LOW, HIGH)
    with pytest.raises(MeasurementError):
        decision.element_codes([LOW], [LOW], [HIGH], [HIGH], HIGH, LOW)
    with pytest.raises(MeasurementError):
        decision.element_codes([np.nan], [LOW], [HIGH], [HIGH], LOW, HIGH)


def test_output_codes():
    assert list(decision.output_codes([1.8, 0, 0, 1.8], [1.8, 1.8, 0, 0], 1.8)) == [1, 0, -1, 0]


def test_output_codes_bad_input_fails():
    with pytest.raises(MeasurementError):
        decision.output_codes([1.8], [1.8, 0], 1.8)


def test_split_clocks_counts_each_disagreement():
    codes = [[1, 1, 1, 1], [0, 0, 0, 1], [-1, -1, -1, -1], [1, 0, 0, 0], [0, np.nan, 0, 0]]
    assert decision.split_clocks(codes) == 3


def test_split_clocks_bad_input_fails():
    with pytest.raises(MeasurementError):
        decision.split_clocks([1, 1, 1])
    with pytest.raises(MeasurementError):
        decision.split_clocks(np.zeros((0, 4)))


def test_midswing_count():
    levels = [0.4, 0.49, 0.51, 0.9, 1.29, 1.31, 1.4]
    assert decision.midswing_count(levels, LOW, HIGH) == 3


def test_midswing_count_bad_input_fails():
    with pytest.raises(MeasurementError):
        decision.midswing_count([], LOW, HIGH)
    with pytest.raises(MeasurementError):
        decision.midswing_count([0.9], HIGH, LOW)


def test_offsets_sign_and_nearest_reference():
    result = decision.offsets([9.0, 11.5, 30.0], [10.0, 20.0], 2.0, 2.0)
    assert result == pytest.approx([-1.0, 1.5])


def test_offsets_without_references_fail():
    with pytest.raises(MeasurementError):
        decision.offsets([1.0], [], 1.0, 1.0)


def test_dac_delay_known_answer_and_spread():
    mean, spread = decision.dac_delay([0.0, 10.0], [1.0, 1.2, 11.1], 10.0)
    assert mean == pytest.approx(1.1)
    assert spread == pytest.approx(0.2)


def test_dac_delay_spread_in_either_order():
    first = decision.dac_delay([0.0, 10.0], [1.3, 11.0], 10.0)
    second = decision.dac_delay([0.0, 10.0], [1.0, 11.3], 10.0)
    assert first[1] == pytest.approx(0.3) and second[1] == pytest.approx(0.3)


def test_dac_delay_edge_before_any_clock_fails():
    with pytest.raises(MeasurementError):
        decision.dac_delay([5.0], [1.0], 10.0)
    with pytest.raises(MeasurementError):
        decision.dac_delay([0.0], [12.0], 10.0)
    with pytest.raises(MeasurementError):
        decision.dac_delay([], [1.0], 10.0)


def test_settle_slack_known_answer():
    # rises through 0.9 of 1 V at 4.04 (edge centred on 4 with 0.1 width), close at 5
    time, values = ramp([4.0], True)
    assert decision.settle_slack(time, values, [5.0], 1.0, 2.0) == pytest.approx(0.96)


def test_settle_slack_falling_node():
    time, values = ramp([4.0], False)
    assert decision.settle_slack(time, values, [5.0], 1.0, 2.0) == pytest.approx(0.96)


def test_settle_slack_late_node_is_negative():
    time, values = ramp([5.5], True)
    assert decision.settle_slack(time, values, [5.52], 1.0, 2.0) == pytest.approx(-0.02)


def test_settle_slack_takes_the_least_in_either_order():
    time, values = ramp([2.0, 6.5], True, stop=12.0)
    assert decision.settle_slack(time, values, [3.0, 7.0], 1.0, 2.0) == pytest.approx(0.46)
    time, values = ramp([2.5, 6.0], True, stop=12.0)
    assert decision.settle_slack(time, values, [3.0, 7.0], 1.0, 2.0) == pytest.approx(0.46)


def test_settle_slack_still_node_gives_none():
    time, values = ramp([], True)
    assert decision.settle_slack(time, values, [5.0], 1.0, 2.0) is None


def test_settle_slack_close_at_the_record_end_fails():
    time, values = ramp([4.0], True)
    with pytest.raises(MeasurementError):
        decision.settle_slack(time, values, [9.5], 1.0, 2.0)
