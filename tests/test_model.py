#!/usr/bin/env python3
"""Tests of the real-number model's run script"""
import pathlib
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "model" / "run_model.sh"
CASES = ROOT / "tests" / "cases" / "model"
C1 = 250e-15


def params_text(**changes):
    lines = []
    for line in (CASES / "ideal.params").read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in changes:
            line = f"{fields[0]} {changes[fields[0]]}"
        lines.append(line)
    return "\n".join(lines) + "\n"


class Run:
    def __init__(self, params, inputs):
        self.folder = tempfile.TemporaryDirectory()
        folder = pathlib.Path(self.folder.name)
        if isinstance(params, pathlib.Path):
            self.params = params
        else:
            self.params = folder / "run.params"
            self.params.write_text(params)
        if isinstance(inputs, pathlib.Path):
            self.inputs = inputs
        else:
            self.inputs = folder / "run.inputs"
            self.inputs.write_text("".join(f"{dc:.6e} {vr}\n" for dc, vr in inputs))
        output = folder / "run.out"
        self.result = subprocess.run([str(SCRIPT), str(self.params), str(self.inputs), str(output)],
                                     capture_output=True, text=True)
        self.text = output.read_text() if output.exists() else None
        self.folder.cleanup()

    def rows(self):
        rows = []
        for line in self.text.splitlines():
            dc, vr, code, ovf = line.split()
            rows.append((float(dc), float(vr), int(code), int(ovf)))
        return rows


def convert(x_values, vr=0.3, c1=C1, **changes):
    run = Run(params_text(**changes), [(x * c1 / 64, vr) for x in x_values])
    if run.result.returncode != 0:
        raise AssertionError(run.result.stdout + run.result.stderr)
    return [(code, ovf) for _, _, code, ovf in run.rows()]


class KnownAnswers(unittest.TestCase):
    def test_specified_inputs(self):
        codes = convert([48, 16, 0, 80])
        self.assertEqual(codes[0], (48, 0))
        self.assertEqual(codes[1], (16, 0))
        self.assertIn(codes[2], [(0, 0), (1, 0)])
        self.assertEqual(codes[3], (63, 1))

    def test_rounding_edges(self):
        codes = convert([0.4, 0.6, 15.4, 15.6, 62.4, 62.6, 63.4, 63.6, -3])
        self.assertEqual(codes, [(0, 0), (1, 0), (15, 0), (16, 0), (62, 0), (63, 0),
                                 (63, 0), (63, 1), (0, 0)])

    def test_echoes_inputs(self):
        run = Run(params_text(), [(3 * C1 / 4, 0.3), (C1 / 4, 0.25)])
        self.assertEqual(run.result.returncode, 0, run.result.stderr)
        self.assertEqual(run.text.split("\n")[:2],
                         ["1.875000e-13 0.3 48 0", "6.250000e-14 0.25 16 0"])


class Ratios(unittest.TestCase):
    def test_c1_factor_of_two(self):
        dc = 3 * C1 / 4
        run = Run(params_text(c1="500e-15"), [(dc, 0.3)])
        self.assertEqual(run.result.returncode, 0, run.result.stderr)
        self.assertEqual(run.rows()[0][2:], (24, 0))

    def test_vr_and_c2_drop_out(self):
        self.assertEqual(convert([48], vr=0.25), [(48, 0)])
        self.assertEqual(convert([48], vr=0.35), [(48, 0)])
        self.assertEqual(convert([48], c2="8e-12"), [(48, 0)])
        self.assertEqual(convert([48], c2="12e-12"), [(48, 0)])


class ErrorSigns(unittest.TestCase):
    # 0.3 fC a cycle over about 82 integrating cycles is 0.33 LSB
    def test_injected_charge_raises_out(self):
        self.assertEqual(convert([16.3], q_inj="0.3e-15"), [(17, 0)])
        self.assertEqual(convert([15.7], q_inj="-0.3e-15"), [(15, 0)])

    # 6.75 mV is 0.9 of a 7.5 mV step
    def test_comparator_offset(self):
        self.assertEqual(convert([16.3], cmp_offset="6.75e-3"), [(15, 0)])
        self.assertEqual(convert([16.3], cmp_offset="-6.75e-3"), [(17, 0)])

    def test_leak_and_gain_lower_the_code(self):
        self.assertLess(convert([48], y_leak="2e-15")[0][0], 48)
        self.assertLess(convert([48], ota_gain_vcm="300", ota_gain_top="300")[0][0], 48)
        self.assertEqual(convert([48], ota_gain_vcm="12600", ota_gain_top="12600"), [(48, 0)])

    # only the gain at the top of the swing is low, so a large code moves more
    def test_gain_interpolates_with_out(self):
        low = convert([8, 56], ota_gain_vcm="1e12", ota_gain_top="150")
        self.assertEqual(low[0], (8, 0))
        self.assertLess(low[1][0], 56)
        low = convert([8, 56], ota_gain_vcm="150", ota_gain_top="1e12")
        self.assertLess(low[0][0], 8)

    # a decision later than half a period misses the controller's sample
    def test_comparator_delay(self):
        self.assertEqual(convert([16], cmp_delay="400e-9"), [(16, 0)])
        self.assertEqual(convert([16], cmp_delay="600e-9"), [(17, 0)])


class BadFiles(unittest.TestCase):
    def assertFails(self, params, inputs):
        run = Run(params, inputs)
        self.assertNotEqual(run.result.returncode, 0, run.result.stdout)
        self.assertIsNone(run.text)

    def test_garbled_params(self):
        for name in ("garbled_value", "unknown_name", "missing_name", "extra_field", "duplicate"):
            with self.subTest(name=name):
                self.assertFails(CASES / f"{name}.params", [(0.0, 0.3)])

    def test_bad_params_values(self):
        for change in ({"c1": "0"}, {"c2": "-1e-12"}, {"ota_gain_top": "0"}, {"cmp_delay": "-1e-9"},
                       {"c1": "250f"}, {"c1": ""}):
            with self.subTest(change=change):
                self.assertFails(params_text(**change), [(0.0, 0.3)])

    def test_garbled_inputs(self):
        for name in ("garbled", "unit", "empty"):
            with self.subTest(name=name):
                self.assertFails(CASES / "ideal.params", CASES / f"{name}.inputs")

    def test_missing_files(self):
        self.assertFails(CASES / "nothing.params", [(0.0, 0.3)])
        self.assertFails(CASES / "ideal.params", CASES / "nothing.inputs")


if __name__ == "__main__":
    unittest.main(verbosity=2)
