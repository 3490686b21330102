"""Supply rejection: relative supply ripple over relative emitter-current ripple."""

import os

import numpy as np

from . import MeasureError, run, tone_amplitude, uniform_grid
from .wrdata import increasing, read

TONES = (1e6, 3e6, 10e6, 30e6, 100e6)
# benches/psrr.sp plays the tones one after another in this order, from the record's first
# point, each for SETTLING_PERIODS + PERIODS whole periods.
SEQUENCE = (100e6, 30e6, 10e6, 3e6, 1e6)
PERIODS = 2
SETTLING_PERIODS = 1
POINTS_PER_PERIOD = 256
MIN_WINDOW_POINTS = 100
RECORD = "psrr.txt"


def tone_start(frequency):
    """Time from the first tone's start to this tone's start."""
    if frequency not in SEQUENCE:
        raise MeasureError(f"no tone at {frequency / 1e6:g} MHz in the sequence")
    before = SEQUENCE[:SEQUENCE.index(frequency)]
    return sum((SETTLING_PERIODS + PERIODS) / tone for tone in before)


def window(time, frequency, path="record"):
    """Start of the tone's measurement window, its last PERIODS periods, in record time.

    The record's first point is the first tone's start, so each tone's window follows
    from the sequence.
    """
    period = 1 / frequency
    start = time[0] + tone_start(frequency) + SETTLING_PERIODS * period
    end = start + PERIODS * period
    # Slack of 1e-3 period covers the digits of the wrdata time column.
    length = time[-1] - time[0]
    if time[-1] < end - 1e-3 * period:
        raise MeasureError(
            f"{path}: record of {length * 1e9:.4g} ns ends before the window of the "
            f"{frequency / 1e6:g} MHz tone, {(end - time[0]) * 1e9:.4g} ns needed from the first "
            f"tone's start ({SETTLING_PERIODS} period to settle and {PERIODS} to measure at "
            f"each tone, in the order {', '.join(f'{tone / 1e6:g}' for tone in SEQUENCE)} MHz)")
    inside = int(np.count_nonzero((time >= start - 1e-6 * period) & (time <= end + 1e-6 * period)))
    if inside < MIN_WINDOW_POINTS:
        raise MeasureError(
            f"{path}: {inside} points in the {PERIODS} periods measured at "
            f"{frequency / 1e6:g} MHz, at least {MIN_WINDOW_POINTS} needed")
    return start


def detrend(grid, samples, frequency):
    """Remove mean and slope, fitted together with the tone.

    A straight line fitted alone over two periods takes up to 15 % of a sine into
    its slope, depending on the phase, so we fit line and tone at once and take
    away only the line.
    """
    offset = grid - grid[0]
    phase = 2 * np.pi * frequency * offset
    basis = np.column_stack([np.ones_like(grid), offset, np.cos(phase), np.sin(phase)])
    coefficients = np.linalg.lstsq(basis, samples, rcond=None)[0]
    return samples - basis[:, :2] @ coefficients[:2]


def ratio_db(time, vdd, current, frequency, path="record"):
    """20 log10 of (dV/V)/(dI/I) of one tone, over its window of the sequence."""
    start = window(time, frequency, path)
    grid = uniform_grid(start, frequency, PERIODS, POINTS_PER_PERIOD)
    supply = np.interp(grid, time, vdd)
    emitter = np.interp(grid, time, current)
    supply_mean = abs(supply.mean())
    emitter_mean = abs(emitter.mean())
    supply_ripple = tone_amplitude(grid, detrend(grid, supply, frequency), frequency)
    emitter_ripple = tone_amplitude(grid, detrend(grid, emitter, frequency), frequency)

    if min(supply_mean, emitter_mean, supply_ripple, emitter_ripple) <= 0:
        raise MeasureError(f"{path}: zero mean or zero ripple at {frequency / 1e6:g} MHz, "
                           f"the ratio is undefined")
    return 20 * np.log10((supply_ripple / supply_mean) / (emitter_ripple / emitter_mean))


def read_record(folder):
    """Time, supply and emitter current of the one record of the sequence."""
    path = os.path.join(folder, RECORD)
    data = read(path, ("vdd", "ie"), scale="time")
    time = increasing(data["time"], path, strict=False)
    if np.iscomplexobj(data["vdd"]) or np.iscomplexobj(data["ie"]):
        raise MeasureError(f"{path}: a transient record must hold real vectors")
    return path, time, data["vdd"], data["ie"]


def figures(folder):
    path, time, vdd, current = read_record(folder)
    # In the order of the record, so a short record names the first tone that it cuts.
    ratios = {frequency: ratio_db(time, vdd, current, frequency, path) for frequency in SEQUENCE}
    details = [f"tone {frequency / 1e6:g} MHz: {ratios[frequency]:.2f} dB" for frequency in TONES]
    return {"min_db": min(ratios.values())}, details


if __name__ == "__main__":
    raise SystemExit(run(figures))
