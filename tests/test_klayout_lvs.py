"""KLayout LVS of the SG13G2 cells"""

import os
import re
import shutil
import subprocess
import sys

import pytest

from roic import lvs

KIT = "ihp-sg13g2"
CELLS = ("current_mirror", "diff_pair", "amp")
WIDTH = re.compile(r"(?i)(\sw=)([0-9.]+)(u?)")

# 2 %, just past the 1 % that the netgen LVS of signoff allows
WIDENING = 1.02


def run_stage(*args, env=None):
    """Run the stage in a fresh interpreter, print what it said and return the completed process."""
    result = subprocess.run([sys.executable, "-m", "roic.lvs", *map(str, args)], capture_output=True, text=True,
                            env=env)
    print(result.stdout + result.stderr)
    return result


def line_of(output, cell):
    return next((line for line in output.splitlines() if line.startswith(f"lvs {cell}: ")), "")


def netlist_of(build, cell):
    return build / lvs.NETLIST.format(cell=cell)


def copy_build(build, root):
    """A copy of the build that a test may change, at ROOT/ihp-sg13g2/n2."""
    target = root / KIT / "n2"
    shutil.copytree(build, target)
    return target


def widen_first_device(path, subcircuit):
    """Widen the first sized device of a subcircuit in a netlist file and return the new line."""
    lines = path.read_text().splitlines(keepends=True)
    inside = False
    for index, line in enumerate(lines):
        words = line.split()
        if words[:2] == [".subckt", subcircuit]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and WIDTH.search(line):
            lines[index] = WIDTH.sub(lambda found: f"{found[1]}{float(found[2]) * WIDENING:g}{found[3]}", line,
                                     count=1)
            path.write_text("".join(lines))
            return lines[index].strip()
    raise AssertionError(f"no sized device in subcircuit {subcircuit} of {path}")


@pytest.fixture(scope="module")
def clean(sg13g2_build, tmp_path_factory):
    """One run of the stage on three cells of the build; the KLayout LVS stage of CI runs every cell."""
    runs = tmp_path_factory.mktemp("lvs_clean")
    print(f"running the deck on {', '.join(CELLS)} of {sg13g2_build}")
    return run_stage(KIT, sg13g2_build, *CELLS, "--runs", runs), runs


@pytest.fixture(scope="module")
def widened(sg13g2_build, tmp_path_factory):
    """One run of the stage on diff_pair and amp, with the first device of diff_pair widened in both netlists."""
    root = tmp_path_factory.mktemp("lvs_widened")
    build = copy_build(sg13g2_build, root / "build")
    for cell in ("diff_pair", "amp"):
        changed = widen_first_device(netlist_of(build, cell), "diff_pair")
        print(f"netlist of {cell} now has: {changed}")
    return run_stage(KIT, build, "diff_pair", "amp", "--runs", root / "runs"), root / "runs"


def test_clean_cells_match(clean):
    result, _runs = clean
    for cell in CELLS:
        assert line_of(result.stdout, cell).startswith(f"lvs {cell}: MATCH "), result.stdout
    assert result.returncode == 0


@pytest.mark.parametrize("cell", ["diff_pair", "amp"])
def test_width_change_is_a_mismatch(widened, cell):
    result, _runs = widened
    print(f"expecting a mismatch on {cell}")
    assert line_of(result.stdout, cell).startswith(f"lvs {cell}: FAIL mismatch: "), result.stdout
    assert result.returncode == 1
    assert result.stdout.strip().splitlines()[-1].endswith("fail: diff_pair amp")


@pytest.mark.parametrize("view", ["layout", "netlist"])
def test_missing_file_fails(sg13g2_build, tmp_path, view):
    build = copy_build(sg13g2_build, tmp_path / "build")
    path = build / "gds" / "current_mirror.gds" if view == "layout" else netlist_of(build, "current_mirror")
    path.unlink()
    print(f"removed the {view} {path}")
    assert "current_mirror" in lvs.find_cells(build)
    result = run_stage(KIT, build, "current_mirror", "--runs", tmp_path / "runs")
    assert line_of(result.stdout, "current_mirror").startswith(f"lvs current_mirror: FAIL {view} "), result.stdout
    assert "is missing" in result.stdout
    assert result.returncode == 1


def test_netlist_of_subcircuit_calls_fails(sg13g2_build, tmp_path):
    build = copy_build(sg13g2_build, tmp_path / "build")
    netlist = netlist_of(build, "current_mirror")
    netlist.write_text(re.sub(r"(?m)^[MC](\S+ )", r"X\1", netlist.read_text()))
    print(f"{netlist} now calls its transistors as subcircuits")
    result = run_stage(KIT, build, "current_mirror", "--runs", tmp_path / "runs")
    assert "FAIL the deck read no circuit current_mirror from the netlist" in line_of(result.stdout, "current_mirror")
    assert result.returncode == 1


def test_missing_deck_fails(sg13g2_build, tmp_path):
    result = run_stage(KIT, sg13g2_build, "current_mirror", "--runs", tmp_path / "runs", "--deck", tmp_path / "absent")
    assert "FAIL deck not found" in line_of(result.stdout, "current_mirror")
    assert result.returncode == 1


def test_crashing_deck_fails(sg13g2_build, tmp_path):
    deck = tmp_path / "deck"
    shutil.copytree(lvs.DECK, deck)
    rules = deck / "sg13g2.lvs"
    rules.write_text("# Deliberate test bug: this copy of the deck stops at once.\n"
                     "raise 'deliberate test bug'\n" + rules.read_text())
    print(f"running a copy of the deck that raises at once: {rules}")
    result = run_stage(KIT, sg13g2_build, "current_mirror", "--runs", tmp_path / "runs", "--deck", deck)
    assert "FAIL deck exited with code" in line_of(result.stdout, "current_mirror")
    assert result.returncode == 1


def test_missing_klayout_fails(sg13g2_build, tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    print(f"running with PATH={empty}")
    result = run_stage(KIT, sg13g2_build, "current_mirror", "--runs", tmp_path / "runs",
                       env={**os.environ, "PATH": str(empty)})
    assert "FAIL klayout is not on PATH" in line_of(result.stdout, "current_mirror")
    assert result.returncode == 1


def test_time_out_fails(sg13g2_build, tmp_path):
    print("running the deck with a time limit of 1 s")
    result = lvs.check_cell("current_mirror", sg13g2_build, tmp_path / "runs", time_limit=1)
    print(result.line())
    assert not result.passed and "timed out" in result.found


def test_unknown_kit_refused(sg13g2_build, tmp_path):
    result = run_stage("nokit", sg13g2_build, "--runs", tmp_path / "runs")
    assert result.returncode == 2
    assert result.stderr.strip() == "roic.lvs: error: unknown kit 'nokit': this stage runs the ihp-sg13g2 deck only"
    assert not (tmp_path / "runs").exists()


def cut_report(run):
    report = run / "current_mirror.lvsdb"
    text = report.read_text()
    report.write_text(text[:len(text) // 2])


def drop_comparison(run):
    report = run / "current_mirror.lvsdb"
    text = report.read_text()
    report.write_text(text[:text.index("\nZ(")])


def drop_verdict(run):
    log = run / "current_mirror.log"
    log.write_text("".join(line for line in log.read_text().splitlines(keepends=True) if "Netlists" not in line))


DAMAGES = [
    ("report missing", lambda run: (run / "current_mirror.lvsdb").unlink(), "current_mirror.lvsdb is missing"),
    ("report cut in half", cut_report, "cannot be read"),
    ("report empty", lambda run: (run / "current_mirror.lvsdb").write_text(""), "has no layout circuit"),
    ("report without comparison", drop_comparison, "holds no comparison"),
    ("log missing", lambda run: (run / "current_mirror.log").unlink(), "current_mirror.log is missing"),
    ("log without verdict", drop_verdict, "holds no single verdict"),
]


@pytest.mark.parametrize("case, damage, message", DAMAGES, ids=[case for case, _d, _m in DAMAGES])
def test_damaged_output_fails(clean, tmp_path, case, damage, message):
    _result, runs = clean
    run = tmp_path / "current_mirror"
    shutil.copytree(runs / "current_mirror", run)
    assert lvs.judge(run, "current_mirror").passed, "the intact copy must match"
    damage(run)
    result = lvs.judge(run, "current_mirror")
    print(f"{case}: {result.line()}")
    assert not result.passed and message in result.found


def test_log_and_report_must_agree(clean, widened, tmp_path):
    run = tmp_path / "diff_pair"
    shutil.copytree(widened[1] / "diff_pair", run)
    shutil.copy(clean[1] / "diff_pair" / "diff_pair.log", run / "diff_pair.log")
    print("a mismatched report beside a log that says match")
    result = lvs.judge(run, "diff_pair")
    print(result.line())
    assert not result.passed and "the deck's log says match, its report does not" in result.found
