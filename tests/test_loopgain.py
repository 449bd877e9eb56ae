"""Tests of the phase-margin measurement."""

import math

import numpy as np
import pytest

from puffer.measure import loopgain


def two_pole_loop(frequency, gain, first_pole, second_pole):
    s = 1j * frequency
    return gain / ((1 + s / first_pole) * (1 + s / second_pole))


def two_pole_margin(gain, first_pole, second_pole):
    # Solve |T| = 1 for the crossover, then add up the two pole phases
    def excess(f):
        return abs(two_pole_loop(f, gain, first_pole, second_pole)) - 1

    low, high = first_pole, gain * first_pole
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if excess(middle) > 0 else (low, middle)
    crossover = math.sqrt(low * high)
    return 180 - math.degrees(math.atan(crossover / first_pole) + math.atan(crossover / second_pole))


def write_sweep(path, frequency, loop_gain):
    with open(path, "w") as handle:
        handle.write(" frequency       loop_real       loop_imag\n")
        for f, value in zip(frequency, loop_gain):
            handle.write(f" {f:.8e} {value.real:.8e} {value.imag:.8e}\n")


FREQUENCY = np.logspace(2, 10, 801)


@pytest.mark.parametrize("second_pole, expected", [(1e8, None), (3e7, None), (3e8, None)])
def test_two_pole_loop_margin(second_pole, expected):
    print(f"two-pole loop, second pole {second_pole:.0e} Hz")
    loop = two_pole_loop(FREQUENCY, 1e4, 1e4, second_pole)
    margin = loopgain.phase_margin(FREQUENCY, loop)
    assert margin == pytest.approx(two_pole_margin(1e4, 1e4, second_pole), abs=0.3)


def test_known_margin_value():
    # Crossover near 100 MHz with the second pole at 100 MHz: about 52 degrees
    print("two-pole loop against its hand value")
    margin = loopgain.phase_margin(FREQUENCY, two_pole_loop(FREQUENCY, 1e4, 1e4, 1e8))
    assert 50 < margin < 54


def test_unstable_loop_gives_negative_margin():
    print("three-pole loop with too much gain")
    s = 1j * FREQUENCY
    loop = 1e4 / ((1 + s / 1e4) * (1 + s / 1e7) * (1 + s / 2e7))
    margin = loopgain.phase_margin(FREQUENCY, loop)
    assert margin < -20


def test_positive_feedback_raises():
    print("loop with the sign of positive feedback")
    loop = -two_pole_loop(FREQUENCY, 1e4, 1e4, 1e8)
    with pytest.raises(ValueError):
        loopgain.phase_margin(FREQUENCY, loop)


def test_integrator_loop_rising_crossing_ignored():
    # The loop of an integrator rises through unity at low frequency; only the fall counts
    print("integrator loop with a zero at DC")
    s = 1j * FREQUENCY
    loop = (s / 4e6) / (1 + s / 4e6) * 1e4 / ((1 + s / 1e4) * (1 + s / 1e9))
    margin = loopgain.phase_margin(FREQUENCY, loop)
    crossover = FREQUENCY[np.argmin(np.abs(np.abs(loop[200:]) - 1)) + 200]
    expected = 180 + math.degrees(np.angle(loop[FREQUENCY == crossover][0]))
    assert margin == pytest.approx(expected, abs=1.0)
    assert margin > 80


@pytest.mark.parametrize("phases, expected", [((-150, -100), 30), ((-100, -150), 30)])
def test_worst_of_two_crossings(phases, expected):
    print(f"two crossings with phases {phases}")
    frequency = np.arange(1.0, 9.0)
    magnitude = np.array([10, 2, 0.5, 0.1, 10, 2, 0.5, 0.1])
    phase = np.array([-10, phases[0], phases[0], -10, -10, phases[1], phases[1], -10])
    loop = magnitude * np.exp(1j * np.radians(phase))
    assert loopgain.phase_margin(frequency, loop) == pytest.approx(expected, abs=0.5)


def test_no_crossing_raises():
    print("loop that never reaches unity")
    loop = two_pole_loop(FREQUENCY, 0.5, 1e4, 1e8)
    with pytest.raises(ValueError):
        loopgain.phase_margin(FREQUENCY, loop)


def test_read_round_trip(tmp_path):
    print("sweep written and read back")
    path = tmp_path / "sweep.txt"
    loop = two_pole_loop(FREQUENCY, 1e4, 1e4, 1e8)
    write_sweep(path, FREQUENCY, loop)
    frequency, read = loopgain.read_sweep(path)
    assert np.allclose(frequency, FREQUENCY)
    assert np.allclose(read, loop, rtol=1e-6)


@pytest.mark.parametrize("text", [
    "",
    " frequency loop_real loop_imag\n",
    " frequency loop_real loop_imag\n 1e3 2.0\n 1e4 1.0\n",
    " frequency loop_real loop_imag\n 1e3 2.0 0.1\n 1e4 nan 0.1\n",
    " frequency loop_real loop_imag\n 1e3 2.0 0.1\n 1e4 x 0.1\n",
    " frequency loop_real loop_imag\n 1e4 2.0 0.1\n 1e3 1.0 0.1\n",
])
def test_garbled_file_raises(tmp_path, text):
    print(f"garbled sweep {text!r}")
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        loopgain.read_sweep(path)


def test_missing_file_raises(tmp_path):
    print("missing sweep")
    with pytest.raises(FileNotFoundError):
        loopgain.read_sweep(tmp_path / "absent.txt")


def write_states(folder, stem, running_pole, reset_pole):
    write_sweep(folder / f"{stem}_running.txt", FREQUENCY, two_pole_loop(FREQUENCY, 1e4, 1e4, running_pole))
    write_sweep(folder / f"{stem}_reset.txt", FREQUENCY, two_pole_loop(FREQUENCY, 1e4, 1e4, reset_pole))


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    loopgain.main()
    printed = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in printed if " = " in line)}


@pytest.mark.parametrize("running_pole, reset_pole", [(1e8, 3e8), (3e8, 1e8)])
def test_main_takes_the_worse_state(tmp_path, monkeypatch, capsys, running_pole, reset_pole):
    print(f"post script, running pole {running_pole:.0e} Hz, reset pole {reset_pole:.0e} Hz")
    write_states(tmp_path, "loopgain_differential", running_pole, reset_pole)
    write_states(tmp_path, "loopgain_common", 3e7, 1e9)
    lines = run_main(tmp_path, monkeypatch, capsys)
    worse = two_pole_margin(1e4, 1e4, min(running_pole, reset_pole))
    assert lines["phase_margin_deg"] == pytest.approx(worse, abs=0.3)
    assert lines["phase_margin_running_deg"] == pytest.approx(two_pole_margin(1e4, 1e4, running_pole), abs=0.3)
    assert lines["phase_margin_reset_deg"] == pytest.approx(two_pole_margin(1e4, 1e4, reset_pole), abs=0.3)
    assert lines["cmfb_phase_margin_deg"] == pytest.approx(two_pole_margin(1e4, 1e4, 3e7), abs=0.3)
    assert lines["cmfb_phase_margin_reset_deg"] == pytest.approx(two_pole_margin(1e4, 1e4, 1e9), abs=0.3)


@pytest.mark.parametrize("absent", ["loopgain_common_running.txt", "loopgain_differential_reset.txt"])
def test_main_fails_with_one_sweep_missing(tmp_path, monkeypatch, absent):
    print(f"post script without {absent}")
    write_states(tmp_path, "loopgain_differential", 1e8, 1e8)
    write_states(tmp_path, "loopgain_common", 1e8, 1e8)
    (tmp_path / absent).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        loopgain.main()
