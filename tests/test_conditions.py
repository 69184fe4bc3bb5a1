"""Bench conditions"""
import pytest

import conditions
from conftest import ROOT
from model import presets

CASES = ROOT / "tests" / "cases"


def test_each_bench_reads_its_own_entry():
    assert conditions.of("strong", CASES / "conditions.toml") == {"pin_dbm": 0, "load_a": 0}
    weak = conditions.of("weak", CASES / "conditions.toml")
    assert (weak["pin_dbm"], weak["load_a"], weak["step_dbm"]) == (-20, 1e-6, 0)


def test_missing_or_garbled_entries_fail():
    with pytest.raises(ValueError):
        conditions.of("broken", CASES / "conditions_broken.toml")
    with pytest.raises(ValueError):
        conditions.of("rf_m15dbm", CASES / "conditions_missing.toml")
    with pytest.raises(KeyError):
        conditions.of("rf_m30dbm")


def test_the_project_table_holds_the_benches():
    assert conditions.of("rf_m15dbm")["load_a"] == pytest.approx(2e-6)
    assert conditions.of("brownout")["reentry_dbm"] == 0
    assert presets.bench_conditions("rf_m20dbm") == (-20.0, 1e-6)


def test_gap_list_must_hold_positive_numbers(tmp_path):
    table = tmp_path / "gaps.toml"
    table.write_text("[gap]\npin_dbm = -15\nload_a = 2e-6\ngaps_us = [1, 0]\n")
    with pytest.raises(ValueError):
        conditions.of("gap", table)
    table.write_text("[gap]\npin_dbm = -15\nload_a = 2e-6\ngaps_us = 3\n")
    with pytest.raises(ValueError):
        conditions.of("gap", table)
    assert conditions.of("carrier_gap")["gaps_us"] == [1, 3, 6]


def test_arrival_entry_holds_numbers(tmp_path):
    arrival = conditions.of("carrier_arrival")
    assert (arrival["pin_dbm"], arrival["hold_dbm"], arrival["hold_v"], arrival["step_dbm"]) == (-18, -15, 1.15, 0)
    table = tmp_path / "arrival.toml"
    table.write_text('[arrival]\npin_dbm = -18\nload_a = 2e-6\nhold_v = "1.15"\n')
    with pytest.raises(ValueError):
        conditions.of("arrival", table)
