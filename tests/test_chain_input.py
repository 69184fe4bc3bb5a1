"""Chain input measurement and match choice"""
import math

import numpy as np
import pytest

import chain_input
from model import match

FREQUENCY = 915e6


def rc_load(conductance, capacitance, cycles=20, points=64, amplitude=0.5):
    t = np.linspace(0, cycles / FREQUENCY, cycles * points + 1)
    omega = 2 * math.pi * FREQUENCY
    v = amplitude * np.sin(omega * t)
    i = conductance * v + capacitance * amplitude * omega * np.cos(omega * t)
    return t, v, i


def test_admittance_known_answer():
    t, v, i = rc_load(60e-6, 228e-15)
    conductance, capacitance = chain_input.admittance(t, v, i, FREQUENCY)
    assert conductance == pytest.approx(60e-6, rel=1e-3)
    assert capacitance == pytest.approx(228e-15, rel=1e-3)


def test_admittance_sign_follows_current():
    t, v, i = rc_load(60e-6, 228e-15)
    conductance, capacitance = chain_input.admittance(t, v, -i, FREQUENCY)
    assert conductance == pytest.approx(-60e-6, rel=1e-3)
    assert capacitance == pytest.approx(-228e-15, rel=1e-3)


def test_fundamental_ignores_offset_and_harmonic():
    t, v, _ = rc_load(0, 0)
    distorted = v + 0.3 + 0.1 * np.sin(2 * 2 * math.pi * FREQUENCY * t)
    assert abs(chain_input.fundamental(t, distorted, FREQUENCY)) == pytest.approx(0.5, rel=1e-3)


def test_coupling_of_known_swings():
    t, v, _ = rc_load(0, 0)
    # Odd nodes swing at 0.9 of RF, even nodes stay still: every diode sees 0.9
    stages = [0.9 * v if k % 2 else np.zeros_like(v) for k in range(1, 8)]
    assert chain_input.coupling(t, v, stages) == pytest.approx(0.9, rel=1e-3)


@pytest.mark.parametrize("garbled", [
    (np.array([]), np.array([])),
    (np.linspace(0, 1e-9, 100), np.zeros(99)),
    (np.linspace(0, 0.5 / FREQUENCY, 100), np.zeros(100)),
    (np.linspace(0, 5 / FREQUENCY, 100), np.full(100, np.nan)),
])
def test_garbled_waveform_fails(garbled):
    with pytest.raises(chain_input.MeasureError):
        chain_input.fundamental(*garbled, FREQUENCY)


def test_best_match_in_either_order():
    conductance = lambda v: 40e-6
    shunts = [15e-15, 60e-15]
    inductances = [n * 1e-9 for n in range(80, 160)]
    forward = match.best_match(-15, 30, 228e-15, conductance, shunts, inductances)
    backward = match.best_match(-15, 30, 228e-15, conductance, shunts[::-1], inductances[::-1])
    assert forward == backward
    # A linear load at resonance: the smaller shunt leaves the higher node voltage
    assert forward[1] == 15e-15
    assert 1 / (2 * math.pi * FREQUENCY) ** 2 / forward[0] == pytest.approx(243e-15, rel=0.05)


def test_chain_q_known_answer():
    assert match.chain_q(0, 228e-15, 1 / 16e3) == pytest.approx(2 * math.pi * 915e6 * 228e-15 * 16e3)
