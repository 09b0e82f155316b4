"""Common-centroid MOS arrays"""

from .draw import LayoutError, nm, place_template, placement_grid, routing_grid, shapes_template
from .shapes import guard_ring, tap_strip, thick_oxide, via_stack


class Array:
    """Rows of two-finger units with end dummies, dummy rows above and below, channels of m2 tracks
    between rows, and one m3 bus for each net at the right.

    source is one net for every row or a list with one net for each row. A device whose drain is given as
    a pair of nets takes, in each row, the one that is not that row's source. Logic that needs no matching
    sets dummies to False, which leaves out the dummy rows and the end dummies."""

    def __init__(self, drawing, kind, w, l, rows, gates, drains, source, rail, dummies=True):
        kit = drawing.kit
        self.drawing, self.kit, self.rules = drawing, kit, kit.RULES
        self.kind = kind
        self.w, self.l = nm(w), nm(l)
        if self.l < self.rules["min_l"] or self.w < self.rules["min_w"]:
            raise LayoutError(f"{drawing.name}: finger {w} x {l} um is under the kit's minimum")
        if self.l > self.rules.get("max_l", self.l) or self.w > self.rules.get("max_w", self.w):
            raise LayoutError(f"{drawing.name}: finger {w} x {l} um is beyond the range of the kit's models")
        if self.w % kit.GRID or self.l % kit.GRID:
            raise LayoutError(f"{drawing.name}: finger {w} x {l} um is off the {kit.GRID} nm grid")

        # refuse a length whose end-dummy gate contact comes too close to the next source column in first metal
        if kit.SD // 2 + self.l // 2 - kit.STRIP < self.rules["met1_space"]:
            raise LayoutError(f"{drawing.name}: L = {l} um puts the end dummies' gate contacts within the "
                              f"first-metal space of the source columns")
        widths = {len(row) for row in rows}
        if len(widths) != 1:
            raise LayoutError(f"{drawing.name}: rows of unequal length {sorted(widths)}")
        self.columns = widths.pop()
        self.active = rows
        self.gates, self.drains = gates, drains
        self.source, self.rail = source, rail
        self.dummies = dummies
        if isinstance(source, (list, tuple)) and len(source) != len(rows):
            raise LayoutError(f"{drawing.name}: {len(source)} row sources for {len(rows)} rows")
        self.pitch = 2 * self.l + 2 * kit.SD
        self.unit = shapes_template(f"{kind}_unit", lambda params: kit.mos_unit(params["w"], params["l"]))
        self.end = shapes_template(f"{kind}_end", lambda params: kit.mos_end(params["w"], params["l"]))
        self.units = []  # (device or "dummy", x, y) of every unit and end dummy centre

    def build(self):
        kit = self.kit
        if self.dummies:
            rows = [[None] * self.columns] + self.active + [[None] * self.columns]
            first_source = kit.SD + self.l + kit.SD // 2
            x_right = first_source + self.columns * self.pitch + kit.SD + self.l + kit.SD // 2
        else:
            rows = list(self.active)
            first_source = kit.SD // 2
            x_right = first_source + self.columns * self.pitch + kit.SD // 2
        params = {"w": self.w, "l": self.l}
        terminals = []  # (x, y of the m1 end, net, "down" or "up", row)
        tracks = {}  # (row, net, "low" or "high") -> y
        buses_order = []

        def note(net):
            if net not in buses_order:
                buses_order.append(net)

        # every row gets the same channels, so the row pitch is uniform and the centroids stay put
        sources = list(self.source) if isinstance(self.source, (list, tuple)) else [self.source] * len(self.active)
        if self.dummies:
            sources = [self.rail] + sources + [self.rail]
        channels = []
        for index, row in enumerate(rows):
            source = sources[index]
            drains = [self._drain(name, source) if name else self.rail for name in row]
            gates = [self.gates[name] if name else self.rail for name in row]
            low = [source] + [net for net in dict.fromkeys(drains) if net != source]
            channels.append((source, drains, gates, low, list(dict.fromkeys(gates))))
        lows = max(len(channel[3]) for channel in channels)
        highs = max(len(channel[4]) for channel in channels)
        pitch = (lows - 1) * kit.TRACK_PITCH + 900 + self.w + 900 + (highs - 1) * kit.TRACK_PITCH + 600
        # a tap strip splits tall arrays, to keep every diffusion near a tap
        middle_row = len(rows) // 2 - 1 if len(self.active) >= 4 else None
        self.strip = None
        bases = [200 + (lows - 1) * kit.TRACK_PITCH + 900 + index * pitch
                 + (kit.TAP_GAP if middle_row is not None and index > middle_row else 0) for index in range(len(rows))]
        if middle_row is not None:
            self.strip = bases[middle_row] + self.w + 900 + (highs - 1) * kit.TRACK_PITCH + (600 + kit.TAP_GAP) // 2
        sources = [first_source + column * self.pitch for column in range(self.columns + 1)]
        grid = placement_grid(f"{self.drawing.name}_units", sources, bases)
        for index, row in enumerate(rows):
            source, drains, gates, low, high = channels[index]
            base = bases[index]
            for position, net in enumerate(low):
                tracks[index, net, "low"] = base - 900 - position * kit.TRACK_PITCH
            for position, net in enumerate(high):
                tracks[index, net, "high"] = base + self.w + 900 + position * kit.TRACK_PITCH
            for net in low + high:
                note(net)

            # place units and end dummies on the row
            middle = base + (self.w // 10) * 5
            for column, name in enumerate(row):
                x = first_source + column * self.pitch
                place_template(self.drawing, self.unit, params, grid, [column, index], name=f"r{index}c{column}")
                self.units.append((name or "dummy", x + self.pitch // 2, middle))
                terminals.append((x, middle, source, "down", index))
                terminals.append((x + kit.SD + self.l, middle, drains[column], "down", index))
                terminals.append((x + kit.SD + self.l, base + self.w + kit.GATE_UP, gates[column], "up", index))
            terminals.append((first_source + self.columns * self.pitch, middle, source, "down", index))
            ends = (("left", 0, "MY"), ("right", self.columns, "R0")) if self.dummies else ()
            for side, column, orientation in ends:
                place_template(self.drawing, self.end, params, grid, [column, index], name=f"r{index}{side}", orientation=orientation)
                origin = sources[column]
                sign = -1 if side == "left" else 1
                outer = origin + sign * (kit.SD + self.l)
                gate = origin + sign * (kit.SD // 2 + self.l // 2)
                self.units.append(("dummy", gate, middle))
                terminals.append((outer, middle, source, "down", index))
                terminals.append((gate, base + kit.GATE_DOWN, source, "down", index))

            # implant over the row
            if kit.ROW_IMPLANT[self.kind]:
                implant, enclose = kit.ROW_IMPLANT[self.kind]
                self.drawing.rect(implant, (-enclose, base - enclose, x_right + enclose, base + self.w + enclose))

        # buses at the right, one per net, rail first
        nets = [self.rail] + [net for net in buses_order if net != self.rail]
        bus_x = {net: x_right + 1200 + position * kit.BUS_PITCH for position, net in enumerate(nets)}
        self._route(terminals, tracks, bus_x)
        self.bus_x = bus_x
        return self

    def _drain(self, name, source):
        """The drain net of a unit; a device given as a pair of nets takes the one that is not its row's source."""
        nets = self.drains[name]
        if isinstance(nets, tuple):
            return next((net for net in nets if net != source), source)
        return nets

    def _route(self, terminals, tracks, bus_x):
        kit = self.kit
        half = kit.VIA_CUTS["v1"] // 2
        via1 = shapes_template("via1_cut", lambda params: [("v1", (-half, -half, half, half))])
        xs = [x for x, *_ in terminals] + list(bus_x.values())
        ys = list(tracks.values())
        grid = routing_grid(f"{self.drawing.name}_m1m2", xs, ys, "m1", "m2", kit.STRIP, kit.TRACK, 160, 190, via1)
        xs_sorted = sorted(set(int(x) for x in xs))
        ys_sorted = sorted(set(int(y) for y in ys))

        # m1 strips from each terminal to its track, with a via
        ends = {}
        for x, y, net, direction, row in terminals:
            track = tracks[row, net, "low" if direction == "down" else "high"]
            m, n = xs_sorted.index(int(x)), ys_sorted.index(int(track))
            if direction == "down":
                self.drawing.rect("m1", (x - kit.STRIP // 2, track - 160, x + kit.STRIP // 2, y))
            else:
                self.drawing.rect("m1", (x - kit.STRIP // 2, y - 100, x + kit.STRIP // 2, track + 160))
            self.drawing.design.via(grid=grid, mn=[m, n])
            key = (row, net, direction)
            low, high = ends.get(key, (x, x))
            ends[key] = (min(low, x), max(high, x))

        # m2 tracks from the first terminal to the bus
        for (row, net, side), y in tracks.items():
            direction = "down" if side == "low" else "up"
            left, _right = ends.get((row, net, direction), (bus_x[net], bus_x[net]))
            m0, m1 = xs_sorted.index(int(left)), xs_sorted.index(int(bus_x[net]))
            n = ys_sorted.index(int(y))
            self.drawing.design.route(grid=grid, mn=[[m0, n], [m1, n]])

        # via2 from each track onto its bus
        half2 = kit.VIA_CUTS["v2"] // 2
        via2 = shapes_template("via2_cut", lambda params: [("v2", (-half2, -half2, half2, half2))])
        grid2 = routing_grid(f"{self.drawing.name}_m2m3", list(bus_x.values()), ys, "m3", "m2", kit.BUS, kit.TRACK, 200, 190, via2)
        bus_sorted = sorted(bus_x.values())
        self.bus_low = {}
        for (row, net, side), y in tracks.items():
            self.drawing.design.via(grid=grid2, mn=[bus_sorted.index(bus_x[net]), ys_sorted.index(int(y))])
            self.bus_low[net] = min(self.bus_low.get(net, y), y)

    def finish(self, ring_kind, ports, labels=True):
        """Close the cell: guard ring, buses up to the ring's top edge, rail taps, pins and, if labels is set,
        the unit labels that the arrays rule reads."""
        drawing, kit = self.drawing, self.kit
        inner = drawing.bbox(kit.ARRAY_LAYERS)
        inner = (inner[0] - kit.CLEARANCE, inner[1] - kit.CLEARANCE, inner[2] + kit.CLEARANCE, inner[3] + kit.CLEARANCE)
        outer = guard_ring(drawing, ring_kind, inner)
        ring_middle = inner[3] + kit.RING // 2
        if self.strip is not None:
            tap_strip(drawing, ring_kind, inner[0], inner[2], self.strip)

        # buses up to the top edge; a rail that no unit uses starts at the ring
        for net, x in self.bus_x.items():
            low = self.bus_low.get(net, ring_middle)
            drawing.rect("m3", (x - kit.BUS // 2, low - 200, x + kit.BUS // 2, outer[3]))
            if net in ports:
                drawing.pin("m3", (x - kit.BUS // 2, outer[3] - 600, x + kit.BUS // 2, outer[3]), ports[net])

        # tie the rail bus to the ring
        x = self.bus_x[self.rail]
        via_stack(drawing, x, ring_middle, "m1", "m3")

        # thick oxide over everything
        thick_oxide(drawing, outer)
        if not labels:
            return outer
        for name, x, y in self.units:
            drawing.label("unit", name, x, y)

        # header of the array's devices, inside the ring at its lower left corner, clear of every unit
        drawing.label("unit", " ".join(["array", *self.gates]), inner[0], inner[1])
        return outer
