#!/usr/bin/env python3
"""Fit window of the test sweep by corner"""
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import design, fitter  # noqa: E402

WIDTH_FACTORS = (1.0, 2.0, 4.0, 0.5)
CODES = np.arange(1, 32)
HELD = re.compile(r"^model_agreement:\s+([\d.]+) V\s+(-?[\d.]+) nA$")


def held_currents(log_text):
    """(V_L, chain current in A) pairs that model_agreement printed for the held chain."""
    pairs = [(float(match.group(1)), float(match.group(2)) * 1e-9)
             for match in map(HELD.match, log_text.splitlines()) if match]
    if len(pairs) < 2:
        raise ValueError("the log holds no held-chain currents")
    volts, amps = map(np.array, zip(*sorted(pairs)))
    return volts, amps


def window_codes(volts, amps, factor=1.0):
    """Sink codes whose V_L, where the chain's current scaled by factor meets code, meter and
    nothing else, lies in the fit window; V_L falls as the code rises."""
    net = factor * amps - volts / design.METER_OHMS
    if np.any(np.diff(net) >= 0):
        raise ValueError("the chain's current does not fall as V_L rises")
    at_floor, at_top = np.interp(fitter.WINDOW_V, volts, net)
    inside = [int(code) for code in CODES if at_floor >= code * design.SINK_LSB_A >= at_top]
    return inside, at_top, at_floor


def main(folders):
    for folder in map(Path, folders):
        log = folder / "command.log"
        corner = folder.name
        volts, amps = held_currents(log.read_text())
        print(f"== {corner} ({log})")
        for factor in WIDTH_FACTORS:
            inside, at_top, at_floor = window_codes(volts, amps, factor)
            span = inside[-1] / inside[0] if inside else 0.0
            print(f"  diodes x{factor:g}: sink current {max(at_top, 0) * 1e9:7.1f} to {at_floor * 1e9:7.1f} nA in the window, "
                  f"codes {inside[0] if inside else '-'} to {inside[-1] if inside else '-'}, {len(inside)} points, span {span:.2f}")


if __name__ == "__main__":
    try:
        if len(sys.argv) < 2:
            raise ValueError("usage: test_window.py RUN_FOLDER [RUN_FOLDER ...]")
        main(sys.argv[1:])
    except (OSError, ValueError) as error:
        print(f"test_window: {error}", file=sys.stderr)
        sys.exit(1)
