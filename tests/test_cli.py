"""Command line refusals"""

import pytest

from conftest import CASES, KITS, SPEC, run_roic

REFUSALS = [
    ("unknown kit", ["--kit", "nokit", "--spec", SPEC, "--split", "2"], "unknown kit 'nokit'"),
    ("N = 3", ["--kit", "sky130A", "--spec", SPEC, "--split", "3"], "N = 3"),
    ("N = 3 among good ones", ["--kit", "sky130A", "--spec", SPEC, "--split", "2", "3", "8"], "N = 3"),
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
@pytest.mark.parametrize("split", [1, 2, 4, 8])
def test_every_split_builds(split_builds, kit, split):
    built = split_builds(kit, split)
    print(f"reading {built}")
    assert (built / "gds" / "amp.gds").is_file()
    assert f"kit {kit}, N = {split}\n" in (built / "report.txt").read_text()


def test_one_split_matches_the_shared_build(split_builds, tmp_path):
    """A build of N = 2 alone, as make runs it, writes the same netlists as the build of all four N."""
    print("building sky130A at N = 2 alone")
    result = run_roic("build", "--kit", "sky130A", "--spec", SPEC, "--split", 2, "--out", tmp_path)
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in tmp_path.joinpath("sky130A").iterdir()) == ["n2"]
    alone = tmp_path / "sky130A" / "n2" / "spice"
    shared = split_builds("sky130A", 2) / "spice"
    names = sorted(path.name for path in shared.glob("*.spice"))
    assert names == sorted(path.name for path in alone.glob("*.spice"))
    for name in names:
        assert (alone / name).read_text() == (shared / name).read_text(), name


def test_amp_changes_with_the_split(split_builds):
    """The column's amp carries the Miller sections of its N, so each folder holds its own."""
    texts = {split: (split_builds("sky130A", split) / "spice" / "amp.spice").read_text() for split in (1, 2, 4, 8)}
    print({split: len(text) for split, text in texts.items()})
    assert len(set(texts.values())) == 4
