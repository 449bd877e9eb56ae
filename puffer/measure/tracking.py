"""DC tracking figures"""

import argparse
import os
import sys

import numpy as np

from . import spectrum, waveform

PERIOD = 1 / 64e6
FIRST_CLOCK = 8
SEGMENT_CLOCKS = 288
SETTLE_CLOCKS = 32
MEAN_CLOCKS = 256
LEVELS = (-0.5, 0.0, 0.5)
SAMPLE_PHASE = 0.9


def segment_means(codes_by_clock):
    """Mean code of each segment over 256 clocks after 32 settling clocks."""
    needed = len(LEVELS) * SEGMENT_CLOCKS
    if len(codes_by_clock) < needed:
        raise spectrum.MeasurementError(f"{len(codes_by_clock)} clocks recorded, {needed} needed")
    means = []
    for index in range(len(LEVELS)):
        start = index * SEGMENT_CLOCKS + SETTLE_CLOCKS
        means.append(float(np.mean(codes_by_clock[start:start + MEAN_CLOCKS])))
    return means


def error_pct(means, levels=LEVELS):
    """Largest distance of a mean from its input level, in % of full scale."""
    if len(means) != len(levels):
        raise spectrum.MeasurementError("one mean is needed for each level")
    return 100 * max(abs(mean - level) for mean, level in zip(means, levels))


def read_swing(path):
    """Read 'supply V' and 'node lowest highest' lines."""
    if not os.path.isfile(path):
        raise spectrum.MeasurementError(f"no swing file {path}")
    supply = None
    extremes = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            try:
                if len(fields) == 2 and fields[0] == "supply":
                    supply = float(fields[1])
                elif len(fields) == 3:
                    extremes[fields[0]] = (float(fields[1]), float(fields[2]))
                elif fields:
                    raise ValueError
            except ValueError:
                raise spectrum.MeasurementError(f"{path}:{number}: cannot read '{line.strip()}'")
    if supply is None or not extremes:
        raise spectrum.MeasurementError(f"{path} lacks the supply or the node extremes")
    return supply, extremes


def headroom_mv(supply, extremes):
    """Least distance of any node from either rail, in mV."""
    return 1e3 * min(min(lowest, supply - highest) for lowest, highest in extremes.values())


def figures(folder, level=0.5):
    supply, extremes = read_swing(os.path.join(folder, "swing.txt"))
    table = waveform.read_table(os.path.join(folder, "track.txt"), ["time", "upper", "lower"])
    count = len(LEVELS) * SEGMENT_CLOCKS
    instants = waveform.clock_instants(PERIOD, FIRST_CLOCK, count, SAMPLE_PHASE)
    codes = waveform.thermometer_codes(waveform.sample(table["time"], table["upper"], instants),
                                       waveform.sample(table["time"], table["lower"], instants),
                                       supply)
    means = segment_means(codes)
    result = {f"mean_{name}": mean for name, mean in zip(("low", "zero", "high"), means)}
    result["error_pct"] = error_pct(means, (-level, 0.0, level))
    result["headroom_mv"] = headroom_mv(supply, extremes)
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--level", type=float, default=0.5,
                        help="outer input levels of the deck, in full scale")
    arguments = parser.parse_args()
    if not arguments.folder:
        sys.exit("tracking: no run folder (argument or SIGNOFF_DIR)")
    if not 0 < arguments.level < 1:
        sys.exit(f"tracking: level {arguments.level} is outside 0 to 1")
    print(f"tracking: reading {arguments.folder} for levels of +-{arguments.level} FS", file=sys.stderr)
    for name, value in figures(arguments.folder, arguments.level).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
