#!/usr/bin/env python3
"""Datasheet plots of the extracted core: S-parameters, noise figure and supply rejection."""

import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import BANDS, MeasureError, band_points  # noqa: E402
from measure import tone_amplitude, uniform_grid  # noqa: E402
from measure import noise, psrr, sparam  # noqa: E402
from measure.wrdata import increasing, read  # noqa: E402

GENERATOR = "characterise/plots.py"
CONFIG = "signoff/lna.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
BENCHES = ("sparam", "noise", "psrr")
STATES = ("low", "high")

SPARAM_SPAN = (3.0e9, 4.2e9)
# curves at the bond-wire inductance; make supply-sweep plots the peaks against it
PLOT_LEAD = "1n"
BAND_EDGES = (3.4e9, 3.6e9, 3.8e9)
S21_MIN_DB = 13.0
S11_MAX_DB = -8.0
NF_MAX_DB = 3.0
NF_MAX_HOT_DB = 3.5
PSRR_MIN_DB = 30.0
STEADY_TOLERANCE = 0.1

DPI = 100
CORNER_COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
PARAMETER_COLOURS = {"s21": "tab:blue", "s11": "tab:red", "s22": "tab:green"}
STATE_STYLES = {"low": "-", "high": "--"}


class PlotError(Exception):
    pass


# Simulation

def corner_table(config=CONFIG):
    """Supply and temperature of every corner of a configuration and its includes."""
    corners = {}
    pending = [ROOT / config]
    while pending:
        path = pending.pop()
        try:
            with open(path, "rb") as handle:
                table = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise PlotError(f"{path}: cannot be read ({error})") from None
        included = table.get("include", [])
        pending += [ROOT / name for name in ([included] if isinstance(included, str) else included)]
        for corner in table.get("corner", []):
            try:
                corners[corner["name"]] = (float(corner["vdd"]), float(corner["temp"]))
            except (KeyError, TypeError, ValueError):
                raise PlotError(f"{path}: corner {corner.get('name', '?')} lacks a numeric "
                                "vdd or temp") from None
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise PlotError(f"{config}: no corner {', '.join(missing)}")
    return {name: corners[name] for name in CORNERS}


def run_folder(run_dir, bench, corner, temp):
    """Folder of one bench at one corner's own supply and temperature.

    signoff sim names that run after the corner alone, or, where every row of the
    bench sweeps the temperature (psrr), after the corner and its own temperature.
    """
    base = Path(run_dir) / f"{bench}_{corner}" / "spec" / bench
    for name in (corner, f"{corner}_temp_{temp:g}"):
        if (base / name).is_dir():
            return base / name
    raise PlotError(f"{base}: no run folder {corner} or {corner}_temp_{temp:g}")


def shown(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def simulate(run_dir, bench, corner):
    out = Path(run_dir) / f"{bench}_{corner}"
    log = Path(run_dir) / f"{bench}_{corner}.log"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
               "-j", "2", "--out", str(shown(out))]
    print(" ".join(command), flush=True)

    # A row that takes only tt, such as the S21 peak rows, misses when it is forced to
    # another corner, and signoff sim then exits with 1. The curves do not judge rows, so
    # that status passes. The folder is cleared first, so the readers fail on any run that
    # left no data of its own.
    shutil.rmtree(out, ignore_errors=True)
    with open(log, "w") as handle:
        status = subprocess.run(command, cwd=ROOT, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    if status not in (0, 1):
        raise PlotError(f"signoff sim {bench} --corner {corner} exited with {status}, see {log}")


# Readers

def magnitude_db(values, what="S-parameter"):
    magnitude = np.abs(np.asarray(values))
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude <= 0):
        raise PlotError(f"{what}: zero or non-finite magnitude has no dB value")
    return 20 * np.log10(magnitude)


def span_mask(frequency, low, high, path):
    slack = 1e-9 * high
    if frequency[0] > low + slack or frequency[-1] < high - slack:
        raise PlotError(f"{path}: sweep runs from {frequency[0] / 1e9:g} to "
                        f"{frequency[-1] / 1e9:g} GHz, it must cover {low / 1e9:g} to "
                        f"{high / 1e9:g} GHz")
    return (frequency >= low - slack) & (frequency <= high + slack)


def read_sparams(folder, state):
    """Frequency and S21, S11, S22 in dB of one band state over the plotted span."""
    path = Path(folder) / f"sp_{state}_{PLOT_LEAD}.txt"
    data = sparam.load(path)
    frequency = data["frequency"]
    inside = span_mask(frequency, *SPARAM_SPAN, path)
    curves = {name: magnitude_db(data[name][inside], f"{path}: {name}")
              for name in ("s21", "s11", "s22")}
    return frequency[inside], curves


def read_noise(folder, state):
    """Frequency and noise figure in dB of one band state over its own band."""
    path = Path(folder) / f"noise_{state}_{PLOT_LEAD}.txt"
    data = read(path, ("inoise_spectrum",), scale="frequency")
    frequency = increasing(data["frequency"], path)
    density = data["inoise_spectrum"]
    if np.iscomplexobj(density):
        raise PlotError(f"{path}: inoise_spectrum should be a real density")
    band_points(frequency, state, path)
    return frequency, noise.noise_figure_db(density)


def read_psrr(folder):
    """Tone frequencies and supply rejection in dB, from the one record of the tone sequence."""
    path, time, vdd, current = psrr.read_record(Path(folder))
    ratios = []
    for frequency in psrr.TONES:
        start = psrr.window(time, frequency, path)
        for name, values in (("vdd", vdd), ("ie", current)):
            steady_tone(time, values, frequency, start, f"{path}: {name}")
        ratios.append(psrr.ratio_db(time, vdd, current, frequency, path))
    return np.array(psrr.TONES), np.array(ratios)


def steady_tone(time, values, frequency, start, path, tolerance=STEADY_TOLERANCE):
    """Raise unless the tone has the same amplitude in each period of its window from start.

    Each window is placed from the record's first point, so a record that does not begin at
    the first tone, or a tone still settling, would otherwise pass unnoticed.
    """
    amplitudes = []
    for period in range(psrr.PERIODS):
        grid = uniform_grid(start + period / frequency, frequency, 1, psrr.POINTS_PER_PERIOD)
        amplitudes.append(tone_amplitude(grid, np.interp(grid, time, values), frequency))
    if min(amplitudes) <= (1 - tolerance) * max(amplitudes):
        raise PlotError(f"{path}: the tone is not steady over its {psrr.PERIODS} measured periods "
                        f"at {frequency / 1e6:g} MHz "
                        f"(amplitudes {', '.join(f'{value:.3g}' for value in amplitudes)})")


def read_conditions(folder):
    """Supply and temperature of one run, from its deck; the cells must be the extracted core."""
    deck = Path(folder) / "run.sp"
    cells = Path(folder) / "cells.spice"
    try:
        text = deck.read_text()
        cells_text = cells.read_text()
    except OSError as error:
        raise PlotError(f"{folder}: cannot read the run's deck or cells ({error})") from None

    # signoff writes the supply twice, once in the header and once before the bench
    temps = re.findall(r"^\.temp\s+(\S+)\s*$", text, re.MULTILINE)
    supplies = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    try:
        temps, supplies = {float(value) for value in temps}, {float(value) for value in supplies}
    except ValueError:
        raise PlotError(f"{deck}: a .temp or vdd value is not a number") from None
    if len(temps) != 1 or len(supplies) != 1:
        raise PlotError(f"{deck}: expected one temperature and one supply, found .temp "
                        f"{sorted(temps)} and vdd {sorted(supplies)}")
    temp, vdd = temps.pop(), supplies.pop()
    if not re.search(r"^\*\s*lna_core, extracted", cells_text, re.MULTILINE):
        raise PlotError(f"{cells}: lna_core is not the extracted netlist")
    return vdd, temp


def check_conditions(folder, expected):
    vdd, temp = read_conditions(folder)
    if not (math.isclose(vdd, expected[0], abs_tol=1e-9) and
            math.isclose(temp, expected[1], abs_tol=1e-9)):
        raise PlotError(f"{folder}: ran at {vdd:g} V and {temp:g} C, the corner is "
                        f"{expected[0]:g} V and {expected[1]:g} C")


def peak(frequency, values):
    index = int(np.argmax(values))
    return frequency[index], values[index]


def in_band(frequency, state):
    low, high = BANDS[state]
    return low - 1e-9 * high <= frequency <= high + 1e-9 * high


def collect(run_dir, corners):
    results = {}
    for corner, conditions in corners.items():
        folders = {bench: run_folder(run_dir, bench, corner, conditions[1]) for bench in BENCHES}
        for folder in folders.values():
            check_conditions(folder, conditions)
        results[corner] = {
            "conditions": conditions,
            "sparam": {state: read_sparams(folders["sparam"], state) for state in STATES},
            "noise": {state: read_noise(folders["noise"], state) for state in STATES},
            "psrr": read_psrr(folders["psrr"]),
        }
        for folder in folders.values():
            print(f"read {shown(folder)}")
    return results


def summary(results):
    lines = []
    for corner, result in results.items():
        vdd, temp = result["conditions"]
        for state in STATES:
            frequency, curves = result["sparam"][state]
            where, gain = peak(frequency, curves["s21"])
            band = band_points(frequency, state, f"{corner} sparam band {state}")
            s21_band, s11_band = curves["s21"][band], curves["s11"][band]
            figure = result["noise"][state][1]
            note = "" if in_band(where, state) else ", outside its band"
            lines.append(
                f"{corner} ({vdd:.1f} V, {temp:g} C) band {state}: S21 peak {gain:.2f} dB at "
                f"{where / 1e9:.2f} GHz{note}, S21 {s21_band.min():.2f} dB min and S11 "
                f"{s11_band.max():.2f} dB max in band, NF {figure.max():.2f} dB max")
        tones, ratios = result["psrr"]
        lowest = int(np.argmin(ratios))
        lines.append(f"{corner}: supply rejection {ratios[lowest]:.2f} dB min at "
                     f"{tones[lowest] / 1e6:g} MHz")
    return lines


# Drawing

def corner_label(corner, conditions):
    vdd, temp = conditions
    return f"{corner} ({vdd:.1f} V, {temp:g} °C)"


def caption(results):
    corners = ", ".join(corner_label(corner, result["conditions"])
                        for corner, result in results.items())
    return f"Extracted core (C only), supply lead {PLOT_LEAD}H, corners {corners}"


def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is missing (on Debian, python3-matplotlib)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.titlesize": 9, "legend.fontsize": 8,
                         "axes.grid": True, "grid.alpha": 0.3})
    return plt


def mark_bands(axes):
    for edge in BAND_EDGES:
        axes.axvline(edge / 1e9, color="grey", linestyle=":", linewidth=1)


def save(figure, path, title):
    # The generator goes into the PNG's Software field, since a PNG has no first line.
    figure.savefig(path, dpi=DPI, metadata={"Software": GENERATOR, "Title": title})
    print(f"wrote {shown(path)} ({os.path.getsize(path) / 1e3:.0f} kB)")


def draw_sparams(plt, results, path):
    figure, panels = plt.subplots(1, len(results), figsize=(11, 4.2), sharey=True)
    low, high = BAND_EDGES[0] / 1e9, BAND_EDGES[-1] / 1e9
    for axes, (corner, result) in zip(panels, results.items()):
        for name, colour in PARAMETER_COLOURS.items():
            for state in STATES:
                frequency, curves = result["sparam"][state]
                axes.plot(frequency / 1e9, curves[name], color=colour,
                          linestyle=STATE_STYLES[state], linewidth=1.3,
                          label=f"{name.upper()} band {state}")
        axes.hlines(S21_MIN_DB, low, high, color=PARAMETER_COLOURS["s21"], linewidth=2.5,
                    alpha=0.4, label=f"S21 limit ({S21_MIN_DB:g} dB min)")
        axes.hlines(S11_MAX_DB, low, high, color=PARAMETER_COLOURS["s11"], linewidth=2.5,
                    alpha=0.4, label=f"S11 limit ({S11_MAX_DB:g} dB max)")
        mark_bands(axes)
        axes.set_title(corner_label(corner, result["conditions"]))
        axes.set_xlim(SPARAM_SPAN[0] / 1e9, SPARAM_SPAN[1] / 1e9)
        axes.set_xlabel("frequency (GHz)")
    panels[0].set_ylabel("magnitude (dB)")
    handles, labels = panels[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=4, frameon=False)
    title = "LNA S-parameters, both band states"
    figure.suptitle(f"{title}\n{caption(results)}", fontsize=9)
    figure.tight_layout(rect=(0, 0.1, 1, 1))
    save(figure, path, title)
    plt.close(figure)


def draw_noise(plt, results, path):
    figure, axes = plt.subplots(figsize=(7, 4.4))
    for corner, result in results.items():
        for state in STATES:
            frequency, values = result["noise"][state]
            axes.plot(frequency / 1e9, values, color=CORNER_COLOURS[corner],
                      linestyle=STATE_STYLES[state], marker=".", markersize=3, linewidth=1.3,
                      label=f"{corner_label(corner, result['conditions'])}, band {state}")
    axes.axhline(NF_MAX_DB, color="tab:orange", linewidth=2.5, alpha=0.5,
                 label=f"limit {NF_MAX_DB:g} dB (-40 to 70 °C)")
    axes.axhline(NF_MAX_HOT_DB, color="tab:purple", linewidth=2.5, alpha=0.4,
                 label=f"limit {NF_MAX_HOT_DB:g} dB (100 °C)")
    mark_bands(axes)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("noise figure (dB)")
    axes.set_ylim(0, NF_MAX_HOT_DB + 0.5)
    axes.legend(loc="lower center", ncol=2)
    title = "LNA noise figure, each band state across its own band"
    axes.set_title(f"{title}\n{caption(results)}")
    figure.tight_layout()
    save(figure, path, title)
    plt.close(figure)


def draw_psrr(plt, results, path):
    figure, axes = plt.subplots(figsize=(7, 4.2))
    for corner, result in results.items():
        tones, ratios = result["psrr"]
        axes.semilogx(tones / 1e6, ratios, color=CORNER_COLOURS[corner], marker="o",
                      markersize=4, linewidth=1.3,
                      label=corner_label(corner, result["conditions"]))
    axes.axhline(PSRR_MIN_DB, color="tab:orange", linewidth=2.5, alpha=0.5,
                 label=f"limit {PSRR_MIN_DB:g} dB min")
    axes.set_xlim(0.8, 125)
    axes.set_xticks([tone / 1e6 for tone in psrr.TONES],
                    [f"{tone / 1e6:g}" for tone in psrr.TONES])
    lowest = min(result["psrr"][1].min() for result in results.values())
    axes.set_ylim(bottom=min(PSRR_MIN_DB, lowest) - 3)
    axes.set_xlabel("supply tone frequency (MHz)")
    axes.set_ylabel("supply rejection, BAND low (dB)")
    axes.grid(True, which="minor", alpha=0.15)
    axes.legend(loc="best")
    title = "LNA supply rejection, relative supply ripple over relative Q1 emitter-current ripple"
    axes.set_title(f"{title}\n{caption(results)}")
    figure.tight_layout()
    save(figure, path, title)
    plt.close(figure)


def draw(plt, results, output_dir):
    output_dir.mkdir(parents=True, exist_ok=True)
    draw_sparams(plt, results, output_dir / "lna_sparam.png")
    draw_noise(plt, results, output_dir / "lna_noise.png")
    draw_psrr(plt, results, output_dir / "lna_psrr.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-dir", default="build/plots")
    parser.add_argument("--output-dir", default="doc/plots")
    parser.add_argument("--reuse", action="store_true",
                        help="draw from the run folders of an earlier run, simulating nothing")
    arguments = parser.parse_args()
    run_dir = ROOT / arguments.run_dir
    output_dir = ROOT / arguments.output_dir
    corners = corner_table()

    if not arguments.reuse:
        # check for matplotlib before the simulations, not after them
        pyplot()
        run_dir.mkdir(parents=True, exist_ok=True)
        # four runs of two cores each
        with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
            jobs = [pool.submit(simulate, run_dir, bench, corner)
                    for corner in CORNERS for bench in BENCHES]
            for job in jobs:
                job.result()

    results = collect(run_dir, corners)
    for line in summary(results):
        print(line)
    draw(pyplot(), results, output_dir)


if __name__ == "__main__":
    try:
        main()
    except (PlotError, MeasureError, OSError) as error:
        sys.stderr.write(f"plots: {error}\n")
        sys.exit(1)
