#!/usr/bin/env python3
"""Two-tone IIP3 of the whole LNA from a power-up transient, run through signoff sim at each corner."""

import argparse
import concurrent.futures
import math
import os
import shutil
import signal
import subprocess
import sys
import time

import numpy as np

from common import (CORNERS, ERROR_PATTERNS, ROOT, CharacteriseError, control_end, finite,
                    main_guard, rusage_value, write_output)
from measure import MeasureError
from measure.wrdata import increasing, read

CONFIG = "signoff/lna.toml"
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
BENCH_MINUTES = 150
MAX_JOBS = 6
NETLISTS = {"extracted": "the drawn core extracted with capacitance (the default of signoff sim)",
            "schematic": "the schematic (signoff sim --schematic)"}


def available_dbm(emf, resistance=SOURCE_RESISTANCE):
    return 10 * math.log10(emf ** 2 / (8 * resistance) / 1e-3)


def tone_plan(state, spacing, settle, shift):
    f1 = CASES[state]
    f2 = f1 + spacing
    beat = 1 / spacing
    stop = TONE_ON + settle + shift + beat
    return {"state": state, "f1": f1, "f2": f2, "spacing": spacing, "beat": beat,
            "settle": settle, "shift": shift, "stop": stop,
            "bench": f"iip3_{state}_{spacing / 1e6:g}mhz"}


# Deck and scratch configuration

def two_tone_deck(plan, breakpoint_step):
    name = plan["bench"]
    band = "pwl(0 0 {ramp} {vdd})" if plan["state"] == "high" else "0"
    step = breakpoint_step
    lines = [
        f"LNA two-tone test, band {plan['state']}, {plan['f1'] / 1e9:g} GHz "
        f"and {plan['f2'] / 1e9:.6g} GHz",
        ".include $ROOT/lna/lna_core.spice",
        ".include $ROOT/lna/lna.spice",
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


def project_path(path):
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def write_configuration(run_dir, plans, breakpoint_step):
    """The sign-off configuration with one extra bench for each tone plan."""
    lines = [f'include = "{CONFIG}"', 'name = "iip3"', ""]
    for plan in plans:
        deck = run_dir / f"{plan['bench']}.sp"
        deck.write_text(two_tone_deck(plan, breakpoint_step))
        lines += ["[[bench]]", f'name = "{plan["bench"]}"', f'deck = "{project_path(deck)}"',
                  f"minutes = {BENCH_MINUTES}", ""]
    config = run_dir / "iip3.toml"
    config.write_text("\n".join(lines))
    return config


# signoff sim

def run_signoff(config, plan, corner, netlist, out, timeout, case):
    """Run one bench at one corner and return the run's folder; the case gets the CPU seconds."""
    command = ["signoff", "sim", project_path(config), plan["bench"], "--corner", corner,
               "--samples", "0", "-j", "1", "--out", project_path(out)]
    if netlist == "schematic":
        command.append("--schematic")
    log = out.with_suffix(".log")
    if out.exists():
        shutil.rmtree(out)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    started = time.monotonic()
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=ROOT, env=environment, stdout=handle,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        # wait4 counts the ngspice runs that signoff sim waited for, even with two cases at once
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() - started > timeout:
                # signoff sim leaves its ngspice running when killed alone, so stop its whole group
                os.killpg(process.pid, signal.SIGKILL)
                _, _, usage = os.wait4(process.pid, 0)
                case["cpu"] = usage.ru_utime + usage.ru_stime
                raise CharacteriseError(f"signoff sim ran past {timeout:g} s, see {log}")
            time.sleep(1)
    code = os.waitstatus_to_exitcode(status)
    case["cpu"] = usage.ru_utime + usage.ru_stime
    if code != 0:
        tail = log.read_text(errors="replace").strip().splitlines()[-3:]
        raise CharacteriseError(f"signoff sim exited with {code}, see {log}: "
                                + " / ".join(line.strip() for line in tail))

    found = sorted(out.rglob(f"{plan['bench']}.txt"))
    if len(found) != 1:
        raise CharacteriseError(f"{out}: {len(found)} files {plan['bench']}.txt, expected 1")
    return found[0].parent


def check_log(path, name):
    try:
        output = path.read_text(errors="replace")
    except FileNotFoundError:
        raise CharacteriseError(f"{path}: no such file") from None
    for line in output.splitlines():
        if any(pattern.search(line) for pattern in ERROR_PATTERNS):
            raise CharacteriseError(f"ngspice reported '{line.strip()}', see {path}")
    if f"{name} finished" not in output:
        raise CharacteriseError(f"ngspice stopped before the end of the deck, see {path}")
    return output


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


def measure_case(folder, plan, cpu):
    name = plan["bench"]
    log = folder / "run.log"
    output = check_log(log, name)
    path = folder / f"{name}.txt"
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
    result["steps"] = int(rusage_value(output, "Transient timepoints", log))
    result["rejected"] = int(rusage_value(output, "Rejected timepoints", log))
    result["analysis"] = rusage_value(output, "Total analysis time (seconds)", log)
    result["cpu"] = cpu
    # Linear interpolation between time points reads a tone low by about (pi f h)^2/3,
    # a few hundredths of a dB here and the same for P1 and P3, so we only check the
    # source reading loosely and keep the nominal available power as Pin.
    expected = available_dbm(EMF)
    for pin in result["pin"]:
        if abs(pin - expected) > 0.1:
            raise CharacteriseError(f"{path}: source tone reads {pin:.3f} dBm, expected {expected:.2f}")
    return result


# Report

def table(header, units, rows):
    """Right-aligned columns, with the last one left-aligned for failure reasons."""
    widths = [max(len(h), len(u), *(len(r[k]) for r in rows))
              for k, (h, u) in enumerate(zip(header[:-1], units[:-1]))]

    def line(cells):
        return "  ".join([c.rjust(w) for c, w in zip(cells[:-1], widths)] + [cells[-1]]).rstrip()

    return [line(header), line(units)] + [line(row) for row in rows]


def report(cases, breakpoint_step):
    pin = available_dbm(EMF)
    corners = sorted({case["corner"] for case in cases}, key=list(CORNERS).index)
    netlists = sorted({case["netlist"] for case in cases})
    lines = [
        "# Generated by characterise/iip3.py (make iip3). Do not edit by hand.",
        "",
        f"Whole lna simulated by signoff sim on {CONFIG} with one bench added, no mismatch",
        f"samples. Netlist: {' and '.join(NETLISTS[name] for name in netlists)}. Corners:",
    ]
    lines += [f"  {CORNERS[name].describe()}" for name in corners]
    lines += [
        "VDD through 0.5 ohm and 1 nH, BAND through 1 kohm, 50 ohm source and load.",
        f"The supply ramps over {RAMP * 1e6:g} us and both tones start at {TONE_ON * 1e6:g} us, "
        f"each {pin:.2f} dBm available ({EMF * 1e3:g} mV EMF amplitude).",
        f"Time steps in the RF window are pinned by breakpoints every {breakpoint_step * 1e12:g} ps.",
        "Each figure is taken over one whole beat period at the end of the record, integrating the",
        "piecewise-linear record exactly, so every tone sits on an exact Fourier bin.",
        "IIP3 = Pin + (P1 - P3)/2 on each side, the lower side is the figure.",
        "The check column repeats the figure over the beat period that ends earlier by the shift.",
        "Analysis is the transient time that ngspice reports, CPU covers the whole signoff sim run.",
        f"Arguments: {' '.join(sys.argv[1:]) or 'none'}.",
        "",
    ]
    header = ["netlist", "corner", "band", "f1", "spacing", "P1(f1)", "P1(f2)", "P3 2f1-f2",
              "P3 2f2-f1", "IIP3 low", "IIP3 high", "IIP3", "check", "shift", "steps",
              "analysis", "CPU", "result"]
    units = ["", "", "", "GHz", "MHz", "dBm", "dBm", "dBm", "dBm", "dBm", "dBm", "dBm", "dBm",
             "ns", "", "s", "s", ""]
    rows = []
    for case in cases:
        plan, result = case["plan"], case.get("result")
        row = [case["netlist"], case["corner"], plan["state"], f"{plan['f1'] / 1e9:g}",
               f"{plan['spacing'] / 1e6:g}"]
        if result is None:
            row += ["-"] * 8 + [f"{plan['shift'] * 1e9:g}", "-", "-",
                                "-" if case["cpu"] is None else f"{case['cpu']:.0f}",
                                f"failed: {case['error']}"]
        else:
            row += [f"{result['p1']:.2f}", f"{result['p2']:.2f}",
                    f"{result['p3_low']:.2f}", f"{result['p3_high']:.2f}",
                    f"{result['iip3_low']:.2f}", f"{result['iip3_high']:.2f}",
                    f"{result['iip3']:.2f}", f"{result['early']['iip3']:.2f}",
                    f"{plan['shift'] * 1e9:g}", f"{result['steps']}",
                    f"{result['analysis']:.0f}", f"{result['cpu']:.0f}", "ok"]
        rows.append(row)
    lines += table(header, units, rows)

    record = [case for case in cases if case["plan"]["spacing"] == SPACING and case.get("result")]
    if record:
        lines += ["", "IIP3 at 1 MHz spacing (the specified figure):"]
        lines += [f"  {case['netlist']} {case['corner']} band {case['plan']['state']}: "
                  f"{case['result']['iip3']:.2f} dBm" for case in record]
    if any(case["plan"]["spacing"] != SPACING for case in cases):
        lines += ["", f"Rows at {QUICK_SPACING / 1e6:g} MHz spacing are a quicker cross-check, "
                  "not the specified figure."]
    failed = [case for case in cases if case.get("result") is None]
    if failed:
        lines += ["", f"{len(failed)} of {len(cases)} cases failed and have no figure."]
    return lines


def names(text, known, what):
    chosen = [name.strip() for name in text.split(",") if name.strip()]
    if not chosen or any(name not in known for name in chosen):
        raise CharacteriseError(f"{what} must be taken from {', '.join(known)}")
    return chosen


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-dir", default="build/characterise/iip3")
    parser.add_argument("--output", default="characterise/iip3.txt")
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot",
                        help="comma-separated sign-off corners")
    parser.add_argument("--bands", default="low,high",
                        help="comma-separated band states, low at 3.5 GHz and high at 3.7 GHz")
    parser.add_argument("--schematic", action="store_true",
                        help="simulate the schematic in place of the extracted core")
    parser.add_argument("--quick", action="store_true",
                        help=f"{QUICK_SPACING / 1e6:g} MHz spacing only")
    parser.add_argument("--with-quick", action="store_true",
                        help=f"add the {QUICK_SPACING / 1e6:g} MHz rows to the 1 MHz ones")
    parser.add_argument("--breakpoint-step", type=float, default=BREAKPOINT_STEP)
    parser.add_argument("--jobs", type=int, default=MAX_JOBS,
                        help=f"cases run at once, at most {MAX_JOBS}")
    parser.add_argument("--timeout", type=float, default=(BENCH_MINUTES + 10) * 60,
                        help="seconds before one signoff sim run is stopped")
    arguments = parser.parse_args()

    corners = names(arguments.corners, CORNERS, "corners")
    states = names(arguments.bands, CASES, "bands")
    if not 1 <= arguments.jobs <= MAX_JOBS:
        raise CharacteriseError(f"--jobs must be 1 to {MAX_JOBS}")
    netlist = "schematic" if arguments.schematic else "extracted"

    plans = []
    if not arguments.quick:
        plans += [tone_plan(state, SPACING, SETTLE, SHIFT) for state in states]
    if arguments.quick or arguments.with_quick:
        plans += [tone_plan(state, QUICK_SPACING, QUICK_SETTLE, QUICK_SHIFT) for state in states]

    run_dir = ROOT / arguments.run_dir
    run_dir.mkdir(parents=True, exist_ok=True)
    for stale in run_dir.glob("*.sp"):
        stale.unlink()
    config = write_configuration(run_dir, plans, arguments.breakpoint_step)
    cases = [{"netlist": netlist, "corner": corner, "plan": plan}
             for corner in corners for plan in plans]

    def one(case):
        case["cpu"] = None
        out = run_dir / f"{case['netlist']}_{case['corner']}_{case['plan']['bench']}"
        try:
            folder = run_signoff(config, case["plan"], case["corner"], case["netlist"], out,
                                 arguments.timeout, case)
            case["result"] = measure_case(folder, case["plan"], case["cpu"])
        except (CharacteriseError, MeasureError, OSError, ValueError,
                subprocess.SubprocessError) as error:
            case["error"] = str(error).replace("\n", " / ")
        return case

    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        cases = list(pool.map(one, cases))

    write_output(arguments.output, report(cases, arguments.breakpoint_step))
    failed = [case for case in cases if case.get("result") is None]
    if failed:
        raise CharacteriseError(f"{len(failed)} of {len(cases)} cases failed")


if __name__ == "__main__":
    main_guard(main, "iip3")
