#!/usr/bin/env python3
"""Tests of the coupling listing"""
import contextlib
import io
import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import coupling  # noqa: E402

CASES = ROOT / "tests" / "cases" / "coupling"


def run(name):
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        coupling.main(["coupling.py", str(CASES / name)])
    figures = {}
    for line in output.getvalue().splitlines():
        for mark in (" = ", ": "):
            if mark in line:
                key, text = line.split(mark, 1)
                figures[key] = text
                break
    return figures


class Values(unittest.TestCase):
    def test_units(self):
        self.assertAlmostEqual(coupling.value("2.5f"), 2.5e-15)
        self.assertAlmostEqual(coupling.value("1.2e-17"), 1.2e-17)
        self.assertAlmostEqual(coupling.value("30a"), 3e-17)
        self.assertAlmostEqual(coupling.value("0.1pF"), 1e-13)

    def test_garbled_value_fails(self):
        for text in ("1.2q-17", "", "f", "1..2f"):
            with self.subTest(text=text), self.assertRaises(coupling.NetlistError):
                coupling.value(text)


class Listing(unittest.TestCase):
    def test_known_answer(self):
        figures = run("known.spice")
        self.assertEqual(figures["worst_net"], "dcx")
        self.assertAlmostEqual(float(figures["coupling_ff"]), 0.042, places=5)
        self.assertAlmostEqual(float(figures["c_dcx_sum_ff"]), 0.030, places=5)
        self.assertAlmostEqual(float(figures["c_dcx_y_ff"]), 0.012, places=5)
        self.assertAlmostEqual(float(figures["c_pd_sum_ff"]), 0.020, places=5)
        self.assertAlmostEqual(float(figures["c1_wiring_ff"]), 0.75, places=5)
        self.assertEqual(figures["worst_own_gate"], "sx")
        self.assertAlmostEqual(float(figures["own_gate_ff"]), 0.4, places=5)

    def test_both_orders(self):
        figures = run("reordered.spice")
        self.assertEqual(figures["worst_net"], "pd")
        self.assertAlmostEqual(float(figures["coupling_ff"]), 0.070, places=5)
        self.assertAlmostEqual(float(figures["c_pd_y_ff"]), 0.050, places=5)

    def test_broken_inputs_fail(self):
        for name in ("garbled.spice", "truncated.spice", "noport.spice", "noplate.spice", "absent.spice"):
            with self.subTest(name=name), self.assertRaises(coupling.NetlistError):
                run(name)


if __name__ == "__main__":
    unittest.main(verbosity=2)
