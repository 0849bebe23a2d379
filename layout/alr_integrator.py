#!/usr/bin/env python3
"""alrslope integrator core layout"""
import sys

import klayout.db as db

from primitives import (BAR, BAR_HEIGHT, GATE_DROP, INSET, MIM_PLATE, MIM_VIA_GAP, PATCH, PITCH,
                        RAIL, STRIP, TRACK, TRUNK, Channel, Row, Trunks, arguments, box, cuts, fet,
                        gate_pad, ground_rail, label, mim, nm, region, res_high_po, row_width, snap,
                        strap, strip_contacts, supply_rail, tap_ring, tap_strip, tie_top_plate, via1,
                        via2, via_stack, write)

# S_fb and S_x dummy widths in um, trimmed against each other (benches/sw_charge.sp)
# Keep them equal to the wd values in cells/alr_integrator.spice, or LVS fails.
DUMMY_FEEDBACK = 3.0
DUMMY_TRANSFER = 3.14

C1_UNIT = 5.44
C1_GAP = 1.80

TAIL = (1.77, 2.17)     # pair source bus, from the source-side edge
LEFT = 0.45         # first diffusion from the left edge
TRACK_GAP = 0.7     # tallest diffusion to the a track
B_RISE = 0.35       # b via above the diffusion top, clear of the poly ends
STUB = 0.3          # met2 port stub width
EDGE = 0.145        # strip contact centre from a gate or the diffusion end
SHIELDED = 0.285    # b strip contact centre from a shielded gate


def mirror_row(units, drains, gate, source):
    """Strips and gates of 2-finger units between end dummies; a unit drain of None is a dummy unit."""
    strips = [source, source]
    gates = [(None, 1.0)]
    for unit in units:
        drain = drains[unit]
        strips += [drain or source, source]
        gates += [(gate[unit] if drain else None, 1.0)] * 2
    strips.append(source)
    gates.append((None, 1.0))
    return strips, gates


def ota(layout):
    """Draw alr_ota into layout; return the cell and {name: (x, y)} of its ports and of the pair's ring corner."""
    cell = layout.create_cell("alr_ota")

    # plan rows and channels from the top rail down
    top_rail = (-1.6, 0.0)
    edge_p1 = -2.55
    c12_top = edge_p1 - 2.0 - 0.3
    c12 = Channel("c12", c12_top, ["ibias", "vbn", "out", "tail", "vcn"])
    edge_p2 = c12_top - 5 * PITCH + PITCH - TRACK - 0.3 - 2.0
    bus = (edge_p2 - 0.95 - 1.2, edge_p2 - 0.95)
    edge_p3 = bus[0] - 0.95
    c34_top = edge_p3 - 1.0 - 0.3
    c34 = Channel("c34", c34_top, ["vcp", "ibias", "mir", "tl", "tr"])
    edge_p4 = c34_top - 4 * PITCH - TRACK - 0.2 - BAR[1]
    c4n_top = edge_p4 - 2.0 - 0.3
    c4n = Channel("c4n", c4n_top, ["mir", "one", "vcn", "vbn", "out"])
    ntap_guard = (c4n_top - 0.78, c4n_top - 0.36)
    well_bottom = ntap_guard[0] - 0.18
    ptap_guard = (well_bottom - 0.82, well_bottom - 0.4)
    edge_n1 = c4n_top - 4 * PITCH - TRACK - 0.3 - 2.0
    cn_top = edge_n1 - BAR[1] - 0.2
    cn = Channel("cn", cn_top, ["vssa", "fl", "fr", "vbn", "vcp"])
    edge_n2 = cn_top - 4 * PITCH - TRACK - 0.3 - 2.0
    bottom_rail = (edge_n2 - 0.95 - 1.6, edge_n2 - 0.95)

    # place straps and trunks across the main column
    # The out trunk keeps 1.44 um from capm, because Magic counts it as unrelated
    # met3 (capm.11) although it joins the bottom plate.
    left_strap = (-0.8, -0.4)
    right_strap = (29.07, 29.47)
    trunks = Trunks({
        "one": 2.0, "mir": 5.0, "pd": 7.0, "vbn": 10.0, "vcn": 15.5, "vcp": 18.5,
        "ibias": 22.0, "pdb": 24.8, "out": 30.0, "tail": -1.3, "fl": -2.1, "fr": -2.9,
    })

    # draw the ibias mirror rows, each output's units centred over both rows
    print("  OTA mirror rows")
    drains = {"O": "out", "T": "tail", "R": "ibias", "B": "vbn", "X": None}
    gate = {key: "ibias" for key in drains}
    p1 = Row(cell, "p", edge_p1, +1, ["vdda"])
    p1.add(0.0, 2.0, *mirror_row("OOTBROTOO", drains, gate, "vdda"))
    p2 = Row(cell, "p", edge_p2, -1, ["vdda"])
    p2.add(0.0, 2.0, *mirror_row("OOTORXTOO", drains, gate, "vdda"))
    p2.add(27.09, 2.0, ["vdda", "vcn"], [("ibias", 1.0)])

    # draw the top mirror, its cascodes, the bias diodes and the pdb clamps
    print("  OTA top mirror and clamps")
    p3 = Row(cell, "p", edge_p3, +1, ["vdda"])
    drains = {"A": "tl", "B": "tr"}
    p3.add(0.0, 1.0, *mirror_row("ABBA", drains, {"A": "mir", "B": "mir"}, "vdda"))
    p3.add(14.19, 0.42, ["vcp", "vdda", "vcp"], [("vcp", 8.0), ("pdb", 0.15)])
    p3.add(24.21, 0.42, ["ibias", "vdda", "mir"], [("pdb", 0.15), ("pdb", 0.15)])
    p4 = Row(cell, "p", edge_p4, +1, ["tl", "tr"])
    p4.add(16.22, 2.0, ["tl", "mir", "tl"], [("vcp", 0.5)] * 2)
    p4.add(19.09, 2.0, ["tr", "one", "tr"], [("vcp", 0.5)] * 2)

    # draw the second stage, the nmos cascodes, the sink bias and the pd clamps
    print("  OTA nmos rows")
    n1 = Row(cell, "n", edge_n1, -1, ["vssa", "fl", "fr"])
    n1.add(0.0, 2.0, ["vssa", "out"] * 3 + ["vssa"], [("one", 0.5)] * 6)
    n1.add(6.03, 0.42, ["vbn", "vssa", "one"], [("pd", 0.15)] * 2)
    n1.add(8.2, 0.42, ["vcn", "vssa", "vcn"], [("pd", 0.15), ("vcn", 6.0)])
    n1.add(16.22, 2.0, ["fl", "mir", "fl"], [("vcn", 0.5)] * 2)
    n1.add(19.09, 2.0, ["fr", "one", "fr"], [("vcn", 0.5)] * 2)

    # interleave the folding sinks about the vbn diode
    drains = {"A": "fl", "B": "fr", "N": "vbn"}
    n2 = Row(cell, "n", edge_n2, -1, ["vssa"])
    n2.add(0.0, 2.0, *mirror_row("ABBNAAB", drains, {key: "vbn" for key in drains}, "vssa"))
    n2.add(21.93, 1.0, ["vssa", "vcp"], [("vbn", 1.0)])

    # route sources
    p1.sources_to(top_rail[0])
    p2.sources_to(bus[1])
    p3.sources_to(bus[0])
    p4.sources_into(c34)
    n1.sources_into(cn)
    n2.sources_to(bottom_rail[1])

    # route drains
    p1.drains_into(c12)
    p2.drains_into(c12)
    p3.drains_into(c34)
    p4.drains_into(c4n)
    n1.drains_into(c4n)
    n2.drains_into(cn)

    # join gates
    p1.gate_line("ibias", trunks)
    p2.gate_line("ibias", trunks)
    p3.gate_line("mir", trunks)
    p3.gate_line("vcp", trunks)
    p3.gate_line("pdb", trunks)
    p4.gate_line("vcp", trunks)
    n1.gate_line("one", trunks)
    n1.gate_line("pd", trunks)
    n1.gate_line("vcn", trunks)
    n2.gate_line("vbn", trunks)
    for row in (p1, p2, p3, p4, n1, n2):
        row.finish()

    # tie the vssa track to the straps
    for strap in (left_strap, right_strap):
        cn.points["vssa"].append(sum(strap) / 2)
        via1(cell, sum(strap) / 2, *cn.tracks["vssa"])

    # draw the input pair, ABBA over BAAB in its own well
    # The lower row is shifted by half a finger so that its drain stripes pass
    # those of the upper row. Both devices move alike and keep a common centroid.
    print("  OTA input pair")
    pair_x = -18.545
    shift = 0.645
    edge_q1 = -13.24
    pair_channel = Channel("pair", edge_q1 - 2.0 - 0.3, ["fl", "fr"])
    edge_q2 = edge_q1 - 2.0 - 0.3 - PITCH - TRACK - 0.3 - 2.0
    drains = {"A": "fl", "B": "fr"}
    gates = {"A": "inn", "B": "inp"}
    q1 = Row(cell, "p", edge_q1, +1, ["tail"], levels=["inp"])
    q1.add(pair_x, 2.0, *mirror_row("ABBA", drains, gates, "tail"), lvt=True)
    q2 = Row(cell, "p", edge_q2, -1, ["tail"], levels=["inp"])
    q2.add(pair_x + shift, 2.0, *mirror_row("BAAB", drains, gates, "tail"), lvt=True)
    q1.drains_into(pair_channel)
    q2.drains_into(pair_channel)
    pair_width = row_width(mirror_row("ABBA", drains, gates, "tail")[1])
    inner = db.DBox(pair_x - 0.7, edge_q2 - TAIL[1] - 0.5, pair_x + shift + pair_width + 1.0, edge_q1 + TAIL[1] + 0.5)
    ring = tap_ring(cell, "n", inner)

    # take the tail buses out of the ring on met2
    for row, offset in ((q1, 0.0), (q2, shift)):
        low, high = row.near(*TAIL)
        via_x = pair_x + offset + pair_width + 0.4
        box(cell, "met1", pair_x + offset + 0.03, low, via_x + 0.13, high)
        row.sources_to(row.edge + row.side * TAIL[0])
        via1(cell, via_x, low, high)
        box(cell, "met2", via_x - 0.13, low, trunks.land("tail", (low + high) / 2), high)

    # take fl and fr out to their trunks
    for net in ("fl", "fr"):
        pair_channel.points[net].append(trunks.land(net, pair_channel.centre(net)))
    pair_channel.draw(cell, Trunks({}))

    # take inn and inp out to the left edge, inp crossing over on met3
    inn_x = ring.left - 0.6
    inp_x = inn_x - 0.8
    edge_left = inp_x - 0.4
    inn_lines = [row.gate_line("inn", extra=[inn_x]) for row in (q1, q2)]
    inp_lines = [row.gate_line("inp", extra=[inp_x]) for row in (q1, q2)]
    for row in (q1, q2):
        row.finish()
    inn_top, inn_bottom = inn_lines[0][0], inn_lines[1][0]
    box(cell, "met2", inn_x - 0.16, inn_bottom - 0.175, inn_x + 0.16, inn_top + 0.175)
    inn_y = snap((inn_top + inn_bottom) / 2)
    box(cell, "met2", edge_left + 0.2, inn_y - 0.16, inn_x, inn_y + 0.16)
    inp_top, inp_bottom = inp_lines[0][0], inp_lines[1][0]
    for y in (inp_top, inp_bottom):
        via2(cell, inp_x, y)
    box(cell, "met3", inp_x - TRUNK / 2, inp_bottom - PATCH / 2, inp_x + TRUNK / 2, inp_top + PATCH / 2)
    box(cell, "met3", edge_left, inp_top - 0.2, inp_x, inp_top + 0.2)

    # tie the pair's well ring to the top rail
    middle = snap(ring.center().x)
    box(cell, "met1", middle - 0.5, ring.top - 0.41, middle + 0.5, top_rail[0])

    # draw the resistor upright in a scratch cell, then turn it along the bottom rail
    print("  OTA resistor and capacitor")
    res_left = 31.5
    scratch = layout.create_cell("alr_ota_res")
    resistor = res_high_po(scratch, 1.0, 30.0, 0.0, 0.0)
    res_ring = tap_ring(scratch, "p", resistor["bounds"].enlarged(0.55, 0.55))
    turn = db.DCplxTrans(1.0, 90, False, res_left + res_ring.top, bottom_rail[1] - 0.41 - res_ring.left)
    cell.insert(db.DCellInstArray(scratch.cell_index(), turn))
    cell.flatten(True)
    ring_box = turn * res_ring
    ends = [turn * end for end in resistor["ends"]]
    one_end = min(ends, key=lambda end: end.left)
    zc_end = max(ends, key=lambda end: end.left)

    # bring one down to the resistor's left head
    one_x = snap(one_end.center().x)
    c4n.points["one"].append(one_x)
    one_y = c4n.centre("one")
    box(cell, "met2", one_x - 0.16, one_end.bottom, one_x + 0.16, one_y)
    via1(cell, one_x, one_end.bottom, one_end.top)

    # draw the Miller capacitor with its bottom plate on out
    cap_x = res_left + 0.14
    cap_y = ring_box.top + 1.1
    capm = mim(cell, cap_x, cap_y, 25.8, 25.8)
    out_bar = (-7.0, -6.0)
    box(cell, "met3", trunks.places["out"] - TRUNK / 2, out_bar[0], cap_x, out_bar[1])
    trunks.reach("out", out_bar[1] - PATCH / 2)
    edge_right = ring_box.right + 0.125
    out_y = snap(capm.center().y)
    out_tab = box(cell, "met3", capm.right, out_y - 0.5, edge_right, out_y + 0.5)

    # tie the top plate to the resistor's right head
    stack = (snap(zc_end.center().x) - 0.3, zc_end.bottom, snap(zc_end.center().x) + 0.3, zc_end.bottom + 0.6)
    via_stack(cell, "met1", "met4", *stack)
    strap_y = capm.bottom + 2.0
    box(cell, "met4", stack[0], stack[1], stack[2], strap_y + 0.5)
    box(cell, "met4", capm.right - 0.5, strap_y - 0.5, stack[2], strap_y + 0.5)

    # draw channels and trunks
    for channel in (c12, c34, c4n, cn):
        channel.draw(cell, trunks)
    port_ends = {net: top_rail[1] for net in ("ibias", "pd", "pdb")}
    trunks.draw(cell, port_ends)

    # draw rails, straps, ties and the main well
    print("  OTA rails and ties")
    box(cell, "met1", edge_left, top_rail[0], edge_right, top_rail[1])
    box(cell, "met1", edge_left, bottom_rail[0], edge_right, bottom_rail[1])
    box(cell, "met1", left_strap[0], bus[0], right_strap[1], bus[1])
    for strap in (left_strap, right_strap):
        box(cell, "met1", strap[0], ntap_guard[0], strap[1], top_rail[0])
        box(cell, "met1", strap[0], bottom_rail[1], strap[1], ptap_guard[1])
        cuts(cell, "mcon", strap[0], ntap_guard[0], strap[1], ntap_guard[1])
        cuts(cell, "mcon", strap[0], ptap_guard[0], strap[1], ptap_guard[1])
    taps = (left_strap[0], right_strap[1])
    middle_rail = sum(top_rail) / 2
    tap_strip(cell, "n", taps[0], middle_rail - 0.25, taps[1], middle_rail + 0.25)
    tap_strip(cell, "n", taps[0], sum(bus) / 2 - 0.25, taps[1], sum(bus) / 2 + 0.25)
    tap_strip(cell, "n", taps[0], ntap_guard[0], taps[1], ntap_guard[1], contacts=False)
    tap_strip(cell, "p", taps[0], ptap_guard[0], taps[1], ptap_guard[1], contacts=False)
    middle_rail = sum(bottom_rail) / 2
    tap_strip(cell, "p", taps[0], middle_rail - 0.25, taps[1], middle_rail + 0.25)
    box(cell, "nwell", taps[0] - 0.2, well_bottom, taps[1] + 0.2, top_rail[1] - 0.3)

    # note the ports and the pair's outline
    ports = {
        "inn": (edge_left, inn_y),
        "inp": (edge_left, inp_top),
        "out": (edge_right, out_tab.center().y),
        "ibias": (trunks.places["ibias"], top_rail[1]),
        "pd": (trunks.places["pd"], top_rail[1]),
        "pdb": (trunks.places["pdb"], top_rail[1]),
        "pair": (ring.right, ring.top),
    }

    # move the lower left corner to the origin
    bounds = cell.dbbox()
    cell.transform(db.Trans(-nm(bounds.left), -nm(bounds.bottom)))
    ports = {name: (round(x - bounds.left, 3), round(y - bounds.bottom, 3)) for name, (x, y) in ports.items()}
    return cell, ports


def switch_row(layout, name, parts, height=None, shield=False):
    """Draw MOSFETs in one row between a vssa rail below and a vdda rail above.

    Each part is (model, w, l, fingers, gate, strips, gap, share): strips names the net of each
    source or drain strip ("a" or "b"), gap is the space to the part before, and share joins
    the part's poly bar to the part before it.  Gates leave downwards to met2 stubs at the
    bottom edge; a rises to a met1 track and b to a met2 track above it, each with a met2
    stub to the top edge.  With shield, every gate between an a and a b strip carries grounded
    li, met1 and met2 lines, the b strips widen to make room for them, and a grounded bar
    runs between the a and b tracks.
    """
    cell = layout.create_cell(name)
    track = (RAIL + 0.14, RAIL + 0.14 + 0.23)
    y = track[1] + 0.2 + BAR_HEIGHT + GATE_DROP
    x = LEFT
    devices = []
    for model, w, l, fingers, gate, strips, gap, share in parts:
        x += gap
        widths = None
        if shield:
            widths = [(EDGE if k == 0 else SHIELDED) + (EDGE if k == fingers else SHIELDED)
                      if net == "b" else STRIP for k, net in enumerate(strips)]
        device = fet(cell, model, w / fingers, l, fingers, x, y, widths=widths)
        device.update(model=model, gate=gate, nets=strips, share=share)
        device["centres"] = [left + (EDGE if k == 0 or net != "b" or not shield else SHIELDED)
                             for k, (left, net) in enumerate(zip(device["strips"], strips))]
        devices.append(device)
        x += device["width"]
    tallest = max(device["height"] for device in devices)

    # place the tracks and size the outline
    a_track = y + tallest + TRACK_GAP
    b_track = a_track + TRACK + 0.3
    rise = B_RISE

    # set b's vias on the diffusion, so that a ground bar fits between the tracks
    if shield:
        a_track -= 0.3
        b_track = a_track + 2 * TRACK + 0.28
        rise = -0.18
    natural = b_track + TRACK + 0.14 + RAIL
    if height is not None and height < natural:
        raise ValueError(f"{name}: height {height:g} um is under the {natural:g} um it needs")
    height = natural if height is None else height
    pfets = [device for device in devices if "pfet" in device["model"]]
    width = max(device["x"] + device["width"] for device in devices) + (0.44 if pfets else 0.4)

    # cover with implants, wells and the lvt marker
    for kind, implant in (("nfet", "nsdm"), ("pfet", "psdm")):
        group = [device for device in devices if kind in device["model"]]
        if group:
            left = min(device["x"] for device in group)
            right = max(device["x"] + device["width"] for device in group)
            top = max(device["height"] for device in group)
            box(cell, implant, left - 0.125, y - 0.125, right + 0.125, y + top + 0.125)
            if kind == "pfet":
                well = box(cell, "nwell", left - 0.2, y - 0.2, right + 0.2, height)
    lvt = [device for device in devices if device["model"].endswith("_lvt")]
    if lvt:
        left = min(device["x"] for device in lvt)
        right = max(device["x"] + device["width"] for device in lvt)
        top = max(device["height"] for device in lvt)
        box(cell, "lvtn", left - 0.18, y - 0.18, right + 0.18, y + top + 0.18)

    # contact and strap the source and drain strips
    a_strips, b_strips = [], []
    for device in devices:
        for centre, net in zip(device["centres"], device["nets"]):
            strip_contacts(cell, centre, y, device["height"])
            (a_strips if net == "a" else b_strips).append((centre, device["height"]))
    for centre, _ in a_strips:
        strap(cell, centre, y - 0.06, a_track + TRACK)
    for centre, finger in b_strips:
        landing = y + finger + rise
        strap(cell, centre, y - 0.06, max(y + finger + 0.06, landing))
        via1(cell, centre, landing - 0.16, landing + 0.16, upper=0.13 if shield else 0.15)
        box(cell, "met2", centre - 0.13, landing - 0.16, centre + 0.13, b_track + TRACK)
    a_left = min(centre for centre, _ in a_strips)
    a_right = max(centre for centre, _ in a_strips)
    box(cell, "met1", a_left - 0.115, a_track, a_right + 0.115, a_track + TRACK)
    b_left = min(centre for centre, _ in b_strips)
    b_right = max(centre for centre, _ in b_strips)
    box(cell, "met2", b_left - STUB / 2, b_track, b_right + STUB / 2, b_track + TRACK)

    # bring a and b to the top edge
    ports = {}
    via1(cell, a_left, a_track, a_track + TRACK, upper=None)
    ports["a"] = box(cell, "met2", a_left - STUB / 2, a_track, a_left + STUB / 2, height)
    ports["b"] = box(cell, "met2", b_right - STUB / 2, b_track, b_right + STUB / 2, height)

    # draw the poly bars, one pad each
    pads = {}
    index = 0
    while index < len(devices):
        group = [devices[index]]
        while index + len(group) < len(devices) and devices[index + len(group)]["share"]:
            group.append(devices[index + len(group)])
        first, last = group[0]["gates"][0][0], group[-1]["gates"][-1][1]
        if len(group) > 1:
            centre = (group[0]["x"] + group[0]["width"] + group[1]["x"]) / 2
        else:
            gates = group[0]["gates"]
            centre = (gates[0][0] + gates[-1][1]) / 2
        pad = gate_pad(cell, first, last, y, centre)
        pads.setdefault(group[0]["gate"], []).append(pad)
        index += len(group)

    # join each gate net and bring it to the bottom edge
    tracked = [net for net, boxes in pads.items() if len(boxes) > 1]
    if len(tracked) > 1:
        raise ValueError(f"{name}: only one gate net may span several bars")
    for net, boxes in pads.items():
        if len(boxes) > 1:
            box(cell, "met1", boxes[0].left, track[0], boxes[-1].right, track[1])
            for pad in boxes:
                box(cell, "met1", pad.left, track[0], pad.right, pad.bottom)
        pad = boxes[0]
        via_stack(cell, "met1", "met2", pad.left, pad.bottom, pad.right, pad.top)
        centre = pad.center().x
        ports[net] = box(cell, "met2", centre - STUB / 2, 0, centre + STUB / 2, pad.top)

    # ground a shield between the diffusions and the gate pads
    # Without this li and met1 line the pads and poly bars added about 0.08 fF from onb to a
    # in the extracted sumsw. It needs the long poly drop of GATE_DROP.
    middle = y - (0.06 + GATE_DROP) / 2
    low, high = middle - 0.135, middle + 0.135
    box(cell, "li", INSET, low, width - INSET, high)
    cuts(cell, "mcon", INSET, low, width - INSET, high, margin=(0.06, 0.05))
    ground = box(cell, "met1", INSET, low, width - INSET, high)
    box(cell, "met1", INSET, 0, INSET + 0.26, high)
    box(cell, "met1", width - INSET - 0.26, 0, width - INSET, high)

    # shield each b strip from the a strips across its gates
    # Unshielded, the straps faced each other 0.31 um apart along every finger, about 1 fF
    # across each switch in the extracted core. Magic still counts fringe from a met2 stub to
    # a met1 strap past a met1 line, so a met2 line rides on each met1 line.
    if shield:
        bar = (a_track + TRACK + 0.14, a_track + 2 * TRACK + 0.14)
        for device in devices:
            nets = device["nets"]
            for index, (left, right) in enumerate(device["gates"]):
                if {nets[index], nets[index + 1]} != {"a", "b"}:
                    continue
                edge, step = (right, 1) if nets[index + 1] == "b" else (left, -1)
                middle = edge - step * 0.07
                top = y + device["height"] + 0.02
                box(cell, "li", edge + step * 0.03, low, edge + step * 0.03 - step * 0.17, top)
                box(cell, "met1", middle - 0.07, low, middle + 0.07, a_track - 0.14)
                box(cell, "met2", middle - 0.07, low, middle + 0.07, bar[1])
                cuts(cell, "via", middle - 0.16, low, middle + 0.16, high, margin=(0.085, 0.055))
                box(cell, "met2", middle - 0.13, low - 0.025, middle + 0.13, high + 0.025)

        # ground a bar under the b track where it runs over the a track, open on met2 at stubs
        crossings = sorted(centre for centre, _ in b_strips if a_left < centre < a_right)
        if crossings:
            start = crossings[0] - 0.425
            box(cell, "met1", start, bar[0], a_right + 0.115, bar[1])
            ends = [start] + [centre + 0.27 for centre in crossings]
            starts = [centre - 0.27 for centre in crossings] + [a_right + 0.115]
            for low_end, high_end in zip(ends, starts):
                box(cell, "met2", low_end, bar[0], high_end, bar[1])
                if high_end - low_end >= 0.26:
                    via1(cell, snap((low_end + high_end) / 2), *bar, upper=None)

    # add the rails
    ports["vssa"] = ground_rail(cell, width)
    ports["vdda"] = supply_rail(cell, width, height)
    ports["well"] = well
    ports["ground"] = ground
    ports["diffusion"] = db.DBox(0, y, width, y + tallest)
    return cell, ports


def sumsw(layout, name, wd, height=None):
    """Summing-node switch: dummy nfet beside the main nfet, then the pfet dummy and main."""
    parts = [
        ("nfet_01v8", wd, 0.25, 1, "onb", ["a", "a"], 0.0, False),
        ("nfet_01v8", 6.0, 0.25, 2, "on", ["a", "b", "a"], 0.4, False),
        ("pfet_01v8_lvt", 0.5, 0.35, 1, "on", ["a", "a"], 0.55, True),
        ("pfet_01v8_lvt", 1.0, 0.35, 1, "onb", ["a", "b"], 0.4, False),
    ]
    return switch_row(layout, name, parts, height, shield=True)


def tgate(layout, name, wn, wp, height=None):
    parts = [
        ("nfet_01v8_lvt", wn, 0.15, 1, "on", ["a", "b"], 0.0, False),
        ("pfet_01v8_lvt", wp, 0.35, 1, "onb", ["a", "b"], 0.55, False),
    ]
    return switch_row(layout, name, parts, height)


def drive(layout, name):
    """Plate driver: vr | sel | plate | selb | vssa in one diffusion, 2/0.15 each side."""
    cell = layout.create_cell(name)
    drop = 0.4
    y = RAIL + 0.2 + BAR_HEIGHT + drop
    x = 1.0
    device = fet(cell, "nfet_01v8", 2.0, 0.15, 2, x, y, drop)
    right = x + device["width"]
    top = y + device["height"]
    height = top + 0.5
    box(cell, "nsdm", x - 0.125, y - 0.125, right + 0.125, top + 0.125)
    centres = [left + STRIP / 2 for left in device["strips"]]
    for centre in centres:
        strip_contacts(cell, centre, y, device["height"])

    # strap vr and plate to the top edge and vssa down to the rail
    vr_strip, plate_strip, ground_strip = centres
    ports = {
        "vr": strap(cell, vr_strip, y - 0.06, height),
        "plate": strap(cell, plate_strip, y - 0.06, height),
    }
    strap(cell, ground_strip, RAIL / 2, top + 0.06)

    # bring sel out on the left and selb on the right
    (sel_left, sel_right), (selb_left, selb_right) = device["gates"]
    pads = {
        "sel": gate_pad(cell, sel_left, sel_right, y, x - 0.45, drop),
        "selb": gate_pad(cell, selb_left, selb_right, y, right + 0.45, drop),
    }
    for net, pad in pads.items():
        via_stack(cell, "met1", "met2", pad.left, pad.bottom, pad.right, pad.top)
        centre = pad.center().x
        ports[net] = box(cell, "met2", centre - STUB / 2, 0, centre + STUB / 2, pad.top)
    ports["vssa"] = ground_rail(cell, right + 1.0)
    return cell, ports


def plate_tab(cell, capm, side, centre, down_to_met1=False, tab=1.0):
    """Take a MIM bottom plate to met2 (and met1) through a met3 tab on one side of capm.

    Via2 keeps 0.14 um from capm, and the tab ends 0.425 um out, which leaves the
    1.2 um that bottom plates on other nets need when they are 1.66 um away.
    """
    horizontal = side in "we"
    edge = {"w": capm.left, "e": capm.right, "s": capm.bottom, "n": capm.top}[side]
    step = -1 if side in "ws" else 1

    def span(near, far):
        a, b = edge + step * near, edge + step * far
        if horizontal:
            return (a, centre - tab / 2, b, centre + tab / 2)
        return (centre - tab / 2, a, centre + tab / 2, b)

    along = (0.0, 0.085) if horizontal else (0.085, 0.0)
    box(cell, "met3", *span(0.0, 0.425))
    cuts(cell, "via2", *span(0.14, 0.34), margin=along)
    pad = box(cell, "met2", *span(0.055, 0.425))
    if down_to_met1:
        cuts(cell, "via", *span(0.165, 0.315), margin=along)
        pad = box(cell, "met1", *span(0.08, 0.4))
    return pad


def c1_array(layout, exits, reach):
    """C1 array: a 2 x 2 common centroid of 5.44 um units inside twelve dummies on vssa.

    The units' top plates (sum) meet on one met4 pad in the middle of the core, from which
    a strap runs east to x = reach. e1a and e1b leave on met2 at the bottom edge at the
    x values in exits.
    """
    cell = layout.create_cell("alr_c1")
    pitch = C1_UNIT + C1_GAP
    units = {(1, 1): "e1a", (2, 2): "e1a", (1, 2): "e1b", (2, 1): "e1b"}
    plates = {}
    for row in range(4):
        for column in range(4):
            plate = (column, row) not in units
            plates[column, row] = mim(cell, column * pitch, row * pitch, C1_UNIT, C1_UNIT, plate)
    core = db.DBox(pitch, pitch, 2 * pitch + C1_UNIT, 2 * pitch + C1_UNIT)
    extent = 3 * pitch + C1_UNIT

    # draw the dummy ring's bottom plates as one met3 sheet with a hole around the core
    edge = MIM_VIA_GAP + 0.2 + 0.06
    hole = core.enlarged(C1_GAP - MIM_PLATE, C1_GAP - MIM_PLATE)
    ring = db.Region(db.Box(nm(-edge), nm(-edge), nm(extent + edge), nm(extent + edge)))
    ring -= db.Region(db.Box(nm(hole.left), nm(hole.bottom), nm(hole.right), nm(hole.top)))
    region(cell, "met3", ring)
    for (column, row), capm in plates.items():
        if column == 0:
            tie_top_plate(cell, capm, "w")
        if column == 3:
            tie_top_plate(cell, capm, "e")
        if row == 0:
            tie_top_plate(cell, capm, "s")
        if row == 3:
            tie_top_plate(cell, capm, "n")

    # contact each top plate with one via3 in its inner corner
    # Magic counts met4 over met3 even where capm lies between, 0.084 fF/um2 and
    # more at met4 edges, so the four corners share one small pad and a thin strap.
    # A full plate read about 2.5 fF a unit; two via3 a corner added 0.2 fF in all.
    inward = MIM_VIA_GAP + 0.2 + 0.065
    for column, row in units:
        capm = plates[column, row]
        corner_x = capm.right if column == 1 else capm.left
        corner_y = capm.top if row == 1 else capm.bottom
        step_x = -1 if column == 1 else 1
        step_y = -1 if row == 1 else 1
        cuts(cell, "via3", corner_x + step_x * MIM_VIA_GAP, corner_y + step_y * MIM_VIA_GAP,
             corner_x + step_x * (MIM_VIA_GAP + 0.2), corner_y + step_y * (MIM_VIA_GAP + 0.2), margin=0.0)
    box(cell, "met4", core.left + C1_UNIT - inward, core.bottom + C1_UNIT - inward,
        core.right - C1_UNIT + inward, core.top - C1_UNIT + inward)

    # run the sum strap east between the dummies
    middle = core.center().y
    box(cell, "met4", core.right - C1_UNIT + inward, middle - 0.15, reach, middle + 0.15)

    # take the bottom plates out through tabs, e1a on met2 and e1b on met1
    lower_left, upper_left = plates[1, 1], plates[1, 2]
    lower_right, upper_right = plates[2, 1], plates[2, 2]
    e1a_x = exits["e1a"]
    drop_a = plate_tab(cell, lower_left, "s", max(e1a_x, lower_left.left + 0.5))
    top_a = plate_tab(cell, upper_right, "n", upper_right.center().x)
    side_b = plate_tab(cell, upper_left, "w", upper_left.center().y, down_to_met1=True)
    drop_b = plate_tab(cell, lower_right, "s", lower_right.left + 0.6, down_to_met1=True)

    # e1a: around the top and west of the core, then down under the dummies
    west = hole.left + 0.12
    over = hole.top - 0.98
    low_a = (hole.bottom + 0.77, hole.bottom + 1.07)
    box(cell, "met2", top_a.left, top_a.bottom, top_a.left + 0.3, over + 0.3)
    box(cell, "met2", west, over, top_a.left + 0.3, over + 0.3)
    box(cell, "met2", west, low_a[0], west + 0.3, over + 0.3)
    box(cell, "met2", west, low_a[0], e1a_x + 0.15, low_a[1])
    box(cell, "met2", e1a_x - 0.15, -edge, e1a_x + 0.15, drop_a.top)

    # e1b: along the bottom of the hole on met1, down to met2 at its exit
    e1b_x = exits["e1b"]
    low_b = (hole.bottom + 0.15, hole.bottom + 0.47)
    side_x = (side_b.left, side_b.left + 0.3)
    box(cell, "met1", side_x[0], low_b[0], side_x[1], side_b.top)
    box(cell, "met1", drop_b.left, low_b[0], drop_b.left + 0.3, drop_b.top)
    box(cell, "met1", side_x[0], low_b[0], drop_b.left + 0.3, low_b[1])
    via1(cell, e1b_x, low_b[0], low_b[1], upper=0.15)
    box(cell, "met2", e1b_x - 0.15, -edge, e1b_x + 0.15, low_b[1])
    return cell, {"middle": middle, "edge": edge, "extent": extent + 2 * edge,
                  "columns": [(column * pitch, column * pitch + C1_UNIT) for column in range(4)],
                  "rows": [(row * pitch, row * pitch + C1_UNIT) for row in range(4)]}


# gate drive ports: part of the row, its port, the core's net
GATES = [
    ("dcx", "sel", "dcx"), ("dcx", "selb", "dcxb"), ("dcr", "sel", "dcr"), ("dcr", "selb", "dcrb"),
    ("dea", "sel", "dea"), ("dea", "selb", "deab"), ("deb", "sel", "deb"), ("deb", "selb", "debb"),
    ("sx", "on", "sx"), ("sx", "onb", "sxb"), ("sfb", "on", "sfb"), ("sfb", "onb", "sfbb"),
    ("hsum", "on", "shold"), ("hsum", "onb", "sholdb"),
]
LINE = 0.3          # met2 line width in the summing-node channel
SPACE = 0.3         # and its spacing


def centre(shape):
    return shape.center().x


def integrator(layout):
    """Draw alr_integrator as one flat cell; return it with its port labels."""
    top = layout.create_cell("alr_integrator")
    print("drawing the OTA")
    ota_cell, ota_ports = ota(layout)
    height = ota_cell.dbbox().height()

    # draw the switches at one height, so that their rails run through
    print("drawing switches and plate drivers")
    trial = db.Layout()
    row_height = max(sumsw(trial, f"trial_{width}", width)[1]["vdda"].top
                     for width in (DUMMY_FEEDBACK, DUMMY_TRANSFER))
    row = [
        ("dcx", *drive(layout, "alr_drive_cx"), False),
        ("dcr", *drive(layout, "alr_drive_cr"), False),
        ("dea", *drive(layout, "alr_drive_e1a"), False),
        ("deb", *drive(layout, "alr_drive_e1b"), False),
        ("sx", *sumsw(layout, "alr_sumsw_x", DUMMY_TRANSFER, row_height), True),
        ("sfb", *sumsw(layout, "alr_sumsw_fb", DUMMY_FEEDBACK, row_height), False),
        ("hsum", *tgate(layout, "alr_hold_sum", 1.0, 1.0, row_height), False),
        ("hout", *tgate(layout, "alr_hold_out", 1.0, 1.0, row_height), True),
    ]

    # place the row from the west edge, S_x and hold_out mirrored so that sum sides meet
    ports = {}
    x = 0.0
    for name, cell, local, mirror in row:
        width = local["vssa"].right
        trans = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x + width if mirror else x, 0))
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
        ports[name] = {net: trans * shape for net, shape in local.items()}
        x += width
    row_end = x

    # merge the hold switches' wells, which face each other
    west, east = ports["hsum"]["well"], ports["hout"]["well"]
    box(top, "nwell", west.right, max(west.bottom, east.bottom), east.left, min(west.top, east.top))

    # place the OTA east of the row, its inputs facing the switches
    top.insert(db.DCellInstArray(ota_cell.cell_index(), db.DTrans(db.DVector(row_end, 0))))
    ota_at = {name: (row_end + px, py) for name, (px, py) in ota_ports.items()}

    # place C1 above the row, its bottom dummies over the channel
    # The dummies' met4 ties reach 5 nm past the met3 sheet. C1 keeps 50 nm clear of the
    # north edge: with 5 to 20 nm, Magic's full DRC crashed (signal 11) on this cell.
    # The strap drops to met2 1.38 um east of the dummies' capm (capm.11 wants 1.34).
    print("drawing C1")
    edge = MIM_VIA_GAP + 0.2 + 0.065
    span = 3 * (C1_UNIT + C1_GAP) + C1_UNIT
    origin = db.DVector(edge, height - span - edge - 0.045)
    drop = (origin.x + span + 1.38, 0.4)
    exits = {"e1a": centre(ports["dea"]["plate"]) - origin.x, "e1b": centre(ports["deb"]["plate"]) - origin.x}
    c1_cell, c1 = c1_array(layout, exits, drop[0] + drop[1] - origin.x)
    top.insert(db.DCellInstArray(c1_cell.cell_index(), db.DTrans(origin)))
    sheet_bottom = origin.y - c1["edge"]
    strap_y = origin.y + c1["middle"]
    dummy_gaps = [origin.y + (high + low) / 2 for (_, high), (low, _) in zip(c1["rows"], c1["rows"][1:])]

    # wire the plate drivers: a vr bus, cx and cr to the west edge, e1a and e1b up into C1
    print("wiring the core")
    base = ports["dcx"]["vr"].top
    vr_bus = (base + 0.27, base + 0.27 + TRACK)
    for name in ("dcx", "dcr", "dea", "deb"):
        vr = ports[name]["vr"]
        box(top, "met1", vr.left, vr.top, vr.right, vr_bus[0])
        via1(top, centre(vr), *vr_bus)
    box(top, "met2", 0, vr_bus[0], centre(ports["deb"]["vr"]) + 0.13, vr_bus[1])
    plate_lines = {}
    for name, level in (("dcx", 0.92), ("dcr", 1.52)):
        plate = ports[name]["plate"]
        box(top, "met1", plate.left, plate.top, plate.right, base + level + 0.3)
        plate_lines[name] = box(top, "met1", 0, base + level, plate.right, base + level + 0.3)
    lift = (vr_bus[1] + 0.18, vr_bus[1] + 0.18 + TRACK)
    for name, net in (("dea", "e1a"), ("deb", "e1b")):
        plate = ports[name]["plate"]
        box(top, "met1", plate.left, plate.top, plate.right, lift[0])
        via1(top, centre(plate), *lift, upper=0.15)
        box(top, "met2", origin.x + exits[net] - 0.15, lift[0], origin.x + exits[net] + 0.15, sheet_bottom + 0.5)

    # run vdda from the OTA's top rail west, then down the west edge to the switch rails
    rail = ports["sx"]["vdda"]
    box(top, "met1", 0, height - 1.6, row_end, height)
    box(top, "met1", 0, rail.bottom, rail.left, rail.top)
    box(top, "met1", 0, rail.bottom, 0.5, height - 1.6)

    # route the channel over the switch row: out on met1, vcm, sum and y on met2
    stubs = {
        "sum": [ports["sx"]["a"], ports["sfb"]["a"], ports["hsum"]["a"]],
        "y": [ports["sx"]["b"]],
        "out": [ports["sfb"]["b"], ports["hout"]["a"]],
        "vcm": [ports["hsum"]["b"], ports["hout"]["b"]],
    }
    out_track = (row_height + 0.14, row_height + 0.14 + TRACK)
    vcm_track = (out_track[1] + 0.14, out_track[1] + 0.14 + LINE)
    sum_track = (vcm_track[1] + 0.34, vcm_track[1] + 0.34 + LINE)
    levels = [(sum_track[0] + k * (LINE + SPACE), sum_track[0] + k * (LINE + SPACE) + LINE) for k in range(4)]
    ground_mid, y_track, ground_top = levels[1:]
    for stub in stubs["out"]:
        box(top, "met2", stub.left, stub.top, stub.right, out_track[1])
        via1(top, centre(stub), *out_track, upper=0.15)
    out_x = centre(ports["hout"]["a"])
    box(top, "met1", centre(stubs["out"][0]) - 0.13, out_track[0], out_x + 0.13, out_track[1])
    vcm_x = drop[0] + drop[1] + 0.41 + LINE / 2
    for stub in stubs["vcm"]:
        box(top, "met2", stub.left, stub.top, stub.right, vcm_track[1])
    box(top, "met2", stubs["vcm"][0].left, vcm_track[0], vcm_x + LINE / 2, vcm_track[1])
    for stub in stubs["sum"]:
        box(top, "met2", stub.left, stub.top, stub.right, sum_track[1])
    sum_x = centre(ports["hsum"]["a"])
    box(top, "met2", stubs["sum"][0].left, sum_track[0], sum_x + LINE / 2, sum_track[1])
    y_stub = stubs["y"][0]
    box(top, "met2", y_stub.left, y_stub.top, y_stub.right, y_track[1])

    # shield S_fb's out strip and stub from the hold switch's sum side at their shared edge
    edge = ports["hsum"]["vssa"].left
    ground = ports["hsum"]["ground"]
    diffusion = ports["hsum"]["diffusion"]
    box(top, "li", edge - INSET, ground.bottom, edge + INSET, ground.top)
    box(top, "li", edge - 0.085, ground.bottom, edge + 0.085, diffusion.top + 0.3)
    box(top, "met1", edge - 0.4, 0, edge + 0.4, ground.top)
    box(top, "met1", edge - 0.13, 0, edge + 0.13, ports["hsum"]["vdda"].bottom - 0.14)
    via1(top, edge, diffusion.top + 0.5, diffusion.top + 0.82)
    box(top, "met2", edge - 0.155, diffusion.top + 0.5, edge + 0.145, sum_track[0] - 0.14)

    # ground the sum track's south side between its stubs, tied up between two bottom dummies
    ground_south = (stubs["sum"][1].right + SPACE, stubs["sum"][2].left - SPACE)
    box(top, "met2", ground_south[0], vcm_track[0], ground_south[1], vcm_track[1])
    via2(top, origin.x + (c1["columns"][2][1] + c1["columns"][3][0]) / 2, sum(vcm_track) / 2)

    # run the hub under C1's east dummies, vssa | y | vssa | sum | vssa, with the sheet above
    pitch = LINE + SPACE
    hub = {"ground_west": sum_x - 3 * pitch, "y": sum_x - 2 * pitch, "ground_middle": sum_x - pitch,
           "sum": sum_x, "ground_east": sum_x + pitch}
    box(top, "met2", y_stub.left, y_track[0], hub["y"] + LINE / 2, y_track[1])
    box(top, "met2", y_stub.right + 0.145, ground_mid[0], hub["ground_middle"] + LINE / 2, ground_mid[1])
    lines = {
        "ground_west": (ground_top[0], height),
        "y": (y_track[0], height),
        "ground_middle": (ground_mid[0], height),
        "sum": (sum_track[0], height),
        "ground_east": (sum_track[0], strap_y - 0.45),
        "ground_east_upper": (strap_y + 0.45, height),
    }
    for name, (low, high) in lines.items():
        x = hub[name.replace("_upper", "")]
        box(top, "met2", x - LINE / 2, low, x + LINE / 2, high)

    # shield y from e1b's driver down the west side of S_x
    shield_x = y_stub.left - 0.415 - LINE
    box(top, "met2", shield_x, ground_top[0], hub["ground_west"] + LINE / 2, ground_top[1])
    box(top, "met2", shield_x, ports["deb"]["selb"].top + 0.17, shield_x + LINE, ground_top[1])

    # tie the vssa lines to the dummy sheet between dummy rows, clear of capm
    for name in ("ground_west", "ground_middle", "ground_east"):
        for y in (dummy_gaps[0], dummy_gaps[2]):
            via2(top, hub[name], y)
    for name in ("ground_west", "ground_middle"):
        via2(top, hub[name], dummy_gaps[1])

    # drop C1's strap east of the dummies, join it to the hub and run sum on met1 into the OTA's inn
    island = (drop[0], strap_y - 0.35, drop[0] + drop[1], strap_y + 0.35)
    via_stack(top, "met1", "met4", *island)
    box(top, "met2", sum_x - LINE / 2, strap_y - 0.15, island[2], strap_y + 0.15)
    inn_x, inn_y = ota_at["inn"]
    box(top, "met1", island[0], inn_y - 0.16, island[0] + 0.3, island[1])
    box(top, "met1", island[0], inn_y - 0.16, inn_x + 0.48, inn_y + 0.16)
    via1(top, inn_x + 0.35, inn_y - 0.16, inn_y + 0.16)

    # take vcm up the gap to the OTA's inp and the north edge
    inp_x, inp_y = ota_at["inp"]
    box(top, "met2", vcm_x - LINE / 2, vcm_track[0], vcm_x + LINE / 2, height)
    via2(top, vcm_x, inp_y)
    box(top, "met3", vcm_x - PATCH / 2, inp_y - 0.2, inp_x + 0.2, inp_y + 0.2)

    # take out up the gap and east along the north edge to the OTA's out
    # Out hops over the summing node's run to inn on met3, with grounded met2 between.
    out_stub = ports["hout"]["a"]
    hop = (inn_y - 0.63, inn_y + 0.63)
    box(top, "met2", out_stub.left, out_stub.top, out_stub.right, hop[0])
    box(top, "met2", out_stub.left, hop[1], out_stub.right, height)
    for y in hop:
        via2(top, out_x, y)
    box(top, "met3", out_x - PATCH / 2, hop[0], out_x + PATCH / 2, hop[1])
    trunk = (height - 1.38, height - 0.98)
    east = ota_at["out"][0] - 0.6
    box(top, "met2", out_stub.left, trunk[0], east + PATCH / 2, trunk[1])
    via2(top, east, sum(trunk) / 2)
    box(top, "met3", east - TRUNK / 2, ota_at["out"][1] - 0.2, east + TRUNK / 2, trunk[1])

    # take the sheet's and the shields' vssa under vcm and out to the OTA's bottom rail
    tie = (y_track[0], y_track[0] + TRACK)
    via1(top, hub["ground_east"], *tie)
    box(top, "met1", hub["ground_east"], tie[0], row_end + 0.77, tie[1])
    box(top, "met1", row_end + 0.27, 1.5, row_end + 0.77, tie[1])

    # shield out from the OTA's inputs up the gap, and under its hop over sum
    via1(top, row_end - 0.115, *tie)
    box(top, "met2", row_end - 0.265, tie[0], row_end + 0.035, trunk[0] - 0.14)
    box(top, "met2", out_x - 0.5, inn_y - 0.3, row_end, inn_y + 0.3)

    # join the hold switches' gates: sholdb on met2 along the edge, shold over it on met3
    low_hold = ports["hsum"]["onb"], ports["hout"]["onb"]
    box(top, "met2", low_hold[0].left, 0, low_hold[1].right, 0.3)
    high_hold = [centre(ports[name]["on"]) for name in ("hsum", "hout")]
    for x in high_hold:
        via2(top, x, 0.69)
    box(top, "met3", high_hold[0] - PATCH / 2, 0.5, high_hold[1] + PATCH / 2, 0.88)

    # ground a met5 plate over C1, the summing-node drop, the OTA's input pair and the switches
    # Via4 lands on dummy top plates, which are tied to the vssa sheet.
    pair_east = row_end + ota_ports["pair"][0] + 0.5
    shield = db.Region(db.Box(0, nm(sheet_bottom), nm(pair_east), nm(height)))
    shield += db.Region(db.Box(nm(ports["sx"]["vssa"].left), 0, nm(row_end), nm(sheet_bottom)))
    region(top, "met5", shield.merged())
    for column, row_index in ((0, 0), (0, 3), (3, 3), (3, 0)):
        middle_x = origin.x + sum(c1["columns"][column]) / 2
        middle_y = origin.y + sum(c1["rows"][row_index]) / 2
        cuts(top, "via4", middle_x - 0.75, middle_y - 0.75, middle_x + 0.75, middle_y + 0.75)

    top.flatten(True)

    # label the ports at the edges
    labels = [
        ("met1", "vdda", row_end + 40.0, height - 0.8),
        ("met1", "vssa", row_end + 40.0, 0.8),
        ("met2", "sum", hub["sum"], height - 0.15),
        ("met2", "y", hub["y"], height - 0.15),
        ("met2", "out", out_x, height - 0.15),
        ("met2", "vcm", vcm_x, height - 0.15),
        ("met3", "ibo", ota_at["ibias"][0], height - 0.3),
        ("met3", "pd", ota_at["pd"][0], height - 0.3),
        ("met3", "pdb", ota_at["pdb"][0], height - 0.3),
        ("met2", "vr", 0.15, sum(vr_bus) / 2),
        ("met1", "cx", 0.15, plate_lines["dcx"].center().y),
        ("met1", "cr", 0.15, plate_lines["dcr"].center().y),
    ]
    labels += [("met2", net, centre(ports[name][port]), 0.15) for name, port, net in GATES]
    for layer, text, x, y in labels:
        label(top, layer, text, x, y)
    return top, labels


def main(argv):
    folder, pictures = arguments(argv)
    layout = db.Layout()
    layout.dbu = 0.001
    cell, _ = integrator(layout)
    write(layout, cell, folder, pictures)


if __name__ == "__main__":
    main(sys.argv)
