"""Via stacks, tap rings and tap strips"""


def via_stack(drawing, x, y, first, second):
    """Cuts and landing pads between two metals, in either order, centred at (x, y)."""
    kit = drawing.kit
    low, high = sorted((kit.METALS.index(first), kit.METALS.index(second)))
    if low == high:
        return
    for layer in kit.METALS[low:high + 1]:
        half = kit.VIA_PADS[layer] // 2
        drawing.rect(layer, (x - half, y - half, x + half, y + half))
    for layer in kit.METALS[low:high]:
        cut = kit.CUTS[layer]
        half = kit.VIA_CUTS[cut] // 2
        drawing.rect(cut, (x - half, y - half, x + half, y + half))


def _contacts(drawing, horizontal, fixed, start, stop, corners=0):
    """Tap cuts along the centre line of a tap of width RING. corners is the width of a crossing tap of cuts at
    each end; the row then starts a cut space clear of that tap's cuts."""
    kit = drawing.kit
    for cut, size, space in kit.TAP_CUTS:
        # one grid step more, for the rounding of the first cut below
        clear = max(0, space - (corners - size) // 2) + kit.GRID if corners else 0
        low, high = start + clear, stop - clear
        count = (high - low - size) // (size + space) + 1
        begin = low + (high - low - (count - 1) * (size + space) - size) // 2
        begin -= begin % kit.GRID
        for index in range(count):
            edge = begin + index * (size + space)
            box = (edge, fixed - size // 2, edge + size, fixed + size // 2) if horizontal else \
                (fixed - size // 2, edge, fixed + size // 2, edge + size)
            drawing.rect(cut, box)


def _implant(drawing, kind, box):
    kit = drawing.kit
    layer = kit.TAP_IMPLANT[kind]
    if layer:
        enclose = kit.TAP_IMPLANT_ENCLOSE
        drawing.rect(layer, (box[0] - enclose, box[1] - enclose, box[2] + enclose, box[3] + enclose))


def tap_strip(drawing, kind, x0, x1, y):
    """A tap strip across a ring's inside, centred on y, joining the ring at both ends."""
    kit = drawing.kit
    box = (x0, y - kit.RING // 2, x1, y + kit.RING // 2)
    for layer in kit.TAP_LAYERS:
        drawing.rect(layer, box)
    _contacts(drawing, True, y, x0 + 300, x1 - 300)

    # implant across the strip only, as the ring's own implant covers its ends
    implant, enclose = kit.TAP_IMPLANT[kind], kit.TAP_IMPLANT_ENCLOSE
    if implant:
        drawing.rect(implant, (x0, box[1] - enclose, x1, box[3] + enclose))


def guard_ring(drawing, kind, inner):
    """Closed tap ring of width RING around the inner box: p-tap, or n-tap inside a well."""
    kit = drawing.kit
    x0, y0, x1, y1 = inner
    ring = kit.RING
    outer = (x0 - ring, y0 - ring, x1 + ring, y1 + ring)
    sides = [(outer[0], outer[1], outer[2], y0), (outer[0], y1, outer[2], outer[3]),
             (outer[0], y0, x0, y1), (x1, y0, outer[2], y1)]
    for side in sides:
        for layer in kit.TAP_LAYERS:
            drawing.rect(layer, side)

    # contacts along each side; the top and bottom rows stay a cut space clear of the side columns' cuts
    for horizontal, fixed, start, stop in ((True, y0 - ring // 2, x0, x1), (True, y1 + ring // 2, x0, x1),
                                           (False, x0 - ring // 2, y0, y1), (False, x1 + ring // 2, y0, y1)):
        _contacts(drawing, horizontal, fixed, start, stop, corners=ring if horizontal else 0)

    # implant and well
    for side in sides:
        _implant(drawing, kind, side)
    if kind == "n":
        well = kit.WELL_ENCLOSE
        drawing.rect(kit.WELL, (outer[0] - well, outer[1] - well, outer[2] + well, outer[3] + well))
    return outer


def thick_oxide(drawing, outer):
    """The kit's thick-oxide marker over a whole cell."""
    layer, enclose = drawing.kit.THICK_OXIDE
    drawing.rect(layer, (outer[0] - enclose, outer[1] - enclose, outer[2] + enclose, outer[3] + enclose))
