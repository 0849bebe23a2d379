#!/usr/bin/env python3
"""Tests of the range sweep's own logic"""
import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import sweep  # noqa: E402

CASES = ROOT / "tests" / "cases" / "sweep"
BODY = ".include x\n\n.control\nset num_threads=1\ntran 5n 160u 0 50n\n.include r\n.endc\n.end\n"


class ParseRun(unittest.TestCase):
    def test_known_answer(self):
        code, x_in, points = sweep.parse_run((CASES / "signoff.log").read_text())
        self.assertEqual(code, 5)
        self.assertAlmostEqual(x_in, 5.2105)
        self.assertEqual(points, 112)

    def test_missing_points_fail(self):
        with self.assertRaises(sweep.BenchError):
            sweep.parse_run((CASES / "no_points.log").read_text())

    def test_garbled_input_fails(self):
        with self.assertRaises(sweep.BenchError):
            sweep.parse_run((CASES / "garbled.log").read_text())

    def test_empty_log_fails(self):
        with self.assertRaises(sweep.BenchError):
            sweep.parse_run("")


class Summary(unittest.TestCase):
    def test_known_answer(self):
        results = {
            "x05": {"signoff": (5, 5.21, 112), "reference": (5, 5.21, 140)},
            "x53": {"signoff": (52, 52.98, 98), "reference": (53, 52.98, 131)},
        }
        mismatches, worst, fewest = sweep.summary(results)
        self.assertEqual(mismatches, 1)
        self.assertAlmostEqual(worst, 0.98)
        self.assertEqual(fewest, 98)

    def test_both_orders(self):
        first = {"a": {"signoff": (6, 5.21, 9), "reference": (5, 5.21, 40)},
                 "b": {"signoff": (24, 24.8, 30), "reference": (25, 24.8, 20)}}
        second = dict(reversed(list(first.items())))
        for results in (first, second):
            mismatches, worst, fewest = sweep.summary(results)
            self.assertEqual(mismatches, 2)
            self.assertAlmostEqual(worst, 0.8)
            self.assertEqual(fewest, 9)

    def test_sign_of_error_ignored(self):
        _, worst, _ = sweep.summary({"a": {"signoff": (4, 5.21, 50), "reference": (4, 5.21, 50)}})
        self.assertAlmostEqual(worst, 1.21)

    def test_missing_setting_fails(self):
        with self.assertRaises(sweep.BenchError):
            sweep.summary({"a": {"signoff": (5, 5.2, 50)}})

    def test_no_results_fail(self):
        with self.assertRaises(sweep.BenchError):
            sweep.summary({})


class Deck(unittest.TestCase):
    def test_signoff_deck(self):
        text = sweep.deck(BODY, 2, 1.92, "signoff")
        self.assertIn("xdc1 cs cx sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44\n", text)
        self.assertIn("xdc3 cs cx sky130_fd_pr__cap_mim_m3_1 w=1.92 l=1.92\n", text)
        self.assertNotIn("xdc4", text)
        self.assertIn("@c.xdc1.c1[capacitance] + @c.xdc2.c1[capacitance] + @c.xdc3.c1[capacitance]", text)
        self.assertIn("tran 5n 128u 0 50n\n", text)
        self.assertNotIn("bypass", text)

    def test_reference_deck(self):
        text = sweep.deck(BODY, 0, 3.04, "reference")
        self.assertIn(".options bypass=0\n.options reltol=1e-5\n", text)
        self.assertIn("tran 5n 99u\n", text)
        self.assertIn("xdc1 cs cx sky130_fd_pr__cap_mim_m3_1 w=3.04 l=3.04\n", text)

    def test_input_before_control(self):
        text = sweep.deck(BODY, 1, None, "signoff")
        self.assertLess(text.index("xdc1"), text.index(".control"))
        self.assertLess(text.index("print x_in"), text.index(".endc"))

    def test_unknown_setting_fails(self):
        with self.assertRaises(sweep.BenchError):
            sweep.deck(BODY, 1, 2.0, "loose")

    def test_template_without_tran_fails(self):
        with self.assertRaises(sweep.BenchError):
            sweep.deck(BODY.replace("tran 5n 160u 0 50n", "tran 5n 160u"), 1, 2.0, "signoff")

    def test_empty_input_fails(self):
        with self.assertRaises(sweep.BenchError):
            sweep.deck(BODY, 0, None, "signoff")


if __name__ == "__main__":
    unittest.main(verbosity=2)
