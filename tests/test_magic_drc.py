"""Tests of the Magic DRC log check on small logs in tests/cases/magic_drc."""

import os
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "magic_drc")
sys.path.insert(0, os.path.join(ROOT, "layout"))

import magic_drc_check  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def run(log, pending):
    return subprocess.run([sys.executable, os.path.join(ROOT, "layout", "magic_drc_check.py"),
                           case(log), case(pending)], capture_output=True, text=True)


class MagicDrcCheckTest(unittest.TestCase):
    def test_counts_per_rule(self):
        counts = magic_drc_check.read_log(case("two_rules.log"))
        self.assertEqual(dict(counts), {"CntB.b": 2, "LU.d": 1})

    def test_clean_log_passes(self):
        result = run("clean.log", "pending_none")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn("0 errors, 0 rules not listed", result.stdout)

    def test_listed_rules_pass(self):
        result = run("two_rules.log", "pending_both")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)

    def test_unlisted_rule_fails(self):
        for pending in ("pending_one", "pending_none"):
            with self.subTest(pending):
                result = run("two_rules.log", pending)
                self.assertEqual(result.returncode, 1)
                self.assertIn("LU.d: 1 errors, NOT LISTED", result.stdout)

    def test_listed_rule_that_no_longer_fails(self):
        result = run("clean.log", "pending_one")
        self.assertEqual(result.returncode, 1)
        self.assertIn("remove the row", result.stdout)

    def test_bad_input_fails(self):
        for log, pending in (("unfinished.log", "pending_both"), ("short_total.log", "pending_both"),
                             ("garbled.log", "pending_both"), ("missing.log", "pending_both"),
                             ("two_rules.log", "pending_no_reason")):
            with self.subTest(log=log, pending=pending):
                result = run(log, pending)
                self.assertEqual(result.returncode, 1)
                self.assertIn("error", result.stderr)


if __name__ == "__main__":
    unittest.main()
