#!/usr/bin/env python3
"""RST_N against V_L on a slow ramp"""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import rf_run  # noqa: E402
from rf_run import BenchError  # noqa: E402
import post  # noqa: E402

# Ramp up to the corner's supply in 1 ms, hold, and down again, as por_ramp's slow ramp
TIME_STEP_S = 0.2e-6
RAMP_POINTS = 5000
HOLD_POINTS = 1000
TAIL_POINTS = 500
SAMPLE_EVERY = 100

# RST_N counts as high once it is this far above V_L / 2
HIGH_ABOVE_HALF_V = rf_run.HIGH_ABOVE_HALF_V


def deck(header, netlist, data_file):
    up, top, down = RAMP_POINTS * TIME_STEP_S, (RAMP_POINTS + HOLD_POINTS) * TIME_STEP_S, (2 * RAMP_POINTS + HOLD_POINTS) * TIME_STEP_S
    stop = (2 * RAMP_POINTS + HOLD_POINTS + TAIL_POINTS) * TIME_STEP_S
    lines = [
        "power-on reset on a slow ramp", f".include {header}", f".include {netlist}",
        f"vslow sslow 0 pwl(0 0 {up:.6e} {{vdd}} {top:.6e} {{vdd}} {down:.6e} 0)",
        "rslow sslow vl 1k", "cslow vl 0 20p", "voff hkoff 0 0",
        "xref vl 0 hkoff vref ib il reference",
        "xpor vl 0 vref ib hkoff rst_n por",
        "xlim il il 0 0 sg13_lv_nmos w=1u l=4u ng=1",
        "crst rst_n 0 10f",
        ".options method=gear reltol=1e-4",
        ".control", "set num_threads=1", "set filetype=ascii", "save v(vl) v(rst_n) v(vref)",
        f"tran {TIME_STEP_S:.3e} {stop:.6e} 0 {TIME_STEP_S:.3e}",
        "linearize v(vl) v(rst_n) v(vref)", f"wrdata {data_file} v(vl) v(rst_n) v(vref)", ".endc", ".end", ""]
    return "\n".join(lines)


def crossings(t, v_l, rst_n):
    """V_L at the first rise and the first later fall of RST_N through V_L / 2 plus the margin."""
    level = np.asarray(rst_n) - 0.5 * np.asarray(v_l) - HIGH_ABOVE_HALF_V
    rises = np.nonzero((level[:-1] < 0) & (level[1:] >= 0))[0]
    if not rises.size:
        raise BenchError("RST_N never rises")
    rise = rises[0]
    falls = np.nonzero((level[:-1] >= 0) & (level[1:] < 0))[0]
    falls = falls[falls > rise]

    def at(k):
        fraction = level[k] / (level[k] - level[k + 1])
        return float(v_l[k] + fraction * (v_l[k + 1] - v_l[k]))

    return at(rise), (at(falls[0]) if falls.size else None)


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    data = folder / "ramp.txt"
    print(f"reset_curve at {corner}: ramp of {RAMP_POINTS} points up and down, {TIME_STEP_S * 1e6:g} us a point", flush=True)
    count, seconds = rf_run.run_ngspice(deck(header, netlist, data), folder, "ramp", strict=False)
    t, (v_l, rst_n, vref) = rf_run.read_data(data, 3)
    print(f"reset_curve: {count} points in {seconds:.1f} s", flush=True)
    release, fall = crossings(t, v_l, rst_n)
    top = (RAMP_POINTS + HOLD_POINTS // 2) * TIME_STEP_S
    for k in range(0, t.size, SAMPLE_EVERY):
        print(f"reset_curve sample {'up' if t[k] < top else 'down'} {t[k] * 1e6:.1f} us: V_L {v_l[k]:.4f} V, "
              f"RST_N {rst_n[k]:.4f} V, VREF {vref[k]:.4f} V")
    print(f"release_v = {release:.5f}")
    if fall is None:
        print("reset_curve: RST_N did not fall on the way down")
    else:
        print(f"fall_v = {fall:.5f}")
        print(f"hysteresis_mv = {(release - fall) * 1e3:.4g}")


if __name__ == "__main__":
    post.guarded("reset_curve", main, (BenchError, KeyError))
