#!/usr/bin/env python3
"""Clamp level at light and full shunt current"""
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import post  # noqa: E402

LIGHT_A = 0.1e-6
FULL_A = 60e-6
STEPS = 7


class ClampError(RuntimeError):
    pass


def read_steps(text):
    """(V_L, shunt current) of each step from the deck's clamp_step lines."""
    steps = {}
    for index, volts, amps in re.findall(r"^clamp_step (\d+) (\S+) (\S+)\s*$", text, re.M):
        try:
            steps[int(index)] = (float(volts), float(amps))
        except ValueError:
            raise ClampError(f"step {index} is not a number: {volts} {amps}") from None
    if sorted(steps) != list(range(STEPS)):
        raise ClampError(f"expected steps 0 to {STEPS - 1}, found {sorted(steps)}")
    points = [steps[k] for k in range(STEPS)]
    for volts, amps in points:
        if volts < 0 or amps <= 0:
            raise ClampError(f"a step found no value (V_L {volts}, shunt {amps})")
    return points


def level_at(points, current):
    """V_L where the shunts carry current, interpolated in log current between the two steps
    that bracket it."""
    ordered = sorted(points, key=lambda point: point[1])
    for (v0, i0), (v1, i1) in zip(ordered, ordered[1:]):
        if i0 <= current <= i1:
            if i1 == i0:
                return v0
            fraction = math.log(current / i0) / math.log(i1 / i0)
            return v0 + fraction * (v1 - v0)
    raise ClampError(f"no two steps bracket {current:.3g} A (shunt currents {ordered[0][1]:.3g} to {ordered[-1][1]:.3g} A)")


def main(folder):
    points = read_steps(post.run_log(folder, ClampError))
    for volts, amps in points:
        print(f"clamp_margin: V_L {volts:.4f} V at {amps * 1e6:.3f} uA in the shunts")
    print(f"vl_light_v = {level_at(points, LIGHT_A):.5f}")
    print(f"vl_full_v = {level_at(points, FULL_A):.5f}")
    print(f"vl_max_step_v = {max(volts for volts, _ in points):.5f}")


if __name__ == "__main__":
    post.command("clamp_margin", main, ClampError)
