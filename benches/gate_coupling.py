#!/usr/bin/env python3
"""Extracted coupling to the preamp's two gates"""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from coupling import NetlistError, between, couplings, subckt  # noqa: E402

CELL = "alr_comparator"
GATES = ("xpre_gin", "xpre_gref")

# the comparator's digital ports; every net inside the latch switches too
PORTS = ("az", "azb", "strobe", "pd", "pdb", "cmp")
LATCH = "xlat_"


def switching_nets(ports, body):
    """The comparator's switching nets: its digital ports and every net of the latch."""
    for net in PORTS:
        if net not in ports:
            raise NetlistError(f"port {net} missing from {CELL}")
    nets = {word.lower() for words in body for word in words[1:3]}
    for gate in GATES:
        if gate not in nets:
            raise NetlistError(f"net {gate} missing from {CELL}")
    latch = sorted(net for net in nets if net.startswith(LATCH))
    if not latch:
        raise NetlistError(f"no net of the latch ({LATCH}...) in {CELL}")
    return list(PORTS) + latch


def mismatch(pairs, nets):
    """Return (net, femtofarads) of the largest |C(net, gin) - C(net, gref)| over nets."""
    worst = []
    for net in nets:
        difference = between(pairs, net, GATES[0]) - between(pairs, net, GATES[1])
        worst.append((abs(difference) * 1e15, net))
    size, net = max(worst)
    return net, size


def main(argv):
    path = pathlib.Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_NETLIST", ""))
    if not path.is_file():
        raise NetlistError(f"no netlist at {str(path)!r}")
    ports, body = subckt(path.read_text(), CELL)
    pairs = couplings(ports, body)
    nets = switching_nets(ports, body)
    print(f"gate_coupling: {CELL} from {path}, {len(nets)} switching nets", flush=True)

    # list the switching nets that reach either gate
    for net in nets:
        to_gin, to_gref = (between(pairs, net, gate) * 1e15 for gate in GATES)
        if to_gin or to_gref:
            print(f"c_{net}_ff = {to_gin:.5f} {to_gref:.5f}")
    net, size = mismatch(pairs, nets)
    print(f"worst_gate_net: {net}")
    print(f"gate_mismatch_ff = {size:.5f}")

    # the largest coupling from a switching net to either gate
    total, net = max((max(between(pairs, net, gate) for gate in GATES) * 1e15, net) for net in nets)
    print(f"worst_gate_coupling_net: {net}")
    print(f"gate_coupling_ff = {total:.5f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except NetlistError as error:
        print(f"gate_coupling: {error}", file=sys.stderr)
        sys.exit(1)
