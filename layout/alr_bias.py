#!/usr/bin/env python3
"""alrslope bias layout"""
import sys

import klayout.db as db

from primitives import (LEVEL, MIM_PLATE, PITCH, TRACK, TRUNK, Channel, Row, Trunks, arguments, box,
                        cuts, label, mim, res_high_po, row_width, tap_ring, tap_strip, via1, via_stack,
                        write)

FINGER = 2.0        # a w=4 l=2 unit is two fingers of 2 x 2 um
LENGTH = 2.0
GAP = 0.5           # between diffusions of one row
CLEAR = 0.3         # diffusion to its nearest channel track
RAIL = 1.0
WEST = 1.0          # first diffusion from the west edge, room for the port lines
SEGMENT = (0.35, 23.0)
SEGMENT_PITCH = 1.0
CAP = 6.0


def units(names, drains, gate, source):
    """Strips and gates of two-finger units between end dummies tied to source."""
    strips = [source, source]
    fingers = [(None, LENGTH)]
    for name in names:
        strips += [drains[name], source]
        fingers += [(gate, LENGTH)] * 2
    strips.append(source)
    fingers.append((None, LENGTH))
    return strips, fingers


def width(part):
    return row_width(part[1])


class DeviceRow(Row):
    """A Row that keeps its diffusions, so that their implants can be bridged."""

    def __init__(self, *args, **keywords):
        super().__init__(*args, **keywords)
        self.parts = []

    def place(self, x, height, part):
        """Add one diffusion at x and return its east edge."""
        self.parts.append(self.add(x, height, *part))
        return x + width(part)

    def bridge(self):
        """Fill the implant between neighbouring diffusions, which would sit under 0.38 um apart."""
        implant = "psdm" if self.kind == "p" else "nsdm"
        parts = sorted(self.parts, key=lambda part: part["left"])
        for west, east in zip(parts, parts[1:]):
            low, high = max(west["low"], east["low"]), min(west["high"], east["high"])
            box(self.cell, implant, west["right"], low - 0.125, east["left"], high + 0.125)


def bias(layout):
    """Draw alr_bias as one flat cell; return it with its port labels."""
    cell = layout.create_cell("alr_bias")

    # plan the rows from the bottom rail up
    # N1 holds the beta multiplier's NMOS, N2 and N3 the OTA reference and the start-up,
    # P2 the clamps, the vcp diode and both cascode-bias sources' PMOS, P1 the PMOS mirror.
    bottom_rail = (0.0, RAIL)
    edge_n1 = bottom_rail[1] + 0.16 + LEVEL[1]
    c1 = Channel("c1", edge_n1 + FINGER + CLEAR + 5 * PITCH + TRACK, ["kick", "ko", "vcn", "vn", "vp", "vcp"])
    edge_n2 = c1.tracks["kick"][1] + CLEAR + FINGER
    bus_n = (edge_n2 + LEVEL[1] + 0.16, edge_n2 + LEVEL[1] + 0.16 + 1.2)
    edge_n3 = bus_n[1] + 0.16 + LEVEL[1]
    c2 = Channel("c2", edge_n3 + FINGER + CLEAR + 3 * PITCH + TRACK, ["vp", "ko", "ibo", "sst"])
    bus_p = (c2.tracks["vp"][1] + 0.2, c2.tracks["vp"][1] + 1.4)
    edge_p2 = bus_p[1] + 0.16 + LEVEL[1]
    c3 = Channel("c3", edge_p2 + FINGER + CLEAR + 6 * PITCH + TRACK,
                 ["vn", "kc", "vp", "vcn", "vcp", "ibc", "kick"])
    edge_p1 = c3.tracks["vn"][1] + CLEAR + FINGER
    top_rail = (edge_p1 + 0.95, edge_p1 + 0.95 + RAIL)
    height = top_rail[1]

    # draw the beta multiplier row: the vcp sink, then B B | A | B B
    # A's source is vssa and B's is the resistor's top, so each pair sits in its own
    # diffusion between dummies, and the three keep one centroid.
    print("drawing the NMOS rows")
    n1 = DeviceRow(cell, "n", edge_n1, -1, ["vssa", "rs"])
    pair = units("BB", {"B": "vp"}, "vn", "rs")
    unit = units("A", {"A": "vn"}, "vn", "vssa")
    x = n1.place(WEST, FINGER, units("D", {"D": "vcp"}, "vn", "vssa")) + GAP
    x = n1.place(x, FINGER, pair) + GAP
    centre = x + width(unit) / 2
    x = n1.place(x, FINGER, unit) + GAP
    n1_right = n1.place(x, FINGER, pair)

    # draw the OTA reference's ten units, five in N2 and five in N3, centred over A
    # The pd clamps, the vcn diode and the kick discharge fill N2's west end.
    reference = units("OOOOO", {"O": "ko"}, "vn", "vssa")
    reference_left = centre - width(reference) / 2
    n2 = DeviceRow(cell, "n", edge_n2, +1, ["vssa"], levels=["pd"])
    x = n2.place(WEST, 0.42, (["vn", "vssa"], [("pd", 0.15)]))
    x = n2.place(x + GAP, 0.42, (["vcn", "vssa", "vcn"], [("pd", 0.15), ("vcn", 10.0)]))
    vcn_pad = x - 0.145
    x = n2.place(x + GAP, 2.0, (["kick", "vssa"], [("vn", 0.5)]))
    if x + GAP > reference_left:
        raise ValueError(f"N2's west end reaches {x:.3f}, past the reference at {reference_left:.3f}")
    n2.place(reference_left, FINGER, reference)

    # draw N3: the kick switch and its pdb gate, the OTA reference's cascode, five units
    n3 = DeviceRow(cell, "n", edge_n3, -1, ["vssa"], levels=["pdb", "kick"])
    n3.place(reference_left, FINGER, reference)
    cascode = ["ko", "ibo"] * 5 + ["ko"], [("vcn", 0.5)] * 10
    x = reference_left - GAP - width(cascode)
    n3.place(x, FINGER, cascode)
    kick = ["sst", "vp"], [("kick", 1.0)]
    x -= GAP + width(kick)
    n3.place(x, 0.42, kick)
    switch = ["vssa", "sst"], [("pdb", 0.15)]
    n3.place(x - GAP - width(switch), 0.42, switch)

    # draw the PMOS mirror, K K A B K K about the pair's centre
    print("drawing the PMOS rows")
    mirror = units("KKABKK", {"K": "kc", "A": "vn", "B": "vp"}, "vp", "vdda")
    p1 = DeviceRow(cell, "p", edge_p1, +1, ["vdda"])
    p1_right = p1.place(centre - width(mirror) / 2, FINGER, mirror)

    # draw the clamps, the vcp diode, the comparator reference's cascode and the vcn source
    # The kick trunk keeps 1.56 um from the capacitor's capm (capm.11 wants 1.34).
    capm_x = 0.5 + MIM_PLATE
    kick_x = capm_x + CAP + 1.76
    p2 = DeviceRow(cell, "p", edge_p2, -1, ["vdda"], levels=["pdb"])
    x = p2.place(kick_x + 1.0, 0.42, (["vp", "vdda", "kick"], [("pdb", 0.15)] * 2))
    x = p2.place(x + GAP, 0.42, (["vcp", "vdda", "vcp"], [("pdb", 0.15), ("vcp", 10.0)]))
    x = p2.place(x + GAP, 2.0, (["kc", "ibc", "kc", "ibc", "kc"], [("vcp", 1.0)] * 4))
    cascode_right = x
    p2_right = p2.place(x + GAP, FINGER, units("C", {"C": "vcn"}, "vp", "vdda"))

    # place the trunks over gates, so that no via2 lands on a strip's via1
    trunks = Trunks({
        "pdb": 3.0, "kick": kick_x, "vcn": vcn_pad - 0.99, "ko": reference_left + 4.0,
        "vcp": cascode_right - 3.37, "ibc": cascode_right - 2.08, "vn": centre - 0.8,
        "vp": centre + 3.6,
    })

    # route sources: vssa down to the rail, rs to its line under N1
    rs_line = n1.near(*LEVEL)
    for strip_x, net, _ in n1.strips:
        if net == "vssa":
            box(cell, "met1", strip_x - 0.115, bottom_rail[1], strip_x + 0.115, edge_n1)
        elif net == "rs":
            box(cell, "met1", strip_x - 0.115, rs_line[0], strip_x + 0.115, edge_n1)
            via1(cell, strip_x, *rs_line)
    n2.sources_to(bus_n[0])
    n3.sources_to(bus_n[1])
    p2.sources_to(bus_p[1])
    p1.sources_to(top_rail[0])

    # route drains
    n1.drains_into(c1)
    n2.drains_into(c1)
    n3.drains_into(c2)
    p2.drains_into(c3)
    p1.drains_into(c3)

    # join gates; pd, pdb and ibo run out to the west edge on met2
    print("wiring the rows")
    n1.gate_line("vn", trunks)
    n2.gate_line("vn", trunks)
    n2.gate_line("vcn", trunks)
    pd_y = n2.gate_line("pd", extra=[0.2])[0]
    n3.gate_line("vn", trunks)
    n3.gate_line("vcn", trunks)
    n3.gate_line("kick", trunks)
    pdb_y = n3.gate_line("pdb", trunks, extra=[0.2])[0]
    p2.gate_line("vcp", trunks)
    p2.gate_line("vp", trunks)
    p2.gate_line("pdb", trunks)
    p1.gate_line("vp", trunks)
    for row in (n1, n2, n3, p2, p1):
        row.finish()
        row.bridge()
    c2.points["ibo"].append(0.2)

    # draw the resistor east of the rows: a dummy, R1 to R4, a dummy, inside a substrate ring
    print("drawing the resistor")
    ring_left = max(n1_right, p1_right, p2_right) + 0.6
    bounds_left = ring_left + 0.41 + 0.55
    body_y = 0.2 + 0.41 + 0.55 + 2.28
    segments = []
    for index in range(6):
        middle = bounds_left + 0.635 + index * SEGMENT_PITCH
        segments.append(res_high_po(cell, SEGMENT[0], SEGMENT[1], middle - SEGMENT[0] / 2, body_y))
    ring = tap_ring(cell, "p", (segments[0]["bounds"] + segments[-1]["bounds"]).enlarged(0.55, 0.55))
    cell_width = ring.right + 0.2

    # join the segments in series at alternate ends, R4's lower head to vssa through the east dummy
    ends = [segment["ends"] for segment in segments]
    for first, second, end in ((1, 2, 1), (2, 3, 0), (3, 4, 1), (4, 5, 0)):
        low, high = ends[first][end], ends[second][end]
        y = (low.bottom, low.bottom + 0.5) if end == 0 else (low.top - 0.5, low.top)
        box(cell, "met1", low.left, y[0], high.right, y[1])

    # tie the dummies' heads to the ring
    for end in ends[0]:
        box(cell, "met1", ring.left, end.bottom, end.right, end.bottom + 0.5)
    for end in ends[5]:
        box(cell, "met1", end.left, end.bottom, ring.right, end.bottom + 0.5)

    # bring rs along its line and up onto R1's lower head
    head = ends[1][0]
    head_x = head.center().x
    rs_left = min(strip_x for strip_x, net, _ in n1.strips if net == "rs")
    box(cell, "met2", rs_left - 0.13, rs_line[0], head_x + 0.13, rs_line[1])
    box(cell, "met2", head_x - 0.13, rs_line[0], head_x + 0.13, head.bottom + 0.9)
    via1(cell, head_x, head.bottom + 0.4, head.bottom + 0.9)

    # draw the start-up capacitor in the north-west corner, its bottom plate on vdda
    # The plate's met3 runs up onto the top rail, where the via stack keeps 1.4 um from capm.
    print("drawing the start-up capacitor")
    capm_y = top_rail[0] + 0.1 - 1.5 - CAP
    capm = mim(cell, capm_x, capm_y, CAP, CAP)
    box(cell, "met3", capm_x - MIM_PLATE, capm_y - MIM_PLATE, capm_x + CAP + MIM_PLATE, top_rail[1] - 0.05)
    via_stack(cell, "met1", "met3", capm_x + 0.4, top_rail[0] + 0.1, capm_x + CAP - 0.4, top_rail[1] - 0.1)

    # take the top plate east to the kick trunk on met4
    kick_y = capm.center().y
    box(cell, "met4", capm.right - 0.5, kick_y - 0.25, kick_x + TRUNK / 2, kick_y + 0.25)
    cuts(cell, "via3", kick_x - TRUNK / 2, kick_y - 0.2, kick_x + TRUNK / 2, kick_y + 0.2)
    trunks.reach("kick", kick_y)

    # draw channels and trunks, ibc's up to the north edge
    for channel in (c1, c2, c3):
        channel.draw(cell, trunks)
    trunks.draw(cell, {"ibc": height})

    # draw rails, buses, taps and the well
    # The vssa bus joins the resistor's ring, and the vdda bus climbs the west edge to the top rail.
    print("drawing rails and taps")
    box(cell, "met1", 0, bottom_rail[0], cell_width, bottom_rail[1])
    box(cell, "met1", 0, top_rail[0], cell_width, top_rail[1])
    box(cell, "met1", WEST - 0.5, bus_n[0], ring.left + 0.41, bus_n[1])
    box(cell, "met1", 0, bus_p[0], p1_right + 0.3, bus_p[1])
    box(cell, "met1", 0, bus_p[0], 0.5, top_rail[0])
    for start, middle in ((0.3, sum(bottom_rail) / 2), (WEST - 0.2, sum(bus_n) / 2)):
        tap_strip(cell, "p", start, middle - 0.25, ring.left - 0.6, middle + 0.25)
        box(cell, "psdm", ring.left - 0.6, middle - 0.375, ring.left, middle + 0.375)
    well_right = max(p1_right, p2_right) + 0.6
    for middle in (sum(bus_p) / 2, sum(top_rail) / 2):
        tap_strip(cell, "n", 0.3, middle - 0.25, well_right - 0.3, middle + 0.25)
    box(cell, "nwell", 0, bus_p[0] - 0.1, well_right, height)

    # label the ports at the edges
    labels = [
        ("met1", "vssa", cell_width / 2, sum(bottom_rail) / 2),
        ("met1", "vdda", cell_width / 2, sum(top_rail) / 2),
        ("met2", "pd", 0.1, pd_y),
        ("met2", "pdb", 0.1, pdb_y),
        ("met2", "ibo", 0.1, c2.centre("ibo")),
        ("met3", "ibc", trunks.places["ibc"], height - 0.1),
    ]
    for layer, text, x, y in labels:
        label(cell, layer, text, x, y)
    return cell, labels


def main(argv):
    folder, pictures = arguments(argv)
    layout = db.Layout()
    layout.dbu = 0.001
    cell, _ = bias(layout)
    write(layout, cell, folder, pictures)


if __name__ == "__main__":
    main(sys.argv)
