#!/usr/bin/env python3
"""Sizing cases of the chain"""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import design, match, presets, rectifier  # noqa: E402

TEST_FREQUENCY = 100e6
TEST_PEAK = 0.4
FIT_WINDOW = (0.35, 1.2)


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
    rows = test_codes()
    inside = [(code, load) for code, load, v_l in rows if FIT_WINDOW[0] <= v_l <= FIT_WINDOW[1]]
    span = inside[-1][1] / inside[0][1] if inside else 0.0
    print(f"test, slow: {len(inside)} codes with V_L in {FIT_WINDOW[0]} to {FIT_WINDOW[1]} V, span {span:.1f} (needs 8 and 8)")
    for code, load, v_l in rows:
        print(f"  code {code:2d}  {load * 1e9:6.0f} nA  V_L {v_l:.3f} V")


if __name__ == "__main__":
    main()
