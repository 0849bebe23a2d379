#!/usr/bin/env python3
"""Extracted coupling to the summing node and Y"""
import os
import pathlib
import re
import sys

CELL = "alr_integrator"
VICTIMS = ("sum", "y")

# gate drives of the switches and the sensor's drive plates
SWITCHING = ("sfb", "sfbb", "sx", "sxb", "shold", "sholdb", "dcx", "dcxb", "dcr", "dcrb",
             "dea", "deab", "deb", "debb", "pd", "pdb", "cx", "cr")

# C1's own drive plates: their wiring to the summing node adds to C1
PLATES = ("e1a", "e1b")

# A switch's own gate against its channel terminals is part of its channel charge, which the
# dummies cancel, so those pairs are listed apart from the wiring figure.
OWN_GATES = {"sum": ("sfb", "sfbb", "sx", "sxb", "shold", "sholdb"), "y": ("sx", "sxb")}

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnum]?)f?$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def value(text):
    """Return a SPICE capacitance in farads, or raise."""
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2).lower(), 1.0)


def subckt(text, name):
    """Return the ports and the element lines of one subcircuit, continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    body, ports = None, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1].lower() == name:
            body, ports = [], [word.lower() for word in words[2:] if "=" not in word]
        elif key == ".ends" and body is not None:
            return ports, body
        elif body is not None:
            body.append(words)
    raise NetlistError(f"no complete subcircuit {name}")


def couplings(ports, body):
    """Sum the capacitors between every pair of nets, keyed by the sorted pair."""
    pairs = {}
    for words in body:
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise NetlistError(f"short capacitor line: {' '.join(words)}")
        first, second = words[1].lower(), words[2].lower()
        pair = tuple(sorted((first, second)))
        pairs[pair] = pairs.get(pair, 0.0) + value(words[3])
    return pairs


def between(pairs, net, victim):
    return pairs.get(tuple(sorted((net, victim))), 0.0)


def worst(pairs, ports, nets, own):
    """Return (net, femtofarads) of the net with the largest total coupling to both victims.

    With own true, only the pairs in OWN_GATES count, otherwise only the others."""
    for net in nets + VICTIMS:
        if net not in ports:
            raise NetlistError(f"port {net} missing from {CELL}")
    totals = []
    for net in nets:
        victims = [victim for victim in VICTIMS if (net in OWN_GATES[victim]) == own]
        if victims:
            totals.append((sum(between(pairs, net, victim) for victim in victims) * 1e15, net))
    total, net = max(totals)
    return net, total


def main(argv):
    path = pathlib.Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_NETLIST", ""))
    if not path.is_file():
        raise NetlistError(f"no netlist at {str(path)!r}")
    ports, body = subckt(path.read_text(), CELL)
    pairs = couplings(ports, body)
    print(f"coupling: {CELL} from {path}", flush=True)

    # list every switching net against each victim
    for net in SWITCHING:
        for victim in VICTIMS:
            print(f"c_{net}_{victim}_ff = {between(pairs, net, victim) * 1e15:.5f}")
    net, total = worst(pairs, ports, SWITCHING, own=False)
    print(f"worst_net: {net}")
    print(f"coupling_ff = {total:.5f}")
    net, total = worst(pairs, ports, SWITCHING, own=True)
    print(f"worst_own_gate: {net}")
    print(f"own_gate_ff = {total:.5f}")

    # C1's plate wiring to the summing node
    nets = {word.lower() for words in body for word in words[1:3]}
    for plate in PLATES:
        if plate not in nets:
            raise NetlistError(f"net {plate} missing from {CELL}")
    wiring = sum(between(pairs, plate, "sum") for plate in PLATES) * 1e15
    print(f"c1_wiring_ff = {wiring:.5f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except NetlistError as error:
        print(f"coupling: {error}", file=sys.stderr)
        sys.exit(1)
