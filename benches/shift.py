#!/usr/bin/env python3
"""Code-shift benches: one deck converted three times side by side"""
import os
import pathlib
import re
import subprocess
import sys
import tomllib

# variants of each bench, nominal first, then low and high
BENCHES = {
    "c2": [("c2_40", "top", "alr_analog"), ("c2_32", "top", "alr_analog_c2_32"), ("c2_48", "top", "alr_analog_c2_48")],
    "vr": [("vr_300", "vr", "0.3"), ("vr_250", "vr", "0.25"), ("vr_350", "vr", "0.35")],
}
TEMPLATE = "benches/shift.sp"
CONFIG = "signoff/alrslope.toml"
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
CODE = re.compile(r"^code\s*=\s*(\S+)\s*$")
POINTS = re.compile(r"^min_points\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.MULTILINE | re.IGNORECASE)


def inline(path, root, supplied=frozenset(), depth=0):
    """Return a deck's text with its .include lines expanded and $ROOT replaced.

    An included file whose subcircuits are all in supplied (the netlist that signoff
    gives, an extracted cell among them) is left out, so that no cell is defined twice."""
    if depth > 8:
        raise BenchError(f"includes nest too deep at {path}")
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"missing include {path}")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            target = pathlib.Path(match.group(1).replace("$ROOT", str(root)))
            if not target.is_absolute():
                target = root / target
            if not target.is_file():
                raise BenchError(f"missing include {target}")
            defined = {name.lower() for name in SUBCKT.findall(target.read_text())}
            if defined and defined <= supplied:
                lines.append(f"* {match.group(1)} left out: the netlist supplies it")
            else:
                lines.append(inline(target, root, supplied, depth + 1))
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return "\n".join(lines)


def instances(lines):
    """Map each subcircuit instance in lines to its subcircuit's name, in lower case."""
    found = {}
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 1 and words[0].lower().startswith("x"):
            found[words[0].lower()] = words[-1].lower()
    return found


def scopes(text):
    """Instances at the top level ('') and inside each subcircuit, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    bodies, current = {"": []}, ""
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1:
            current = words[1].lower()
            bodies[current] = []
        elif key == ".ends":
            current = ""
        else:
            bodies[current].append(line)
    return {name: instances(lines) for name, lines in bodies.items()}


PROBE = re.compile(r"(?<![\w@.])(x\w*(?:\.\w+)+)", re.IGNORECASE)


def flatten_probes(text, supplied):
    """Write probes of nets inside a supplied (extracted, flat) cell as the flat netlist names them.

    v(xdut.xlat.m) becomes v(xdut.xlat_m) when xdut is an instance of a supplied cell, as signoff
    does for the decks that it runs itself; paths through schematic parents are followed."""
    scope = scopes(text)

    def rename(match):
        parts = match.group(1).split(".")
        cell = ""
        for index, part in enumerate(parts[:-1]):
            child = scope.get(cell, {}).get(part.lower())
            if child is None:
                return match.group(1)
            if child in supplied:
                return ".".join(parts[:index + 1]) + "." + "_".join(parts[index + 1:])
            cell = child
        return match.group(1)

    return PROBE.sub(rename, text)


def replace_once(text, pattern, value, what):
    """Replace what follows the pattern's group on exactly one line."""
    changed, count = re.compile(pattern, re.MULTILINE).subn(lambda m: m.group(1) + value, text)
    if count != 1:
        raise BenchError(f"expected one {what}, found {count}")
    return changed


def swap_top(text, top):
    """Put the analog top of one C2 version into the macro instance."""
    return replace_once(text, r"^(xdut\s.*\s)alr_analog\s*$", top, "xdut instance of alr_analog")


def set_vr(text, volts):
    """Give the deck's reference source another voltage."""
    return replace_once(text, r"^(\.param\s+vr_volts=)\S+", volts, "'.param vr_volts=' line")


def variant(text, kind, value):
    """Apply one variant to the deck's body."""
    if kind == "top":
        return swap_top(text, value)
    if kind == "vr":
        return set_vr(text, value)
    raise BenchError(f"unknown variant kind {kind!r}")


def parse_code(log):
    """Return the code printed by the readout, or raise."""
    codes = [CODE.match(line.strip()) for line in log.splitlines()]
    codes = [match.group(1) for match in codes if match]
    if len(codes) != 1:
        raise BenchError(f"expected one 'code = N' line, found {len(codes)}")
    try:
        value = float(codes[0])
    except ValueError as error:
        raise BenchError(f"unreadable code {codes[0]!r}") from error
    if value != round(value) or not 0 <= value <= 63:
        raise BenchError(f"code {value} is not a 6-bit code")
    return int(value)


def parse_points(log):
    """Return the fewest time points in a decision window that the readout printed, or raise."""
    found = [POINTS.match(line.strip()) for line in log.splitlines()]
    found = [match.group(1) for match in found if match]
    if len(found) != 1:
        raise BenchError(f"expected one 'min_points = N' line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError as error:
        raise BenchError(f"unreadable min_points {found[0]!r}") from error
    if value < 0 or value != round(value):
        raise BenchError(f"min_points {value} is not a count")
    return int(value)


def shifts(nominal, low, high):
    """Absolute code shifts of C2 20% low and 20% high against nominal."""
    return abs(low - nominal), abs(high - nominal)


def leaf_cells(root, supplied):
    """Schematics of the configuration's leaf cells that signoff did not supply."""
    library = tomllib.loads((root / CONFIG).read_text())["library"]
    pattern = library["schematic"]
    return [root / pattern.replace("{cell}", cell) for cell in library["cells"] if cell.lower() not in supplied]


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise BenchError(f"usage: shift.py {'|'.join(BENCHES)}")
    variants = BENCHES[argv[1]]
    root = pathlib.Path.cwd()
    try:
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        raise BenchError(f"not run by signoff: {error} is unset") from error
    supplied = {name.lower() for name in SUBCKT.findall(netlist.read_text())}
    cells = "\n".join(f".include {path}" for path in leaf_cells(root, supplied))
    template = flatten_probes(inline(root / TEMPLATE, root, frozenset(supplied)), supplied)
    title, body = template.split("\n", 1)

    # write and start the three conversions
    runs = {}
    for name, kind, value in variants:
        deck = work / f"{name}.sp"
        deck.write_text(f"{title}, {name}\n.include {header}\n.include {netlist}\n{cells}\n{variant(body, kind, value)}\n")
        log = open(work / f"{name}.log", "w")
        print(f"shift: converting {name}", flush=True)
        runs[name] = (subprocess.Popen(["ngspice", "-b", str(deck)], cwd=work, stdout=log, stderr=subprocess.STDOUT), log)

    # collect the codes
    codes, points = [], []
    for name, (process, log) in runs.items():
        status = process.wait()
        log.close()
        text = (work / f"{name}.log").read_text(errors="replace")
        if status != 0:
            raise BenchError(f"ngspice failed in {name} (exit {status})")
        codes.append(parse_code(text))
        points.append(parse_points(text))
        print(f"code_{name} = {codes[-1]}")
        print(f"min_points_{name} = {points[-1]}")

    shift_low, shift_high = shifts(*codes)
    print(f"shift_low = {shift_low}")
    print(f"shift_high = {shift_high}")
    print(f"min_points = {min(points)}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except BenchError as error:
        print(f"shift: {error}", file=sys.stderr)
        sys.exit(1)
