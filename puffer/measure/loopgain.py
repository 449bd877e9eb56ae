"""Phase margin from a loop-gain sweep."""

import math
import os
import sys
from pathlib import Path

import numpy as np

# Figures and the stem of the files that give each, one file for each state of the integrators
FIGURES = {
    "phase_margin_deg": "loopgain_differential",
    "cmfb_phase_margin_deg": "loopgain_common",
}
STATES = ("running", "reset")


def read_sweep(path):
    """Read frequency, real and imaginary loop gain written by ngspice wrdata."""
    path = Path(path)
    rows = []
    with path.open() as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty")
    if not _is_number(lines[0][0]):
        lines = lines[1:]
    for number, fields in enumerate(lines, start=2):
        if len(fields) != 3:
            raise ValueError(f"{path}: line {number} has {len(fields)} columns, not 3")
        rows.append([float(field) for field in fields])
    data = np.array(rows)
    if len(data) < 2 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: fewer than two points or a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: frequencies do not increase")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def phase_margin(frequency, loop_gain):
    """Return the least phase margin (degrees) over every downward unity crossing.

    The loop gain is the return ratio, positive at mid-band for negative feedback,
    so the margin is 180 degrees plus its phase where its magnitude falls through one.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    magnitude = np.log(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))

    # Anchor the phase where the loop gain peaks, which must be negative feedback
    peak = int(np.argmax(magnitude))
    phase -= 360.0 * np.round(phase[peak] / 360.0)
    if abs(phase[peak]) > 90.0:
        raise ValueError(f"loop gain has phase {phase[peak]:.0f} degrees at its peak, not negative feedback")
    margins = []
    for index in range(len(frequency) - 1):
        if magnitude[index] >= 0 > magnitude[index + 1]:
            share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
            crossing = phase[index] + share * (phase[index + 1] - phase[index])
            margins.append(180.0 + crossing)
    if not margins:
        raise ValueError("the loop gain never falls through unity")
    return min(margins)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def state_margins(folder, stem):
    """Return the phase margin of each state's sweep, keyed by state."""
    margins = {}
    for state in STATES:
        name = f"{stem}_{state}.txt"
        frequency, loop_gain = read_sweep(Path(folder) / name)
        margin = phase_margin(frequency, loop_gain)
        if not math.isfinite(margin):
            raise ValueError(f"{name}: margin is not finite")
        margins[state] = margin
    return margins


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading loop gains in {folder}", file=sys.stderr)
    for figure, stem in FIGURES.items():
        margins = state_margins(folder, stem)

        # Print each state, then the worse of the two as the figure
        for state, margin in margins.items():
            print(f"{figure.replace('_deg', f'_{state}_deg')} = {margin:.2f}")
        print(f"{figure} = {min(margins.values()):.2f}")


if __name__ == "__main__":
    main()
