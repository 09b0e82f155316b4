"""Command line refusals"""

import pytest

from conftest import CASES, KITS, SPEC, run_roic

REFUSALS = [
    ("unknown kit", ["--kit", "nokit", "--spec", SPEC, "--split", "2"], "unknown kit 'nokit'"),
    ("N = 3", ["--kit", "sky130A", "--spec", SPEC, "--split", "3"], "N = 3"),
    ("N = 16", ["--kit", "sky130A", "--spec", SPEC, "--split", "16"], "N = 16"),
    ("N = 0", ["--kit", "sky130A", "--spec", SPEC, "--split", "0"], "N = 0"),
    ("N not a number", ["--kit", "sky130A", "--spec", SPEC, "--split", "two"], "N = 'two'"),
    ("N as 2.0", ["--kit", "sky130A", "--spec", SPEC, "--split", "2.0"], "N = '2.0'"),
    ("missing spec file", ["--kit", "sky130A", "--spec", CASES / "absent.yaml", "--split", "2"], "does not exist"),
    ("malformed YAML", ["--kit", "sky130A", "--spec", CASES / "malformed.yaml", "--split", "2"], "not valid YAML"),
    ("not a mapping", ["--kit", "sky130A", "--spec", CASES / "not_a_mapping.yaml", "--split", "2"], "must be a mapping"),
    ("missing key", ["--kit", "sky130A", "--spec", CASES / "missing_key.yaml", "--split", "2"], "missing key amp.sky130A.miller"),
    ("wrong type", ["--kit", "sky130A", "--spec", CASES / "wrong_type.yaml", "--split", "2"], "amp.sky130A.input_pair.finger_w must be a number"),
    ("out of range", ["--kit", "sky130A", "--spec", CASES / "out_of_range.yaml", "--split", "2"], "amp.sky130A.input_pair.l = 0.2 is out of range"),
    ("odd unit count", ["--kit", "sky130A", "--spec", CASES / "odd_units.yaml", "--split", "2"], "amp.sky130A.input_pair.units = 3 must be even"),
    ("rows that the units cannot fill", ["--kit", "sky130A", "--spec", CASES / "rows_mismatch.yaml", "--split", "2"], "16 units cannot fill 6 rows"),
    ("unknown key", ["--kit", "sky130A", "--spec", CASES / "unknown_key.yaml", "--split", "2"], "unknown key operating_point.vcm"),
    ("kit section missing", ["--kit", "ihp-sg13g2", "--spec", CASES / "sky130_only.yaml", "--split", "2"], "missing key amp.ihp-sg13g2"),
    ("finger beyond the models", ["--kit", "ihp-sg13g2", "--spec", CASES / "sg13g2_long_l.yaml", "--split", "2"], "beyond the range of the kit's models"),
    ("missing argument", ["--kit", "sky130A", "--spec", SPEC], "--split"),
]


@pytest.mark.parametrize("case, args, message", REFUSALS, ids=[case for case, _a, _m in REFUSALS])
def test_refusal(tmp_path, case, args, message):
    out = tmp_path / "build"
    print(f"refusal case: {case}")
    result = run_roic("build", *args, "--out", out)
    lines = result.stderr.strip().splitlines()
    assert result.returncode != 0
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("roic: error: ") and message in lines[0], lines[0]
    assert not out.exists(), "a refused build wrote files"


@pytest.mark.parametrize("kit", KITS)
def test_default_build_writes_views(builds, kit):
    built = builds(kit)
    print(f"reading {built}")
    for name in ("current_mirror", "diff_pair", "amp"):
        assert (built / "gds" / f"{name}.gds").stat().st_size > 0
        assert f".subckt {name} " in (built / "spice" / f"{name}.spice").read_text()
    report = (built / "report.txt").read_text()
    assert "laygo2" in report and f"kit {kit}," in report


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("split", [1, 4, 8])
def test_every_split_builds(tmp_path, kit, split):
    print(f"building {kit} at N = {split}")
    result = run_roic("build", "--kit", kit, "--spec", SPEC, "--split", split, "--out", tmp_path)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / kit / f"n{split}" / "gds" / "amp.gds").is_file()
