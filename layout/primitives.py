"""Drawing primitives for the alrslope cells"""
import itertools
import pathlib

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "rpm": (86, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5),
          "met4": (71, 5), "met5": (72, 5)}

# cut size, spacing and a margin that meets both enclosures
CUTS = {
    "licon": (0.17, 0.17, 0.08),
    "mcon": (0.17, 0.19, 0.06),
    "via": (0.15, 0.17, 0.085),
    "via2": (0.20, 0.20, 0.085),
    "via3": (0.20, 0.20, 0.09),
    "via4": (0.80, 0.80, 0.31),
}
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]
CUT_ABOVE = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3", "met4": "via4"}

MIM_PLATE = 0.14     # met3 beyond capm
MIM_VIA_GAP = 0.14   # via3 to capm edge, inside and outside
STRIP = 0.29         # source or drain strip between gates
TRACK = 0.32         # met1 or met2 track that lands a via1
PATCH = 0.38         # met2 and met3 square around a via2


def nm(value):
    return int(round(value * 1000))


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x1, y1, x2, y2):
    index = cell.layout().layer(*LAYERS[layer])
    shape = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
    cell.shapes(index).insert(shape)
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def rect(cell, layer, xs, ys):
    return box(cell, layer, xs[0], ys[0], xs[1], ys[1])


def region(cell, layer, shapes):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(shapes)


def label(cell, layer, text, x, y):
    index = cell.layout().layer(*LABELS[layer])
    cell.shapes(index).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def cuts(cell, name, x1, y1, x2, y2, margin=None, space=None):
    size, gap, default = CUTS[name]
    margin = default if margin is None else margin
    gap = gap if space is None else space
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    margins = margin if isinstance(margin, tuple) else (margin, margin)
    size_nm, gap_nm = nm(size), nm(gap)
    placed = []
    for (low, high), edge in zip(((x1, x2), (y1, y2)), margins):
        span = nm(high - low) - 2 * nm(edge)
        count = (span + gap_nm) // (size_nm + gap_nm)
        if count < 1:
            raise ValueError(f"no {name} fits in {x1:.3f},{y1:.3f} {x2:.3f},{y2:.3f}")
        left = span - count * size_nm - (count - 1) * gap_nm
        start = nm(low) + nm(edge) + (left // 10) * 5
        placed.append([start + k * (size_nm + gap_nm) for k in range(count)])
    index = cell.layout().layer(*LAYERS[name])
    for x in placed[0]:
        for y in placed[1]:
            cell.shapes(index).insert(db.Box(x, y, x + size_nm, y + size_nm))
    return len(placed[0]) * len(placed[1])


def via_stack(cell, bottom, top, x1, y1, x2, y2):
    layers = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for layer in layers:
        box(cell, layer, x1, y1, x2, y2)
    for layer in layers[:-1]:
        cuts(cell, CUT_ABOVE[layer], x1, y1, x2, y2)
    return db.DBox(x1, y1, x2, y2)


def via1(cell, x, y1, y2, half=0.13, upper=0.13):
    """Via1 column centred at x from y1 to y2; upper is the met2 half width, None for no met2."""
    box(cell, "met1", x - half, y1, x + half, y2)
    if upper:
        box(cell, "met2", x - upper, y1, x + upper, y2)
    cuts(cell, "via", x - half, y1, x + half, y2, margin=(0.055, 0.085))


def via2(cell, x, y):
    half = PATCH / 2
    box(cell, "met2", x - half, y - half, x + half, y + half)
    box(cell, "met3", x - half, y - half, x + half, y + half)
    cuts(cell, "via2", x - half, y - half, x + half, y + half)


def tap_strip(cell, kind, x1, y1, x2, y2, contacts=True):
    box(cell, "tap", x1, y1, x2, y2)
    box(cell, "nsdm" if kind == "n" else "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    cuts(cell, "licon", x1, y1, x2, y2, margin=0.12)
    box(cell, "li", x1, y1, x2, y2)
    if contacts:
        cuts(cell, "mcon", x1, y1, x2, y2)


def tap_ring(cell, kind, inner, width=0.41):
    """Draw a substrate ("p") or well ("n") tie ring whose inner edge is inner."""
    outer = inner.enlarged(width, width)
    sides = [
        (outer.left, outer.bottom, outer.right, inner.bottom),
        (outer.left, inner.top, outer.right, outer.top),
        (outer.left, inner.bottom, inner.left, inner.top),
        (inner.right, inner.bottom, outer.right, inner.top),
    ]
    ring = db.Region(db.Box(nm(outer.left), nm(outer.bottom), nm(outer.right), nm(outer.top)))
    ring -= db.Region(db.Box(nm(inner.left), nm(inner.bottom), nm(inner.right), nm(inner.top)))
    for layer in ("tap", "li", "met1"):
        region(cell, layer, ring)
    region(cell, "psdm" if kind == "p" else "nsdm", ring.sized(nm(0.125)))
    for side in sides:
        cuts(cell, "licon", *side, margin=0.12)
        cuts(cell, "mcon", *side, margin=0.12)
    if kind == "n":
        box(cell, "nwell", outer.left - 0.18, outer.bottom - 0.18, outer.right + 0.18, outer.top + 0.18)
    return outer


def res_high_po(cell, w, l, x, y):
    """Draw a vertical sky130_fd_pr__res_high_po whose body starts at x, y.

    The heads are 2.08 um of poly past the body, which holds the kit's 2.0 um
    contact slot with 0.08 um of poly at its end; the body marker stops at the slot.
    Keep other p+ implant 0.38 um from the returned bounds, or merge it (psdm.1).
    """
    head = 2.08
    box(cell, "poly", x, y - head, x + w, y + l + head)
    box(cell, "polyres", x, y, x + w, y + l)
    middle = x + w / 2
    half = max(w / 2 + 0.2, 0.635)
    box(cell, "rpm", middle - half, y - head - 0.2, middle + half, y + l + head + 0.2)
    box(cell, "psdm", middle - half, y - head - 0.2, middle + half, y + l + head + 0.2)
    box(cell, "npc", x - 0.095, y - head - 0.095, x + w + 0.095, y + l + head + 0.095)

    # contact slots, 0.19 um wide on a 0.71 um pitch
    slots = max(1, int((nm(w) - 160 + 520) // 710))
    first = middle - (slots * 0.19 + (slots - 1) * 0.52) / 2
    terminals = []
    for low in (y - 2.0, y + l):
        for index in range(slots):
            left = first + index * 0.71
            box(cell, "licon", left, low, left + 0.19, low + 2.0)
        pad = (first - 0.08, low - 0.08, first + slots * 0.71 - 0.52 + 0.08, low + 2.08)
        box(cell, "li", *pad)
        cuts(cell, "mcon", *pad, margin=0.09)
        terminals.append(box(cell, "met1", *pad))
    bounds = db.DBox(middle - half, y - head - 0.2, middle + half, y + l + head + 0.2)
    return {"ends": terminals, "bounds": bounds}


def mim(cell, x, y, w, l, plate=True):
    """Draw a sky130_fd_pr__cap_mim_m3_1 with capm at x, y: bottom plate on met3.

    With plate, the top plate gets a full via3 array under met4; without, the caller contacts it.
    """
    box(cell, "met3", x - MIM_PLATE, y - MIM_PLATE, x + w + MIM_PLATE, y + l + MIM_PLATE)
    capm = box(cell, "capm", x, y, x + w, y + l)
    if plate:
        cuts(cell, "via3", x, y, x + w, y + l, margin=MIM_VIA_GAP)
        box(cell, "met4", x, y, x + w, y + l)
    return capm


def tie_top_plate(cell, capm, side):
    """Tie a MIM's top plate to its met3 sheet through via3 outside capm on one side ("w", "e", "s", "n")."""
    reach = MIM_VIA_GAP + 0.2 + 0.065
    far = MIM_VIA_GAP + 0.2
    if side in "we":
        edge = capm.left if side == "w" else capm.right
        step = -1 if side == "w" else 1
        vias = (edge + step * MIM_VIA_GAP, capm.bottom, edge + step * far, capm.top)
        metal = (edge, capm.bottom, edge + step * reach, capm.top)
    else:
        edge = capm.bottom if side == "s" else capm.top
        step = -1 if side == "s" else 1
        vias = (capm.left, edge + step * MIM_VIA_GAP, capm.right, edge + step * far)
        metal = (capm.left, edge, capm.right, edge + step * reach)
    cuts(cell, "via3", *vias, margin=(0.0, MIM_VIA_GAP) if side in "we" else (MIM_VIA_GAP, 0.0))
    box(cell, "met4", *metal)


def new_cell(name):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


BAR = (0.40, 0.75)      # gate bar and its contacts, from the source-side edge
LEVEL = (1.25, 1.57)    # second gate line, from the source-side edge
PITCH = 0.60
TRUNK = 0.40
RAIL = 0.48         # rail height
INSET = 0.14        # tap and li ends from the left and right edges
GATE_DROP = 0.8     # diffusion to poly bar, room for the shield
BAR_HEIGHT = 0.35   # poly bar height, holds one licon


def ordered(a, b):
    return min(a, b), max(a, b)


def row_width(gates):
    return sum(length for _, length in gates) + (len(gates) + 1) * STRIP


class Channel:
    """Horizontal met2 tracks, one per net, stacked downward from top."""

    def __init__(self, name, top, nets):
        self.name = name
        self.tracks = {net: (top - k * PITCH - TRACK, top - k * PITCH) for k, net in enumerate(nets)}
        self.rank = {net: k for k, net in enumerate(nets)}
        self.points = {net: [] for net in nets}
        self.arrivals = []

    def centre(self, net):
        low, high = self.tracks[net]
        return (low + high) / 2

    def arrive(self, cell, x, net, start, side):
        """Run a met1 stripe from y start to the net's track, side +1 coming from above."""
        low, high = self.tracks[net]
        end = low if side > 0 else high
        rect(cell, "met1", (x - 0.115, x + 0.115), (start, end))
        via1(cell, x, low, high)
        self.points[net].append(x)
        self.arrivals.append((x, net, side))

    def check(self):
        for (x1, net1, side1), (x2, net2, side2) in itertools.combinations(self.arrivals, 2):
            if net1 == net2 or side1 == side2 or abs(x1 - x2) >= 0.5:
                continue
            upper, lower = (net1, net2) if side1 > 0 else (net2, net1)
            if self.rank[upper] > self.rank[lower]:
                raise ValueError(f"{self.name}: {upper} at {x1:.3f} crosses {lower} at {x2:.3f}")

    def draw(self, cell, trunks):
        self.check()
        for net, (low, high) in self.tracks.items():
            points = list(self.points[net])
            if net in trunks:
                points.append(trunks.land(net, self.centre(net)))
            if not points:
                continue
            box(cell, "met2", min(points) - 0.2, low, max(points) + 0.2, high)


class Trunks:
    """Vertical met3 trunks, one x for each net."""

    def __init__(self, places):
        self.places = dict(places)
        self.points = {net: [] for net in places}
        self.extents = {net: [] for net in places}

    def __contains__(self, net):
        return net in self.places

    def land(self, net, y):
        self.points[net].append(y)
        return self.places[net]

    def reach(self, net, y):
        self.extents[net].append(y)

    def draw(self, cell, ends):
        for net, x in self.places.items():
            points = self.points[net]
            if not points:
                continue
            reach = points + self.extents[net]
            high = ends[net] if net in ends else max(reach) + PATCH / 2
            box(cell, "met3", x - TRUNK / 2, min(reach) - PATCH / 2, x + TRUNK / 2, high)
            for y in set(points):
                via2(cell, x, y)


class Row:
    """MOSFETs whose diffusions share one source-side edge.

    side +1 puts the source side (gate bar, source routing) above the
    diffusion and the drain side below it. side -1 is the mirror image.
    """

    def __init__(self, cell, kind, edge, side, sources, levels=()):
        self.cell, self.kind, self.edge, self.side = cell, kind, edge, side
        self.sources = set(sources)
        self.levels = set(levels)
        self.strips = []
        self.pads = {}
        self.contacts = []

    def near(self, a, b):
        return ordered(self.edge + self.side * a, self.edge + self.side * b)

    def add(self, x, h, strips, gates, lvt=False):
        cell = self.cell
        lengths = [length for _, length in gates]
        starts = [x + k * STRIP + sum(lengths[:k]) for k in range(len(strips))]
        total = row_width(gates)
        far = self.edge - self.side * h
        low, high = ordered(self.edge, far)

        # draw diffusion, implant and threshold marker
        box(cell, "diff", x, low, x + total, high)
        implant = "psdm" if self.kind == "p" else "nsdm"
        box(cell, implant, x - 0.125, low - 0.125, x + total + 0.125, high + 0.125)
        if lvt:
            box(cell, "lvtn", x - 0.18, low - 0.18, x + total + 0.18, high + 0.18)

        # contact the strips
        for start, net in zip(starts, strips):
            left = start + 0.06
            cuts(cell, "licon", left, low, left + 0.17, high, margin=(0.0, 0.06))
            box(cell, "li", left, low - 0.02, left + 0.17, high + 0.02)
            cuts(cell, "mcon", left, low, left + 0.17, high, margin=0.0)
            box(cell, "met1", left - 0.03, low - 0.06, left + 0.2, high + 0.06)
            self.strips.append((start + 0.145, net, far))

        # draw gate fingers
        bar = self.edge + self.side * BAR[0]
        endcap = far - self.side * 0.13
        for index, (net, length) in enumerate(gates):
            gate = starts[index] + STRIP
            rect(cell, "poly", (gate, gate + length), (endcap, bar))

        # tie dummies to a source strip and join other fingers by net on a bar
        # Contacts sit on the bar next to drain strips, which leave on the far side.
        claimed = set()
        index = 0
        while index < len(gates):
            net = gates[index][0]
            if net is None:
                tie = strips[index]
                if tie not in self.sources:
                    raise ValueError(f"dummy at {x:.3f} sits on {tie}")
                gate = starts[index] + STRIP
                middle = gate + gates[index][1] / 2
                rect(cell, "poly", (gate, gate + gates[index][1]), self.near(*BAR))
                self.contact(middle)
                strip = starts[index] + 0.145
                rect(cell, "met1", (strip, middle), self.near(*BAR))
                index += 1
                continue
            last = index
            while last + 1 < len(gates) and gates[last + 1][0] == net:
                last += 1
            places = [k for k in range(index, last + 2) if strips[k] not in self.sources and k not in claimed]
            if not places:
                raise ValueError(f"no contact place for {net} at {x:.3f}")
            claimed.update(places)
            centres = [starts[k] + 0.145 for k in places]
            left = min(starts[index] + STRIP, min(centres) - 0.25)
            right = max(starts[last] + STRIP + gates[last][1], max(centres) + 0.25)
            rect(cell, "poly", (left, right), self.near(*BAR))
            for centre in centres:
                self.contact(centre)
                self.pads.setdefault(net, []).append(centre)
            index = last + 1
        return {"left": x, "right": x + total, "low": low, "high": high}

    def contact(self, x):
        cell = self.cell
        low, high = self.near(*BAR)
        box(cell, "poly", x - 0.25, low, x + 0.25, high)
        cuts(cell, "licon", x - 0.25, low, x + 0.25, high)
        box(cell, "li", x - 0.115, low, x + 0.115, high)
        cuts(cell, "mcon", x - 0.115, low, x + 0.115, high, margin=(0.03, 0.06))
        box(cell, "met1", x - 0.13, low, x + 0.13, high)
        self.contacts.append(x)

    def finish(self):
        """Cover every gate contact of the row with one npc strip."""
        if self.contacts:
            low, high = self.near(BAR[0] - 0.1, BAR[1] + 0.1)
            box(self.cell, "npc", min(self.contacts) - 0.35, low, max(self.contacts) + 0.35, high)

    def gate_line(self, net, trunks=None, extra=()):
        """Join the net's gate contacts on met2; return the line's centre y."""
        cell = self.cell
        bar = self.near(*BAR)
        low, high = self.near(*LEVEL) if net in self.levels else bar
        points = list(self.pads[net]) + list(extra)
        for x in self.pads[net]:
            if net in self.levels:
                rect(cell, "met1", (x - 0.13, x + 0.13), (min(bar[0], low), max(bar[1], high)))
            via1(cell, x, low, high)
        centre = (low + high) / 2
        if trunks is not None and net in trunks:
            points.append(trunks.land(net, centre))
        box(cell, "met2", min(points) - 0.2, low, max(points) + 0.2, high)
        return centre, min(points) - 0.2, max(points) + 0.2

    def sources_to(self, y):
        """Run every source-side strip to a met1 bus or rail at y."""
        for x, net, _ in self.strips:
            if net in self.sources:
                rect(self.cell, "met1", (x - 0.115, x + 0.115), (self.edge, y))

    def sources_into(self, channel):
        for x, net, _ in self.strips:
            if net in self.sources:
                channel.arrive(self.cell, x, net, self.edge, -self.side)

    def drains_into(self, channel):
        for x, net, far in self.strips:
            if net not in self.sources:
                channel.arrive(self.cell, x, net, far, self.side)


def fet(cell, model, finger, l, fingers, x, y, drop=GATE_DROP, widths=None):
    """Draw diffusion and gates only; implants, wells and contacts are drawn by the caller."""
    if nm(finger) % 5 or finger < 0.42:
        raise ValueError(f"finger width {finger:g} um is off the 5 nm grid or under 0.42 um")
    widths = widths or [STRIP] * (fingers + 1)
    strips, gates = [], []
    left = x
    for index, strip in enumerate(widths):
        strips.append(left)
        left += strip
        if index < fingers:
            box(cell, "poly", left, y - drop, left + l, y + finger + 0.13)
            gates.append((left, left + l))
            left += l
    width = left - x
    box(cell, "diff", x, y, x + width, y + finger)
    return {"x": x, "width": width, "height": finger, "gates": gates, "strips": strips}


def strip_contacts(cell, centre, y, height):
    inner = centre - 0.085
    cuts(cell, "licon", inner, y, inner + 0.17, y + height, margin=(0.0, 0.06))
    box(cell, "li", inner, y - 0.02, inner + 0.17, y + height + 0.02)
    cuts(cell, "mcon", inner, y, inner + 0.17, y + height, margin=0.0)


def strap(cell, centre, bottom, top):
    return box(cell, "met1", centre - 0.115, bottom, centre + 0.115, top)


def gate_pad(cell, x1, x2, y, centre, drop=GATE_DROP):
    """Poly bar under gates x1..x2 with a contact pad centred at centre; returns the met1 pad."""
    bar_top, bar_bottom = y - drop, y - drop - BAR_HEIGHT
    pad = (centre - 0.25, bar_bottom, centre + 0.25, bar_top)
    box(cell, "poly", min(x1, pad[0]), bar_bottom, max(x2, pad[2]), bar_top)
    cuts(cell, "licon", *pad)
    box(cell, "npc", pad[0] - 0.1, pad[1] - 0.1, pad[2] + 0.1, pad[3] + 0.1)
    box(cell, "li", *pad)
    cuts(cell, "mcon", *pad)
    return box(cell, "met1", *pad)


def ground_rail(cell, width):
    low, high = 0.035, RAIL - 0.035
    box(cell, "tap", INSET, low, width - INSET, high)
    box(cell, "psdm", 0, low - 0.125, width, high + 0.125)
    box(cell, "li", INSET, low, width - INSET, high)
    cuts(cell, "licon", INSET, low, width - INSET, high, margin=0.12)
    cuts(cell, "mcon", INSET, low, width - INSET, high, margin=0.12)
    return box(cell, "met1", 0, 0, width, RAIL)


def supply_rail(cell, width, height):
    """Vdda rail on an n-tap; the well runs the full width so that neighbours' wells merge."""
    low, high = height - RAIL + 0.035, height - 0.035
    box(cell, "tap", INSET, low, width - INSET, high)
    box(cell, "nsdm", 0, low - 0.125, width, high + 0.125)
    box(cell, "nwell", INSET - 0.18, high + 0.18 - 0.9, width - INSET + 0.18, high + 0.18)
    box(cell, "li", INSET, low, width - INSET, high)
    cuts(cell, "licon", INSET, low, width - INSET, high, margin=0.12)
    cuts(cell, "mcon", INSET, low, width - INSET, high, margin=0.12)
    return box(cell, "met1", 0, height - RAIL, width, height)


COLOURS = {
    "nwell": (0xb0b0b0, 1), "diff": (0x2ca02c, 5), "tap": (0x1a6b1a, 5), "poly": (0xd62728, 9),
    "li": (0x8c564b, 13), "met1": (0x1f77b4, 10), "met2": (0xc71585, 11), "met3": (0x17becf, 12),
    "met4": (0xff7f0e, 13), "met5": (0xbcbd22, 1), "capm": (0x6b3d12, 1), "rpm": (0x9467bd, 1),
}


def picture(gds, png, pixels=600):
    """Write a small PNG of a GDS file, a few layers in fixed colours."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    view.clear_layers()
    for name, (colour, pattern) in COLOURS.items():
        node = lay.LayerPropertiesNode()
        node.source = f"{LAYERS[name][0]}/{LAYERS[name][1]}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        node.name = name
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    bounds = view.active_cellview().cell.dbbox()
    view.save_image(str(png), pixels, max(100, int(pixels * bounds.height() / bounds.width())))


def arguments(argv):
    """Return the output folder and the picture folder (None unless --png is given)."""
    words = list(argv[1:])
    pictures = None
    if "--png" in words:
        index = words.index("--png")
        pictures = pathlib.Path(words[index + 1])
        del words[index:index + 2]
    folder = pathlib.Path(words[0] if words else "build/layout")
    folder.mkdir(parents=True, exist_ok=True)
    return folder, pictures


def write(layout, cell, folder, pictures=None):
    """Write one cell's GDS into folder, and its picture when asked."""
    path = folder / f"{cell.name}.gds"
    layout.write(str(path))
    size = cell.dbbox()
    print(f"wrote {path}: {size.width():.2f} x {size.height():.2f} um")
    if pictures is not None:
        pictures.mkdir(parents=True, exist_ok=True)
        png = pictures / f"{cell.name}.png"
        picture(path, png)
        print(f"wrote {png}")
    return path
