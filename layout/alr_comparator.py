#!/usr/bin/env python3
"""alrslope comparator layout"""
import itertools
import sys

import klayout.db as db

from primitives import (BAR, LEVEL, MIM_PLATE, PATCH, Channel, Row, Trunks, arguments, box, cuts,
                        label, mim, res_high_po, rect, row_width, snap, tap_strip, via1, via2,
                        via_stack, write)

# a third gate line above LEVEL, from the source-side edge
UPPER = (1.85, 2.17)

CAP = 10.0
CAP_GAP = 0.8       # capm from the axis; the two bottom plates keep capm.11 apart
SEGMENT = 44.0
SEGMENT_PITCH = 1.0
HEAD = 2.08         # resistor head past the body, from primitives.res_high_po
RPM_HALF = 0.635

# places along x
STACK_X = 11.8      # gin and gref drop from their straps, 1.34 um clear of capm
PAIR_X = 13.2
TAIL_VIA = 23.5
PBIAS_X = 24.6
BIAS_X = 26.3
BANK_X = 12.0
RAIL_X = 11.0
OUT_X = 59.3
SHIELD_X = 28.0
ARM_X = 58.5        # the StrongARM's vdda edge; its tail edge faces the preamp
STRAP_X = 61.0      # vdda strap between the StrongARM and the logic
LOGIC_X = 62.5


def plate_contact(cell, x, y):
    """Contact a MIM's top plate through one via3 at x, y under a small met4 pad.

    A met4 plate over all of capm is extracted as met4 over met3 again, on top of the device.
    """
    cuts(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1, margin=0.0)
    return box(cell, "met4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def unit_row(pattern, drains, gates, source, length):
    """Strips and gates of 2-finger units between end dummies tied to the source."""
    strips = [source, source]
    fingers = [(None, length)]
    for unit in pattern:
        strips += [drains[unit], source]
        fingers += [(gates[unit], length)] * 2
    strips.append(source)
    fingers.append((None, length))
    return strips, fingers


def gate_line_at(row, net, level, trunks=None, extra=()):
    """Join a net's gate pads on met2 at level (offsets from the row's edge); return its centre y."""
    cell = row.cell
    bar = row.near(*BAR)
    low, high = row.near(*level)
    points = list(row.pads[net]) + list(extra)
    for x in row.pads[net]:
        box(cell, "met1", x - 0.13, min(bar[0], low), x + 0.13, max(bar[1], high))
        via1(cell, x, low, high)
    centre = (low + high) / 2
    if trunks is not None and net in trunks:
        points.append(trunks.land(net, centre))
    box(cell, "met2", min(points) - 0.2, low, max(points) + 0.2, high)
    return centre


class Slots:
    """Horizontal met2 tracks in slots; nets whose spans do not meet share a slot.

    tracks gives each slot's (low, high); slot holds each net's slot index.
    """

    def __init__(self, name, tracks, slot):
        self.name = name
        self.tracks = {net: tracks[index] for net, index in slot.items()}
        self.slot = dict(slot)
        self.points = {net: [] for net in slot}
        self.stripes = []

    def centre(self, net):
        return sum(self.tracks[net]) / 2

    def arrive(self, cell, x, net, start):
        """Run a met1 stripe from y start to the net's track and drop a via1 there."""
        low, high = self.tracks[net]
        end = low if start > high else high
        rect(cell, "met1", (x - 0.115, x + 0.115), (start, end))
        if all(abs(x - other) > 1e-6 for other in self.points[net]):
            via1(cell, x, low, high)
        self.points[net].append(x)
        self.stripes.append((x, net, min(start, end) - 0.13, max(start, end) + 0.13))

    def check(self):
        for (x1, net1, low1, high1), (x2, net2, low2, high2) in itertools.combinations(self.stripes, 2):
            apart = abs(x1 - x2)
            if net1 != net2 and apart < 0.4 and low1 < high2 and low2 < high1:
                raise ValueError(f"{self.name}: {net1} at {x1:.3f} meets {net2} at {x2:.3f}")
            if net1 == net2 and 1e-6 < apart < 0.32 and self.slot[net1] == self.slot[net2]:
                raise ValueError(f"{self.name}: two {net1} vias {apart:.3f} apart")
        spans = {net: (min(points) - 0.2, max(points) + 0.2) for net, points in self.points.items() if points}
        for (net1, (left1, right1)), (net2, (left2, right2)) in itertools.combinations(spans.items(), 2):
            if self.slot[net1] == self.slot[net2] and left1 < right2 + 0.14 and left2 < right1 + 0.14:
                raise ValueError(f"{self.name}: {net1} and {net2} share a slot and meet")
        return spans

    def draw(self, cell, trunks, ends=None):
        for net in self.points:
            if net in trunks.places:
                self.points[net].append(trunks.land(net, self.centre(net)))
            if ends and net in ends:
                self.points[net].append(ends[net] - 0.2)
        for net, (left, right) in self.check().items():
            box(cell, "met2", left, self.tracks[net][0], right, self.tracks[net][1])


# decision path over the axis: (x from the logic's west edge, width, strips, gates)
DECISION_P = [
    (0.0, 0.42, ["sb1", "sb"], [("xb", 0.25)]),
    (1.46, 2.0, ["sb1", "vdda", "sa1"], [("winb", 0.25)] * 2),
    (3.46, 0.42, ["sa", "sa1"], [("xa", 0.25)]),
    (4.92, 1.0, ["vdda", "san"], [("sa", 0.25)]),
    (6.38, 1.5, ["vdda", "m1", "vdda"], [("pd", 0.25)] * 2),
    (8.38, 1.5, ["m", "m1", "m"], [("san", 0.25)] * 2),
    (10.38, 1.0, ["vdda", "mn"], [("m", 0.25)]),
    (11.84, 1.0, ["vdda", "cmp", "vdda"], [("mn", 0.25)] * 2),
]
DECISION_N = [
    (0.1, 1.0, ["vssa", "sb"], [("xb", 0.15)]),
    (1.56, 0.42, ["sb", "vssa", "sa"], [("winb", 0.15)] * 2),
    (3.46, 1.0, ["sa", "vssa"], [("xa", 0.15)]),
    (5.02, 0.84, ["vssa", "san"], [("sa", 0.15)]),
    (7.94, 1.0, ["vssa", "m"], [("sb", 0.15)]),
    (9.46, 0.42, ["m", "vssa"], [("pd", 0.15)]),
    (10.92, 0.84, ["mn", "vssa"], [("m", 0.15)]),
    (12.38, 1.0, ["cmp", "vssa"], [("mn", 0.15)]),
]
DECISION_SLOTS = {"sb1": 0, "sa1": 0, "m1": 0, "mn": 0, "sb": 1, "sa": 2, "m": 2, "cmp": 2, "san": 3}

# clock and window path under the axis
CLOCK_P = [
    (0.0, 0.84, ["winb", "vdda", "winb"], [("strobe", 0.15), ("wdd", 0.25)]),
    (1.9, 0.84, ["wdd", "vdda"], [("wdi", 0.15)]),
    (3.26, 0.84, ["wdi", "vdda"], [("wdn", 0.25)]),
    (4.72, 0.42, ["wdn", "vdda"], [("strobe", 0.15)]),
    (6.08, 1.5, ["vdda", "clk", "vdda"], [("ckb", 0.25)] * 2),
    (8.16, 1.68, ["ckb", "ck1"], [("sdl", 0.15)]),
    (9.52, 1.68, ["ck1", "vdda"], [("strobe", 0.15)]),
    (10.88, 0.84, ["sdl", "vdda"], [("sdn", 0.25)]),
    (12.34, 0.42, ["sdn", "vdda"], [("strobe", 6.0)]),
]
CLOCK_N = [
    (0.0, 0.84, ["winb", "wn1"], [("strobe", 0.15)]),
    (1.36, 0.84, ["wn1", "vssa"], [("wdd", 0.15)]),
    (2.72, 0.42, ["wdd", "vssa"], [("wdi", 0.15)]),
    (4.08, 0.42, ["wdi", "vssa"], [("wdn", 0.15)]),
    (5.44, 0.42, ["wdn", "wds"], [("strobe", 0.15)]),
    (6.8, 1.0, ["vssa", "clk"], [("ckb", 0.15)]),
    (8.16, 0.84, ["ckb", "vssa", "ckb"], [("strobe", 0.15), ("sdl", 0.15)]),
    (9.96, 0.42, ["sdl", "vssa"], [("sdn", 0.15)]),
    (11.32, 0.42, ["sdn", "vssa"], [("strobe", 0.15)]),
    (12.68, 0.42, ["wds", "vssa"], [("vdda", 2.0)]),
]
CLOCK_SLOTS = {"winb": 0, "wdi": 0, "clk": 0, "ck1": 0, "sdn": 0, "wn1": 1, "wdn": 1, "ckb": 1,
               "wdd": 2, "wds": 2, "sdl": 3}

# gate trunks of the logic, from its west edge
LOGIC_TRUNKS = {"xb": 1.0, "winb": 2.145, "xa": 3.29, "sa": 5.6, "san": 7.0, "sb": 8.0, "m": 10.7,
                "mn": 12.3, "pd": 20.5, "wdd": 0.3, "wdi": 2.85, "wdn": 3.7, "clk": 7.2, "ckb": 7.9,
                "sdl": 9.5, "sdn": 10.6, "vdda": 11.465, "strobe": 8.7, "vssa": 19.6}

# each pair's rows, slots and rail, from the axis out; the clock pair is mirrored below
PAIRS = {
    "decision": {"side": +1, "nmos": 2.6, "pmos": 8.62, "rail": (10.33, 10.81), "level": "pd",
                 "slots": [(6.0, 6.32), (5.4, 5.72), (4.8, 5.12), (4.2, 4.52)]},
    "clock": {"side": -1, "nmos": -2.6, "pmos": -8.3, "rail": (-11.09, -10.61), "level": "ckb",
              "slots": [(-6.32, -6.0), (-5.72, -5.4), (-5.12, -4.8), (-4.52, -4.2)]},
}


def resistor_bank(layout, cell, left, near, side):
    """Six horizontal res_high_po segments in series, stacked outward from y = near.

    side +1 stacks them upward, -1 downward. Returns the met1 pads of the string's
    outer end (vdda) and inner end (the output), both at the east end.
    """
    scratch = layout.create_cell("alr_comparator_bank")
    segments = [res_high_po(scratch, 0.35, SEGMENT, k * SEGMENT_PITCH, 0.0) for k in range(6)]

    # join the segments end to end, the outer one first
    for k in range(5):
        end = 0 if k % 2 == 0 else 1
        first, second = segments[k]["ends"][end], segments[k + 1]["ends"][end]
        box(scratch, "met1", first.left, first.bottom, second.right, first.top)

    # turn the segments along x, the first one outermost
    inset = RPM_HALF - 0.175
    outer = near + side * (5 * SEGMENT_PITCH + 0.35 + 2 * inset)
    if side > 0:
        turn = db.DCplxTrans(1.0, 270, False, left + HEAD + 0.2, outer - inset)
    else:
        turn = db.DCplxTrans(1.0, 90, True, left + HEAD + 0.2, outer + inset)
    cell.insert(db.DCellInstArray(scratch.cell_index(), turn))
    return turn * segments[0]["ends"][1], turn * segments[5]["ends"][1], outer


def preamp(layout, cell, trunks):
    """Draw the preamp about the axis y = 0; return its named places and rows."""
    places = {}

    # offset storage capacitors, top plates gin and gref on met4 straps to the channels
    print("  offset storage capacitors")
    for side, net in ((+1, "gin"), (-1, "gref")):
        capm = mim(cell, MIM_PLATE, CAP_GAP if side > 0 else -CAP_GAP - CAP, CAP, CAP, plate=False)
        places["in" if side > 0 else "ref"] = db.DPoint(0.1, capm.center().y)
        middle = side * 4.83
        plate_contact(cell, capm.right - 0.3, middle)
        box(cell, "met4", capm.right - 0.5, middle - 0.3, STACK_X + 0.3, middle + 0.3)
        via_stack(cell, "met2", "met4", STACK_X - 0.3, middle - 0.3, STACK_X + 0.3, middle + 0.3)

    # input pair, ABBA over BAAB with the tail bus on the axis
    print("  input pair")
    drains = {"A": "outn", "B": "outp"}
    gates = {"A": "gin", "B": "gref"}
    upper = Row(cell, "n", 2.17, -1, ["tail"], levels=["gref"])
    upper.add(PAIR_X, 1.0, *unit_row("ABBA", drains, gates, "tail", 0.5))
    lower = Row(cell, "n", -2.17, +1, ["tail"], levels=["gin"])
    lower.add(PAIR_X, 1.0, *unit_row("BAAB", drains, gates, "tail", 0.5))
    for row in (upper, lower):
        row.sources_to(row.edge + row.side * 1.77)
    box(cell, "met1", PAIR_X, -0.4, TAIL_VIA + 0.3, 0.4)

    # channels over and under the pair; outn and outp run on east to the loads
    top = Channel("top", 4.99, ["gin", "outn", "outp"])
    bottom = Channel("bottom", -3.47, ["outn", "outp", "gref"])
    upper.drains_into(top)
    lower.drains_into(bottom)
    top.points["gin"].append(STACK_X)
    bottom.points["gref"].append(STACK_X)

    # auto-zero switches, bleed sources and half of the bleed reference each, mirrored
    print("  switches and bleed sources")
    switch_rows = []
    for side, channel in ((+1, top), (-1, bottom)):
        gate = "gin" if side > 0 else "gref"
        out = "outn" if side > 0 else "outp"
        row = Row(cell, "p", side * 6.29, side, ["vdda"], levels=["az"])
        row.add(12.95, 0.42, [gate, gate], [("az", 0.15)])
        row.add(14.34, 0.84, [gate, out], [("azb", 0.15)])
        row.add(15.9, 1.0, ["vdda", out, "vdda"], [("pbias", 2.0)] * 2)
        row.add(21.4, 1.0, ["vdda", "pbias"], [("pbias", 2.0)])
        if side < 0:
            row.add(25.6, 0.42, ["vdda", "pbias"], [("pdb", 0.15)])
        for x, net, far in row.strips:
            if net in (gate, out):
                channel.arrive(cell, x, net, far, side)

        # take the reference drains to the pbias trunk
        stub = (side * 4.6, side * 4.92)
        for x, net, far in row.strips:
            if net == "pbias":
                box(cell, "met1", x - 0.115, min(far, stub[0]), x + 0.115, max(far, stub[0]))
                via1(cell, x, *sorted(stub))
                box(cell, "met2", min(x, PBIAS_X) - 0.13, min(stub), max(x, PBIAS_X) + 0.13, max(stub))
        trunks.land("pbias", side * 4.76)

        # source bus on an n-tap, and the well
        bus = sorted((side * 8.62, side * 9.10))
        row.sources_to(bus[0] if side > 0 else bus[1])
        right = 26.6 if side < 0 else 24.4
        tap_strip(cell, "n", 12.8, bus[0], right, bus[1])
        box(cell, "met1", RAIL_X, bus[0], right, bus[1])
        box(cell, "nwell", 12.6, min(side * 5.11, side * 9.28), right + 0.2, max(side * 5.11, side * 9.28))
        switch_rows.append(row)

    # tail mirror 4:1 around its diode, and the bleed reference's sink
    print("  tail mirror")
    mirrors = []
    for side, pattern in ((+1, "TBT"), (-1, "TNT")):
        row = Row(cell, "n", side * 2.06, side, ["vssa"])
        row.add(BIAS_X, 1.0, *unit_row(pattern, {"T": "tail", "B": "ibias", "N": "pbias"},
                                       {key: "ibias" for key in "TBN"}, "vssa", 1.0))
        if side < 0:
            row.add(BIAS_X + 11.4, 0.42, ["vssa", "ibias"], [("pd", 0.15)])
        rail = sorted((side * 3.0, side * 3.48))
        row.sources_to(rail[0] if side > 0 else rail[1])
        tap_strip(cell, "p", BIAS_X - 0.2, rail[0], BIAS_X + 12.2, rail[1])
        box(cell, "met1", BIAS_X - 0.2, rail[0], BIAS_X + 12.2, rail[1])
        mirrors.append(row)
    axis = Channel("axis", 0.76, ["ibias", "tail", "pbias"])
    for row in mirrors:
        row.drains_into(axis)
    axis.points["tail"].append(TAIL_VIA)
    via1(cell, TAIL_VIA, -0.16, 0.16)

    # load resistors, mirrored, with vdda rails on the outer edges
    print("  load resistors")
    rails = {}
    for side in (+1, -1):
        supply, output, outer = resistor_bank(layout, cell, BANK_X, side * 9.6, side)
        rail = sorted((outer + side * 0.33, outer + side * 0.81))
        box(cell, "met1", RAIL_X, rail[0], STRAP_X + 0.5, rail[1])
        box(cell, "met1", supply.left, min(supply.top, rail[0]), supply.right, max(supply.bottom, rail[1]))
        box(cell, "met1", RAIL_X, min(side * 8.62, rail[0]), RAIL_X + 0.5, max(side * 8.62, rail[1]))
        places["outn_end" if side > 0 else "outp_end"] = output
        rails[side] = rail
    places["rails"] = rails
    return places, (upper, lower, top, bottom, switch_rows, mirrors, axis)


def strongarm(layout):
    """Draw the StrongARM upright, symmetric about x = 0, vdda at y = 0; return the cell and its height."""
    cell = layout.create_cell("alr_strongarm")

    # reset switches and the cross-coupled PMOS, clk on the bar, xa and xb on LEVEL
    top = Row(cell, "p", -2.2, +1, ["vdda"], levels=["xa", "xb"])
    top.add(-3.13, 0.42, ["dp", "vdda"], [("clk", 0.15)])
    top.add(-1.77, 1.0, ["xa", "vdda", "xa"], [("clk", 0.15), ("xb", 0.15)])
    top.add(0.6, 1.0, ["xb", "vdda", "xb"], [("xa", 0.15), ("clk", 0.15)])
    top.add(2.4, 0.42, ["vdda", "dn"], [("clk", 0.15)])
    top.sources_to(-0.48)
    upper = Channel("regeneration", -3.5, ["dp", "dn", "xa", "xb"])
    top.drains_into(upper)

    # cross-coupled NMOS, sources down to the pair's drains
    cross = Row(cell, "n", -6.92, -1, ["dp", "dn"])
    cross.add(-1.33, 1.0, ["dp", "xa"], [("xb", 0.15)])
    cross.add(0.6, 1.0, ["xb", "dn"], [("xa", 0.15)])
    lower = Channel("pair", -7.85, ["dp", "dn"])
    cross.drains_into(upper)
    cross.sources_into(lower)

    # input pair, two fingers a side, and the tail bus
    pair = Row(cell, "n", -11.07, -1, ["tail"])
    pair.add(-1.8, 2.0, ["dp", "tail", "dp"], [("inp", 0.3)] * 2)
    pair.add(0.33, 2.0, ["dn", "tail", "dn"], [("inn", 0.3)] * 2)
    pair.drains_into(lower)
    pair.sources_to(-11.96)
    box(cell, "met1", -1.4, -12.44, 1.4, -11.96)

    # clocked tail
    tail = Row(cell, "n", -13.7, -1, ["vssa"])
    tail.add(-0.585, 1.0, ["vssa", "tail", "vssa"], [("clk", 0.15)] * 2)
    tail.sources_to(-14.62)
    box(cell, "met1", -0.115, -12.76, 0.115, -12.2)

    # rails and the PMOS well
    width = 3.4
    tap_strip(cell, "n", -width, -0.48, width, 0.0)
    box(cell, "met1", -width, -0.48, width, 0.0)
    box(cell, "nwell", -width - 0.18, -3.38, width + 0.18, 0.18)
    tap_strip(cell, "p", -width, -15.1, width, -14.62)
    box(cell, "met1", -width, -15.1, width, -14.62)

    # join gates, drains and sources through met3 trunks
    # clk keeps 1.4 um from xa and xb, which fall as it rises; inp and inn sit under dp and dn
    trunks = Trunks({"clk": 0.0, "xa": 1.4, "xb": -1.4, "dp": -0.7, "dn": 0.7, "inp": -0.7, "inn": 0.7})
    for net in ("clk", "xa", "xb"):
        top.gate_line(net, trunks)
    for net in ("xa", "xb"):
        cross.gate_line(net, trunks)
    pair.gate_line("inp", trunks)
    pair.gate_line("inn", trunks)
    tail.gate_line("clk", trunks)
    for row in (top, cross, pair, tail):
        row.finish()
    for channel in (upper, lower):
        channel.draw(cell, trunks)
    for net in ("inp", "inn"):
        trunks.reach(net, -15.1 + PATCH / 2)
    trunks.draw(cell, {"clk": 0.0, "xa": 0.0, "xb": 0.0})
    return cell, 15.1


def via3(cell, x, y):
    box(cell, "met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box(cell, "met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    cuts(cell, "via3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def logic(cell, west, trunks):
    """Draw the decision path over the axis and the clock and window path under it.

    Returns the east edge and the two slot channels, which the caller draws last.
    """
    east = west
    channels = {}
    tables = {"decision": (DECISION_P, DECISION_N, DECISION_SLOTS), "clock": (CLOCK_P, CLOCK_N, CLOCK_SLOTS)}
    for name, pair in PAIRS.items():
        print(f"  {name} gates")
        pmos, nmos, slots = tables[name]
        side = pair["side"]
        upper = Row(cell, "p", pair["pmos"], side, ["vdda"], levels=[pair["level"]])
        for x, width, strips, gates in pmos:
            upper.add(west + x, width, strips, gates)
        lower = Row(cell, "n", pair["nmos"], -side, ["vssa"], levels=["pd"] if name == "decision" else [])
        for x, width, strips, gates in nmos:
            lower.add(west + x, width, strips, gates)
        east = max(east, max(x + row_width(gates) for x, _, _, gates in pmos + nmos) + west)

        # drains into the slots between the rows, sources to the rails
        channel = Slots(name, pair["slots"], slots)
        for row in (upper, lower):
            for x, net, far in row.strips:
                if net in slots:
                    channel.arrive(cell, x, net, far)
        rail = pair["rail"]
        upper.sources_to(rail[0] if side > 0 else rail[1])
        lower.sources_to(side * 0.24)

        # gate lines onto the trunks
        for row in (upper, lower):
            for net in row.pads:
                if net == "strobe":
                    gate_line_at(row, net, UPPER, trunks)
                else:
                    row.gate_line(net, trunks)
            row.finish()
        if name == "clock":
            x = trunks.places["vdda"]
            low, high = upper.near(*LEVEL)
            via1(cell, x, low, high)
            trunks.land("vdda", (low + high) / 2)
        channels[name] = channel
    east = snap(max(east + 0.6, west + LOGIC_TRUNKS["pd"] + 0.5))

    # vdda rails on n-taps, and the wells
    for name, pair in PAIRS.items():
        rail = pair["rail"]
        tap_strip(cell, "n", west - 0.3, rail[0], east, rail[1])
        box(cell, "met1", STRAP_X, rail[0], east, rail[1])
        tallest = max(width for _, width, _, _ in tables[name][0])
        far = pair["pmos"] - pair["side"] * tallest
        well = sorted((far - pair["side"] * 0.18, rail[1] + 0.18 if pair["side"] > 0 else rail[0] - 0.18))
        box(cell, "nwell", west - 0.5, well[0], east + 0.2, well[1])

    # vssa on the axis
    tap_strip(cell, "p", west - 0.3, -0.24, east, 0.24)
    box(cell, "met1", west - 0.3, -0.24, east, 0.24)
    return east, channels


def shield_tie(cell, x, rail, side):
    """Tie the met5 shield to a vssa rail: cuts on the rail, via4 on a met4 pad beside it."""
    middle = sum(rail) / 2
    via1(cell, x, rail[0], rail[1])
    via2(cell, x, middle)
    box(cell, "met3", x - 0.25, middle - 0.25, x + 0.25, middle + 0.25)
    cuts(cell, "via3", x - 0.2, middle - 0.2, x + 0.2, middle + 0.2, margin=0.0)
    pad = sorted((middle - side * 0.25, middle + side * 1.25))
    box(cell, "met4", x - 0.75, pad[0], x + 0.75, pad[1])
    cuts(cell, "via4", x - 0.75, pad[0], x + 0.75, pad[1])


def comparator(layout):
    """Draw alr_comparator as one flat cell: the preamp about the axis, the StrongARM on it, the logic east."""
    cell = layout.create_cell("alr_comparator")
    trunks = Trunks({"gin": STACK_X, "gref": STACK_X + 0.8, "outp": 22.0, "outn": 22.8,
                     "pbias": PBIAS_X, "ibias": PBIAS_X + 0.8, "pd": 38.8, "pdb": 39.6,
                     "az": 40.4, "azb": 41.2})
    print("drawing the preamp")
    places, parts = preamp(layout, cell, trunks)
    upper, lower, top, bottom, switch_rows, mirrors, axis = parts
    south, north = places["rails"][-1][0], places["rails"][+1][1]

    # join the preamp's gates
    for row in (upper, lower):
        row.gate_line("gin", trunks)
        row.gate_line("gref", trunks)
        row.finish()
    for row in switch_rows:
        row.gate_line("pbias", trunks)
        row.gate_line("az", trunks)
        gate_line_at(row, "azb", UPPER, trunks)
        row.finish()
    switch_rows[1].gate_line("pdb", trunks)

    # mirror the pdb line over the upper row, so both az lines see the same shield toward outn and outp
    low, high = switch_rows[0].near(*BAR)
    box(cell, "met2", switch_rows[1].pads["pdb"][0] - 0.2, low, trunks.places["pdb"] + 0.2, high)
    trunks.land("pdb", (low + high) / 2)
    for row in mirrors:
        row.gate_line("ibias", trunks)
        row.finish()
    mirrors[1].gate_line("pd", trunks)

    # run outn and outp east to the load resistors
    for channel, net, end in ((top, "outn", places["outn_end"]), (bottom, "outp", places["outp_end"])):
        channel.points[net].append(OUT_X)
        low, high = channel.tracks[net]
        via1(cell, OUT_X, low, high)
        box(cell, "met1", OUT_X - 0.13, min(low, end.bottom), OUT_X + 0.13, max(high, end.top))

    # place the StrongARM turned, its axis on the preamp's, tail to the west and vdda to the east
    print("drawing the StrongARM")
    latch, length = strongarm(layout)
    cell.insert(db.DCellInstArray(latch.cell_index(), db.DCplxTrans(1.0, 90, True, ARM_X, 0.0)))
    arm_west = ARM_X - length
    box(cell, "met1", STRAP_X, south, STRAP_X + 0.5, north)
    for side in (+1, -1):
        box(cell, "met1", ARM_X - 0.2, min(side * 2.6, side * 3.3), STRAP_X + 0.2, max(side * 2.6, side * 3.3))

    # join its inputs to outn and outp over the vssa lanes
    for side, net in ((+1, "outn"), (-1, "outp")):
        x = arm_west - 0.5
        box(cell, "met3", x - 0.2, side * 0.7 - 0.2, arm_west + 0.2, side * 0.7 + 0.2)
        box(cell, "met3", x - 0.2, min(side * 0.5, side * 4.23), x + 0.2, max(side * 0.5, side * 4.23))
        via2(cell, x, side * 4.23)

    # latch logic east of the load resistors
    print("drawing the latch logic")
    logic_trunks = Trunks({net: LOGIC_X + x for net, x in LOGIC_TRUNKS.items()})
    east, channels = logic(cell, LOGIC_X, logic_trunks)

    # vssa lanes from the bias rails past the StrongARM's tail edge into the logic's sources
    for side, row in ((+1, DECISION_N[0]), (-1, CLOCK_N[1])):
        lane = sorted((side * 3.58, side * 3.9))
        strip = LOGIC_X + row[0] + row_width(row[3]) - 0.145 if side < 0 else LOGIC_X + row[0] + 0.145
        for x in (BIAS_X + 11.9, arm_west + 0.24, strip):
            box(cell, "met1", x - 0.13, min(side * 3.0, lane[0]), x + 0.13, max(side * 3.0, lane[1]))
            via1(cell, x, *lane)
        box(cell, "met2", BIAS_X + 11.75, lane[0], strip + 0.13, lane[1])

    # xa, xb and clk from the StrongARM's vdda edge on met4, over the logic's vertical trunks
    # xb's longer trunk makes up for its shorter met4 line: a load mismatch of 0.9 fF between
    # xa and xb decided 12 mV the wrong way at fast.
    for net, y in (("xa", 1.4), ("clk", 0.0), ("xb", -1.4)):
        x = logic_trunks.places[net]
        box(cell, "met3", ARM_X - 0.2, y - 0.2, ARM_X + 0.7, y + 0.2)
        via3(cell, ARM_X + 0.5, y)
        via3(cell, x, y)
        box(cell, "met4", ARM_X + 0.3, y - 0.2, x + 0.2, y + 0.2)
        logic_trunks.reach(net, y)

    # the latch's capacitors beside the logic, bottom plates on vssa
    print("drawing the latch capacitors")
    tie = LOGIC_X + LOGIC_TRUNKS["vssa"]
    reach = []
    for net, x, y, size in (("m", 71.3, 11.3, 3.7), ("wdn", 64.3, -15.5, 3.5), ("sdn", 72.8, -16.3, 5.0)):
        capm = mim(cell, x, y, size, size, plate=False)
        plate = capm.enlarged(MIM_PLATE, MIM_PLATE)
        target = logic_trunks.places[net]
        landing = max(logic_trunks.points[net]) if y > 0 else min(logic_trunks.points[net])
        via3(cell, target, landing)
        edge = capm.bottom + 0.3 if y > 0 else capm.top - 0.3
        plate_contact(cell, target, edge)
        box(cell, "met4", target - 0.2, min(landing, edge), target + 0.2, max(landing, edge))
        if net == "wdn":
            box(cell, "met3", STRAP_X + 0.6, plate.bottom, plate.left, plate.top)
            box(cell, "met3", STRAP_X + 0.6, -3.74, STRAP_X + 1.0, plate.top)
            via2(cell, STRAP_X + 0.8, -3.74)
        else:
            box(cell, "met3", plate.right, plate.bottom, tie + 0.2, plate.top)
            reach.append(plate.bottom if y > 0 else plate.top)
    box(cell, "met3", tie - 0.2, min(reach), tie + 0.2, max(reach))
    via_stack(cell, "met1", "met3", tie - 0.2, -0.2, tie + 0.2, 0.2)

    # pd from the preamp's clamp along the south edge to the decision gates
    pd_bus = (south + 0.08, south + 0.4)
    box(cell, "met2", trunks.places["pd"] - 0.2, pd_bus[0], logic_trunks.places["pd"] + 0.2, pd_bus[1])
    for net_trunks in (trunks, logic_trunks):
        net_trunks.land("pd", sum(pd_bus) / 2)
        net_trunks.reach("pd", south + PATCH / 2)
    logic_trunks.reach("strobe", south + PATCH / 2)
    channels["decision"].draw(cell, logic_trunks, ends={"cmp": east})
    channels["clock"].draw(cell, logic_trunks)

    # take the control and bias lines to the south edge; the switching ones cross both banks alike
    for net in ("ibias", "pdb", "az", "azb"):
        trunks.reach(net, south + PATCH / 2)
    for channel in (top, bottom, axis):
        channel.draw(cell, trunks)
    trunks.draw(cell, {net: north for net in ("pd", "pdb", "az", "azb")})
    logic_trunks.draw(cell, {})

    # shield the capacitors, gin, gref and the pair from above
    box(cell, "met5", 0.0, -11.2, SHIELD_X, 11.2)
    for side in (+1, -1):
        rail = sorted((side * 3.0, side * 3.48))
        shield_tie(cell, SHIELD_X - 0.8, rail, side)

    cell.flatten(True)

    # label the ports at the edges
    labels = [
        ("met3", "in", places["in"].x, places["in"].y),
        ("met3", "ref", places["ref"].x, places["ref"].y),
        ("met1", "vdda", 30.0, north - 0.2),
        ("met1", "vssa", east - 0.1, 0.0),
        ("met2", "cmp", east - 0.1, channels["decision"].centre("cmp")),
        ("met3", "strobe", logic_trunks.places["strobe"], south + 0.1),
    ]
    labels += [("met3", net, trunks.places[net], south + 0.1) for net in ("ibias", "pd", "pdb", "az", "azb")]
    for layer, text, x, y in labels:
        label(cell, layer, text, x, y)
    return cell


def main(argv):
    folder, pictures = arguments(argv)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = comparator(layout)
    write(layout, cell, folder, pictures)


if __name__ == "__main__":
    main(sys.argv)
