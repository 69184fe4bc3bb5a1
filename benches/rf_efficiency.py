#!/usr/bin/env python3
"""Efficiency at the best sink code"""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from model import design, presets  # noqa: E402
import conditions  # noqa: E402
import rf_run  # noqa: E402
import post  # noqa: E402

P_DBM = conditions.of("rf_efficiency")["pin_dbm"]

# Each code is a solve of several RF runs, 5 to 10 minutes: the three side by side, then one
MAX_CODES = 4

# V_L rises 14 mV from rf_m15dbm (1.247 V) to rf_0dbm (1.261 V, 48 uA in the shunt) at tt, on the
# schematic in the CI runs of 5c8f67b and cf35812
CLAMP_RISE_V = 0.02


def model_best_code(corner, p_dbm=P_DBM):
    """Code whose load gives the model's highest DC output power."""
    def output(code):
        load = code * design.SINK_LSB_A
        return presets.start("rf_efficiency", corner, p_dbm, load) * load
    return max(range(1, 32), key=output)


def neighbours(code):
    """The code and its neighbours inside 1..31."""
    return [one for one in (code - 1, code, code + 1) if 1 <= one <= 31]


def surplus_code(code, shunt_ua):
    """Code that also takes the current the shunt still sinks, inside 1..31, or None where that is
    less than one step. The limiter holds V_L while it sinks, so that current is free to load."""
    steps = int(shunt_ua * 1e-6 / design.SINK_LSB_A)
    target = min(31, code + steps)
    return target if target > code else None


def clamped(figures):
    """The limiter still sinks at least one step of the sink."""
    return figures["shunt_ua"] * 1e-6 >= design.SINK_LSB_A


def bound_pct(code, results, p_dbm=P_DBM):
    """Highest efficiency a code not yet run can reach, or None where nothing bounds it. V_L falls
    as the load rises, so V_L at the nearest code run below bounds it; below every run, the
    highest clamped V_L and the limiter's rise with its current bound it."""
    below = [run for run in results if run < code]
    if below:
        return efficiency_pct(results[max(below)]["vl"], code, p_dbm)
    clamps = [figures["vl"] for figures in results.values() if clamped(figures)]
    if clamps:
        return efficiency_pct(max(clamps) + CLAMP_RISE_V, code, p_dbm)
    return None


def next_code(results):
    """Code to run next, or None where no code not yet run can beat the best. Where the best
    leaves current in the shunt, the code that takes it comes first; with no clamped run the code
    below the lowest run comes next, as the chain is weaker than the model; then the code whose
    bound is highest above the best."""
    code, figures = best(results)
    more = surplus_code(code, figures["shunt_ua"])
    if more is not None and more not in results:
        return more
    bounds = {one: bound_pct(one, results) for one in range(1, 32) if one not in results}
    unbounded = [one for one, bound in bounds.items() if bound is None]
    if unbounded:
        return max(unbounded)
    above = [one for one, bound in bounds.items() if bound is not None and bound > figures["efficiency_pct"]]
    return max(above, key=lambda one: (bounds[one], -one)) if above else None


def efficiency_pct(vl, code, p_dbm=P_DBM):
    return 100 * vl * code * design.SINK_LSB_A / (1e-3 * 10 ** (p_dbm / 10))


def best(results):
    """(code, figures) with the highest efficiency; results maps code to figures."""
    if not results:
        raise ValueError("no code was simulated")
    return max(results.items(), key=lambda item: (item[1]["efficiency_pct"], -item[0]))


def main():
    corner = rf_run.os.environ.get("SIGNOFF_CORNER", "tt")
    pick = model_best_code(corner)
    print(f"rf_efficiency: model picks code {pick}", flush=True)
    results = {}

    def run(code, start_v=None):
        figures = rf_run.solve("rf_efficiency", {"code": str(code)}, tag=f"_code{code}", start_v=start_v)
        figures["efficiency_pct"] = efficiency_pct(figures["vl"], code)
        print(f"rf_efficiency: code {code} V_L {figures['vl']:.4f} V efficiency {figures['efficiency_pct']:.2f} %, "
              f"{figures['shunt_ua']:.2f} uA in the shunt", flush=True)
        results[code] = figures

    # The model's code and its neighbours side by side, one ngspice each
    with ThreadPoolExecutor(max_workers=3) as pool:
        for done in [pool.submit(run, code) for code in neighbours(pick)]:
            done.result()

    # Then codes that can still beat the best, each from the best V_L so far, as the model's
    # preset is off by up to 0.7 V at the highest codes
    while len(results) < MAX_CODES:
        code = next_code(results)
        if code is None:
            break
        run(code, best(results)[1]["vl"])
    left = next_code(results)
    if left is not None:
        bound = bound_pct(left, results)
        print(f"rf_efficiency: after {MAX_CODES} codes, code {left} could still beat the best "
              f"(bound {'none' if bound is None else f'{bound:.2f} %'}); the best is of the codes run", flush=True)
    code, figures = best(results)
    print(f"model_code = {pick}")
    print(f"code = {code}")
    print(f"codes_run = {len(results)}")
    print(f"codes_left = {0 if left is None else 1}")
    for name in ("efficiency_pct", "vl", "drift_mv", "residual_na", "shunt_ua", "points"):
        print(f"{name} = {figures[name]:.6g}")


if __name__ == "__main__":
    post.guarded("rf_efficiency", main, (rf_run.BenchError,))
