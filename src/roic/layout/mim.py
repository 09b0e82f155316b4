"""MIM capacitor arrays"""

from .draw import LayoutError, nm

GAP = 1000


def _edge(kit):
    """Bottom plate beyond the outer units: the kit's enclosure of the MIM and a margin."""
    return kit.MIM["bottom_enclose"] + 360


def footprint(kit, columns, rows, width, length):
    """Width and height in nm of the bottom plate of a mim_array."""
    enclose = _edge(kit)
    return (2 * enclose + columns * nm(width) + (columns - 1) * GAP,
            2 * enclose + rows * nm(length) + (rows - 1) * GAP)


def mim_array(drawing, columns, rows, width, length, x0, y0):
    """A rows x columns array of MIM units on one bottom plate under one top plate.

    Returns the bottom-plate box, the top-plate box and the unit boxes."""
    kit, mim = drawing.kit, drawing.kit.MIM
    w, l = nm(width), nm(length)
    if min(w, l) < mim["min_width"]:
        raise LayoutError(f"{drawing.name}: MIM unit {width} x {length} um is under the kit's minimum width")
    if w % kit.GRID or l % kit.GRID:
        raise LayoutError(f"{drawing.name}: MIM unit {width} x {length} um is off the {kit.GRID} nm grid")
    enclose = _edge(kit)
    units = []
    for row in range(rows):
        for column in range(columns):
            x = x0 + enclose + column * (w + GAP)
            y = y0 + enclose + row * (l + GAP)
            units.append((x, y, x + w, y + l))
    size = footprint(kit, columns, rows, width, length)
    bottom_plate = (x0, y0, x0 + size[0], y0 + size[1])
    drawing.rect(mim["bottom"], bottom_plate)

    # dielectric of each unit with a grid of cuts to the top plate
    cut, pitch, margin = mim["via_size"], mim["via_pitch"], mim["via_margin"]
    for ux0, uy0, ux1, uy1 in units:
        drawing.rect(mim["layer"], (ux0, uy0, ux1, uy1))
        drawing.label("unit", "C", (ux0 + ux1) // 2, (uy0 + uy1) // 2)
        across = (ux1 - ux0 - 2 * margin - cut) // pitch + 1
        up = (uy1 - uy0 - 2 * margin - cut) // pitch + 1
        sx = ux0 + (ux1 - ux0 - (across - 1) * pitch - cut) // 2
        sy = uy0 + (uy1 - uy0 - (up - 1) * pitch - cut) // 2
        sx -= sx % kit.GRID
        sy -= sy % kit.GRID
        for i in range(across):
            for j in range(up):
                x, y = sx + i * pitch, sy + j * pitch
                drawing.rect(mim["via"], (x, y, x + cut, y + cut))

    # one top plate over every unit, so no notch lies between the units
    inset = mim["top_inset"]
    top_plate = (units[0][0] + inset, units[0][1] + inset, units[-1][2] - inset, units[-1][3] - inset)
    drawing.rect(mim["top"], top_plate)
    return bottom_plate, top_plate, units
