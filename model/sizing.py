#!/usr/bin/env python3
"""Sizing cases of the chain"""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import design, fitter, match, presets, rectifier  # noqa: E402

TEST_FREQUENCY = design.TEST_FREQUENCY
TEST_PEAK = design.TEST_PEAK
FIT_WINDOW = fitter.WINDOW_V

# Match candidates: square cap_cmim sides (um) and series inductances
SHUNT_SIDES_UM = (3.2, 4.5, 6.4)
INDUCTANCES = [n * 0.5e-9 for n in range(120, 500)]


def field_slow():
    """ss_cold, 20% power to spare (-16 dBm), 2 uA plus housekeeping, unclamped V_L."""
    return presets.unclamped(-15 + 10 * math.log10(0.8), 2e-6, "ss_cold")


def field_fast_current(clamp=1.45):
    """ff_hot, 0 dBm, unloaded: current the chain pushes into V_L held at the clamp."""
    i_s, n_phi_t = design.diode("ff_hot")

    def surplus(load):
        conductance = lambda v: presets.chain_conductance(v, load, i_s, n_phi_t)
        v_rf = match.solve_chain_voltage(0.0, design.MATCH_L, design.MATCH_Q, design.MATCH_C, design.CHAIN_CAPACITANCE, conductance)
        return rectifier.chain_output(design.STAGES, design.COUPLING * v_rf, load, i_s, n_phi_t) - clamp

    low, high = 1e-7, 1e-2
    for _ in range(60):
        middle = (low * high) ** 0.5
        low, high = (middle, high) if surplus(middle) > 0 else (low, middle)
    return low


def choose_match():
    """The tt match for -15 dBm and 2 uA plus housekeeping, before the limiter."""
    i_s, n_phi_t = design.diode("tt")
    load = 2e-6 + design.HOUSEKEEPING_A
    conductance = lambda v: presets.chain_conductance(v, load, i_s, n_phi_t)
    shunts = [design.CMIM_PER_UM2 * side ** 2 for side in SHUNT_SIDES_UM]
    return match.best_match(-15.0, design.MATCH_Q, design.CHAIN_CAPACITANCE, conductance, shunts, INDUCTANCES)


def held_q(corner, v_l, p_dbm=-15.0):
    """Chain-loaded Q of the RF node with V_L held, the match's cap moved by the corner."""
    i_s, n_phi_t = design.diode(corner)
    c_match = design.MATCH_C * design.CAP_CORNER[corner]
    conductance = lambda v: presets.held_conductance(v, v_l, i_s, n_phi_t)
    v_rf = match.solve_chain_voltage(p_dbm, design.MATCH_L, design.MATCH_Q, c_match, design.CHAIN_CAPACITANCE, conductance)
    return match.chain_q(c_match, design.CHAIN_CAPACITANCE, conductance(v_rf))


def test_codes(corner="ss_cold"):
    """V_L at each sink code under the tester's 100 MHz, 400 mV drive."""
    i_s, n_phi_t = design.diode(corner)
    rows = []
    for code in range(1, 32):
        load = code * design.SINK_LSB_A
        v_l = rectifier.chain_output(design.STAGES, design.COUPLING * TEST_PEAK, load, i_s, n_phi_t,
                                     design.PUMP_CAPACITANCE, TEST_FREQUENCY)
        rows.append((code, load, v_l))
    return rows


def main():
    print("model/sizing.py: closed-form model, diode parameters from the dtmos_dc schematic sweep, match and loss from the tt run")
    print(f"field, slow: V_L = {field_slow():.3f} V at ss_cold, -16 dBm, 2.2 uA (must be at least 1.0 V)")
    print(f"field, fast: {field_fast_current() * 1e6:.1f} uA into a 1.45 V clamp at ff_hot, 0 dBm")
    inductance, c_match, v_rf = choose_match()
    print(f"match: {inductance * 1e9:.1f} nH (Q {design.MATCH_Q}) and {c_match * 1e15:.1f} fF for a {design.CHAIN_CAPACITANCE * 1e15:.0f} fF chain, "
          f"V_RF {v_rf:.3f} V unclamped at tt (design.py holds {design.MATCH_L * 1e9:.1f} nH and {design.MATCH_C * 1e15:.1f} fF)")
    for corner in ("tt", "ss_cold", "ff_hot"):
        print(f"  {corner}: chain-loaded Q {held_q(corner, 1.0):.1f} at V_L 1.0 V, {held_q(corner, design.CLAMP_V):.1f} at the clamp (at most 20)")
    rows = test_codes()
    inside = [(code, load) for code, load, v_l in rows if FIT_WINDOW[0] <= v_l <= FIT_WINDOW[1]]
    span = inside[-1][1] / inside[0][1] if inside else 0.0
    print(f"test, slow: {len(inside)} codes with V_L in {FIT_WINDOW[0]} to {FIT_WINDOW[1]} V, span {span:.1f} (needs 8 and 8)")
    for code, load, v_l in rows:
        print(f"  code {code:2d}  {load * 1e9:6.0f} nA  V_L {v_l:.3f} V")


if __name__ == "__main__":
    main()
