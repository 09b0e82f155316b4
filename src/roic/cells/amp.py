"""Two-stage Miller amplifier"""

from ..cell import Cell, Device
from ..layout.draw import Drawing
from ..layout.mim import footprint, mim_array
from ..layout.route import TRUNK, trunks
from ..layout.shapes import guard_ring, thick_oxide, via_stack
from .primitives import common_centroid, current_mirror, diff_pair

PORTS = ["VDDA", "VSSA", "INP", "INN", "OUT", "IBIAS"]
GAP = 2000


def amp(kit, name, size, parts=None):
    """NMOS input pair on a PMOS mirror, PMOS common-source second stage, Miller capacitor from OUT to X.

    parts may hold cells already built for the same sizes, so a library writes each primitive once."""
    parts = parts or {}
    bias = parts.get("current_mirror") or current_mirror(kit, "current_mirror", "nmos", size["bias_mirror"])
    pair = parts.get("diff_pair") or diff_pair(kit, "diff_pair", size["input_pair"])
    load = current_mirror(kit, "load_mirror", "pmos", size["load_mirror"])
    stage = size["output_stage"]
    driver = common_centroid(kit, "output_stage", "pmos", stage, [("M6", stage["units"], "OUT", "X")], "VDDA")

    cell = Cell(name, PORTS)
    connections = [
        ("BIAS", bias, {"REF": "IBIAS", "OUT1": "TAIL", "OUT2": "OUT", "VSSA": "VSSA"}),
        ("PAIR", pair, {"D1": "D1", "INN": "INN", "D2": "X", "INP": "INP", "TAIL": "TAIL", "VSSA": "VSSA"}),
        ("LOAD", load, {"REF": "D1", "OUT1": "X", "VDDA": "VDDA"}),
        ("DRV", driver, {"OUT": "OUT", "X": "X", "VDDA": "VDDA"}),
    ]
    cell.instances = connections
    miller = size["miller"]
    cell.devices.append(Device("CC", "mim", ("OUT", "X"), miller["unit_w"], miller["unit_l"], m=miller["columns"] * miller["rows"]))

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
    order = ["VSSA", "VDDA", "IBIAS", "INP", "INN", "TAIL", "D1", "X", "OUT"]
    base = max(y for points in pins.values() for _x, y in points) + 1500
    placed = trunks(drawing, pins, order, base)

    # Miller capacitor above the trunks, right of every riser
    rightmost = max(px for points in pins.values() for px, _y in points)
    width, _height = footprint(kit, miller["columns"], miller["rows"], miller["unit_w"], miller["unit_l"])
    cap_x0 = rightmost + 3000 - width
    cap_y0 = placed["OUT"][0] + 2500
    bottom, top, units = mim_array(drawing, miller["columns"], miller["rows"], miller["unit_w"], miller["unit_l"], cap_x0, cap_y0)

    # top plate down to the OUT trunk, bottom plate down to the X trunk
    plates = kit.MIM
    out_y, out_x0, out_x1 = placed["OUT"]
    strap = units[0][0] + 1000
    half = max(500, kit.VIA_PADS[plates["top"]] // 2)
    drawing.rect(plates["top"], (strap - half, out_y - TRUNK // 2, strap + half, units[0][3]))
    via_stack(drawing, strap, out_y, "m4", plates["top"])
    drawing.rect("m4", (min(out_x0, strap - 500), out_y - TRUNK // 2, max(out_x1, strap + 500), out_y + TRUNK // 2))
    x_y, x_x0, x_x1 = placed["X"]
    riser = bottom[2] - 1000
    drawing.rect(plates["bottom"], (riser - 500, x_y - 190, riser + 500, bottom[1] + 100))
    via_stack(drawing, riser, x_y, "m4", plates["bottom"])
    drawing.rect("m4", (min(x_x0, riser - 300), x_y - TRUNK // 2, max(x_x1, riser + 300), x_y + TRUNK // 2))

    # outer p-tap ring tied to VSSA, one thick-oxide marker over the cell
    inner = drawing.bbox()
    inner = (inner[0] - kit.CLEARANCE, inner[1] - kit.CLEARANCE, inner[2] + kit.CLEARANCE, inner[3] + kit.CLEARANCE)
    outer = guard_ring(drawing, "p", inner)
    vssa_y, vssa_x0, vssa_x1 = placed["VSSA"]
    ring_x = inner[0] - kit.RING // 2
    drawing.rect("m4", (ring_x - 200, vssa_y - TRUNK // 2, vssa_x1, vssa_y + TRUNK // 2))
    via_stack(drawing, ring_x, vssa_y, "m1", "m4")
    thick_oxide(drawing, outer)

    # port pins on the trunks
    for port in PORTS:
        y, x0, _x1 = placed[port]
        drawing.pin("m4", (x0, y - TRUNK // 2, x0 + 1000, y + TRUNK // 2), port)

    cell.drawing = drawing
    drawing.outline = outer
    cell.notes += [note for _i, child, _n in connections for note in child.notes]
    cell.notes.append(f"{name}: Miller capacitor of {miller['columns'] * miller['rows']} {kit.MODELS['mim']} units "
                      f"{miller['unit_w']} x {miller['unit_l']} um on one bottom plate, top plates joined in one plate")
    return cell
