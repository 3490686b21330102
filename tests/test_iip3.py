"""Tests of the two-tone IIP3 script on records with known tones, and its failures."""

import math
import os
import stat
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "characterise"))

import iip3  # noqa: E402
from common import CharacteriseError  # noqa: E402

PLAN = iip3.tone_plan("low", iip3.QUICK_SPACING, iip3.QUICK_SETTLE, iip3.QUICK_SHIFT)
NAME = PLAN["bench"]


def dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / (2 * iip3.LOAD_RESISTANCE) / 1e-3)


def record(third_low, third_high, tone=0.1, step=5e-12):
    f1, f2 = PLAN["f1"], PLAN["f2"]
    time = np.arange(iip3.TONE_ON, PLAN["stop"] + step / 2, step)
    phase = time - iip3.TONE_ON
    emf = iip3.EMF * (np.sin(2 * np.pi * f1 * phase) + np.sin(2 * np.pi * f2 * phase))
    out = (tone * np.sin(2 * np.pi * f1 * phase + 0.3) + tone * np.sin(2 * np.pi * f2 * phase)
           + third_low * np.cos(2 * np.pi * (2 * f1 - f2) * phase)
           + third_high * np.sin(2 * np.pi * (2 * f2 - f1) * phase - 1.0))
    return time, emf, out


LOG = (f"Transient timepoints = 32001\nRejected timepoints = 12\n"
       f"Total analysis time (seconds) = 4.5\n{NAME} finished\n")


def write_run(folder, time, emf, out, log=LOG):
    rows = ["time emf out"] + [f"{t:.15e} {e:.15e} {o:.15e}" for t, e, o in zip(time, emf, out)]
    (folder / f"{NAME}.txt").write_text("\n".join(rows) + "\n")
    (folder / "run.log").write_text(log)


class Spectrum(unittest.TestCase):
    def test_known_tones(self):
        time, emf, out = record(1e-3, 2e-3)
        result = iip3.spectrum(time, emf, out, PLAN, PLAN["stop"] - PLAN["beat"], "synthetic")
        self.assertAlmostEqual(result["p1"], dbm(0.1), delta=0.02)
        self.assertAlmostEqual(result["p2"], dbm(0.1), delta=0.02)
        self.assertAlmostEqual(result["p3_low"], dbm(1e-3), delta=0.02)
        self.assertAlmostEqual(result["p3_high"], dbm(2e-3), delta=0.02)
        self.assertAlmostEqual(result["iip3_low"], -10.0, delta=0.02)
        self.assertAlmostEqual(result["iip3_high"], -30 + (dbm(0.1) - dbm(2e-3)) / 2, delta=0.02)

    def test_lower_side_is_the_figure_in_both_orders(self):
        for low, high in ((1e-3, 2e-3), (2e-3, 1e-3)):
            time, emf, out = record(low, high)
            result = iip3.spectrum(time, emf, out, PLAN, PLAN["stop"] - PLAN["beat"], "synthetic")
            self.assertAlmostEqual(result["iip3"], -30 + (dbm(0.1) - dbm(2e-3)) / 2, delta=0.02)
            self.assertEqual(result["iip3"], min(result["iip3_low"], result["iip3_high"]))

    def test_coarse_grid_fails(self):
        time, emf, out = record(1e-3, 1e-3, step=40e-12)
        with self.assertRaises(CharacteriseError):
            iip3.spectrum(time, emf, out, PLAN, PLAN["stop"] - PLAN["beat"], "synthetic")

    def test_short_record_fails(self):
        time, emf, out = record(1e-3, 1e-3)
        keep = time < PLAN["stop"] - 1e-9
        with self.assertRaises(CharacteriseError):
            iip3.spectrum(time[keep], emf[keep], out[keep], PLAN, PLAN["stop"] - PLAN["beat"],
                          "synthetic")


class RunFolder(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def test_good_run(self):
        write_run(self.folder, *record(1e-3, 2e-3))
        result = iip3.measure_case(self.folder, PLAN, 7.0)
        self.assertAlmostEqual(result["iip3"], -30 + (dbm(0.1) - dbm(2e-3)) / 2, delta=0.02)
        self.assertAlmostEqual(result["early"]["iip3"], -30 + (dbm(0.1) - dbm(2e-3)) / 2, delta=0.02)
        self.assertEqual(result["steps"], 32001)
        self.assertEqual(result["analysis"], 4.5)

    def test_missing_record_fails(self):
        write_run(self.folder, *record(1e-3, 2e-3))
        (self.folder / f"{NAME}.txt").unlink()
        with self.assertRaises(CharacteriseError):
            iip3.measure_case(self.folder, PLAN, 7.0)

    def test_garbled_record_fails(self):
        write_run(self.folder, *record(1e-3, 2e-3))
        path = self.folder / f"{NAME}.txt"
        path.write_text(path.read_text().replace("e-05", "e-O5", 1))
        with self.assertRaises(CharacteriseError):
            iip3.measure_case(self.folder, PLAN, 7.0)

    def test_unfinished_log_fails(self):
        write_run(self.folder, *record(1e-3, 2e-3), log=LOG.replace(f"{NAME} finished", ""))
        with self.assertRaises(CharacteriseError):
            iip3.measure_case(self.folder, PLAN, 7.0)

    def test_simulator_error_fails(self):
        write_run(self.folder, *record(1e-3, 2e-3), log="doAnalyses: TRAN:  Timestep too small\n" + LOG)
        with self.assertRaises(CharacteriseError):
            iip3.measure_case(self.folder, PLAN, 7.0)

    def test_missing_rusage_fails(self):
        write_run(self.folder, *record(1e-3, 2e-3), log=LOG.replace("Transient timepoints", "Steps"))
        with self.assertRaises(CharacteriseError):
            iip3.measure_case(self.folder, PLAN, 7.0)


class Deck(unittest.TestCase):
    def test_title_includes_and_band(self):
        high = iip3.tone_plan("high", iip3.SPACING, iip3.SETTLE, iip3.SHIFT)
        deck = iip3.two_tone_deck(high, 20e-12).splitlines()
        self.assertTrue(deck[0].startswith("LNA two-tone test, band high, 3.7 GHz"))
        self.assertIn(".include $ROOT/lna/lna_core.spice", deck)
        self.assertIn(".include $ROOT/lna/lna.spice", deck)
        self.assertIn("Vband band_drive 0 pwl(0 0 {ramp} {vdd})", deck)
        self.assertFalse([line for line in deck if line.startswith((".lib", ".temp", ".option"))])
        low = iip3.two_tone_deck(PLAN, 20e-12).splitlines()
        self.assertIn("Vband band_drive 0 0", low)
        self.assertIn(f"wrdata {NAME}.txt emf out", low)


class Signoff(unittest.TestCase):
    def fake_signoff(self, script):
        folder = Path(tempfile.mkdtemp())
        tool = folder / "signoff"
        tool.write_text("#!/bin/sh\n" + script)
        tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
        self.addCleanup(os.environ.__setitem__, "PATH", os.environ["PATH"])
        os.environ["PATH"] = f"{folder}:{os.environ['PATH']}"
        return folder

    def test_failed_run_fails(self):
        folder = self.fake_signoff("echo 'deck not found'\nexit 2\n")
        with self.assertRaises(CharacteriseError):
            iip3.run_signoff(folder / "x.toml", PLAN, "tt", "extracted", folder / "out", 60, {})

    def test_run_without_record_fails(self):
        folder = self.fake_signoff("exit 0\n")
        with self.assertRaises(CharacteriseError):
            iip3.run_signoff(folder / "x.toml", PLAN, "tt", "extracted", folder / "out", 60, {})


if __name__ == "__main__":
    unittest.main()
