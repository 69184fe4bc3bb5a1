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


def run(vl, code, shunt_ua):
    return {"vl": vl, "shunt_ua": shunt_ua, "efficiency_pct": rf_efficiency.efficiency_pct(vl, code)}


def test_bound_takes_the_nearest_code_below():
    results = {10: run(1.3, 10, 2.0), 20: run(1.2, 20, 0.0)}
    # 1.2 V at 24 codes of 125 nA is 3.6 uW of 31.62 uW
    assert rf_efficiency.bound_pct(24, results) == pytest.approx(11.38, rel=1e-3)
    assert rf_efficiency.bound_pct(15, results) == pytest.approx(rf_efficiency.efficiency_pct(1.3, 15))
    # below every run: the clamped 1.3 V and 20 mV of rise
    assert rf_efficiency.bound_pct(5, results) == pytest.approx(rf_efficiency.efficiency_pct(1.32, 5))
    assert rf_efficiency.bound_pct(5, {20: run(0.4, 20, 0.0)}) is None


def test_surplus_comes_first():
    assert rf_efficiency.next_code({23: run(1.246, 23, 1.65)}) == 31


def test_open_code_with_the_highest_bound():
    # 31 fell off the clamp: 30 at 23's V_L could still beat it, 29 cannot
    results = {23: run(1.246, 23, 1.65), 31: run(1.20, 31, 0.0)}
    assert rf_efficiency.next_code(results) == 30
    results[30] = run(1.23, 30, 0.0)
    assert rf_efficiency.next_code(results) is None


def test_lower_code_where_the_lowest_is_best_and_unclamped():
    # the pick overloads the chain: V_L has collapsed and the shunt is idle
    assert rf_efficiency.next_code({20: run(0.4, 20, 0.0)}) == 19
    # nothing below code 1: codes above, at most at its V_L, come next
    assert rf_efficiency.next_code({1: run(0.4, 1, 0.0)}) == 31
    # clamped best at the lowest code: the code below cannot gain
    assert rf_efficiency.next_code({31: run(1.24, 31, 0.2)}) is None
    # clamped 23 and unclamped 31: 22 at 1.266 V stays below 23 at 1.246 V
    assert rf_efficiency.next_code({23: run(1.246, 23, 1.65), 31: run(1.24, 31, 0.05)}) is None


def test_empty_results_fail():
    with pytest.raises(ValueError):
        rf_efficiency.best({})


def test_surplus_code_takes_the_shunt_current():
    # 1.5 uA is 12 steps of 125 nA, capped at code 31
    assert rf_efficiency.surplus_code(24, 1.5) == 31
    assert rf_efficiency.surplus_code(10, 0.26) == 12
    assert rf_efficiency.surplus_code(10, 0.1) is None
    assert rf_efficiency.surplus_code(31, 2.0) is None
