"""Real-number model tests"""

import dataclasses
import math
import os
import stat

import numpy as np
import pytest

from puffer.loop import continuous, design
from puffer.measure import spectrum
from puffer.model import nominal, parameters, run

# In-band input noise of the first integrator from .noise at tt, 49 uV rms in 500 kHz (an estimate)
NOISE_V_PER_RTHZ = 49e-6 / math.sqrt(500e3)

# Short records: a -3 dBFS tone at prime bin 41 of 16384 clocks (160 kHz), 128 bins in band
SHORT_CLOCKS = 16384
SHORT_BIN = 41
SHORT_BAND = 128


@pytest.fixture(scope="module")
def loop_design():
    return design.derive()


@pytest.fixture(scope="module")
def nominal_values(loop_design):
    return nominal.values(design.summary(loop_design))


def write_parameters(folder, values, name="parameters.txt", **changes):
    path = os.path.join(folder, name)
    parameters.write(path, {**values, **changes})
    return path


def design_delays(loop_design, values):
    """The loop design's delays with the integrator lag of the model's OTA."""
    period = 1 / values["clock_hz"]
    lag = 1 / (2 * math.pi * values["ota1_gbw_hz"]) / period
    return dataclasses.replace(loop_design.point.delays(), integrator=lag)


def test_nominal_values_follow_the_loop_design(nominal_values):
    assert nominal_values["int1_input_ohm"] == pytest.approx(60e3)
    assert nominal_values["dac1_p1_high_ohm"] == pytest.approx(120e3)
    assert nominal_values["dac1_n2_low_ohm"] == pytest.approx(120e3)
    assert nominal_values["upper_trip_v"] == pytest.approx(1 / 12)
    assert nominal_values["lower_trip_v"] == pytest.approx(-1 / 12)
    assert nominal_values["dac_delay_s"] == pytest.approx(1.80e-9)
    assert nominal_values["input_noise_v_per_rthz"] == 0.0
    assert nominal_values["ota1_swing_v"] == pytest.approx(1.4)


def test_pulse_and_step_match_the_loop_design(tmp_path, loop_design, nominal_values):
    # Lift the OTAs' swing, because the open-loop step grows past any real output
    path = write_parameters(tmp_path, nominal_values, ota1_swing_v=1e3, ota2_swing_v=1e3)
    loop = loop_design.loop(delays=design_delays(loop_design, nominal_values))
    scale = 2 * loop_design.threshold_v
    expected = continuous.pulse_response(loop, 12) * scale

    # Force one +1 at clock 4, then +1 from clock 4 on
    pulse = run.run_pulse(path, tmp_path, pattern="+", clocks=16, start=4).q_v[4:]
    step = run.run_pulse(path, tmp_path, pattern="+", repeat=True, clocks=16, start=4).q_v[4:]
    print(f"model pulse (mV): {np.array2string(pulse * 1e3, precision=3)}")
    print(f"loop pulse (mV):  {np.array2string(expected * 1e3, precision=3)}")

    # Within 0.1% of the largest sample, far below a factor of 2 or a swapped sign
    tolerance = 1e-3 * np.max(np.abs(expected))
    assert pulse[0] == pytest.approx(0.0, abs=1e-9)
    assert pulse[1] < -0.2
    assert np.max(np.abs(pulse - expected)) < tolerance
    assert np.max(np.abs(step - np.cumsum(expected))) < tolerance * 4


def test_pulse_does_not_depend_on_the_step(tmp_path, nominal_values):
    path = write_parameters(tmp_path, nominal_values)
    default = run.run_pulse(path, tmp_path, pattern="+", clocks=12, start=2).q_v
    halved = run.run_pulse(path, tmp_path, pattern="+", clocks=12, start=2, step_divisor=128).q_v
    print(f"pulse moves by {np.max(np.abs(default - halved)) * 1e6:.3f} uV at half the step")
    assert np.max(np.abs(default - halved)) < 1e-6


def test_integrator_peak_in_either_direction(tmp_path, nominal_values):
    path = write_parameters(tmp_path, nominal_values)

    # Two +1 codes then a -1 take x1 to minus two DAC pulses, and the mirror image to plus two
    falling = run.run_pulse(path, tmp_path, pattern="++-", clocks=10, start=2)
    rising = run.run_pulse(path, tmp_path, pattern="--+", clocks=10, start=2)
    swing_v = (nominal_values["vrefp_v"] - nominal_values["vrefn_v"]) / 2
    dac_a = 4 * swing_v / nominal_values["dac1_p1_high_ohm"]
    two_pulses_v = 2 * dac_a / nominal_values["clock_hz"] / nominal_values["int1_cap_f"]
    print(f"x1 peaks {falling.first_peak_v:.6f} and {rising.first_peak_v:.6f} V against {two_pulses_v:.6f} V")
    assert falling.first_peak_v == pytest.approx(two_pulses_v, rel=1e-3)
    assert rising.first_peak_v == pytest.approx(two_pulses_v, rel=1e-3)
    assert rising.second_peak_v == pytest.approx(falling.second_peak_v, rel=1e-9)
    assert rising.q_v == pytest.approx(-falling.q_v, abs=1e-9)
    assert falling.q_v[4] < falling.q_v[5]


def test_closed_loop_sndr_against_the_behavioural_loop(tmp_path, loop_design, nominal_values):
    path = write_parameters(tmp_path, nominal_values)
    model = run.run(path, tmp_path, amplitude=run.AMPLITUDE_V, quiet=True)
    model_sndr = spectrum.sndr(model.codes, run.TONE_BIN, run.BAND_BINS)

    # Run the loop design's behavioural loop on the same tone and delays
    loop = loop_design.loop(delays=design_delays(loop_design, nominal_values))
    reference = continuous.simulate(loop, continuous.tone(run.CLOCKS, run.TONE_BIN, run.AMPLITUDE_V))
    reference_sndr = spectrum.sndr(reference.codes, run.TONE_BIN, run.BAND_BINS)
    print(f"SNDR {model_sndr:.2f} dB (model, {model.cpu_seconds:.1f} CPU s) against {reference_sndr:.2f} dB "
          f"(behavioural loop)")

    # One record's SNDR moves by about 1.2 dB when the input moves by a few microvolts, so the
    # model may fall 1.5 dB short of the behavioural figure.
    assert model_sndr >= reference_sndr - 1.5


def test_halving_the_step_keeps_sndr(tmp_path, nominal_values):
    path = write_parameters(tmp_path, nominal_values, input_noise_v_per_rthz=NOISE_V_PER_RTHZ)
    figures = []
    for divisor in (64, 128):
        result = run.run(path, tmp_path, amplitude=run.AMPLITUDE_V, seed=1, step_divisor=divisor, quiet=True)
        figures.append(spectrum.sndr(result.codes, run.TONE_BIN, run.BAND_BINS))
        print(f"step period/{divisor}: SNDR {figures[-1]:.3f} dB with input noise "
              f"{NOISE_V_PER_RTHZ * 1e9:.1f} nV/rtHz (an estimate from .noise), {result.cpu_seconds:.1f} CPU s")
    assert abs(figures[0] - figures[1]) < 0.2


def test_noise_lowers_sndr_by_its_own_power(tmp_path, nominal_values):
    # Noise 20 dB below the tone in band must bring SNDR close to 20 dB
    band_hz = nominal_values["clock_hz"] / (2 * design.OVERSAMPLING)
    density = run.AMPLITUDE_V / math.sqrt(2) / 10 / math.sqrt(band_hz)
    path = write_parameters(tmp_path, nominal_values, input_noise_v_per_rthz=density)
    result = run.run(path, tmp_path, clocks=SHORT_CLOCKS, cycles=SHORT_BIN, amplitude=run.AMPLITUDE_V, quiet=True)
    figure = spectrum.sndr(result.codes, SHORT_BIN, SHORT_BAND)
    print(f"SNDR {figure:.2f} dB with noise 20 dB below the tone in band")
    assert 18.5 < figure < 21.0


def test_rotation_keeps_element_mismatch_out_of_band(tmp_path, nominal_values):
    long_ohm = nominal_values["dac1_p1_high_ohm"] * 1.03
    path = write_parameters(tmp_path, nominal_values, dac1_p1_high_ohm=long_ohm, dac1_p1_low_ohm=long_ohm)
    second = {}
    for fixed in (False, True):
        result = run.run(path, tmp_path, clocks=SHORT_CLOCKS, cycles=SHORT_BIN, amplitude=run.AMPLITUDE_V,
                         fixed_pair=fixed, quiet=True)
        second[fixed] = spectrum.harmonic_dbc(result.codes, SHORT_BIN, 2)
    print(f"HD2 with p1 3% long: {second[False]:.1f} dBc rotating, {second[True]:.1f} dBc with a fixed pair")
    assert second[True] > -65
    assert second[False] < second[True] - 20


def test_rotation_alternates_at_every_code_zero(tmp_path, nominal_values):
    long_ohm = nominal_values["dac1_p1_high_ohm"] * 1.03
    path = write_parameters(tmp_path, nominal_values, dac1_p1_high_ohm=long_ohm, dac1_p1_low_ohm=long_ohm)

    # Code 0 throughout: the element error changes sign every clock, or never with a fixed pair
    rotating = np.diff(run.run_pulse(path, tmp_path, pattern="0", clocks=14, start=0).q_v[2:], n=2)
    fixed = np.diff(run.run_pulse(path, tmp_path, pattern="0", clocks=14, start=0, fixed_pair=True).q_v[2:], n=2)
    assert np.all(rotating[1:] * rotating[:-1] < 0)
    assert np.all(fixed * fixed[0] > 0)


@pytest.mark.parametrize("trip, offset, upper_ones, lower_ones", [
    ("upper_trip_v", 2e-3, 256, 256),
    ("upper_trip_v", -2e-3, 0, 256),
    ("lower_trip_v", 2e-3, 0, 256),
    ("lower_trip_v", -2e-3, 0, 0),
])
def test_test_mode_reads_each_trip_point(tmp_path, nominal_values, trip, offset, upper_ones, lower_ones):
    # Unequal trip points, so that swapped comparators would be caught
    values = dict(nominal_values, upper_trip_v=0.0850, lower_trip_v=-0.0790)
    path = write_parameters(tmp_path, values)
    result = run.run(path, tmp_path, clocks=256, test_level=values[trip] + offset, quiet=True)
    upper = np.count_nonzero(result.codes == 1)
    lower = np.count_nonzero(result.codes >= 0)
    print(f"test mode at {trip} {offset * 1e3:+.0f} mV: codes {upper} and {lower}, counts {result.counts}")
    assert (upper, lower) == (upper_ones, lower_ones)
    assert result.counts == (upper_ones, lower_ones)


def test_icarus_and_verilator_agree(tmp_path, nominal_values):
    path = write_parameters(tmp_path, nominal_values, input_noise_v_per_rthz=NOISE_V_PER_RTHZ)
    records = [run.run(path, tmp_path, clocks=256, cycles=3, amplitude=run.AMPLITUDE_V, simulator=simulator,
                       quiet=True).codes for simulator in ("verilator", "icarus")]
    assert np.count_nonzero(records[0]) > 100
    assert np.array_equal(records[0], records[1])


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(parameters.ParameterError):
        run.run(os.path.join(tmp_path, "missing.txt"), tmp_path, clocks=16)
    with pytest.raises(run.ModelError, match="cannot open"):
        run.simulate(run.MODEL_BENCH, [f"+parameters={tmp_path}/missing.txt", f"+codes={tmp_path}/codes.txt"],
                     quiet=True)


def replace_line(path, name, text):
    with open(path) as handle:
        lines = handle.readlines()
    lines = [text if line.split()[:1] == [name] else line for line in lines]
    with open(path, "w") as handle:
        handle.writelines(lines)


@pytest.mark.parametrize("text", ["", "summer_ohm\n", "summer_ohm 10k\n", "summer_ohm nan\n",
                                  "summer_ohm 1e4 ohm\n", "summer_ohm 1e4\nsummer_ohm 1e4\n"])
def test_missing_or_garbled_name_fails(tmp_path, nominal_values, text):
    path = write_parameters(tmp_path, nominal_values)
    replace_line(path, "summer_ohm", text)
    with pytest.raises(run.ModelError, match="summer_ohm"):
        run.run(path, tmp_path, clocks=16, quiet=True)


def fake_bench(folder, body):
    path = os.path.join(folder, "fake_bench")
    with open(path, "w") as handle:
        handle.write("#!/usr/bin/env python3\nimport sys\n"
                     "codes = [a.split('=', 1)[1] for a in sys.argv if a.startswith('+codes=')][0]\n"
                     "peaks = [a.split('=', 1)[1] for a in sys.argv if a.startswith('+peaks=')][0]\n"
                     "open(peaks, 'w').write('first_peak_v 0.1\\nsecond_peak_v 0.2\\n')\n" + body)
    os.chmod(path, os.stat(path).st_mode | stat.S_IXUSR)
    return path


@pytest.mark.parametrize("body, message", [
    ("open(codes, 'w').write('0\\n' * 16)\nsys.exit(3)\n", "status 3"),
    ("open(codes, 'w').write('0\\n' * 16)\nprint('%Error: model/x.sv:1: oops')\n", "oops"),
    ("open(codes, 'w').write('0\\n' * 15)\n", "15 codes of 16"),
    ("open(codes, 'w').write('0\\n' * 15 + '2\\n')\n", "not a code"),
])
def test_runner_fails_on_a_bad_run(tmp_path, monkeypatch, nominal_values, body, message):
    path = write_parameters(tmp_path, nominal_values)
    monkeypatch.setattr(run, "MODEL_BENCH", fake_bench(tmp_path, body))
    with pytest.raises(run.ModelError, match=message):
        run.run(path, tmp_path, clocks=16, quiet=True)


@pytest.mark.parametrize("text", ["first_peak_v 0.1\n", "first_peak_v 0.1\nsecond_peak_v\n",
                                  "first_peak_v 0.1\nthird_peak_v 0.2\n"])
def test_garbled_peak_file_fails(tmp_path, text):
    path = os.path.join(tmp_path, "peaks.txt")
    with open(path, "w") as handle:
        handle.write(text)
    with pytest.raises(run.ModelError):
        run.read_peaks(path)
    with pytest.raises(run.ModelError):
        run.read_peaks(os.path.join(tmp_path, "none.txt"))


@pytest.mark.parametrize("text", ["256\n", "256 x\n", "256 0 1\n"])
def test_garbled_count_file_fails(tmp_path, text):
    path = os.path.join(tmp_path, "counts.txt")
    with open(path, "w") as handle:
        handle.write(text)
    with pytest.raises(run.ModelError):
        run.read_counts(path)


def test_output_swing_holds_an_overload(tmp_path, nominal_values):
    print("model: 1.2 FS for 100 clocks, then 0.25 FS, with and without the OTA swing")
    path = write_parameters(tmp_path, nominal_values)
    held = run.run(path, str(tmp_path), clocks=700, dc=0.25, overload=(1.2, 100, 100), quiet=True)
    assert held.first_peak_v == pytest.approx(1.4, abs=1e-9)
    assert held.codes[150:200].mean() == 1.0
    assert abs(held.codes[-256:].mean() - 0.25) < 0.01


def test_test_mode_exit_closes_the_loop(tmp_path, nominal_values):
    print("model: test mode for 40 clocks, then 0.25 FS")
    path = write_parameters(tmp_path, nominal_values)
    result = run.run(path, str(tmp_path), clocks=600, dc=0.25, test_until=40, quiet=True)
    assert np.all(result.codes[5:35] == 0)
    assert abs(result.codes[60:316].mean() - 0.25) < 0.01
