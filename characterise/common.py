"""Shared deck, run and table helpers of the LNA characterisation scripts."""

import datetime
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.sparam import b1, determinant, rollett_k  # noqa: E402
from measure.wrdata import increasing, read  # noqa: E402

LNA_DIR = ROOT / "lna"
BLOCKS = ("coil", "cascode", "base_bias", "cascode_bias", "tank_bank", "rail_filter",
          "lna_core", "lna")

class Corner:
    """Model sections, supply and temperature of one sign-off corner."""

    def __init__(self, name, hbt, mos, res, cap, vdd, temp):
        self.name = name
        self.libs = (("cornerHBT.lib", f"hbt_{hbt}"), ("cornerMOShv.lib", f"mos_{mos}"),
                     ("cornerMOSlv.lib", f"mos_{mos}"), ("cornerRES.lib", f"res_{res}"),
                     ("cornerCAP.lib", f"cap_{cap}"))
        self.vdd = vdd
        self.temp = temp

    def describe(self, temp=None, vdd=None):
        return (f"{self.name} ({self.libs[0][1]}, {self.libs[1][1]}, {self.libs[3][1]}, "
                f"{self.libs[4][1]}), {self.vdd if vdd is None else vdd:g} V, "
                f"{self.temp if temp is None else temp:g} C")


CORNERS = {
    "tt": Corner("tt", "typ", "tt", "typ", "typ", 2.2, 27),
    "ss_cold": Corner("ss_cold", "wcs", "ss", "wcs", "wcs", 2.0, -40),
    "ff_hot": Corner("ff_hot", "bcs", "ff", "bcs", "bcs", 2.4, 100),
}
TYPICAL = CORNERS["tt"]
TEMP = TYPICAL.temp
VDD = TYPICAL.vdd

# the sign-off configuration's simulator options
OPTIONS = ".option reltol=1e-4 rshunt=1e13 gmin=1e-15"
BANDS = {"low": (3.4e9, 3.6e9), "high": (3.6e9, 3.8e9)}

# A record names the uncommitted changes under these folders.
RECORDED_FOLDERS = ("lna", "benches", "layout", "characterise", "signoff")

ERROR_PATTERNS = (
    re.compile(r"^\s*(error|fatal)", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"transient op started", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
)


class CharacteriseError(Exception):
    pass


# commit and changed files read when the run started
started = None


# Run folder and decks

def prepare_run_dir(path):
    run_dir = Path(path)
    if not run_dir.is_absolute():
        run_dir = ROOT / run_dir
    run_dir.mkdir(parents=True, exist_ok=True)
    for pattern in ("*.txt", "*.log", "*.cir", "*.spice"):
        for stale in run_dir.glob(pattern):
            stale.unlink()
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CharacteriseError("PDK_ROOT is not set")
    shutil.copy(Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", run_dir / ".spiceinit")
    return run_dir


def deck_header(title, corner=TYPICAL, temp=None, vdd=None):
    lines = [title]
    lines += [f".lib {library} {section}" for library, section in corner.libs]
    lines += [OPTIONS]
    lines += [f".temp {corner.temp if temp is None else temp}",
              f".param vdd={corner.vdd if vdd is None else vdd}", ""]
    return lines


def block_includes(overrides=None):
    """Include lines of every LNA block, with modified copies where given."""
    overrides = overrides or {}
    unknown = set(overrides) - set(BLOCKS)
    if unknown:
        raise CharacteriseError(f"no LNA block called {', '.join(sorted(unknown))}")
    return [f".include {overrides.get(name, LNA_DIR / f'{name}.spice')}" for name in BLOCKS]


def modified_block(name, replacements, destination):
    """Copy one block with each pattern replaced on exactly one line; lna/ is left alone."""
    source = LNA_DIR / f"{name}.spice"
    text = source.read_text()
    for pattern, replacement in replacements:
        matcher = re.compile(pattern, re.MULTILINE)
        count = len(matcher.findall(text))
        if count != 1:
            raise CharacteriseError(f"{source}: {pattern!r} matches {count} lines, expected 1")
        text = matcher.sub(lambda match: replacement, text)
    destination = Path(destination)
    destination.write_text(text)
    return destination


# ngspice

def run_ngspice(run_dir, name, text, timeout=600):
    """Run one deck in batch mode; return the output text and the CPU seconds of the run."""
    deck = run_dir / f"{name}.cir"
    log = run_dir / f"{name}.log"
    deck.write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    marker = f"{name} finished"
    started = time.monotonic()
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=run_dir, env=environment,
                                   stdout=handle, stderr=subprocess.STDOUT)
        # wait4 gives this child's own CPU time even with two runs going at once
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() - started > timeout:
                process.kill()
                os.wait4(process.pid, 0)
                raise CharacteriseError(f"ngspice ran past {timeout} s on {deck}, see {log}")
            time.sleep(0.2)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    output = log.read_text(errors="replace")
    if process.returncode != 0:
        raise CharacteriseError(f"ngspice exited with {process.returncode} on {deck}, see {log}")
    for line in output.splitlines():
        if any(pattern.search(line) for pattern in ERROR_PATTERNS):
            raise CharacteriseError(f"ngspice reported '{line.strip()}' on {deck}, see {log}")
    if marker not in output:
        raise CharacteriseError(f"ngspice stopped before the end of {deck}, see {log}")
    return output, cpu


def control_end(name):
    return ["rusage all", f"echo {name} finished", ".endc", ".end"]


def rusage_value(output, label, source="ngspice output"):
    match = re.search(rf"^\s*{re.escape(label)}\s*=\s*(\S+)", output, re.MULTILINE)
    if not match:
        raise CharacteriseError(f"{source}: no '{label}' line")
    return parse_number(match.group(1), f"{source}: {label}")


def parse_number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise CharacteriseError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise CharacteriseError(f"{what}: {text} is not finite")
    return value


# S-parameter decks

def sparam_deck(title, name, overrides, start, stop, points, corner=TYPICAL, temp=None,
                lead="1n"):
    """Both band copies of the LNA on 50 ohm ports, driven the way the sign-off bench does."""
    lines = deck_header(title, corner, temp)
    lines += block_includes(overrides)
    lines += [
        "",
        f"* supplies through 0.5 ohm and {lead}H",
        "Vsupply_low supply_low 0 {vdd}",
        "Rlead_low supply_low lead_low 0.5",
        f"Llead_low lead_low vdd_low {lead}",
        "Vsupply_high supply_high 0 {vdd}",
        "Rlead_high supply_high lead_high 0.5",
        f"Llead_high lead_high vdd_high {lead}",
        "",
        "* BAND through 1 kohm",
        "Vband_low band_drive_low 0 0",
        "Rband_low band_drive_low band_low 1k",
        "Vband_high band_drive_high 0 {vdd}",
        "Rband_high band_drive_high band_high 1k",
        "",
        "Xlow rfin_low rfout_low band_low vdd_low 0 lna",
        "Xhigh rfin_high rfout_high band_high vdd_high 0 lna",
        "",
        "* 50 ohm ports",
        "Vport1 rfin_low 0 dc 0 ac 1 portnum 1 z0 50",
        "Vport2 rfout_low 0 dc 0 ac 0 portnum 2 z0 50",
        "Vport3 rfin_high 0 dc 0 ac 0 portnum 3 z0 50",
        "Vport4 rfout_high 0 dc 0 ac 0 portnum 4 z0 50",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"sp lin {points} {start:.6e} {stop:.6e}",
        "",
        "let s11 = S_1_1",
        "let s21 = S_2_1",
        "let s12 = S_1_2",
        "let s22 = S_2_2",
        f"wrdata {name}_low.txt s11 s21 s12 s22",
        "",
        "let s11 = S_3_3",
        "let s21 = S_4_3",
        "let s12 = S_3_4",
        "let s22 = S_4_4",
        f"wrdata {name}_high.txt s11 s21 s12 s22",
    ]
    lines += control_end(name)
    return "\n".join(lines) + "\n"


def load_sparams(path, start, stop):
    try:
        data = read(path, ("s11", "s21", "s12", "s22"), scale="frequency")
        frequency = increasing(data["frequency"], path)
    except MeasureError as error:
        raise CharacteriseError(str(error)) from None
    for name in ("s11", "s21", "s12", "s22"):
        if not np.iscomplexobj(data[name]):
            raise CharacteriseError(f"{path}: {name} is real, expected a complex vector")
    if frequency[0] > start * (1 + 1e-9) or frequency[-1] < stop * (1 - 1e-9):
        raise CharacteriseError(f"{path}: sweep does not span {start:g} to {stop:g} Hz")
    return data


def stability(data):
    s11, s21, s12, s22 = (data[name] for name in ("s11", "s21", "s12", "s22"))
    k = rollett_k(s11, s21, s12, s22)
    delta = determinant(s11, s21, s12, s22)
    mu = (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))
    values = {"k": k, "b1": b1(s11, s21, s12, s22), "mu": mu}
    for name, value in values.items():
        if not np.all(np.isfinite(value)):
            raise CharacteriseError(f"{name} is not finite at every frequency")
    return values


def band_mask(frequency, state, minimum=5):
    low, high = BANDS[state]
    slack = 1e-9 * high
    mask = (frequency >= low - slack) & (frequency <= high + slack)
    if np.count_nonzero(mask) < minimum:
        raise CharacteriseError(f"fewer than {minimum} points in the {state} band")
    return mask


def db20(values):
    magnitude = np.abs(values)
    if np.any(magnitude <= 0):
        raise CharacteriseError("zero magnitude has no dB value")
    return 20 * np.log10(magnitude)


# Report

def format_rows(header, units, rows):
    widths = [max(len(h), len(u), *(len(r[k]) for r in rows))
              for k, (h, u) in enumerate(zip(header, units))]
    lines = ["  ".join(h.rjust(w) for h, w in zip(header, widths)),
             "  ".join(u.rjust(w) for u, w in zip(units, widths))]
    lines += ["  ".join(cell.rjust(w) for cell, w in zip(row, widths)) for row in rows]
    return lines


def finite(value, what):
    if not math.isfinite(value):
        raise CharacteriseError(f"{what} is not finite ({value})")
    return value


def git(*arguments):
    try:
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise CharacteriseError(f"git cannot be run ({error})") from None
    if result.returncode != 0:
        raise CharacteriseError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
    return result.stdout


def tree_state():
    """Short commit of HEAD and the tracked files under RECORDED_FOLDERS that differ from it."""
    commit = git("rev-parse", "--short", "HEAD").strip()
    if not re.fullmatch(r"[0-9a-f]{4,40}", commit):
        raise CharacteriseError(f"git rev-parse gave {commit!r} for HEAD")

    # With -z a renamed entry is followed by its old path, which is skipped.
    entries = iter(git("status", "--porcelain", "-z", "--untracked-files=no", "--",
                       *RECORDED_FOLDERS).split("\0"))
    changed = []
    for entry in entries:
        if not entry:
            continue
        changed.append(entry[3:])
        if entry[0] in "RC":
            next(entries, None)
    return commit, sorted(changed)


def start_run():
    global started
    started = tree_state()


def run_lines(output):
    """Comment lines naming the run that writes the record at output."""
    if started is None:
        raise CharacteriseError("the tree was not read at the start of the run")
    commit, changed = started
    now_commit, now_changed = tree_state()
    if now_commit != commit:
        raise CharacteriseError(f"HEAD moved from {commit} to {now_commit} during the run")
    if now_changed != changed:
        moved = sorted(set(changed) ^ set(now_changed))
        raise CharacteriseError(f"tracked files changed during the run: {', '.join(moved)}")

    # The record being rewritten is no change to what made it.
    try:
        record = output.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        record = None
    changed = [name for name in changed if name != record]

    script = shlex.join([Path(sys.executable).name] + sys.argv)
    command = os.environ.get("RECORD_COMMAND")
    made_by = f"{command}, which ran {script}," if command else script
    date = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
    lines = [f"# Made by {made_by} on commit {commit} on {date} (UTC)."]
    if changed:
        lines.append(f"# The tree held uncommitted changes to {', '.join(changed)}.")
    else:
        lines.append("# The tree held no uncommitted changes to tracked files under "
                     f"{', '.join(RECORDED_FOLDERS[:-1])} or {RECORDED_FOLDERS[-1]}.")
    return lines


def write_output(path, lines):
    """Write a record with the lines naming its run after its first line."""
    output = Path(path)
    if not output.is_absolute():
        output = ROOT / output
    text = "\n".join(lines[:1] + run_lines(output) + lines[1:]) + "\n"
    output.write_text(text)
    sys.stdout.write(text)


def main_guard(main, name):
    try:
        start_run()
        main()
    except (CharacteriseError, MeasureError, OSError, ValueError, subprocess.SubprocessError) as error:
        sys.stderr.write(f"{name}: {error}\n")
        sys.exit(1)
