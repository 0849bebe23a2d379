#!/usr/bin/env python3
"""Model parameters, agreement and linearity"""
import math
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from shift import SUBCKT, BenchError, flatten_probes, inline, leaf_cells  # noqa: E402

MODEL = "model/run_model.sh"
VR = 0.3
STEPS = 64
FULL_SCALE = 64
C1_UNITS = 4
C2_UNITS = 40
DC_UNITS = 3

# bisection bracket and rounds, in LSB of the corner's C1/64
BRACKET = (-4.0, 68.0)
ROUNDS = 16

# block decks, each with the figures it must print
BLOCKS = {
    "caps": ("benches/model_caps.sp", ("c1_unit", "c2_unit")),
    "ota": ("benches/ota_ac.sp", ("gain_low_db", "gain_high_db")),
    "leak": ("benches/sw_leak.sp", ("q_lost",)),
    "offset": ("benches/cmp_offset.sp", ("offset_mv",)),
    "speed": ("benches/cmp_speed.sp", ("resolve_ns",)),
    "charge": ("benches/model_charge.sp", ("vc2_first", "vc2_last", "cycles")),
}
CONVERSION = ("benches/conv_q3.sp", ("code", "ovf", "x_in", "min_points"))

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
PARAMETERS = ("c1", "c2", "ota_gain_vcm", "ota_gain_top", "q_inj", "y_leak", "cmp_offset", "cmp_delay")


def figures(log, names):
    """Return the named figures from an ngspice log, or raise.

    A figure may appear more than once (meas and print both echo it); the last one counts."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise BenchError(f"no figure {name} in the log")
        try:
            value = float(found[name])
        except ValueError as error:
            raise BenchError(f"unreadable figure {name} = {found[name]!r}") from error
        if not math.isfinite(value):
            raise BenchError(f"figure {name} is {value}")
        values[name] = value
    return values


def gain(decibels):
    """Voltage gain from decibels."""
    return 10.0 ** (decibels / 20.0)


def charge_per_cycle(vc2_first, vc2_last, cycles, c2):
    """Net charge into C2 per cycle from its voltage drift; positive raises OUT."""
    if cycles <= 0:
        raise BenchError(f"charge run over {cycles} cycles")
    return c2 * (vc2_last - vc2_first) / cycles


def parameters(blocks):
    """The model's parameters in SI units from the block figures."""
    c2 = C2_UNITS * blocks["caps"]["c2_unit"]
    charge = blocks["charge"]
    return {
        "c1": C1_UNITS * blocks["caps"]["c1_unit"],
        "c2": c2,
        "ota_gain_vcm": gain(blocks["ota"]["gain_low_db"]),
        "ota_gain_top": gain(blocks["ota"]["gain_high_db"]),
        "q_inj": charge_per_cycle(charge["vc2_first"], charge["vc2_last"], charge["cycles"], c2),
        # sw_leak's current is positive from Y into the open switch, which is charge lost from Y
        "y_leak": blocks["leak"]["q_lost"],
        "cmp_offset": blocks["offset"]["offset_mv"] * 1e-3,
        "cmp_delay": blocks["speed"]["resolve_ns"] * 1e-9,
    }


def write_parameters(path, values, corner):
    """Write the parameter file that the model reads."""
    lines = [f"# model parameters at corner {corner}, written by benches/model.py from block runs"]
    lines += [f"{name} {values[name]:.9e}" for name in PARAMETERS]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_results(text, inputs):
    """Return (code, ovf) for each input from the model's output, or raise."""
    rows = [line.split() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")]
    if len(rows) != len(inputs):
        raise BenchError(f"model gave {len(rows)} results for {len(inputs)} inputs")
    results = []
    for row, dc in zip(rows, inputs):
        if len(row) != 4:
            raise BenchError(f"model result {' '.join(row)!r} is not 'dc vr code ovf'")
        try:
            dc_out, code, ovf = float(row[0]), int(row[2]), int(row[3])
        except ValueError as error:
            raise BenchError(f"unreadable model result {' '.join(row)!r}") from error
        if not math.isclose(dc_out, dc, rel_tol=1e-6, abs_tol=1e-21):
            raise BenchError(f"model result for dC = {dc_out} where {dc} was asked")
        if not 0 <= code <= 63 or ovf not in (0, 1):
            raise BenchError(f"model result {' '.join(row)!r} is not a 6-bit code and a flag")
        results.append((code, ovf))
    return results


def level(code, ovf):
    """Code as a level, with overflow above the top code."""
    return FULL_SCALE if ovf else code


def missing_codes(results):
    """Codes 0 to 63 that the ramp never gives."""
    seen = {code for code, ovf in results if not ovf}
    return sorted(set(range(FULL_SCALE)) - seen)


def ramp():
    """Mid-code inputs of the 64-step ramp, in LSB.

    The half step at the start of extraction makes the code round(x), so code k is centred
    on x = k and its edges sit at k - 0.5 and k + 0.5."""
    return [float(step) for step in range(STEPS)]


def bisect_edges(convert, bracket=BRACKET, rounds=ROUNDS):
    """Find the 63 code edges (input in LSB where the level reaches k) together.

    convert takes a list of inputs in LSB and returns their levels; each round is one call."""
    edges = range(1, FULL_SCALE)
    low, high = bracket
    ends = convert([low, high])
    if ends[0] >= 1 or ends[1] < FULL_SCALE - 1:
        raise BenchError(f"levels {ends} at {low} and {high} LSB do not bracket every edge")
    lows = [low] * len(edges)
    highs = [high] * len(edges)
    for _ in range(rounds):
        middles = [(a + b) / 2 for a, b in zip(lows, highs)]
        levels = convert(middles)
        for index, (edge, value) in enumerate(zip(edges, levels)):
            if value >= edge:
                highs[index] = middles[index]
            else:
                lows[index] = middles[index]
    return [(a + b) / 2 for a, b in zip(lows, highs)]


def inl(edges):
    """Worst INL in LSB of the 63 edges against the line through the first and last.

    The LSB is the mean edge spacing, (edge 63 - edge 1)/62, so offset and gain error drop out."""
    if len(edges) != FULL_SCALE - 1:
        raise BenchError(f"{len(edges)} edges where {FULL_SCALE - 1} are needed")
    lsb = (edges[-1] - edges[0]) / (len(edges) - 1)
    if lsb <= 0:
        raise BenchError(f"edges fall from {edges[0]} to {edges[-1]} LSB")
    return max(abs((edge - edges[0]) / lsb - index) for index, edge in enumerate(edges))


def agreement(model, transistor):
    """Code difference of the model against the transistors, overflow as level 64."""
    return abs(level(*model) - level(*transistor))


class Model:
    """Runs the model's script on a list of dC values at one corner."""

    def __init__(self, root, work, params, lsb):
        self.script = root / MODEL
        self.work = work
        self.params = params
        self.lsb = lsb
        self.calls = 0
        if not self.script.is_file():
            raise BenchError(f"missing {MODEL}")

    def results(self, inputs):
        self.calls += 1
        stem = self.work / f"model_{self.calls:02d}"
        source = stem.with_suffix(".in")
        result = stem.with_suffix(".out")
        source.write_text("".join(f"{dc:.9e} {VR}\n" for dc in inputs))
        with open(stem.with_suffix(".log"), "w") as log:
            # compile into the run folder, so that corners run side by side never share an image
            environment = dict(os.environ, MODEL_BUILD=str(self.work / "model_build"))
            status = subprocess.run(["bash", str(self.script), str(self.params), str(source), str(result)],
                                    cwd=self.script.parent.parent, env=environment,
                                    stdout=log, stderr=subprocess.STDOUT).returncode
        if status != 0:
            raise BenchError(f"model run {stem.name} failed (exit {status})")
        if not result.is_file():
            raise BenchError(f"model run {stem.name} wrote no {result.name}")
        return read_results(result.read_text(), [float(f"{dc:.9e}") for dc in inputs])

    def levels(self, steps):
        return [level(*result) for result in self.results([step * self.lsb for step in steps])]


def run(name, work):
    """Start ngspice on one deck in the run folder."""
    log = open(work / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", str(work / f"{name}.sp")], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    return process, log


def finish(name, work, process, log, names):
    """Wait for one deck and return its figures, or raise."""
    status = process.wait()
    log.close()
    if status != 0:
        raise BenchError(f"ngspice failed in {name} (exit {status})")
    return figures((work / f"{name}.log").read_text(errors="replace"), names)


def main():
    root = pathlib.Path.cwd()
    try:
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        work = pathlib.Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    except KeyError as error:
        raise BenchError(f"not run by signoff: {error} is unset") from error

    # write the decks, leaving out cells that the netlist or the leaf list supplies
    supplied = {name.lower() for name in SUBCKT.findall(netlist.read_text())}
    leaves = leaf_cells(root, supplied)
    for path in leaves:
        supplied |= {name.lower() for name in SUBCKT.findall(path.read_text())}
    cells = "\n".join(f".include {path}" for path in leaves)
    decks = dict(BLOCKS, conversion=CONVERSION)
    for name, (template, _) in decks.items():
        title, body = flatten_probes(inline(root / template, root, frozenset(supplied)), supplied).split("\n", 1)
        (work / f"{name}.sp").write_text(f"{title}, for the model\n.include {header}\n.include {netlist}\n{cells}\n{body}\n")

    # run the conversion beside the block decks, one at a time
    print("model: converting 3C1/4 on transistors", flush=True)
    conversion = run("conversion", work)
    blocks = {}
    failures = []
    for name, (_, names) in BLOCKS.items():
        print(f"model: block run {name}", flush=True)
        try:
            blocks[name] = finish(name, work, *run(name, work), names)
        except BenchError as error:
            failures.append(f"{name}: {error}")
    try:
        transistor = finish("conversion", work, *conversion, CONVERSION[1])
    except BenchError as error:
        failures.append(f"conversion: {error}")
        transistor = None
    if failures:
        raise BenchError("; ".join(failures))

    # parameters
    values = parameters(blocks)
    params = work / "model.params"
    write_parameters(params, values, corner)
    for name in PARAMETERS:
        print(f"{name} = {values[name]:.6e}")

    # transistor code at 3C1/4
    if not math.isclose(transistor["x_in"], 48.0, abs_tol=1e-9):
        raise BenchError(f"conversion input is {transistor['x_in']} LSB, not 48")
    transistor_result = (int(transistor["code"]), int(transistor["ovf"]))
    print(f"transistor_code = {transistor_result[0]}")
    print(f"transistor_ovf = {transistor_result[1]}")
    print(f"min_points = {transistor['min_points']:.0f}")

    # model at the same input
    model = Model(root, work, params, values["c1"] / FULL_SCALE)
    model_result = model.results([DC_UNITS * blocks["caps"]["c1_unit"]])[0]
    print(f"model_code = {model_result[0]}")
    print(f"model_ovf = {model_result[1]}")
    print(f"agreement_lsb = {agreement(model_result, transistor_result)}", flush=True)

    # ramp and edges
    ramp_results = model.results([step * model.lsb for step in ramp()])
    missing = missing_codes(ramp_results)
    print(f"missing = {' '.join(str(code) for code in missing) or 'none'}")
    print(f"missing_codes = {len(missing)}", flush=True)
    edges = bisect_edges(model.levels)
    print("edges_lsb = " + " ".join(f"{edge:.4f}" for edge in edges))
    print(f"inl_lsb = {inl(edges):.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
