#!/usr/bin/env python3
"""Sweep one npn13G2 (Nx=5) and fit the LNA sizing equations for Q1 (4 x Nx=5)."""

import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from common import CharacteriseError, main_guard, write_output

ROOT = Path(__file__).resolve().parent.parent

NX = 5
UNITS = 4
VCE = 1.1
TEMP = 27
CORNER = "hbt_typ"

RS = 50.0
F_OP = 3.6e9
CEX = (0.3e-12, 0.4e-12)

UNIT_CURRENTS_MA = (0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.625, 0.75, 1.0,
                    1.25, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0)
Q1_RANGE_MA = (2.0, 10.0)
Q1_SUMMARY_MA = 5.0

VB_START = 0.70
VB_STOP = 0.95
VB_STEP = 1e-3
VB_DELTA = 0.5e-3

FT_SLOPE_TOLERANCE = 0.1
RB_FREQUENCY = 10e9
RB_SPAN_HIGH = 20e9


class SweepError(CharacteriseError):
    pass


# Model card scaling

def model_card_resistances(nx):
    """Rbx, Rbi and Re of the npn13G2 model card scaled for nx, zero bias, tt."""
    return {
        "rbx": 6.93 * (4 / nx) ** 0.95,
        "rbi": 22.0 * (4 / nx) ** 0.95,
        "re": 7.13 * (4 / nx),
    }


def check_model_card(pdk_root):
    # The scaling above is copied from the model card. We read the card back
    # to catch a kit update that would leave these numbers stale.
    path = pdk_root / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_hbt_mod.lib"
    text = path.read_text(encoding="latin-1")
    start = text.find(".subckt npn13G2 ")
    if start < 0:
        raise SweepError(f"npn13G2 subcircuit not found in {path}")
    body = text[start:text.find(".ends", start)]
    expected = {
        "re": "7.13E+00*(4/Nx)**1*vbic_re",
        "rbx": "6.93E+00*(4/Nx)**0.95*vbic_rbx",
        "rbi": "2.20E+01*(4/Nx)**0.95*vbic_rbx",
    }
    for name, value in expected.items():
        match = re.search(rf"^\+\s*{name}\s*=\s*'([^']*)'", body, re.MULTILINE)
        if not match or match.group(1).replace(" ", "") != value:
            found = match.group(1) if match else "nothing"
            raise SweepError(f"model card {name} is {found}, expected {value}")


# Decks

def deck_header(title):
    return [title, f".lib cornerHBT.lib {CORNER}", f".temp {TEMP}", ""]


def dc_deck():
    lines = deck_header(f"npn13G2 Nx={NX} base voltage sweep at VCE={VCE} V")
    lines += [
        f"VB vbias 0 {VB_START}",
        f"Vcol c 0 {VCE}",
        f"X1 c vbias 0 0 npn13G2 Nx={NX}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        f"dc VB {VB_START} {VB_STOP} {VB_STEP}",
        "let ic = -i(Vcol)",
        "wrdata dc_sweep.txt ic",
        "echo npn_sweep finished",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def point_deck(index, vb):
    cex_unit = [value / UNITS for value in CEX]
    lines = deck_header(f"npn13G2 Nx={NX} bias point {index} at VB={vb:.6f} V")
    lines += [
        f"VB vbias 0 {vb:.6f}",
        "",
        "* base drive, collector AC-shorted",
        "Vbase1 b1 vbias 0 AC 1",
        f"Vcol1 c1 0 {VCE}",
        f"X1 c1 b1 0 0 npn13G2 Nx={NX}",
        "",
        "* collector drive, base AC-shorted",
        "Vbase2 b2 vbias 0",
        f"Vcol2 c2 0 {VCE} AC 1",
        f"X2 c2 b2 0 0 npn13G2 Nx={NX}",
        "",
        "* base drive with a quarter of each Q1 Cex across base and emitter",
        "Vbase3 b3 vbias 0 AC 1",
        f"Vcol3 c3 0 {VCE}",
        f"X3 c3 b3 0 0 npn13G2 Nx={NX}",
        f"Cex3 b3 0 {cex_unit[0]:.6e}",
        "Vbase4 b4 vbias 0 AC 1",
        f"Vcol4 c4 0 {VCE}",
        f"X4 c4 b4 0 0 npn13G2 Nx={NX}",
        f"Cex4 b4 0 {cex_unit[1]:.6e}",
        "",
        "* base step for the isothermal gm",
        f"Vstep bt 0 PULSE({vb - VB_DELTA:.6f} {vb + VB_DELTA:.6f} 20p 5p 5p 1 2)",
        f"Vcolt ct 0 {VCE}",
        f"Xt ct bt 0 0 npn13G2 Nx={NX}",
        "",
        ".options reltol=1e-6 abstol=1e-15 vntol=1e-9",
        "",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        "",
        f"dc VB {vb - VB_DELTA:.6f} {vb + VB_DELTA:.6f} {VB_DELTA:.6f}",
        "let ic = -i(Vcol1)",
        "let ib = -i(Vbase1)",
        f"wrdata point{index}_dc.txt ic ib",
        "",
        "ac dec 20 1e9 1e11",
        "let y11 = -i(Vbase1)",
        "let y21 = -i(Vcol1)",
        "let y12 = -i(Vbase2)",
        "let y22 = -i(Vcol2)",
        "let h21a = i(Vcol3)/i(Vbase3)",
        "let h21b = i(Vcol4)/i(Vbase4)",
        f"wrdata point{index}_ac.txt y11 y21 y12 y22 h21a h21b",
        "",
        "tran 0.5p 110p",
        "let ic = -i(Vcolt)",
        f"wrdata point{index}_tran.txt ic",
        "",
        "echo npn_sweep finished",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Running ngspice

def run_ngspice(run_dir, name, text):
    deck = run_dir / f"{name}.cir"
    log = run_dir / f"{name}.log"
    deck.write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, env=environment,
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise SweepError(f"ngspice exited with {result.returncode} on {deck}, see {log}")
    errors = [line for line in output.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if errors:
        raise SweepError(f"ngspice reported '{errors[0].strip()}' on {deck}, see {log}")
    if "npn_sweep finished" not in output:
        raise SweepError(f"ngspice stopped before the end of {deck}, see {log}")


def read_table(path, columns):
    if not path.is_file():
        raise SweepError(f"missing ngspice output {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines()[1:], start=2):
        fields = line.split()
        if len(fields) != columns:
            raise SweepError(f"{path}:{number} has {len(fields)} fields, expected {columns}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise SweepError(f"{path}:{number} does not parse: {line.strip()}") from None
        if not all(math.isfinite(value) for value in row):
            raise SweepError(f"{path}:{number} is not finite: {line.strip()}")
        rows.append(row)
    if not rows:
        raise SweepError(f"{path} holds no data")
    return np.array(rows)


# Extraction

def find_bias(run_dir):
    table = read_table(run_dir / "dc_sweep.txt", 2)
    vb, ic = table[:, 0], table[:, 1]
    if np.any(ic <= 0) or np.any(np.diff(ic) <= 0):
        raise SweepError("collector current of the DC sweep is not rising")
    log_ic = np.log(ic)
    targets = np.log(np.array(UNIT_CURRENTS_MA) * 1e-3)
    if targets.min() < log_ic[0] or targets.max() > log_ic[-1]:
        raise SweepError("DC sweep does not span the requested collector currents")
    return np.interp(targets, log_ic, vb)


def unity_gain_frequency(frequency, h21):
    # Take f|h21| where |h21| falls closest to 20 dB a decade, keeping clear of
    # |h21| near one, and check that the slope there is close enough.
    magnitude = np.abs(h21)
    slope = np.gradient(np.log(magnitude), np.log(frequency))
    usable = magnitude > 2.0
    if not np.any(usable):
        raise SweepError("|h21| is below 2 over the whole AC sweep")
    candidates = np.where(usable)[0]
    best = candidates[np.argmin(np.abs(slope[candidates] + 1.0))]
    if abs(slope[best] + 1.0) > FT_SLOPE_TOLERANCE:
        raise SweepError(f"|h21| never falls at 20 dB a decade (slope {slope[best]:.3f})")
    return frequency[best] * magnitude[best]


def extract_point(run_dir, index, vb, card):
    dc = read_table(run_dir / f"point{index}_dc.txt", 3)
    if len(dc) != 3:
        raise SweepError(f"point {index}: DC sweep has {len(dc)} points, expected 3")
    ic = dc[1, 1]
    ib = dc[1, 2]
    gm_dc = (dc[2, 1] - dc[0, 1]) / (dc[2, 0] - dc[0, 0])

    ac = read_table(run_dir / f"point{index}_ac.txt", 13)
    frequency = ac[:, 0]
    y11, y21, y12, y22, h21a, h21b = (ac[:, 1 + 2 * k] + 1j * ac[:, 2 + 2 * k] for k in range(6))
    h21 = y21 / y11
    ft = unity_gain_frequency(frequency, h21)
    ft_cex = [unity_gain_frequency(frequency, h) for h in (h21a, h21b)]

    determinant = y11 * y22 - y12 * y21
    z11 = y22 / determinant
    z12 = -y12 / determinant
    rb_re_z = [float(np.interp(np.log(f), np.log(frequency), (z11 - z12).real)) + card["re"]
               for f in (RB_FREQUENCY, F_OP, RB_SPAN_HIGH)]

    # The step edge ends at 25 ps. At 100 ps the device has settled electrically,
    # while the thermal network (a few ns) has not moved, so this gm is the one
    # the device shows at 3.6 GHz.
    tran = read_table(run_dir / f"point{index}_tran.txt", 2)
    time, ic_step = tran[:, 0], tran[:, 1]
    if time[-1] < 100e-12:
        raise SweepError(f"point {index}: transient ended at {time[-1]:.3e} s")
    gm = (np.interp(100e-12, time, ic_step) - np.interp(15e-12, time, ic_step)) / (2 * VB_DELTA)

    if ic <= 0 or ib <= 0 or gm <= 0 or gm_dc <= 0:
        raise SweepError(f"point {index}: non-physical DC values")

    return {
        "ic": ic,
        "vbe": vb,
        "gm_dc": gm_dc,
        "gm": gm,
        "beta": ic / ib,
        "ft": ft,
        "cpi": gm / (2 * math.pi * ft),
        "ft_cex": ft_cex,
        "rb_re_z": rb_re_z[0],
        "rb_re_z_span": rb_re_z[1:],
    }


# Sizing equations for Q1

def sizing(point, rb_re_unit, cex):
    gm = UNITS * point["gm"]
    cpi = UNITS * point["cpi"]
    ft = gm / (2 * math.pi * (cpi + cex))
    rb_re = rb_re_unit / UNITS
    beta = point["beta"]
    factor = (1 + rb_re / RS + gm * RS / (2 * beta)
              + (gm * RS / 2) * (F_OP / ft) ** 2)
    le = (RS - rb_re) / (2 * math.pi * ft)
    return {
        "ic": UNITS * point["ic"],
        "gm": gm,
        "beta": beta,
        "rb_re": rb_re,
        "ft": ft,
        "f": factor,
        "nf": 10 * math.log10(factor),
        "le": le,
    }


# Report

def format_rows(header, units, rows):
    widths = [max(len(h), len(u), *(len(r[k]) for r in rows)) for k, (h, u) in
              enumerate(zip(header, units))]
    lines = ["  ".join(h.rjust(w) for h, w in zip(header, widths)),
             "  ".join(u.rjust(w) for u, w in zip(units, widths))]
    lines += ["  ".join(cell.rjust(w) for cell, w in zip(row, widths)) for row in rows]
    return lines


def report(points, card, q1_points):
    card_total = card["rbx"] + card["rbi"] + card["re"]
    summary = next((p for p in q1_points
                    if abs(UNITS * p["ic"] - Q1_SUMMARY_MA * 1e-3) < 0.02 * Q1_SUMMARY_MA * 1e-3), None)
    if summary is None:
        raise SweepError(f"no sweep point at {Q1_SUMMARY_MA} mA for Q1")
    span = summary["rb_re_z_span"]
    lines = [
        "# Generated by characterise/npn_sweep.py (make npn-sweep). Do not edit by hand.",
        "",
        f"npn13G2 Nx={NX}, VCE = {VCE} V, {CORNER}, {TEMP} C, emitter grounded, base driven by a voltage.",
        "gm_dc is dIc/dVBE of the DC sweep and includes self-heating.",
        "gm is dIc/dVBE 75 ps after a 1 mV base step, before the device heats, and is the one used below.",
        "fT is f|h21| with the collector AC-shorted, read where |h21| falls at 20 dB a decade.",
        f"fT 0.3p and fT 0.4p are simulated with an ideal Cex/{UNITS} across base and emitter of the unit.",
        f"Rb+rE(Z) is Re(Z11 - Z12) at {RB_FREQUENCY / 1e9:g} GHz plus the model card re.",
        "",
        "## One unit",
        "",
    ]
    rows = []
    for p in points:
        rows.append([
            f"{p['ic'] * 1e3:.3f}", f"{p['vbe']:.4f}", f"{p['gm_dc'] * 1e3:.2f}",
            f"{p['gm_dc'] / p['ic']:.2f}", f"{p['gm'] * 1e3:.2f}", f"{p['gm'] / p['ic']:.2f}",
            f"{p['beta']:.0f}", f"{p['ft'] / 1e9:.1f}", f"{p['cpi'] * 1e15:.2f}",
            f"{p['ft_cex'][0] / 1e9:.1f}", f"{p['ft_cex'][1] / 1e9:.1f}", f"{p['rb_re_z']:.2f}",
        ])
    lines += format_rows(
        ["Ic", "VBE", "gm_dc", "gm_dc/Ic", "gm", "gm/Ic", "beta", "fT", "Cpi",
         "fT 0.3p", "fT 0.4p", "Rb+rE(Z)"],
        ["mA", "V", "mS", "1/V", "mS", "1/V", "", "GHz", "fF", "GHz", "GHz", "ohm"],
        rows)

    lines += [
        "",
        "## Base and emitter resistance of one unit",
        "",
        f"Model card scaled for Nx={NX} at zero bias: rbx = {card['rbx']:.2f} ohm, "
        f"rbi = {card['rbi']:.2f} ohm, re = {card['re']:.2f} ohm, "
        f"Rb+rE = {card_total:.2f} ohm.",
        "The sizing below uses this value. From about 1 mA a unit up, Rb+rE(Z) comes out lower, because",
        "the model divides rbi by the base charge qb under bias. It has no plateau in frequency, though.",
        f"At {summary['ic'] * 1e3:.2f} mA it runs from {span[0]:.1f} ohm at {F_OP / 1e9:g} GHz "
        f"to {span[1]:.1f} ohm at {RB_SPAN_HIGH / 1e9:g} GHz.",
        "Below about 1 mA the 1/gm term of the open-collector Z parameters dominates the reading,",
        "so there it is no resistance estimate.",
        f"For Q1 ({UNITS} units in parallel) Rb+rE = {card_total / UNITS:.2f} ohm.",
        "",
        f"## Q1 = {UNITS} x Nx={NX}",
        "",
        f"F = 1 + (Rb+rE)/Rs + gm Rs/(2 beta) + (gm Rs/2)(f/fT)^2 with Rs = {RS:g} ohm, "
        f"f = {F_OP / 1e9:g} GHz.",
        "Le = (Rs - (Rb+rE))/(2 pi fT). With Cex, fT becomes gm/(2 pi (Cpi + Cex)) in both.",
    ]
    for cex in (0.0,) + CEX:
        title = "no Cex" if cex == 0 else f"Cex = {cex * 1e12:g} pF"
        rows = []
        for p in q1_points:
            s = sizing(p, card_total, cex)
            rows.append([
                f"{s['ic'] * 1e3:.2f}", f"{s['gm'] * 1e3:.1f}", f"{s['beta']:.0f}",
                f"{s['rb_re']:.2f}", f"{s['ft'] / 1e9:.1f}", f"{s['f']:.4f}",
                f"{s['nf']:.3f}", f"{s['le'] * 1e12:.1f}",
            ])
        lines += ["", f"### {title}", ""]
        lines += format_rows(
            ["Ic", "gm", "beta", "Rb+rE", "fT", "F", "NF", "Le"],
            ["mA", "mS", "", "ohm", "GHz", "", "dB", "pH"],
            rows)

    plain = sizing(summary, card_total, 0.0)
    lines += [
        "",
        f"## Summary at {UNITS * summary['ic'] * 1e3:.2f} mA for Q1",
        "",
        f"Rb+rE = {plain['rb_re']:.2f} ohm (card), {summary['rb_re_z'] / UNITS:.2f} ohm (Z), "
        f"gm = {plain['gm'] * 1e3:.1f} mS ({UNITS * summary['gm_dc'] * 1e3:.1f} mS at DC), "
        f"beta = {plain['beta']:.0f}, fT = {summary['ft'] / 1e9:.1f} GHz.",
        "fT_eff is the formula with gm, fT_eff sim is read from the unit with Cex/4 and",
        "fT_eff gm_dc is the formula with gm_dc in place of gm.",
        "",
    ]
    rows = []
    for k, cex in enumerate((0.0,) + CEX):
        s = sizing(summary, card_total, cex)
        simulated = summary["ft"] if cex == 0 else summary["ft_cex"][k - 1]
        gm_dc = UNITS * summary["gm_dc"]
        with_gm_dc = gm_dc / (gm_dc / summary["ft"] + 2 * math.pi * cex)
        rows.append([
            f"{cex * 1e12:g}", f"{s['ft'] / 1e9:.1f}", f"{simulated / 1e9:.1f}",
            f"{with_gm_dc / 1e9:.1f}",
            f"{s['f']:.4f}", f"{s['nf']:.3f}", f"{s['le'] * 1e12:.1f}",
        ])
    lines += format_rows(
        ["Cex", "fT_eff", "fT_eff sim", "fT_eff gm_dc", "F", "NF", "Le"],
        ["pF", "GHz", "GHz", "GHz", "", "dB", "pH"],
        rows)
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-dir", default="build/npn_sweep",
                        help="folder for decks and ngspice output, relative to the repository")
    parser.add_argument("--output", default="characterise/npn_sweep.txt",
                        help="table to write, relative to the repository")
    arguments = parser.parse_args()

    if "PDK_ROOT" not in os.environ:
        raise SweepError("PDK_ROOT is not set")
    pdk_root = Path(os.environ["PDK_ROOT"])
    check_model_card(pdk_root)
    card = model_card_resistances(NX)

    run_dir = ROOT / arguments.run_dir
    run_dir.mkdir(parents=True, exist_ok=True)
    for stale in list(run_dir.glob("*.txt")) + list(run_dir.glob("*.log")):
        stale.unlink()
    shutil.copy(pdk_root / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", run_dir / ".spiceinit")

    # Bias search
    run_ngspice(run_dir, "dc_sweep", dc_deck())
    bias = find_bias(run_dir)

    # Bias points, two ngspice runs at a time
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(run_ngspice, run_dir, f"point{k}", point_deck(k, vb))
                for k, vb in enumerate(bias)]
        for job in jobs:
            job.result()

    points = [extract_point(run_dir, k, vb, card) for k, vb in enumerate(bias)]
    low, high = (value * 1e-3 / UNITS for value in Q1_RANGE_MA)
    q1_points = [p for p in points if low * 0.98 <= p["ic"] <= high * 1.02]

    write_output(arguments.output, report(points, card, q1_points))


if __name__ == "__main__":
    main_guard(main, "npn_sweep")
