"""Field model on fitted parameters"""
import math

import pytest

from model import design, field, presets, rectifier


def test_v_l_falls_with_load_and_rises_with_power():
    i_s, n_phi_t = design.diode("tt")
    light, heavy = field.predict(-20, 1e-6, i_s, n_phi_t), field.predict(-20, 2e-6, i_s, n_phi_t)
    strong = field.predict(-15, 2e-6, i_s, n_phi_t)
    assert heavy.v_l < light.v_l < strong.v_l
    assert light.ripple < heavy.ripple


def test_agrees_with_presets_on_the_dc_fit():
    # presets.unclamped keeps every cap_cmim at its typical value, as the tt spread does
    for corner in ("tt", "ss_cold", "ff_hot"):
        i_s, n_phi_t = design.diode(corner)
        point = field.predict(-20, 1e-6, i_s, n_phi_t, "tt")
        assert point.v_l == pytest.approx(presets.unclamped(-20, 1e-6, corner), abs=1e-6)


def test_chain_output_has_no_pump_drop():
    # 2 uA and 0.2 uA of housekeeping through 8 diodes at 0.921 of the RF node's swing, and nothing
    # for the 4 pump capacitors, which would take 4 x 2.2 uA / (915 MHz x 1 pF) = 9.62 mV
    i_s, n_phi_t = design.diode("tt")
    for corner in ("tt", "ss_cold"):
        point = field.predict(-15, 2e-6, i_s, n_phi_t, corner)
        plain = rectifier.chain_output(8, 0.921 * point.v_rf, 2.2e-6, i_s, n_phi_t)
        assert point.v_l == pytest.approx(plain, abs=1e-9)
        pumped = rectifier.chain_output(8, 0.921 * point.v_rf, 2.2e-6, i_s, n_phi_t, 1e-12, 915e6)
        assert point.v_l - pumped == pytest.approx(9.617e-3, abs=1e-5)


def test_ripple_known_answer_and_cap_spread():
    # 2.2 uA into 20 pF at 915 MHz is 120.2 uV a cycle, less the conduction angle's share
    i_s, n_phi_t = design.diode("tt")
    typical = field.predict(-15, 2e-6, i_s, n_phi_t)
    assert typical.ripple == pytest.approx(105.1e-6, rel=0.01)
    wide = field.predict(-15, 2e-6, i_s, n_phi_t, "ss_cold")
    assert wide.ripple == pytest.approx(typical.ripple / 1.1, rel=0.01)
    assert wide.v_rf != typical.v_rf


def test_curves_cover_every_pair():
    rows = field.curves([-20, -15], [1e-6, 2e-6, 3e-6], *design.diode("tt"))
    assert [(p, load) for p, load, _ in rows] == [(-20, 1e-6), (-20, 2e-6), (-20, 3e-6), (-15, 1e-6), (-15, 2e-6), (-15, 3e-6)]


def test_out_of_range_inputs():
    i_s, n_phi_t = design.diode("tt")
    assert math.isinf(field.predict(10, 1e-6, i_s, n_phi_t).v_l)
    with pytest.raises(ValueError, match="corner"):
        field.predict(-15, 2e-6, i_s, n_phi_t, "sf")
    with pytest.raises(ValueError):
        field.predict(-15, 2e-6, -i_s, n_phi_t)
