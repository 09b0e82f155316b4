"""Hand model against hand numbers"""

import math

import pytest

from roic.model import (ModelError, Row, check_split, corrected_swing, integration_current, line_charge,
                        miller_ratio, miller_trim, output_swing, ramp_lag, split_ratio)

# Table I operating point
VDET, VCOM = 3.3, 1.65
T_INT, C_INT, LINE = 8e-6, 3e-12, 2e-12
FOUR_MHZ = 2 * math.pi * 4e6


def test_current_of_table_one():
    # 1.65 V/150 kOhm = 11.0000 uA in, 1.65 V/145 kOhm = 11.3793 uA out, nothing from the DAC at VCOM
    print("I_INT at R_S = 145 kOhm and at 150 kOhm")
    assert integration_current(VDET, VCOM, VCOM, 150e3, 145e3, 150e3) == pytest.approx(-0.379310e-6, rel=1e-5)
    assert integration_current(VDET, VCOM, VCOM, 150e3, 150e3, 150e3) == pytest.approx(0, abs=1e-18)

    # 0.1 V more on the DAC side adds 0.1 V/150 kOhm
    assert integration_current(VDET, VCOM, 1.75, 150e3, 150e3, 150e3) == pytest.approx(0.666667e-6, rel=1e-5)


def test_switch_resistance_adds_to_each_line():
    # 1 kOhm in every line: 1.65/151k - 1.65/146k = 10.9272 - 11.3014 uA
    current = integration_current(VDET, VCOM, VCOM, 150e3, 145e3, 150e3, switch=1e3)
    assert current == pytest.approx(10.92715e-6 - 11.30137e-6, rel=1e-4)


def test_swing_of_table_one():
    # 0.37931 uA for 8 us on 3 pF
    print("V_OUT - V_COM for 0.37931 uA over 8 us on 3 pF")
    assert output_swing(-0.37931e-6, T_INT, C_INT) == pytest.approx(1.011493, rel=1e-5)
    assert output_swing(0.37931e-6, T_INT, C_INT) == pytest.approx(-1.011493, rel=1e-5)

    # the reference integration has the same gain at every N
    for split in (1, 2, 4, 8):
        assert output_swing(-0.37931e-6, T_INT / split, C_INT / split) == pytest.approx(1.011493, rel=1e-5)


@pytest.mark.parametrize("c1, c2, split", [(0, 3e-12, 1), (1.5e-12, 1.5e-12, 2), (2.25e-12, 0.75e-12, 4),
                                           (2.625e-12, 0.375e-12, 8)])
def test_split_ratio_of_table_one(c1, c2, split):
    assert split_ratio(c1, c2) == pytest.approx(split)


def test_terms_of_a_four_megahertz_amplifier():
    # 20 uS/(3 pF x 25.13e6 rad/s) = 0.26526, 2 pF/(8 us x 3 pF x 25.13e6 rad/s) = 0.0033157
    print("ramp lag and line charge of a 4 MHz amplifier on C_INT")
    assert ramp_lag(20e-6, C_INT, FOUR_MHZ) == pytest.approx(0.265258, rel=1e-5)
    assert line_charge(LINE, T_INT, C_INT, FOUR_MHZ) == pytest.approx(0.0033157, rel=1e-4)

    # 1.011493 V/(1 + 0.265258 + 0.0033157) = 0.797347 V
    swing = corrected_swing(-0.37931e-6, T_INT, C_INT, 20e-6, FOUR_MHZ, LINE)
    assert swing == pytest.approx(0.797347, rel=1e-5)

    # an ideal amplifier leaves equation (2) alone
    assert corrected_swing(-0.37931e-6, T_INT, C_INT, 20e-6, math.inf, LINE) == pytest.approx(1.011493, rel=1e-5)


@pytest.mark.parametrize("split,ratio", [(2, 1.0246914), (4, 3.1481481), (8, 7.6913580)])
def test_miller_ratio_is_n_k_less_one(split, ratio):
    value = miller_ratio(split, 20e-6, 2e-12, 8e-6)
    print(f"N = {split}: CM1/CM2 = {value:.7f}, by hand {ratio}")
    assert value == pytest.approx(ratio, abs=1e-7)
    assert miller_ratio(split, 20e-6, 0.0, 8e-6) == pytest.approx(split - 1)


def test_miller_trim_of_the_design_review():
    assert miller_trim(2, 20e-6, LINE, T_INT) == pytest.approx(1.0123, abs=5e-5)
    assert miller_trim(8, 20e-6, LINE, T_INT) == pytest.approx(1.0864, abs=5e-5)


def test_row_with_equal_bolometers_has_equal_swings():
    # R_S = R_CDS, ideal amplifier: both swings 1.011493 V
    print("row at R_S = R_CDS = 145 kOhm")
    for split in (1, 2, 4, 8):
        v_ref, v_sig = Row(split, 145e3, 145e3).swings()
        assert v_ref == pytest.approx(1.011493, rel=1e-5)
        assert v_sig == pytest.approx(1.011493, rel=1e-5)


@pytest.mark.parametrize("split", [2, 8])
def test_row_trim_that_equalises_the_gains(split):
    # with CM1/CM2 = N k - 1 the reference w_u is N k times the signal one, which cancels the line charge
    row = Row(split, 145e3, 145e3, unity_gain=FOUR_MHZ)
    trim = miller_trim(split, row.conductance(145e3), LINE, T_INT)
    v_ref, v_sig = Row(split, 145e3, 145e3, unity_gain=FOUR_MHZ, miller=split * trim - 1).swings()
    assert v_ref == pytest.approx(v_sig, rel=1e-9)

    # with the plain C1:C2 ratio the reference loses more, 0.9974 at N = 2 and 0.9821 at N = 8 as in the
    # single-pole simulation of the design review
    v_ref, v_sig = Row(split, 145e3, 145e3, unity_gain=FOUR_MHZ, miller=split - 1).swings()
    assert v_ref / v_sig == pytest.approx({2: 0.9974, 8: 0.9821}[split], abs=5e-5)
    assert v_ref < v_sig


def test_row_difference_with_unequal_bolometers():
    # R_CDS = R_B = R_C: no reference current, so V_SIG - V_REF is the signal swing alone. G is
    # 2/150k + 1/145k = 20.2299 uS, so 1.011493 V/(1 + 0.268309 + 0.0033157) = 0.795436 V.
    row = Row(2, 145e3, 150e3, unity_gain=FOUR_MHZ)
    v_ref, v_sig = row.swings()
    assert v_ref == pytest.approx(0, abs=1e-12)
    assert v_sig == pytest.approx(0.795436, rel=1e-5)
    assert row.plain() == pytest.approx((0, 1.011493), rel=1e-5)


def test_row_swapped_bolometers_swap_the_sign():
    v_ref, v_sig = Row(2, 150e3, 145e3).swings()
    assert v_sig == pytest.approx(0, abs=1e-12)
    assert v_ref == pytest.approx(1.011493, rel=1e-5)


# limits
@pytest.mark.parametrize("split", [1, 2, 4, 8, 16])
def test_split_just_inside(split):
    assert check_split(split) == split


@pytest.mark.parametrize("split", [0, 3, 6, 7, 9, -2, 2.0, "2", None, True])
def test_split_just_past_or_garbled(split):
    with pytest.raises(ModelError):
        check_split(split)
    with pytest.raises(ModelError):
        Row(split, 145e3, 150e3)


def test_resistance_just_above_zero_is_taken():
    assert integration_current(VDET, VCOM, VCOM, 1e-9, 145e3, 150e3) > 1e6
    assert integration_current(VDET, VCOM, VCOM, 150e3, 145e3, 150e3, switch=0.0) < 0


@pytest.mark.parametrize("name", ["r_b", "r_s", "r_c"])
@pytest.mark.parametrize("value", [0.0, -1e-9, -150e3, math.inf, math.nan, "150k", None])
def test_resistance_zero_negative_or_garbled(name, value):
    values = {"r_b": 150e3, "r_s": 145e3, "r_c": 150e3, name: value}
    with pytest.raises(ModelError):
        integration_current(VDET, VCOM, VCOM, **values)


@pytest.mark.parametrize("value", [-1e-9, math.inf, "1k"])
def test_switch_resistance_negative_or_garbled(value):
    with pytest.raises(ModelError):
        integration_current(VDET, VCOM, VCOM, 150e3, 145e3, 150e3, switch=value)
    with pytest.raises(ModelError):
        Row(2, 145e3, 150e3, switch=value)


def test_r_cds_is_checked_too():
    with pytest.raises(ModelError):
        Row(2, 145e3, 0.0)


@pytest.mark.parametrize("c1, c2", [(0.0, 0.0), (1.5e-12, -1e-18), (-1e-18, 1.5e-12), ("1.5p", 1.5e-12)])
def test_split_ratio_refuses(c1, c2):
    with pytest.raises(ModelError):
        split_ratio(c1, c2)


def test_split_ratio_just_inside():
    assert split_ratio(0.0, 1e-18) == 1


@pytest.mark.parametrize("call", [
    lambda: output_swing(1e-6, 0.0, C_INT),
    lambda: output_swing(1e-6, T_INT, 0.0),
    lambda: output_swing(math.nan, T_INT, C_INT),
    lambda: ramp_lag(-1e-9, C_INT, FOUR_MHZ),
    lambda: ramp_lag(20e-6, C_INT, 0.0),
    lambda: line_charge(-1e-18, T_INT, C_INT, FOUR_MHZ),
    lambda: line_charge(LINE, -T_INT, C_INT, FOUR_MHZ),
    lambda: Row(2, 145e3, 150e3, unity_gain=-FOUR_MHZ),
    lambda: Row(2, 145e3, 150e3, line=-1e-18),
    lambda: Row(2, 145e3, 150e3, miller=-0.1),
    lambda: Row(2, 145e3, 150e3, vdet="3.3"),
], ids=["no time", "no capacitance", "nan current", "negative G", "no w_u", "negative line", "negative time",
        "negative w_u", "negative line of a row", "negative Miller ratio", "text supply"])
def test_terms_refuse(call):
    with pytest.raises(ModelError):
        call()
