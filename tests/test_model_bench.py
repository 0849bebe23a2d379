#!/usr/bin/env python3
"""Tests of the model bench's own logic"""
import math
import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model_bench"
C1 = 250e-15
LSB = C1 / 64


def ideal(shift=0.0, moved=None):
    """Levels of a converter whose edge k sits at k + shift LSB, with some edges moved."""
    moved = moved or {}
    edges = [k + shift + moved.get(k, 0.0) for k in range(1, 65)]

    def convert(inputs):
        return [sum(x >= edge for edge in edges) for x in inputs]
    return convert


class Figures(unittest.TestCase):
    def test_known_answer(self):
        values = model.figures((CASES / "ota.log").read_text(), ("gain_low_db", "gain_high_db"))
        self.assertEqual(values, {"gain_low_db": 109.547, "gain_high_db": 110.5905})

    def test_meas_line(self):
        values = model.figures((CASES / "leak.log").read_text(), ("q_lost",))
        self.assertEqual(values["q_lost"], -8.94414e-19)

    def test_missing_fails(self):
        with self.assertRaises(model.BenchError):
            model.figures((CASES / "ota_missing.log").read_text(), ("gain_low_db", "gain_high_db"))

    def test_garbled_fails(self):
        for case in ("ota_garbled.log", "ota_nan.log"):
            with self.subTest(case=case), self.assertRaises(model.BenchError):
                model.figures((CASES / case).read_text(), ("gain_low_db", "gain_high_db"))


class Parameters(unittest.TestCase):
    BLOCKS = {
        "caps": {"c1_unit": 62.5e-15, "c2_unit": 250e-15},
        "ota": {"gain_low_db": 100.0, "gain_high_db": 80.0},
        "leak": {"q_lost": -2e-20},
        "offset": {"offset_mv": -0.35},
        "speed": {"resolve_ns": 1.5},
        "charge": {"vc2_first": 0.001, "vc2_last": 0.002, "cycles": 20.0},
    }

    def test_gain(self):
        self.assertAlmostEqual(model.gain(20.0), 10.0)
        self.assertAlmostEqual(model.gain(6.0206), 2.0, places=4)

    def test_charge_sign_and_size(self):
        self.assertAlmostEqual(model.charge_per_cycle(0.001, 0.002, 20, 10e-12), 0.5e-15, delta=1e-24)
        self.assertAlmostEqual(model.charge_per_cycle(0.002, 0.001, 20, 10e-12), -0.5e-15, delta=1e-24)

    def test_charge_without_cycles_fails(self):
        with self.assertRaises(model.BenchError):
            model.charge_per_cycle(0.001, 0.002, 0, 10e-12)

    def test_known_answer(self):
        values = model.parameters(self.BLOCKS)
        expected = {"c1": 250e-15, "c2": 10e-12, "ota_gain_vcm": 1e5, "ota_gain_top": 1e4,
                    "q_inj": 0.5e-15, "y_leak": -2e-20, "cmp_offset": -0.35e-3, "cmp_delay": 1.5e-9}
        self.assertEqual(set(values), set(model.PARAMETERS))
        for name, value in expected.items():
            with self.subTest(name=name):
                self.assertTrue(math.isclose(values[name], value, rel_tol=1e-9), f"{name} = {values[name]}")

    def test_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "model.params"
            model.write_parameters(path, model.parameters(self.BLOCKS), "tt")
            lines = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
        self.assertEqual([line[0] for line in lines], list(model.PARAMETERS))
        self.assertAlmostEqual(float(dict(lines)["cmp_offset"]), -0.35e-3, delta=1e-12)


class Results(unittest.TestCase):
    INPUTS = [1e-15, 1.875e-13, 2.6e-13]

    def test_known_answer(self):
        results = model.read_results((CASES / "results.out").read_text(), self.INPUTS)
        self.assertEqual(results, [(0, 0), (48, 0), (63, 1)])

    def test_bad_results_fail(self):
        for case in ("results_short.out", "results_garbled.out", "results_wrong_input.out", "results_out_of_range.out"):
            with self.subTest(case=case), self.assertRaises(model.BenchError):
                model.read_results((CASES / case).read_text(), self.INPUTS)

    def test_levels_and_agreement(self):
        self.assertEqual(model.level(63, 1), 64)
        self.assertEqual(model.agreement((48, 0), (47, 0)), 1)
        self.assertEqual(model.agreement((47, 0), (50, 0)), 3)
        self.assertEqual(model.agreement((63, 1), (63, 0)), 1)

    def test_missing_codes(self):
        results = [(code, 0) for code in range(64) if code not in (5, 40)] + [(63, 1), (41, 0)]
        self.assertEqual(model.missing_codes(results), [5, 40])
        self.assertEqual(model.missing_codes([(code, 0) for code in range(64)]), [])

    def test_overflow_is_no_code(self):
        results = [(code, 0) for code in range(63)] + [(63, 1)]
        self.assertEqual(model.missing_codes(results), [63])


class Edges(unittest.TestCase):
    TOLERANCE = 72 / 2 ** model.ROUNDS

    def test_ideal(self):
        edges = model.bisect_edges(ideal())
        self.assertEqual(len(edges), 63)
        for k, edge in enumerate(edges, 1):
            self.assertAlmostEqual(edge, k, delta=self.TOLERANCE)

    def test_offset_and_one_edge(self):
        edges = model.bisect_edges(ideal(shift=0.3, moved={10: 0.45}))
        self.assertAlmostEqual(edges[0], 1.3, delta=self.TOLERANCE)
        self.assertAlmostEqual(edges[9], 10.75, delta=self.TOLERANCE)
        self.assertAlmostEqual(edges[10], 11.3, delta=self.TOLERANCE)

    def test_unbracketed_fails(self):
        with self.assertRaises(model.BenchError):
            model.bisect_edges(ideal(shift=-5.0))
        with self.assertRaises(model.BenchError):
            model.bisect_edges(ideal(shift=6.0))


class Linearity(unittest.TestCase):
    def test_ideal(self):
        self.assertAlmostEqual(model.inl([float(k) for k in range(1, 64)]), 0.0, places=12)

    def test_gain_and_offset_drop_out(self):
        self.assertAlmostEqual(model.inl([0.5 + 1.1 * k for k in range(1, 64)]), 0.0, places=9)

    def test_one_edge(self):
        edges = [float(k) for k in range(1, 64)]
        edges[20] += 0.5
        self.assertAlmostEqual(model.inl(edges), 0.5, places=9)
        edges[20] -= 1.0
        self.assertAlmostEqual(model.inl(edges), 0.5, places=9)

    def test_worst_in_both_orders(self):
        edges = [float(k) for k in range(1, 64)]
        first, second = list(edges), list(edges)
        first[5] += 0.3
        first[40] -= 0.6
        second[5] -= 0.6
        second[40] += 0.3
        self.assertAlmostEqual(model.inl(first), 0.6, places=9)
        self.assertAlmostEqual(model.inl(second), 0.6, places=9)

    def test_bad_edges_fail(self):
        with self.assertRaises(model.BenchError):
            model.inl([float(k) for k in range(1, 63)])
        with self.assertRaises(model.BenchError):
            model.inl([float(64 - k) for k in range(1, 64)])


class Script(unittest.TestCase):
    def run_model(self, case):
        with tempfile.TemporaryDirectory() as folder:
            work = pathlib.Path(folder)
            params = work / "model.params"
            params.write_text(f"# test\nc1 {C1}\n")
            runner = model.Model(CASES / case, work, params, LSB)
            results = runner.results([3 * C1 / 4, 10.4 * LSB, 9.6 * LSB, 63.6 * LSB])
            return results, runner.levels(model.ramp()), model.bisect_edges(runner.levels)

    def test_ideal(self):
        results, levels, edges = self.run_model("ideal")
        self.assertEqual(results, [(48, 0), (10, 0), (10, 0), (63, 1)])
        self.assertEqual(levels, list(range(64)))
        for k, edge in enumerate(edges, 1):
            self.assertAlmostEqual(edge, k - 0.5, delta=Edges.TOLERANCE)
        self.assertLess(model.inl(edges), 0.01)

    def test_failing_run_fails(self):
        for case in ("failing", "garbled", "absent"):
            with self.subTest(case=case), self.assertRaises(model.BenchError):
                self.run_model(case)


if __name__ == "__main__":
    print("model bench: parsing, parameters, edges, INL and the model's script", flush=True)
    unittest.main(verbosity=2)
