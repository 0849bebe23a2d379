#!/usr/bin/env python3
"""Tests of the preamp gates' coupling listing"""
import contextlib
import io
import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import gate_coupling  # noqa: E402
from coupling import NetlistError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "gate_coupling"


def run(name):
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        gate_coupling.main(["gate_coupling.py", str(CASES / name)])
    figures = {}
    for line in output.getvalue().splitlines():
        for mark in (" = ", ": "):
            if mark in line:
                key, text = line.split(mark, 1)
                figures[key] = text
                break
    return figures


class Listing(unittest.TestCase):
    def test_known_answer(self):
        figures = run("known.spice")
        self.assertEqual(figures["worst_gate_net"], "strobe")
        self.assertAlmostEqual(float(figures["gate_mismatch_ff"]), 0.050, places=5)
        self.assertEqual(figures["c_az_ff"], "0.03000 0.01000")
        self.assertEqual(figures["worst_gate_coupling_net"], "strobe")
        self.assertAlmostEqual(float(figures["gate_coupling_ff"]), 0.060, places=5)
        self.assertNotIn("c_in_ff", figures)
        self.assertNotIn("c_xpre_outn_ff", figures)

    def test_both_orders(self):
        figures = run("reordered.spice")
        self.assertEqual(figures["worst_gate_net"], "cmp")
        self.assertAlmostEqual(float(figures["gate_mismatch_ff"]), 0.070, places=5)
        self.assertEqual(figures["c_pdb_ff"], "0.03000 0.07000")
        self.assertAlmostEqual(float(figures["gate_coupling_ff"]), 0.080, places=5)

    def test_broken_inputs_fail(self):
        for name in ("nogate.spice", "nolatch.spice", "garbled.spice", "noport.spice", "truncated.spice", "absent.spice"):
            with self.subTest(name=name), self.assertRaises(NetlistError):
                run(name)


if __name__ == "__main__":
    unittest.main(verbosity=2)
