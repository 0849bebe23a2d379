#!/usr/bin/env python3
"""Tests of the code-shift benches' own logic"""
import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import shift  # noqa: E402

CASES = ROOT / "tests" / "cases" / "shift"


class ParseCode(unittest.TestCase):
    def test_known_answer(self):
        log = "tdone = 1.3e-04\ncode = 4.800000e+01\n"
        self.assertEqual(shift.parse_code(log), 48)

    def test_near_codes_differ(self):
        self.assertEqual(shift.parse_code("code = 2.400000e+01"), 24)
        self.assertEqual(shift.parse_code("code = 4.700000e+01"), 47)

    def test_missing_code_fails(self):
        with self.assertRaises(shift.BenchError):
            shift.parse_code("tdone = 1.3e-04\n")

    def test_garbled_code_fails(self):
        for log in ("code = 4.8e+0x", "code = 47.5", "code = 64", "code = -1", "code = 1\ncode = 2"):
            with self.subTest(log=log), self.assertRaises(shift.BenchError):
                shift.parse_code(log)


class ParsePoints(unittest.TestCase):
    def test_known_answer(self):
        log = "first_strobe = 8.75e-05\ndecisions = 4.900000e+01\nmin_points = 1.270000e+02\n"
        self.assertEqual(shift.parse_points(log), 127)

    def test_missing_points_fail(self):
        with self.assertRaises(shift.BenchError):
            shift.parse_points("code = 4.800000e+01\n")

    def test_garbled_points_fail(self):
        for log in ("min_points = 1.2e+0x", "min_points = 12.5", "min_points = -3", "min_points = 1\nmin_points = 2"):
            with self.subTest(log=log), self.assertRaises(shift.BenchError):
                shift.parse_points(log)


class Shifts(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual(shift.shifts(48, 47, 50), (1, 2))

    def test_both_orders(self):
        self.assertEqual(shift.shifts(48, 50, 47), (2, 1))
        self.assertEqual(shift.shifts(47, 48, 48), (1, 1))


class Deck(unittest.TestCase):
    def test_inline_and_root(self):
        text = shift.inline(CASES / "top.sp", CASES)
        self.assertIn(f'simulation="{CASES}/build/ctrl/lib.so"', text)
        self.assertNotIn(".include", text)

    def test_supplied_cell_left_out(self):
        text = shift.inline(CASES / "supplied.sp", CASES, frozenset({"alr_cell"}))
        self.assertNotIn("r1 a b 1k", text)
        self.assertIn("left out: the netlist supplies it", text)
        self.assertIn(f'simulation="{CASES}/build/ctrl/lib.so"', text)

    def test_unsupplied_cell_kept(self):
        text = shift.inline(CASES / "supplied.sp", CASES, frozenset({"other_cell"}))
        self.assertIn("r1 a b 1k", text)
        self.assertNotIn("left out", text)

    def test_missing_include_fails(self):
        with self.assertRaises(shift.BenchError):
            shift.inline(CASES / "absent.sp", CASES)

    def test_swap_top(self):
        text = "title\nxdut a b c alr_analog\nxother alr_analog_core\n"
        swapped = shift.swap_top(text, "alr_analog_c2_32")
        self.assertIn("xdut a b c alr_analog_c2_32\n", swapped)
        self.assertIn("xother alr_analog_core", swapped)

    def test_swap_top_needs_one_instance(self):
        with self.assertRaises(shift.BenchError):
            shift.swap_top("title\nx1 a b alr_analog\n", "alr_analog_c2_48")


class FlattenProbes(unittest.TestCase):
    TEXT = (
        "title\nxdut vdda 0 in ref alr_comparator\nxa a b alr_analog\n"
        "xdc1 cs cx sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44\n"
        ".subckt alr_analog a b\nxcore a b\n+ alr_analog_core\n.ends\n"
        ".subckt alr_analog_core a b\nxcmp a b c alr_comparator\nxph a b alr_phases\n.ends\n"
    )

    def flatten(self, probe, supplied=frozenset({"alr_comparator"})):
        return shift.flatten_probes(self.TEXT + f"save {probe}\n", supplied).splitlines()[-1]

    def test_top_level_instance(self):
        self.assertEqual(self.flatten("v(xdut.xlat.m)"), "save v(xdut.xlat_m)")

    def test_net_of_the_cell_kept(self):
        self.assertEqual(self.flatten("v(xdut.outp)"), "save v(xdut.outp)")

    def test_through_schematic_parents(self):
        self.assertEqual(self.flatten("v(xa.xcore.xcmp.xpre.gin)"), "save v(xa.xcore.xcmp.xpre_gin)")
        self.assertEqual(self.flatten("v(xa.xcore.strobe)"), "save v(xa.xcore.strobe)")

    def test_schematic_cell_kept(self):
        self.assertEqual(self.flatten("v(xa.xcore.xph.xn1.y)"), "save v(xa.xcore.xph.xn1.y)")
        self.assertEqual(self.flatten("v(xa.xcore.xph.xn1.y)", frozenset({"alr_phases"})),
                         "save v(xa.xcore.xph.xn1_y)")

    def test_device_and_unknown_paths_kept(self):
        self.assertEqual(self.flatten("@c.xdc1.c1[capacitance]"), "save @c.xdc1.c1[capacitance]")
        self.assertEqual(self.flatten("v(xq.r.s)"), "save v(xq.r.s)")


class Variant(unittest.TestCase):
    def test_vr_known_answer(self):
        text = "title\n.param vr_volts=0.3 tdelay=0.5n\n"
        self.assertEqual(shift.variant(text, "vr", "0.25"), "title\n.param vr_volts=0.25 tdelay=0.5n\n")

    def test_vr_needs_its_line(self):
        with self.assertRaises(shift.BenchError):
            shift.variant("title\n.param tdelay=0.5n\n", "vr", "0.35")

    def test_unknown_kind_fails(self):
        with self.assertRaises(shift.BenchError):
            shift.variant("title\n", "temp", "85")


if __name__ == "__main__":
    unittest.main(verbosity=2)
