"""Tests of the datasheet plot generator's readers, on hand-written and synthetic run folders."""

import contextlib
import importlib.util
import io
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "plots"

specification = importlib.util.spec_from_file_location("plots", ROOT / "characterise" / "plots.py")
plots = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plots)

from measure import MeasureError, psrr  # noqa: E402

READ_ERRORS = (plots.PlotError, MeasureError)
CORNERS = {"tt": (2.2, 27.0), "ss_cold": (2.0, -40.0), "ff_hot": (2.4, 100.0)}
TONE_RATIOS_DB = {1e6: 42.0, 3e6: 31.0, 10e6: 35.0, 30e6: 38.0, 100e6: 45.0}


def write_psrr(folder, ratios=TONE_RATIOS_DB, periods=3):
    """The record as the psrr bench writes it: the tones one after another from the first one's
    start, in the deck's order, periods each."""
    vdd, ripple, current = 2.2, 0.01, 5e-3
    tone_on = 40e-6
    times, supplies, emitters = [], [], []
    begin = tone_on
    for frequency in psrr.SEQUENCE:
        local = np.arange(periods * 256) / (256 * frequency)
        phase = 2 * np.pi * frequency * local
        relative = ripple / vdd / 10 ** (ratios[frequency] / 20)
        times.append(begin + local)
        supplies.append(vdd + ripple * np.sin(phase))
        # the emitter current falls as the supply rises, so its sign must not matter
        emitters.append(current * (1 - relative * np.sin(phase)))
        begin += periods / frequency
    times.append([begin])
    supplies.append([vdd])
    emitters.append([current])
    with open(Path(folder) / psrr.RECORD, "w") as handle:
        handle.write(" time vdd ie\n")
        for row in zip(*(np.concatenate(parts) for parts in (times, supplies, emitters))):
            handle.write(" " + " ".join(f"{value: .12e}" for value in row) + "\n")


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="plots_"))
        self.addCleanup(shutil.rmtree, self.folder)

    def run_dir(self, corners=tuple(CORNERS)):
        """A run tree as signoff sim leaves it, the hand-written case in every bench folder."""
        for corner in corners:
            vdd, temp = CORNERS[corner]
            for bench in plots.BENCHES:
                # psrr rows all sweep the temperature, so its run carries it in the name
                name = f"{corner}_temp_{temp:g}" if bench == "psrr" else corner
                folder = self.folder / f"{bench}_{corner}" / "spec" / bench / name
                folder.mkdir(parents=True)
                deck = (CASES / "run" / "run.sp").read_text()
                deck = deck.replace(".temp -40", f".temp {temp:g}")
                deck = deck.replace(".param vdd=2.0", f".param vdd={vdd:g}")
                (folder / "run.sp").write_text(deck)
                shutil.copy(CASES / "run" / "cells.spice", folder)
                if bench == "psrr":
                    write_psrr(folder)
                else:
                    prefix = "sp" if bench == "sparam" else bench
                    for path in (CASES / "run").glob(f"{prefix}_*.txt"):
                        shutil.copy(path, folder)
        return self.folder


class ConversionTest(unittest.TestCase):
    def test_magnitude_db_known_answers(self):
        values = [0.1, 3 + 4j, -0.5j, 2.0, -8.0]
        expected = [-20.0, 13.979400, -6.020600, 6.020600, 18.061800]
        np.testing.assert_allclose(plots.magnitude_db(values), expected, atol=1e-6)

    def test_magnitude_db_refuses_zero_and_nan(self):
        for values in ([0.5, 0.0], [0.5, complex(math.nan, 0)], [math.inf]):
            with self.subTest(values=values):
                with self.assertRaises(plots.PlotError):
                    plots.magnitude_db(values)

    def test_peak_either_order(self):
        frequency = np.array([3.4e9, 3.5e9, 3.6e9])
        self.assertEqual(plots.peak(frequency, np.array([12.0, 10.0, 11.0])), (3.4e9, 12.0))
        self.assertEqual(plots.peak(frequency, np.array([11.0, 10.0, 12.0])), (3.6e9, 12.0))

    def test_band_edges(self):
        self.assertTrue(plots.in_band(3.4e9, "low"))
        self.assertTrue(plots.in_band(3.6e9, "low"))
        self.assertTrue(plots.in_band(3.6e9, "high"))
        self.assertFalse(plots.in_band(3.39e9, "low"))
        self.assertFalse(plots.in_band(3.61e9, "low"))
        self.assertFalse(plots.in_band(3.59e9, "high"))
        self.assertFalse(plots.in_band(3.81e9, "high"))


class SparamTest(unittest.TestCase):
    def test_known_file(self):
        frequency, curves = plots.read_sparams(CASES / "run", "low")
        np.testing.assert_allclose(
            frequency / 1e9, [3.0, 3.4, 3.45, 3.5, 3.55, 3.6, 3.65, 3.7, 3.8, 4.2])
        np.testing.assert_allclose(curves["s21"][[0, 1, 3, 7, 9]],
                                   [13.979400, 15.563025, 18.061800, 13.979400, 6.020600],
                                   atol=1e-6)
        np.testing.assert_allclose(curves["s11"][[0, 3, 9]], [-20.0, -13.979400, -20.0],
                                   atol=1e-6)
        np.testing.assert_allclose(curves["s22"][[0, 1, 3, 9]],
                                   [-12.041200, -13.979400, -6.020600, -40.0], atol=1e-6)

    def test_states_are_their_own_files(self):
        low = plots.read_sparams(CASES / "run", "low")[1]["s21"]
        high = plots.read_sparams(CASES / "run", "high")[1]["s21"]
        self.assertAlmostEqual(low.max(), 18.061800, places=5)
        self.assertAlmostEqual(high.max(), 20.0, places=5)

    def test_garbled_or_short_sweep_fails(self):
        for state in ("low", "high"):
            with self.subTest(state=state):
                with self.assertRaises(READ_ERRORS):
                    plots.read_sparams(CASES / "garbled", state)

    def test_missing_file_fails(self):
        with self.assertRaises(READ_ERRORS):
            plots.read_sparams(CASES / "schematic", "low")


class NoiseTest(unittest.TestCase):
    def test_known_file(self):
        frequency, figure = plots.read_noise(CASES / "run", "low")
        np.testing.assert_allclose(frequency / 1e9, [3.4, 3.45, 3.5, 3.55, 3.6])
        np.testing.assert_allclose(figure, [0.0, 3.010300, 6.020600, 3.010300, 0.0], atol=1e-5)
        figure = plots.read_noise(CASES / "run", "high")[1]
        np.testing.assert_allclose(figure, [6.020600, 3.010300, 0.0, 3.010300, 3.010300],
                                   atol=1e-5)

    def test_garbled_files_fail(self):
        for state in ("low", "high"):
            with self.subTest(state=state):
                with self.assertRaises(READ_ERRORS):
                    plots.read_noise(CASES / "garbled", state)

    def test_wrong_band_fails(self):
        folder = Path(tempfile.mkdtemp(prefix="plots_"))
        self.addCleanup(shutil.rmtree, folder)
        shutil.copy(CASES / "run" / "noise_low_1n.txt", folder / "noise_high_1n.txt")
        with self.assertRaises(READ_ERRORS):
            plots.read_noise(folder, "high")


class PsrrTest(Folder):
    def test_known_ratios_in_tone_order(self):
        write_psrr(self.folder)
        tones, ratios = plots.read_psrr(self.folder)
        np.testing.assert_array_equal(tones, [1e6, 3e6, 10e6, 30e6, 100e6])
        np.testing.assert_allclose(ratios, [42.0, 31.0, 35.0, 38.0, 45.0], atol=0.01)

    def test_missing_record_fails(self):
        write_psrr(self.folder)
        os.remove(self.folder / psrr.RECORD)
        with self.assertRaises(READ_ERRORS):
            plots.read_psrr(self.folder)

    def test_unsteady_tone_either_order(self):
        frequency = 10e6
        time = np.arange(2 * 256 + 1) / (256 * frequency)
        phase = 2 * np.pi * frequency * time
        for first, second in ((1.0, 0.8), (0.8, 1.0), (1.0, 0.95)):
            with self.subTest(first=first, second=second):
                values = np.where(time < 1 / frequency, first, second) * np.sin(phase)
                if min(first, second) / max(first, second) < 0.9:
                    with self.assertRaises(plots.PlotError):
                        plots.steady_tone(time, values, frequency, 0.0, "record")
                else:
                    plots.steady_tone(time, values, frequency, 0.0, "record")

    def test_short_record_fails(self):
        write_psrr(self.folder, periods=1)
        with self.assertRaises(READ_ERRORS):
            plots.read_psrr(self.folder)


class ConditionsTest(Folder):
    def test_known_deck(self):
        self.assertEqual(plots.read_conditions(CASES / "run"), (2.0, -40.0))

    def test_schematic_cells_fail(self):
        with self.assertRaises(plots.PlotError):
            plots.read_conditions(CASES / "schematic")

    def test_deck_without_temperature_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.read_conditions(CASES / "garbled")

    def test_conflicting_supplies_fail(self):
        deck = (CASES / "run" / "run.sp").read_text()
        shutil.copy(CASES / "run" / "cells.spice", self.folder)
        (self.folder / "run.sp").write_text(deck.replace(".end\n", ".param vdd=2.4\n.end\n"))
        with self.assertRaises(plots.PlotError):
            plots.read_conditions(self.folder)

    def test_other_conditions_fail(self):
        plots.check_conditions(CASES / "run", (2.0, -40.0))
        for expected in ((2.0, 100.0), (2.4, -40.0), (2.0, 40.0)):
            with self.subTest(expected=expected):
                with self.assertRaises(plots.PlotError):
                    plots.check_conditions(CASES / "run", expected)

    def test_corners_of_the_configuration(self):
        self.assertEqual(plots.corner_table(), CORNERS)
        self.assertEqual(list(plots.corner_table()), list(plots.CORNERS))

    def test_configuration_without_corner_fails(self):
        config = self.folder / "nokit.toml"
        config.write_text('kit = "nokit"\n\n[[corner]]\nname = "tt"\nvdd = 2.2\ntemp = 27\n')
        with self.assertRaises(plots.PlotError):
            plots.corner_table(config)
        config.write_text('include = "absent.toml"\n')
        with self.assertRaises(plots.PlotError):
            plots.corner_table(config)


class FolderTest(Folder):
    def test_corner_then_corner_and_temperature(self):
        base = self.folder / "psrr_ff_hot" / "spec" / "psrr"
        (base / "ff_hot_temp_-40").mkdir(parents=True)
        with self.assertRaises(plots.PlotError):
            plots.run_folder(self.folder, "psrr", "ff_hot", 100.0)
        (base / "ff_hot_temp_100").mkdir()
        self.assertEqual(plots.run_folder(self.folder, "psrr", "ff_hot", 100.0),
                         base / "ff_hot_temp_100")
        (base / "ff_hot").mkdir()
        self.assertEqual(plots.run_folder(self.folder, "psrr", "ff_hot", 100.0), base / "ff_hot")


class CollectTest(Folder):
    def test_whole_run_tree(self):
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            results = plots.collect(self.run_dir(), CORNERS)
        self.assertEqual(len(printed.getvalue().splitlines()), 9)
        self.assertIn("psrr_ff_hot/spec/psrr/ff_hot_temp_100\n", printed.getvalue())
        self.assertEqual(list(results), list(plots.CORNERS))
        result = results["ff_hot"]
        self.assertEqual(result["conditions"], (2.4, 100.0))
        self.assertAlmostEqual(result["sparam"]["high"][1]["s21"].max(), 20.0, places=5)
        self.assertAlmostEqual(result["noise"]["low"][1].max(), 6.0206, places=4)
        self.assertAlmostEqual(result["psrr"][1].min(), 31.0, places=2)

        lines = plots.summary(results)
        self.assertEqual(len(lines), 3 * len(plots.CORNERS))
        low, high, rejection = lines[:3]
        self.assertIn("S21 peak 18.06 dB at 3.50 GHz,", low)
        self.assertNotIn("outside", low)
        self.assertIn("S21 peak 20.00 dB at 4.20 GHz, outside its band", high)
        self.assertIn("S21 15.56 dB min and S11 -13.98 dB max in band", low)
        self.assertIn("S21 15.56 dB min and S11 -10.46 dB max in band", high)
        self.assertIn("31.00 dB min at 3 MHz", rejection)

    def test_missing_corner_fails(self):
        run_dir = self.run_dir(("tt", "ss_cold"))
        with self.assertRaises(plots.PlotError):
            plots.collect(run_dir, CORNERS)

    def test_swapped_corner_fails(self):
        run_dir = self.run_dir()
        with self.assertRaises(plots.PlotError):
            plots.collect(run_dir, {"tt": CORNERS["ff_hot"], "ff_hot": CORNERS["tt"]})

    def test_command_fails_without_runs(self):
        result = subprocess.run(
            [sys.executable, str(ROOT / "characterise" / "plots.py"), "--reuse",
             "--run-dir", str(self.folder), "--output-dir", str(self.folder / "out")],
            capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no run folder", result.stderr)
        self.assertFalse((self.folder / "out").exists())


class SimulateTest(Folder):
    def test_missed_row_passes_and_old_data_is_cleared(self):
        # exit status 1 is a missed row, such as a tt-only row forced to another corner
        stale = self.folder / "sparam_ff_hot"
        stale.mkdir()
        (stale / "sp_low_1n.txt").write_text("left by an earlier run\n")
        missed = subprocess.CompletedProcess(args=[], returncode=1)
        with mock.patch.object(plots.subprocess, "run", return_value=missed):
            with contextlib.redirect_stdout(io.StringIO()):
                plots.simulate(self.folder, "sparam", "ff_hot")
        self.assertFalse(stale.exists())

    def test_failed_simulation_raises(self):
        failed = subprocess.CompletedProcess(args=[], returncode=2)
        with mock.patch.object(plots.subprocess, "run", return_value=failed) as run:
            with self.assertRaises(plots.PlotError), contextlib.redirect_stdout(io.StringIO()):
                plots.simulate(self.folder, "noise", "ss_cold")
        command = run.call_args.args[0]
        self.assertEqual(command[:4], ["signoff", "sim", "signoff/lna.toml", "noise"])
        self.assertIn("--corner", command)
        self.assertEqual(command[command.index("--corner") + 1], "ss_cold")
        self.assertEqual(command[command.index("--samples") + 1], "0")
        self.assertEqual(command[command.index("--out") + 1], str(self.folder / "noise_ss_cold"))


class MatplotlibTest(unittest.TestCase):
    def test_missing_matplotlib_fails(self):
        with mock.patch.dict(sys.modules, {"matplotlib": None}):
            with self.assertRaises(plots.PlotError):
                plots.pyplot()


if __name__ == "__main__":
    unittest.main()
