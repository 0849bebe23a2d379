#!/usr/bin/env python3
"""Tests of the flow script's report reading"""
import contextlib
import io
import pathlib
import shutil
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import flow_figures  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


class Slacks(unittest.TestCase):
    def test_known_answer(self):
        slacks = flow_figures.parse_slacks(case("slack_setup_slow.rpt"))
        self.assertEqual(slacks["slow"], {"setup": 12.5, "hold": 0.4})
        self.assertEqual(slacks["fast"], {"setup": 25.0, "hold": -0.042})

    def test_worst_setup_slow_hold_fast(self):
        slacks = flow_figures.parse_slacks(case("slack_setup_slow.rpt"))
        self.assertEqual(flow_figures.worst(slacks, "setup"), 12.5)
        self.assertEqual(flow_figures.worst(slacks, "hold"), -0.042)

    def test_worst_setup_fast_hold_slow(self):
        slacks = flow_figures.parse_slacks(case("slack_setup_fast.rpt"))
        self.assertEqual(flow_figures.worst(slacks, "setup"), 6.25)
        self.assertEqual(flow_figures.worst(slacks, "hold"), 0.21)

    def test_missing_hold_fails(self):
        with self.assertRaises(flow_figures.FlowError):
            flow_figures.parse_slacks(case("slack_no_hold.rpt"))

    def test_garbled_report_fails(self):
        with self.assertRaises(flow_figures.FlowError):
            flow_figures.parse_slacks(case("slack_garbled.rpt"))

    def test_garbled_lines_fail(self):
        good = case("slack_setup_slow.rpt")
        for text in ("",
                     good.replace("max 12.5000", "max 12.5.0"),
                     good.replace("max 25.0000", "max INF"),
                     good.replace("max 25.0000", "max 1e+30"),
                     good.replace("corner fast", "corner typical"),
                     good.replace("corner fast", "corner slow"),
                     good + "worst slack min 0.1000\n",
                     "worst slack max 1.0\n" + good):
            with self.subTest(text=text), self.assertRaises(flow_figures.FlowError):
                flow_figures.parse_slacks(text)


class Violations(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual(flow_figures.parse_violations(case("route.json")), 3)

    def test_missing_count_fails(self):
        with self.assertRaises(flow_figures.FlowError):
            flow_figures.parse_violations(case("route_no_count.json"))

    def test_garbled_count_fails(self):
        for text in ('{"detailedroute__route__drc_errors": "0"}',
                     '{"detailedroute__route__drc_errors": -1}',
                     '{"detailedroute__route__drc_errors": 1.5}',
                     '{"detailedroute__route__drc_errors": null}',
                     '{"detailedroute__route__drc_errors": 0',
                     "[0]"):
            with self.subTest(text=text), self.assertRaises(flow_figures.FlowError):
                flow_figures.parse_violations(text)


class Main(unittest.TestCase):
    def make_work(self, missing=None):
        work = pathlib.Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, work)
        base = flow_figures.PLATFORM_PATH
        for folder in ("results", "logs", "reports"):
            (work / folder / base).mkdir(parents=True)
        for name in ("6_final.odb", "6_final.gds"):
            (work / "results" / base / name).write_bytes(b"\0")
        shutil.copy(CASES / "route.json", work / "logs" / base / "5_2_route.json")
        shutil.copy(CASES / "slack_setup_fast.rpt", work / "reports" / base / "6_corner_slack.rpt")
        if missing:
            (work / (missing % base)).unlink()
        return work

    def run_main(self, work):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            status = flow_figures.main(["flow_figures.py", str(work)])
        return status, output.getvalue().splitlines()

    def test_last_lines(self):
        status, lines = self.run_main(self.make_work())
        self.assertEqual(status, 0)
        self.assertEqual(lines[-3:], ["route_violations = 3", "setup_slack_ns = 6.2500",
                                      "hold_slack_ns = 0.2100"])

    def test_missing_files_fail(self):
        for missing in ("reports/%s/6_corner_slack.rpt", "logs/%s/5_2_route.json",
                        "results/%s/6_final.gds", "results/%s/6_final.odb"):
            with self.subTest(missing=missing):
                status, lines = self.run_main(self.make_work(missing))
                self.assertEqual(status, 1)
                self.assertFalse([line for line in lines if " = " in line])


if __name__ == "__main__":
    print("flow report tests")
    unittest.main(verbosity=2)
