#!/usr/bin/env python3
"""alrslope phase generator layout"""
import itertools
import sys

import klayout.db as db

from primitives import arguments, box, cuts, label, mim, res_high_po, via1, via_stack, write

# row section, measured from the centre of the rail beside the NMOS
N_EDGE = 0.475      # diffusion from the rail centre, implants abut at 0.35
N_MAX = 1.0
P_MAX = 2.0
CLEAR = 0.40        # tallest diffusion to the nearest track centre
TRACK_PITCH = 0.42
TAP_HALF = 0.205
RAIL_HALF = 0.24
EDGE = N_EDGE - 0.125   # outer rails' centre from the cell edge, which their taps' implant reaches
GATE_N, GATE_P = 0.15, 0.25
SIGNAL = 0.34       # strip strap to the next gate's centre, li to a poly pad's li
SPACE = 0.27        # diffusion to diffusion between gates
RAILS = ("vssa", "vdda")


class Gate:
    """MOSFETs on one set of poly columns, NMOS below the channel and PMOS above it.

    columns are (n_net, p_net) gate nets, None where that half has no device. n and p name the
    net of each source or drain strip, None for an uncontacted series node, or are None for a
    half with no devices. wn and wp give each column's width.
    """

    def __init__(self, name, columns, n, p, wn, wp, ln=GATE_N, lp=GATE_P):
        self.name, self.columns, self.n, self.p = name, columns, n, p
        count = len(columns)
        self.wn = wn if isinstance(wn, (list, tuple)) else [wn] * count
        self.wp = wp if isinstance(wp, (list, tuple)) else [wp] * count
        self.ln, self.lp = ln, lp
        self.halves = []
        if n is not None:
            self.halves.append(("n", n, self.wn, ln))
        if p is not None:
            self.halves.append(("p", p, self.wp, lp))
        for _, strips, widths, _ in self.halves:
            if len(strips) != count + 1 or len(widths) != count:
                raise ValueError(f"{name}: {count} columns need {count + 1} strips")
        self.place()

    def place(self):
        """Set column and strip centres from the diffusion's left edge."""
        def reach(strip, length):
            if strip is None:
                return 0.0
            return max(length / 2 + 0.14, 0.0 if strip in RAILS else SIGNAL)

        count = len(self.columns)
        ends = [0.0, 0.0]
        pitches = []
        for _, strips, widths, length in self.halves:
            ends[0] = max(ends[0], reach(strips[0], length))
            ends[1] = max(ends[1], reach(strips[-1], length))
        for index in range(1, count):
            pitch = 0.0
            for _, strips, widths, length in self.halves:
                strip = strips[index]
                if strip is None:
                    need = max(0.48, length + 0.21)
                else:
                    need = 2 * reach(strip, length)
                if widths[index - 1] != widths[index]:
                    need = max(need, 2 * SIGNAL)
                pitch = max(pitch, need)
            pitches.append(pitch)
        self.strips = [0.145]
        self.centres = [0.145 + ends[0]]
        for pitch in pitches:
            self.strips.append(self.centres[-1] + pitch / 2)
            self.centres.append(self.centres[-1] + pitch)
        self.strips.append(self.centres[-1] + ends[1])
        self.width = self.strips[-1] + 0.145


class GateRow:
    """Gates between two rails with one channel of met2 tracks between their halves.

    Drawn with the NMOS rail at y = 0 and the PMOS rail at y = height. tracks lists the
    nets of each track from the NMOS side, several nets to a track where they do not overlap.
    """

    def __init__(self, layout, name, tracks):
        self.name = name
        self.cell = layout.create_cell(name)
        self.track_of = {}
        for index, group in enumerate(tracks):
            for net in group.split():
                if net in self.track_of:
                    raise ValueError(f"{name}: {net} has two tracks")
                self.track_of[net] = index
        self.count = len(tracks)
        self.first = N_EDGE + N_MAX + CLEAR
        self.height = self.first + (self.count - 1) * TRACK_PITCH + CLEAR + P_MAX + N_EDGE
        self.x = 0.0
        self.left = None
        self.pins = []
        self.landings = {}
        self.reaches = {}

    def track(self, net):
        if net not in self.track_of:
            raise ValueError(f"{self.name}: {net} has no track")
        return self.first + self.track_of[net] * TRACK_PITCH

    def add(self, gate):
        """Place gate one diffusion space east of the last one."""
        x = self.x + SPACE
        if self.left is None:
            self.left = x
        self.draw_gate(gate, x)
        self.x = x + gate.width

    def draw_gate(self, gate, x):
        cell = self.cell
        top = self.height - N_EDGE
        for half, strips, widths, length in gate.halves:
            count = len(widths)

            # draw diffusion, a step at a strip centre where widths differ
            for index, width in enumerate(widths):
                left = x if index == 0 else x + gate.strips[index]
                right = x + gate.width if index == count - 1 else x + gate.strips[index + 1]
                if half == "n":
                    box(cell, "diff", left, N_EDGE, right, N_EDGE + width)
                else:
                    box(cell, "diff", left, top - width, right, top)

            # draw gate fingers
            for index, width in enumerate(widths):
                net = gate.columns[index][0 if half == "n" else 1]
                if net is None:
                    continue
                centre = x + gate.centres[index]
                if half == "n":
                    span = (N_EDGE - 0.13, N_EDGE + width + 0.13)
                else:
                    span = (top - width - 0.13, top + 0.13)
                box(cell, "poly", centre - length / 2, span[0], centre + length / 2, span[1])

            # contact the strips, to the rail or into the channel
            for index, net in enumerate(strips):
                if net is None:
                    continue
                sides = [widths[k] for k in (index - 1, index) if 0 <= k < count]
                low_width = min(sides)
                centre = x + gate.strips[index]
                if half == "n":
                    span = (N_EDGE, N_EDGE + low_width)
                else:
                    span = (top - low_width, top)
                cuts(cell, "licon", centre - 0.085, span[0], centre + 0.085, span[1], margin=(0.0, 0.06))
                first = span[0] + 0.06 - 0.08
                last = span[1] - 0.06 + 0.08
                if net in RAILS:
                    if half == "n":
                        box(cell, "li", centre - 0.085, 0.0, centre + 0.085, last)
                    else:
                        box(cell, "li", centre - 0.085, first, centre + 0.085, self.height)
                else:
                    self.pins.append((centre, net, "strip_" + half, (first, last)))

        # join the gate columns across the channel
        for index, (n_net, p_net) in enumerate(gate.columns):
            centre = x + gate.centres[index]
            n_top = N_EDGE + gate.wn[index] + 0.13 if n_net else None
            p_bottom = top - gate.wp[index] - 0.13 if p_net else None
            if n_net and p_net and n_net != p_net and self.track_of[p_net] - self.track_of[n_net] < 2:
                raise ValueError(f"{self.name}: {p_net} must run two tracks above {n_net}")
            if n_net and n_net == p_net:
                box(cell, "poly", centre - 0.075, n_top - 0.01, centre + 0.075, p_bottom + 0.01)
                self.pins.append((centre, n_net, "poly", None))
                continue
            for net, end, length in ((n_net, n_top, gate.ln), (p_net, p_bottom, gate.lp)):
                if net is None:
                    continue
                y = self.track(net)
                width = min(length, 0.15) if length < 1 else length
                box(cell, "poly", centre - width / 2, min(end, y), centre + width / 2, max(end, y))
                self.pins.append((centre, net, "poly", None))

    def reach(self, net, x):
        """Run the net's track to x, for a wire that leaves the row at its end."""
        self.reaches.setdefault(net, []).append(x)
        return self.track(net)

    def land(self, net, x):
        """Note a via2 on the net's track at x, for a met3 trunk; return the track's y."""
        self.landings.setdefault(net, []).append(x)
        return self.track(net)

    def finish(self):
        """Draw pins, tracks, implants and the poly contacts' npc; return the row's x extent."""
        cell = self.cell
        spans = {}
        columns = {}
        for x, net, kind, diffusion in self.pins:
            y = self.track(net)
            if kind == "poly":
                box(cell, "poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
                box(cell, "licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
                box(cell, "li", x - 0.085, y - 0.175, x + 0.085, y + 0.175)
            else:
                low, high = (diffusion[0], y + 0.175) if kind == "strip_n" else (y - 0.175, diffusion[1])
                box(cell, "li", x - 0.085, low, x + 0.085, high)
                columns.setdefault(round(x, 3), []).append((kind, net, y))
            box(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            box(cell, "met1", x - 0.165, y - 0.135, x + 0.165, y + 0.135)
            box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
            spans.setdefault(net, []).append(x)

        # check straps that meet in one column from both halves
        for x, straps in columns.items():
            lower = [y for kind, net, y in straps if kind == "strip_n"]
            upper = [y for kind, net, y in straps if kind == "strip_p"]
            nets = {net for _, net, _ in straps}
            if lower and upper and len(nets) > 1 and min(upper) - max(lower) < 2 * TRACK_PITCH - 0.01:
                raise ValueError(f"{self.name}: straps of {sorted(nets)} clash at x = {x:.3f}")

        # land the trunks
        for net, points in self.landings.items():
            y = self.track(net)
            for x in points:
                box(cell, "met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
                box(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
                box(cell, "met3", x - 0.17, y - 0.17, x + 0.17, y + 0.17)
            spans.setdefault(net, []).extend(points)
        for net, points in self.reaches.items():
            spans.setdefault(net, []).extend(points)

        # draw tracks, checking nets that share one
        used = {}
        for net, points in spans.items():
            low, high = min(points) - 0.165, max(points) + 0.165
            y = self.track(net)
            box(cell, "met2", low, y - 0.13, high, y + 0.13)
            index = self.track_of[net]
            for other, (other_low, other_high) in used.get(index, {}).items():
                if low < other_high + 0.2 and other_low < high + 0.2:
                    raise ValueError(f"{self.name}: {net} and {other} overlap on track {index}")
            used.setdefault(index, {})[net] = (low, high)

        # cover diffusions with implants and the poly pads with npc
        left, right = self.left - 0.125, self.x + 0.125
        top = self.height - N_EDGE
        box(cell, "nsdm", left, N_EDGE - 0.125, right, N_EDGE + N_MAX + 0.125)
        box(cell, "psdm", left, top - P_MAX - 0.125, right, top + 0.125)
        last = self.first + (self.count - 1) * TRACK_PITCH
        box(cell, "npc", left, self.first - 0.2, right, last + 0.2)
        return self.left, self.x


# gate builders, named after the schematic's subcircuits
def inv(name, a, y, wn=0.42, wp=1.0, fingers=1):
    n = ["vssa"] + [y, "vssa"] * (fingers // 2) + ([y] if fingers % 2 else [])
    p = ["vdda"] + [y, "vdda"] * (fingers // 2) + ([y] if fingers % 2 else [])
    return Gate(name, [(a, a)] * fingers, n, p, wn / fingers, wp / fingers)


def nand2(name, a, b, y):
    return Gate(name, [(a, a), (b, b)], [y, None, "vssa"], ["vdda", y, "vdda"], 0.64, 1.0)


def nor2(name, a, b, y, wn=0.42, wp=1.5):
    return Gate(name, [(a, a), (b, b)], ["vssa", y, "vssa"], ["vdda", None, y], wn, wp)


def nor3(name, a, b, c, y):
    return Gate(name, [(a, a), (b, b), (c, c)], ["vssa", y, "vssa", y], ["vdda", None, None, y], 0.42, 2.0)


def aoi21(name, a, b, c, y):
    """y = not((a and b) or c), columns c, b, a so that the narrow c steps at a source."""
    top = name + "_top"
    return Gate(name, [(c, c), (b, b), (a, a)], [y, "vssa", None, y], [y, top, "vdda", top],
                [0.42, 0.84, 0.84], 2.0)


def pass_gate(name, d, en, enb, store):
    return Gate(name, [(en, enb)], [d, store], [d, store], 0.42, 0.42)


def gate_cap(name, g, fingers=4):
    return Gate(name, [(g, None)] * fingers, ["vssa"] * (fingers + 1), None, 4.0 / fingers, 0.0, ln=2.0)


def latch(name, d, en, enb, q, qb):
    """Dynamic latch: the pass pair onto the store, then two inverters."""
    store = name + "_store"
    return [pass_gate(name + "_pass", d, en, enb, store), inv(name + "_q", store, q), inv(name + "_qb", q, qb)]


def select_logic(name, a):
    """Break-before-make logic ahead of a select pair's two drivers."""
    s, sb = name, name + "b"
    return [
        inv("x" + name + "_ab", a, name + "_ab"),
        nor2("x" + name + "_x", name + "_ab", sb, name + "_x"),
        inv("x" + name + "_sp", name + "_x", name + "_sp"),
        nor2("x" + name + "_y", a, s, name + "_y"),
        inv("x" + name + "_sbp", name + "_y", name + "_sbp"),
    ]


def select_drivers(name):
    return [inv("x" + name + "_s", name + "_sp", name, 0.84, 2.0),
            inv("x" + name + "_sb", name + "_sbp", name + "b", 0.84, 2.0)]


def row_phases():
    """Clock gating, the RC delays' gates, non-overlap, plate store and latch enable."""
    return [
        inv("xck", "ckb", "ck"),
        nor2("xckb", "clk", "pdi", "ckb", wn=0.84),
        nor2("xn1", "ckb", "n2d", "n1"),
        inv("xn1b", "n1", "n1b"),
        nor2("xn2", "ckd", "n1d", "n2"),
        inv("xn2b", "n2", "n2b"),
        inv("xen1", "n1d", "n1dn"),
        inv("xen2", "n1dn", "n1dl"),
        nand2("xen3", "n1", "n1dl", "enb"),
        inv("xen4", "enb", "en"),
        Gate("xppw", [("n2d", "n1dn")], ["vssa", "ppb"], ["vdda", "ppb"], 0.84, 2.0),
        inv("xppi", "ppb", "pp", 0.84, 2.0),
        inv("xckd_out", "ckd_sharp", "ckd"),
        inv("xn1d_out", "n1d_sharp", "n1d"),
        inv("xn2d_out", "n2d_sharp", "n2d"),
        inv("xn1d_drive", "n1b", "n1d_in"),
        inv("xn1d_trip", "n1d_ramp", "n1d_sharp"),
        inv("xn2d_drive", "n2b", "n2d_in"),
        inv("xn2d_trip", "n2d_ramp", "n2d_sharp"),
        inv("xckd_drive", "ckb", "ckd_in", 0.84, 2.0),
        inv("xckd_trip", "ckd_ramp", "ckd_sharp", 0.42, 1.5),
        gate_cap("xckd_cap", "ckd_ramp"),
    ]


def row_modes():
    """Power-down buffers, mode input buffers and latches, strobe gating."""
    gates = [inv("xpd1", "pd", "pdn"), inv("xpd2", "pdn", "pdi")]
    for mode in ("hold", "rst", "acc", "exa", "exb"):
        gates.append(inv("xi" + mode, mode, mode + "n"))
        gates += latch("xl" + mode, mode + "n", "en", "enb", mode + "l", mode + "lb")
    gates += [
        nor2("xst0", "exal", "exbl", "noext"),
        nand2("xsten1", "ck", "pdn", "stenb"),
        inv("xsten2", "stenb", "sten"),
    ]
    gates += latch("xlst", "noext", "stenb", "sten", "extl", "noextl")
    return gates


def row_selects():
    """The CX and CR select pairs under their ports, plate-select gating and forcing."""
    gates = select_drivers("dcx") + select_drivers("dcr") + select_logic("dcx", "cxsel")
    gates += select_logic("dcr", "cxp")
    gates += [
        nand2("xcx1", "pp", "accl", "cxpb"),
        inv("xcx2", "cxpb", "cxp"),
        nor2("xcx3", "cxp", "pdi", "cxsel"),
        nand2("xea1", "pp", "exal", "eapb"),
        inv("xea2", "eapb", "easel"),
        nand2("xeb1", "pp", "exbl", "ebpb"),
        inv("xeb2", "ebpb", "ebsel"),
        nor3("xforce", "holdl", "rstl", "pdi", "forceb"),
        nor2("xholdf", "holdl", "pdi", "holdfb"),
        nand2("xsx0", "acclb", "exalb", "accexa"),
    ]
    return gates


def row_drivers():
    """The E1a and E1b select pairs under their ports, then the switch, auto-zero, strobe and PD drivers."""
    gates = select_logic("dea", "easel") + select_drivers("dea") + select_drivers("deb")
    gates += select_logic("deb", "ebsel")
    gates += [
        inv("xsx1", "forceb", "force"),
        aoi21("xsx2", "n2", "accexa", "force", "sxbar"),
        inv("xsx3", "sxbar", "sxi"),
        inv("xsx4", "sxbar", "sx", 1.0, 2.4, fingers=2),
        inv("xsx5", "sxi", "sxb", 1.0, 2.4, fingers=2),
        nand2("xfb1", "n1b", "forceb", "fbn"),
        inv("xfb2", "fbn", "fbi"),
        inv("xfb3", "sfb", "sfbb", 1.0, 2.4, fingers=2),
        inv("xfb4", "fbi", "sfb", 1.0, 2.4, fingers=2),
        inv("xho1", "holdfb", "sholdbi"),
        inv("xho2", "holdfb", "shold", 1.0, 2.4, fingers=2),
        inv("xho3", "sholdbi", "sholdb", 1.0, 2.4, fingers=2),
        nor2("xaz1", "n1b", "pdi", "azr"),
        inv("xaz2", "azr", "azbi"),
        inv("xaz4", "azbi", "az"),
        inv("xaz3", "azr", "azb"),
        nor3("xst1", "ckb", "pdi", "noextl", "str"),
        inv("xst2", "str", "strn"),
        inv("xst3", "strn", "strobe", 0.84, 2.0),
        inv("xpdo1", "pdn", "pdo", 1.5, 3.6, fingers=2),
        inv("xpdo2", "pdi", "pdob", 1.5, 3.6, fingers=2),
    ]
    return gates


# rows from the bottom edge: name, gates, and whether the PMOS half faces down
ROWS = [("phases", row_phases, False), ("modes", row_modes, True),
        ("selects", row_selects, False), ("drivers", row_drivers, True)]
START = 1.2         # first diffusion from the west edge, past the vssa strap

# met2 tracks of each row from its NMOS side; nets on one track do not overlap
# Spare tracks make the rows as tall as the resistor block beside them.
TRACKS = {
    "phases": [
        "ckb", "ck n1b", "clk pdi", "n1 ppb ckd_sharp", "n2d n1d_in", "ckd n1d_sharp",
        "n2 n1dl pp n1d_ramp", "n1d n2d_sharp", "n2b", "n1dn n2d_in", "en n2d_ramp", "enb ckd_in",
        "ckd_ramp", "",
    ],
    "modes": [
        "pd pdi noextl", "pdn", "hold en exbl stenb extl", "holdn ck", "enb exblb noext",
        "xlhold_store holdlb rst xlrst_store rstlb acc xlacc_store exa xlexa_store exalb sten",
        "holdl rstn rstl accn accl exan exal", "acclb exb xlexb_store xlst_store", "exbn", "", "", "",
    ],
    "selects": [
        "dcx rstl holdfb", "dcx_sp dcx_y cxp pdi accexa", "dcxb dcr_ab acclb",
        "dcx_sbp dcr_x dcr_y cxpb exal easel ebsel forceb", "dcr pp", "dcr_sp eapb ebpb",
        "dcr_sbp exalb", "dcrb accl exbl", "cxsel", "dcx_ab", "holdl", "dcx_x", "", "", "",
    ],
    "drivers": [
        "easel pdn pdob", "dea_ab deab deb_sp deb_y sfbb pdi", "dea_x dea_y deb forceb noextl strn pdo",
        "dea_sp n2 sxi fbn holdfb azr str strobe", "dea debb sxb sholdb azbi azb", "ckb",
        "dea_sbp deb_sbp force accexa az", "ebsel sholdbi", "deb_ab sx shold", "deb_x sxbar fbi", "n1b",
        "xsx2_top", "sfb",
    ],
}

# x of the met3 trunk of every net that joins rows
TRUNKS = {
    "accexa": 36.87, "accl": 16.98, "acclb": 16.22, "ck": 5.95, "ckb": 7.67, "easel": 29.08,
    "ebsel": 30.99, "en": 12.655, "enb": 15.4, "exal": 24.915, "exalb": 25.705, "exbl": 26.5,
    "forceb": 31.855, "holdfb": 36.11, "holdl": 6.91, "n1b": 21.805, "n2": 10.825, "noextl": 35.315,
    "pdi": 34.52, "pdn": 30.215, "pp": 20.715, "rstl": 11.895,
}

# ports: the core's switch gates at their x over the top edge, then the comparator's and the bias's
TOP_PORTS = {
    "dcx": 0.55, "dcxb": 2.62, "dcr": 3.72, "dcrb": 5.79, "dea": 6.89, "deab": 8.96, "deb": 10.06,
    "debb": 12.13, "sx": 15.795, "sxb": 18.535, "sfbb": 20.265, "sfb": 23.005, "shold": 26.935,
    "sholdb": 28.315, "az": 43.55, "azb": 44.75, "strobe": 49.3, "pdo": 50.55, "pdob": 52.32,
}
BOTTOM_PORTS = {"pd": 1.61, "clk": 2.77, "hold": 3.94, "rst": 8.67, "acc": 13.41, "exa": 18.14, "exb": 22.88}


def place_rows(layout):
    """Build every row's gates; return {name: (row, base, flipped)}."""
    rows = {}
    base = EDGE
    for name, builder, flipped in ROWS:
        row = GateRow(layout, "alr_phases_" + name, TRACKS[name])
        row.x = START - SPACE
        for gate in builder():
            row.add(gate)
        rows[name] = (row, base, flipped)
        base += row.height
    return rows


def to_global(placed, local):
    row, base, flipped = placed
    return base + (row.height - local if flipped else local)


def rail(cell, net, y, left, right):
    """Rail on met1 over a tap strip, in its own band of well for vdda."""
    box(cell, "met1", left, y - RAIL_HALF, right, y + RAIL_HALF)
    box(cell, "tap", left + 0.2, y - TAP_HALF, right - 0.2, y + TAP_HALF)
    box(cell, "li", left + 0.2, y - TAP_HALF, right - 0.2, y + TAP_HALF)
    cuts(cell, "licon", left + 0.2, y - TAP_HALF, right - 0.2, y + TAP_HALF, margin=0.12)
    cuts(cell, "mcon", left + 0.2, y - TAP_HALF, right - 0.2, y + TAP_HALF, margin=0.12)
    implant = "psdm" if net == "vssa" else "nsdm"
    edge = N_EDGE - 0.125
    box(cell, implant, left + 0.075, y - edge, right - 0.075, y + edge)
    if net == "vdda":
        box(cell, "nwell", left + 0.02, y - 0.42, right - 0.02, y + 0.42)


RES_PITCH = 1.2
RES_BODY = 2.3      # segment bodies' lower end, the heads below reach the bottom edge
FIELD_INSET = 0.3   # first capacitor from the block's west edge
MIM_GAP = 0.84
LATCH_GAP = 1.3     # room for one met4 strap between latch capacitors, 0.45 um from each
RAMP_DROP = 2.7     # ramp capacitors' drops onto their resistor ends
RAMP_BAND = RAMP_DROP + 0.25 + 1.4

# latch stores on the capacitor grid (column, level), and the y of each west run of a strap
# from the plate store or a store in the west column; the east column's run in the gap above.
# Straps from above their tracks end further west the higher they run, so that none cross.
LATCH_CAPS = {
    "xlst_store": (0, 0), "xlexb_store": (1, 0), "xlexa_store": (0, 1),
    "xlacc_store": (1, 1), "xlrst_store": (0, 2), "xlhold_store": (1, 2),
}
LANES = {"ppb": 5.35, "xlst_store": 12.75, "xlexa_store": 20.0, "xlrst_store": 25.6}
ISLANDS = {
    "ppb": 16.9, "xlhold_store": 5.19, "xlrst_store": 9.92, "xlacc_store": 14.65,
    "xlexa_store": 19.39, "xlexb_store": 24.12, "xlst_store": 32.55,
}
SEGMENT = 25.0
CHAINS = [("n1d", 6), ("n2d", 6), ("ckd", 4)]


def resistors(cell, x, y):
    """Fold the delay resistors into 25 um segments, joined at alternate ends.

    Every chain has an even number of segments, so both of its ends are at the bottom.
    Return the bottom pads of the chains' ends by net (n1d_in, n1d_ramp, ...).
    """
    terminals = {}
    index = 0
    for name, count in CHAINS:
        ends = []
        for _ in range(count):
            ends.append(res_high_po(cell, 0.35, SEGMENT, x + index * RES_PITCH, y)["ends"])
            index += 1
        for k in range(count - 1):
            side = 1 if k % 2 == 0 else 0
            first, second = ends[k][side], ends[k + 1][side]
            box(cell, "met1", first.left, first.bottom, second.right, first.top)
        terminals[name + "_in"] = ends[0][0]
        terminals[name + "_ramp"] = ends[-1][0]
    return terminals


def strap(cell, points, width=0.4):
    """Met4 path through points, each leg horizontal or vertical."""
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        box(cell, "met4", min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def island(cell, x, y):
    """Drop from met4 to a met2 track through a stacked via2 and via3."""
    box(cell, "met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    box(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, "met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    box(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, "met4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def phases(layout):
    """Draw alr_phases as one flat cell; return it."""
    top = layout.create_cell("alr_phases")
    print("placing rows")
    rows = place_rows(layout)
    names = [name for name, _, _ in ROWS]
    nets = {}
    for name, (row, _, _) in rows.items():
        for _, net, _, _ in row.pins:
            nets.setdefault(net, set()).add(name)
    height = sum(row.height for row, _, _ in rows.values()) + 2 * EDGE
    lows = [rows[name][1] for name in names] + [height - EDGE]
    rights = [rows[name][0].x for name in names]
    east_strap = max(rights[:3]) + 0.9
    metal3 = []

    def claim(net, x, half, low, high):
        for other, other_x, other_half, other_low, other_high in metal3:
            if other != net and abs(other_x - x) < half + other_half + 0.3 \
                    and low < other_high + 0.3 and other_low < high + 0.3:
                raise ValueError(f"met3 of {net} and {other} clash at x = {x:.3f}")
        metal3.append((net, x, half, low, high))

    # run a met3 trunk for every net that leaves its row, and one from each port to its edge
    print("running trunks")
    ports = {}
    for net in sorted(nets):
        runs = []
        if len(nets[net]) > 1:
            if net not in TRUNKS:
                raise ValueError(f"{net} joins rows {sorted(nets[net])} and has no trunk")
            runs.append((TRUNKS[net], sorted(nets[net]), None))
        if net in TOP_PORTS:
            runs.append((TOP_PORTS[net], [max(nets[net], key=names.index)], height))
        if net in BOTTOM_PORTS:
            runs.append((BOTTOM_PORTS[net], [min(nets[net], key=names.index)], 0.0))
        for x, joined, edge in runs:
            ys = [to_global(rows[name], rows[name][0].land(net, x)) for name in joined]
            low, high = min(ys) - 0.17, max(ys) + 0.17
            if edge is not None:
                low, high = min(low, edge), max(high, edge)
                y = edge - 0.35 if edge > 0 else 0.35
                box(top, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
                box(top, "met2", x - 0.185, min(y - 0.14, edge), x + 0.185, max(y + 0.14, edge))
                ports[net] = (x, edge - 0.1 if edge > 0 else 0.1)
            claim(net, x, 0.17, low, high)
            box(top, "met3", x - 0.17, low, x + 0.17, high)

    # fold the resistors east of the rows and bring their ends to the phases row on met2
    print("drawing resistors")
    block = east_strap + 2.0
    phase_row = rows["phases"]
    terminals = resistors(top, block, RES_BODY)
    for net, pad in terminals.items():
        x = pad.center().x
        y = to_global(phase_row, phase_row[0].reach(net, x))
        via1(top, x, pad.bottom + 0.1, pad.top - 0.1, half=0.175, upper=0.15)
        box(top, "met2", x - 0.15, pad.bottom + 0.1, x + 0.15, y + 0.13)

    # draw the capacitors over the resistors, bottom plates on one vssa sheet
    print("drawing capacitors")
    field = block + FIELD_INSET
    caps = {"ppb": (field, RAMP_BAND, 2.0)}
    caps["n1d_ramp"] = (field + 2.0 + MIM_GAP, RAMP_BAND, 7.0)
    caps["n2d_ramp"] = (field + 9.0 + 2 * MIM_GAP, RAMP_BAND, 7.0)
    latch_band = RAMP_BAND + 7.0 + MIM_GAP
    for store, (column, level) in LATCH_CAPS.items():
        caps[store] = (field + column * (4.5 + MIM_GAP), latch_band + level * (4.5 + LATCH_GAP), 4.5)
    plates = {net: mim(top, x, y, size, size) for net, (x, y, size) in caps.items()}
    right = max(plate.right for plate in plates.values())
    sheet = box(top, "met3", field - 0.14, RAMP_BAND - 0.14, right + 0.14,
                max(plate.top for plate in plates.values()) + 0.14)

    # drop each ramp capacitor onto its resistor end
    for net in ("n1d_ramp", "n2d_ramp"):
        x = terminals[net].center().x
        island(top, x, RAMP_DROP)
        strap(top, [(x, RAMP_DROP), (x, plates[net].bottom + 0.5)])

    # take the plate store and the latch stores west on met4, then down or up to their tracks
    legs = []
    for net in ["ppb"] + list(LATCH_CAPS):
        plate = plates[net]
        if net in LANES:
            lane = LANES[net]
            if not plate.bottom + 0.5 <= lane <= plate.top - 0.5:
                raise ValueError(f"lane of {net} at {lane} leaves its plate")
            start = [(plate.left + 0.5, lane)]
        else:
            lane = plate.top + LATCH_GAP / 2
            start = [(plate.left + 0.5, plate.top - 0.5), (plate.left + 0.5, lane)]
        row_name = "phases" if net == "ppb" else "modes"
        placed = rows[row_name]
        x = ISLANDS[net]
        y = to_global(placed, placed[0].reach(net, x))
        path = start + [(x, lane), (x, y)]
        strap(top, path)
        island(top, x, y)
        claim(net, x, 0.25, y - 0.25, y + 0.25)
        legs += [(net, a, b) for a, b in zip(path[1:], path[2:])]
    for (net1, a1, b1), (net2, a2, b2) in itertools.combinations(legs, 2):
        if net1 != net2 and crosses(a1, b1, a2, b2):
            raise ValueError(f"met4 straps of {net1} and {net2} cross")

    # tie the sheet to the vssa rail between the selects and the modes rows
    rail_y = lows[2]
    tab_x = max(rights[1], rights[2]) + 0.1
    via_stack(top, "met1", "met3", tab_x - 0.3, rail_y - 0.2, tab_x + 0.3, rail_y + 0.2)
    box(top, "met3", tab_x - 0.3, rail_y - 0.3, sheet.left + 0.1, rail_y + 0.3)
    claim("vssa", tab_x, 0.3, rail_y - 0.3, rail_y + 0.3)

    # finish the rows and set them in place, PMOS halves of neighbours facing
    print("finishing rows")
    extents = {}
    for name, (row, base, flipped) in rows.items():
        extents[name] = row.finish()
        if flipped:
            trans = db.Trans(db.Trans.M0, db.Vector(0, int(round((base + row.height) * 1000))))
        else:
            trans = db.Trans(db.Vector(0, int(round(base * 1000))))
        top.insert(db.CellInstArray(row.cell.cell_index(), trans))

    # draw the rails, wells and supply straps
    print("drawing rails")
    for index, y in enumerate(lows):
        net = "vssa" if index % 2 == 0 else "vdda"
        near = [rights[k] for k in (index - 1, index) if 0 <= k < len(names)]
        right = max(near) + 0.5
        if net == "vdda":
            rail(top, net, y, 0.64, max(right, east_strap + 0.5))
        else:
            rail(top, net, y, 0.0, right)
            if 0 < index < len(lows) - 1 and right > east_strap - 0.14:
                raise ValueError(f"vssa rail at {y:.3f} reaches the vdda strap")
    for name in names:
        row, base, flipped = rows[name]
        left, right = extents[name]
        well = (row.height - N_EDGE - P_MAX - 0.18, row.height)
        low, high = sorted(to_global(rows[name], value) for value in well)
        box(top, "nwell", left - 0.3, low, right + 0.3, high)
    box(top, "met1", 0.0, 0.0, 0.5, height)
    box(top, "met1", east_strap, lows[1], east_strap + 0.5, lows[3])

    # take the upper vdda rail to the east edge, over the resistors
    east = top.dbbox().right
    box(top, "met1", east_strap, lows[3] - RAIL_HALF, east, lows[3] + RAIL_HALF)
    ports["vssa"] = (0.25, height / 2)
    ports["vdda"] = (east - 0.25, lows[3])

    top.flatten(True)
    for net, (x, y) in ports.items():
        label(top, "met1" if net in RAILS else "met2", net, x, y)
    return top


def crosses(a1, b1, a2, b2, clear=0.75):
    """True where two straight legs come within clear of each other."""
    box1 = db.DBox(db.DPoint(*a1), db.DPoint(*b1)).enlarged(clear / 2, clear / 2)
    box2 = db.DBox(db.DPoint(*a2), db.DPoint(*b2)).enlarged(clear / 2, clear / 2)
    return box1.overlaps(box2)


def main(argv):
    folder, pictures = arguments(argv)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = phases(layout)
    write(layout, cell, folder, pictures)


if __name__ == "__main__":
    main(sys.argv)
