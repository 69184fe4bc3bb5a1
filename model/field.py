"""V_L and ripple in the field"""
import math
from dataclasses import dataclass

from . import design, match, presets, rectifier


@dataclass(frozen=True)
class FieldPoint:
    v_rf: float
    v_l: float
    ripple: float


def predict(p_dbm, load, i_s, n_phi_t, corner="tt", housekeeping=design.HOUSEKEEPING_A):
    """V_L before the limiter and its ripple at 915 MHz, for diodes of the given I_S and n phi_t
    behind the design's match. The corner's cap_cmim spread moves the match's shunt and the
    reservoir. Where the chain would rise above 3 V, V_RF and V_L are inf and the ripple NaN,
    because only the limiter can hold it there."""
    if corner not in design.CAP_CORNER:
        raise ValueError(f"no cap_cmim spread for corner {corner}")
    if not (i_s > 0 and n_phi_t > 0 and load >= 0):
        raise ValueError(f"I_S and n phi_t must be positive and the load at least 0: {i_s}, {n_phi_t}, {load}")
    spread = design.CAP_CORNER[corner]
    total = load + housekeeping

    # Solve the RF node against the match
    conductance = lambda v_rf: presets.chain_conductance(v_rf, total, i_s, n_phi_t)
    v_rf = match.solve_chain_voltage(p_dbm, design.MATCH_L, design.MATCH_Q, design.MATCH_C * spread,
                                     design.CHAIN_CAPACITANCE, conductance)
    if math.isinf(v_rf):
        return FieldPoint(math.inf, math.inf, math.nan)

    # Take the chain's output, with no pump drop on the sine carrier, and the reservoir's ripple
    v_p = design.COUPLING * v_rf
    v_l = rectifier.chain_output(design.STAGES, v_p, total, i_s, n_phi_t)
    ripple = rectifier.ripple(v_p, total, n_phi_t, design.RESERVOIR * spread, match.F_CARRIER)
    return FieldPoint(v_rf, v_l, ripple)


def curves(powers_dbm, loads, i_s, n_phi_t, corner="tt"):
    """predict over every pair of power and load, as rows of (p_dbm, load, FieldPoint)."""
    return [(p_dbm, load, predict(p_dbm, load, i_s, n_phi_t, corner)) for p_dbm in powers_dbm for load in loads]
