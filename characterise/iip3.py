#!/usr/bin/env python3
"""Two-tone IIP3 of the LNA from a power-up transient at tt, 2.2 V, 27 C."""

import argparse
import concurrent.futures
import math

import numpy as np

from common import (CharacteriseError, block_includes, control_end, deck_header, finite,
                    format_rows, main_guard, prepare_run_dir, run_ngspice, rusage_value,
                    write_output)
from measure import MeasureError
from measure.wrdata import increasing, read

EMF = 20e-3
SOURCE_RESISTANCE = 50.0
LOAD_RESISTANCE = 50.0
RAMP = 10e-6
TONE_ON = 30e-6
SETTLE = 0.1e-6
SHIFT = 0.05e-6
SPACING = 1e6
QUICK_SPACING = 10e6
QUICK_SETTLE = 50e-9
QUICK_SHIFT = 10e-9
BREAKPOINT_STEP = 20e-12
TMAX = 50e-9
CASES = {"low": 3.5e9, "high": 3.7e9}
MIN_POINTS_PER_PERIOD = 20


def available_dbm(emf, resistance=SOURCE_RESISTANCE):
    return 10 * math.log10(emf ** 2 / (8 * resistance) / 1e-3)


def tone_plan(state, spacing, settle, shift):
    f1 = CASES[state]
    f2 = f1 + spacing
    beat = 1 / spacing
    stop = TONE_ON + settle + shift + beat
    return {"state": state, "f1": f1, "f2": f2, "spacing": spacing, "beat": beat,
            "settle": settle, "shift": shift, "stop": stop}


# Deck

def two_tone_deck(name, plan, breakpoint_step):
    band = "pwl(0 0 {ramp} {vdd})" if plan["state"] == "high" else "0"
    step = breakpoint_step
    lines = deck_header(
        f"LNA two-tone test, band {plan['state']}, {plan['f1'] / 1e9:g} GHz "
        f"and {plan['f2'] / 1e9:.6g} GHz")
    lines += block_includes()
    lines += [
        "",
        f".param ramp={RAMP:g} tone_on={TONE_ON:g}",
        "",
        "* supply ramp through 0.5 ohm and 1 nH",
        "Vsupply supply 0 pwl(0 0 {ramp} {vdd})",
        "Rlead supply lead 0.5",
        "Llead lead vdd 1n",
        "",
        "* BAND through 1 kohm",
        f"Vband band_drive 0 {band}",
        "Rband band_drive band 1k",
        "",
        "Xlna rfin rfout band vdd 0 lna",
        "",
        "* two tones in series behind 50 ohm, each -30 dBm available",
        f"Vtone1 emf tone_mid sin(0 {EMF:g} {plan['f1']:.9e} {{tone_on}})",
        f"Vtone2 tone_mid 0 sin(0 {EMF:g} {plan['f2']:.9e} {{tone_on}})",
        f"Rsource emf rfin {SOURCE_RESISTANCE:g}",
        f"Rload rfout 0 {LOAD_RESISTANCE:g}",
        "",
        "* Pulse corners put a breakpoint every step from the tone on, so the long power-up",
        "* keeps its large TMAX and the RF window still gets a fine, periodic time grid.",
        f"Vsteps steps 0 pulse(0 1 {{tone_on}} {step:g} {step:g} {step:g} {4 * step:g})",
        "Rsteps steps 0 1k",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save emf rfout",
        f"tran 1n {plan['stop']:.9e} {TONE_ON:.9e} {TMAX:g}",
        "let out = rfout",
        f"wrdata {name}.txt emf out",
    ]
    lines += control_end(name)
    return "\n".join(lines) + "\n"


# Analysis

def fourier(time, samples, frequency):
    """Complex amplitude of one tone, integrating the piecewise-linear record exactly."""
    omega = 2 * math.pi * frequency
    start = time[:-1]
    width = np.diff(time)
    slope = np.diff(samples) / width
    a = -1j * omega
    edge = np.exp(a * start)
    grow = np.exp(a * width)
    integral = edge * (samples[:-1] * (grow - 1) / a
                       + slope * (width * grow / a - (grow - 1) / a ** 2))
    return 2 * integral.sum() / (time[-1] - time[0])


def window(time, values, start, stop, path):
    inside = (time >= start - 1e-15) & (time <= stop + 1e-15)
    t = time[inside]
    if len(t) < 2 or t[0] - start > 1e-13 or stop - t[-1] > 1e-13:
        raise CharacteriseError(f"{path}: record does not cover {start:.9e} to {stop:.9e} s")
    return t, values[inside]


def spectrum(time, emf, out, plan, start, path):
    stop = start + plan["beat"]
    t, v_out = window(time, out, start, stop, path)
    _, v_emf = window(time, emf, start, stop, path)
    f1, f2 = plan["f1"], plan["f2"]
    points_per_period = len(t) / (plan["beat"] * f2)
    if points_per_period < MIN_POINTS_PER_PERIOD:
        raise CharacteriseError(
            f"{path}: {points_per_period:.1f} time points a period, at least "
            f"{MIN_POINTS_PER_PERIOD} needed")

    def dbm(samples, frequency):
        amplitude = abs(fourier(t, samples, frequency))
        if amplitude <= 0:
            raise CharacteriseError(f"{path}: no tone at {frequency:.9e} Hz")
        return 10 * math.log10(amplitude ** 2 / (2 * LOAD_RESISTANCE) / 1e-3)

    source = [abs(fourier(t, v_emf, f)) for f in (f1, f2)]
    result = {
        "pin": [available_dbm(a) for a in source],
        "p1": dbm(v_out, f1),
        "p2": dbm(v_out, f2),
        "p3_low": dbm(v_out, 2 * f1 - f2),
        "p3_high": dbm(v_out, 2 * f2 - f1),
        "points": len(t),
    }
    pin = available_dbm(EMF)
    result["iip3_low"] = pin + (result["p1"] - result["p3_low"]) / 2
    result["iip3_high"] = pin + (result["p2"] - result["p3_high"]) / 2
    result["iip3"] = min(result["iip3_low"], result["iip3_high"])
    for key in ("p1", "p2", "p3_low", "p3_high", "iip3_low", "iip3_high"):
        finite(result[key], f"{path}: {key}")
    return result


def measure_case(run_dir, name, plan, output, cpu):
    path = run_dir / f"{name}.txt"
    try:
        data = read(path, ("emf", "out"), scale="time")
        time = increasing(data["time"], path, strict=False)
    except MeasureError as error:
        raise CharacteriseError(str(error)) from None
    keep = np.concatenate(([True], np.diff(time) > 0))
    time, emf, out = time[keep], data["emf"][keep], data["out"][keep]

    late = plan["stop"] - plan["beat"]
    early = late - plan["shift"]
    result = spectrum(time, emf, out, plan, late, path)
    result["early"] = spectrum(time, emf, out, plan, early, path)
    result["steps"] = int(rusage_value(output, "Transient timepoints", name))
    result["rejected"] = int(rusage_value(output, "Rejected timepoints", name))
    result["cpu"] = cpu
    result["plan"] = plan
    # Linear interpolation between time points reads a tone low by about (pi f h)^2/3,
    # a few hundredths of a dB here and the same for P1 and P3, so we only check the
    # source reading loosely and keep the nominal available power as Pin.
    expected = available_dbm(EMF)
    for pin in result["pin"]:
        if abs(pin - expected) > 0.1:
            raise CharacteriseError(f"{path}: source tone reads {pin:.3f} dBm, expected {expected:.2f}")
    return result


# Report

def report(results, breakpoint_step):
    pin = available_dbm(EMF)
    lines = [
        "# Generated by characterise/iip3.py (make iip3). Do not edit by hand.",
        "",
        f"Whole lna at tt, {27} C, VDD = 2.2 V through 0.5 ohm and 1 nH, BAND through 1 kohm, "
        "50 ohm source and load.",
        f"The supply ramps over {RAMP * 1e6:g} us and both tones start at {TONE_ON * 1e6:g} us, "
        f"each {pin:.2f} dBm available ({EMF * 1e3:g} mV EMF amplitude).",
        f"Time steps in the RF window are pinned by breakpoints every {breakpoint_step * 1e12:g} ps.",
        "Each figure is taken over one whole beat period at the end of the record, integrating the",
        "piecewise-linear record exactly, so every tone sits on an exact Fourier bin.",
        "IIP3 = Pin + (P1 - P3)/2 on each side, the lower side is the figure.",
        f"The check column repeats the figure over the beat period that ends earlier by the shift.",
        "",
    ]
    header = ["band", "f1", "spacing", "P1(f1)", "P1(f2)", "P3 2f1-f2", "P3 2f2-f1",
              "IIP3 low", "IIP3 high", "IIP3", "check", "shift", "steps", "CPU"]
    units = ["", "GHz", "MHz", "dBm", "dBm", "dBm", "dBm", "dBm", "dBm", "dBm", "dBm", "ns",
             "", "s"]
    rows = []
    for result in results:
        plan = result["plan"]
        rows.append([
            plan["state"], f"{plan['f1'] / 1e9:g}", f"{plan['spacing'] / 1e6:g}",
            f"{result['p1']:.2f}", f"{result['p2']:.2f}",
            f"{result['p3_low']:.2f}", f"{result['p3_high']:.2f}",
            f"{result['iip3_low']:.2f}", f"{result['iip3_high']:.2f}",
            f"{result['iip3']:.2f}", f"{result['early']['iip3']:.2f}",
            f"{plan['shift'] * 1e9:g}", f"{result['steps']}", f"{result['cpu']:.0f}",
        ])
    lines += format_rows(header, units, rows)
    record = [r for r in results if r["plan"]["spacing"] == SPACING]
    if record:
        lines += ["", "IIP3 at 1 MHz spacing (the specified figure): "
                  + ", ".join(f"band {r['plan']['state']} {r['iip3']:.2f} dBm" for r in record)
                  + "."]
    quick = [r for r in results if r["plan"]["spacing"] != SPACING]
    if quick:
        lines += [f"Rows at {QUICK_SPACING / 1e6:g} MHz spacing are a quicker cross-check, "
                  "not the specified figure."]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-dir", default="build/characterise/iip3")
    parser.add_argument("--output", default="characterise/iip3.txt")
    parser.add_argument("--bands", default="low,high",
                        help="comma-separated band states, low at 3.5 GHz and high at 3.7 GHz")
    parser.add_argument("--quick", action="store_true",
                        help=f"{QUICK_SPACING / 1e6:g} MHz spacing only")
    parser.add_argument("--with-quick", action="store_true",
                        help=f"add the {QUICK_SPACING / 1e6:g} MHz rows to the 1 MHz ones")
    parser.add_argument("--breakpoint-step", type=float, default=BREAKPOINT_STEP)
    parser.add_argument("--timeout", type=float, default=3600)
    arguments = parser.parse_args()

    states = [state.strip() for state in arguments.bands.split(",") if state.strip()]
    if not states or any(state not in CASES for state in states):
        raise CharacteriseError(f"bands must be taken from {', '.join(CASES)}")

    plans = []
    if not arguments.quick:
        plans += [tone_plan(state, SPACING, SETTLE, SHIFT) for state in states]
    if arguments.quick or arguments.with_quick:
        plans += [tone_plan(state, QUICK_SPACING, QUICK_SETTLE, QUICK_SHIFT) for state in states]

    run_dir = prepare_run_dir(arguments.run_dir)

    def one(plan):
        name = f"iip3_{plan['state']}_{plan['spacing'] / 1e6:g}mhz"
        deck = two_tone_deck(name, plan, arguments.breakpoint_step)
        output, cpu = run_ngspice(run_dir, name, deck, timeout=arguments.timeout)
        return measure_case(run_dir, name, plan, output, cpu)

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(one, plans))

    write_output(arguments.output, report(results, arguments.breakpoint_step))


if __name__ == "__main__":
    main_guard(main, "iip3")
