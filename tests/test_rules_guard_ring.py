"""Guard ring rule"""

import types

import pytest

from conftest import KITS, SPEC
from roic import kits
from roic.rules.gds import CheckError
from roic.rules.guard_ring import check_gds, main
from sketch import Sketch

INNER = (0, 0, 10000, 10000)


def problems(sketch, tmp_path):
    path = sketch.write(tmp_path / "case.gds")
    (count, found), = check_gds(path, sketch.kit).values()
    print(f"  {count} devices: {found}")
    return found


@pytest.mark.parametrize("kit", KITS)
def test_closed_rings_of_both_types_pass(tmp_path, kit):
    sketch = Sketch(kit)
    sketch.ring("p", INNER)
    sketch.mos(2000, 2000)
    sketch.ring("n", (20000, 0, 30000, 10000))
    sketch.mos(22000, 2000, kind="pmos")
    assert problems(sketch, tmp_path) == []


@pytest.mark.parametrize("kit", KITS)
def test_gap_of_one_grid_step_fails(tmp_path, kit):
    sketch = Sketch(kit)
    sketch.ring("p", INNER, gap=kits.load(kit).GRID)
    sketch.mos(2000, 2000)
    found = problems(sketch, tmp_path)
    assert len(found) == 1 and "not enclosed by a closed p-tap ring (the ring round it is open)" in found[0]


@pytest.mark.parametrize("kit", KITS)
def test_gap_in_an_n_tap_ring_fails(tmp_path, kit):
    sketch = Sketch(kit)
    sketch.ring("n", INNER, gap=kits.load(kit).GRID)
    sketch.mos(2000, 2000, kind="pmos")
    found = problems(sketch, tmp_path)
    assert len(found) == 1 and "PMOS gate" in found[0] and "n-tap ring (the ring round it is open)" in found[0]


@pytest.mark.parametrize("kit", KITS)
def test_nmos_in_an_n_tap_ring_fails(tmp_path, kit):
    # the well lies under the ring only, so the device stays NMOS
    sketch = Sketch(kit)
    module = sketch.kit
    outer = (-400, -400, 10400, 10400)
    for side in [(-400, -400, 10400, 0), (-400, 10000, 10400, 10400), (-400, 0, 0, 10000), (10000, 0, 10400, 10000)]:
        sketch.box(module.TAP_LAYERS[0], side)
        if module.TAP_IMPLANT["n"]:
            sketch.box(module.TAP_IMPLANT["n"], side)
    for band in [(-1000, -1000, 11000, 600), (-1000, 9400, 11000, 11000), (-1000, 600, 600, 9400), (9400, 600, 11000, 9400)]:
        sketch.box(module.WELL, band)
    sketch.mos(2000, 2000)
    found = problems(sketch, tmp_path)
    assert outer and len(found) == 1 and "NMOS gate" in found[0] and "p-tap ring (no ring round it)" in found[0]


@pytest.mark.parametrize("kit", KITS)
def test_pmos_in_a_p_tap_ring_fails(tmp_path, kit):
    sketch = Sketch(kit)
    sketch.ring("p", INNER)
    sketch.box(sketch.kit.WELL, (1000, 1000, 9000, 9000))
    sketch.mos(2000, 2000, kind="pmos")
    found = problems(sketch, tmp_path)
    assert len(found) == 1 and "PMOS gate" in found[0] and "n-tap ring (no ring round it)" in found[0]


@pytest.mark.parametrize("kit", KITS)
def test_gate_at_the_hole_edge_passes_and_one_step_into_the_ring_fails(tmp_path, kit):
    grid = kits.load(kit).GRID
    found = {}
    for bottom in (0, -grid):
        sketch = Sketch(kit)
        sketch.ring("p", INNER)
        sketch.box("poly", (2000, bottom, 2500, 1200))
        sketch.box(sketch.kit.DIFFUSION, (1600, bottom, 2900, 1000))
        found[bottom] = problems(sketch, tmp_path)
    assert found[0] == []
    assert len(found[-grid]) == 1 and "(it is not inside the ring's hole)" in found[-grid][0]


@pytest.mark.parametrize("inner_first", [True, False], ids=["inner ring drawn first", "outer ring drawn first"])
def test_open_ring_inside_a_closed_one_fails(tmp_path, inner_first):
    sketch = Sketch("sky130A")
    rings = [lambda: sketch.ring("p", (2000, 2000, 8000, 8000), gap=5), lambda: sketch.ring("p", (0, 0, 20000, 20000))]
    for draw in (rings if inner_first else rings[::-1]):
        draw()
    sketch.mos(4000, 4000)
    sketch.mos(12000, 12000)
    found = problems(sketch, tmp_path)
    assert len(found) == 1 and "(4.650, 4.500) um" in found[0] and "open" in found[0]


def test_device_outside_every_ring_fails(tmp_path):
    sketch = Sketch("sky130A")
    sketch.ring("p", INNER)
    sketch.mos(2000, 2000)
    sketch.mos(20000, 2000)
    found = problems(sketch, tmp_path)
    assert len(found) == 1 and "(20.650, 2.500) um" in found[0] and "no ring round it" in found[0]


@pytest.mark.parametrize("kit", KITS)
def test_mim_units_need_a_p_tap_ring(tmp_path, kit):
    sketch = Sketch(kit)
    sketch.ring("p", INNER)
    layer = sketch.kit.MIM["layer"]
    sketch.box(layer, (1000, 1000, 5000, 5000))
    sketch.box(layer, (12000, 1000, 16000, 5000))
    found = problems(sketch, tmp_path)
    assert len(found) == 1 and found[0].startswith("MIM unit at (14.000, 3.000) um")


def test_resistor_bodies_need_a_p_tap_ring(tmp_path):
    # a kit with a resistor marker on a free layer number; the marker alone makes the body
    base = kits.load("sky130A")
    kit = types.SimpleNamespace(**{name: getattr(base, name) for name in dir(base) if name.isupper()})
    kit.LAYERS = dict(base.LAYERS, resistor=(230, 1))
    sketch = Sketch(kit)
    sketch.ring("p", INNER)
    for x in (2000, 14000):
        sketch.box("poly", (x, 1000, x + 500, 8000))
        sketch.box("resistor", (x - 100, 2000, x + 600, 7000))
    found = problems(sketch, tmp_path)
    assert len(found) == 1 and found[0].startswith("resistor body at (14.250, 4.500) um")


def test_kit_without_a_resistor_marker_reads_no_resistor(tmp_path):
    sketch = Sketch("sky130A")
    sketch.ring("p", INNER)
    sketch.box("poly", (2000, 1000, 2500, 8000))
    with pytest.raises(CheckError, match="holds no devices"):
        problems(sketch, tmp_path)


def test_cell_without_devices_fails(tmp_path):
    sketch = Sketch("sky130A")
    sketch.ring("p", INNER)
    with pytest.raises(CheckError, match="holds no devices"):
        problems(sketch, tmp_path)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(CheckError, match="does not exist"):
        check_gds(tmp_path / "absent.gds", kits.load("sky130A"))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(CheckError, match="cannot be read"):
        check_gds(garbled, kits.load("sky130A"))


def test_command_line_passes_a_clean_file_and_fails_a_gap(tmp_path, capsys):
    clean, gap = Sketch("sky130A"), Sketch("sky130A")
    for sketch, cut in ((clean, None), (gap, 5)):
        sketch.ring("p", INNER, gap=cut)
        sketch.mos(2000, 2000)
    assert main(["sky130A", str(clean.write(tmp_path / "clean.gds"))]) == 0
    assert main(["sky130A", str(gap.write(tmp_path / "gap.gds"))]) == 1
    printed = capsys.readouterr().out.splitlines()
    print("\n".join(printed))
    assert len(printed) == 2 and "1 of 1 devices fail" in printed[1]


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("split", [1, 2, 4, 8])
def test_every_built_cell_passes(split_builds, kit, split):
    folder = split_builds(kit, split) / "gds"
    files = sorted(folder.glob("*.gds"))
    print(f"checking {len(files)} GDS files in {folder}")
    assert files
    assert main([kit, *map(str, files)]) == 0


@pytest.mark.parametrize("kit", KITS)
def test_device_count_matches_a_hand_count(builds, kit):
    # a MOS array of U units in R rows has R + 2 rows of 2 U / R + 2 gates, the nulling resistor is one such array,
    # and the Miller capacitor adds its core and its ring of dummy units
    import yaml
    sizes = yaml.safe_load(SPEC.read_text())["amp"][kit]

    def gates(part, units):
        size = sizes[part]
        return (size["rows"] + 2) * (2 * units // size["rows"] + 2)

    mirror = gates("bias_mirror", sum(sizes["bias_mirror"]["units"]))
    pair = gates("input_pair", 2 * sizes["input_pair"]["units"])
    load = gates("load_mirror", sum(sizes["load_mirror"]["units"]))
    stage = gates("output_stage", sizes["output_stage"]["units"])
    nulling = gates("miller_resistor", sizes["miller_resistor"]["units"])
    amp = mirror + pair + load + stage + nulling + (sizes["miller"]["columns"] + 2) * (sizes["miller"]["rows"] + 2)
    print(f"hand count: current_mirror {mirror}, diff_pair {pair}, amp {amp}")
    for cell, count in (("current_mirror", mirror), ("diff_pair", pair), ("amp", amp)):
        assert check_gds(builds(kit) / "gds" / f"{cell}.gds", kits.load(kit)) == {cell: (count, [])}
