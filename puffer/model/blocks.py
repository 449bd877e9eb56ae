"""Block runs for the model parameters"""

import argparse
import math
import os
import resource
import subprocess
import sys

import numpy as np
from scipy.optimize import curve_fit

from puffer.deck import inline
from puffer.measure import decision, waveform
from puffer.measure.spectrum import MeasurementError
from puffer.model import parameters

PERIOD = 15.625e-9
VREFP = 1.4
VREFN = 0.4
VCM = 0.9
THRESHOLD = 1.0 / 12          # ladder taps 11 and 13 of 24 across 1 V
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
DECKS = os.path.join("benches", "model")
LEVELS = {"integrator": "spice/integrator.spice", "quantizer": "spice/quantizer.spice",
          "clock": "spice/retime_clock.spice", "dacs": "spice/dacs.spice"}

# Timing of the transient decks
EDGE = 100e-12
LEAD = 1e-9                   # first clk rise after the operating point
CHANGE = 4e-9                 # level change after an edge, once its decision is held
SAMPLE = 0.3e-9               # quantizer input sampled this long before an edge
DECIDED = 5e-9                # held decision of a trial read this long after its edge
READ = 0.3e-9                 # held decision read this long before clk falls
SETTLED = 0.2e-9              # element current read this long before a clk fall
TIME_STEP = "0.1n"

# Trip search and decision delay
TRIP_SPAN = 0.120             # bisection bracket either side of the nominal trip, at x2, past twice the trip
HALVINGS = 12                 # leaves 0.06 mV at x2, 0.05 mV at the quantizer input
RESOLUTION = 0.1e-3
OVERDRIVE = 5e-3
OVERDRIVE_TOLERANCE = 1e-3
INSIDE = 0.030                # first delay edge, this far inside the upper trip at the quantizer input

# Quantizer input step, both ends between the trip points
STEP_FROM = -0.030
STEP_TO = 0.030
STEP_AFTER_FALL = 1e-9
FIT_AFTER = 0.3e-9            # fit window starts this long after the step

# DAC delay, codes +1 and -1 in turn, timed at the second and third clk falls
DAC_CODES = (1, -1, 1, -1)
DAC_FALLS = (1, 2)
TEST_LEVEL = 0.25

# Small-signal decks
AC_POINTS = 20
AC_START = 1.0
AC_STOP = 10e9
CAP_FREQUENCY = 1e6
NOISE_BAND = (1e3, 500e3)
NOISE_SWEEP = (1e3, 1e6)      # whole decades, past the band
OPERATING_TOLERANCE = 0.1     # OTA outputs within this of VCM at the operating point
SWING_OVERDRIVE = 0.1         # differential input that drives each OTA to its rails


# Deck handling

def levels(root):
    """Hand-written levels, each inlined for the decks that place it."""
    return {name: inline(path, root) for name, path in LEVELS.items()}


def template(name, root):
    path = os.path.join(root, DECKS, name + ".sp")
    if not os.path.isfile(path):
        raise MeasurementError(f"no deck template {path}")
    with open(path) as handle:
        return handle.read()


def run_deck(name, text, folder):
    """Write a deck into the run folder and run ngspice there on one thread."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, name + ".log")
    print(f"blocks: running {name}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        with open(log, "w") as handle:
            status = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise MeasurementError("ngspice is not installed")
    with open(log) as handle:
        failed = [line.strip() for line in handle if line.lower().startswith("error") or "aborted" in line]
    if status.returncode != 0 or failed:
        reason = failed[0] if failed else f"exit status {status.returncode}"
        raise MeasurementError(f"{name} failed ({reason}), see {log}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    used = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"blocks: {name} took {used:.1f} CPU seconds", flush=True)


def pwl(points):
    return " ".join(f"{time:.6e} {value:.6f}" for time, value in points)


# Reading what the decks write

def read_values(path, count):
    """Lines of a name and count values each, with comments after '#'."""
    if not os.path.isfile(path):
        raise MeasurementError(f"no result file {path}")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split("#", 1)[0].split()
            if not fields:
                continue
            if len(fields) != count + 1 or fields[0] in values:
                raise MeasurementError(f"{path}:{number}: cannot read '{line.strip()}'")
            try:
                numbers = tuple(float(field) for field in fields[1:])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: cannot read '{line.strip()}'")
            if not all(math.isfinite(value) for value in numbers):
                raise MeasurementError(f"{path}:{number}: a value is not finite")
            values[fields[0]] = numbers
    if not values:
        raise MeasurementError(f"{path} holds no values")
    return values


def read_trials(path, names, count):
    """Bisection trials as "comparator x2_level quantizer_input held", count for each comparator."""
    if not os.path.isfile(path):
        raise MeasurementError(f"no trial file {path}")
    trials = {name: [] for name in names}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split("#", 1)[0].split()
            if not fields:
                continue
            try:
                if len(fields) != 4 or fields[0] not in trials:
                    raise ValueError
                trials[fields[0]].append((float(fields[2]), float(fields[3])))
            except ValueError:
                raise MeasurementError(f"{path}:{number}: cannot read '{line.strip()}'")
    for name, found in trials.items():
        if len(found) != count:
            raise MeasurementError(f"{path}: {len(found)} trials of the {name} comparator, {count} expected")
    return trials


def pick(values, name, path="results"):
    if name not in values:
        raise MeasurementError(f"{path} has no line {name}")
    return values[name]


def complex_column(table, prefix):
    return np.asarray(table[prefix + "_real"]) + 1j * np.asarray(table[prefix + "_imag"])


# Measurements

def resistance(drop, current):
    """Resistance from the voltage across it and the current through it, same sign."""
    if not (math.isfinite(drop) and math.isfinite(current)) or current == 0:
        raise MeasurementError(f"no resistance from {drop} V and {current} A")
    value = drop / current
    if value <= 0:
        raise MeasurementError(f"{drop} V drives {current} A the wrong way")
    return value


def capacitance(frequency, conductance, susceptance):
    """Capacitance from the admittance at one frequency, which must be mostly susceptance."""
    if not frequency > 0:
        raise MeasurementError("the frequency must be positive")
    if not susceptance > 0 or abs(conductance) > 0.05 * susceptance:
        raise MeasurementError(f"admittance {conductance} + j{susceptance} S is not a capacitor's")
    return susceptance / (2 * math.pi * frequency)


def gain_and_unity(frequency, gain):
    """Low-frequency gain magnitude and first frequency where the gain falls through one.

    The lowest point must lie on the flat part (under 1 degree of phase), and the
    crossing is interpolated on log magnitude against log frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    magnitude = np.abs(gain)
    if frequency.ndim != 1 or frequency.shape != magnitude.shape or frequency.size < 3:
        raise MeasurementError("a gain sweep needs matching frequency and gain arrays")
    if not np.all(np.isfinite(magnitude)) or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError("the sweep holds a value that is not finite or a frequency out of order")
    phase = np.degrees(np.angle(gain[0] * np.sign(np.real(gain[0]))))
    if abs(phase) > 1:
        raise MeasurementError(f"the gain turns {phase:.1f} degrees at the lowest frequency, not flat")
    if magnitude[0] <= 1:
        raise MeasurementError("the gain is under one at the lowest frequency")
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise MeasurementError("the gain never falls through one")
    index = below[0]
    low, high = np.log(frequency[index - 1]), np.log(frequency[index])
    share = np.log(magnitude[index - 1]) / (np.log(magnitude[index - 1]) - np.log(magnitude[index]))
    return float(magnitude[0]), float(np.exp(low + share * (high - low)))


def pole_frequency(frequency, gain):
    """Frequency where the gain magnitude has fallen 3 dB below its lowest-frequency value."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(gain, dtype=complex))
    if frequency.ndim != 1 or frequency.shape != magnitude.shape or frequency.size < 2:
        raise MeasurementError("a gain sweep needs matching frequency and gain arrays")
    if not np.all(np.isfinite(magnitude)) or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError("the sweep holds a value that is not finite or a frequency out of order")
    level = magnitude[0] / np.sqrt(2)
    below = np.flatnonzero(magnitude < level)
    if below.size == 0 or below[0] == 0:
        raise MeasurementError("the gain does not fall 3 dB inside the sweep")
    index = below[0]
    share = (np.log(magnitude[index - 1]) - np.log(level)) / (np.log(magnitude[index - 1]) - np.log(magnitude[index]))
    return float(np.exp(np.log(frequency[index - 1]) + share * np.log(frequency[index] / frequency[index - 1])))


def noise_density(frequency, output_noise, gain_frequency, gain, band):
    """Mean input-referred noise density over band, in V/sqrt(Hz).

    output_noise is the output density of .noise and gain the signal gain to the
    same output, on its own frequencies and interpolated on log-log axes. The
    power density is integrated against log frequency, which is exact for 1/f
    noise between points and reads white noise about 0.05% high at 20 points a
    decade.
    """
    frequency = np.asarray(frequency, dtype=float)
    output_noise = np.asarray(output_noise, dtype=float)
    gain_frequency = np.asarray(gain_frequency, dtype=float)
    magnitude = np.abs(np.asarray(gain, dtype=complex))
    low, high = band
    if frequency.shape != output_noise.shape or gain_frequency.shape != magnitude.shape:
        raise MeasurementError("the noise and gain sweeps need matching arrays")
    for axis in (frequency, gain_frequency):
        if axis.size < 2 or np.any(np.diff(axis) <= 0) or axis[0] <= 0:
            raise MeasurementError("a sweep has too few points or a frequency out of order")
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise MeasurementError("the noise sweep does not cover the band")
    if gain_frequency[0] > frequency[0] * (1 + 1e-6) or gain_frequency[-1] < frequency[-1] * (1 - 1e-6):
        raise MeasurementError("the gain sweep does not cover the noise sweep")

    # Refuse negative or missing noise, as a fully-on 5 V switch in the kit would give
    if not np.all(np.isfinite(output_noise)) or np.any(output_noise <= 0):
        raise MeasurementError("the output noise holds a value that is not a positive number")
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude <= 0):
        raise MeasurementError("the gain holds a value that is not a positive number")

    # Refer to the input, take the band's ends by interpolation and integrate
    referred = np.exp(np.interp(np.log(frequency), np.log(gain_frequency), np.log(magnitude)))
    logarithm = np.log((output_noise / referred) ** 2)
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    power = np.exp(np.interp(np.log(grid), np.log(frequency), logarithm))
    weighted = power * grid
    total = np.sum(np.diff(np.log(grid)) * (weighted[1:] + weighted[:-1]) / 2)
    return float(np.sqrt(total / (high - low)))


def trip_point(trials, supply, resolution=RESOLUTION):
    """Trip point at the quantizer input from one comparator's bisection trials.

    trials holds (quantizer input, held level) pairs. Every held level must sit
    at a rail, every 0 must lie below every 1, and the closest 0 and 1 must lie
    within resolution. The trip point is their midpoint.
    """
    if len(trials) < 2:
        raise MeasurementError("too few trials")
    inputs = np.array([trial[0] for trial in trials], dtype=float)
    held = np.array([trial[1] for trial in trials], dtype=float)
    if not np.all(np.isfinite(inputs)) or not np.all(np.isfinite(held)):
        raise MeasurementError("a trial holds a value that is not a number")
    if np.any(np.abs(held - supply / 2) < 0.4 * supply):
        raise MeasurementError("a held decision is not at a rail")
    ones = held > supply / 2
    if ones.all() or not ones.any():
        raise MeasurementError("the trials do not bracket the trip point")
    highest_zero = inputs[~ones].max()
    lowest_one = inputs[ones].min()
    if highest_zero >= lowest_one:
        raise MeasurementError("a decision of 1 lies below a decision of 0")
    if lowest_one - highest_zero > resolution:
        raise MeasurementError(f"the trip point is bracketed to {1e3 * (lowest_one - highest_zero):.3f} mV only")
    return float((highest_zero + lowest_one) / 2)


def decision_delays(time, clock, held, supply, window, events):
    """Longest delay from a listed rise of clk to the last crossing of its held decision, and every delay.

    events holds (rise index, held name, +1 or -1). The held decision must cross
    half supply within window after the rise and end there on the side given.
    """
    rises = decision.crossings(time, clock, supply / 2, 1)
    delays = []
    for index, name, direction in events:
        if index >= rises.size:
            raise MeasurementError(f"no clk rise {index}")
        if name not in held:
            raise MeasurementError(f"no held decision {name}")
        edges = decision.crossings(time, held[name], supply / 2)
        edges = edges[(edges > rises[index]) & (edges < rises[index] + window)]
        if edges.size == 0:
            raise MeasurementError(f"{name} does not change after clk rise {index}")
        if rises[index] + window > time[-1]:
            raise MeasurementError(f"the record ends within {window:.3g} s of clk rise {index}")
        final = np.interp(rises[index] + window, time, held[name]) > supply / 2
        if final != (direction > 0):
            raise MeasurementError(f"{name} does not end {'high' if direction > 0 else 'low'} after clk rise {index}")
        delays.append(float(edges[-1] - rises[index]))
    return max(delays), delays


def time_constant(time, stepped, reference, start):
    """Single-pole time constant of a step response, the reference record taken from it.

    Both records are differences at the quantizer input on their own time axes.
    A(1 - exp(-(t - t0)/tau)) is fitted from start to the end of the records.
    """
    time = [np.asarray(axis, dtype=float) for axis in time]
    values = [np.asarray(stepped, dtype=float), np.asarray(reference, dtype=float)]
    for axis, value in zip(time, values):
        if axis.ndim != 1 or axis.shape != value.shape or axis.size < 8:
            raise MeasurementError("a step record needs matching time and value arrays")
        if not np.all(np.isfinite(value)) or np.any(np.diff(axis) <= 0):
            raise MeasurementError("a step record holds a value that is not finite or a time out of order")
    grid = np.union1d(time[0], time[1])
    grid = grid[(grid >= start) & (grid <= min(time[0][-1], time[1][-1]))]
    if grid.size < 8:
        raise MeasurementError("too few points after the step")
    response = np.interp(grid, time[0], values[0]) - np.interp(grid, time[1], values[1])
    final = response[-1]
    if final == 0:
        raise MeasurementError("the step left no response")
    span = grid[-1] - grid[0]

    def model(instant, amplitude, tau, origin):
        return amplitude * (1 - np.exp(-(instant - origin) / tau))

    try:
        (amplitude, tau, origin), _ = curve_fit(model, grid, response, p0=(final, span / 5, grid[0]))
    except (RuntimeError, ValueError) as error:
        raise MeasurementError(f"no single-pole fit to the step ({error})")
    residual = np.sqrt(np.mean((response - model(grid, amplitude, tau, origin)) ** 2))
    if not 0 < tau < span or residual > 0.01 * abs(amplitude):
        raise MeasurementError(f"the step is not a single pole (tau {tau:.3g} s, residual {residual:.3g} V)")
    return float(tau)


def output_swing(high, low):
    """Differential output an OTA holds both ways, the smaller of the two, from its outputs driven each way."""
    if not (math.isfinite(high) and math.isfinite(low)):
        raise MeasurementError("an output swing is not a number")
    if high <= 0 or low >= 0:
        raise MeasurementError(f"the outputs did not swing both ways ({high:.3f} V and {low:.3f} V)")
    return float(min(high, -low))


def dac_delays(time, clock, currents, supply, falls, settled):
    """Delay from clk falls to half of each element current step.

    currents maps element names to their current records. Each step runs from
    the level settled before the fall to the level settled before the next one,
    and its last crossing of the middle between them is timed.
    """
    clock_falls = decision.crossings(time, clock, supply / 2, -1)
    delays = []
    for index in falls:
        if index + 1 >= clock_falls.size:
            raise MeasurementError(f"no clk fall after fall {index}")
        begin, end = clock_falls[index], clock_falls[index + 1]
        for name, current in currents.items():
            before = np.interp(begin - settled, time, current)
            after = np.interp(end - settled, time, current)
            if before * after >= 0:
                raise MeasurementError(f"{name} does not change direction at clk fall {index}")
            edges = decision.crossings(time, current, (before + after) / 2)
            edges = edges[(edges > begin) & (edges < end - settled)]
            if edges.size == 0:
                raise MeasurementError(f"{name} does not cross half its step after clk fall {index}")
            delays.append(float(edges[-1] - begin))
    return delays


# Block runs

class Blocks:
    """The block decks of one corner and sample, run in one folder."""

    def __init__(self, folder, header, netlist, supply, root=ROOT):
        for path in (header, netlist):
            if not os.path.isfile(path):
                raise MeasurementError(f"no file {path}")
        if not supply > 0:
            raise MeasurementError("the supply must be positive")
        self.folder = folder
        self.supply = supply
        self.root = root
        self.parts = dict(levels(root), header=os.path.abspath(header), netlist=os.path.abspath(netlist))

    def deck(self, name, **values):
        return template(name, self.root).format(**self.parts, **values)

    def path(self, name):
        return os.path.join(self.folder, name)

    def check_operating(self, name):
        """Every OTA output at the operating point near mid-rail, or the small-signal run means nothing."""
        values = read_values(self.path(name), 1)
        for node, (level,) in values.items():
            if abs(level - VCM) > OPERATING_TOLERANCE:
                raise MeasurementError(f"{node} sits at {level:.3f} V at the operating point")

    def network(self):
        """Input, DAC and summer resistors with their switches, integrating capacitors and the reset switch."""
        run_deck("network", self.deck("network", output="resistors.txt", admittance="capacitors.txt",
                                      frequency=f"{CAP_FREQUENCY:.6e}"), self.folder)
        resistors = read_values(self.path("resistors.txt"), 2)
        capacitors = read_values(self.path("capacitors.txt"), 3)

        def ohm(name):
            return resistance(*pick(resistors, name, "resistors.txt"))

        def mean(names):
            return float(np.mean([ohm(name) for name in names]))

        result = {}
        for stage in ("int1", "int2"):
            result[f"{stage}_input_ohm"] = mean([f"{stage}_input_p", f"{stage}_input_n"])
            result[f"{stage}_cap_f"] = float(np.mean([capacitance(*pick(capacitors, f"{stage}_cap_{side}",
                                                                       "capacitors.txt"))
                                                       for side in "pn"]))
        result["int_reset_ohm"] = ohm("reset")
        for element in ("p1", "p2", "n1", "n2"):
            result[f"dac1_{element}_high_ohm"] = ohm(f"element1{element}_high")
            result[f"dac1_{element}_low_ohm"] = ohm(f"element1{element}_low")

        # Take DAC2 and the compensation DAC as the mean of their four elements in both states
        for name, prefix in (("dac2_element_ohm", "element2"), ("compensation_element_ohm", "elementc")):
            result[name] = mean([f"{prefix}{element}_{state}" for element in ("p1", "p2", "n1", "n2")
                                 for state in ("high", "low")])
        result["summer_ohm"] = mean(["summer_p", "summer_n"])
        return result

    def ota(self):
        """Open-loop DC gain and unity-gain frequency of both OTAs with their loads."""
        run_deck("ota", self.deck("ota", output="ota.txt", operating="ota_operating.txt", points=AC_POINTS,
                                  start=AC_START, stop=f"{AC_STOP:.6e}"), self.folder)
        self.check_operating("ota_operating.txt")
        table = waveform.read_table(self.path("ota.txt"),
                                    ["frequency", "ota1_real", "ota1_imag", "ota2_real", "ota2_imag"])
        result = {}
        for stage in ("ota1", "ota2"):
            gain, unity = gain_and_unity(table["frequency"], complex_column(table, stage))
            result[f"{stage}_dc_gain"] = gain
            result[f"{stage}_gbw_hz"] = unity

            # Show how far the crossing lies from the dominant pole's product, which a zero can lift
            product = gain * pole_frequency(table["frequency"], complex_column(table, stage))
            print(f"blocks: {stage} crosses 0 dB at {1e-6 * unity:.1f} MHz, its dominant pole gives "
                  f"{1e-6 * product:.1f} MHz", flush=True)
        return result

    def swing(self):
        """Differential output swing of both OTAs with their loads, each driven to its rails both ways."""
        run_deck("swing", self.deck("swing", output="swing.txt", overdrive=f"{SWING_OVERDRIVE:.6g}",
                                    high_side=f"{VCM + SWING_OVERDRIVE / 2:.6g}",
                                    low_side=f"{VCM - SWING_OVERDRIVE / 2:.6g}"), self.folder)
        values = read_values(self.path("swing.txt"), 2)
        return {f"{stage}_swing_v": output_swing(*pick(values, stage, "swing.txt")) for stage in ("ota1", "ota2")}

    def noise(self):
        """Input-referred noise density of the first integrator in the loop, an estimate from .noise."""
        low, high = NOISE_SWEEP
        run_deck("noise", self.deck("noise", gain="noise_gain.txt", noise="noise.txt",
                                    operating="noise_operating.txt", points=AC_POINTS,
                                    start=f"{low:.6e}", stop=f"{high:.6e}"), self.folder)
        self.check_operating("noise_operating.txt")
        gain = waveform.read_table(self.path("noise_gain.txt"), ["frequency", "gain_real", "gain_imag"])
        noise = waveform.read_table(self.path("noise.txt"), ["frequency", "onoise_spectrum"])
        density = noise_density(noise["frequency"], noise["onoise_spectrum"], gain["frequency"],
                                complex_column(gain, "gain"), NOISE_BAND)
        return {"input_noise_v_per_rthz": density}

    def quantizer(self):
        """Trip points, decision delay at 5 mV and the time constant of the quantizer input."""
        half = PERIOD / 2
        timing = {"sample": LEAD - SAMPLE, "read": LEAD + DECIDED, "change": LEAD + CHANGE,
                  "step_at": LEAD + half + STEP_AFTER_FALL, "step_finish": LEAD + PERIOD - EDGE,
                  "delay_finish": LEAD + 5 * PERIOD + half - READ + EDGE}
        timing["trial_finish"] = timing["read"] + EDGE
        timing["changed"] = timing["change"] + EDGE
        for index in (2, 3, 4, 5):
            timing[f"change{index}"] = timing["change"] + (index - 1) * PERIOD
            timing[f"changed{index}"] = timing[f"change{index}"] + EDGE
        timing["stepped"] = timing["step_at"] + EDGE
        text = self.deck("quantizer", period=f"{PERIOD:.6e}", lead=f"{LEAD:.6e}", half_high=f"{half - EDGE:.6e}",
                         threshold=f"{THRESHOLD:.9f}", span=TRIP_SPAN, halvings=HALVINGS, overdrive=OVERDRIVE,
                         inside=INSIDE, step_from=STEP_FROM, step_to=STEP_TO, time_step=TIME_STEP,
                         trials="trials.txt", delay="delay.txt", stepped_record="stepped.txt",
                         reference_record="reference.txt",
                         **{name: f"{value:.6e}" for name, value in timing.items()})
        run_deck("quantizer", text, self.folder)

        # Find the trip points from the bisection trials
        trials = read_trials(self.path("trials.txt"), ("upper", "lower"), HALVINGS)
        result = {f"{name}_trip_v": trip_point(found, self.supply) for name, found in trials.items()}

        # Time the decisions at 5 mV, upper rising and falling, then lower falling and rising
        # Rise 3 only takes the jump between the trip points.
        events = [(1, "upper_held", 1, "upper"), (2, "upper_held", -1, "upper"),
                  (4, "lower_held", -1, "lower"), (5, "lower_held", 1, "lower")]
        table = waveform.read_table(self.path("delay.txt"),
                                    ["time", "clk", "upper_held", "lower_held", "xquant.qp", "xquant.qn"])
        time = table["time"]
        rises = decision.crossings(time, table["clk"], self.supply / 2, 1)
        level = table["xquant.qp"] - table["xquant.qn"]
        for index, _, direction, name in events:
            overdrive = np.interp(rises[index] - SAMPLE, time, level) - result[f"{name}_trip_v"]
            if abs(abs(overdrive) - OVERDRIVE) > OVERDRIVE_TOLERANCE or np.sign(overdrive) != direction:
                raise MeasurementError(f"clk rise {index} came {1e3 * overdrive:.2f} mV from the {name} trip point")
        held = {name: table[name] for name in ("upper_held", "lower_held")}
        worst, delays = decision_delays(time, table["clk"], held, self.supply, PERIOD / 2 - READ,
                                        [event[:3] for event in events])
        print("blocks: decision delays " + ", ".join(f"{1e9 * delay:.4f}" for delay in delays) + " ns", flush=True)
        result["decision_delay_s"] = worst

        # Fit the time constant to the step less the reference
        records = [waveform.read_table(self.path(name), ["time", "xquant.qp", "xquant.qn"])
                   for name in ("stepped.txt", "reference.txt")]
        differences = [record["xquant.qp"] - record["xquant.qn"] for record in records]
        result["quantizer_tau_s"] = time_constant([record["time"] for record in records], *differences,
                                                  start=timing["step_at"] + EDGE / 2 + FIT_AFTER)
        return result

    def dac_delay(self):
        """Delay from the fall of clk to half of each DAC1 element's current step."""
        half = PERIOD / 2
        points = [(0, DAC_CODES[0] * TEST_LEVEL)]
        for index, code in enumerate(DAC_CODES[1:]):
            change = LEAD + index * PERIOD + CHANGE
            points += [(change, DAC_CODES[index] * TEST_LEVEL), (change + EDGE, code * TEST_LEVEL)]
        finish = LEAD + (len(DAC_CODES) - 1) * PERIOD + half + 2 * EDGE
        points.append((finish, DAC_CODES[-1] * TEST_LEVEL))
        text = self.deck("dac_delay", period=f"{PERIOD:.6e}", lead=f"{LEAD:.6e}", half_high=f"{half - EDGE:.6e}",
                         positive=pwl([(time, VCM + level / 2) for time, level in points]),
                         negative=pwl([(time, VCM - level / 2) for time, level in points]),
                         time_step=TIME_STEP, finish=f"{finish:.6e}", output="dac_delay.txt")
        run_deck("dac_delay", text, self.folder)
        names = ["current_p1", "current_p2", "current_n1", "current_n2"]
        table = waveform.read_table(self.path("dac_delay.txt"), ["time", "clk"] + names)
        delays = dac_delays(table["time"], table["clk"], {name: table[name] for name in names}, self.supply,
                            DAC_FALLS, SETTLED)
        print(f"blocks: DAC1 element delays {1e9 * min(delays):.4f} to {1e9 * max(delays):.4f} ns", flush=True)
        return {"dac_delay_s": float(np.mean(delays))}


def report_value(name, value):
    if name == "input_noise_v_per_rthz":
        print("blocks: the input noise is an estimate from .noise, because ngspice has no periodic noise analysis",
              flush=True)
    print(f"{name} = {value:.9g}", flush=True)


def measure(folder, header, netlist, supply, root=ROOT, report=None):
    """Run every block deck in folder and return the model parameters.

    header and netlist are the files that signoff gives a command bench, supply
    the corner's VDD. report, if given, is called with each name and value as it
    is found. Any failed run or measurement raises MeasurementError.
    """
    blocks = Blocks(folder, header, netlist, supply, root)
    values = {"clock_hz": 1 / PERIOD, "vrefp_v": VREFP, "vrefn_v": VREFN, "vcm_v": VCM}
    for name, value in values.items():
        if report:
            report(name, value)
    for run in (blocks.network, blocks.ota, blocks.swing, blocks.noise, blocks.quantizer, blocks.dac_delay):
        for name, value in run().items():
            values[name] = value
            if report:
                report(name, value)
    missing = [name for name in parameters.NAMES if name not in values]
    if missing:
        raise MeasurementError(f"no value for {missing}")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the block decks of one corner and write the model parameters.")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder, which receives parameters.txt (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing or not arguments.out:
        print(f"blocks: no {', '.join(missing) or 'run folder'} (run under signoff, or set them)", file=sys.stderr)
        return 2
    folder = os.path.abspath(arguments.out)
    os.makedirs(folder, exist_ok=True)
    try:
        values = measure(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                         float(os.environ["SIGNOFF_VDD"]), report=report_value)
        path = os.path.join(folder, "parameters.txt")
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed corner")
        seed = os.environ.get("SIGNOFF_SEED") or "none"
        parameters.write(path, values, title=f"model parameters from the block runs, corner {corner}, seed {seed}")
    except (MeasurementError, parameters.ParameterError, ValueError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"blocks: wrote {path}, ngspice took {used.ru_utime + used.ru_stime:.1f} CPU seconds", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
