"""Bench conditions by name"""
import tomllib
from pathlib import Path

TABLE = Path(__file__).with_name("conditions.toml")


def load(path=TABLE):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    for name, entry in table.items():
        if not isinstance(entry, dict) or not {"pin_dbm", "load_a"} <= entry.keys():
            raise ValueError(f"{path}: bench {name} needs pin_dbm and load_a")
        for key in ("pin_dbm", "load_a", "step_dbm", "reentry_dbm", "gap_dbm", "hold_dbm", "hold_v"):
            if key in entry and not isinstance(entry[key], (int, float)):
                raise ValueError(f"{path}: {name}.{key} is not a number")
        gaps = entry.get("gaps_us")
        if gaps is not None and not (isinstance(gaps, list) and gaps and all(isinstance(gap, (int, float)) and gap > 0 for gap in gaps)):
            raise ValueError(f"{path}: {name}.gaps_us is not a list of positive numbers")
    return table


def of(bench, path=TABLE):
    """Conditions of one bench: pin_dbm, load_a and whatever else its entry holds."""
    table = load(path)
    if bench not in table:
        raise KeyError(f"{path} has no bench {bench}")
    return table[bench]
