"""Two-stage Miller amplifier"""

from ..cell import Cell, Device
from ..layout.draw import Drawing
from ..layout.mim import mim_array
from ..layout.route import TRUNK, TRUNK_PITCH, close_block, trunks
from ..layout.shapes import via_stack
from .primitives import common_centroid, current_mirror, diff_pair

PORTS = ["VDDA", "VSSA", "INP", "INN", "OUT", "IBIAS"]
GAP = 2000


def amp(kit, name, size, sections, parts=None, switched=False, trim=None):
    """NMOS input pair on a PMOS mirror, PMOS common-source second stage, Miller capacitor from OUT to XM
    in two sections CM1 and CM2 of sections[0] and sections[1] units, joined at XM, and the nulling resistor MZ,
    a PMOS in triode with its gate on VSSA, from the first-stage output X to XM.

    If switched is set, CM1 ends on its own port X1 and XM is a port, so a switch outside can join them.
    trim is (w, l, units) of a trim capacitor CMT in parallel with CM1, unit sizes in um, or None.
    parts may hold cells already built for the same sizes, so a library writes each primitive once."""
    parts = parts or {}
    bias = parts.get("current_mirror") or current_mirror(kit, "current_mirror", "nmos", size["bias_mirror"])
    pair = parts.get("diff_pair") or diff_pair(kit, "diff_pair", size["input_pair"])
    load = parts.get("load_mirror") or current_mirror(kit, "load_mirror", "pmos", size["load_mirror"])
    stage = size["output_stage"]
    driver = parts.get("output_stage") or \
        common_centroid(kit, "output_stage", "pmos", stage, [("M6", stage["units"], "OUT", "X")], "VDDA")
    nulling = size["miller_resistor"]
    zero = parts.get("miller_resistor") or \
        common_centroid(kit, "miller_resistor", "pmos", nulling, [("MZ", nulling["units"], "B", "VSSA")], "A")

    ports = PORTS + ["XM", "X1"] if switched else PORTS
    cell = Cell(name, ports)
    connections = [
        ("BIAS", bias, {"REF": "IBIAS", "OUT1": "TAIL", "OUT2": "OUT", "VSSA": "VSSA"}),
        ("PAIR", pair, {"D1": "D1", "INN": "INN", "D2": "X", "INP": "INP", "TAIL": "TAIL", "VSSA": "VSSA"}),
        ("LOAD", load, {"REF": "D1", "OUT1": "X", "VDDA": "VDDA"}),
        ("DRV", driver, {"OUT": "OUT", "X": "X", "VDDA": "VDDA"}),
        ("RZ", zero, {"B": "XM", "VSSA": "VSSA", "A": "X", "VDDA": "VDDA"}),
    ]
    miller = size["miller"]
    capacitor = mim_array(kit, f"{name}_miller", miller["unit_w"], miller["unit_l"], miller["columns"], miller["rows"],
                          [("CM1", sections[0], "OUT", "X1"), ("CM2", sections[1], "OUT", "X2")])
    first = "X1" if switched else "XM"
    cell.instances = connections + [("MILLER", capacitor, {"OUT": "OUT", "X1": first, "X2": "XM", "VSSA": "VSSA"})]
    if trim:
        w, l, units = trim
        trimmer = mim_array(kit, f"{name}_trim", w, l, 2, units // 2, [("CMT", units, "OUT", "X1")])
        cell.instances.append(("TRIM", trimmer, {"OUT": "OUT", "X1": first, "VSSA": "VSSA"}))

    # blocks side by side, bottoms aligned
    drawing = Drawing(kit, name)
    pins = {}
    x = 0
    for _instance, child, nets in connections:
        x0, y0, x1, _y1 = child.drawing.bbox()
        drawing.place(child.drawing, x - x0, -y0)
        for port, (px, py) in child.drawing.port_tops.items():
            pins.setdefault(nets[port], []).append((px + x - x0, py - y0))
        x += x1 - x0 + GAP

    # trunks above the blocks, OUT on top next to the capacitor
    order = ["VSSA", "VDDA", "IBIAS", "INP", "INN", "TAIL", "D1", "X", "XM", "OUT"]
    base = max(y for points in pins.values() for _x, y in points) + 1500
    placed = trunks(drawing, pins, order, base)
    if switched:
        placed["X1"] = (base + len(order) * TRUNK_PITCH, None, None)

    # Miller capacitor above the trunks, flipped so its buses end at its bottom, right of every riser
    rightmost = max(px for points in pins.values() for px, _y in points)
    x0, y0, x1, y1 = capacitor.drawing.outline
    first_bus = min(capacitor.drawing.bus_x.values())
    cap_x = rightmost + 1500 - first_bus
    cap_y = max(y for y, _x0, _x1 in placed.values()) + 2500 + y1
    drawing.place(capacitor.drawing, cap_x, cap_y, orientation="MX")
    buses = [(cap_x + capacitor.drawing.bus_x[port], cap_y - y1, net)
             for port, net in (("OUT", "OUT"), ("X1", first), ("X2", "XM"), ("VSSA", "VSSA"))]

    # trim capacitor above the Miller capacitor, its buses down past the Miller capacitor's right edge
    if trim:
        _t0, _t_y0, _t1, t_y1 = trimmer.drawing.outline
        trim_x = cap_x + x1 + 1000 + kit.BUS // 2 - min(trimmer.drawing.bus_x.values())
        trim_y = cap_y - y0 + 2 * kit.CLEARANCE + t_y1
        drawing.place(trimmer.drawing, trim_x, trim_y, orientation="MX")
        buses += [(trim_x + trimmer.drawing.bus_x[port], trim_y - t_y1, net)
                  for port, net in (("OUT", "OUT"), ("X1", first), ("VSSA", "VSSA"))]

    # each bus down to its trunk
    plate = kit.MIM["bottom"]
    for bus, top, net in buses:
        trunk_y, trunk_x0, trunk_x1 = placed[net]
        trunk_x0 = bus if trunk_x0 is None else trunk_x0
        trunk_x1 = bus if trunk_x1 is None else trunk_x1
        drawing.rect(plate, (bus - kit.BUS // 2, trunk_y - 200, bus + kit.BUS // 2, top + 600))
        via_stack(drawing, bus, trunk_y, "m4", plate)
        drawing.rect("m4", (min(trunk_x0, bus - 500), trunk_y - TRUNK // 2, max(trunk_x1, bus + 500), trunk_y + TRUNK // 2))
        placed[net] = (trunk_y, min(trunk_x0, bus - 500), max(trunk_x1, bus + 500))

    # one strap across the landing pads of both sections, so no narrow notch is left between them
    pad = kit.VIA_PADS[plate] // 2
    if not switched:
        sections_x = sorted(cap_x + capacitor.drawing.bus_x[port] for port in ("X1", "X2"))
        drawing.rect(plate, (sections_x[0] - pad, placed["XM"][0] - pad, sections_x[1] + pad, placed["XM"][0] + pad))

    # outer p-tap ring tied to VSSA, one thick-oxide marker over the cell
    outer = close_block(drawing, placed["VSSA"])

    # port pins on the trunks
    for port in ports:
        y, x0, _x1 = placed[port]
        drawing.pin("m4", (x0, y - TRUNK // 2, x0 + 1000, y + TRUNK // 2), port)
    drawing.trunk_ends = placed

    cell.drawing = drawing
    drawing.outline = outer
    cell.notes += [note for _i, child, _n in cell.instances for note in child.notes]
    return cell
