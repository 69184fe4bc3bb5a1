"""Closed-form rectifier model

Equations follow "Design of very low voltage CMOS rectifier circuits"
(Cardoso, Schneider, Galup-Montoro), sections III and IV.
"""
import math

import numpy as np
from scipy.special import i0e, i1e


def saturation_current(width, length, i_o, v_to, n_phi_t):
    """I_S = (W/L) I_o exp(-V_TO / n phi_t), eq. (15)."""
    return (width / length) * i_o * math.exp(-v_to / n_phi_t)


def diode_output(v_p, i_l, i_s, n_phi_t):
    """V_L = V_P - n phi_t ln[sqrt(2 pi V_P / n phi_t) (1 + I_L / I_S)], eq. (8)."""
    _check(v_p, i_s, n_phi_t)
    return v_p - n_phi_t * math.log(math.sqrt(2 * math.pi * v_p / n_phi_t) * (1 + i_l / i_s))


def diode_output_bessel(v_p, i_l, i_s, n_phi_t):
    """V_L from I_L = I_S [B0(V_P / n phi_t) exp(-V_L / n phi_t) - 1], eq. (3) without the
    asymptotic form (6); i0e keeps B0 finite at large V_P."""
    _check(v_p, i_s, n_phi_t)
    x = v_p / n_phi_t
    return n_phi_t * (math.log(i0e(x)) + x - math.log(1 + i_l / i_s))


def diode_input_power(v_p, i_l, i_s, n_phi_t):
    """Power the source delivers to one diode: V_P / 2 times the in-phase fundamental
    of its current, 2 (I_L + I_S) B1(x) / B0(x)."""
    _check(v_p, i_s, n_phi_t)
    x = v_p / n_phi_t
    return v_p * (i_l + i_s) * i1e(x) / i0e(x)


def bessel_ratio(x, y):
    """B0(x) exp(-y), kept finite at large x."""
    return i0e(x) * math.exp(x - y)


def peak_current(v_p, i_l, n_phi_t):
    """I_P ~ I_L sqrt(2 pi V_P / n phi_t), eq. (9)."""
    return i_l * math.sqrt(2 * math.pi * v_p / n_phi_t)


def conduction_angle(v_p, n_phi_t):
    """theta_C = 4 sqrt(n phi_t / V_P), eq. (10), in radians."""
    return 4 * math.sqrt(n_phi_t / v_p)


def ripple(v_p, i_l, n_phi_t, capacitance, frequency):
    """Delta V ~ (I_L T / C)(1 - theta_C / 2 pi), eq. (11)."""
    return i_l / (frequency * capacitance) * (1 - conduction_angle(v_p, n_phi_t) / (2 * math.pi))


def chain_output(stages, v_p, i_l, i_s, n_phi_t, pump_capacitance=None, frequency=None, bessel=True):
    """Dickson chain of N diodes: every diode carries I_L and adds one diode's output.
    Given pump_capacitance, each coupled stage also loses I_L / (f C), the drop of a chain pumped
    by a square clock. On a sine carrier the diodes conduct at its peaks, where the pump
    capacitors' sawtooth passes through its mean, so the junrect chain shows no such drop."""
    single = diode_output_bessel if bessel else diode_output
    v_l = stages * single(v_p, i_l, i_s, n_phi_t)
    if pump_capacitance:
        v_l -= (stages // 2) * i_l / (frequency * pump_capacitance)
    return v_l


def chain_input_conductance(stages, v_p, i_l, i_s, n_phi_t):
    """Large-signal input conductance of the chain: N diodes' power over V_P^2 / 2."""
    return stages * diode_input_power(v_p, i_l, i_s, n_phi_t) / (v_p ** 2 / 2)


def _check(v_p, i_s, n_phi_t):
    if not (v_p > 0 and i_s > 0 and n_phi_t > 0) or not all(map(np.isfinite, (v_p, i_s, n_phi_t))):
        raise ValueError(f"V_P, I_S and n phi_t must be positive and finite: {v_p}, {i_s}, {n_phi_t}")
