"""Hand model of the dual-integration column"""

import math
from dataclasses import dataclass


class ModelError(ValueError):
    pass


def miller_trim(split, conductance, line, t_int):
    """Factor k by which the C2 Miller sections are made smaller than the plain C1:C2 ratio.

    As each ramp starts the summing node falls behind by the ramp lag v_x, and the charge C_S v_x of
    everything on it goes to the feedback capacitor, C2 in the reference integration and C1 + C2 in the signal
    integration; k = (G + N C_S/T_INT)/(G + C_S/T_INT) equalises the two gains. conductance in S, line (C_S,
    the line and the rest of the node) in F, t_int in s."""
    if split < 1 or conductance <= 0 or line < 0 or t_int <= 0:
        raise ValueError(f"no Miller trim for N = {split}, G = {conductance}, C_line = {line}, T_INT = {t_int}")
    return (conductance + split * line / t_int) / (conductance + line / t_int)


def miller_ratio(split, conductance, line, t_int):
    """CM1/CM2 of the split Miller capacitor, N k - 1.

    The reference integration has C2 and CM2, the signal integration N C2 and CM1 + CM2, so C_F w_u of the
    reference integration is k times that of the signal integration when (CM1 + CM2)/CM2 = N k."""
    return split * miller_trim(split, conductance, line, t_int) - 1


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
        raise ModelError(f"{name} must be a number, not {value!r}")
    return float(value)


def _positive(name, value, infinite=False):
    value = _number(name, value)
    if value <= 0 or (math.isinf(value) and not infinite):
        raise ModelError(f"{name} must be positive and finite, not {value!r}")
    return value


def _at_least_zero(name, value):
    value = _number(name, value)
    if value < 0 or math.isinf(value):
        raise ModelError(f"{name} must be zero or more and finite, not {value!r}")
    return value


def _finite(name, value):
    value = _number(name, value)
    if math.isinf(value):
        raise ModelError(f"{name} must be finite, not {value!r}")
    return value


def check_split(split):
    """N itself, or a ModelError unless it is 1, 2, 4, 8 or a higher power of two."""
    if isinstance(split, bool) or not isinstance(split, int) or split < 1 or split & (split - 1):
        raise ModelError(f"N must be 1, 2, 4, 8 or a higher power of two, not {split!r}")
    return split


def split_ratio(c1, c2):
    """N = 1 + C1/C2, equation (8)."""
    c1 = _at_least_zero("C1", c1)
    c2 = _positive("C2", c2)
    return 1 + c1 / c2


def integration_current(vdet, vcom, vdac, r_b, r_s, r_c, switch=0.0):
    """I_INT into the summing node, equation (1), each bolometer in series with its line switch. Ohms, volts, amperes."""
    vdet, vcom, vdac = (_finite(name, value) for name, value in (("V_DD", vdet), ("V_COM", vcom), ("V_DAC", vdac)))
    r_b, r_s, r_c = (_positive(name, value) for name, value in (("R_B", r_b), ("R_S", r_s), ("R_C", r_c)))
    switch = _at_least_zero("switch on-resistance", switch)
    return (vdet - vcom) / (r_b + switch) - vcom / (r_s + switch) + (vdac - vcom) / (r_c + switch)


def output_swing(current, t_int, c_int):
    """V_OUT - V_COM = -I_INT T_INT/C_INT, equation (2)."""
    current = _finite("I_INT", current)
    return -current * _positive("T_INT", t_int) / _positive("C_INT", c_int)


def ramp_lag(conductance, feedback, unity_gain):
    """Fraction G/(C_F w_u) of the current that the lag of the summing node sends back into the bolometers."""
    conductance = _at_least_zero("G", conductance)
    return conductance / (_positive("C_F", feedback) * _positive("w_u", unity_gain, infinite=True))


def line_charge(line, duration, feedback, unity_gain):
    """Fraction C_line/(T C_F w_u) of the charge that leaves with a line still holding the ramp lag."""
    line = _at_least_zero("C_line", line)
    return line / (_positive("T", duration) * _positive("C_F", feedback)
                   * _positive("w_u", unity_gain, infinite=True))


def corrected_swing(current, duration, feedback, conductance=0.0, unity_gain=math.inf, line=0.0):
    """V_OUT - V_COM of one integration on a single-pole amplifier.

    The lag v_x = -S/w_u of a ramp of slope S draws G v_x from the bolometers for the whole ramp and leaves
    C_line v_x on the line that departs, so the swing is equation (2) divided by 1 + G/(C_F w_u) +
    C_line/(T C_F w_u). The terms are not expanded further, because G/(C_F w_u) is not small on a slow
    amplifier."""
    plain = output_swing(current, duration, feedback)
    lost = ramp_lag(conductance, feedback, unity_gain) + line_charge(line, duration, feedback, unity_gain)
    return plain / (1 + lost)


# Largest tracking time constant of a hold capacitor at any corner. The lag costs (N - 1) tau/T_INT of gain
# balance, 0.075 percent at N = 2 and 0.53 percent at N = 8 for 6 ns and T_INT = 8 us.
HOLD_TAU_LIMIT = 6e-9


def hold_tau(r_top, r_bottom, c_hold):
    """Time constant (R_top + R_bottom) C_hold with which a hold capacitor tracks the output. Ohms, farads."""
    return (_positive("R_top", r_top) + _positive("R_bottom", r_bottom)) * _positive("C_hold", c_hold)


def tracking_mismatch(split, tau, t_int):
    """Gain mismatch (N - 1) tau/T_INT of the held values.

    Each held value lags its ramp by the slope times tau, and the reference ramp is N times steeper."""
    check_split(split)
    return (split - 1) * _at_least_zero("tau", tau) / _positive("T_INT", t_int)


def worst_hold_tau(corners):
    """(corner, tau) of the slowest corner.

    corners maps a corner to (R_on, C_hold): the largest on-resistance of one sampling switch over the output
    range and the hold capacitance. Both switches are taken at that R_on, so tau is an upper bound."""
    if not corners:
        raise ModelError("no corner to take the hold time constant from")
    taus = {}
    for corner, figures in corners.items():
        if not isinstance(figures, (tuple, list)) or len(figures) != 2:
            raise ModelError(f"{corner}: R_on and C_hold needed, not {figures!r}")
        resistance, capacitance = figures
        taus[corner] = hold_tau(resistance, resistance, capacitance)
    corner = max(taus, key=taus.get)
    return corner, taus[corner]


def hold_tau_problems(corners, limit=HOLD_TAU_LIMIT):
    """The slowest corner, if its tracking time constant is over limit; otherwise an empty list."""
    corner, tau = worst_hold_tau(corners)
    if tau > _positive("limit", limit):
        return [f"{corner}: tau {tau * 1e9:.3f} ns, over {limit * 1e9:g} ns"]
    return []


@dataclass(frozen=True)
class Row:
    """The bolometers, controls and integrator of one row. Ohms, volts, seconds, farads and rad/s."""

    split: int
    r_s: float
    r_cds: float
    r_b: float = 150e3
    r_c: float = 150e3
    vdet: float = 3.3
    vcom: float = 1.65
    vdac: float = 1.65
    t_int: float = 8e-6
    c_int: float = 3e-12
    line: float = 2e-12
    switch: float = 0.0
    unity_gain: float = math.inf
    miller: float | None = None

    def __post_init__(self):
        check_split(self.split)
        _at_least_zero("C_line", self.line)
        _positive("T_INT", self.t_int)
        _positive("C_INT", self.c_int)
        _positive("w_u", self.unity_gain, infinite=True)
        if self.miller is not None:
            _at_least_zero("CM1/CM2", self.miller)
        integration_current(self.vdet, self.vcom, self.vdac, self.r_b, self.r_s, self.r_c, self.switch)
        integration_current(self.vdet, self.vcom, self.vdac, self.r_b, self.r_cds, self.r_c, self.switch)

    def conductance(self, r_line):
        return sum(1 / (resistance + self.switch) for resistance in (self.r_b, self.r_c, r_line))

    def sections(self):
        """CM1/CM2, by default N k - 1 with k from miller_trim at this row's conductance and line."""
        if self.miller is not None:
            return self.miller
        if self.split == 1:
            return 0.0
        return miller_ratio(self.split, self.conductance(self.r_s), self.line, self.t_int)

    def currents(self):
        """I_INT of the reference and the signal integration, equation (1)."""
        reference = integration_current(self.vdet, self.vcom, self.vdac, self.r_b, self.r_cds, self.r_c, self.switch)
        signal = integration_current(self.vdet, self.vcom, self.vdac, self.r_b, self.r_s, self.r_c, self.switch)
        return reference, signal

    def plain(self):
        """V_REF and V_SIG against V_COM from equations (1) and (2) alone, with no switch resistance."""
        reference = integration_current(self.vdet, self.vcom, self.vdac, self.r_b, self.r_cds, self.r_c)
        signal = integration_current(self.vdet, self.vcom, self.vdac, self.r_b, self.r_s, self.r_c)
        return output_swing(reference, self.t_int, self.c_int), output_swing(signal, self.t_int, self.c_int)

    def swings(self):
        """V_REF and V_SIG against V_COM with the switch, ramp-lag and line-charge terms.

        The reference integration runs for T_INT/N on C2 = C_INT/N with only the C2 Miller section, so its
        w_u is (1 + CM1/CM2) times that of the signal integration, which sees the whole Miller capacitor."""
        reference, signal = self.currents()
        feedback = self.c_int / self.split
        faster = self.unity_gain * (1 + self.sections())
        v_ref = corrected_swing(reference, self.t_int / self.split, feedback, self.conductance(self.r_cds),
                                faster, self.line)
        v_sig = corrected_swing(signal, self.t_int, self.c_int, self.conductance(self.r_s), self.unity_gain,
                                self.line)
        return v_ref, v_sig
