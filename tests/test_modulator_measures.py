"""Modulator bench measurement tests"""

import numpy as np
import pytest

from puffer.measure import power, sine, spectrum, tracking, waveform

SUPPLY = 1.8


def write_codes(path, codes, period, first, quantizer=0.0):
    """Write a wrdata-style file whose outputs hold each code for one period, with a quantizer input."""
    lines = ["time upper lower quantizer"]
    for index, code in enumerate(codes):
        start = (first + index) * period
        upper = SUPPLY if code > 0 else 0.0
        lower = SUPPLY if code > -1 else 0.0
        for fraction in (0.55, 0.95):
            lines.append(f"{start + fraction * period:.9e} {upper} {lower} {quantizer}")
    path.write_text("\n".join(lines) + "\n")


def held_levels(transitions, time, start):
    """Levels with 50 ps linear edges centred on each (instant, level) transition, from a starting level."""
    points, values = [time[0]], [start]
    for instant, level in transitions:
        points += [instant - 25e-12, instant + 25e-12]
        values += [values[-1], level]
    points.append(time[-1])
    values.append(values[-1])
    return np.interp(time, points, values)


def write_held(path, upper, lower, finish, start=(0.0, 0.0)):
    """Write a held.txt whose outputs make the given transitions, on a 10 ps axis near each edge."""
    instants = [instant for instant, _ in upper + lower]
    time = np.unique(np.concatenate([np.linspace(0.0, finish, int(finish / 1e-9) + 1)] +
                                    [instant + np.arange(-5, 6) * 10e-12 for instant in instants]))
    columns = [time, held_levels(upper, time, start[0]), held_levels(lower, time, start[1])]
    lines = ["time xdut.upper_held xdut.lower_held"]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def held_from_codes(codes, delay, slow_clock, slow_delay):
    """Transitions of upper_held and lower_held that follow the codes, each at its clock's delay."""
    upper, lower = [], []
    for clock in range(1, len(codes)):
        instant = clock * sine.PERIOD + sine.CLOCK_EDGE / 2 + (slow_delay if clock == slow_clock else delay)
        if (codes[clock] > 0) != (codes[clock - 1] > 0):
            upper.append((instant, SUPPLY if codes[clock] > 0 else 0.0))
        if (codes[clock] > -1) != (codes[clock - 1] > -1):
            lower.append((instant, SUPPLY if codes[clock] > -1 else 0.0))
    start = (SUPPLY if codes[0] > 0 else 0.0, SUPPLY if codes[0] > -1 else 0.0)
    return upper, lower, start


def first_order_codes(tone):
    """Three-level codes of a first-order loop around the given input."""
    state, codes = 0.0, []
    for value in tone:
        code = 1.0 if state > 0.5 else (-1.0 if state < -0.5 else 0.0)
        codes.append(code)
        state += value - code
    return codes


def test_thermometer_codes_known_answer():
    codes = waveform.thermometer_codes([1.8, 0.0, 0.0], [1.8, 1.8, 0.0], SUPPLY)
    assert list(codes) == [1.0, 0.0, -1.0]


def test_thermometer_rejects_upper_without_lower():
    with pytest.raises(spectrum.MeasurementError):
        waveform.thermometer_codes([1.8], [0.0], SUPPLY)


def test_thermometer_rejects_undecided_level():
    with pytest.raises(spectrum.MeasurementError):
        waveform.thermometer_codes([0.9], [1.8], SUPPLY)


def test_sample_outside_record_fails():
    with pytest.raises(spectrum.MeasurementError):
        waveform.sample(np.array([0.0, 1.0]), np.array([0.0, 1.0]), np.array([2.0]))


def test_read_table_garbled_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("time upper lower\n0 1.8\n")
    with pytest.raises(spectrum.MeasurementError):
        waveform.read_table(str(path))


def test_read_table_missing_fails(tmp_path):
    with pytest.raises(spectrum.MeasurementError):
        waveform.read_table(str(tmp_path / "none.txt"))


def test_power_known_answer():
    currents = {"vdd": -1e-3, "vrefp": -20e-6, "vrefn": 20e-6, "vcm": 1e-6,
                "ibias1": -20e-6, "ibias2": -20e-6}
    assert power.power_mw(currents, 1.8) == pytest.approx(1.8 * 1.081, rel=1e-6)


def test_power_counts_every_source():
    base = {"vdd": -1e-3, "vrefp": 0.0, "vrefn": 0.0, "vcm": 0.0, "ibias1": 0.0, "ibias2": 0.0}
    doubled = dict(base, vrefp=-1e-3)
    assert power.power_mw(doubled, 1.8) == pytest.approx(2 * power.power_mw(base, 1.8))


def test_power_missing_source_fails():
    with pytest.raises(spectrum.MeasurementError):
        power.power_mw({"vdd": -1e-3}, 1.8)


def test_power_garbled_file_fails(tmp_path):
    path = tmp_path / "currents.txt"
    path.write_text("vdd one\n")
    with pytest.raises(spectrum.MeasurementError):
        power.read_currents(str(path))


def test_tracking_known_answer():
    # One count in 256 off at +0.5, exact elsewhere
    pattern = {-0.5: [-1, 0], 0.0: [1, -1], 0.5: [1, 0]}
    codes = []
    for level in tracking.LEVELS:
        codes += [0] * tracking.SETTLE_CLOCKS
        codes += pattern[level] * (tracking.MEAN_CLOCKS // 2)
    codes[2 * tracking.SEGMENT_CLOCKS + tracking.SETTLE_CLOCKS] = 0
    means = tracking.segment_means(np.array(codes, dtype=float))
    assert means == pytest.approx([-0.5, 0.0, 0.5 - 1 / 256])
    assert tracking.error_pct(means) == pytest.approx(100 / 256)


def test_tracking_sign_of_level_matters():
    # Means of the right size at the wrong sign are a full half-scale off
    assert tracking.error_pct([0.5, 0.0, -0.5]) == pytest.approx(100.0)


def test_tracking_short_record_fails():
    with pytest.raises(spectrum.MeasurementError):
        tracking.segment_means(np.zeros(100))


def test_headroom_picks_the_worse_rail_in_either_order():
    assert tracking.headroom_mv(1.8, {"a": (0.30, 1.2), "b": (0.5, 1.6)}) == pytest.approx(200.0)
    assert tracking.headroom_mv(1.8, {"b": (0.5, 1.6), "a": (0.30, 1.2)}) == pytest.approx(200.0)
    assert tracking.headroom_mv(1.8, {"a": (0.25, 1.2), "b": (0.5, 1.4)}) == pytest.approx(250.0)


def test_swing_file_garbled_fails(tmp_path):
    path = tmp_path / "swing.txt"
    path.write_text("supply 1.8\nxdut.x1p low high\n")
    with pytest.raises(spectrum.MeasurementError):
        tracking.read_swing(str(path))


def test_sine_figures_from_run_folder(tmp_path):
    # Quantize a -3 dBFS tone at bin 5 with a first-order loop
    clocks = sine.SETTLE_CLOCKS + sine.RECORD_CLOCKS
    time = np.arange(clocks) - sine.SETTLE_CLOCKS
    tone = 0.708 * np.sin(2 * np.pi * sine.SIGNAL_BIN * time / sine.RECORD_CLOCKS)
    codes = first_order_codes(tone)
    write_codes(tmp_path / "sine.txt", codes, sine.PERIOD, 0)
    (tmp_path / "currents.txt").write_text(
        "supply 1.8\nvdd -1e-3\nvrefp -1e-5\nvrefn 1e-5\nvcm 0\nibias1 -2e-5\nibias2 -2e-5\n")

    # Every decision at 1.3 ns but one at 4.4 ns, and a slower one before the record that is not counted
    changed = [clock for clock in range(sine.SETTLE_CLOCKS, clocks) if codes[clock] != codes[clock - 1]]
    upper, lower, start = held_from_codes(codes, 1.3e-9, changed[7], 4.4e-9)
    early = [clock for clock in range(1, sine.SETTLE_CLOCKS) if codes[clock] != codes[clock - 1]][-1]
    upper = [(instant + 5e-9 if round(instant / sine.PERIOD) == early else instant, level) for instant, level in upper]
    lower = [(instant + 5e-9 if round(instant / sine.PERIOD) == early else instant, level) for instant, level in lower]
    write_held(tmp_path / "held.txt", upper, lower, (clocks + 1) * sine.PERIOD, start)

    read, _ = sine.codes_from_run(str(tmp_path))
    assert np.array_equal(read, codes[sine.SETTLE_CLOCKS:])
    result = sine.figures(str(tmp_path))
    assert result["power_mw"] == pytest.approx(1.8 * 1.06, rel=1e-6)
    assert 20 < result["sndr_db"] < 60
    assert abs(result["mean_code"]) < 0.05
    assert result["late_decision_share"] == pytest.approx(1 / len(changed))
    assert result["latest_decision_ns"] == pytest.approx(4.4, abs=1e-6)


def test_threshold_density_known_answer():
    # Two of eight inputs within 0.5 mV of a threshold, one on each side and sign
    inputs = [0.0833, -0.0836, 0.0845, -0.0820, 0.0, 0.2, -0.2, 0.05]
    assert sine.threshold_density(inputs) == pytest.approx(2 / 8 / 1.0)
    assert sine.threshold_density(inputs[::-1]) == pytest.approx(2 / 8 / 1.0)
    assert sine.threshold_density(inputs, near=1.5e-3) == pytest.approx(4 / 8 / 3.0)


def test_threshold_density_garbled_input_fails():
    with pytest.raises(spectrum.MeasurementError):
        sine.threshold_density([0.08, float("nan")])
    with pytest.raises(spectrum.MeasurementError):
        sine.threshold_density([])


def test_sine_missing_currents_fail(tmp_path):
    write_codes(tmp_path / "sine.txt", [0.0] * 2200, sine.PERIOD, 0)
    with pytest.raises(spectrum.MeasurementError):
        sine.figures(str(tmp_path))


def test_tracking_figures_at_wide_levels(tmp_path):
    # Means at +-0.75 read exact against +-0.75 and a quarter scale off against +-0.5
    pattern = {0: [-1, -1, -1, 0], 1: [1, -1], 2: [1, 1, 1, 0]}
    codes = []
    for index in range(3):
        codes += [0] * tracking.SETTLE_CLOCKS
        codes += pattern[index] * (tracking.MEAN_CLOCKS // len(pattern[index]))
    write_codes(tmp_path / "track.txt", codes, tracking.PERIOD, tracking.FIRST_CLOCK)
    (tmp_path / "swing.txt").write_text("supply 1.8\nxdut.x1p 0.5 1.3\n")
    wide = tracking.figures(str(tmp_path), level=0.75)
    assert wide["mean_low"] == pytest.approx(-0.75)
    assert wide["mean_high"] == pytest.approx(0.75)
    assert wide["error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert tracking.figures(str(tmp_path))["error_pct"] == pytest.approx(25.0)


def test_sine_short_record_reads_its_own_bin(tmp_path):
    # A 1024-clock record with the tone in bin 5, against the same codes read as a 2048-clock record
    record, tone_bin = 1024, 5
    time = np.arange(sine.SETTLE_CLOCKS + 2 * record) - sine.SETTLE_CLOCKS
    tone = 0.708 * np.sin(2 * np.pi * tone_bin * time / record)
    codes = first_order_codes(tone)
    write_codes(tmp_path / "sine.txt", codes, sine.PERIOD, 0)
    upper, lower, start = held_from_codes(codes, 1.3e-9, 0, 0.0)
    write_held(tmp_path / "held.txt", upper, lower, (len(codes) + 1) * sine.PERIOD, start)
    (tmp_path / "currents.txt").write_text(
        "supply 1.8\nvdd -1e-3\nvrefp 0\nvrefn 0\nvcm 0\nibias1 0\nibias2 0\n")
    short = sine.figures(str(tmp_path), record=record, signal_bin=tone_bin)
    assert short["sndr_db"] > 25
    assert abs(short["mean_code"]) < 0.05
    assert sine.figures(str(tmp_path))["sndr_db"] < short["sndr_db"] - 20
    with pytest.raises(spectrum.MeasurementError):
        sine.figures(str(tmp_path), record=record, signal_bin=9)


PERIOD = 15.625e-9
FIRST_RISE = 50e-12


def clock_instant(clock, delay):
    return FIRST_RISE + clock * PERIOD + delay


def held_axis(clocks=8):
    return np.arange(0.0, (clocks + 1) * PERIOD, 10e-12)


def test_decision_times_known_answer():
    # Upper rises in clock 2 and falls in clock 5, lower rises in clock 3; edges centred on the instant
    time = held_axis()
    upper = held_levels([(clock_instant(2, 1.5e-9), SUPPLY), (clock_instant(5, 3.0e-9), 0.0)], time, 0.0)
    lower = held_levels([(clock_instant(3, 4.5e-9), SUPPLY)], time, 0.0)
    times = waveform.decision_times(time, [upper, lower], SUPPLY, PERIOD, FIRST_RISE, range(1, 8))
    assert times == pytest.approx([1.5e-9, 4.5e-9, 3.0e-9], abs=1e-15)


def test_decision_times_pick_the_latest_in_either_order():
    time = held_axis()
    early = held_levels([(clock_instant(4, 1.2e-9), SUPPLY)], time, 0.0)
    late = held_levels([(clock_instant(4, 2.7e-9), 0.0)], time, SUPPLY)
    for levels in ([early, late], [late, early]):
        times = waveform.decision_times(time, levels, SUPPLY, PERIOD, FIRST_RISE, range(8))
        assert times == pytest.approx([2.7e-9], abs=1e-15)

    # A glitch counts once, at its last crossing
    glitch = held_levels([(clock_instant(6, 1.0e-9), SUPPLY), (clock_instant(6, 3.3e-9), 0.0)], time, 0.0)
    times = waveform.decision_times(time, [glitch], SUPPLY, PERIOD, FIRST_RISE, range(8))
    assert times == pytest.approx([3.3e-9], abs=1e-15)


def test_decision_times_leave_out_clocks_outside_the_list():
    time = held_axis()
    upper = held_levels([(clock_instant(1, 6.0e-9), SUPPLY), (clock_instant(6, 2.0e-9), 0.0)], time, 0.0)
    times = waveform.decision_times(time, [upper], SUPPLY, PERIOD, FIRST_RISE, range(2, 8))
    assert times == pytest.approx([2.0e-9], abs=1e-15)


def test_decision_times_garbled_input_fails():
    time = held_axis()
    upper = held_levels([(clock_instant(2, 1.5e-9), SUPPLY)], time, 0.0)
    broken = upper.copy()
    broken[100] = np.nan
    backwards = time.copy()
    backwards[50] = backwards[49]
    cases = [
        (time, [broken], range(8)),
        (time, [upper[:-1]], range(8)),
        (backwards, [upper], range(8)),
        (time, [], range(8)),
        (time, [upper], range(8, 12)),
        (time, [upper], []),
        (time, [upper], [3, 2]),
    ]
    for axis, levels, clocks in cases:
        with pytest.raises(spectrum.MeasurementError):
            waveform.decision_times(axis, levels, SUPPLY, PERIOD, FIRST_RISE, clocks)


def test_decision_figures_known_answer():
    times = [1.0e-9, 3.9e-9, 4.1e-9, 2.0e-9]
    assert sine.decision_figures(times) == pytest.approx((0.25, 4.1))
    assert sine.decision_figures(times[::-1]) == pytest.approx((0.25, 4.1))
    assert sine.decision_figures([4.5e-9, 1.0e-9]) == pytest.approx((0.5, 4.5))


def test_decision_figures_missing_input_fails():
    with pytest.raises(spectrum.MeasurementError):
        sine.decision_figures([])
    with pytest.raises(spectrum.MeasurementError):
        sine.decision_figures([1.0e-9, float("nan")])


def test_held_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(spectrum.MeasurementError):
        sine.held_decision_times(str(tmp_path), SUPPLY, record=4, settle=1)
    (tmp_path / "held.txt").write_text("time xdut.upper_held\n0 0\n1e-7 0\n")
    with pytest.raises(spectrum.MeasurementError):
        sine.held_decision_times(str(tmp_path), SUPPLY, record=4, settle=1)
