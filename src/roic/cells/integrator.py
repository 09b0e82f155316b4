"""Switched-capacitor integrator"""

import math

from ..cell import Cell
from ..layout.draw import Drawing
from ..layout.mim import unit_capacitance
from ..layout.route import TRUNK, close_block, trunks
from ..layout.shapes import via_stack
from ..model import miller_ratio
from .amp import amp
from .capacitors import cint, split_units
from .switch import switch

PORTS = ["VDDA", "VSSA", "VCOM", "IBIAS", "SUM", "OUT", "FB", "PHI_RST", "PHI_C1", "PHI_MIL"]
PLAIN_PORTS = PORTS[:8]
SWITCH_PORTS = ["A", "B", "PHI", "VDDA", "VSSA"]

# integrator trunks from the bottom up, the summing node on top beside the quiet VCOM
TRUNK_ORDER = ["VSSA", "VDDA", "PHI_RST", "PHI_C1", "PHI_MIL", "IBIAS", "X1", "XM", "OUT", "FB", "B1", "T1", "VCOM", "SUM"]

MARGIN = 1000  # nm between a channel of risers and the block it serves


def trim_ratio(kit, spec, split):
    """CM1/CM2 that the Miller capacitor of the integrator at N = split is trimmed to, N k - 1."""
    point = spec["operating_point"]
    conductance = 3 / (point["bolometer_kohm"] * 1e3)
    return miller_ratio(split, conductance, point["line_pf"] * 1e-12, point["t_int_us"] * 1e-6)


def _unit_length(kit, w, capacitance):
    """Length in um of a MIM unit of width w um with the given capacitance in fF, from the model card."""
    card = kit.MIM_MODEL
    width = w + card["dw"]
    return (capacitance - card["area"] * width * card["dw"] - 2 * card["perimeter"] * (width + card["dw"])) / \
        (card["area"] * width + 2 * card["perimeter"])


# Capacitance in fF at tt that CM1 needs beyond (N k - 1) CM2, for the strays that stay on X and XM when
# PHI_MIL opens: the gate-drain capacitance of M6, the OUT-X wiring, and CM1's coupling to XM through the
# floating X1. Measured with the miller_split study bench on the extracted cells, and measured again after
# each change to the amplifier (the nulling resistor, and the SKY130 resize for offset).
STRAY_FF = {
    "sky130A": {2: 117.8, 4: 315.9, 8: 676.8},
    "ihp-sg13g2": {2: 164.4, 4: 392.2, 8: 733.0},
}


def trim_unit(kit, spec, split):
    """(w, l, units) of the Miller trim CMT, or None, and CM1/CM2 of the model card figures at tt.

    The trim grows CM1 to (N k - 1) CM2 plus the stray allowance, in an even number of units no larger than
    a Miller unit. Where a unit this small cannot be drawn, the smallest one is used if it comes closer to
    the target than no trim."""
    miller = spec["amp"][kit.NAME]["miller"]
    first, second = split_units(spec, split)
    if not first:
        return None, 0.0
    unit = unit_capacitance(kit, miller["unit_w"], miller["unit_l"])
    target = trim_ratio(kit, spec, split) * second * unit + STRAY_FF[kit.NAME][split]
    total = target - first * unit
    units = 2 * max(1, math.ceil(total / unit / 2 - 1e-9))
    each = total / units

    # a unit must hold one cut from its top plate, and its top plate the tab to the lane
    grid = kit.GRID / 1000
    mim = kit.MIM
    shortest = max(mim["min_width"], 2 * mim["via_margin"] + mim["via_size"]) / 1000
    narrowest = max(shortest, (mim["top_tab"] + 2 * mim["top_inset"]) / 1000)
    shortest, narrowest = (math.ceil(round(value / grid, 6)) * grid for value in (shortest, narrowest))

    # square unit where it can be drawn, otherwise the narrowest unit made long enough
    side = narrowest
    while unit_capacitance(kit, side, side) < each:
        side += grid
    if side > narrowest:
        w = l = side
    else:
        w = narrowest
        l = math.ceil(round(max(shortest, _unit_length(kit, w, each)) / grid, 6)) * grid
    w, l = round(w, 3), round(l, 3)
    trimmed = first * unit + units * unit_capacitance(kit, w, l)
    if abs(trimmed - target) < abs(first * unit - target):
        return (w, l, units), trimmed / (second * unit)
    return None, first / second


def integrator_amp(kit, spec, split, parts=None):
    """amp_nN: the amplifier with its Miller capacitor split and trimmed for N = split, CM1 on port X1 for N >= 2."""
    trim, _ratio = trim_unit(kit, spec, split)
    return amp(kit, f"amp_n{split}", spec["amp"][kit.NAME], split_units(spec, split), parts=parts,
               switched=split > 1, trim=trim)


def park_switch(kit, spec):
    """switch_park: the reset switch's size, closed while PHI is low, to park C1 on VCOM."""
    return switch(kit, "switch_park", spec["switches"][kit.NAME]["switch_reset"], low=True)


def integrator(kit, spec, split, parts):
    """integrator_nN: amp_nN, cint_nN, the reset switch, and for N >= 2 the C1 switches, the park switches
    and the Miller section switch. parts holds amp_nN, cint_nN, switch_reset and switch_park."""
    name = f"integrator_n{split}"
    amplifier, capacitor = parts[f"amp_n{split}"], parts[f"cint_n{split}"]
    reset, park = parts["switch_reset"], parts["switch_park"]
    split_feedback = split > 1

    cell = Cell(name, PORTS if split_feedback else PLAIN_PORTS)
    amp_nets = {"VDDA": "VDDA", "VSSA": "VSSA", "INP": "VCOM", "INN": "SUM", "OUT": "OUT", "IBIAS": "IBIAS"}
    if split_feedback:
        amp_nets |= {"XM": "XM", "X1": "X1"}
        cint_nets = {"SUM": "SUM", "T1": "T1", "B1": "B1", "B2": "FB", "VSSA": "VSSA"}
    else:
        # C1 is empty at N = 1, so its bottom bus is tied to FB
        cint_nets = {"SUM": "SUM", "B1": "FB", "B2": "FB", "VSSA": "VSSA"}
    switches = [("RST", reset, "SUM", "FB", "PHI_RST")]
    if split_feedback:
        switches += [
            ("C1T", reset, "SUM", "T1", "PHI_C1"),
            ("C1B", reset, "FB", "B1", "PHI_C1"),
            ("PKT", park, "T1", "VCOM", "PHI_C1"),
            ("PKB", park, "B1", "VCOM", "PHI_C1"),
            ("MIL", reset, "XM", "X1", "PHI_MIL"),
        ]
    cell.instances = [("AMP", amplifier, amp_nets), ("CINT", capacitor, cint_nets)]
    for instance, child, a, b, phase in switches:
        cell.instances.append((instance, child, {"A": a, "B": b, "PHI": phase, "VDDA": "VDDA", "VSSA": "VSSA"}))

    drawing = Drawing(kit, name)
    pins = {}

    # switches in two columns of up to three, tops aligned, each column with a channel of risers at its left
    rows = 3
    columns = [switches[index:index + rows] for index in range(0, len(switches), rows)]
    switch_box = reset.drawing.bbox()
    switch_w, switch_h = switch_box[2] - switch_box[0], switch_box[3] - switch_box[1]
    capacitor_box = capacitor.drawing.bbox()
    band_top = capacitor_box[3] - capacitor_box[1]
    amp_ports = list(amplifier.ports)
    amp_channel = MARGIN + len(amp_ports) * kit.BUS_PITCH + MARGIN
    x = amp_channel
    for column in columns:
        risers = len(column) * len(SWITCH_PORTS)
        channel = x + MARGIN
        x += MARGIN + risers * kit.BUS_PITCH + MARGIN
        for row, (instance, child, a, b, phase) in enumerate(column):
            sx, sy = x - switch_box[0], band_top - (row + 1) * switch_h - row * MARGIN - switch_box[1]
            drawing.place(child.drawing, sx, sy)
            nets = {"A": a, "B": b, "PHI": phase, "VDDA": "VDDA", "VSSA": "VSSA"}
            for index, port in enumerate(SWITCH_PORTS):
                riser = channel + (row * len(SWITCH_PORTS) + index) * kit.BUS_PITCH + kit.BUS // 2
                riser -= riser % kit.GRID
                y, x0, _x1 = child.drawing.trunk_ends[port]
                _spur(drawing, riser, sx + x0 + 500, sy + y)
                pins.setdefault(nets[port], []).append((riser, sy + y))
        x += switch_w + MARGIN

    # integrating capacitor at the right, its top on the band's top
    cint_x = x + MARGIN - capacitor_box[0]
    cint_y = -capacitor_box[1]
    drawing.place(capacitor.drawing, cint_x, cint_y)
    base = band_top + 3000

    # amplifier above the trunks, its risers in a channel at its left
    trunk_count = sum(1 for net in TRUNK_ORDER if net in _nets(cell))
    amp_box = amplifier.drawing.bbox()
    ax = amp_channel - amp_box[0]
    ay = base + trunk_count * 1000 + 2000 - amp_box[1]
    drawing.place(amplifier.drawing, ax, ay)
    for index, port in enumerate(amp_ports):
        riser = MARGIN + index * kit.BUS_PITCH + kit.BUS // 2
        riser -= riser % kit.GRID
        y, x0, _x1 = amplifier.drawing.trunk_ends[port]
        _spur(drawing, riser, ax + x0 + 500, ay + y)
        pins.setdefault(amp_nets[port], []).append((riser, ay + y))

    # trunks, then the capacitor buses up to theirs
    order = [net for net in TRUNK_ORDER if net in _nets(cell)]
    placed = trunks(drawing, pins, order, base)
    plate = kit.MIM["bottom"]
    landed = {}
    for port, (bx, top) in capacitor.drawing.port_tops.items():
        net, bus = cint_nets[port], cint_x + bx
        trunk_y, x0, x1 = placed[net]
        drawing.rect(plate, (bus - kit.BUS // 2, cint_y + top - 600, bus + kit.BUS // 2, trunk_y + 200))
        via_stack(drawing, bus, trunk_y, "m4", plate)
        drawing.rect("m4", (min(x0, bus - 500), trunk_y - TRUNK // 2, max(x1, bus + 500), trunk_y + TRUNK // 2))
        placed[net] = (trunk_y, min(x0, bus - 500), max(x1, bus + 500))
        landed.setdefault(net, []).append(bus)

    # one strap across the pads of buses that land on one trunk, so no narrow notch is left between them
    pad = kit.VIA_PADS[plate] // 2
    for net, xs in landed.items():
        if len(xs) > 1:
            trunk_y = placed[net][0]
            drawing.rect(plate, (min(xs) - pad, trunk_y - pad, max(xs) + pad, trunk_y + pad))

    # outer p-tap ring tied to VSSA, one thick-oxide marker over the cell
    outer = close_block(drawing, placed["VSSA"], snap=True)

    # port pins at the left end of their trunks
    for port in cell.ports:
        y, x0, _x1 = placed[port]
        drawing.pin("m4", (x0, y - TRUNK // 2, x0 + 1000, y + TRUNK // 2), port)
    drawing.outline = outer
    drawing.trunk_ends = placed
    cell.drawing = drawing

    width, height = (outer[2] - outer[0]) / 1000, (outer[3] - outer[1]) / 1000
    _trim, ratio = trim_unit(kit, spec, split)
    feedback = "C2 and C1 through switches on PHI_C1, C1 parked on VCOM by two switches closed while PHI_C1 is low, " \
        "CM1 joined to XM by a switch on PHI_MIL" if split_feedback else "C2 alone, C1 empty, the Miller capacitor not split"
    cell.notes.append(f"{name}: amp_n{split} with INP on VCOM, cint_n{split}, reset switch from SUM to FB; {feedback}; "
                      f"CM1/CM2 = {ratio:.4f} of the model card at tt, for N k - 1 = {trim_ratio(kit, spec, split):.4f} "
                      f"with {STRAY_FF[kit.NAME].get(split, 0.0):g} fF of strays; "
                      f"{width:g} x {height:g} um")
    cell.notes += [note for _i, child, _n in cell.instances for note in child.notes]
    return cell


def _nets(cell):
    return {net for _instance, _child, nets in cell.instances for net in nets.values()}


def _spur(drawing, riser, x, y):
    """A block's m4 trunk carried left to a riser, with the cut onto the riser."""
    kit = drawing.kit
    drawing.rect("m4", (riser - 300, y - TRUNK // 2, x, y + TRUNK // 2))
    via_stack(drawing, riser, y, "m3", "m4")


def integrator_cells(kit, spec, parts):
    """amp_nN, switch_park and integrator_nN for every N, sharing the primitives in parts."""
    made = {"switch_park": park_switch(kit, spec)}
    shared = {"current_mirror": parts["current_mirror"], "diff_pair": parts["diff_pair"]}
    shared |= {child.name: child for _instance, child, _nets in parts["amp"].instances
               if child.name in ("load_mirror", "output_stage")}
    for split in (1, 2, 4, 8):
        made[f"amp_n{split}"] = integrator_amp(kit, spec, split, shared)
    blocks = parts | made
    for split in (1, 2, 4, 8):
        made[f"integrator_n{split}"] = integrator(kit, spec, split, blocks)
    return made
