"""Sine bench figures"""

import argparse
import os
import sys

import numpy as np

from . import power, spectrum, waveform

PERIOD = 1 / 64e6
SETTLE_CLOCKS = 64
RECORD_CLOCKS = 2048
SIGNAL_BIN = 5
BAND_BINS = RECORD_CLOCKS // 128
SAMPLE_PHASE = 0.9            # late in the period, long after the flip-flops switched
INPUT_PHASE = -0.125          # the quantizer input one output step before each decision
THRESHOLD_V = 1.0 / 12        # ladder taps 11 and 13 of 24 across 1 V
NEAR_V = 0.5e-3               # half width of the window counted around each threshold
CLOCK_EDGE = 100e-12          # rise time of the bench's clock, which first rises at 0
LATE_DECISION = 4e-9          # decisions after this time from the clock's rise are counted late


def codes_from_run(folder, record=RECORD_CLOCKS):
    supply = supply_of_run(folder)
    table = waveform.read_table(os.path.join(folder, "sine.txt"), ["time", "upper", "lower"])
    instants = waveform.clock_instants(PERIOD, SETTLE_CLOCKS, record, SAMPLE_PHASE)
    upper = waveform.sample(table["time"], table["upper"], instants)
    lower = waveform.sample(table["time"], table["lower"], instants)
    return waveform.thermometer_codes(upper, lower, supply), supply


def threshold_density(inputs, threshold=THRESHOLD_V, near=NEAR_V):
    """Share of decisions a mV whose input lies within `near` of either threshold."""
    inputs = np.asarray(inputs, dtype=float)
    if inputs.size == 0 or not np.all(np.isfinite(inputs)):
        raise spectrum.MeasurementError("no quantizer input to count")
    close = (np.abs(inputs - threshold) < near) | (np.abs(inputs + threshold) < near)
    return float(np.count_nonzero(close)) / inputs.size / (2 * near * 1e3)


def quantizer_inputs(folder, record=RECORD_CLOCKS):
    table = waveform.read_table(os.path.join(folder, "sine.txt"), ["time", "quantizer"])
    instants = waveform.clock_instants(PERIOD, SETTLE_CLOCKS + 1, record - 1, INPUT_PHASE)
    return waveform.sample(table["time"], table["quantizer"], instants)


def decision_figures(times):
    """Share of decisions later than LATE_DECISION, and the latest in ns."""
    times = np.asarray(times, dtype=float)
    if times.size == 0 or not np.all(np.isfinite(times)):
        raise spectrum.MeasurementError("no decision to time")
    return float(np.count_nonzero(times > LATE_DECISION)) / times.size, float(times.max()) * 1e9


def held_decision_times(folder, supply, record=RECORD_CLOCKS, settle=SETTLE_CLOCKS):
    """Decision times of the record's clocks, from the held outputs on the simulator's time points."""
    table = waveform.read_table(os.path.join(folder, "held.txt"),
                                ["time", "xdut.upper_held", "xdut.lower_held"])
    # The clock reaches half supply halfway up its edge
    return waveform.decision_times(table["time"], [table["xdut.upper_held"], table["xdut.lower_held"]],
                                   supply, PERIOD, CLOCK_EDGE / 2, np.arange(settle, settle + record))


def supply_of_run(folder):
    currents = power.read_currents(os.path.join(folder, "currents.txt"))
    if "supply" not in currents:
        raise spectrum.MeasurementError("the run wrote no supply voltage")
    return currents["supply"]


def figures(folder, record=RECORD_CLOCKS, signal_bin=SIGNAL_BIN):
    codes, supply = codes_from_run(folder, record)
    currents = power.read_currents(os.path.join(folder, "currents.txt"))
    band = record // 128
    if not 0 < signal_bin < band:
        raise spectrum.MeasurementError(f"bin {signal_bin} lies outside the {band} bins of the band")
    late_share, latest_ns = decision_figures(held_decision_times(folder, supply, record))
    return {
        "sndr_db": spectrum.sndr(codes, signal_bin, band),
        "late_decision_share": late_share,
        "latest_decision_ns": latest_ns,
        "hd2_dbc": spectrum.harmonic_dbc(codes, signal_bin, 2),
        "hd3_dbc": spectrum.harmonic_dbc(codes, signal_bin, 3),
        "mean_code": float(np.mean(codes)),
        "threshold_density_per_mv": threshold_density(quantizer_inputs(folder, record)),
        "power_mw": power.power_mw(currents, supply),
    }


def plot(folder, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    codes, _ = codes_from_run(folder)
    level = spectrum.hann_spectrum(codes)
    level_db = 10 * np.log10(level / level.max() + 1e-30)
    frequency = np.arange(level.size) / RECORD_CLOCKS / PERIOD
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.semilogx(frequency[1:] / 1e3, level_db[1:], linewidth=0.8)
    axes.axvline(500, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dB relative to the tone")
    axes.set_ylim(-140, 5)
    corner = os.path.basename(os.path.normpath(folder))
    axes.set_title(f"sine bench at {corner}, transistors, SNDR {spectrum.sndr(codes, SIGNAL_BIN, BAND_BINS):.1f} dB")
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    print(f"sine: wrote {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--plot")
    parser.add_argument("--record", type=int, default=RECORD_CLOCKS, help="clocks in the record")
    parser.add_argument("--bin", type=int, default=SIGNAL_BIN, help="FFT bin of the tone")
    arguments = parser.parse_args()
    if not arguments.folder:
        sys.exit("sine: no run folder (argument or SIGNOFF_DIR)")
    if arguments.plot:
        plot(arguments.folder, arguments.plot)
        return
    print(f"sine: reading {arguments.folder}, {arguments.record} clocks, tone in bin {arguments.bin}",
          file=sys.stderr)
    for name, value in figures(arguments.folder, arguments.record, arguments.bin).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
