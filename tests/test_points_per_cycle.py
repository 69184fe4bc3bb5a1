"""Comparison of 20 and 40 points a cycle"""
import pytest

import points_per_cycle
from conftest import ROOT

CASES = ROOT / "tests" / "cases"


def test_differences_known_answer_in_both_orders():
    twenty = points_per_cycle.read_figures((CASES / "points_20.log").read_text())
    forty = points_per_cycle.read_figures((CASES / "points_40.log").read_text())
    found = points_per_cycle.differences(twenty, forty)
    assert found["vl"][0] == pytest.approx(0.09e-3) and found["vl"][1]
    assert found["residual_na"][0] == pytest.approx(-0.7) and found["residual_na"][1]
    assert found["drift_mv"][0] == pytest.approx(-0.096) and found["drift_mv"][1]
    back = points_per_cycle.differences(forty, twenty)
    assert back["vl"][0] == pytest.approx(-0.09e-3) and back["residual_na"][0] == pytest.approx(0.7)


def test_a_difference_past_its_tolerance():
    first = {"vl": 1.2470, "residual_na": 0.5, "drift_mv": 0.0}
    assert not points_per_cycle.differences(first, {**first, "vl": 1.2473})["vl"][1]
    assert not points_per_cycle.differences(first, {**first, "residual_na": -0.6})["residual_na"][1]
    assert not points_per_cycle.differences({**first, "drift_mv": 0.3}, first)["drift_mv"][1]


def test_garbled_or_missing_figures_fail():
    with pytest.raises(ValueError):
        points_per_cycle.read_figures((CASES / "points_garbled.log").read_text())
    with pytest.raises(ValueError):
        points_per_cycle.read_figures("vl = 1.2\n")
