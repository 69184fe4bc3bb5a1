#!/usr/bin/env python3
"""Multiplier V_L against available power"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import rf_run  # noqa: E402
from rf_run import BenchError  # noqa: E402
import post  # noqa: E402

STAGES = rf_run.STAGES
FREQUENCY = 915e6
POWERS_DBM = (-20, -17.5, -15, -12.5, -10)
LOADS_A = (1e-6, 2e-6, 0.0)
METER_OHMS = 10e6
JOBS = 2

# The multiplier has no limiter, so a point above this V_L is dropped
HIGHEST_V = 2.0

# Chain's output with V_L held, one copy a value
HOLD_V = np.round(np.concatenate([[0.05], np.arange(0.2, 2.21, 0.2)]), 3)
HOLD_POINTS_PER_CYCLE = 20
HOLD_SETTLE_CYCLES = 400
HOLD_MEASURE_CYCLES = 100

# Free runs, one copy a load, preset and moved by secant steps on the imbalance
SETTLE_CYCLES = 400
MEASURE_CYCLES = 100
TOLERANCE_NA = 10.0
MAX_STEPS = 6


def load_name(load):
    return f"{load * 1e6:.0f} uA" if load else "unloaded"


def copy_lines(name, p_dbm):
    return [f"vsrc{name} src{name} 0 dc 0 sin(0 {rf_run.source_peak_v(p_dbm):.6g} {FREQUENCY:.6g})",
            f"rsrc{name} src{name} in{name} 50", f"xmatch{name} in{name} rf{name} 0 lmatch",
            f"xmult{name} rf{name} vl{name} 0 multiplier"]


def stage_ic(name, volts, ratios):
    return [f".ic v(xmult{name}.n{k})={volts * ratio:.6f}" for k, ratio in zip(range(1, STAGES + 1), ratios)]


def deck(title, header, netlist, body, probes, points_per_cycle, cycles, data_file):
    period = 1 / FREQUENCY
    step = period / points_per_cycle
    control = [".options method=gear reltol=1e-4", ".control", "set num_threads=1", "set filetype=ascii",
               "save " + " ".join(probes), f"tran {step:.4e} {cycles * period + step:.6e} 0 {step:.4e}",
               f"wrdata {data_file} " + " ".join(probes), ".endc"]
    return "\n".join([title, f".include {header}", f".include {netlist}", f".include {ROOT / 'spice' / 'lmatch.spice'}",
                      *body, *control, ".end", ""])


def held_currents(header, netlist, folder, p_dbm, tag):
    """Chain's mean output current (A) at each held V_L."""
    ratios = [k / (STAGES + 1) for k in range(1, STAGES + 1)]
    body, probes = [], []
    for index, volts in enumerate(HOLD_V):
        name = f"h{index}"
        body += copy_lines(name, p_dbm) + [f"vhold{name} vl{name} 0 dc {volts:.6f}"] + stage_ic(name, volts, ratios)
        probes.append(f"i(vhold{name})")
    data = folder / f"held{tag}.txt"
    text = deck(f"multiplier at {p_dbm:g} dBm with V_L held", header, netlist, body, probes,
                HOLD_POINTS_PER_CYCLE, HOLD_SETTLE_CYCLES + HOLD_MEASURE_CYCLES, data)
    count, seconds = rf_run.run_ngspice(text, folder, f"held{tag}")
    t, columns = rf_run.read_data(data, len(HOLD_V))
    period = 1 / FREQUENCY
    # A DC source's current is positive into its plus node, which is V_L
    currents = np.array([np.mean(rf_run.cycle_averages(t, amps, period, HOLD_SETTLE_CYCLES * period, HOLD_MEASURE_CYCLES))
                         for amps in columns])
    print(f"vl_power: {p_dbm:g} dBm, chain held at {HOLD_V[0]:g} to {HOLD_V[-1]:g} V ({count} points, {seconds:.1f} s): "
          + ", ".join(f"{amps * 1e6:.3f}" for amps in currents) + " uA", flush=True)
    return currents


def crossing(currents, load):
    """V_L and the ohms of the net current's slope where the chain meets the load and the meter,
    linear between held points; -inf or inf where it lies below or above the held range."""
    net = currents - load - HOLD_V / METER_OHMS
    if net[0] < 0:
        return -np.inf, None
    for k in range(len(HOLD_V) - 1):
        if net[k] >= 0 > net[k + 1]:
            ohms = (HOLD_V[k + 1] - HOLD_V[k]) / (net[k] - net[k + 1])
            return float(HOLD_V[k] + net[k] * ohms), float(ohms)
    return np.inf, None


def free_runs(header, netlist, folder, p_dbm, cases, c_l, tag, step):
    """One run of a copy for each load at its preset; returns figures by load."""
    body, probes = [], []
    for index, (load, case) in enumerate(cases.items()):
        name = f"f{index}"
        body += copy_lines(name, p_dbm) + [f"rmeter{name} vl{name} 0 {METER_OHMS:g}", f".ic v(vl{name})={case['preset']:.6f}"]
        if load:
            body.append(f"iload{name} vl{name} 0 dc {load:.6g}")
        body += stage_ic(name, case["preset"], case["ratios"])
        probes += [f"v(vl{name})"] + [f"v(xmult{name}.n{k})" for k in range(1, STAGES + 1)]
    name = f"free{tag}_{step}"
    data = folder / f"{name}.txt"
    cycles = SETTLE_CYCLES + MEASURE_CYCLES
    text = deck(f"multiplier at {p_dbm:g} dBm, loads free", header, netlist, body, probes, rf_run.POINTS_PER_CYCLE, cycles, data)
    count, seconds = rf_run.run_ngspice(text, folder, name)
    t, columns = rf_run.read_data(data, len(probes))
    period = 1 / FREQUENCY
    figures = {}
    for index, (load, case) in enumerate(cases.items()):
        group = columns[index * (1 + STAGES):(index + 1) * (1 + STAGES)]
        v_l = group[0]
        rf_run.check_start(v_l, case["preset"], name)
        averages = rf_run.cycle_averages(t, v_l, period, SETTLE_CYCLES * period, MEASURE_CYCLES)
        end = t >= t[-1] - 20 * period
        figures[load] = {"vl": float(np.mean(averages)), "drift_mv": rf_run.drift_mv(averages),
                         "imbalance_na": rf_run.imbalance_na(averages, period, c_l),
                         "ratios": [float(np.mean(node[end]) / np.mean(v_l[end])) for node in group[1:]]}
    print(f"vl_power: {p_dbm:g} dBm, run {step} ({count} points, {seconds:.1f} s): " + "; ".join(
        f"{load_name(load)} preset {cases[load]['preset']:.4f} V, V_L {one['vl']:.4f} V, imbalance {one['imbalance_na']:+.1f} nA"
        for load, one in figures.items()), flush=True)
    return figures


def next_preset(history, ohms):
    """Secant step on (preset, imbalance in nA), the first along the held slope."""
    preset, imbalance = history[-1]
    earlier = [run for run in history[:-1] if run[0] != preset and run[1] != imbalance]
    if not earlier:
        return preset + imbalance * 1e-9 * ohms
    before, then = earlier[-1]
    return preset - imbalance * (preset - before) / (imbalance - then)


def power_point(header, netlist, folder, p_dbm, c_l):
    """V_L of every load at one power, or the reason it was dropped."""
    tag = f"_{p_dbm:g}".replace("-", "m").replace(".", "p")
    currents = held_currents(header, netlist, folder, p_dbm, tag)
    results, cases = {}, {}
    for load in LOADS_A:
        found = crossing(currents, load)
        if found[0] == -np.inf:
            results[load] = {"below": f"the held chain gives less than the load at {HOLD_V[0]:g} V"}
            continue
        if found[0] > HIGHEST_V:
            where = f"above {HOLD_V[-1]:g} V" if found[0] == np.inf else f"at {found[0]:.3f} V"
            results[load] = {"dropped": f"the held chain meets the load {where}"}
            continue
        cases[load] = {"preset": found[0], "ohms": found[1], "ratios": [k / (STAGES + 1) for k in range(1, STAGES + 1)],
                       "history": [], "runs": []}
    for step in range(MAX_STEPS):
        open_cases = {load: case for load, case in cases.items() if load not in results}
        if not open_cases:
            break
        figures = free_runs(header, netlist, folder, p_dbm, open_cases, c_l, tag, step)
        for load, one in figures.items():
            case = cases[load]
            case["history"].append((case["preset"], one["imbalance_na"]))
            case["runs"].append({**one, "preset": case["preset"], "steps": step + 1})
            case["ratios"] = min(case["runs"], key=lambda run: abs(run["imbalance_na"]))["ratios"]
            if abs(one["imbalance_na"]) <= TOLERANCE_NA:
                results[load] = case["runs"][-1]
            else:
                case["preset"] = next_preset(case["history"], case["ohms"])
    for load, case in cases.items():
        if load not in results:
            best = min(case["runs"], key=lambda run: abs(run["imbalance_na"]))
            results[load] = {**best, "unsettled": True}
        if "vl" in results[load] and results[load]["vl"] > HIGHEST_V:
            results[load] = {"dropped": f"V_L {results[load]['vl']:.4f} V"}
    return results


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    c_l = rf_run.reservoir_farads(Path(netlist).read_text(), os.environ.get("SIGNOFF_CAP", ""))
    print(f"vl_power at {corner}, C_L = {c_l * 1e12:.2f} pF, meter {METER_OHMS / 1e6:g} Mohm on V_L, "
          f"{rf_run.POINTS_PER_CYCLE} points a cycle, settled {SETTLE_CYCLES} cycles, V_L over the next {MEASURE_CYCLES}", flush=True)
    print(f"vl_power: the multiplier has no limiter, so a point whose V_L passes {HIGHEST_V:g} V is dropped", flush=True)

    # Two powers side by side, one ngspice each
    with ThreadPoolExecutor(JOBS) as pool:
        table = dict(zip(POWERS_DBM, pool.map(lambda p_dbm: power_point(header, netlist, folder, p_dbm, c_l), POWERS_DBM)))

    kept = dropped = below = 0
    for p_dbm, results in table.items():
        for load in LOADS_A:
            one = results[load]
            if "below" in one:
                below += 1
                print(f"vl_power point {p_dbm:g} dBm {load_name(load)}: not run, {one['below']}")
                continue
            if "dropped" in one:
                dropped += 1
                print(f"vl_power point {p_dbm:g} dBm {load_name(load)}: dropped, {one['dropped']} (above {HIGHEST_V:g} V)")
                continue
            kept += 1
            note = f", not within {TOLERANCE_NA:g} nA" if one.get("unsettled") else ""
            print(f"vl_power point {p_dbm:g} dBm {load_name(load)}: V_L {one['vl']:.4f} V, drift {one['drift_mv']:+.3f} mV, "
                  f"imbalance {one['imbalance_na']:+.1f} nA, {one['steps']} runs{note}")
    print(f"points = {kept}")
    print(f"dropped = {dropped}")
    print(f"not_run = {below}")


if __name__ == "__main__":
    post.guarded("vl_power", main, (BenchError, KeyError, ValueError))
