"""Post-processing of the sign-off benches: each module reads wrdata files and prints figures."""

import math
import os
import sys

import numpy as np

BANDS = {"low": (3.4e9, 3.6e9), "high": (3.6e9, 3.8e9)}

# supply lead inductances of the small-signal benches, as the decks name their files
SUPPLY_LEADS = ("0.03n", "0.1n", "0.3n", "1n")
MIN_BAND_POINTS = 5


class MeasureError(Exception):
    """Input that is missing or garbled, or a figure that cannot be computed."""


def band_mask(frequency, low, high):
    # Ends are kept even when the sweep lands a few hertz off them.
    slack = 1e-9 * high
    return (frequency >= low - slack) & (frequency <= high + slack)


def band_points(frequency, state, path):
    low, high = BANDS[state]
    mask = band_mask(frequency, low, high)
    count = int(np.count_nonzero(mask))
    if count < MIN_BAND_POINTS:
        raise MeasureError(
            f"{path}: {count} points from {low / 1e9:g} to {high / 1e9:g} GHz, "
            f"at least {MIN_BAND_POINTS} needed")
    return mask


def folder(argv):
    if len(argv) > 1:
        raise MeasureError("usage: python3 -m measure.NAME [FOLDER]")
    path = argv[0] if argv else os.environ.get("SIGNOFF_DIR", "")
    if not path:
        raise MeasureError("no folder given and SIGNOFF_DIR is not set")
    if not os.path.isdir(path):
        raise MeasureError(f"{path}: not a folder")
    return path


def run(figures, argv=None):
    """Print the figures of one folder as 'name = number' lines; return the exit status."""
    argv = sys.argv[1:] if argv is None else argv
    try:
        values, details = figures(folder(argv))
        for name, value in values.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite ({value})")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for line in details:
        print(line)
    for name, value in values.items():
        print(f"{name} = {float(value)!r}")
    return 0


def last_periods(time, frequency, periods, path):
    """Start of the last whole periods of a record, and the record points inside them."""
    period = 1 / frequency
    start = time[-1] - periods * period
    if start < time[0] - 1e-6 * period:
        raise MeasureError(
            f"{path}: record of {(time[-1] - time[0]) * 1e9:.4g} ns is shorter than "
            f"{periods} periods at {frequency / 1e6:g} MHz")
    inside = int(np.count_nonzero(time >= start - 1e-6 * period))
    return start, inside


def uniform_grid(start, frequency, periods, points_per_period):
    # The end point is left out so the grid holds whole periods for the Fourier sum.
    count = periods * points_per_period
    return start + np.arange(count) / (points_per_period * frequency)


def tone_amplitude(grid, samples, frequency):
    """Amplitude of the tone at frequency in samples on a uniform whole-period grid."""
    phase = 2 * np.pi * frequency * (grid - grid[0])
    return 2 * abs(np.mean(samples * np.exp(-1j * phase)))
