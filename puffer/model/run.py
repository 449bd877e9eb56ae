"""Run the real-number model"""

import argparse
import os
import resource
import subprocess
import sys
import tempfile
from dataclasses import dataclass

import numpy as np

from puffer.measure import spectrum
from puffer.model import parameters

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
MODEL_BENCH = os.path.join(ROOT, "build", "model", "model_bench")
PULSE_BENCH = os.path.join(ROOT, "build", "model", "pulse_bench")
ICARUS_BENCH = os.path.join(ROOT, "build", "model", "model_bench.vvp")

# A -3 dBFS tone at prime bin 157 of 65536 clocks (153 kHz), in a band of 512 bins
AMPLITUDE_V = 10 ** (-3 / 20)
TONE_BIN = 157
BAND_BINS = 512
CLOCKS = 65536

ERROR_MARKS = ("%error", "%fatal", "%warning", "error:", "fatal:", "warning:", "assertion failed")


class ModelError(RuntimeError):
    pass


@dataclass
class Result:
    codes: np.ndarray
    first_peak_v: float
    second_peak_v: float
    counts: tuple
    cpu_seconds: float


@dataclass
class Pulse:
    q_v: np.ndarray
    first_peak_v: float
    second_peak_v: float


def simulate(command, arguments, quiet=False):
    """Run one compiled bench, echo its progress and fail on any error it reports.

    command is the executable, or a list of the simulator and its compiled file.
    """
    command = [command] if isinstance(command, str) else list(command)
    executable = command[-1]
    if not os.path.isfile(executable):
        raise ModelError(f"no compiled model {executable}; run make model")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        process = subprocess.Popen(command + arguments, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise ModelError(f"cannot start {command[0]}: {error}")
    lines = []
    for line in process.stdout:
        lines.append(line.rstrip())
        if not quiet:
            print(line.rstrip(), flush=True)
    status = process.wait()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    errors = [line for line in lines if any(mark in line.lower() for mark in ERROR_MARKS)]
    if status != 0 or errors:
        shown = "\n".join((errors or lines)[-5:])
        raise ModelError(f"{os.path.basename(executable)} failed with status {status}:\n{shown}")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def read_peaks(path):
    """Read the integrators' peak differential outputs written by the bench."""
    if not os.path.isfile(path):
        raise ModelError(f"the bench wrote no peak file {path}")
    peaks = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) != 2:
                raise ModelError(f"{path}: cannot read '{line.strip()}'")
            peaks[fields[0]] = float(fields[1])
    if set(peaks) != {"first_peak_v", "second_peak_v"}:
        raise ModelError(f"{path} holds {sorted(peaks)}")
    return peaks


def read_counts(path):
    """Read the test-mode counts shifted out on tdo."""
    if not os.path.isfile(path):
        raise ModelError(f"the bench wrote no count file {path}")
    with open(path) as handle:
        fields = handle.read().split()
    if len(fields) != 2 or not all(field.isdigit() for field in fields):
        raise ModelError(f"{path}: cannot read the counts")
    return int(fields[0]), int(fields[1])


def run(parameters_path, folder, *, clocks=CLOCKS, amplitude=None, dc=None, cycles=TONE_BIN, seed=1,
        step_divisor=64, settle=64, test_level=None, test_until=0, overload=None, fixed_pair=False,
        simulator="verilator", quiet=False):
    """Run the model bench in folder and return its codes, peaks and CPU time.

    amplitude (V differential peak) and cycles give a coherent sine over the record, dc a DC
    level added to it. test_level runs the test mode instead, with that differential level on
    the test pins, and also returns the two counts shifted out on tdo. fixed_pair keeps DAC1's
    element pair, for comparison with a DAC that has no rotation. simulator is verilator or
    icarus. test_until holds test mode, with the test pins at 0 V, until that clock of the record.
    overload, a (volts, first clock, clocks) triple, replaces the input over those clocks.
    """
    if not os.path.isfile(parameters_path):
        raise parameters.ParameterError(f"no parameter file {parameters_path}")
    if not os.path.isdir(folder):
        raise ModelError(f"no run folder {folder}")
    if clocks < 1:
        raise ModelError("the record needs at least one clock")
    codes_path = os.path.join(folder, "codes.txt")
    peaks_path = os.path.join(folder, "peaks.txt")
    counts_path = os.path.join(folder, "counts.txt")
    for path in (codes_path, peaks_path, counts_path):
        if os.path.exists(path):
            os.remove(path)
    arguments = [f"+parameters={os.path.abspath(parameters_path)}", f"+codes={codes_path}",
                 f"+peaks={peaks_path}", f"+clocks={clocks}", f"+settle={settle}", f"+seed={seed}",
                 f"+step_divisor={step_divisor}", f"+amplitude={amplitude or 0.0:.12g}",
                 f"+cycles={cycles:.12g}", f"+dc={dc or 0.0:.12g}"]
    if test_level is not None:
        arguments += [f"+test_level={test_level:.12g}", f"+counts={counts_path}"]
    if test_until:
        arguments.append(f"+test_until={test_until}")
    if overload is not None:
        level, first, count = overload
        arguments += [f"+overload={level:.12g}", f"+overload_from={first}", f"+overload_clocks={count}"]
    if fixed_pair:
        arguments.append("+fixed_pair")

    # Run and read the record back
    if simulator == "verilator":
        command = MODEL_BENCH
    elif simulator == "icarus":
        command = ["vvp", "-n", ICARUS_BENCH]
    else:
        raise ModelError(f"no simulator {simulator}")
    cpu_seconds = simulate(command, arguments, quiet=quiet)
    try:
        codes = spectrum.read_codes(codes_path)
    except spectrum.MeasurementError as error:
        raise ModelError(str(error))
    if codes.size != clocks:
        raise ModelError(f"the bench wrote {codes.size} codes of {clocks}")
    peaks = read_peaks(peaks_path)
    counts = read_counts(counts_path) if test_level is not None else None
    return Result(codes=codes, first_peak_v=peaks["first_peak_v"], second_peak_v=peaks["second_peak_v"],
                  counts=counts, cpu_seconds=cpu_seconds)


def run_pulse(parameters_path, folder, *, pattern="+", repeat=False, clocks=16, start=4, step_divisor=64,
              fixed_pair=False, quiet=True):
    """Force the decisions to code 0 but for pattern ("+", "0" or "-" a clock) from clock start on.

    repeat holds the pattern's last code. Returns q in volts at every rise of clk and the peaks.
    """
    if not os.path.isfile(parameters_path):
        raise parameters.ParameterError(f"no parameter file {parameters_path}")
    samples_path = os.path.join(folder, "samples.txt")
    peaks_path = os.path.join(folder, "peaks.txt")
    for path in (samples_path, peaks_path):
        if os.path.exists(path):
            os.remove(path)
    arguments = [f"+parameters={os.path.abspath(parameters_path)}", f"+samples={samples_path}",
                 f"+peaks={peaks_path}", f"+pattern={pattern}", f"+clocks={clocks}", f"+start={start}",
                 f"+step_divisor={step_divisor}"]
    if repeat:
        arguments.append("+repeat")
    if fixed_pair:
        arguments.append("+fixed_pair")
    simulate(PULSE_BENCH, arguments, quiet=quiet)
    if not os.path.isfile(samples_path):
        raise ModelError(f"the pulse bench wrote no {samples_path}")
    samples = np.loadtxt(samples_path, ndmin=1)
    if samples.size != clocks or not np.all(np.isfinite(samples)):
        raise ModelError(f"the pulse bench wrote {samples.size} samples of {clocks}")
    peaks = read_peaks(peaks_path)
    return Pulse(q_v=samples, first_peak_v=peaks["first_peak_v"], second_peak_v=peaks["second_peak_v"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", default=os.path.join("build", "model", "nominal.txt"))
    parser.add_argument("--folder", help="run folder, a temporary one if not given")
    parser.add_argument("--clocks", type=int, default=CLOCKS)
    parser.add_argument("--amplitude", type=float, default=AMPLITUDE_V, help="V differential peak")
    parser.add_argument("--cycles", type=float, default=TONE_BIN)
    parser.add_argument("--band", type=int, default=BAND_BINS)
    parser.add_argument("--dc", type=float, default=0.0)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--step-divisor", type=int, default=64)
    arguments = parser.parse_args()

    # Run the model
    values = parameters.read(arguments.parameters)
    print(f"model: {arguments.parameters}, input noise {values['input_noise_v_per_rthz']:.3g} V/rtHz "
          f"(an estimate from .noise)")
    print(f"model: {arguments.clocks} clocks, {arguments.amplitude:.6g} V at {arguments.cycles:g} cycles, "
          f"dc {arguments.dc:g} V, seed {arguments.seed}, step period/{arguments.step_divisor}")
    with tempfile.TemporaryDirectory() as scratch:
        folder = arguments.folder or scratch
        result = run(arguments.parameters, folder, clocks=arguments.clocks, amplitude=arguments.amplitude,
                     dc=arguments.dc, cycles=arguments.cycles, seed=arguments.seed,
                     step_divisor=arguments.step_divisor)

    # Report the record
    print(f"model: {result.cpu_seconds:.1f} CPU s, peak x1 {result.first_peak_v:.4f} V, "
          f"peak x2 {result.second_peak_v:.4f} V (differential)")
    if arguments.amplitude > 0:
        tone = int(round(arguments.cycles))
        sndr = spectrum.sndr(result.codes, tone, arguments.band)
        second = spectrum.harmonic_dbc(result.codes, tone, 2)
        third = spectrum.harmonic_dbc(result.codes, tone, 3)
        print(f"model: SNDR {sndr:.2f} dB in {arguments.band} bins, HD2 {second:.1f} dBc, HD3 {third:.1f} dBc")
    else:
        print(f"model: mean code {result.codes.mean():.5f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, parameters.ParameterError, spectrum.MeasurementError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
