"""S-parameter figures of both band states: gain, input match, stability, flatness, gain peak."""

import os

import numpy as np

from . import BANDS, SUPPLY_LEADS, MeasureError, band_mask, band_points, run
from .wrdata import FormatError, increasing, read

STATES = ("low", "high")
VECTORS = ("s11", "s21", "s12", "s22")
STABILITY_SPAN = (0.1e9, 20e9)
PEAK_SPAN = (3.0e9, 4.2e9)
PEAK_STEP = 10e6


def db20(values):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(values))


def determinant(s11, s21, s12, s22):
    return s11 * s22 - s12 * s21


def rollett_k(s11, s21, s12, s22):
    """Rollett stability factor K; infinite where the two-port is unilateral."""
    s11, s21, s12, s22 = (np.asarray(value) for value in (s11, s21, s12, s22))
    delta = determinant(s11, s21, s12, s22)
    numerator = 1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2
    with np.errstate(divide="ignore", invalid="ignore"):
        return numerator / (2 * abs(s12 * s21))


def b1(s11, s21, s12, s22):
    delta = determinant(s11, s21, s12, s22)
    return 1 + abs(s11) ** 2 - abs(s22) ** 2 - abs(delta) ** 2


def peak_frequency(frequency, s21, path):
    """Frequency of the largest |S21| from 3.0 to 4.2 GHz, refined by a parabola in dB."""
    low, high = PEAK_SPAN
    inside = np.flatnonzero(band_mask(frequency, low, high))
    window = frequency[inside]

    edges = np.concatenate([[low], window, [high]])
    gaps = np.diff(edges)
    widest = int(np.argmax(gaps))
    if gaps[widest] > PEAK_STEP * (1 + 1e-6):
        raise MeasureError(
            f"{path}: {gaps[widest] / 1e6:.4g} MHz from {edges[widest] / 1e9:g} to "
            f"{edges[widest + 1] / 1e9:g} GHz without a point, the S21 peak needs "
            f"{PEAK_STEP / 1e6:g} MHz steps or finer from {low / 1e9:g} to {high / 1e9:g} GHz")

    gain = db20(s21[inside])
    top = int(np.argmax(gain))
    if top in (0, window.size - 1):
        end = "first" if top == 0 else "last"
        raise MeasureError(
            f"{path}: S21 is largest at {window[top] / 1e9:g} GHz, the {end} point from "
            f"{low / 1e9:g} to {high / 1e9:g} GHz, so it rises beyond and has no peak inside")

    # Offsets in GHz keep the fit well conditioned.
    offset = (window[top - 1:top + 2] - window[top]) / 1e9
    points = gain[top - 1:top + 2]
    if not np.all(np.isfinite(points)):
        raise MeasureError(
            f"{path}: S21 is zero beside its largest point at {window[top] / 1e9:g} GHz")
    curvature, slope, _ = np.polyfit(offset, points, 2)
    return window[top] - 1e9 * slope / (2 * curvature)


def load(path):
    data = read(path, VECTORS, scale="frequency")
    for name in VECTORS:
        if not np.iscomplexobj(data[name]):
            raise FormatError(f"{path}: {name} is real, expected real and imaginary columns")
    increasing(data["frequency"], path)
    return data


def state_figures(data, state, path):
    frequency = data["frequency"]
    s11, s21, s12, s22 = (data[name] for name in VECTORS)

    low, high = STABILITY_SPAN
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasureError(
            f"{path}: sweep runs from {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz, "
            f"it must cover {low / 1e9:g} to {high / 1e9:g} GHz")
    span = band_mask(frequency, low, high)
    band = band_points(frequency, state, path)

    gain = db20(s21[band])
    match = db20(s11[band])
    output_match = db20(s22[band])
    isolation = db20(s12[band])
    stability = rollett_k(s11[span], s21[span], s12[span], s22[span])
    if not np.all(np.isfinite(stability)):
        raise MeasureError(f"{path}: S12 S21 is zero somewhere, so K has no finite value there")
    peak = peak_frequency(frequency, s21, path)
    return {
        "s21_min_db": gain.min(),
        "s11_max_db": match.max(),
        "s22_max_db": output_match.max(),
        "s12_max_db": isolation.max(),
        "k_min": stability.min(),
        "b1_min": b1(s11[span], s21[span], s12[span], s22[span]).min(),
        "flat_db": gain.max() - gain.min(),
        "peak_ghz": peak / 1e9,
    }


def farthest_peak(peaks, state):
    """The peak farthest from its band's centre, so a peak row judges the worst lead."""
    centre = sum(BANDS[state]) / 2
    return max(peaks, key=lambda peak: abs(peak * 1e9 - centre))


def figures(folder, leads=SUPPLY_LEADS):
    per_case = {}
    for lead in leads:
        for state in STATES:
            path = os.path.join(folder, f"sp_{state}_{lead}.txt")
            per_case[lead, state] = state_figures(load(path), state, path)

    worst = {
        "s21_min_db": min,
        "s11_max_db": max,
        "s22_max_db": max,
        "s12_max_db": max,
        "k_min": min,
        "b1_min": min,
        "flat_db": max,
    }
    values = {name: pick(case[name] for case in per_case.values()) for name, pick in worst.items()}
    for state in STATES:
        peaks = [per_case[lead, state]["peak_ghz"] for lead in leads]
        values[f"peak_{state}_ghz"] = farthest_peak(peaks, state)

    details = []
    for (lead, state), summary in per_case.items():
        low, high = BANDS[state]
        details.append(
            f"lead {lead}H, band {state} ({low / 1e9:g} to {high / 1e9:g} GHz): "
            f"S21 {summary['s21_min_db']:.2f} dB min, S11 {summary['s11_max_db']:.2f} dB max, "
            f"S22 {summary['s22_max_db']:.2f} dB max, S12 {summary['s12_max_db']:.2f} dB max, "
            f"K {summary['k_min']:.3f} min, B1 {summary['b1_min']:.3f} min, "
            f"ripple {summary['flat_db']:.2f} dB, "
            f"S21 peak at {summary['peak_ghz']:.3f} GHz")
    return values, details


if __name__ == "__main__":
    raise SystemExit(run(figures))
