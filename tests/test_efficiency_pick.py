"""Best-code pick of the efficiency bench"""
import pytest

import rf_efficiency


def test_efficiency_known_answer():
    # 1.2 V at 16 codes of 125 nA is 2.4 uW of 31.62 uW
    assert rf_efficiency.efficiency_pct(1.2, 16) == pytest.approx(7.589, rel=1e-3)


def test_best_in_both_orders():
    low, high = {"efficiency_pct": 9.0}, {"efficiency_pct": 11.0}
    assert rf_efficiency.best({15: low, 16: high})[0] == 16
    assert rf_efficiency.best({16: low, 15: high})[0] == 15


def test_neighbours_stay_in_range():
    assert rf_efficiency.neighbours(1) == [1, 2]
    assert rf_efficiency.neighbours(31) == [30, 31]
    assert rf_efficiency.neighbours(10) == [9, 10, 11]


def test_empty_results_fail():
    with pytest.raises(ValueError):
        rf_efficiency.best({})


def test_surplus_code_takes_the_shunt_current():
    # 1.5 uA is 12 steps of 125 nA, capped at code 31
    assert rf_efficiency.surplus_code(24, 1.5) == 31
    assert rf_efficiency.surplus_code(10, 0.26) == 12
    assert rf_efficiency.surplus_code(10, 0.1) is None
    assert rf_efficiency.surplus_code(31, 2.0) is None
