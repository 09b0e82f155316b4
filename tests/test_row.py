"""Row bench readings against equation (2) and the ideal sample"""

import subprocess

import pytest

from conftest import ROOT
from roic.model import Row
from test_amp_figures import STUDIES, FigureError, one_figure, read_figures

VCOM = 1.65
HIGH_KOHM, LOW_KOHM = 140.0, 160.0

# share of plain equation (2) that a correct row keeps at tt, 0.51 (SKY130) and 0.46 (SG13G2) after extraction
LEAST, MOST = 0.4, 0.8

# the held and the ideal reading of the zero-current difference may differ by the top-plate charge mismatch
HELD_TOLERANCE_MV = 1.0


def plain_swing(kohm):
    """V_OUT - V_COM of equation (2) with R_S = R_CDS = kohm at N = 2; both integrations are equal."""
    reference, signal = Row(2, kohm * 1e3, kohm * 1e3).plain()
    if abs(reference - signal) > 1e-12:
        raise FigureError(f"equal bolometers of {kohm} kOhm give unequal swings {reference} and {signal}")
    return reference


def check_share(measured, kohm):
    """The swing's share of plain equation (2), or a FigureError outside LEAST to MOST."""
    share = measured / plain_swing(kohm)
    if not LEAST <= share <= MOST:
        raise FigureError(f"a swing of {measured:.3f} V at {kohm} kOhm is {share:.2f} of equation (2), "
                          f"outside {LEAST} to {MOST}")
    return share


def check_held(held_mv, ideal_mv):
    """The difference of the held and the ideal zero-current readings, or a FigureError past the tolerance."""
    if abs(held_mv - ideal_mv) > HELD_TOLERANCE_MV:
        raise FigureError(f"held {held_mv:.2f} mV and ideal {ideal_mv:.2f} mV differ by more than "
                          f"{HELD_TOLERANCE_MV} mV")
    return held_mv - ideal_mv


@pytest.fixture(scope="module")
def runs(builds, tmp_path_factory):
    made = {}

    def run(kit):
        if kit not in made:
            build = builds(kit).parents[1]
            out = tmp_path_factory.mktemp(f"row-{kit}") / "signoff"
            print(f"running row at tt on the schematic with {STUDIES[kit]}")
            command = ["signoff", "sim", STUDIES[kit], "row", "--schematic", "--corner", "tt",
                       "-D", f"build={build}", "--out", str(out), "-j", "1"]
            result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
            assert result.returncode == 0, f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}"
            made[kit] = read_figures(out / "spec" / "values.csv")
        return made[kit]

    return run


@pytest.mark.parametrize("kit", STUDIES)
def test_range_ends_are_a_share_of_equation_two(runs, kit):
    figures = runs(kit)
    high = one_figure(figures, "row_end_high") - VCOM
    low = one_figure(figures, "row_end_low") - VCOM
    print(f"  {kit}: swing {high:+.3f} V at {HIGH_KOHM:g} kOhm, {check_share(high, HIGH_KOHM):.3f} of equation (2)")
    print(f"  {kit}: swing {low:+.3f} V at {LOW_KOHM:g} kOhm, {check_share(low, LOW_KOHM):.3f} of equation (2)")


@pytest.mark.parametrize("kit", STUDIES)
def test_held_difference_matches_the_ideal_sample(runs, kit):
    figures = runs(kit)
    held = one_figure(figures, "row_offset_schematic")
    ideal = one_figure(figures, "row_ideal_offset")
    print(f"  {kit}: held {held:.2f} mV, ideal sample {ideal:.2f} mV")
    check_held(held, ideal)


def test_equation_two_at_the_range_ends():
    # 1.65/140k - 1.65/150k = 0.785714 uA out of SUM, times 8 us over 3 pF
    assert plain_swing(HIGH_KOHM) == pytest.approx(2.095238, rel=1e-5)
    assert plain_swing(LOW_KOHM) == pytest.approx(-1.833333, rel=1e-5)


@pytest.mark.parametrize("measured, kohm", [(0.83, HIGH_KOHM), (1.69, HIGH_KOHM), (-0.72, LOW_KOHM),
                                            (-1.48, LOW_KOHM), (-1.1, HIGH_KOHM), (1.0, LOW_KOHM)],
                         ids=["high under", "high over", "low under", "low over", "high sign", "low sign"])
def test_share_just_past_each_bound_fails(measured, kohm):
    with pytest.raises(FigureError):
        check_share(measured, kohm)


@pytest.mark.parametrize("measured, kohm", [(0.85, HIGH_KOHM), (1.67, HIGH_KOHM), (-0.74, LOW_KOHM),
                                            (-1.46, LOW_KOHM)], ids=["high least", "high most", "low least", "low most"])
def test_share_just_inside_each_bound_passes(measured, kohm):
    assert LEAST <= check_share(measured, kohm) <= MOST


@pytest.mark.parametrize("held, ideal", [(-3.0, -1.95), (-1.95, -3.0)], ids=["held lower", "ideal lower"])
def test_held_just_past_the_tolerance_fails_in_both_orders(held, ideal):
    with pytest.raises(FigureError):
        check_held(held, ideal)


def test_held_within_the_tolerance_passes():
    assert check_held(-3.0, -2.05) == pytest.approx(-0.95)


def test_a_missing_figure_fails():
    with pytest.raises(FigureError):
        one_figure({"row_end_high": [2.7]}, "row_end_low")
