"""MOS arrays and guard rings"""

from .draw import LayoutError, place_template, routing_grid, shapes_template

# Gate-to-gate diffusion with a contact column in the middle
SD = 400
TRACK = 280
TRACK_PITCH = 420
STRIP = 290
BUS = 330
BUS_PITCH = 800
RING = 410
CLEARANCE = 700
TAP_GAP = 1400


def _nm(value_um):
    return int(round(value_um * 1000))


def _column(rules, x, w):
    """Licons, li and mcons of one S/D contact column on a finger of width w, and its met1 over the mcons."""
    contact = rules["contact"]
    low, high = rules["diff_enclose_contact_end"], w - rules["diff_enclose_contact_end"]
    count = max(1, (high - low - contact) // (contact + rules["contact_space"]) + 1)
    pitch = contact + rules["contact_space"]
    start = (w - (count - 1) * pitch - contact) // 2
    boxes = []

    # contacts and li
    for index in range(count):
        y = start + index * pitch
        boxes.append(("licon", (x - 85, y, x + 85, y + contact)))
    bottom, top = start, start + (count - 1) * pitch + contact
    boxes.append(("li", (x - 85, bottom - rules["li_enclose_contact_end"], x + 85, top + rules["li_enclose_contact_end"])))

    # mcons inside the contact span, so the met1 stays clear of the gate contact
    mcon = rules["mcon"]
    mpitch = mcon + rules["mcon_space"]
    mcount = max(1, (top - bottom - mcon) // mpitch + 1)
    mstart = bottom + (top - bottom - (mcount - 1) * mpitch - mcon) // 2
    for index in range(mcount):
        y = mstart + index * mpitch
        boxes.append(("mcon", (x - 85, y, x + 85, y + mcon)))
    end = rules["met1_enclose_mcon_end"]
    boxes.append(("met1", (x - STRIP // 2, mstart - end, x + STRIP // 2, mstart + (mcount - 1) * mpitch + mcon + end)))
    return boxes


def _gate_contact(x, y):
    """Poly contact stack centred at x with its licon bottom at y."""
    return [
        ("npc", (x - 185, y - 100, x + 185, y + 270)),
        ("licon", (x - 85, y, x + 85, y + 170)),
        ("li", (x - 175, y, x + 175, y + 170)),
        ("mcon", (x - 85, y, x + 85, y + 170)),
        ("met1", (x - STRIP // 2, y - 60, x + STRIP // 2, y + 230)),
    ]


def unit_boxes(rules, w, l):
    """Two fingers sharing a drain, sources at x = 0 and x = pitch, gates joined by a strap with a contact on top."""
    pitch = 2 * l + 2 * SD
    drain = SD + l
    boxes = [("diff", (-SD // 2, 0, pitch + SD // 2, w))]
    for left in (SD // 2, SD + l + SD // 2):
        boxes.append(("poly", (left, -rules["poly_endcap"], left + l, w + 160)))
    boxes.append(("poly", (SD // 2, w + 160, SD + l + SD // 2 + l, w + 490)))
    boxes += _gate_contact(drain, w + 240)
    for x in (0, drain, pitch):
        boxes += _column(rules, x, w)
    return boxes


def end_boxes(rules, w, l):
    """A dummy finger past the last source, with its gate contact below the diffusion."""
    centre = SD // 2 + l // 2
    outer = SD + l
    boxes = [("diff", (-SD // 2, 0, outer + SD // 2, w))]
    boxes.append(("poly", (SD // 2, -490, SD // 2 + l, w + rules["poly_endcap"])))
    boxes += _gate_contact(centre, -410)
    for x in (0, outer):
        boxes += _column(rules, x, w)
    return boxes


class Array:
    """Rows of two-finger units with end dummies, dummy rows above and below, channels of met2 tracks
    between rows, and one met3 bus for each net at the right."""

    def __init__(self, drawing, kind, w, l, rows, gates, drains, source, rail):
        kit = drawing.kit
        self.drawing, self.kit, self.rules = drawing, kit, kit.RULES
        self.kind = kind
        self.w, self.l = _nm(w), _nm(l)
        if self.l < self.rules["min_l"] or self.w < self.rules["min_w"]:
            raise LayoutError(f"{drawing.name}: finger {w} x {l} um is under the kit's minimum")
        if self.w % kit.GRID or self.l % kit.GRID:
            raise LayoutError(f"{drawing.name}: finger {w} x {l} um is off the {kit.GRID} nm grid")
        widths = {len(row) for row in rows}
        if len(widths) != 1:
            raise LayoutError(f"{drawing.name}: rows of unequal length {sorted(widths)}")
        self.columns = widths.pop()
        self.active = rows
        self.gates, self.drains = gates, drains
        self.source, self.rail = source, rail
        self.pitch = 2 * self.l + 2 * SD
        self.unit = shapes_template(f"{kind}_unit", lambda params: unit_boxes(self.rules, params["w"], params["l"]))
        self.end = shapes_template(f"{kind}_end", lambda params: end_boxes(self.rules, params["w"], params["l"]))
        self.units = []  # (device or "dummy", x, y) of every unit and end dummy centre
        self.rings = []

    def build(self):
        rows = [[None] * self.columns] + self.active + [[None] * self.columns]
        first_source = SD + self.l + SD // 2
        x_right = first_source + self.columns * self.pitch + SD + self.l + SD // 2
        params = {"w": self.w, "l": self.l}
        terminals = []  # (x, y of the met1 end, net, "down" or "up", row)
        tracks = {}  # (row, net) -> y
        buses_order = []

        def note(net):
            if net not in buses_order:
                buses_order.append(net)

        # every row gets the same channels, so the row pitch is uniform and the centroids stay put
        channels = []
        for index, row in enumerate(rows):
            source = self.source if index not in (0, len(rows) - 1) else self.rail
            drains = [self.drains[name] if name else self.rail for name in row]
            gates = [self.gates[name] if name else self.rail for name in row]
            low = [source] + [net for net in dict.fromkeys(drains) if net != source]
            channels.append((source, drains, gates, low, list(dict.fromkeys(gates))))
        lows = max(len(channel[3]) for channel in channels)
        highs = max(len(channel[4]) for channel in channels)
        pitch = (lows - 1) * TRACK_PITCH + 900 + self.w + 900 + (highs - 1) * TRACK_PITCH + 600
        # a tap strip splits tall arrays, to keep every diffusion near a tap
        middle_row = len(rows) // 2 - 1 if len(self.active) >= 4 else None
        self.strip = None
        for index, row in enumerate(rows):
            source, drains, gates, low, high = channels[index]
            base = 200 + (lows - 1) * TRACK_PITCH + 900 + index * pitch
            if middle_row is not None and index > middle_row:
                base += TAP_GAP
            if index == middle_row:
                self.strip = base + self.w + 900 + (highs - 1) * TRACK_PITCH + (600 + TAP_GAP) // 2
            for position, net in enumerate(low):
                tracks[index, net, "low"] = base - 900 - position * TRACK_PITCH
            for position, net in enumerate(high):
                tracks[index, net, "high"] = base + self.w + 900 + position * TRACK_PITCH
            for net in low + high:
                note(net)

            # place units and end dummies on the row
            middle = base + (self.w // 10) * 5
            for column, name in enumerate(row):
                x = first_source + column * self.pitch
                place_template(self.drawing, self.unit, params, x, base, name=f"r{index}c{column}")
                self.units.append((name or "dummy", x + self.pitch // 2, middle))
                terminals.append((x, middle, source, "down", index))
                terminals.append((x + SD + self.l, middle, drains[column], "down", index))
                terminals.append((x + SD + self.l, base + self.w + 470, gates[column], "up", index))
            terminals.append((first_source + self.columns * self.pitch, middle, source, "down", index))
            for side, origin, orientation in (("left", first_source, "MY"),
                                              ("right", first_source + self.columns * self.pitch, "R0")):
                place_template(self.drawing, self.end, params, origin, base, name=f"r{index}{side}", orientation=orientation)
                sign = -1 if side == "left" else 1
                outer = origin + sign * (SD + self.l)
                gate = origin + sign * (SD // 2 + self.l // 2)
                self.units.append(("dummy", gate, middle))
                terminals.append((outer, middle, source, "down", index))
                terminals.append((gate, base - 370, source, "down", index))

            # implant over the row
            implant = "nsdm" if self.kind == "nmos" else "psdm"
            enclose = self.rules["implant_enclose"]
            self.drawing.rect(implant, (-enclose, base - enclose, x_right + enclose, base + self.w + enclose))

        # buses at the right, one per net, rail first
        nets = [self.rail] + [net for net in buses_order if net != self.rail]
        bus_x = {net: x_right + 1200 + position * BUS_PITCH for position, net in enumerate(nets)}
        self._route(terminals, tracks, bus_x)
        self.bus_x = bus_x
        self.nets = nets
        return self

    def _route(self, terminals, tracks, bus_x):
        via1 = shapes_template("via1_cut", lambda params: [("via1", (-75, -75, 75, 75))])
        xs = [x for x, *_ in terminals] + list(bus_x.values())
        ys = list(tracks.values())
        grid = routing_grid(f"{self.drawing.name}_m1m2", xs, ys, "met1", "met2", STRIP, TRACK, 160, 190, via1)
        xs_sorted = sorted(set(int(x) for x in xs))
        ys_sorted = sorted(set(int(y) for y in ys))

        # met1 strips from each terminal to its track, with a via
        ends = {}
        for x, y, net, direction, row in terminals:
            track = tracks[row, net, "low" if direction == "down" else "high"]
            m, n = xs_sorted.index(int(x)), ys_sorted.index(int(track))
            if direction == "down":
                self.drawing.rect("met1", (x - STRIP // 2, track - 160, x + STRIP // 2, y))
            else:
                self.drawing.rect("met1", (x - STRIP // 2, y - 100, x + STRIP // 2, track + 160))
            self.drawing.design.via(grid=grid, mn=[m, n])
            key = (row, net, direction)
            low, high = ends.get(key, (x, x))
            ends[key] = (min(low, x), max(high, x))

        # met2 tracks from the first terminal to the bus
        for (row, net, side), y in tracks.items():
            direction = "down" if side == "low" else "up"
            left, _right = ends.get((row, net, direction), (bus_x[net], bus_x[net]))
            m0, m1 = xs_sorted.index(int(left)), xs_sorted.index(int(bus_x[net]))
            n = ys_sorted.index(int(y))
            self.drawing.design.route(grid=grid, mn=[[m0, n], [m1, n]])

        # via2 from each track onto its bus
        via2 = shapes_template("via2_cut", lambda params: [("via2", (-100, -100, 100, 100))])
        grid2 = routing_grid(f"{self.drawing.name}_m2m3", list(bus_x.values()), ys, "met3", "met2", BUS, TRACK, 200, 190, via2)
        bus_sorted = sorted(bus_x.values())
        self.bus_low = {}
        for (row, net, side), y in tracks.items():
            self.drawing.design.via(grid=grid2, mn=[bus_sorted.index(bus_x[net]), ys_sorted.index(int(y))])
            self.bus_low[net] = min(self.bus_low.get(net, y), y)
        self.track_top = max(ys)

    def finish(self, ring_kind, ports):
        """Close the cell: guard ring, buses up to the ring's top edge, rail taps, pins and unit labels."""
        drawing, rules = self.drawing, self.rules
        inner = drawing.bbox(["diff", "poly", "li", "met1", "met2", "met3"])
        inner = (inner[0] - CLEARANCE, inner[1] - CLEARANCE, inner[2] + CLEARANCE, inner[3] + CLEARANCE)
        outer = guard_ring(drawing, ring_kind, inner)
        ring_middle = inner[3] + RING // 2
        if self.strip is not None:
            tap_strip(drawing, ring_kind, inner[0], inner[2], self.strip)

        # buses up to the top edge
        for net, x in self.bus_x.items():
            drawing.rect("met3", (x - BUS // 2, self.bus_low[net] - 200, x + BUS // 2, outer[3]))
            if net in ports:
                drawing.pin("met3", (x - BUS // 2, outer[3] - 600, x + BUS // 2, outer[3]), ports[net])

        # tie the rail bus to the ring
        x = self.bus_x[self.rail]
        via_stack(drawing, x, ring_middle, "met1", "met3")

        # hvi over everything
        enclose = rules["hvi_enclose"]
        drawing.rect("hvi", (outer[0] - enclose, outer[1] - enclose, outer[2] + enclose, outer[3] + enclose))
        for name, x, y in self.units:
            drawing.label("unit", name, x, y)
        return outer


def via_stack(drawing, x, y, bottom, top):
    """Cuts and landing pads from metal bottom up to metal top, centred at (x, y)."""
    sizes = {"mcon": 170, "via1": 150, "via2": 200, "via3": 200}
    pads = {"li": 330, "met1": 320, "met2": 370, "met3": 500, "met4": 500}
    metals = drawing.kit.METALS
    for layer in metals[metals.index(bottom):metals.index(top) + 1]:
        half = pads[layer] // 2
        drawing.rect(layer, (x - half, y - half, x + half, y + half))
    for layer in metals[metals.index(bottom):metals.index(top)]:
        cut = drawing.kit.CUTS[layer]
        half = sizes[cut] // 2
        drawing.rect(cut, (x - half, y - half, x + half, y + half))


def _contacts(drawing, horizontal, fixed, start, stop):
    """Licons and mcons along the centre line of a tap of width RING."""
    for cut, size, space in (("licon", 170, 170), ("mcon", 170, 190)):
        count = (stop - start - size) // (size + space) + 1
        begin = start + (stop - start - (count - 1) * (size + space) - size) // 2
        begin -= begin % drawing.kit.GRID
        for index in range(count):
            low = begin + index * (size + space)
            box = (low, fixed - size // 2, low + size, fixed + size // 2) if horizontal else \
                (fixed - size // 2, low, fixed + size // 2, low + size)
            drawing.rect(cut, box)


def tap_strip(drawing, kind, x0, x1, y):
    """A tap strip across a ring's inside, centred on y, joining the ring at both ends."""
    enclose = drawing.kit.RULES["implant_enclose"]
    box = (x0, y - RING // 2, x1, y + RING // 2)
    for layer in ("tap", "li", "met1"):
        drawing.rect(layer, box)
    _contacts(drawing, True, y, x0 + 300, x1 - 300)
    drawing.rect("psdm" if kind == "p" else "nsdm", (x0, box[1] - enclose, x1, box[3] + enclose))


def guard_ring(drawing, kind, inner):
    """Closed tap ring of width RING around the inner box: p-tap in psdm, or n-tap in nsdm inside an n-well."""
    rules = drawing.kit.RULES
    x0, y0, x1, y1 = inner
    outer = (x0 - RING, y0 - RING, x1 + RING, y1 + RING)
    sides = [(outer[0], outer[1], outer[2], y0), (outer[0], y1, outer[2], outer[3]),
             (outer[0], y0, x0, y1), (x1, y0, outer[2], y1)]
    for side in sides:
        for layer in ("tap", "li", "met1"):
            drawing.rect(layer, side)

    # contacts along each side, clear of the corners
    for horizontal, fixed, start, stop in ((True, y0 - RING // 2, x0, x1), (True, y1 + RING // 2, x0, x1),
                                           (False, x0 - RING // 2, y0, y1), (False, x1 + RING // 2, y0, y1)):
        _contacts(drawing, horizontal, fixed, start, stop)

    # implant and well
    enclose = rules["implant_enclose"]
    implant = "psdm" if kind == "p" else "nsdm"
    for side in sides:
        drawing.rect(implant, (side[0] - enclose, side[1] - enclose, side[2] + enclose, side[3] + enclose))
    if kind == "n":
        well = rules["nwell_enclose_ntap"]
        drawing.rect("nwell", (outer[0] - well, outer[1] - well, outer[2] + well, outer[3] + well))
    return outer
