"""Model block measurement tests"""

import math
import string

import numpy as np
import pytest

from puffer.measure.spectrum import MeasurementError
from puffer.model import blocks

SUPPLY = 1.8
PERIOD = 15.625e-9


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def clock_wave(time, first_rise, edge=100e-12):
    """A 64 MHz clock from first_rise on, high for half a period, with linear edges."""
    phase = np.mod(time - first_rise, PERIOD)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - PERIOD / 2) / edge, 0, 1)
    wave = SUPPLY * (rising - falling)
    wave[time < first_rise] = 0
    return wave


def logistic(time, centre, width=30e-12):
    return 0.5 * (1 + np.tanh((time - centre) / (2 * width)))


# Result files

def test_values_known_answer(tmp_path):
    path = write(tmp_path, "values.txt", "# name drop current\nreset 0.001 1.25e-06\nsummer_p 0.1 1e-05\n")
    values = blocks.read_values(path, 2)
    assert values == {"reset": (0.001, 1.25e-06), "summer_p": (0.1, 1e-05)}


@pytest.mark.parametrize("text", ["reset 0.001\n", "reset 0.001 abc\n", "reset 0.001 nan\n",
                                  "reset 0.001 1e-6\nreset 0.001 1e-6\n", "# nothing\n"])
def test_values_garbled_fail(tmp_path, text):
    with pytest.raises(MeasurementError):
        blocks.read_values(write(tmp_path, "values.txt", text), 2)


def test_values_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        blocks.read_values(str(tmp_path / "absent.txt"), 2)


def test_missing_name_fails():
    with pytest.raises(MeasurementError):
        blocks.pick({"reset": (1.0, 2.0)}, "summer_p")


def test_trials_known_answer(tmp_path):
    text = ("# comparator x2_level quantizer_input held\n"
            "upper 0.098 0.0832 1.8\nlower -0.098 -0.0832 0\n"
            "upper 0.078 0.0662 0\nlower -0.078 -0.0662 1.8\n")
    trials = blocks.read_trials(write(tmp_path, "trials.txt", text), ("upper", "lower"), 2)
    assert trials["upper"] == [(0.0832, 1.8), (0.0662, 0.0)]
    assert trials["lower"] == [(-0.0832, 0.0), (-0.0662, 1.8)]


@pytest.mark.parametrize("text", ["upper 0.098 0.0832 1.8\nlower -0.098 -0.0832 0\nupper 0.078 0.0662 0\n",
                                  "upper 0.098 0.0832\nlower -0.098 -0.0832 0\n",
                                  "middle 0.098 0.0832 1.8\nlower -0.098 -0.0832 0\n",
                                  "upper 0.098 x 1.8\nlower -0.098 -0.0832 0\n"])
def test_trials_garbled_fail(tmp_path, text):
    with pytest.raises(MeasurementError):
        blocks.read_trials(write(tmp_path, "trials.txt", text), ("upper", "lower"), 1)


# Resistors and capacitors

def test_resistance_known_answer():
    assert blocks.resistance(0.5, 4.15e-6) == pytest.approx(120481.9, rel=1e-6)
    assert blocks.resistance(-0.5, -4.0e-6) == pytest.approx(125000, rel=1e-9)


@pytest.mark.parametrize("drop, current", [(0.5, -4e-6), (0.5, 0.0), (float("nan"), 1e-6)])
def test_resistance_wrong_sign_or_missing_fails(drop, current):
    with pytest.raises(MeasurementError):
        blocks.resistance(drop, current)


def test_capacitance_known_answer():
    susceptance = 2 * math.pi * 1e6 * 1.2788e-12
    assert blocks.capacitance(1e6, -1e-14, susceptance) == pytest.approx(1.2788e-12, rel=1e-9)


@pytest.mark.parametrize("conductance, susceptance", [(0, -8e-6), (1e-6, 8e-6), (0, 0)])
def test_capacitance_not_a_capacitor_fails(conductance, susceptance):
    with pytest.raises(MeasurementError):
        blocks.capacitance(1e6, conductance, susceptance)


# OTA gain

def single_pole(frequency, gain, bandwidth, sign=1):
    return sign * gain / (1 + 1j * frequency * gain / bandwidth)


def test_gain_and_unity_known_answer():
    frequency = np.logspace(0, 10, 201)
    for sign in (1, -1):
        gain, unity = blocks.gain_and_unity(frequency, single_pole(frequency, 1000, 150e6, sign))
        assert gain == pytest.approx(1000, rel=1e-5)
        assert unity == pytest.approx(150e6, rel=1e-3)


def test_pole_frequency_known_answer():
    frequency = np.logspace(0, 10, 201)
    assert blocks.pole_frequency(frequency, single_pole(frequency, 1000, 150e6)) == pytest.approx(150e3, rel=1e-2)


def test_unity_takes_the_first_crossing():
    frequency = np.logspace(0, 10, 201)
    gain = single_pole(frequency, 1000, 150e6) * (1 + 1j * frequency / 50e6) / (1 + 1j * frequency / 500e6)
    _, unity = blocks.gain_and_unity(frequency, gain)
    assert 150e6 < unity < 1.5e9


@pytest.mark.parametrize("case", ["never_crosses", "under_one", "not_flat", "not_a_number", "out_of_order"])
def test_gain_and_unity_bad_sweeps_fail(case):
    frequency = np.logspace(0, 10, 201)
    gain = single_pole(frequency, 1000, 150e6)
    if case == "never_crosses":
        gain = 1000 / (1 + 1j * frequency / 1e12)
    elif case == "under_one":
        gain = single_pole(frequency, 0.5, 150e6)
    elif case == "not_flat":
        frequency = np.logspace(6, 10, 81)
        gain = single_pole(frequency, 1000, 150e6)
    elif case == "not_a_number":
        gain[50] = np.nan
    else:
        frequency = frequency[::-1]
    with pytest.raises(MeasurementError):
        blocks.gain_and_unity(frequency, gain)


# Noise

def integrator_gain(frequency):
    return 1 / (1j * frequency / 2e6)


def test_noise_density_white_known_answer():
    frequency = np.logspace(3, 6, 61)
    gain_frequency = np.logspace(3, 6, 53)
    output = 70e-9 * np.abs(integrator_gain(frequency))
    density = blocks.noise_density(frequency, output, gain_frequency, integrator_gain(gain_frequency),
                                   (1e3, 500e3))
    assert density == pytest.approx(70e-9, rel=1e-3)


def test_noise_density_flicker_known_answer():
    frequency = np.logspace(3, 6, 61)
    corner = 1e-12
    output = np.sqrt(corner / frequency) * np.abs(integrator_gain(frequency))
    density = blocks.noise_density(frequency, output, frequency, integrator_gain(frequency), (1e3, 500e3))
    expected = math.sqrt(corner * math.log(500) / (500e3 - 1e3))
    assert density == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("case", ["negative", "not_a_number", "short_sweep", "short_gain"])
def test_noise_density_bad_input_fails(case):
    frequency = np.logspace(3, 6, 61)
    gain_frequency = frequency.copy()
    output = 70e-9 * np.abs(integrator_gain(frequency))
    if case == "negative":
        output[10] = -output[10]
    elif case == "not_a_number":
        output[10] = np.nan
    elif case == "short_sweep":
        frequency = frequency[:50]
        output = output[:50]
    else:
        gain_frequency = gain_frequency[5:]
    with pytest.raises(MeasurementError):
        blocks.noise_density(frequency, output, gain_frequency, integrator_gain(gain_frequency), (1e3, 500e3))


# Trip points

def bisect(trip, low, high, halvings):
    trials = []
    for _ in range(halvings):
        middle = (low + high) / 2
        held = SUPPLY if middle > trip else 0.0
        trials.append((middle, held))
        if held:
            high = middle
        else:
            low = middle
    return trials


def test_trip_point_known_answer_in_both_orders():
    trials = bisect(0.08301, 0.083 - 0.034, 0.083 + 0.034, 10)
    for order in (trials, trials[::-1]):
        assert blocks.trip_point(order, SUPPLY) == pytest.approx(0.08301, abs=0.04e-3)
    lower = bisect(-0.08162, -0.083 - 0.034, -0.083 + 0.034, 10)
    assert blocks.trip_point(lower, SUPPLY) == pytest.approx(-0.08162, abs=0.04e-3)


@pytest.mark.parametrize("case", ["undecided", "inverted", "all_ones", "too_wide", "not_a_number"])
def test_trip_point_bad_trials_fail(case):
    trials = bisect(0.08301, 0.049, 0.117, 10)
    if case == "undecided":
        trials[-1] = (trials[-1][0], 0.9)
    elif case == "inverted":
        trials = [(level, SUPPLY - held) for level, held in trials]
    elif case == "all_ones":
        trials = [(level, SUPPLY) for level, _ in trials]
    elif case == "too_wide":
        trials = trials[:6]
    else:
        trials[0] = (np.nan, trials[0][1])
    with pytest.raises(MeasurementError):
        blocks.trip_point(trials, SUPPLY)


# Decision delay

def held_waves(time, first_rise, delays):
    """upper rises at rise 1 and falls at rise 2, lower falls at rise 3 and rises at rise 4."""
    rises = first_rise + 50e-12 + PERIOD * np.arange(5)
    upper = logistic(time, rises[1] + delays[0]) - logistic(time, rises[2] + delays[1])
    lower = 1 - logistic(time, rises[3] + delays[2]) + logistic(time, rises[4] + delays[3])
    return {"upper_held": SUPPLY * upper, "lower_held": SUPPLY * lower}


EVENTS = [(1, "upper_held", 1), (2, "upper_held", -1), (3, "lower_held", -1), (4, "lower_held", 1)]


def test_decision_delays_known_answer_in_both_orders():
    time = np.linspace(0, 76e-9, 76001)
    clock = clock_wave(time, 1e-9)
    for delays in ([1.1e-9, 1.5e-9, 1.2e-9, 1.0e-9], [1.0e-9, 1.2e-9, 1.5e-9, 1.1e-9]):
        worst, found = blocks.decision_delays(time, clock, held_waves(time, 1e-9, delays), SUPPLY,
                                              PERIOD / 2 - 0.3e-9, EVENTS)
        assert found == pytest.approx(delays, abs=2e-12)
        assert worst == pytest.approx(1.5e-9, abs=2e-12)


def test_decision_delays_swapped_direction_fails():
    time = np.linspace(0, 76e-9, 76001)
    clock = clock_wave(time, 1e-9)
    held = held_waves(time, 1e-9, [1.1e-9] * 4)
    swapped = [(index, name, -direction) for index, name, direction in EVENTS]
    with pytest.raises(MeasurementError):
        blocks.decision_delays(time, clock, held, SUPPLY, PERIOD / 2 - 0.3e-9, swapped)


def test_decision_delays_missing_edge_fails():
    time = np.linspace(0, 76e-9, 76001)
    clock = clock_wave(time, 1e-9)
    held = held_waves(time, 1e-9, [1.1e-9] * 4)
    held["lower_held"] = np.full_like(time, SUPPLY)
    with pytest.raises(MeasurementError):
        blocks.decision_delays(time, clock, held, SUPPLY, PERIOD / 2 - 0.3e-9, EVENTS)


# Quantizer input time constant

def test_time_constant_known_answer():
    step_time = np.linspace(0, 16.5e-9, 1651)
    reference_time = np.linspace(0, 16.5e-9, 1201)
    start = 9.86e-9

    def feedthrough(time):
        return 4e-3 * np.exp(-np.clip(time - 8.9e-9, 0, None) / 0.8e-9) * (time > 8.9e-9)

    stepped = feedthrough(step_time) + 0.051 * (1 - np.exp(-np.clip(step_time - start, 0, None) / 1.6e-9))
    reference = feedthrough(reference_time)
    tau = blocks.time_constant([step_time, reference_time], stepped - 0.025, reference - 0.025, start + 0.3e-9)
    assert tau == pytest.approx(1.6e-9, rel=1e-2)


@pytest.mark.parametrize("case", ["no_step", "ramp", "not_a_number", "too_short"])
def test_time_constant_bad_records_fail(case):
    time = np.linspace(0, 16.5e-9, 1651)
    stepped = 0.051 * (1 - np.exp(-np.clip(time - 9.86e-9, 0, None) / 1.6e-9))
    reference = np.zeros_like(time)
    start = 10.16e-9
    if case == "no_step":
        stepped = reference.copy()
    elif case == "ramp":
        stepped = 0.01 * np.clip(time - 9.86e-9, 0, None) / 1e-9
    elif case == "not_a_number":
        stepped[1400] = np.nan
    else:
        start = 16.45e-9
    with pytest.raises(MeasurementError):
        blocks.time_constant([time, time], stepped, reference, start)


# DAC delay

def element_currents(time, falls, delays, amplitude=4.16e-6):
    """Element currents that flip sign after every listed clock fall, each after its own delay."""
    currents = {}
    for name, delay in delays.items():
        wave = np.full_like(time, amplitude)
        for index, fall in enumerate(falls):
            sign = -1 if index % 2 == 0 else 1
            wave += sign * 2 * amplitude * logistic(time, fall + delay, 60e-12)
        currents[name] = wave
    return currents


def test_dac_delays_known_answer():
    time = np.linspace(0, 58e-9, 58001)
    clock = clock_wave(time, 1e-9)
    falls = 1e-9 + PERIOD / 2 + 50e-12 + PERIOD * np.arange(4)
    delays = {"current_p1": 2.08e-9, "current_n1": 2.14e-9}
    found = blocks.dac_delays(time, clock, element_currents(time, falls, delays), SUPPLY, (1, 2), 0.2e-9)
    assert found == pytest.approx([2.08e-9, 2.14e-9, 2.08e-9, 2.14e-9], abs=2e-12)


def test_dac_delays_element_that_does_not_switch_fails():
    time = np.linspace(0, 58e-9, 58001)
    clock = clock_wave(time, 1e-9)
    falls = 1e-9 + PERIOD / 2 + 50e-12 + PERIOD * np.arange(4)
    currents = element_currents(time, falls, {"current_p1": 2.1e-9})
    currents["current_p2"] = np.full_like(time, 4.16e-6)
    with pytest.raises(MeasurementError):
        blocks.dac_delays(time, clock, currents, SUPPLY, (1, 2), 0.2e-9)


def test_dac_delays_missing_fall_fails():
    time = np.linspace(0, 30e-9, 30001)
    clock = clock_wave(time, 1e-9)
    falls = 1e-9 + PERIOD / 2 + 50e-12 + PERIOD * np.arange(2)
    with pytest.raises(MeasurementError):
        blocks.dac_delays(time, clock, element_currents(time, falls, {"current_p1": 2.1e-9}), SUPPLY, (1, 2),
                          0.2e-9)


# Decks and the command

@pytest.mark.parametrize("name", ["network", "ota", "noise", "quantizer", "dac_delay"])
def test_every_deck_fills_and_runs_on_one_thread(tmp_path, name):
    header = write(tmp_path, "header.spice", "* header\n")
    netlist = write(tmp_path, "cells.spice", "* cells\n")
    bench = blocks.Blocks(str(tmp_path), header, netlist, SUPPLY)
    fields = {field for _, field, _, _ in string.Formatter().parse(blocks.template(name, ".")) if field}
    text = bench.deck(name, **{field: "1" for field in fields if field not in bench.parts})
    assert f".include {header}" in text and f".include {netlist}" in text
    assert "set num_threads=1" in text
    assert "{vdd}" in text


def test_levels_are_inlined():
    parts = blocks.levels(".")
    assert ".subckt quantizer" in parts["quantizer"]
    assert ".subckt loop_resistor" in parts["integrator"]
    assert not any(line.split()[:1] == [".include"] for text in parts.values() for line in text.splitlines())


def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasurementError):
        blocks.Blocks(str(tmp_path), str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"), SUPPLY)
    with pytest.raises(MeasurementError):
        blocks.template("absent", ".")


def test_command_without_signoff_environment_fails(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert blocks.main(["--out", str(tmp_path)]) != 0


def test_output_swing_takes_the_smaller_side():
    print("blocks: the swing is the smaller of the two directions, in either order")
    assert blocks.output_swing(1.40, -1.30) == pytest.approx(1.30)
    assert blocks.output_swing(1.30, -1.40) == pytest.approx(1.30)


@pytest.mark.parametrize("high, low", [(1.3, 0.2), (-0.1, -1.3), (float("nan"), -1.3)])
def test_output_swing_needs_both_ways(high, low):
    print(f"blocks: outputs {high} and {low} must fail")
    with pytest.raises(MeasurementError):
        blocks.output_swing(high, low)
