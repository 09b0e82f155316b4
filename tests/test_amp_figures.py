"""Amplifier figures against a hand calculation"""

import csv
import math
import subprocess

import pytest

from conftest import ROOT

STUDIES = {"sky130A": "signoff/study_sky130.toml", "ihp-sg13g2": "signoff/study_sg13g2.toml"}
COLUMNS = ["row", "where", "value", "unit", "netlist"]


class FigureError(Exception):
    pass


def read_figures(path):
    """{row: [values]} from the values.csv that signoff sim leaves."""
    try:
        text = path.read_text()
    except OSError as error:
        raise FigureError(f"signoff left no values.csv: {error}") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != COLUMNS:
        raise FigureError(f"{path} does not begin with the columns {','.join(COLUMNS)}")
    figures = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(COLUMNS):
            raise FigureError(f"{path}:{number} has {len(line)} fields, not {len(COLUMNS)}")
        try:
            value = float(line[2])
        except ValueError:
            raise FigureError(f"{path}:{number} holds no number for {line[0]}: {line[2]!r}") from None
        if not math.isfinite(value):
            raise FigureError(f"{path}:{number} holds {line[2]} for {line[0]}")
        figures.setdefault(line[0], []).append(value)
    return figures


def one_figure(figures, name):
    values = figures.get(name, [])
    if len(values) != 1:
        raise FigureError(f"values.csv holds {len(values)} values of {name}, and one is needed")
    return values[0]


@pytest.mark.parametrize("kit", STUDIES)
def test_ugf_matches_gm_over_cc(builds, kit, tmp_path):
    # point signoff at the session's own build of the kit, never at a stale one under build/
    build = builds(kit).parents[1]

    # run both benches from the project's root, where signoff roots every path
    print(f"running amp_dc and amp_op at tt on the schematic with {STUDIES[kit]}")
    out = tmp_path / "signoff"
    command = ["signoff", "sim", STUDIES[kit], "amp_dc", "amp_op", "--schematic", "--corner", "tt",
               "-D", f"build={build}", "--out", str(out), "-j", "2"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}"

    # compare the unity-gain frequency with the hand value
    figures = read_figures(out / "spec" / "values.csv")
    ugf = one_figure(figures, "amp_ugf")
    gm1 = one_figure(figures, "amp_gm1")
    cc = one_figure(figures, "amp_cc")
    hand = gm1 * 1e-6 / (2 * math.pi * cc * 1e-15) / 1e6
    print(f"  ugf_mhz = {ugf:.3f}, gm1 = {gm1:.3f} uS, cc = {cc:.1f} fF, gm1/(2 pi Cc) = {hand:.3f} MHz")
    assert ugf == pytest.approx(hand, rel=0.30)


def test_read_figures_takes_each_row(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\namp_ugf,tt,1.4298,MHz,schematic\n"
                    "amp_cc,tt,950.48,fF,schematic\namp_cc,ss_hot,980.1,fF,schematic\n")
    figures = read_figures(path)
    assert figures == {"amp_ugf": [1.4298], "amp_cc": [950.48, 980.1]}
    assert one_figure(figures, "amp_ugf") == 1.4298
    with pytest.raises(FigureError):
        one_figure(figures, "amp_cc")
    with pytest.raises(FigureError):
        one_figure(figures, "amp_gm1")


@pytest.mark.parametrize("text", [
    None,
    "",
    "gain_db = 84.18\n",
    "row,where,value,unit,netlist\namp_ugf,tt,,MHz,schematic\n",
    "row,where,value,unit,netlist\namp_ugf,tt,fast,MHz,schematic\n",
    "row,where,value,unit,netlist\namp_ugf,tt,nan,MHz,schematic\n",
    "row,where,value,unit,netlist\namp_ugf,tt,1.43\n",
], ids=["missing", "empty", "no header", "no value", "word", "nan", "short line"])
def test_read_figures_refuses_a_missing_or_garbled_file(tmp_path, text):
    path = tmp_path / "values.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(FigureError):
        read_figures(path)
