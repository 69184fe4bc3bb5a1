#!/usr/bin/env python3
"""Whole-circuit power-up under RF"""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import conditions  # noqa: E402
import powerup  # noqa: E402
import rf_run  # noqa: E402
from rf_run import BenchError  # noqa: E402

# Length by count: 140 us, because at ss_cold the power-up along the chain's line releases at
# 98 us and an 80 us run ended before it. At about 30 points a cycle that is about 4 million time
# points and 6 hours. This recorded run is the one RF run allowed past 300,000 points.
POINTS_PER_CYCLE = 20
CYCLES = 128_100
MAX_POINTS = 5_000_000
EDGE_CYCLES = 20
TAIL_SHARE = 0.05
DRIFT_CYCLES = 100


def deck(title, header, netlist, body, period, data_file):
    step = period / POINTS_PER_CYCLE
    stop = CYCLES * period + step
    control = [".control", "set num_threads=1", "set filetype=ascii", "save v(vl) v(rst_n)",
               f"tran {step:.4e} {stop:.6e} 0 {step:.4e} uic", f"wrdata {data_file} v(vl) v(rst_n)", ".endc"]
    return "\n".join([title, f".include {header}", f".include {netlist}", *body, *control, ".end", ""])


def figures(t, v_l, rst_n, period):
    """Figures of a power-up from the cycle means of V_L and RST_N: peak, where it lies, release
    and end. The release is judged on cycle means, because V_L's ripple would make a slow edge of
    RST_N cross V_L/2 several times within a cycle."""
    cycles = int((t[-1] - t[0]) / period * (1 + 1e-9))
    if cycles < 2 * DRIFT_CYCLES:
        raise BenchError(f"the run holds only {cycles} cycles")
    means = rf_run.cycle_averages(t, v_l, period, t[0], cycles)
    reset_means = rf_run.cycle_averages(t, rst_n, period, t[0], cycles)
    centres = t[0] + (np.arange(cycles) + 0.5) * period
    peak = int(np.argmax(means))
    released, release_v, when = powerup.release(centres, means, reset_means)
    result = {
        "vl_peak": float(means[peak]),
        "peak_at_us": (peak + 0.5) * period * 1e6,
        "peak_in_tail": int(powerup.peak_in_tail(means, TAIL_SHARE)),
        "released": int(released),
        "vl_end": float(np.mean(means[-DRIFT_CYCLES:])),
        "drift_mv": rf_run.drift_mv(means[-DRIFT_CYCLES:]),
        "cycles": cycles,
    }
    if release_v is not None:
        result |= {"release_v": release_v, "release_at_us": when * 1e6}
    return result


def main(bench):
    case = conditions.of(bench)
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    period = 1 / powerup.FREQUENCY
    # The carrier's envelope rises from nothing to the case's power over EDGE_CYCLES from t = 0
    overrides = {"pin_dbm": "-300", "tag_load": f"{case['load_a']:g}", "step_dbm": f"{case['pin_dbm']:g}",
                 "step_at": "0", "step_edge": f"{EDGE_CYCLES * period:.6e}"}
    title, body, params = rf_run.parse_deck(ROOT / case["deck"], overrides)
    if abs(1 / rf_run.spice_number(params["fc"]) - period) > 1e-15:
        raise BenchError(f"the deck's carrier is {params['fc']}, not 915 MHz")
    print(f"powerup_rf: {bench} at {corner}, {case['pin_dbm']:g} dBm, {case['load_a'] * 1e6:g} uA, "
          f"{CYCLES} cycles at {POINTS_PER_CYCLE} points", flush=True)
    rf_run.MAX_POINTS = MAX_POINTS
    data = folder / "powerup_rf.txt"
    count, seconds = rf_run.run_ngspice(deck(title, header, netlist, body, period, data), folder, "powerup_rf", strict=False)
    print(f"powerup_rf: {count} time points in {seconds:.0f} s", flush=True)
    if measure(data)["peak_in_tail"]:
        raise BenchError(f"V_L peaks in the last {TAIL_SHARE:.0%} of the run, so it may still be rising")


def measure(data):
    """Print and return the figures of a run's waveform file; make powerup-rf-figures calls this
    on earlier runs where the measurement has changed."""
    t, (v_l, rst_n) = rf_run.read_data(Path(data), 2)
    result = figures(t, v_l, rst_n, 1 / powerup.FREQUENCY)
    rf_run.print_figures(result)
    return result


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "--measure":
        del sys.argv[1]
        rf_run.command("powerup_rf", measure)
    else:
        rf_run.command("powerup_rf", main)
