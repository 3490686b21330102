"""Transient gain of the two amplifier copies at their band centres."""

import math
import os

import numpy as np

from . import MeasureError, last_periods, run, tone_amplitude, uniform_grid
from .wrdata import increasing, read

TONES = {"low": 3.5e9, "high": 3.7e9}
WINDOW = 2e-9
POINTS_PER_PERIOD = 256
MIN_POINTS_PER_PERIOD = 20


def gain_db(time, emf, out, frequency, path="record"):
    """20 log10(2 |OUT| / |EMF|) over the last whole periods within the window."""
    # 2 ns holds exactly 7 periods at 3.5 GHz; the margin keeps rounding from losing one.
    periods = math.floor(WINDOW * frequency + 1e-6)
    if periods < 1:
        raise MeasureError(f"{path}: the window holds no whole period at {frequency / 1e9:g} GHz")
    start, inside = last_periods(time, frequency, periods, path)
    if inside < MIN_POINTS_PER_PERIOD * periods:
        raise MeasureError(
            f"{path}: {inside / periods:.1f} time points a period at {frequency / 1e9:g} GHz, "
            f"at least {MIN_POINTS_PER_PERIOD} needed")

    grid = uniform_grid(start, frequency, periods, POINTS_PER_PERIOD)
    source = tone_amplitude(grid, np.interp(grid, time, emf), frequency)
    output = tone_amplitude(grid, np.interp(grid, time, out), frequency)
    if source <= 0 or output <= 0:
        raise MeasureError(f"{path}: no tone at {frequency / 1e9:g} GHz, the gain is undefined")
    return 20 * np.log10(2 * output / source)


def figures(folder):
    path = os.path.join(folder, "tran.txt")
    names = [f"{kind}_{copy}" for copy in TONES for kind in ("emf", "out")]
    data = read(path, names, scale="time")
    time = increasing(data["time"], path, strict=False)
    if any(np.iscomplexobj(data[name]) for name in names):
        raise MeasureError(f"{path}: a transient record must hold real vectors")

    details = []
    gains = []
    for copy, frequency in TONES.items():
        gain = gain_db(time, data[f"emf_{copy}"], data[f"out_{copy}"], frequency, path)
        details.append(f"copy {copy} at {frequency / 1e9:g} GHz: {gain:.3f} dB")
        gains.append(gain)
    return {"gain_db": min(gains)}, details


if __name__ == "__main__":
    raise SystemExit(run(figures))
