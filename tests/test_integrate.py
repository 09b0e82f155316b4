"""Integrator swings against the hand model"""

import subprocess

import pytest

from conftest import ROOT
from roic.model import Row
from test_amp_figures import STUDIES, FigureError, one_figure, read_figures

SPLITS = (2, 8)
CINT_ORDER = (1, 2, 4, 8)

# cases that miss, with the figures of signoff sim on the schematic at tt
INJECTION = "the line switches leave 100 to 170 fC on SUM at the end of each integration, on C2 alone in the reference"
SLOW = "w_u of 1.1 to 1.45 MHz makes G/(C_F w_u) about 0.75, not the 0.27 of a 4 MHz amplifier"
MISSES = {
    ("ratio", "sky130A", 2): f"V_REF 0.681 V against V_SIG 0.619 V, +10.1 percent: {INJECTION}",
    ("ratio", "sky130A", 8): f"V_REF 0.698 V against V_SIG 0.503 V, +38.8 percent: {INJECTION}",
    ("ratio", "ihp-sg13g2", 2): f"V_REF 0.641 V against V_SIG 0.595 V, +7.7 percent: {INJECTION}",
    ("ratio", "ihp-sg13g2", 8): f"V_REF 0.748 V against V_SIG 0.577 V, +29.7 percent: {INJECTION}",
    ("hand", "sky130A", 2): f"515 mV against 574 mV, -10.2 percent: {INJECTION}",
    ("hand", "sky130A", 8): f"231 mV against 450 mV, -48.8 percent: {INJECTION}",
    ("hand", "ihp-sg13g2", 2): f"481 mV against 536 mV, -10.2 percent: {INJECTION}",
    ("hand", "ihp-sg13g2", 8): f"219 mV against 518 mV, -57.6 percent: {INJECTION}",
    ("plain", "sky130A", 2): f"515 mV against 1056 mV, -51.2 percent: {SLOW}",
    ("plain", "sky130A", 8): f"231 mV against 1056 mV, -78.2 percent: {SLOW}, and {INJECTION}",
    ("plain", "ihp-sg13g2", 2): f"481 mV against 1023 mV, -53.0 percent: {SLOW}",
    ("plain", "ihp-sg13g2", 8): f"219 mV against 1023 mV, -78.6 percent: {SLOW}, and {INJECTION}",
}


def cases(check):
    """Every kit and N of one check, each case in MISSES marked as a strict miss."""
    params = []
    for kit in STUDIES:
        for split in SPLITS:
            reason = MISSES.get((check, kit, split))
            marks = [pytest.mark.xfail(strict=True, reason=reason)] if reason else []
            params.append(pytest.param(kit, split, marks=marks, id=f"{kit}-n{split}"))
    return params


def integrating_capacitor(figures, split):
    """C1 + C2 of cint_nN in farads; values.csv holds one value when all four cells are equal."""
    values = figures.get("cint_sum", [])
    if len(values) == 1:
        return values[0] * 1e-12
    if len(values) == len(CINT_ORDER):
        return values[CINT_ORDER.index(split)] * 1e-12
    raise FigureError(f"values.csv holds {len(values)} values of cint_sum, and 1 or {len(CINT_ORDER)} are needed")


def hand_row(figures, split):
    """The unequal row of the bench in the hand model, with w_u, switch resistance and C_INT from the same run."""
    lag = one_figure(figures, f"integrate_unequal_lag_n{split}") * 1e-3
    slope = one_figure(figures, f"integrate_unequal_slope_n{split}") * 1e6
    if lag >= 0 or slope <= 0:
        raise FigureError(f"no w_u from a lag of {lag} V and a slope of {slope} V/s at N = {split}")
    return Row(split, 145e3, 150e3, switch=one_figure(figures, f"integrate_unequal_ron_n{split}"),
               unity_gain=-slope / lag, c_int=integrating_capacitor(figures, split))


@pytest.fixture(scope="module")
def runs(builds, tmp_path_factory):
    made = {}

    def run(kit):
        if kit not in made:
            build = builds(kit).parents[1]
            out = tmp_path_factory.mktemp(f"integrate-{kit}") / "signoff"
            print(f"running integrate and cint_ratio at tt on the schematic with {STUDIES[kit]}")
            command = ["signoff", "sim", STUDIES[kit], "integrate", "cint_ratio", "--schematic", "--corner", "tt",
                       "-D", f"build={build}", "--out", str(out), "-j", "2"]
            result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
            assert result.returncode == 0, f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}"
            made[kit] = read_figures(out / "spec" / "values.csv")
        return made[kit]

    return run


@pytest.mark.parametrize("kit, split", cases("ratio"))
def test_equal_currents_give_equal_swings(runs, kit, split):
    figures = runs(kit)
    reference = one_figure(figures, f"integrate_equal_ref_n{split}")
    signal = one_figure(figures, f"integrate_equal_sig_n{split}")
    print(f"  N = {split}: V_REF - V_COM = {reference:.4f} V, V_SIG - V_COM = {signal:.4f} V")
    assert reference == pytest.approx(signal, rel=0.01)


@pytest.mark.parametrize("kit, split", cases("hand"))
def test_difference_matches_the_corrected_hand_value(runs, kit, split):
    figures = runs(kit)
    row = hand_row(figures, split)
    reference, signal = row.swings()
    measured = one_figure(figures, f"integrate_unequal_diff_n{split}") * 1e-3
    print(f"  N = {split}: V_SIG - V_REF = {measured * 1e3:.1f} mV, hand value {(signal - reference) * 1e3:.1f} mV")
    assert measured == pytest.approx(signal - reference, rel=0.03)


@pytest.mark.parametrize("kit, split", cases("plain"))
def test_difference_near_plain_equation_two(runs, kit, split):
    figures = runs(kit)
    reference, signal = hand_row(figures, split).plain()
    measured = one_figure(figures, f"integrate_unequal_diff_n{split}") * 1e-3
    print(f"  N = {split}: V_SIG - V_REF = {measured * 1e3:.1f} mV, equation (2) {(signal - reference) * 1e3:.1f} mV")
    assert measured == pytest.approx(signal - reference, rel=0.25)


def test_integrating_capacitor_by_split():
    assert integrating_capacitor({"cint_sum": [2.87]}, 8) == pytest.approx(2.87e-12)
    figures = {"cint_sum": [3.01, 2.99, 3.02, 2.98]}
    assert integrating_capacitor(figures, 2) == pytest.approx(2.99e-12)
    assert integrating_capacitor(figures, 8) == pytest.approx(2.98e-12)


@pytest.mark.parametrize("values", [[], [3.0, 2.9], [3.0, 2.9, 3.1]], ids=["none", "two", "three"])
def test_integrating_capacitor_refuses_a_short_list(values):
    with pytest.raises(FigureError):
        integrating_capacitor({"cint_sum": values}, 2)


@pytest.mark.parametrize("lag, slope", [(0.0, 0.07), (8.2, 0.07), (-8.2, 0.0), (-8.2, -0.07)],
                         ids=["no lag", "lead", "no slope", "falling"])
def test_hand_row_refuses_a_lag_or_slope_of_the_wrong_sign(lag, slope):
    figures = {"integrate_unequal_lag_n2": [lag], "integrate_unequal_slope_n2": [slope],
               "integrate_unequal_ron_n2": [150.0], "cint_sum": [2.87]}
    with pytest.raises(FigureError):
        hand_row(figures, 2)


def test_hand_row_of_a_known_run():
    # 0.07435 V/us over 8.162 mV is 9.1092e6 rad/s. I_INT = 1.65/150.15k - 1.65/145.15k = -0.378537 uA, so
    # equation (2) gives 1.054127 V on 2.8728 pF; G = 20.2094 uS and C_INT w_u = 26.169 uS give terms of
    # 0.77226 and 0.009553, and 1.054127/1.781813 = 0.59160 V.
    figures = {"integrate_unequal_lag_n2": [-8.162], "integrate_unequal_slope_n2": [0.074349506828],
               "integrate_unequal_ron_n2": [150.115], "cint_sum": [2.8728]}
    row = hand_row(figures, 2)
    assert row.unity_gain == pytest.approx(9.1092e6, rel=1e-4)
    reference, signal = row.swings()
    assert reference == pytest.approx(0, abs=1e-12)
    assert signal == pytest.approx(0.5916, abs=5e-4)
