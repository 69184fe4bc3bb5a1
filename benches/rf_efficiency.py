#!/usr/bin/env python3
"""Efficiency at the best sink code"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from model import design, presets  # noqa: E402
import rf_run  # noqa: E402

P_DBM = -15.0
DECK = ROOT / "benches" / "rf_test.sp"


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
    def run(code):
        figures = rf_run.solve(str(DECK), "rf_efficiency", {"code": str(code)}, tag=f"_code{code}")
        figures["efficiency_pct"] = efficiency_pct(figures["vl"], code)
        print(f"rf_efficiency: code {code} V_L {figures['vl']:.4f} V efficiency {figures['efficiency_pct']:.2f} %", flush=True)
        results[code] = figures

    for code in neighbours(pick):
        run(code)

    # Where the best code still leaves current in the shunt, try the code that takes it
    code, figures = best(results)
    more = surplus_code(code, figures["shunt_ua"])
    if more is not None and more not in results:
        print(f"rf_efficiency: code {code} leaves {figures['shunt_ua']:.2f} uA in the shunt, trying code {more}", flush=True)
        run(more)
    code, figures = best(results)
    print(f"model_code = {pick}")
    print(f"code = {code}")
    for name in ("efficiency_pct", "vl", "drift_mv", "residual_na", "shunt_ua", "points"):
        print(f"{name} = {figures[name]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except rf_run.BenchError as error:
        print(f"rf_efficiency: {error}", file=sys.stderr)
        sys.exit(1)
