#!/usr/bin/env python3
"""Compare rf_m15dbm at two time steps"""
import re
import sys
from pathlib import Path

FIGURES = ("vl", "residual_na", "drift_mv")
TOLERANCE = {"vl": 0.2e-3, "residual_na": 1.0, "drift_mv": 0.2}
UNITS = {"vl": "V", "residual_na": "nA", "drift_mv": "mV"}


def read_figures(text):
    """The figures printed as NAME = number by the RF bench."""
    found = {}
    for name in FIGURES:
        values = re.findall(rf"(?m)^{name} = (\S+)$", text)
        if len(values) != 1:
            raise ValueError(f"expected one line '{name} = number', found {len(values)}")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise ValueError(f"{name} is not a number: {values[0]}") from None
    return found


def differences(first, second):
    """Each figure's difference, second less first, and whether it lies within its tolerance."""
    return {name: (second[name] - first[name], abs(second[name] - first[name]) <= TOLERANCE[name]) for name in FIGURES}


def main(paths):
    labels = [Path(path).parent.parent.parent.parent.name for path in paths]
    runs = [read_figures(Path(path).read_text()) for path in paths]
    print(f"{'figure':<14}" + "".join(f"{label:>16}" for label in labels) + f"{'difference':>16}{'tolerance':>12}")
    agree = True
    for name, (difference, within) in differences(*runs).items():
        agree &= within
        print(f"{name:<14}" + "".join(f"{run[name]:>16.6g}" for run in runs) + f"{difference:>16.4g}{TOLERANCE[name]:>10g} {UNITS[name]}"
              + ("" if within else "  outside"))
    print(f"verdict: {'agree' if agree else 'disagree'}")


if __name__ == "__main__":
    try:
        if len(sys.argv) != 3:
            raise ValueError("usage: points_per_cycle.py LOG_20 LOG_40")
        main(sys.argv[1:])
    except (OSError, ValueError) as error:
        print(f"points_per_cycle: {error}", file=sys.stderr)
        sys.exit(1)
