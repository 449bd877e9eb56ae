"""Datasheet plot tests"""

import importlib.util
import math
import struct
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from puffer.measure.spectrum import MeasurementError
from puffer.model import run

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "datasheet_plots.py"

specification = importlib.util.spec_from_file_location("datasheet_plots", SCRIPT)
plots = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plots)


def post_log(folder, upper, lower):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "post.log").write_text(f"reading {folder}/decisions.txt\nthreshold_mv = 83.3958\n"
                                     f"upper_mv = {upper}\nlower_mv = {lower}\n")


def noise_files(folder, frequency, output_noise, gain):
    folder.mkdir(parents=True, exist_ok=True)
    rows = "".join(f" {f:.10e}  {n:.10e}\n" for f, n in zip(frequency, output_noise))
    (folder / "noise.txt").write_text(" frequency  onoise_spectrum\n" + rows)
    rows = "".join(f" {f:.10e}  {g.real:.10e}  {g.imag:.10e}\n" for f, g in zip(frequency, gain))
    (folder / "noise_gain.txt").write_text(" frequency  gain_real  gain_imag\n" + rows)


def png_size(path):
    with open(path, "rb") as handle:
        header = handle.read(24)
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# Run folders

def test_first_sample_is_preferred(tmp_path):
    for name in ("tt", "tt_sample_1", "tt_sample_2"):
        (tmp_path / "model" / name).mkdir(parents=True)
    assert plots.run_folder(str(tmp_path), "model", "tt") == str(tmp_path / "model" / "tt_sample_1")


def test_folder_without_samples_is_taken(tmp_path):
    (tmp_path / "model" / "ss_cold").mkdir(parents=True)
    assert plots.run_folder(str(tmp_path), "model", "ss_cold") == str(tmp_path / "model" / "ss_cold")


def test_missing_run_folder_is_named(tmp_path):
    (tmp_path / "model" / "tt").mkdir(parents=True)
    with pytest.raises(plots.PlotError, match="ff_hot"):
        plots.run_folder(str(tmp_path), "model", "ff_hot")


def test_samples_in_numeric_order_and_exact_corner(tmp_path):
    for name in ("ss_sample_10", "ss_sample_2", "ss_sample_1", "ss_cold_sample_3", "ss"):
        (tmp_path / "sa_offset" / name).mkdir(parents=True)
    found = plots.sample_folders(str(tmp_path), "sa_offset", "ss")
    assert [Path(path).name for path in found] == ["ss_sample_1", "ss_sample_2", "ss_sample_10"]


def test_no_samples_fails(tmp_path):
    (tmp_path / "sa_offset" / "tt").mkdir(parents=True)
    with pytest.raises(plots.PlotError, match="tt_sample_N"):
        plots.sample_folders(str(tmp_path), "sa_offset", "tt")
    with pytest.raises(plots.PlotError, match="no run folder"):
        plots.sample_folders(str(tmp_path), "model", "tt")


def test_corner_of_folder():
    assert plots.corner_of("/runs/sa_offset/ss_cold_sample_17/") == "ss_cold"
    assert plots.corner_of("runs/agree/ff_hot") == "ff_hot"


# Offsets

def test_offsets_known_answer(tmp_path):
    post_log(tmp_path, "9.3670", "-4.6575")
    assert plots.read_offsets(str(tmp_path / "post.log")) == {"upper": 9.367, "lower": -4.6575}


@pytest.mark.parametrize("text", ["upper_mv = 1.0\nlower_mv = abc\n", "upper_mv 1.0\nlower_mv = 2.0\n",
                                  "upper_mv = 1.0\nlower_mv = 2.0 mV\n", "upper_mv = 1.0\nupper_mv = 2.0\n",
                                  "upper_mv = 1.0\n", "upper_mv = nan\nlower_mv = 2.0\n", ""])
def test_garbled_or_short_post_log_fails(tmp_path, text):
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(plots.PlotError, match="post.log"):
        plots.read_offsets(str(path))


def test_missing_post_log_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no file"):
        plots.read_offsets(str(tmp_path / "post.log"))


def test_sigma_is_the_sample_deviation_in_both_orders():
    assert plots.offset_sigma([1.0, 3.0]) == pytest.approx(math.sqrt(2), abs=1e-12)
    assert plots.offset_sigma([3.0, 1.0]) == pytest.approx(math.sqrt(2), abs=1e-12)
    assert plots.offset_sigma([-2.0, 0.0, 5.0]) == pytest.approx(math.sqrt(13), abs=1e-12)


@pytest.mark.parametrize("values", [[1.0], [], [1.0, float("nan")]])
def test_sigma_needs_two_numbers(values):
    with pytest.raises(plots.PlotError):
        plots.offset_sigma(values)


# Spectra

def test_full_scale_tone_reads_zero_dbfs():
    size = 1024
    time = np.arange(size)
    frequency, level = plots.spectrum_dbfs(np.sin(2 * np.pi * 16 * time / size + 0.3))
    assert frequency[16] == pytest.approx(1e6)
    assert np.argmax(level) == 16
    assert level[16] == pytest.approx(0.0, abs=0.01)
    _, half = plots.spectrum_dbfs(0.5 * np.sin(2 * np.pi * 16 * time / size + 0.3))
    assert half[16] == pytest.approx(-6.02, abs=0.01)


def test_model_codes_length_is_checked(tmp_path):
    (tmp_path / "codes.txt").write_text("1\n0\n-1\n" * 40)
    assert plots.model_codes(str(tmp_path), clocks=120).sum() == 0
    with pytest.raises(plots.PlotError, match="120 codes, 128 expected"):
        plots.model_codes(str(tmp_path), clocks=128)


def test_model_codes_missing_or_garbled_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="codes.txt"):
        plots.model_codes(str(tmp_path))
    (tmp_path / "codes.txt").write_text("1\n2\n")
    with pytest.raises(MeasurementError, match="not a code"):
        plots.model_codes(str(tmp_path), clocks=2)


# DC transfer

def test_deviation_known_answer_and_sign():
    deviation = plots.deviation_pct([-0.5, 0.0, 0.5], [-0.49, 0.002, 0.5])
    assert deviation == pytest.approx([1.0, 0.2, 0.0], abs=1e-9)
    assert plots.deviation_pct([0.25], [0.24])[0] == pytest.approx(-1.0, abs=1e-9)


@pytest.mark.parametrize("levels, means", [([0.0, 0.5], [0.0]), ([], []), ([0.0], [float("nan")]),
                                           ([1.0], [1.2])])
def test_deviation_refuses_bad_input(levels, means):
    with pytest.raises(plots.PlotError):
        plots.deviation_pct(levels, means)


def test_levels_span_full_scale():
    levels = plots.dc_levels(5)
    assert levels == pytest.approx([-1.0, -0.5, 0.0, 0.5, 1.0])
    with pytest.raises(plots.PlotError):
        plots.dc_levels(1)


def test_dc_means_pass_volts_and_average_codes(monkeypatch):
    calls = []

    def fake(parameters_path, folder, *, clocks, dc, settle, seed, quiet):
        calls.append((dc, clocks, settle))
        ones = int(round((1 + dc / 2.0) / 2 * clocks))
        codes = np.where(np.arange(clocks) < ones, 1.0, -1.0)
        return SimpleNamespace(codes=codes, cpu_seconds=0.01)

    monkeypatch.setattr(plots, "FULL_SCALE_V", 2.0)
    monkeypatch.setattr(plots.run, "run", fake)
    means = plots.dc_means("parameters.txt", [-0.5, 0.25], clocks=400, settle=16)
    assert [call[0] for call in calls] == pytest.approx([-1.0, 0.5])
    assert all(call[1:] == (400, 16) for call in calls)
    assert means == pytest.approx([-0.5, 0.25], abs=1e-9)


def test_dc_means_fail_on_a_failed_run(monkeypatch):
    def fake(*arguments, **options):
        raise run.ModelError("model_bench failed with status 1")

    monkeypatch.setattr(plots.run, "run", fake)
    with pytest.raises(run.ModelError):
        plots.dc_means("parameters.txt", [0.0])


# Noise

def test_white_noise_density_known_answer():
    frequency = np.logspace(3, 6, 31)
    centres, density = plots.density_curve(frequency, np.full(31, 1e-6), frequency, np.full(31, 100 + 0j))
    assert centres == pytest.approx(np.sqrt(frequency[:-1] * frequency[1:]))

    # Allow for the trapezoid over log frequency, which reads white noise 0.2% high at 10 points a decade
    assert density == pytest.approx(np.full(30, 1e-8), rel=3e-3)


def test_flicker_noise_density_known_answer():
    # Take each interval's mean of k / f, referred through a gain of 10
    frequency = np.logspace(3, 6, 16)
    power = 1e-8
    _, density = plots.density_curve(frequency, np.sqrt(power / frequency), frequency, np.full(16, 10j))
    low, high = frequency[:-1], frequency[1:]
    expected = np.sqrt(power / 100 * np.log(high / low) / (high - low))
    assert density == pytest.approx(expected, rel=1e-9)


def test_density_refuses_bad_sweeps():
    frequency = np.array([1e3, 1e4, 5e3])
    with pytest.raises(MeasurementError):
        plots.density_curve(frequency, np.ones(3), frequency, np.ones(3))
    with pytest.raises(plots.PlotError):
        plots.density_curve([1e3], [1.0], [1e3], [1.0])


def test_noise_files_read_back(tmp_path):
    frequency = np.logspace(3, 6, 4)
    noise_files(tmp_path, frequency, np.full(4, 2e-6), np.full(4, 3 - 4j))
    read_frequency, output_noise, gain_frequency, gain = plots.read_noise(str(tmp_path))
    assert read_frequency == pytest.approx(frequency)
    assert output_noise == pytest.approx(np.full(4, 2e-6))
    assert gain == pytest.approx(np.full(4, 3 - 4j))


def test_missing_or_garbled_noise_file_fails(tmp_path):
    frequency = np.logspace(3, 6, 4)
    noise_files(tmp_path, frequency, np.full(4, 2e-6), np.full(4, 1 + 0j))
    (tmp_path / "noise_gain.txt").unlink()
    with pytest.raises(plots.PlotError, match="noise_gain.txt"):
        plots.read_noise(str(tmp_path))
    noise_files(tmp_path, frequency, np.full(4, 2e-6), np.full(4, 1 + 0j))
    with open(tmp_path / "noise.txt", "a") as handle:
        handle.write(" 2e6 -\n")
    with pytest.raises(MeasurementError, match="noise.txt"):
        plots.read_noise(str(tmp_path))


# Whole plots

def test_offset_histogram_is_written(tmp_path):
    for corner, scale in (("tt", 1.0), ("ff_hot", 2.0)):
        for sample in range(1, 6):
            post_log(tmp_path / "runs" / "sa_offset" / f"{corner}_sample_{sample}", scale * (sample - 3), -scale)
    path = tmp_path / "offset_histogram.png"
    plots.plot_offsets(plots.pyplot(), str(tmp_path / "runs"), ["tt", "ff_hot"], str(path))
    assert png_size(path) == (900, 500)
    assert path.stat().st_size < 120_000


def test_noise_plot_is_written(tmp_path):
    frequency = np.logspace(3, 6, 31)
    for corner in ("tt", "ss_cold"):
        noise_files(tmp_path / "runs" / "model" / corner, frequency, 1e-6 * (1 + 1e4 / frequency),
                    np.full(31, 10 + 0j))
    path = tmp_path / "input_noise.png"
    plots.plot_noise(plots.pyplot(), str(tmp_path / "runs"), ["tt", "ss_cold"], str(path))
    assert png_size(path) == (900, 500)


def test_missing_inputs_fail_the_script(tmp_path, capsys):
    (tmp_path / "runs").mkdir()
    (tmp_path / "out").mkdir()
    assert plots.main([str(tmp_path / "runs"), "--out", str(tmp_path / "out")]) == 1
    assert list((tmp_path / "out").iterdir()) == []
    assert "4 of 4 plots failed" in capsys.readouterr().err


def test_missing_output_folder_fails(tmp_path):
    assert plots.main([str(tmp_path), "--out", str(tmp_path / "absent")]) == 1
