#!/usr/bin/env python3
"""Conversions over the range, at the sign-off's settings and bypass-free at reltol 1e-5"""
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from shift import SUBCKT, BenchError, flatten_probes, inline, leaf_cells, parse_code  # noqa: E402

TEMPLATE = "benches/sweep.sp"

# inputs: name, whole C1 units, width in um of one smaller unit (None for none)
# The smaller unit sets the fraction; 64·dC/C1 stays within a few hundredths of an LSB of a
# code's middle at every corner, away from the code edges.
INPUTS = [
    ("x01", 0, 1.38),
    ("x05", 0, 3.04),
    ("x11", 0, 4.55),
    ("x25", 1, 4.00),
    ("x34", 2, 1.92),
    ("x42", 2, 4.22),
    ("x53", 3, 2.97),
    ("x61", 3, 4.87),
]
C1_UNIT = 5.44
SETTINGS = ("signoff", "reference")
TRAN = re.compile(r"^tran\s+5n\s+\S+\s+0\s+50n\s*$", re.MULTILINE)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def input_lines(units, width):
    """Capacitor lines of one input and the expression of 64·dC/C1."""
    widths = [C1_UNIT] * units + ([width] if width else [])
    if not widths:
        raise BenchError("an input needs at least one capacitor")
    lines = [f"xdc{k + 1} cs cx sky130_fd_pr__cap_mim_m3_1 w={w:g} l={w:g}" for k, w in enumerate(widths)]
    total = " + ".join(f"@c.xdc{k + 1}.c1[capacitance]" for k in range(len(widths)))
    return lines, f"let x_in = 64*({total})/(4*@c.xc1ref.c1[capacitance])"


def deck(body, units, width, setting):
    """The sweep deck's body with one input and one setting written in."""
    if setting not in SETTINGS:
        raise BenchError(f"unknown setting {setting!r}")
    lines, x_in = input_lines(units, width)
    # DONE rises about 89 us plus the code after the start, so stop a few us later
    estimate = 16 * units + (16 * ((width + 0.15) / (C1_UNIT + 0.15)) ** 2 if width else 0)
    end = 93 + int(estimate + 1)
    if setting == "signoff":
        tran = f"tran 5n {end}u 0 50n"
        options = []
    else:
        # the reference: no device bypass, tight tolerance, tran's own step bound
        tran = f"tran 5n {end}u"
        options = [".options bypass=0", ".options reltol=1e-5"]
    body, count = TRAN.subn(tran, body)
    if count != 1:
        raise BenchError(f"expected one sign-off tran line in the template, found {count}")
    marker = ".control\n"
    if body.count(marker) != 1:
        raise BenchError("expected one .control line in the template")
    body = body.replace(marker, "\n".join(options + lines) + "\n\n" + marker)
    return body.replace(".endc\n", f"{x_in}\nprint x_in\n.endc\n")


def parse_run(log):
    """Return (code, x_in, min_points) from one conversion's log, or raise."""
    code = parse_code(log)
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in ("x_in", "min_points"):
            found[match.group(1)] = match.group(2)
    values = []
    for name in ("x_in", "min_points"):
        if name not in found:
            raise BenchError(f"no {name} in the log")
        try:
            values.append(float(found[name]))
        except ValueError as error:
            raise BenchError(f"unreadable {name} {found[name]!r}") from error
    return code, values[0], values[1]


def summary(results):
    """Mismatched codes, the worst |code - x| and the fewest decision points over all runs.

    results maps an input's name to {setting: (code, x_in, min_points)}."""
    if not results:
        raise BenchError("no results")
    mismatches, worst, fewest = 0, 0.0, None
    for name, runs in results.items():
        if set(runs) != set(SETTINGS):
            raise BenchError(f"{name} lacks a setting")
        codes = {runs[setting][0] for setting in SETTINGS}
        mismatches += len(codes) > 1
        for code, x_in, points in runs.values():
            worst = max(worst, abs(code - x_in))
            fewest = points if fewest is None else min(fewest, points)
    return mismatches, worst, fewest


def main():
    root = pathlib.Path.cwd()
    try:
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        raise BenchError(f"not run by signoff: {error} is unset") from error
    jobs = int(os.environ.get("SWEEP_JOBS", "4"))
    supplied = {name.lower() for name in SUBCKT.findall(netlist.read_text())}
    cells = "\n".join(f".include {path}" for path in leaf_cells(root, supplied))
    title, body = flatten_probes(inline(root / TEMPLATE, root, frozenset(supplied)), supplied).split("\n", 1)

    # write every deck
    queue = []
    for name, units, width in INPUTS:
        for setting in SETTINGS:
            stem = f"{name}_{setting}"
            text = deck(body, units, width, setting)
            (work / f"{stem}.sp").write_text(f"{title}, {stem}\n.include {header}\n.include {netlist}\n{cells}\n{text}\n")
            queue.append((name, setting, stem))

    # run them, a few at a time, references first because they take longest
    queue.sort(key=lambda item: item[1] != "reference")
    running, results, failures = [], {}, []
    while queue or running:
        while queue and len(running) < jobs:
            name, setting, stem = queue.pop(0)
            print(f"sweep: converting {stem}", flush=True)
            log = open(work / f"{stem}.log", "w")
            process = subprocess.Popen(["ngspice", "-b", f"{stem}.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
            running.append((name, setting, stem, process, log))
        name, setting, stem, process, log = running.pop(0)
        status = process.wait()
        log.close()
        try:
            if status != 0:
                raise BenchError(f"ngspice failed (exit {status})")
            code, x_in, points = parse_run((work / f"{stem}.log").read_text(errors="replace"))
        except BenchError as error:
            failures.append(f"{stem}: {error}")
            continue
        results.setdefault(name, {})[setting] = (code, x_in, points)
        print(f"sweep: {stem} x = {x_in:.3f} code = {code} points = {points:.0f}", flush=True)
    if failures:
        raise BenchError("; ".join(failures))

    # table and figures
    print("input      64dC/C1  sign-off  reference  points")
    for name, _, _ in INPUTS:
        runs = results[name]
        print(f"{name:9s} {runs['signoff'][1]:8.3f} {runs['signoff'][0]:9d} {runs['reference'][0]:10d}"
              f" {min(points for _, _, points in runs.values()):7.0f}")
    mismatches, worst, fewest = summary(results)
    print(f"mismatches = {mismatches}")
    print(f"worst_error_lsb = {worst:.3f}")
    print(f"min_points = {fewest:.0f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"sweep: {error}", file=sys.stderr)
        sys.exit(1)
