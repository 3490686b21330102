"""Tests of the measure package on synthetic wrdata files and one resistor network in ngspice."""

import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import (  # noqa: E402
    SUPPLY_LEADS, MeasureError, noise, psrr, sparam, tone_amplitude, tran, uniform_grid, wrdata)

BOLTZMANN = 1.380649e-23
FIGURE_LINE = re.compile(r"^([a-z0-9_]+) = (\S+)$")


def amplitude(db):
    return 10 ** (db / 20)


def write_wrdata(path, scale, vectors):
    """Write a file as ngspice wrdata does, two columns for a complex vector."""
    names = [scale[0]]
    columns = [np.asarray(scale[1], dtype=float)]
    for name, values in vectors:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        for row in zip(*columns):
            handle.write(" " + " ".join(f"{value: .8e}" for value in row) + " \n")


def run_command(name, folder=None, environment=None):
    arguments = [sys.executable, "-m", f"measure.{name}"] + ([folder] if folder else [])
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    env.update(environment or {})
    return subprocess.run(arguments, cwd=ROOT, env=env, capture_output=True, text=True)


def parse_figures(stdout):
    values = {}
    for line in stdout.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
        elif " = " in line:
            raise AssertionError(f"detail line holds ' = ': {line!r}")
    return values


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="measure_")
        self.addCleanup(shutil.rmtree, self.folder)

    def path(self, name):
        return os.path.join(self.folder, name)

    def assertFails(self, module, reason=None):
        with self.assertRaises(MeasureError) as raised:
            module.figures(self.folder)
        if reason is not None:
            self.assertRegex(str(raised.exception), reason)
        result = run_command(module.__name__.split(".")[-1], self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("error", result.stderr)
        self.assertEqual(parse_figures(result.stdout), {})


# wrdata reader

class WrdataTest(Folder):
    def write(self, text):
        with open(self.path("data.txt"), "w") as handle:
            handle.write(text)
        return self.path("data.txt")

    def test_real_and_complex_vectors(self):
        path = self.write(
            " frequency       s11             s11             gain \n"
            " 1.00000000e+09  1.95252094e-01 -1.74965386e-01  2.00000000e+00 \n"
            " 2.00000000e+09 -5.00000000e-01  2.50000000e-01  3.00000000e+00 \n")
        data = wrdata.read(path, ("s11", "gain"), scale="frequency")
        self.assertEqual(list(data), ["frequency", "s11", "gain"])
        np.testing.assert_array_equal(data["frequency"], [1e9, 2e9])
        np.testing.assert_array_equal(data["s11"], [0.195252094 - 0.174965386j, -0.5 + 0.25j])
        self.assertFalse(np.iscomplexobj(data["gain"]))
        np.testing.assert_array_equal(data["gain"], [2.0, 3.0])

    def test_garbled_files_fail(self):
        header = " time v(a) v(b)\n"
        cases = {
            "empty": "",
            "blank lines only": "\n  \n",
            "header only": header,
            "no header": " 0 1 2\n 1 2 3\n",
            "text field": header + " 0 1 2\n 1 x 3\n",
            "short row": header + " 0 1 2\n 1 2\n",
            "long row": header + " 0 1 2\n 1 2 3 4\n",
            "nan": header + " 0 1 2\n 1 nan 3\n",
            "inf": header + " 0 1 2\n 1 2 -inf\n",
            "name split apart": " time v(a) v(b) v(a)\n 0 1 2 3\n",
            "name three times": " time a a a\n 0 1 2 3\n",
        }
        for label, text in cases.items():
            with self.subTest(label):
                with self.assertRaises(wrdata.FormatError):
                    wrdata.read(self.write(text))

    def test_missing_input_fails(self):
        with self.assertRaises(wrdata.FormatError):
            wrdata.read(self.path("absent.txt"))
        path = self.write(" time v(a)\n 0 1\n 1 2\n")
        with self.assertRaises(wrdata.FormatError):
            wrdata.read(path, ("v(a)", "v(b)"))
        with self.assertRaises(wrdata.FormatError):
            wrdata.read(path, scale="frequency")
        self.assertIsInstance(wrdata.FormatError("x"), MeasureError)


# S-parameters

# Hand-worked two-ports as (s11, s21, s12, s22, K, B1).
MATCHED = (0.0, 5.0, 0.1, 0.0, 1.25, 0.75)
MISMATCHED = (0.3 + 0.4j, 4j, 0.05, 0.6, 1.06, 0.856)
UNSTABLE = (0.1, 5.0, 0.2, 0.95, 0.4532625, -0.711525)
DEFAULT = (0.1, amplitude(15), 0.01, 0.1)
STEP = 50e6
SWEEP_STEP = 10e6


def sweep(points, first=5, last=2005, step=SWEEP_STEP):
    """Two-port on a grid of step * k with the given points (index k) overridden.

    S21 peaks at 15.5 dB on the single point at 3.2 GHz, below the low band.
    """
    index = np.arange(first, last + 1)
    ports = [np.full(index.size, value, dtype=complex) for value in DEFAULT]
    traps = {5: UNSTABLE[:4], 2005: UNSTABLE[:4], 300: (amplitude(-1), 1.0, 0.01, 0.1),
             320: (DEFAULT[0], amplitude(15.5), DEFAULT[2], DEFAULT[3])}
    for k, values in list(traps.items()) + list(points.items()):
        if first <= k <= last:
            for port, value in zip(ports, values):
                port[k - first] = value
    return index * step, ports


def tank_s21(frequency, centre, resistance=200.0, capacitance=1e-12, transconductance=0.05):
    """Transconductance into a parallel RLC tank resonant at centre, 20 dB at the peak."""
    omega = 2 * np.pi * frequency
    inductance = 1 / ((2 * np.pi * centre) ** 2 * capacitance)
    admittance = 1 / resistance + 1j * omega * capacitance + 1 / (1j * omega * inductance)
    return -transconductance / admittance


def gain_point(db):
    return (DEFAULT[0], amplitude(db), DEFAULT[2], DEFAULT[3])


def match_point(db):
    return (amplitude(db), DEFAULT[1], DEFAULT[2], DEFAULT[3])


def output_point(db):
    return (DEFAULT[0], DEFAULT[1], DEFAULT[2], amplitude(db))


def reverse_point(db):
    return (DEFAULT[0], DEFAULT[1], amplitude(db), DEFAULT[3])


# one supply lead's file, the one the garbled cases spoil
LEAD = SUPPLY_LEADS[1]


class SparamTest(Folder):
    def write_state(self, state, points, leads=SUPPLY_LEADS, **grid):
        frequency, (s11, s21, s12, s22) = sweep(points, **grid)
        for lead in leads:
            write_wrdata(self.path(f"sp_{state}_{lead}.txt"), ("frequency", frequency),
                         [("s11", s11), ("s21", s21), ("s12", s12), ("s22", s22)])

    def test_stability_by_hand(self):
        for s11, s21, s12, s22, k, b1 in (MATCHED, MISMATCHED, UNSTABLE):
            with self.subTest(k=k):
                self.assertAlmostEqual(sparam.rollett_k(s11, s21, s12, s22), k, places=9)
                self.assertAlmostEqual(sparam.b1(s11, s21, s12, s22), b1, places=9)
        self.assertEqual(float(sparam.rollett_k(0.2, 5.0, 0.0, 0.3)), math.inf)

    def test_worst_of_both_states(self):
        # Points are placed in the low band (k 340 to 360) and moved up by 20 for the high band.
        first = {350: gain_point(13.2), 340: match_point(-9.5), 355: output_point(-7),
                 345: reverse_point(-30), 10: MISMATCHED[:4]}
        second = {350: gain_point(14.1), 360: match_point(-11), 355: output_point(-9),
                  345: reverse_point(-25), 2000: MATCHED[:4]}
        expected = {"s21_min_db": 13.2, "s11_max_db": -9.5, "s22_max_db": -7,
                    "s12_max_db": -25, "k_min": 1.06, "b1_min": 0.75, "flat_db": 1.8,
                    "peak_low_ghz": 3.2, "peak_high_ghz": 3.2}
        for low, high in ((first, second), (second, first)):
            with self.subTest(worst="low" if low is first else "high"):
                self.write_state("low", low)
                self.write_state("high", {k + 20 if 300 < k < 400 else k: point
                                          for k, point in high.items()})
                values, details = sparam.figures(self.folder)
                self.assertEqual(set(values), set(expected))
                for name, value in expected.items():
                    self.assertAlmostEqual(values[name], value, places=5, msg=name)
                self.assertEqual(len(details), 2 * len(SUPPLY_LEADS))

    def test_worst_over_leads(self):
        # the worst of every figure sits on another lead, and the peak of the low state strays
        # farthest on a third
        strays = {"shortest": {350: gain_point(13.2), 340: match_point(-9.5)},
                  "longest": {355: output_point(-7), 10: MISMATCHED[:4]}}
        for first, last in (("shortest", "longest"), ("longest", "shortest")):
            with self.subTest(first=first):
                self.write_state("low", {}, leads=SUPPLY_LEADS[1:-1])
                self.write_tank("high", 3.70e9)
                self.write_state("low", strays[first], leads=SUPPLY_LEADS[:1])
                self.write_state("low", strays[last], leads=SUPPLY_LEADS[-1:])
                self.write_tank("high", 3.66e9, leads=SUPPLY_LEADS[2:3])
                self.write_tank("high", 3.75e9, leads=SUPPLY_LEADS[1:2])
                values, details = sparam.figures(self.folder)
                self.assertAlmostEqual(values["s21_min_db"], 13.2, places=5)
                self.assertAlmostEqual(values["s11_max_db"], -9.5, places=5)
                self.assertAlmostEqual(values["s22_max_db"], -7, places=5)
                self.assertAlmostEqual(values["k_min"], 1.06, places=5)
                self.assertAlmostEqual(values["peak_high_ghz"], 3.75, delta=0.002)
                self.assertIn(f"lead {SUPPLY_LEADS[0]}H, band low", details[0])

    def test_farthest_peak(self):
        for peaks in ((3.52, 3.43, 3.55), (3.55, 3.43, 3.52)):
            with self.subTest(peaks=peaks):
                self.assertEqual(sparam.farthest_peak(peaks, "low"), 3.43)
        self.assertEqual(sparam.farthest_peak((3.62, 3.79), "high"), 3.79)
        self.assertEqual(sparam.farthest_peak((3.79, 3.62), "high"), 3.79)

    def test_missing_lead_fails(self):
        self.write_state("low", {})
        self.write_state("high", {})
        os.remove(self.path(f"sp_high_{SUPPLY_LEADS[-1]}.txt"))
        self.assertFails(sparam, SUPPLY_LEADS[-1])

    def test_command_output(self):
        self.write_state("low", {})
        self.write_state("high", {365: gain_point(16)})
        result = run_command("sparam", environment={"SIGNOFF_DIR": self.folder})
        self.assertEqual(result.returncode, 0, result.stderr)
        values = parse_figures(result.stdout)
        self.assertEqual(list(values), ["s21_min_db", "s11_max_db", "s22_max_db", "s12_max_db",
                                        "k_min", "b1_min", "flat_db",
                                        "peak_low_ghz", "peak_high_ghz"])
        self.assertAlmostEqual(values["s21_min_db"], 15, places=5)
        self.assertAlmostEqual(values["s11_max_db"], -20, places=5)
        self.assertAlmostEqual(values["s22_max_db"], -20, places=5)
        self.assertAlmostEqual(values["s12_max_db"], -40, places=5)
        self.assertAlmostEqual(values["flat_db"], 1, places=5)
        self.assertAlmostEqual(values["peak_low_ghz"], 3.2, places=6)
        self.assertAlmostEqual(values["peak_high_ghz"], 3.65, places=6)
        self.assertIn("S21 peak at 3.650 GHz", result.stdout)

    def test_bad_input_fails(self):
        self.write_state("low", {})
        with self.subTest("missing file"):
            self.assertFails(sparam)
        cases = {
            "sparse band": {"step": 100e6, "first": 1, "last": 200},
            "sweep ends short": {"last": 1995},
            "sweep starts late": {"first": 15},
        }
        for label, grid in cases.items():
            with self.subTest(label):
                self.write_state("high", {}, **grid)
                self.assertFails(sparam)
        with self.subTest("real s21"):
            frequency, (s11, s21, s12, s22) = sweep({})
            write_wrdata(self.path(f"sp_high_{LEAD}.txt"), ("frequency", frequency),
                         [("s11", s11), ("s21", abs(s21)), ("s12", s12), ("s22", s22)])
            self.assertFails(sparam)
        with self.subTest("garbled"):
            with open(self.path(f"sp_high_{LEAD}.txt"), "a") as handle:
                handle.write(" 2.1e10 0.1 0.0 ; 5.6\n")
            self.assertFails(sparam)
        with self.subTest("unilateral"):
            self.write_state("high", {1500: (0.1, 5.0, 0.0, 0.1)})
            self.assertFails(sparam)

    # S21 peak of each band state

    def write_tank(self, state, centre, step=SWEEP_STEP, skip=(), leads=SUPPLY_LEADS):
        frequency = np.arange(round(0.05e9 / step), round(20.05e9 / step) + 1) * step
        keep = ~np.isin(np.round(frequency / 1e6), skip)
        frequency = frequency[keep]
        count = frequency.size
        for lead in leads:
            write_wrdata(self.path(f"sp_{state}_{lead}.txt"), ("frequency", frequency),
                         [("s11", np.full(count, 0.1 + 0j)), ("s21", tank_s21(frequency, centre)),
                          ("s12", np.full(count, 0.01 + 0j)), ("s22", np.full(count, 0.1 + 0j))])

    def test_peak_between_grid_points(self):
        self.write_tank("low", 3.537e9)
        self.write_tank("high", 3.70e9)
        values, details = sparam.figures(self.folder)
        self.assertAlmostEqual(values["peak_low_ghz"], 3.537, delta=0.002)
        self.assertAlmostEqual(values["peak_high_ghz"], 3.70, delta=0.002)
        self.assertIn("S21 peak at 3.537 GHz", details[0])

    def test_peak_follows_its_own_state(self):
        for low, high in ((3.45, 3.72), (3.72, 3.45)):
            with self.subTest(low=low, high=high):
                self.write_tank("low", low * 1e9)
                self.write_tank("high", high * 1e9)
                values, _ = sparam.figures(self.folder)
                self.assertAlmostEqual(values["peak_low_ghz"], low, delta=0.002)
                self.assertAlmostEqual(values["peak_high_ghz"], high, delta=0.002)

    def test_peak_at_window_edge_fails(self):
        self.write_tank("low", 3.5e9)
        for centre, end in ((2.7e9, "first"), (4.6e9, "last")):
            with self.subTest(centre=centre):
                self.write_tank("high", centre)
                self.assertFails(sparam, f"largest at .* the {end} point")

    def test_coarse_peak_sweep_fails(self):
        self.write_tank("low", 3.5e9)
        with self.subTest("20 MHz steps"):
            self.write_tank("high", 3.7e9, step=20e6)
            self.assertFails(sparam, "10 MHz steps or finer")
        with self.subTest("one point missing"):
            self.write_tank("high", 3.7e9, skip=[3800])
            self.assertFails(sparam, "20 MHz from 3.79 to 3.81 GHz")

    def test_garbled_peak_sweep_fails(self):
        self.write_tank("low", 3.5e9)
        self.write_tank("high", 3.7e9)
        with open(self.path(f"sp_high_{LEAD}.txt")) as handle:
            lines = handle.readlines()
        row = next(number for number, line in enumerate(lines) if " 3.70000000e+09 " in line)
        with self.subTest("text field"):
            fields = lines[row].split()
            fields[3] = "-1.2e+"
            garbled = lines[:row] + [" " + " ".join(fields) + "\n"] + lines[row + 1:]
            with open(self.path(f"sp_high_{LEAD}.txt"), "w") as handle:
                handle.writelines(garbled)
            self.assertFails(sparam, "not a number")
        with self.subTest("cut inside a row"):
            with open(self.path(f"sp_high_{LEAD}.txt"), "w") as handle:
                handle.writelines(lines[:row] + [lines[row][:40]])
            self.assertFails(sparam, "fields")


# Noise figure

def inoise_for(nf_db, resistance=50.0, temperature=290.0):
    return math.sqrt(4 * BOLTZMANN * temperature * resistance * 10 ** (nf_db / 10))


class NoiseTest(Folder):
    def write_state(self, state, figures_db, leads=SUPPLY_LEADS):
        frequency = np.arange(60, 85) * STEP
        figure = np.full(frequency.size, 1.5)
        traps = {"low": (67, 73, 74), "high": (71, 77)}
        for k in traps[state]:
            figure[k - 60] = 6.0
        for k, value in figures_db.items():
            figure[k - 60] = value
        inoise = [inoise_for(value) for value in figure]
        for lead in leads:
            write_wrdata(self.path(f"noise_{state}_{lead}.txt"), ("frequency", frequency),
                         [("inoise_spectrum", inoise),
                          ("onoise_spectrum", np.full(len(inoise), 1e-9))])

    def test_noise_factor(self):
        self.assertAlmostEqual(noise.noise_factor(inoise_for(10 * math.log10(2))), 2.0, places=12)
        self.assertAlmostEqual(
            noise.noise_factor(inoise_for(10 * math.log10(3), 75, 300), 75, 300), 3.0, places=12)
        self.assertAlmostEqual(noise.noise_factor(1e-9, temperature=145),
                               2 * noise.noise_factor(1e-9))
        self.assertAlmostEqual(float(noise.noise_figure_db(inoise_for(3.0))), 3.0, places=9)

    def test_worst_of_both_states(self):
        for low, high in ((2.4, 1.9), (1.9, 2.4)):
            with self.subTest(low=low, high=high):
                self.write_state("low", {68: low})
                self.write_state("high", {76: high})
                values, _ = noise.figures(self.folder)
                self.assertAlmostEqual(values["nf_max_db"], 2.4, places=6)
        result = run_command("noise", self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(parse_figures(result.stdout)["nf_max_db"], 2.4, places=6)

    def test_worst_over_leads(self):
        for shortest, longest in ((2.6, 2.1), (2.1, 2.6)):
            with self.subTest(shortest=shortest, longest=longest):
                self.write_state("low", {68: 1.9})
                self.write_state("high", {76: 1.9})
                self.write_state("high", {76: shortest}, leads=SUPPLY_LEADS[:1])
                self.write_state("low", {68: longest}, leads=SUPPLY_LEADS[-1:])
                values, details = noise.figures(self.folder)
                self.assertAlmostEqual(values["nf_max_db"], 2.6, places=6)
                self.assertEqual(len(details), 2 * len(SUPPLY_LEADS))

    def test_bad_input_fails(self):
        self.write_state("low", {})
        self.assertFails(noise)
        self.write_state("high", {}, leads=SUPPLY_LEADS[:-1])
        self.assertFails(noise, SUPPLY_LEADS[-1])
        with open(self.path(f"noise_high_{LEAD}.txt"), "w") as handle:
            handle.write(" frequency inoise_spectrum\n 3.6e9 1e-9\n 3.7e9\n")
        self.assertFails(noise)
        write_wrdata(self.path(f"noise_high_{LEAD}.txt"), ("frequency", [3.6e9, 3.7e9, 3.8e9]),
                     [("inoise_spectrum", [1e-9] * 3)])
        self.assertFails(noise)

    def test_resistor_network_in_ngspice(self):
        """F = 1 + (Rs / Rsh) (T / T0) with Rs at T0 and a noiseless load."""
        simulator = shutil.which("ngspice")
        if simulator is None:
            self.fail("ngspice is not on the PATH")
        shunt = 200.0
        for celsius in (27.0, 100.0):
            with self.subTest(temp=celsius):
                inoise = self.simulate(simulator, shunt, celsius)
                expected = 1 + (50.0 / shunt) * (celsius + 273.15) / 290.0
                np.testing.assert_allclose(noise.noise_factor(inoise), expected, rtol=2e-6)

    def simulate(self, simulator, shunt, celsius):
        deck = self.path(f"resistors_{celsius:g}.cir")
        output = self.path(f"resistors_{celsius:g}.txt")
        with open(deck, "w") as handle:
            handle.write(f"""* noise factor of a resistor network
vin in 0 dc 0 ac 1
rs in a 50 dtemp={16.85 - celsius:.2f}
rsh a 0 {shunt:g}
rload a 0 1k noisy=0
.temp {celsius:g}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(a) vin lin 11 3.4e9 3.8e9
setplot noise1
wrdata {output} inoise_spectrum
.endc
.end
""")
        result = subprocess.run([simulator, "-b", deck], cwd=self.folder, capture_output=True,
                                text=True)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        data = wrdata.read(output, ("inoise_spectrum",), scale="frequency")
        self.assertEqual(data["frequency"].size, 11)
        return data["inoise_spectrum"]


# Supply rejection

def jittered_time(duration, count, seed):
    """Non-uniform time steps from 0 to duration, as a transient would give."""
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count - 1)
    return np.concatenate([[0.0], np.cumsum(steps)]) * duration / steps.sum()


SUPPLY_TONE_DB = {1e6: 36.0, 3e6: 44.3, 10e6: 39.4, 30e6: 40.2, 100e6: 53.8}


def psrr_tone(frequency, ratio_db, bias, local):
    """Supply and emitter current of one tone of the sequence, local time from its start.

    The ratio holds over the measured periods. Over the settling period the emitter ripple
    is three times larger, so a window placed on it gives another figure.
    """
    supply, ripple = 2.2, 0.01
    period = 1 / frequency
    omega = 2 * np.pi * frequency
    centre = (psrr.SETTLING_PERIODS + psrr.PERIODS / 2) * period
    current_ripple = bias * (ripple / supply) / amplitude(ratio_db)
    settling = local < psrr.SETTLING_PERIODS * period
    vdd = supply + ripple * np.cos(omega * local + 0.3) + 1e-3 * frequency * (local - centre)
    swing = np.where(settling, 3 * current_ripple, current_ripple)
    # Emitter current flows out of the device, so its sign is negative.
    ie = -(bias + 2e-5 * frequency * (local - centre) + swing * np.sin(omega * local))
    return vdd, ie


def psrr_record(ratios=SUPPLY_TONE_DB, tone_on=40e-6, cut=None, points_per_period=300, seed=1):
    """One record as the deck writes it: the tones in the deck's sequence from the first one's start.

    Each tone has its known ratio over its measured periods and a mean current of its own, so
    a window placed on another tone gives another figure. The record is continuous from one
    tone to the next: the step between them decays over the settling period, as a transient
    would. It ends cut seconds after the first tone's start, or after the last tone.
    """
    periods = psrr.SETTLING_PERIODS + psrr.PERIODS
    times, supplies, currents = [], [], []
    begin, previous = 0.0, (2.2 - 0.05, -2.8e-3)
    for index, frequency in enumerate(psrr.SEQUENCE):
        period = 1 / frequency
        # a point at each period's start, as the deck's breakpoints give
        local = np.concatenate([
            (count + jittered_time(1, points_per_period + 1, seed + periods * index + count)[:-1])
            * period for count in range(periods)])
        local = np.append(local, periods * period)
        bias = (3 + 0.2 * index) * 1e-3
        tone = psrr_tone(frequency, ratios[frequency], bias, local)
        settling = local < psrr.SETTLING_PERIODS * period
        decay = np.where(settling, np.exp(-4 * local / period), 0.0)
        vdd, ie = (values + (before - values[0]) * decay for values, before in zip(tone, previous))
        previous = (vdd[-1], ie[-1])
        last = index == len(psrr.SEQUENCE) - 1
        times.append(begin + (local if last else local[:-1]))
        supplies.append(vdd if last else vdd[:-1])
        currents.append(ie if last else ie[:-1])
        begin += periods * period
    time, vdd, ie = (np.concatenate(parts) for parts in (times, supplies, currents))
    if cut is not None:
        kept = time <= cut
        time, vdd, ie = time[kept], vdd[kept], ie[kept]
    return tone_on + time, vdd, ie


def psrr_window_end(frequency):
    """Time from the first tone's start to the end of this tone's measured periods."""
    return psrr.tone_start(frequency) + (psrr.SETTLING_PERIODS + psrr.PERIODS) / frequency


class PsrrTest(Folder):
    def write_record(self, ratios=SUPPLY_TONE_DB, **record):
        time, vdd, ie = psrr_record(ratios, **record)
        write_wrdata(self.path(psrr.RECORD), ("time", time), [("vdd", vdd), ("ie", ie)])

    def test_known_ratio_of_each_tone(self):
        for tone_on in (0.0, 40e-6):
            with self.subTest(tone_on=tone_on):
                time, vdd, ie = psrr_record(tone_on=tone_on)
                for frequency, ratio in SUPPLY_TONE_DB.items():
                    self.assertAlmostEqual(psrr.ratio_db(time, vdd, ie, frequency), ratio, places=2)
        self.write_record()
        values, details = psrr.figures(self.folder)
        self.assertEqual(details, [f"tone {frequency / 1e6:g} MHz: {ratio:.2f} dB"
                                   for frequency, ratio in SUPPLY_TONE_DB.items()])
        self.assertAlmostEqual(values["min_db"], 36.0, places=2)

    def test_deck_plays_the_sequence(self):
        # The measurement places each window from the deck's order and lengths.
        with open(os.path.join(ROOT, "benches", "psrr.sp")) as handle:
            deck = handle.read()
        tones = dict(re.findall(r"\btone(\d)=(\d+)meg\b", deck))
        self.assertEqual([float(tones[str(index)]) * 1e6 for index in range(1, 6)],
                         list(psrr.SEQUENCE))
        self.assertEqual(re.findall(r"\btone_periods=(\d+)\b", deck),
                         [str(psrr.SETTLING_PERIODS + psrr.PERIODS)])
        self.assertEqual(sorted(psrr.SEQUENCE), list(psrr.TONES))

    def test_record_from_first_tone_start(self):
        for frequency in psrr.SEQUENCE:
            end = psrr_window_end(frequency)
            needed = f"{end * 1e9:.4g} ns"
            with self.subTest(frequency=frequency, cut="inside its window"):
                cut = end - 0.5 / frequency
                time, vdd, ie = psrr_record(cut=cut)
                with self.assertRaisesRegex(
                        MeasureError, f" {frequency / 1e6:g} MHz tone, {needed} needed"):
                    psrr.ratio_db(time, vdd, ie, frequency)
                self.write_record(cut=cut)
                self.assertFails(psrr, f" {frequency / 1e6:g} MHz tone, {needed} needed")
            with self.subTest(frequency=frequency, cut="after its window"):
                time, vdd, ie = psrr_record(cut=end * (1 + 1e-9))
                self.assertAlmostEqual(psrr.ratio_db(time, vdd, ie, frequency),
                                       SUPPLY_TONE_DB[frequency], places=2)

    def test_lowest_tone(self):
        for ratios in ((31.5, 40, 45, 38, 35), (40, 45, 38, 35, 31.5)):
            with self.subTest(ratios=ratios):
                self.write_record(dict(zip(psrr.TONES, ratios)))
                values, details = psrr.figures(self.folder)
                self.assertAlmostEqual(values["min_db"], 31.5, places=2)
                self.assertEqual(len(details), 5)
                worst = psrr.TONES[ratios.index(31.5)]
                self.assertIn(f"tone {worst / 1e6:g} MHz: 31.50 dB", details)
        result = run_command("psrr", self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(parse_figures(result.stdout)["min_db"], 31.5, places=2)

    def test_bad_input_fails(self):
        with self.subTest("missing file"):
            self.assertFails(psrr, "psrr.txt")
        with self.subTest("short record"):
            self.write_record(cut=0.9 * psrr_window_end(psrr.SEQUENCE[-1]))
            self.assertFails(psrr, "1 MHz tone")
        with self.subTest("few points"):
            self.write_record(points_per_period=40)
            self.assertFails(psrr, "points in the 2 periods")
        with self.subTest("missing vector"):
            time, vdd, ie = psrr_record()
            write_wrdata(self.path(psrr.RECORD), ("time", time), [("vdd", vdd)])
            self.assertFails(psrr)
        with self.subTest("complex vector"):
            write_wrdata(self.path(psrr.RECORD), ("time", time), [("vdd", vdd), ("ie", ie + 0j)])
            self.assertFails(psrr, "real vectors")
        self.write_record()
        with self.subTest("garbled"):
            with open(self.path(psrr.RECORD), "a") as handle:
                handle.write(" 1e-6 2.2\n")
            self.assertFails(psrr)
        with self.subTest("time going back"):
            self.write_record()
            with open(self.path(psrr.RECORD), "a") as handle:
                handle.write(" 1e-6 2.2 -3e-3\n")
            self.assertFails(psrr)


# Transient gain

def tran_record(gains, duration=6e-9, points_per_period=100, seed=2):
    """Both copies in one record, the gain held only over the last 2.05 ns."""
    count = int(duration * max(tran.TONES.values()) * points_per_period)
    time = jittered_time(duration, count, seed)
    settled = time >= duration - 2.05e-9
    vectors = []
    for (copy, frequency), gain in zip(tran.TONES.items(), gains):
        omega = 2 * np.pi * frequency
        emf = 0.02 * np.sin(omega * time)
        swing = np.where(settled, 0.01 * amplitude(gain), 0.001)
        out = 1.2 + swing * np.sin(omega * time + 2.0) + 0.05 * np.cos(2 * omega * time)
        vectors += [(f"emf_{copy}", emf), (f"out_{copy}", out)]
    return time, vectors


class TranTest(Folder):
    def write(self, gains, **record):
        time, vectors = tran_record(gains, **record)
        write_wrdata(self.path("tran.txt"), ("time", time), vectors)

    def test_lower_copy(self):
        for gains in ((14.3, 16.0), (16.0, 14.3)):
            with self.subTest(gains=gains):
                self.write(gains)
                values, details = tran.figures(self.folder)
                self.assertAlmostEqual(values["gain_db"], 14.3, places=2)
                self.assertEqual(len(details), 2)
        result = run_command("tran", self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(parse_figures(result.stdout)["gain_db"], 14.3, places=2)

    def test_bad_input_fails(self):
        with self.subTest("missing file"):
            self.assertFails(tran)
        with self.subTest("sparse"):
            self.write((15, 15), points_per_period=15)
            self.assertFails(tran)
        with self.subTest("short"):
            self.write((15, 15), duration=1.8e-9)
            self.assertFails(tran)
        with self.subTest("missing vector"):
            time, vectors = tran_record((15, 15))
            write_wrdata(self.path("tran.txt"), ("time", time), vectors[:3])
            self.assertFails(tran)

    def test_tone_amplitude(self):
        grid = uniform_grid(1e-9, 3.5e9, 7, 64)
        phase = 2 * np.pi * 3.5e9 * grid
        samples = 0.7 + 0.25 * np.sin(phase + 1.0) + 0.1 * np.cos(2 * phase)
        self.assertAlmostEqual(tone_amplitude(grid, samples, 3.5e9), 0.25, places=12)

    def test_no_folder_fails(self):
        result = run_command("tran")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("SIGNOFF_DIR", result.stderr)


if __name__ == "__main__":
    unittest.main()
