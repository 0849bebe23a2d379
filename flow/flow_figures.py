#!/usr/bin/env python3
"""Figures of an ORFS run of alr_ctrl"""
import json
import math
import pathlib
import re
import sys

CORNERS = ("slow", "fast")
PLATFORM_PATH = "sky130hd/alr_ctrl/base"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SLACK_LINE = re.compile(rf"^worst slack (max|min) ({NUMBER})$")


class FlowError(Exception):
    pass


def parse_slacks(text):
    """Setup and hold slack by corner from the per-corner slack report"""
    slacks = {}
    corner = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("corner "):
            corner = line.split(None, 1)[1]
            if corner not in CORNERS or corner in slacks:
                raise FlowError(f"line {number}: unexpected corner '{corner}'")
            slacks[corner] = {}
            continue
        match = SLACK_LINE.match(line)
        if not match or corner is None:
            raise FlowError(f"line {number}: unparsed '{line}'")
        side = "setup" if match.group(1) == "max" else "hold"
        value = float(match.group(2))
        if not math.isfinite(value) or abs(value) >= 1e6:
            raise FlowError(f"line {number}: {side} slack {value} is not a path's slack")
        if side in slacks[corner]:
            raise FlowError(f"line {number}: second {side} slack at {corner}")
        slacks[corner][side] = value
    for corner in CORNERS:
        for side in ("setup", "hold"):
            if side not in slacks.get(corner, {}):
                raise FlowError(f"no {side} slack at the {corner} corner")
    return slacks


def worst(slacks, side):
    return min(slacks[corner][side] for corner in CORNERS)


def parse_violations(text):
    """Detailed router's violation count from its metrics file"""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    key = "detailedroute__route__drc_errors"
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"route metrics lack {key}")
    count = metrics[key]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"{key} is '{count}', not a count")
    return count


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text()


def figures(work):
    work = pathlib.Path(work)
    results = work / "results" / PLATFORM_PATH
    for name in ("6_final.odb", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"missing {results / name}")
    violations = parse_violations(read(work / "logs" / PLATFORM_PATH / "5_2_route.json"))
    slacks = parse_slacks(read(work / "reports" / PLATFORM_PATH / "6_corner_slack.rpt"))
    return violations, slacks


def main(argv):
    if len(argv) != 2:
        print("usage: flow_figures.py WORK_HOME")
        return 2
    try:
        violations, slacks = figures(argv[1])
    except FlowError as error:
        print(f"flow: FAIL, {error}")
        return 1
    for corner in CORNERS:
        print(f"flow: {corner} corner, setup slack {slacks[corner]['setup']:.4f} ns,"
              f" hold slack {slacks[corner]['hold']:.4f} ns")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(slacks, 'hold'):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
