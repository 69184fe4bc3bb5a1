#!/usr/bin/env python3
"""Clamp level against feed current"""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import rf_run  # noqa: E402
from rf_run import BenchError  # noqa: E402
import post  # noqa: E402

# Feed steps after a start at 2 uA. The first lies below the housekeeping's own current, so V_L
# settles there only as that current falls with it, and the light steps after it wait for the
# loop's slow tail near the threshold, so both are held longer.
START_A = 2e-6
FEEDS_A = (0.1e-6, 0.15e-6, 0.2e-6, 0.3e-6, 0.5e-6, 1e-6, 2e-6, 5e-6, 10e-6, 20e-6, 50e-6, 100e-6)
TIME_STEP_S = 0.5e-6
START_POINTS = 600
FIRST_POINTS = 8000
LIGHT_A = 0.3e-6
LIGHT_POINTS = 4000
STEP_POINTS = 400
EDGE_POINTS = 2

# Each step's last tenth gives V_L, the shunts' current and the drift
WINDOW = 0.1


def steps():
    """(feed, first point, last point) of each step, after the start."""
    spans, begin = [], START_POINTS
    for index, feed in enumerate(FEEDS_A):
        length = FIRST_POINTS if index == 0 else LIGHT_POINTS if feed <= LIGHT_A else STEP_POINTS
        spans.append((feed, begin, begin + length))
        begin += length
    return spans


def feed_source():
    corners = [(0, 0.0), (EDGE_POINTS, START_A)]
    level = START_A
    for feed, begin, end in steps():
        corners += [(begin, level), (begin + EDGE_POINTS, feed)]
        level = feed
    corners.append((steps()[-1][2], level))
    return "ifeed 0 vl pwl(" + " ".join(f"{points * TIME_STEP_S:.6e} {amps:.6g}" for points, amps in corners) + ")"


def deck(header, netlist, data_file):
    stop = steps()[-1][2] * TIME_STEP_S
    shunts = "@n.xdut.xms.nsg13_hv_nmos[ids] @n.xdut.xmsp.nsg13_hv_nmos[ids]"
    lines = [
        "limiter clamp against a stepped feed", f".include {header}", f".include {netlist}",
        feed_source(),
        *[f"xcl{k} vl 0 cap_cmim w=57.7u l=57.7u m=1" for k in range(1, 5)],
        "vhkoff hkoff 0 dc 0",
        "xref vl 0 hkoff vref ibpor iblim reference",
        "vpor ibpor 0 dc 0",
        "xdut vl 0 vref iblim hkoff limiter",
        ".options method=gear reltol=1e-4",
        ".control", "set num_threads=1", "set filetype=ascii", f"save v(vl) {shunts}",
        f"tran {TIME_STEP_S:.3e} {stop:.6e} 0 {TIME_STEP_S:.3e} uic",
        "let shunt = @n.xdut.xms.nsg13_hv_nmos[ids] + @n.xdut.xmsp.nsg13_hv_nmos[ids]",
        f"linearize v(vl) shunt", f"wrdata {data_file} v(vl) shunt", ".endc", ".end", ""]
    return "\n".join(lines)


def step_figures(t, v_l, shunt):
    """V_L, shunt current and drift over the last tenth of each step."""
    rows = []
    for feed, begin, end in steps():
        low, high = (end - (end - begin) * WINDOW) * TIME_STEP_S, end * TIME_STEP_S
        inside = (t >= low * (1 - 1e-9)) & (t <= high * (1 + 1e-9))
        if np.count_nonzero(inside) < 4:
            raise BenchError(f"the step at {feed * 1e6:g} uA has no points in its window")
        half = np.count_nonzero(inside) // 2
        volts = v_l[inside]
        rows.append((feed, float(np.mean(volts)), float(np.mean(shunt[inside])),
                     float(np.mean(volts[half:]) - np.mean(volts[:half])) * 2e3))
    return rows


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    data = folder / "clamp.txt"
    print(f"clamp_curve at {corner}: {len(FEEDS_A)} feed steps after {START_POINTS} points at {START_A * 1e6:g} uA, "
          f"{TIME_STEP_S * 1e6:g} us a point", flush=True)
    count, seconds = rf_run.run_ngspice(deck(header, netlist, data), folder, "clamp", strict=False)
    t, (v_l, shunt) = rf_run.read_data(data, 2)
    print(f"clamp_curve: {count} points in {seconds:.1f} s", flush=True)
    rows = step_figures(t, v_l, shunt)
    for feed, volts, amps, drift in rows:
        print(f"clamp_curve point {feed * 1e6:g} uA: V_L {volts:.4f} V, shunts {amps * 1e6:.4f} uA, "
              f"drift {drift:+.3f} mV over the last tenth")
    print(f"vl_light_v = {rows[0][1]:.5f}")
    print(f"vl_full_v = {rows[-1][1]:.5f}")


if __name__ == "__main__":
    post.guarded("clamp_curve", main, (BenchError, KeyError))
