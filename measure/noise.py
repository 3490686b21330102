"""Noise figure of both band states from the input-referred noise of .noise."""

import os

import numpy as np

from . import BANDS, SUPPLY_LEADS, MeasureError, band_points, run
from .wrdata import increasing, read

STATES = ("low", "high")
BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_RESISTANCE = 50.0


def noise_factor(inoise, resistance=SOURCE_RESISTANCE, temperature=T0):
    """Noise factor from the equivalent input noise voltage density (V/sqrt(Hz)).

    The source resistor must be the only noise of the source and be held at the
    given temperature, which is T0 for a noise figure by its definition.
    """
    return np.asarray(inoise) ** 2 / (4 * BOLTZMANN * temperature * resistance)


def noise_figure_db(inoise, resistance=SOURCE_RESISTANCE, temperature=T0):
    factor = noise_factor(inoise, resistance, temperature)
    if np.any(factor <= 0):
        raise MeasureError("input noise of zero gives no noise figure")
    return 10 * np.log10(factor)


def band_noise_figure(path, state):
    """Highest noise figure (dB) of one state's file in its own band, and its frequency."""
    data = read(path, ("inoise_spectrum",), scale="frequency")
    frequency = increasing(data["frequency"], path)
    inoise = data["inoise_spectrum"]
    if np.iscomplexobj(inoise):
        raise MeasureError(f"{path}: inoise_spectrum should be a real density")

    band = band_points(frequency, state, path)
    figure = noise_figure_db(inoise[band])
    worst = int(np.argmax(figure))
    return figure[worst], frequency[band][worst]


def figures(folder, leads=SUPPLY_LEADS):
    details = []
    worst = []
    for lead in leads:
        for state in STATES:
            path = os.path.join(folder, f"noise_{state}_{lead}.txt")
            figure, frequency = band_noise_figure(path, state)
            low, high = BANDS[state]
            details.append(
                f"lead {lead}H, band {state} ({low / 1e9:g} to {high / 1e9:g} GHz): "
                f"NF {figure:.3f} dB max at {frequency / 1e9:.4g} GHz")
            worst.append(figure)
    return {"nf_max_db": max(worst)}, details


if __name__ == "__main__":
    raise SystemExit(run(figures))
