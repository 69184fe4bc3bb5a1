"""Preset starts for the RF benches"""
import tomllib
from pathlib import Path

from . import design, match, rectifier

CONDITIONS = Path(__file__).resolve().parent.parent / "benches" / "conditions.toml"


def bench_conditions(bench):
    """Available power (dBm) and load current (A) of a bench, from the bench conditions."""
    with open(CONDITIONS, "rb") as handle:
        entry = tomllib.load(handle)[bench]
    return float(entry["pin_dbm"]), float(entry["load_a"])


def chain_conductance(v_rf, load, i_s, n_phi_t):
    v_p = design.COUPLING * v_rf
    power = design.STAGES * rectifier.diode_input_power(v_p, load, i_s, n_phi_t)
    return power / (v_rf ** 2 / 2) + design.CHAIN_LOSS_CONDUCTANCE


def held_conductance(v_rf, v_l, i_s, n_phi_t):
    """As chain_conductance, with V_L held (by the limiter) and the chain's current free."""
    x = design.COUPLING * v_rf / n_phi_t
    load = i_s * (rectifier.bessel_ratio(x, v_l / design.STAGES / n_phi_t) - 1)
    return chain_conductance(v_rf, max(load, 0.0), i_s, n_phi_t)


def unclamped(p_dbm, load, corner):
    """V_L of the chain behind the match, before the limiter."""
    i_s, n_phi_t = design.diode(corner)
    total = load + design.HOUSEKEEPING_A
    v_rf = match.solve_chain_voltage(p_dbm, design.MATCH_L, design.MATCH_Q, design.MATCH_C, design.CHAIN_CAPACITANCE,
                                     lambda v: chain_conductance(v, total, i_s, n_phi_t))
    if v_rf == float("inf"):
        return v_rf
    return rectifier.chain_output(design.STAGES, design.COUPLING * v_rf, total, i_s, n_phi_t)


def start(bench, corner, p_dbm=None, load=None):
    """The model's V_L for a bench, held between 0.3 V and the clamp."""
    if p_dbm is None:
        p_dbm, load = bench_conditions(bench)
    return max(0.3, min(unclamped(p_dbm, load, corner), design.CLAMP_V))
