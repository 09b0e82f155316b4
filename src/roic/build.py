"""Library build"""

import shutil
from pathlib import Path

from .cells.amp import amp
from .cells.capacitors import capacitor_cells, split_units
from .cells.hold import hold
from .cells.input_unit import input_unit, switch_pair
from .cells.integrator import integrator_cells
from .cells.primitives import current_mirror, diff_pair
from .cells.resistor import poly_resistor
from .cells.switch import switch, without_dummies


def cells(kit, spec, splits):
    """Every cell built so far, by name, for each N in splits.

    Only the column's amp changes with N; every other cell is built once and shared by all N."""
    sizes = spec["amp"][kit.NAME]
    bias = current_mirror(kit, "current_mirror", "nmos", sizes["bias_mirror"])
    pair = diff_pair(kit, "diff_pair", sizes["input_pair"])
    parts = {"current_mirror": bias, "diff_pair": pair}
    amps = {split: amp(kit, "amp", sizes, split_units(spec, split), parts=parts) for split in splits}
    switches = [switch(kit, name, size) for name, size in spec["switches"][kit.NAME].items()]
    string = poly_resistor(kit, "poly_resistor", spec["resistor"][kit.NAME])
    common = {cell.name: cell for cell in (*switches, *capacitor_cells(kit, spec), string)}

    # take the amplifier's mirror and output stage for the integrators from any N; they do not change with it
    integrators = integrator_cells(kit, spec, parts | {"amp": amps[splits[0]]} | common)
    held = {"hold": hold(kit, spec, common)}
    pair = switch_pair(kit, "switch_pair", spec["switches"][kit.NAME]["switch_line"])
    steering = {"switch_pair": pair, "input_unit": input_unit(kit, spec, common | {"switch_pair": pair})}
    return {split: parts | {"amp": amps[split]} | common | integrators | held | steering for split in splits}


def write_cell(kit, cell, folder):
    """Write the netlist, the GDS and, where the kit has a KLayout LVS deck, its netlist; return the paths."""
    spice = folder / "spice" / f"{cell.name}.spice"
    spice.write_text(cell.netlist(kit))
    gds = folder / "gds" / f"{cell.name}.gds"
    cell.drawing.write_gds(gds)
    written = [spice, gds]
    if kit.KLAYOUT_LVS:
        lvs = folder / "lvs" / f"{cell.name}.spice"
        lvs.write_text(cell.netlist(kit, lvs=True))
        written.append(lvs)
    return written


def build(kit, spec, splits, folder):
    """Write every cell of each N in splits under folder/nN; return the written paths.

    A cell shared by all N is written once and copied to the other folders."""
    folder = Path(folder)
    built = cells(kit, spec, splits)
    written = []
    first = None
    for split, made in built.items():
        target = folder / f"n{split}"
        for view in ("spice", "gds", "lvs") if kit.KLAYOUT_LVS else ("spice", "gds"):
            (target / view).mkdir(parents=True, exist_ok=True)
        for name, cell in made.items():
            if first is None or name == "amp":
                written += write_cell(kit, cell, target)
            else:
                for path in first[name]:
                    copy = target / path.relative_to(folder / f"n{splits[0]}")
                    shutil.copyfile(path, copy)
                    written.append(copy)
        if first is None:
            first = {name: [path for path in written if path.stem == name] for name in made}

        # schematic of the line switch without its dummies, for the charge-injection bench; it has no layout
        if "switch_line" in made:
            bare = without_dummies(made["switch_line"], "switch_line_nodummy")
            spice = target / "spice" / f"{bare.name}.spice"
            spice.write_text(bare.netlist(kit))
            written.append(spice)
        written.append(write_report(kit, split, made, target))
    return written


def write_report(kit, split, built, folder):
    """Write the build report of one N: what was drawn and how, and each cell's notes."""
    lines = [f"roic build report: kit {kit.NAME}, N = {split}", ""]
    lines.append("MOS units and end dummies are laygo2 templates placed on laygo2 placement grids, and the second-metal")
    lines.append("tracks and their vias follow laygo2 routing grids. Guard rings, tap strips, MIM arrays, resistor units,")
    lines.append("the first-metal stubs from the contacts to the tracks, the block-level trunks and the via stacks follow")
    lines.append("no grid. They are plain rectangles that each cell keeps beside its laygo2 database, because a laygo2")
    lines.append("shape costs most of a build, and they are written to GDS with it through klayout.db.")
    lines.append("")
    for name, cell in built.items():
        lines.append(f"{name}:")
        lines += [f"  {note}" for note in dict.fromkeys(cell.notes)]
    report = folder / "report.txt"
    report.write_text("\n".join(lines) + "\n")
    return report
