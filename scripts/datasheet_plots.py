"""Datasheet plots"""

import argparse
import math
import os
import re
import sys
import tempfile

import numpy as np

# Reach the project's packages from scripts/
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from puffer.measure import sine, spectrum, waveform  # noqa: E402
from puffer.model import blocks, run  # noqa: E402

CLOCK_HZ = 64e6
BAND_HZ = 500e3
FULL_SCALE_V = 1.0
CORNERS = ("tt", "ss_cold", "ff_hot")
RUNS = os.path.join("build", "signoff", "puffer", "spec")

# Figure size, 900 by 500 pixels
SIZE_INCHES = (9, 5)
DPI = 100
CAPTION_SIZE = 7

# DC sweep on the model, 0.025 of full scale a step
DC_LEVELS = 81
DC_CLOCKS = 512
DC_SETTLE = 64
DC_SEED = 1

OFFSET_LINE = re.compile(r"^(upper|lower)_mv\s*=\s*(\S+)$")


class PlotError(ValueError):
    pass


# Run folders

def run_folder(runs, bench, corner):
    """One corner's run folder, its first mismatch sample where the run drew samples."""
    for name in (f"{corner}_sample_1", corner):
        path = os.path.join(runs, bench, name)
        if os.path.isdir(path):
            return path
    raise PlotError(f"no run folder {os.path.join(runs, bench, corner)} (nor {corner}_sample_1)")


def sample_folders(runs, bench, corner):
    """Every mismatch sample's folder of one corner, in sample order."""
    parent = os.path.join(runs, bench)
    if not os.path.isdir(parent):
        raise PlotError(f"no run folder {parent}")
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    found = []
    for name in os.listdir(parent):
        match = pattern.match(name)
        if match and os.path.isdir(os.path.join(parent, name)):
            found.append((int(match.group(1)), os.path.join(parent, name)))
    if not found:
        raise PlotError(f"no sample folder {corner}_sample_N in {parent}")
    return [path for _, path in sorted(found)]


def corner_of(folder):
    """Corner named by a run folder, without its sample number."""
    name = os.path.basename(os.path.normpath(folder))
    return re.sub(r"_sample_\d+$", "", name)


def shown(path):
    """Path as the caption gives it, relative to the working folder where it lies inside."""
    relative = os.path.relpath(path)
    return os.path.abspath(path) if relative.startswith("..") else relative


def required(folder, name):
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise PlotError(f"no file {path}")
    return path


# Spectra

def model_codes(folder, clocks=run.CLOCKS):
    codes = spectrum.read_codes(required(folder, "codes.txt"))
    if codes.size != clocks:
        raise PlotError(f"{os.path.join(folder, 'codes.txt')} holds {codes.size} codes, {clocks} expected")
    return codes


def spectrum_dbfs(codes, clock_hz=CLOCK_HZ):
    """Frequency and Hann spectrum of a code record, in dB against a full-scale tone (code amplitude 1)."""
    power = spectrum.hann_spectrum(codes)

    # Take a coherent tone of amplitude A into A N / 4 at its bin, the Hann window's sum being N / 2
    reference = (len(codes) / 4) ** 2
    frequency = np.arange(power.size) * clock_hz / len(codes)
    return frequency, 10 * np.log10(power / reference + 1e-30)


# Offsets

def read_offsets(path):
    """Upper and lower offsets in mV from the lines "upper_mv = ..." and "lower_mv = ..." of a post.log."""
    if not os.path.isfile(path):
        raise PlotError(f"no file {path}")
    offsets = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text.startswith(("upper_mv", "lower_mv")):
                continue
            match = OFFSET_LINE.match(text)
            try:
                if not match:
                    raise ValueError
                value = float(match.group(2))
            except ValueError:
                raise PlotError(f"{path}:{number}: cannot read '{text}'")
            name = match.group(1)
            if name in offsets or not math.isfinite(value):
                raise PlotError(f"{path}:{number}: a second or non-finite {name}_mv")
            offsets[name] = value
    for name in ("upper", "lower"):
        if name not in offsets:
            raise PlotError(f"{path} has no line {name}_mv")
    return offsets


def offset_sigma(values):
    """Sample standard deviation of the offsets."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise PlotError("a sigma needs at least two samples")
    if not np.all(np.isfinite(values)):
        raise PlotError("an offset is not a number")
    return float(np.std(values, ddof=1))


# DC transfer

def dc_levels(count=DC_LEVELS):
    """DC inputs from -1 to +1 of full scale."""
    if count < 2:
        raise PlotError("the sweep needs at least two levels")
    return np.linspace(-1.0, 1.0, count)


def deviation_pct(levels, means):
    """Mean output code less the ideal line (code equal to the input in full scale), in % of full scale."""
    levels = np.asarray(levels, dtype=float)
    means = np.asarray(means, dtype=float)
    if levels.ndim != 1 or levels.size == 0 or levels.shape != means.shape:
        raise PlotError("one mean output is needed for each input level")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(means))):
        raise PlotError("a level or a mean is not a number")
    if np.any(np.abs(means) > 1):
        raise PlotError("a mean output code lies outside -1 to +1")
    return 100 * (means - levels)


def dc_means(parameters_path, levels, clocks=DC_CLOCKS, settle=DC_SETTLE):
    """Mean output code of the model at each DC level (in full scale), each run from reset."""
    means = []
    cpu_seconds = 0.0
    with tempfile.TemporaryDirectory() as folder:
        for index, level in enumerate(levels):
            result = run.run(parameters_path, folder, clocks=clocks, dc=level * FULL_SCALE_V, settle=settle,
                             seed=DC_SEED, quiet=True)
            means.append(float(np.mean(result.codes)))
            cpu_seconds += result.cpu_seconds
            if index % 10 == 0 or index == len(levels) - 1:
                print(f"datasheet_plots: DC level {index + 1} of {len(levels)}, {level:+.3f} FS, "
                      f"mean code {means[-1]:+.4f}", flush=True)
    print(f"datasheet_plots: the DC sweep took {cpu_seconds:.1f} CPU s of simulation", flush=True)
    return np.array(means)


# Noise

def read_noise(folder):
    """Output noise spectrum and the gain to the same output, as the noise deck writes them."""
    noise = waveform.read_table(required(folder, "noise.txt"), ["frequency", "onoise_spectrum"])
    gain = waveform.read_table(required(folder, "noise_gain.txt"), ["frequency", "gain_real", "gain_imag"])
    return noise["frequency"], noise["onoise_spectrum"], gain["frequency"], blocks.complex_column(gain, "gain")


def density_curve(frequency, output_noise, gain_frequency, gain):
    """Input-referred density between neighbouring points of the noise sweep, at their geometric centres."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2:
        raise PlotError("the noise sweep needs at least two points")
    densities = [blocks.noise_density(frequency, output_noise, gain_frequency, gain, (low, high))
                 for low, high in zip(frequency[:-1], frequency[1:])]
    return np.sqrt(frequency[:-1] * frequency[1:]), np.array(densities)


# Figures

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def new_figure(plt):
    return plt.subplots(figsize=SIZE_INCHES, dpi=DPI)


def finish(figure, caption, path):
    figure.text(0.01, 0.012, caption, fontsize=CAPTION_SIZE, color="dimgray", va="bottom")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI)
    figure.clf()
    print(f"datasheet_plots: wrote {path} ({os.path.getsize(path) / 1024:.0f} kB)", flush=True)


def plot_spectra(plt, runs, sine_folder, corners, path):
    figure, (model_axes, transistor_axes) = plt.subplots(1, 2, figsize=SIZE_INCHES, dpi=DPI, sharey=True)

    # Draw the model records without antialiasing, which keeps the PNG of 32768 bins each small
    folders = []
    for corner in corners:
        folder = run_folder(runs, "model", corner)
        folders.append(os.path.basename(folder))
        codes = model_codes(folder)
        sndr = spectrum.sndr(codes, run.TONE_BIN, run.BAND_BINS)
        print(f"datasheet_plots: model at {corner}, SNDR {sndr:.1f} dB", flush=True)
        frequency, level = spectrum_dbfs(codes)
        model_axes.semilogx(frequency[1:], level[1:], linewidth=0.4, antialiased=False,
                            label=f"{corner}, SNDR {sndr:.1f} dB")

    # Draw the transistor record
    codes, _ = sine.codes_from_run(sine_folder)
    sndr = spectrum.sndr(codes, sine.SIGNAL_BIN, sine.BAND_BINS)
    corner = corner_of(sine_folder)
    print(f"datasheet_plots: transistors at {corner}, SNDR {sndr:.1f} dB", flush=True)
    frequency, level = spectrum_dbfs(codes)
    transistor_axes.semilogx(frequency[1:], level[1:], color="black", linewidth=0.8,
                             label=f"{corner}, SNDR {sndr:.1f} dB")

    # Mark the band and label both records
    for axes, clocks, title in ((model_axes, run.CLOCKS, "Model"),
                                (transistor_axes, sine.RECORD_CLOCKS, "Transistors, extracted qcore")):
        axes.axvline(BAND_HZ, color="gray", linestyle="--", linewidth=0.8)
        axes.text(BAND_HZ * 1.08, 0.97, "500 kHz", color="gray", fontsize=8, va="top",
                  transform=axes.get_xaxis_transform())
        axes.set_xlim(CLOCK_HZ / clocks, CLOCK_HZ / 2)
        axes.set_xlabel("frequency (Hz)")
        axes.set_title(f"{title}, {clocks} clocks ({CLOCK_HZ / clocks / 1e3:.3g} kHz bins)", fontsize=10)
        axes.grid(True, which="both", linewidth=0.3)
        axes.legend(loc="lower right", fontsize=8)
    model_axes.set_ylim(-160, 5)
    model_axes.set_ylabel("dBFS in one bin (Hann)")
    figure.suptitle("Output spectrum at -3 dBFS", fontsize=11)
    finish(figure, f"Sources: model, {shown(os.path.join(runs, 'model'))}/{{{', '.join(folders)}}}; "
                   f"transistors with the extracted qcore layout, {shown(sine_folder)}", path)


def plot_dc_transfer(plt, parameters_path, path):
    corner = corner_of(os.path.dirname(os.path.abspath(parameters_path)))
    print(f"datasheet_plots: DC sweep of the model at {corner}, {DC_LEVELS} levels, "
          f"{DC_CLOCKS} clocks a level after {DC_SETTLE} settling clocks", flush=True)
    levels = dc_levels()
    means = dc_means(parameters_path, levels)
    deviation = deviation_pct(levels, means)

    # Plot the transfer against the ideal line
    figure, axes = new_figure(plt)
    axes.plot(levels, levels, color="gray", linestyle="--", linewidth=0.8, label="ideal")
    axes.plot(levels, means, marker=".", markersize=4, linewidth=0.8, color="tab:blue", label="mean output code")
    axes.set_xlabel("DC input (full scale, 1 V differential)")
    axes.set_ylabel("mean output code", color="tab:blue")
    axes.set_xlim(-1.02, 1.02)
    axes.set_ylim(-1.05, 1.05)
    axes.grid(True, linewidth=0.3)

    # Plot the deviation on its own axis, at least the agreement tolerance of 1% FS either side
    second = axes.twinx()
    second.plot(levels, deviation, marker=".", markersize=4, linewidth=0.8, color="tab:red",
                label="deviation from ideal")
    second.axhline(0, color="tab:red", linewidth=0.4)
    second.set_ylabel("deviation from ideal (% FS)", color="tab:red")
    limit = max(1.0, 1.1 * float(np.max(np.abs(deviation))))
    second.set_ylim(-limit, limit)
    lines = axes.get_lines() + second.get_lines()[:1]
    axes.legend(lines, [line.get_label() for line in lines], loc="upper left", fontsize=8)
    axes.set_title(f"DC transfer of the model at {corner}, {DC_CLOCKS} clocks a level after "
                   f"{DC_SETTLE} settling clocks")
    finish(figure, f"Source: model, parameters from {shown(parameters_path)}; one code in {DC_CLOCKS} clocks "
                   f"moves the mean by {100 / DC_CLOCKS:.2f}% FS", path)


def plot_offsets(plt, runs, corners, path):
    figure, (upper_axes, lower_axes) = plt.subplots(1, 2, figsize=SIZE_INCHES, dpi=DPI, sharey=True)

    # Read every sample's offsets
    offsets = {}
    for corner in corners:
        folders = sample_folders(runs, "sa_offset", corner)
        read = [read_offsets(os.path.join(folder, "post.log")) for folder in folders]
        offsets[corner] = {name: np.array([sample[name] for sample in read]) for name in ("upper", "lower")}
        print(f"datasheet_plots: sa_offset at {corner}, {len(folders)} samples", flush=True)

    # Bin every corner alike, symmetric about zero
    every = np.concatenate([values for corner in offsets.values() for values in corner.values()])
    reach = max(1.0, float(np.max(np.abs(every))))
    edges = np.linspace(-reach, reach, 25)
    highest = 1.0
    for axes, name in ((upper_axes, "upper"), (lower_axes, "lower")):
        for corner, values in offsets.items():
            sigma = offset_sigma(values[name])
            counts, _, _ = axes.hist(values[name], bins=edges, histtype="step", linewidth=1.2,
                                     label=f"{corner}, mean {np.mean(values[name]):.2f} mV, sigma {sigma:.2f} mV, "
                                           f"{values[name].size} samples")
            highest = max(highest, float(np.max(counts)))
        axes.set_xlabel(f"{name} offset (mV)")
        axes.set_title(f"{name.capitalize()} sense amplifier")
        axes.grid(True, linewidth=0.3)
        axes.legend(loc="upper left", fontsize=8)
    upper_axes.set_ylabel("samples")

    # Leave room above the bars for the legend
    upper_axes.set_ylim(0, 1.45 * highest)
    figure.suptitle("Sense-amplifier offsets from the fixed-seed mismatch run, extracted qcore layout",
                    fontsize=11)
    finish(figure, f"Source: extracted layout, {shown(os.path.join(runs, 'sa_offset'))}/"
                   f"{{{', '.join(f'{corner}_sample_N' for corner in corners)}}}/post.log", path)


def plot_noise(plt, runs, corners, path):
    from matplotlib import ticker

    figure, axes = new_figure(plt)

    # Refer each corner's noise to the input
    folders = []
    low, high = blocks.NOISE_BAND
    for corner in corners:
        folder = run_folder(runs, "model", corner)
        folders.append(os.path.basename(folder))
        sweep = read_noise(folder)
        frequency, density = density_curve(*sweep)
        mean = blocks.noise_density(*sweep, blocks.NOISE_BAND)
        print(f"datasheet_plots: input noise at {corner}, {1e9 * mean:.1f} nV/rtHz in band", flush=True)
        axes.loglog(frequency, 1e9 * density, linewidth=1.0,
                    label=f"{corner}, {1e9 * mean:.1f} nV/rtHz mean in band")

    # Mark the band
    axes.axvline(BAND_HZ, color="gray", linestyle="--", linewidth=0.8)
    axes.text(BAND_HZ * 1.04, 0.98, "500 kHz", color="gray", fontsize=8, va="top",
              transform=axes.get_xaxis_transform())
    axes.yaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(ticker.FormatStrFormatter("%g"))
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.set_title("Input-referred noise of the first integrator, an estimate from .noise")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="upper center", fontsize=8)
    finish(figure, f"Source: schematic, from the model's block runs, "
                   f"{shown(os.path.join(runs, 'model'))}/{{{', '.join(folders)}}}; band mean over "
                   f"{low / 1e3:g} to {high / 1e3:g} kHz", path)


def corner_list(text):
    corners = [corner.strip() for corner in text.split(",") if corner.strip()]
    if not corners:
        raise argparse.ArgumentTypeError("give at least one corner")
    return corners


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's plots from the folders of a sign-off run.")
    parser.add_argument("runs", nargs="?", default=RUNS, help=f"run folders of one sign-off run (default {RUNS})")
    parser.add_argument("--out", default="doc", help="folder for the PNGs (default doc)")
    parser.add_argument("--sine", help="transistor sine run folder (default RUNS/sine/tt)")
    parser.add_argument("--agree-parameters", help="nominal model parameters (default RUNS/agree/tt/parameters.txt)")
    parser.add_argument("--corners", type=corner_list, default=list(CORNERS),
                        help="corners of the model spectra and noise (default tt,ss_cold,ff_hot)")
    parser.add_argument("--offset-corners", type=corner_list, default=list(CORNERS),
                        help="corners of the offset histograms (default tt,ss_cold,ff_hot)")
    arguments = parser.parse_args(argv)
    sine_folder = arguments.sine or os.path.join(arguments.runs, "sine", "tt")
    parameters_path = arguments.agree_parameters or os.path.join(arguments.runs, "agree", "tt", "parameters.txt")
    if not os.path.isdir(arguments.out):
        print(f"datasheet_plots: no output folder {arguments.out}", file=sys.stderr)
        return 1
    print(f"datasheet_plots: reading {arguments.runs}, writing into {arguments.out}", flush=True)

    # Make every plot, and fail at the end if any could not be made
    plt = pyplot()
    plots = [("model_spectra.png", lambda path: plot_spectra(plt, arguments.runs, sine_folder, arguments.corners,
                                                             path)),
             ("dc_transfer.png", lambda path: plot_dc_transfer(plt, parameters_path, path)),
             ("offset_histogram.png", lambda path: plot_offsets(plt, arguments.runs, arguments.offset_corners,
                                                                path)),
             ("input_noise.png", lambda path: plot_noise(plt, arguments.runs, arguments.corners, path))]
    failed = []
    for name, make in plots:
        print(f"datasheet_plots: making {name}", flush=True)
        try:
            make(os.path.join(arguments.out, name))
        except (ValueError, OSError, run.ModelError) as error:
            print(f"datasheet_plots: {name} failed: {error}", file=sys.stderr, flush=True)
            failed.append(name)
        finally:
            plt.close("all")
    if failed:
        print(f"datasheet_plots: {len(failed)} of {len(plots)} plots failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    print(f"datasheet_plots: wrote {len(plots)} plots", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
