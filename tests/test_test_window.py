"""Fit-window codes of the test sweep"""
import numpy as np
import pytest

import test_window


def log_of(pairs):
    return "\n".join(["model_agreement at tt"] + [f"model_agreement:   {v:.3f} V  {i * 1e9:9.1f} nA" for v, i in pairs])


def test_held_currents_read_in_order():
    volts, amps = test_window.held_currents(log_of([(0.4, 900e-9), (0.3, 1000e-9), (1.3, 10e-9)]))
    assert list(volts) == [0.3, 0.4, 1.3]
    assert amps[0] == pytest.approx(1000e-9)


def test_window_codes_known_answer():
    # 1.035 uA at 0.35 V and 120 nA at 1.2 V leave 1.0 uA and 0 for the sink past the meter
    volts = np.array([0.35, 1.2])
    amps = np.array([1.035e-6, 0.120e-6])
    inside, at_top, at_floor = test_window.window_codes(volts, amps)
    assert inside == list(range(1, 9))
    assert at_floor == pytest.approx(1.0e-6) and at_top == pytest.approx(0.0, abs=1e-12)
    doubled, _, _ = test_window.window_codes(volts, amps, 2.0)
    assert doubled[-1] == 16


def test_rising_current_fails():
    with pytest.raises(ValueError):
        test_window.window_codes(np.array([0.35, 1.2]), np.array([1e-7, 1e-6]))


def test_log_without_currents_fails():
    with pytest.raises(ValueError):
        test_window.held_currents("model_agreement at tt\npoints = 0\n")
