"""Supply rejection: relative supply ripple over relative emitter-current ripple."""

import os

import numpy as np

from . import MeasureError, last_periods, run, tone_amplitude, uniform_grid
from .wrdata import increasing, read

TONES = (1e6, 3e6, 10e6, 30e6, 100e6)
PERIODS = 2
SETTLING_PERIODS = 1
POINTS_PER_PERIOD = 256
MIN_WINDOW_POINTS = 100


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
    """20 log10 of (dV/V)/(dI/I) over the last two periods of one record."""
    # The length counts from the record's first point, which the deck puts at the tone's
    # start. Slack of 1e-3 period covers the nine digits of the wrdata time column.
    needed = SETTLING_PERIODS + PERIODS
    length = time[-1] - time[0]
    if length * frequency < needed - 1e-3:
        raise MeasureError(
            f"{path}: record of {length * 1e9:.4g} ns holds {length * frequency:.3g} periods "
            f"at {frequency / 1e6:g} MHz, {needed} needed ({needed / frequency * 1e9:.4g} ns), "
            f"{SETTLING_PERIODS} to settle and {PERIODS} to measure")

    start, inside = last_periods(time, frequency, PERIODS, path)
    if inside < MIN_WINDOW_POINTS:
        raise MeasureError(
            f"{path}: {inside} points in the last {PERIODS} periods, "
            f"at least {MIN_WINDOW_POINTS} needed")

    grid = uniform_grid(start, frequency, PERIODS, POINTS_PER_PERIOD)
    supply = np.interp(grid, time, vdd)
    emitter = np.interp(grid, time, current)
    supply_mean = abs(supply.mean())
    emitter_mean = abs(emitter.mean())
    supply_ripple = tone_amplitude(grid, detrend(grid, supply, frequency), frequency)
    emitter_ripple = tone_amplitude(grid, detrend(grid, emitter, frequency), frequency)

    if min(supply_mean, emitter_mean, supply_ripple, emitter_ripple) <= 0:
        raise MeasureError(f"{path}: zero mean or zero ripple, the ratio is undefined")
    return 20 * np.log10((supply_ripple / supply_mean) / (emitter_ripple / emitter_mean))


def figures(folder):
    details = []
    ratios = []
    for frequency in TONES:
        path = os.path.join(folder, f"psrr_f{frequency:.0f}.txt")
        data = read(path, ("vdd", "ie"), scale="time")
        time = increasing(data["time"], path, strict=False)
        if np.iscomplexobj(data["vdd"]) or np.iscomplexobj(data["ie"]):
            raise MeasureError(f"{path}: a transient record must hold real vectors")
        ratio = ratio_db(time, data["vdd"], data["ie"], frequency, path)
        details.append(f"tone {frequency / 1e6:g} MHz: {ratio:.2f} dB")
        ratios.append(ratio)
    return {"min_db": min(ratios)}, details


if __name__ == "__main__":
    raise SystemExit(run(figures))
