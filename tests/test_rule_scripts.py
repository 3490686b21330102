"""Tests of the LU.b and wide-metal rule scripts on small layouts from tests/cases/rule_scripts."""

import concurrent.futures
import os
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "rule_scripts")
LU_B = os.path.join(ROOT, "layout", "rule_lu_b.py")
WIDE_METAL = os.path.join(ROOT, "layout", "rule_wide_metal.py")

# layout name and the case files drawn into it
LAYOUTS = {
    "lu_violations": ["lu_violations"],
    "lu_clean": ["lu_clean"],
    "lu_no_psd": ["lu_no_psd"],
    "wide_violations": ["metal_markers", "wide_violations"],
    "wide_orders": ["metal_markers", "wide_orders"],
    "wide_thresholds": ["metal_markers", "wide_thresholds"],
    "wide_clean": ["metal_markers", "wide_clean"],
    "no_topmetal2": ["metal_markers_no_topmetal2"],
    "empty_top": ["empty"],
    "no_cell": [],
}

# run name, script, input file and extra -rd settings
RUNS = {
    "lu_violations": (LU_B, "lu_violations.gds", []),
    "lu_clean": (LU_B, "lu_clean.gds", []),
    "lu_no_psd": (LU_B, "lu_no_psd.gds", []),
    "lu_no_activ": (LU_B, "wide_clean.gds", []),
    "lu_missing": (LU_B, "missing.gds", []),
    "lu_garbled": (LU_B, "garbled.gds", []),
    "lu_truncated": (LU_B, "truncated.gds", []),
    "lu_no_cell": (LU_B, "no_cell.gds", []),
    "lu_wrong_top": (LU_B, "lu_clean.gds", ["top=no_such_cell"]),
    "lu_named_top": (LU_B, "lu_violations.gds", ["top=top"]),
    "wide_violations": (WIDE_METAL, "wide_violations.gds", []),
    "wide_orders": (WIDE_METAL, "wide_orders.gds", []),
    "wide_thresholds": (WIDE_METAL, "wide_thresholds.gds", []),
    "wide_clean": (WIDE_METAL, "wide_clean.gds", []),
    "wide_no_topmetal2": (WIDE_METAL, "no_topmetal2.gds", []),
    "wide_empty_top": (WIDE_METAL, "empty_top.gds", []),
    "wide_missing": (WIDE_METAL, "missing.gds", []),
    "wide_garbled": (WIDE_METAL, "garbled.gds", []),
}

VIOLATION = re.compile(r"^(\S+) at \((-?[0-9]+\.[0-9]{3}), (-?[0-9]+\.[0-9]{3})\) um: (.+)$")
INFO = re.compile(r"^(N\+ outside a well: .*|(Metal[1-5]|TopMetal2): [0-9]+ shapes)$")
TOTAL = re.compile(r"^(LU\.b|wide-metal spacing): ([0-9]+ violations|not run)$")

# klayout spends about two seconds starting up, so the runs go two at a time
WORKERS = min(2, os.cpu_count() or 1)

folder = None
results = {}


def klayout(script, settings):
    arguments = ["klayout", "-zz", "-r", script]
    for setting in settings:
        arguments += ["-rd", setting]
    return subprocess.run(arguments, capture_output=True, text=True)


def setUpModule():
    global folder
    folder = tempfile.mkdtemp(prefix="rule_scripts_")

    layouts = ",".join(f"{name}:{'+'.join(cases)}" for name, cases in LAYOUTS.items())
    drawn = klayout(os.path.join(CASES, "draw.py"), [f"outdir={folder}", f"layouts={layouts}"])
    if drawn.returncode != 0:
        raise RuntimeError(f"drawing the test layouts failed: {drawn.stdout}{drawn.stderr}")

    # a GDS cut short after its first records
    with open(os.path.join(folder, "lu_violations.gds"), "rb") as handle:
        head = handle.read(300)
    with open(os.path.join(folder, "truncated.gds"), "wb") as handle:
        handle.write(head)
    # a text file under a GDS name
    shutil.copy(os.path.join(CASES, "garbled.txt"), os.path.join(folder, "garbled.gds"))

    def run(item):
        name, (script, gds, settings) = item
        return name, klayout(script, [f"gds={os.path.join(folder, gds)}"] + settings)

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        results.update(pool.map(run, RUNS.items()))


def tearDownModule():
    if folder:
        shutil.rmtree(folder, ignore_errors=True)


class Report:
    """Violations and total of one run. Every line of its output must be known."""

    def __init__(self, result):
        self.result = result
        self.violations = []
        self.info = []
        self.total = None
        for line in result.stdout.splitlines():
            violation = VIOLATION.match(line)
            if violation:
                rule, x, y, detail = violation.groups()
                self.violations.append((rule, float(x), float(y), detail))
            elif INFO.match(line):
                self.info.append(line)
            elif TOTAL.match(line) and self.total is None:
                self.total = TOTAL.match(line).group(2)
            else:
                raise AssertionError(f"unexpected output line {line!r}")


class RuleScriptTest(unittest.TestCase):
    def report(self, name, code):
        result = results[name]
        self.assertEqual(result.returncode, code, result.stdout + result.stderr)
        return Report(result)

    def assert_violations(self, report, expected):
        """expected: rule, x, y and a piece of the detail, in any order."""
        self.assertEqual(report.total, f"{len(expected)} violations")
        found = sorted(report.violations)
        self.assertEqual(len(found), len(expected), found)
        for rule, x, y, detail in sorted(expected):
            matches = [item for item in found if item[0] == rule
                       and abs(item[1] - x) <= 0.002 and abs(item[2] - y) <= 0.002]
            self.assertEqual(len(matches), 1, f"{rule} at ({x}, {y}) in {found}")
            self.assertIn(detail, matches[0][3])

    def assert_not_run(self, name, message):
        result = results[name]
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
        self.assertIn(message, result.stderr)
        self.assertEqual(Report(result).total, "not run")
        self.assertNotRegex(result.stdout, r"[0-9]+ violations")


class LuBTest(RuleScriptTest):
    def test_beyond_reach(self):
        report = self.report("lu_violations", 1)
        self.assert_violations(report, [
            ("LU.b", 24.0, 1.0, "8.000 um2 of N+"),
            ("LU.b", -25.0, 101.0, "20.000 um2 of N+"),
            ("LU.b", 56.0, 201.0, "16.000 um2 of N+"),
            ("LU.b", 11.0, 301.0, "4.000 um2 of N+"),
            ("LU.b", 16.15, 416.15, "0.007 um2 of N+"),
            ("LU.b", 22.005, 501.0, "0.020 um2 of N+"),
        ])
        self.assertIn("N+ outside a well: 6 areas, 140.030 um2; substrate ties: 5", report.info)

    def test_within_reach(self):
        report = self.report("lu_clean", 0)
        self.assertEqual(report.total, "0 violations")
        self.assertEqual(report.violations, [])
        self.assertIn("N+ outside a well: 3 areas, 43.970 um2; substrate ties: 1", report.info)

    def test_named_top(self):
        report = self.report("lu_named_top", 1)
        self.assertEqual(report.total, "6 violations")

    def test_missing_layers(self):
        self.assert_not_run("lu_no_psd", "missing layer pSD (14/0)")
        self.assert_not_run("lu_no_activ", "missing layer Activ (1/0)")

    def test_bad_input(self):
        self.assert_not_run("lu_missing", "no such file")
        self.assert_not_run("lu_garbled", "not a GDS file")
        self.assert_not_run("lu_truncated", "unreadable GDS")
        self.assert_not_run("lu_no_cell", "no top cell")
        self.assert_not_run("lu_wrong_top", "no cell named no_such_cell")


class WideMetalTest(RuleScriptTest):
    def test_one_of_each_kind(self):
        report = self.report("wide_violations", 1)
        self.assert_violations(report, [
            ("M1.e", 0.6, 10.0, "space 0.200 um < 0.22 um over 20.000 um"),
            ("M2.e", 20.615, 10.0, "space 0.230 um < 0.24 um over 20.000 um"),
            ("M3.f", 52.25, 6.0, "space 0.500 um < 0.6 um over 12.000 um"),
            ("M5.e", 60.615, 10.0, "space 0.230 um < 0.24 um over 20.000 um"),
            ("TM2.bR", 108.0, 30.0, "space 4.000 um < 5 um over 60.000 um"),
        ])

    def test_wide_line_on_the_other_side(self):
        report = self.report("wide_orders", 1)
        self.assert_violations(report, [
            ("M1.e", 0.3, 10.0, "space 0.200 um"),
            ("M2.e", 30.0, -0.115, "space 0.230 um"),
            ("M3.f", 60.25, 6.0, "space 0.500 um"),
            ("TM2.bR", 130.0, -2.0, "space 4.000 um"),
        ])

    def test_just_past_thresholds(self):
        report = self.report("wide_thresholds", 1)
        self.assert_violations(report, [
            ("M1.e", 0.41, 10.0, "space 0.200 um"),
            ("M1.e", 5.6075, 10.0, "space 0.215 um"),
            ("M1.e", 10.6, 5.525, "over 1.050 um"),
            ("M1.e", 15.6, 2.5, "over 5.000 um"),
            ("M3.f", 52.25, 5.025, "over 10.050 um"),
            ("M1.e", 20.6, 10.0, "space 0.200 um"),
        ])

    def test_legal_spacing(self):
        report = self.report("wide_clean", 0)
        self.assertEqual(report.total, "0 violations")
        self.assertEqual(report.violations, [])
        self.assertIn("Metal1: 12 shapes", report.info)
        self.assertIn("TopMetal2: 5 shapes", report.info)

    def test_missing_layers(self):
        self.assert_not_run("wide_no_topmetal2", "missing layer TopMetal2 (134/0)")
        self.assert_not_run("wide_empty_top", "missing layer Metal1 (8/0)")

    def test_bad_input(self):
        self.assert_not_run("wide_missing", "no such file")
        self.assert_not_run("wide_garbled", "not a GDS file")


if __name__ == "__main__":
    unittest.main()
