"""Rectifier model against the paper's figures"""
import math

import numpy as np
import pytest

from model import diode_fit, match, rectifier

# Table I and Fig. 3 of "Design of very low voltage CMOS rectifier circuits"
I_S = 4.4e-9
N_PHI_T = 45e-3
TABLE_I = [(0.4, 0.133), (0.6, 0.324), (1.2, 0.908)]


@pytest.mark.parametrize("v_p, v_l", TABLE_I)
def test_closed_form_gives_published_outputs(v_p, v_l):
    assert rectifier.diode_output(v_p, 200e-9, I_S, N_PHI_T) == pytest.approx(v_l, abs=10e-3)


@pytest.mark.parametrize("v_p, v_l", TABLE_I)
def test_bessel_form_agrees(v_p, v_l):
    assert rectifier.diode_output_bessel(v_p, 200e-9, I_S, N_PHI_T) == pytest.approx(v_l, abs=10e-3)


def test_bessel_solves_the_dc_balance():
    v_l = rectifier.diode_output_bessel(0.5, 1e-6, I_S, N_PHI_T)
    theta = np.linspace(-math.pi, math.pi, 20001)
    mean = np.mean(I_S * (np.exp((0.5 * np.cos(theta) - v_l) / N_PHI_T) - 1))
    assert mean == pytest.approx(1e-6, rel=1e-4)


def test_load_and_chain_direction():
    light = rectifier.diode_output(0.6, 100e-9, I_S, N_PHI_T)
    heavy = rectifier.diode_output(0.6, 1e-6, I_S, N_PHI_T)
    assert heavy < light
    assert rectifier.chain_output(8, 0.6, 1e-6, I_S, N_PHI_T, bessel=False) == pytest.approx(8 * heavy)
    drop = rectifier.chain_output(8, 0.6, 1e-6, I_S, N_PHI_T, 1e-12, 915e6) - rectifier.chain_output(8, 0.6, 1e-6, I_S, N_PHI_T)
    assert drop == pytest.approx(-4 * 1e-6 / (915e6 * 1e-12))


def test_peak_current_and_angle_of_table_i():
    assert rectifier.peak_current(0.4, 200e-9, N_PHI_T) == pytest.approx(1.6e-6, rel=0.1)
    assert math.degrees(rectifier.conduction_angle(0.4, N_PHI_T)) == pytest.approx(77, abs=2)


def test_saturation_current_scales_with_width():
    one = rectifier.saturation_current(1e-6, 0.13e-6, 1e-7, 0.3, 0.03)
    assert rectifier.saturation_current(2e-6, 0.13e-6, 1e-7, 0.3, 0.03) == pytest.approx(2 * one)


def test_garbled_model_inputs_fail():
    for args in ((-0.4, 200e-9, I_S, N_PHI_T), (0.4, 200e-9, 0.0, N_PHI_T), (0.4, 200e-9, I_S, float("nan"))):
        with pytest.raises(ValueError):
            rectifier.diode_output(*args)


def test_diode_fit_recovers_parameters():
    voltage = np.linspace(-0.3, 0.45, 76)
    current = 24 * 1e-11 * (np.exp(voltage / 0.031) - 1)
    i_s, n_phi_t = diode_fit.fit_diode(voltage, current, 24)
    assert i_s == pytest.approx(1e-11, rel=0.01)
    assert n_phi_t == pytest.approx(0.031, rel=0.01)


def test_diode_fit_refuses_garbage():
    with pytest.raises(ValueError):
        diode_fit.fit_diode([0.1, 0.2], [1e-9, 1e-8], 24)
    with pytest.raises(ValueError):
        diode_fit.fit_diode(np.linspace(0, 0.4, 41), -np.ones(41) * 1e-9, 24)
    with pytest.raises(ValueError):
        diode_fit.fit_diode(np.linspace(0, 0.4, 41), np.full(41, np.nan), 24)


def test_source_and_match_known_answers():
    # -15 dBm into 50 ohm: 31.6 uW, open-circuit peak 112 mV
    assert match.source_peak(-15) == pytest.approx(0.1125, rel=1e-3)
    inductance, c_match = match.match_for(1 / 10e3, 100e-15, 30)
    omega = 2 * math.pi * 915e6
    g = 1 / 10e3
    v = match.node_voltage(-15, inductance, 30, c_match, 100e-15, g)
    # Conjugate match: the chain gets the available power less the inductor's loss
    r_loss = omega * inductance / 30
    assert match.delivered_power(v, g) == pytest.approx(31.62e-6 * 50 / (50 + r_loss), rel=0.01)
    with pytest.raises(ValueError):
        match.match_for(1 / 10e3, 5e-12, 30)
