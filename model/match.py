"""L-match against the chain"""
import math

import numpy as np

F_CARRIER = 915e6
SOURCE_OHMS = 50.0


def source_peak(p_available_dbm, source_ohms=SOURCE_OHMS):
    """Open-circuit peak of a source with P_av = V^2 / (8 R)."""
    return math.sqrt(8 * source_ohms * 1e-3 * 10 ** (p_available_dbm / 10))


def node_voltage(p_available_dbm, inductance, q_inductor, c_match, c_chain, g_chain, frequency=F_CARRIER):
    """Peak RF voltage at the chain for a series L (with R = wL/Q) and shunt C at RF."""
    omega = 2 * math.pi * frequency
    z_series = SOURCE_OHMS + omega * inductance / q_inductor + 1j * omega * inductance
    y_node = g_chain + 1j * omega * (c_match + c_chain)
    return abs(source_peak(p_available_dbm) / (1 + z_series * y_node))


def delivered_power(v_node, g_chain):
    return g_chain * v_node ** 2 / 2


def match_for(g_chain, c_chain, q_inductor, frequency=F_CARRIER):
    """Series L and shunt C that present the conjugate of the chain to a 50 ohm source."""
    omega = 2 * math.pi * frequency
    r_chain = 1 / g_chain
    inductance = 100e-9
    for _ in range(50):
        r_series = SOURCE_OHMS + omega * inductance / q_inductor
        quality = math.sqrt(r_chain / r_series - 1)
        inductance = quality * r_series / omega
    c_total = quality / (omega * r_chain)
    if c_total < c_chain:
        raise ValueError(f"chain capacitance {c_chain:.3e} F is above the {c_total:.3e} F the match needs")
    return inductance, c_total - c_chain


def solve_chain_voltage(p_available_dbm, inductance, q_inductor, c_match, c_chain, conductance_of):
    """V_P where the chain's conductance at V_P agrees with the match (bisection).
    Returns inf where the chain would rise above 3 V, which only a limiter can hold."""
    low, high = 1e-3, 3.0
    for _ in range(80):
        middle = (low + high) / 2
        if node_voltage(p_available_dbm, inductance, q_inductor, c_match, c_chain, conductance_of(middle)) > middle:
            low = middle
        else:
            high = middle
    if high > 2.99:
        return math.inf
    return (low + high) / 2


def chain_q(c_match, c_chain, g_chain, frequency=F_CARRIER):
    """Q of the RF node loaded by the chain alone, omega C R (design review R1 holds it at 20)."""
    return 2 * math.pi * frequency * (c_match + c_chain) / g_chain


def best_match(p_available_dbm, q_inductor, c_chain, conductance_of, shunt_options, inductances):
    """Series L and shunt C, from the candidates, that give the chain the highest peak RF voltage.
    Returns (inductance, c_match, v_rf)."""
    best = None
    for c_match in shunt_options:
        for inductance in inductances:
            v_rf = solve_chain_voltage(p_available_dbm, inductance, q_inductor, c_match, c_chain, conductance_of)
            if math.isfinite(v_rf) and (best is None or v_rf > best[2]):
                best = (inductance, c_match, v_rf)
    if best is None:
        raise ValueError("no candidate match keeps the chain below 3 V")
    return best
