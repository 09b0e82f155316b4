"""Switched-capacitor integrator"""

import math

from ..cell import Cell
from ..layout.draw import Drawing
from ..layout.mim import unit_capacitance
from ..layout.route import MARGIN, close_block, land_buses, pin_ports, riser_x, spur, switch_columns, trunks
from ..model import miller_ratio
from .amp import amp
from .capacitors import cint, split_units
from .primitives import common_centroid
from .switch import switch

PORTS = ["VDDA", "VSSA", "VCOM", "IBIAS", "SUM", "OUT", "FB", "PHI_RST", "PHI_C1", "PHI_MIL"]
PLAIN_PORTS = PORTS[:8]

# integrator trunks from the bottom up, the summing node on top beside the quiet VCOM
TRUNK_ORDER = ["VSSA", "VDDA", "PHI_RST", "PHI_C1", "PHI_MIL", "MILB", "IBIAS", "X1", "XM", "OUT", "FB", "B1", "T1",
               "VCOM", "SUM"]


def summing_node(kit, spec):
    """C_S in F, everything on the summing node of a counting integrator but the feedback capacitor."""
    return (spec["operating_point"]["line_pf"] + spec["summing_node"][kit.NAME]["node_pf"]) * 1e-12


def trim_ratio(kit, spec, split):
    """CM1/CM2 that the Miller capacitor of the integrator at N = split is trimmed to, N k - 1."""
    point = spec["operating_point"]
    conductance = 3 / (point["bolometer_kohm"] * 1e3)
    return miller_ratio(split, conductance, summing_node(kit, spec), point["t_int_us"] * 1e-6)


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
    "sky130A": {2: 117.8, 4: 323.6, 8: 758.7},
    "ihp-sg13g2": {2: 166.6, 4: 408.9, 8: 806.2},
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


def miller_switch(kit, spec):
    """switch_miller: the reset switch's size with its PHI_B on a port, for the Miller section switch."""
    return switch(kit, "switch_miller", spec["switches"][kit.NAME]["switch_reset"], phase_b=True)


def miller_compensation(kit, spec, split):
    """comp_nN: a PMOS with source and drain on XM and its gate on the Miller switch's PHI_B.

    When PHI_MIL falls at the start of the reference count, the Miller switch and the PHI_MIL wiring beside XM
    leave a charge on XM that the loop turns into tens of mV of V_REF, and nothing like it happens in the
    signal count. The device turns off on the same edge and gives XM back a charge of the opposite sign, and
    being a MOS channel it follows the switch over the corners better than a capacitor would."""
    size = dict(spec["amp"][kit.NAME]["miller_comp"])
    units = size.pop("units")[[2, 4, 8].index(split)]
    return common_centroid(kit, f"comp_n{split}", "pmos", size, [("MC", units, "XM", "MILB")], "XM")


def integrator(kit, spec, split, parts):
    """integrator_nN: amp_nN, cint_nN, the reset switch, and for N >= 2 the C1 switches, the park switches
    and the Miller section switch. parts holds amp_nN, cint_nN, switch_reset and switch_park."""
    name = f"integrator_n{split}"
    amplifier, capacitor = parts[f"amp_n{split}"], parts[f"cint_n{split}"]
    reset, park, miller = parts["switch_reset"], parts["switch_park"], parts.get("switch_miller")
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
            ("MIL", miller, "XM", "X1", "PHI_MIL"),
        ]
    switch_nets = [(child, {"A": a, "B": b, "PHI": phase, "VDDA": "VDDA", "VSSA": "VSSA"}
                    | ({"PHI_B": "MILB"} if child is miller else {}))
                   for _instance, child, a, b, phase in switches]
    cell.instances = [("AMP", amplifier, amp_nets), ("CINT", capacitor, cint_nets)]
    cell.instances += [(switch[0], child, nets) for switch, (child, nets) in zip(switches, switch_nets)]
    compensation = parts.get(f"comp_n{split}") if split_feedback else None
    if compensation:
        comp_nets = {"XM": "XM", "MILB": "MILB", "VDDA": "VDDA"}
        cell.instances.append(("COMP", compensation, comp_nets))

    drawing = Drawing(kit, name)
    pins = {}

    # switches in two columns of up to three, tops aligned, each column with a channel of risers at its left
    rows = 3
    columns = [switch_nets[index:index + rows] for index in range(0, len(switch_nets), rows)]
    capacitor_box = capacitor.drawing.bbox()
    band_top = capacitor_box[3] - capacitor_box[1]
    amp_ports = list(amplifier.ports)
    amp_channel = MARGIN + len(amp_ports) * kit.BUS_PITCH + MARGIN
    x = switch_columns(drawing, columns, amp_channel, band_top, pins)

    # integrating capacitor at the right, its top on the band's top
    cint_x = x + MARGIN - capacitor_box[0]
    cint_y = -capacitor_box[1]
    drawing.place(capacitor.drawing, cint_x, cint_y)
    base = band_top + 3000

    # Miller compensation device right of the capacitor, its top on the band's top, its buses up to the trunks
    if compensation:
        comp_box = compensation.drawing.bbox()
        comp_x = cint_x + capacitor_box[2] + MARGIN - comp_box[0]
        comp_y = band_top - comp_box[3]
        drawing.place(compensation.drawing, comp_x, comp_y)
        for port, (px, py) in compensation.drawing.port_tops.items():
            pins.setdefault(comp_nets[port], []).append((comp_x + px, comp_y + py))

    # amplifier above the trunks, its risers in a channel at its left
    trunk_count = sum(1 for net in TRUNK_ORDER if net in _nets(cell))
    amp_box = amplifier.drawing.bbox()
    ax = amp_channel - amp_box[0]
    ay = base + trunk_count * 1000 + 2000 - amp_box[1]
    drawing.place(amplifier.drawing, ax, ay)
    for index, port in enumerate(amp_ports):
        riser = riser_x(kit, MARGIN, index)
        y, x0, _x1 = amplifier.drawing.trunk_ends[port]
        spur(drawing, riser, ax + x0 + 500, ay + y)
        pins.setdefault(amp_nets[port], []).append((riser, ay + y))

    # trunks, then the capacitor buses up to theirs
    order = [net for net in TRUNK_ORDER if net in _nets(cell)]
    placed = trunks(drawing, pins, order, base)
    land_buses(drawing, capacitor, cint_x, cint_y, cint_nets, placed)

    # outer p-tap ring tied to VSSA, one thick-oxide marker over the cell, pins at the left end of the trunks
    outer = close_block(drawing, placed["VSSA"], snap=True)
    pin_ports(drawing, cell.ports, placed)
    drawing.outline = outer
    drawing.trunk_ends = placed
    cell.drawing = drawing

    width, height = (outer[2] - outer[0]) / 1000, (outer[3] - outer[1]) / 1000
    _trim, ratio = trim_unit(kit, spec, split)
    feedback = "C2 and C1 through switches on PHI_C1, C1 parked on VCOM by two switches closed while PHI_C1 is low, " \
        "CM1 joined to XM by a switch on PHI_MIL, and a PMOS on XM driven by that switch's PHI_B against its charge" if split_feedback else "C2 alone, C1 empty, the Miller capacitor not split"
    cell.notes.append(f"{name}: amp_n{split} with INP on VCOM, cint_n{split}, reset switch from SUM to FB; {feedback}; "
                      f"CM1/CM2 = {ratio:.4f} of the model card at tt, for N k - 1 = {trim_ratio(kit, spec, split):.4f} "
                      f"with {STRAY_FF[kit.NAME].get(split, 0.0):g} fF of strays; "
                      f"{width:g} x {height:g} um")
    cell.notes += [note for _i, child, _n in cell.instances for note in child.notes]
    return cell


def _nets(cell):
    return {net for _instance, _child, nets in cell.instances for net in nets.values()}


def integrator_cells(kit, spec, parts):
    """amp_nN, switch_park and integrator_nN for every N, sharing the primitives in parts."""
    made = {"switch_park": park_switch(kit, spec), "switch_miller": miller_switch(kit, spec)}
    for split in (2, 4, 8):
        made[f"comp_n{split}"] = miller_compensation(kit, spec, split)
    shared = {"current_mirror": parts["current_mirror"], "diff_pair": parts["diff_pair"]}
    shared |= {child.name: child for _instance, child, _nets in parts["amp"].instances
               if child.name in ("load_mirror", "output_stage")}
    for split in (1, 2, 4, 8):
        made[f"amp_n{split}"] = integrator_amp(kit, spec, split, shared)
    blocks = parts | made
    for split in (1, 2, 4, 8):
        made[f"integrator_n{split}"] = integrator(kit, spec, split, blocks)
    return made
