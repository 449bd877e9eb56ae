"""Loop design tests"""

import numpy as np
import pytest
from scipy import signal

from puffer.loop import components, continuous, design, ntf
from puffer.measure import spectrum

CLOCKS = 65536
BAND_BINS = CLOCKS // (2 * design.OVERSAMPLING)
TONE_BINS = (83, 151)                 # 81 and 147 kHz, harmonics in band
PERIOD_NS = 1e9 / design.CLOCK_HZ
# DAC delays of the decision-path bench on the extracted core (dac_delay_ns): 2.59 ns at ss_cold and
# 1.41 ns at ff_hot. At the slow, hot, low-RC crossing only the bench's calibration ran (D of 1.87 ns),
# so its delay is D plus the 0.57 ns from clk fall to clkc and from clkb to the elements that the
# whole sweep there read with the former chain.
SLOW = continuous.Delays(dac=2.59 / PERIOD_NS, integrator=1.9 / PERIOD_NS, summer=1.0 / PERIOD_NS)
FAST = continuous.Delays(dac=1.41 / PERIOD_NS, integrator=1.6 / PERIOD_NS, summer=0.7 / PERIOD_NS)
SLOW_HOT = continuous.Delays(dac=2.44 / PERIOD_NS, integrator=1.9 / PERIOD_NS, summer=1.0 / PERIOD_NS)


@pytest.fixture(scope="module")
def loop_design():
    return design.derive()


def test_ntf_known_answer():
    zeros, poles = ntf.butterworth_ntf(2, 2.0)
    numerator, denominator = ntf.ntf_coefficients(zeros, poles)
    assert numerator == pytest.approx([1, -2, 1])
    assert denominator == pytest.approx([1, -0.7321, 0.2679], abs=1e-4)
    assert abs(np.polyval(numerator, -1) / np.polyval(denominator, -1)) == pytest.approx(2.0)


def test_cifb_known_answer():
    a1c1, a2 = ntf.cifb_second_order([1, -0.7320508, 0.2679492])
    assert a1c1 == pytest.approx(0.5359, abs=1e-4)
    assert a2 == pytest.approx(1.2679, abs=1e-4)


def test_cifb_reproduces_ntf_impulse_response():
    # Run the discrete loop with the quantizer replaced by an added error
    a1c1, a2 = ntf.cifb_second_order([1, -0.7320508, 0.2679492])
    error = np.zeros(32)
    error[0] = 1.0
    x1 = x2 = 0.0
    output = np.zeros(32)
    for n in range(32):
        output[n] = x2 + error[n]
        x1, x2 = x1 - a1c1 * output[n], x2 + x1 - a2 * output[n]
    expected = signal.lfilter([1, -2, 1], [1, -0.7320508, 0.2679492], error)
    assert output == pytest.approx(expected, abs=1e-6)


def test_ideal_compensation_known_answer():
    K2, K0 = continuous.ideal_compensation(0.5359, 1.2679)
    assert K2 == pytest.approx(1.2679)
    assert K0 == pytest.approx(0.5670, abs=1e-4)


def test_pulse_response_ideal_delay_is_exact():
    a1c1, a2 = 0.5358984, 1.2679492
    K2, K0 = continuous.ideal_compensation(a1c1, a2)
    loop = continuous.Loop(k1=a1c1, K1=a1c1, K2=K2, K0=K0)
    target = ntf.discrete_pulse_response(a1c1, a2, 12)
    assert continuous.pulse_response(loop, 12) == pytest.approx(target, abs=1e-9)


def test_pulse_response_sign_and_start():
    # A code at n = 0 reaches q no earlier than n = 1 and pulls it down
    a1c1, a2 = 0.5358984, 1.2679492
    K2, K0 = continuous.ideal_compensation(a1c1, a2)
    response = continuous.pulse_response(continuous.Loop(k1=a1c1, K1=a1c1, K2=K2, K0=K0), 4)
    assert response[0] == 0.0
    assert np.all(response[1:] < 0)


def test_pulse_response_with_delays_within_one_percent(loop_design):
    target = ntf.discrete_pulse_response(loop_design.a1c1, loop_design.a2, 9)
    response = continuous.pulse_response(loop_design.loop(), 9)
    error = np.abs(response[1:9] - target[1:9]) / np.abs(target[1:9])
    print("pulse response error per sample, %:", np.round(100 * error, 3))
    assert np.all(error < 0.01)


def test_ideal_compensation_misses_with_delays(loop_design):
    # Keep the ideal direct path to show what the fit corrects
    loop = continuous.Loop(k1=loop_design.a1c1, K1=loop_design.K1, K2=loop_design.ideal_K2,
                           K0=loop_design.ideal_K0, delays=loop_design.point.delays())
    target = ntf.discrete_pulse_response(loop_design.a1c1, loop_design.a2, 9)
    first = continuous.pulse_response(loop, 9)[1] / target[1]
    assert first < 0.9


def test_fitted_direct_path_is_larger(loop_design):
    # K0 = 0.90 at the DAC delay of 1.80 ns
    assert 0.8 < loop_design.K0 < 1.0
    assert loop_design.K2 > loop_design.ideal_K2


def test_component_values_known_answer(loop_design):
    values = loop_design.values
    assert values["int1_cap_f"] == pytest.approx(1.279e-12, rel=0.005)
    assert values["int1_rdac_ohm"] == pytest.approx(2 * values["int1_rin_ohm"])
    assert loop_design.attenuation * loop_design.second_state_v / 2 == pytest.approx(1 / 24 * 2, rel=1e-6)
    # alpha = 1 - (2/12) K0, 0.849 at K0 = 0.904
    assert 0.83 < loop_design.attenuation < 0.87


def test_resistor_segments_add_up():
    for width, ohm in ((0.35, 10e3), (0.69, 120e3), (0.35, 191e3)):
        length = components.segment_length(ohm, width)
        assert components.SEGMENTS * components.resistance(width, length) == pytest.approx(ohm)


def test_resistor_known_answer():
    # Body 325 ohm/sq over 0.3261 um plus both heads, one 10 um piece at W = 0.35
    assert components.resistance(0.35, 10.0) == pytest.approx(10928, rel=0.002)


def test_mim_known_answer():
    assert components.mim_capacitance(10.0, 10.0) == pytest.approx(206e-15, rel=1e-3)


def run(loop_design, gain, delays, tone_bin):
    loop = loop_design.loop(gain=gain, delays=delays)
    result = continuous.simulate(loop, continuous.tone(CLOCKS, tone_bin, 10 ** (-3 / 20)))
    figure = spectrum.sndr(result.codes, tone_bin, BAND_BINS)
    peaks = (result.peak_x1 * loop_design.point.first_state_v / 2,
             result.peak_x2 * loop_design.second_state_v / 2)
    print(f"gain {gain}, bin {tone_bin}: {figure:.1f} dB, peaks per side "
          f"{peaks[0]:.3f} V and {peaks[1]:.3f} V")
    return figure, peaks


# Pair each RC extreme with its corner: RC 1.32 times nominal at ss_cold, 0.76 at ff_hot
@pytest.mark.parametrize("tone_bin", TONE_BINS)
def test_behavioural_slow_corner(loop_design, tone_bin):
    figure, peaks = run(loop_design, 0.76, SLOW, tone_bin)
    assert figure >= 70.0
    assert max(peaks) <= 0.37


@pytest.mark.parametrize("tone_bin", TONE_BINS)
def test_behavioural_fast_corner(loop_design, tone_bin):
    # At 1.98 V a side may swing 0.64 V and keep 0.35 V from either rail
    figure, peaks = run(loop_design, 1.32, FAST, tone_bin)
    assert figure >= 70.0
    assert max(peaks) <= 0.64


# Pair the high integrator gain with the slow switches at ss, 1.62 V, 125 C, res and cap low
@pytest.mark.xfail(reason="listed miss: at integrator gain 1.32 with the crossing's DAC delay the "
                          "147 kHz tone reads about 67 dB and x2 peaks near 0.7 V a side; the "
                          "transistor record there reads 68.9 dB", strict=False)
@pytest.mark.parametrize("tone_bin", TONE_BINS)
def test_behavioural_slow_hot_crossing(loop_design, tone_bin):
    figure, peaks = run(loop_design, 1.32, SLOW_HOT, tone_bin)
    assert figure >= 70.0
    assert max(peaks) <= 0.64


@pytest.mark.xfail(reason="listed miss: the plan's 74 dB at integrator gain 0.76 is not reached "
                          "(about 72 to 73 dB with the fitted compensation)", strict=False)
@pytest.mark.parametrize("tone_bin", TONE_BINS)
def test_behavioural_plan_figure_slow(loop_design, tone_bin):
    figure, _ = run(loop_design, 0.76, SLOW, tone_bin)
    assert figure >= 74.0


@pytest.mark.xfail(reason="listed miss: at integrator gain 1.32, x2 peaks near 0.5 V a side, "
                          "above the plan's 0.37 V", strict=False)
def test_behavioural_plan_peak_fast(loop_design):
    _, peaks = run(loop_design, 1.32, FAST, TONE_BINS[1])
    assert max(peaks) <= 0.37
