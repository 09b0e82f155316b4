"""Netlist and layout from one description"""

import re

import klayout.db as kdb
import pytest
import yaml

from conftest import KITS, SPEC, run_roic
from roic import kits

# diffusion layer role of each kit
DIFFUSION = {"sky130A": "diff", "ihp-sg13g2": "activ"}


def diffusion_heights(kit, gds, cell):
    """Heights in nm of the merged diffusion regions of one cell."""
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    layer = layout.layer(*kits.load(kit).LAYERS[DIFFUSION[kit]])
    region = kdb.Region(top.begin_shapes_rec(layer)).merged()
    return {round(polygon.bbox().height() * layout.dbu * 1000) for polygon in region.each()}


def pair_widths(spice):
    return set(re.findall(r"^XM[12] .* [Ww]=([\d.]+)u? ", spice.read_text(), re.M))


@pytest.mark.parametrize("kit", KITS)
def test_one_size_reaches_netlist_and_layout(builds, tmp_path, kit):
    description = yaml.safe_load(SPEC.read_text())
    pair = description["amp"][kit]["input_pair"]
    before = pair["finger_w"]
    after = round(before + 0.25, 3)
    print(f"{kit} default input pair: finger width {before} um")
    built = builds(kit)
    assert pair_widths(built / "spice" / "diff_pair.spice") == {f"{before:g}"}
    assert round(before * 1000) in diffusion_heights(kit, built / "gds" / "diff_pair.gds", "diff_pair")

    # change the finger width once, in the spec
    pair["finger_w"] = after
    spec = tmp_path / "column.yaml"
    spec.write_text(yaml.safe_dump(description))
    print(f"building with a {after} um input pair finger")
    result = run_roic("build", "--kit", kit, "--spec", spec, "--split", 2, "--out", tmp_path / "build")
    assert result.returncode == 0, result.stderr
    built = tmp_path / "build" / kit / "n2"

    for name in ("diff_pair", "amp"):
        assert pair_widths(built / "spice" / f"{name}.spice") == {f"{after:g}"}
        heights = diffusion_heights(kit, built / "gds" / f"{name}.gds", "diff_pair")
        print(f"  {name}: diffusion heights {sorted(heights)} nm")
        assert round(after * 1000) in heights and round(before * 1000) not in heights
