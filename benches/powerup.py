#!/usr/bin/env python3
"""Housekeeping power-up along the chain's line"""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import conditions  # noqa: E402
import rf_run  # noqa: E402
from rf_run import BenchError  # noqa: E402

FREQUENCY = 915e6

# Power-up length and largest steps, so at least 6,000 time points. Where ngspice stops with
# "timestep too small", as it did where the limiter's clamp trips near 10 us, the run is repeated
# with the next smaller step.
STOP_S = 300e-6
STEPS_S = (50e-9, 20e-9)
LINE_EDGE_S = 100e-9
DRIFT_SHARE = 0.1

# Brown-out: the -15 dBm power-up, the carrier off for at most FALL_S, and the re-entering line
# once V_L is REENTRY_BELOW_V under the fall of reset
FALL_S = 15e-6
REENTRY_BELOW_V = 0.1
AFTER_REENTRY_S = 200e-6

# Carrier gap: the -15 dBm power-up, the gap line for each gap, then the step line, each edge in
# 20 RF cycles. Reset is judged wherever it was released and V_L stayed above GAP_FLOOR_V, which
# is the highest release less the hysteresis, so a fall of V_L to that level never asks for reset.
GAP_EDGE_S = 20 / FREQUENCY
AFTER_GAP_STEP_S = 100e-6
GAP_FLOOR_V = 0.90

# Carrier arrival: the tag settles for ARRIVAL_SETTLE_S along a line, then its load goes and the
# arrival line takes over, each in 20 RF cycles. The run goes on for AFTER_GAP_STEP_S. The hold
# case's load is the line's current at hold_v less what the housekeeping draws there, taken from
# HOLD_STOP_S with V_L held, averaged over the last HOLD_MEAN_S.
ARRIVAL_SETTLE_S = 350e-6
HOLD_STOP_S = 200e-6
HOLD_MEAN_S = 50e-6
PEAK_LIMIT_V = 1.45

# The tag's load fades out below LOAD_KNEE_V, as its logic draws nothing without a supply; a
# constant current would pull V_L below ground before the line is up and after it goes
LOAD_KNEE_V = 0.1

# Reservoir of the kit's MIM capacitor, four plates as in the multiplier, 20 pF
RESERVOIR = ["xcl{0} vl 0 cap_cmim w=57.7e-6 l=57.7e-6 m=1".format(index) for index in range(1, 5)]
HOUSEKEEPING = [
    "xhk vl 0 rst_n vddt sclk sdata sload srstn iref atest code0 code1 code2 code3 code4 mux_sel mux_en hk_bit junrect_housekeeping",
    "crst rst_n 0 10f",
    "catest atest 0 2p",
]


def crossings(t, v_l, rst_n):
    """(time, 'rise' or 'fall', V_L) at every change of RST_N between low and high, interpolated
    on RST_N - V_L / 2."""
    t, v_l, rst_n = (np.asarray(array, float) for array in (t, v_l, rst_n))
    if t.size < 2 or t.size != v_l.size or t.size != rst_n.size or not np.all(np.isfinite(v_l)) or not np.all(np.isfinite(rst_n)):
        raise BenchError("the waveform is too short, uneven or not finite")
    margin = rst_n - 0.5 * v_l - rf_run.HIGH_ABOVE_HALF_V
    found = []
    for index in np.nonzero((margin[:-1] > 0) != (margin[1:] > 0))[0]:
        share = margin[index] / (margin[index] - margin[index + 1])
        when = t[index] + share * (t[index + 1] - t[index])
        found.append((float(when), "rise" if margin[index + 1] > 0 else "fall", float(np.interp(when, t, v_l))))
    return found


def release(t, v_l, rst_n, after=0.0):
    """(released, V_L at release, time of release): RST_N rose after the given time and did not
    fall again to the end of the run."""
    edges = [edge for edge in crossings(t, v_l, rst_n) if edge[0] >= after]
    rises = [edge for edge in edges if edge[1] == "rise"]
    if not rises:
        return False, None, None
    first = rises[0]
    fell = any(edge[1] == "fall" and edge[0] > first[0] for edge in edges)
    return not fell, first[2], first[0]


def first_fall(t, v_l, rst_n, after=0.0):
    """(time, V_L) where RST_N first falls after the given time, or None."""
    for when, kind, volts in crossings(t, v_l, rst_n):
        if kind == "fall" and when >= after:
            return when, volts
    return None


def drift_mv(t, v_l, share=DRIFT_SHARE):
    """V_L at the end less V_L where the last share of the run begins, in mV."""
    t, v_l = np.asarray(t, float), np.asarray(v_l, float)
    if t.size < 2 or not 0 < share < 1:
        raise BenchError("no run to take a drift from")
    start = t[-1] - share * (t[-1] - t[0])
    return float((v_l[-1] - np.interp(start, t, v_l)) * 1e3)


def peak_in_tail(values, share=0.05):
    """The highest value lies in the last share of the series, so the series may still rise."""
    values = np.asarray(values, float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise BenchError("no series to find a peak in")
    return bool(np.argmax(values) >= (1 - share) * values.size)


def housekeeping_deck(title, header, netlist, feed, load, data_file, stop, step, probes=("v(vl)", "v(rst_n)"), load_envelope=None):
    """The housekeeping on the reservoir and the tag's load, fed by the given source lines."""
    body = [
        title,
        f".include {header}", f".include {netlist}", f".include {ROOT / 'spice' / 'junrect.spice'}",
        *feed,
        *RESERVOIR,
        load_line(load, load_envelope),
        *HOUSEKEEPING,
    ]
    return "\n".join([*body, *control(stop, step, data_file, probes), ".end", ""])


def powerup_deck(header, netlist, line, load, data_file, stop=STOP_S, step=STEPS_S[0]):
    volts, ohms = line
    feed = [f"vline line 0 pwl(0 0 {LINE_EDGE_S:.3e} {volts:.6f})", f"rline line vl {ohms:.6g}"]
    return housekeeping_deck("housekeeping power-up along the chain's line", header, netlist, feed, load, data_file, stop, step)


def load_line(load, envelope=None):
    scale = "" if envelope is None else f"v({envelope})*"
    return f"bload vl 0 i={{{scale}{load:.6g}*max(0, min(1, v(vl)/{LOAD_KNEE_V:g}))}}"


def brownout_deck(header, netlist, first, second, load, off_at, back_at, data_file, stop, step=STEPS_S[0]):
    """The carrier's envelope scales each line's current, because a resistor would drain V_L once
    its source falls, where the chain's diodes block."""
    edge = f"{LINE_EDGE_S:.3e}"
    on = f"min(1, max(0, time/{edge})) - min(1, max(0, (time-{off_at:.6e})/{edge}))"
    back = f"min(1, max(0, (time-{back_at:.6e})/{edge}))"
    feed = [f"bfirst 0 vl i={{({on})*({first[0]:.6f}-v(vl))/{first[1]:.6g}}}",
            f"bsecond 0 vl i={{({back})*({second[0]:.6f}-v(vl))/{second[1]:.6g}}}"]
    return housekeeping_deck("housekeeping brown-out along the chain's lines", header, netlist, feed, load, data_file, stop, step)


def envelope_feed(envelopes, lines):
    """A PWL source env_NAME for each envelope, and for each named line (volts, ohms) a current
    into V_L scaled by its envelope, so that ngspice lands on every edge."""
    feed = []
    for name, corners in envelopes.items():
        points = " ".join(f"{when:.9e} {level:g}" for when, level in corners)
        feed.append(f"venv_{name} env_{name} 0 pwl({points})")
        if name in lines:
            volts, ohms = lines[name]
            feed.append(f"b{name} 0 vl i={{v(env_{name})*max(0, {volts:.6f}-v(vl))/{ohms:.6g}}}")
    return feed


def gap_deck(header, netlist, lines, load, gap_at, gap_s, data_file, stop, step=STEPS_S[0]):
    """The -15 dBm line until gap_at, the gap line for gap_s, then the step line. Each envelope is
    a PWL source, so that ngspice lands on its edges; no line draws current from V_L, where the
    chain's diodes block."""
    first, gap, second = lines
    rise_at = gap_at + gap_s
    envelopes = {
        "first": [(0, 0), (LINE_EDGE_S, 1), (gap_at, 1), (gap_at + GAP_EDGE_S, 0)],
        "gap": [(0, 0), (gap_at, 0), (gap_at + GAP_EDGE_S, 1), (rise_at, 1), (rise_at + GAP_EDGE_S, 0)],
        "second": [(0, 0), (rise_at, 0), (rise_at + GAP_EDGE_S, 1)],
    }
    feed = envelope_feed(envelopes, {"first": first, "gap": gap, "second": second})
    return housekeeping_deck("housekeeping through a carrier gap along the chain's lines", header, netlist, feed, load, data_file, stop, step)


def gap_figures(t, v_l, rst_n, gap_at, rise_at, floor=GAP_FLOOR_V):
    """Reset through one carrier gap: whether it was released before the gap, whether RST_N then
    stayed high to the end, and from the gap on the lowest V_L, the least RST_N over V_L / 2, V_L
    when the step line arrives and the peak after it."""
    t, v_l, rst_n = (np.asarray(array, float) for array in (t, v_l, rst_n))
    if t.size < 2 or t[-1] <= rise_at:
        raise BenchError("the run ends before the step line arrives")
    before, gap = t <= gap_at, t >= gap_at
    released, _, when = release(t[before], v_l[before], rst_n[before])
    vl_min = float(np.min(v_l[gap]))
    figures = {"released": int(released), "vl_min_v": vl_min, "vl_rise_v": float(np.interp(rise_at, t, v_l)),
               "vl_peak_v": float(np.max(v_l[t >= rise_at])), "rst_margin_v": float(np.min(rst_n[gap] - 0.5 * v_l[gap]))}
    if not released:
        return figures | {"judged": 0, "rst_high": 0}
    after = t >= when
    return figures | {"judged": int(vl_min >= floor), "rst_high": int(bool(np.all(rf_run.high(v_l[after], rst_n[after]))))}


def gap_verdict(results):
    """1 where every gap was released and every judged gap kept RST_N high, and at least one gap
    was judged."""
    if not results:
        raise BenchError("no gap was run")
    held = all(result["released"] and (not result["judged"] or result["rst_high"]) for result in results)
    judged = sum(result["judged"] for result in results)
    return {"judged": judged, "rst_high": int(held and judged > 0)}


def hold_deck(header, netlist, volts, data_file, step=STEPS_S[0]):
    """The housekeeping with V_L ramped to the given level in 10 us and held there."""
    feed = [f"vsup sup 0 pwl(0 0 10e-6 {volts:.6f})", "rsup sup vl 1"]
    return housekeeping_deck("housekeeping current with V_L held", header, netlist, feed, 0.0, data_file, HOLD_STOP_S, step,
                             probes=("v(vl)", "i(vsup)"))


def held_current(t, amps, mean_s=HOLD_MEAN_S):
    """Mean current drawn from the holding supply over the last mean_s; a supply's current is
    positive into its plus node, so the draw is its negative."""
    t, amps = np.asarray(t, float), np.asarray(amps, float)
    if t.size < 2 or t.size != amps.size or not np.all(np.isfinite(amps)) or t[-1] - t[0] < 2 * mean_s:
        raise BenchError("the held run is too short, uneven or not finite")
    tail = t >= t[-1] - mean_s
    return float(-np.trapezoid(amps[tail], t[tail]) / (t[tail][-1] - t[tail][0]))


def hold_load(line, volts, housekeeping_a):
    """The load under which the line settles at the given V_L beside the housekeeping."""
    line_volts, ohms = line
    load = (line_volts - volts) / ohms - housekeeping_a
    if load <= 0:
        raise BenchError(f"the line ({line_volts:.3f} V behind {ohms:.4g} ohm) can't hold {volts:.3f} V beside "
                         f"{housekeeping_a * 1e9:.1f} nA of housekeeping")
    return load


def arrival_deck(header, netlist, lines, load, arrive_at, data_file, stop, step=STEPS_S[0]):
    """The settling line with the load until arrive_at; then the load goes and the arrival line
    takes over, each in 20 RF cycles."""
    first, second = lines
    envelopes = {
        "first": [(0, 0), (LINE_EDGE_S, 1), (arrive_at, 1), (arrive_at + GAP_EDGE_S, 0)],
        "second": [(0, 0), (arrive_at, 0), (arrive_at + GAP_EDGE_S, 1)],
        "load": [(0, 1), (arrive_at, 1), (arrive_at + GAP_EDGE_S, 0)],
    }
    feed = envelope_feed(envelopes, {"first": first, "second": second})
    return housekeeping_deck("housekeeping when a carrier arrives on a settled tag", header, netlist, feed, load, data_file, stop, step,
                             probes=("v(vl)", "v(rst_n)", "v(xhk.xlim.g)"), load_envelope="env_load")


def arrival_figures(t, v_l, gate, arrive_at, limit=PEAK_LIMIT_V, settle_s=20e-6):
    """V_L and the shunt gate when the line arrives, V_L's drift over the settle_s before it, and
    after it the peak of V_L and the time that V_L spends above the limit."""
    t, v_l, gate = (np.asarray(array, float) for array in (t, v_l, gate))
    if t.size < 2 or t.size != v_l.size or t.size != gate.size or not np.all(np.isfinite(v_l)) or not np.all(np.isfinite(gate)):
        raise BenchError("the waveform is too short, uneven or not finite")
    if t[0] > arrive_at - settle_s or t[-1] <= arrive_at:
        raise BenchError("the run does not span the arrival")
    after = t >= arrive_at
    above = (v_l[after] > limit).astype(float)
    return {"vl_arrival_v": float(np.interp(arrive_at, t, v_l)), "g_arrival_v": float(np.interp(arrive_at, t, gate)),
            "settle_drift_mv": float((np.interp(arrive_at, t, v_l) - np.interp(arrive_at - settle_s, t, v_l)) * 1e3),
            "vl_peak_v": float(np.max(v_l[after])), "above_us": float(np.trapezoid(above, t[after]) * 1e6)}


def control(stop, step, data_file, probes=("v(vl)", "v(rst_n)")):
    names = " ".join(probes)
    return [".options method=gear reltol=1e-4", ".control", "set num_threads=1", "set filetype=ascii", f"save {names}",
            f"tran {step:.3e} {stop:.6e} 0 {step:.3e} uic", f"wrdata {data_file} {names}", ".endc"]


def simulate_probes(deck_for, folder, name, columns):
    points, seconds = rf_run.run_smaller(deck_for, STEPS_S, folder, name, strict=False)
    t, values = rf_run.read_data(folder / f"{name}.txt", columns)
    print(f"powerup: {name} ran {t[-1] * 1e6:.0f} us in {points} points, {seconds:.1f} s", flush=True)
    return t, values


def simulate(deck_for, folder, name):
    t, (v_l, rst_n) = simulate_probes(deck_for, folder, name, 2)
    return t, v_l, rst_n


def powerup(case, header, netlist, folder):
    line = rf_run.chain_line(header, netlist, case["pin_dbm"], FREQUENCY, folder, "line")[1]
    t, v_l, rst_n = simulate(lambda step: powerup_deck(header, netlist, line, case["load_a"], folder / "powerup.txt", step=step), folder, "powerup")
    released, release_v, when = release(t, v_l, rst_n)
    figures = {"released": int(released)}
    if release_v is None:
        print("powerup: reset never released", flush=True)
    else:
        print(f"powerup: reset {'released' if released else 'rose, then fell again'} at {when * 1e6:.2f} us", flush=True)
        figures["release_v"] = release_v
    figures |= {"vl_peak": float(np.max(v_l)), "vl_end": float(v_l[-1]), "drift_mv": drift_mv(t, v_l),
                "line_v": line[0], "line_kohm": line[1] / 1e3}
    return figures


def brownout(case, header, netlist, folder):
    first = rf_run.chain_line(header, netlist, case["pin_dbm"], FREQUENCY, folder, "line")[1]
    second = rf_run.chain_line(header, netlist, case["reentry_dbm"], FREQUENCY, folder, "line_reentry")[1]
    load = case["load_a"]

    # Power up, then the carrier off until V_L has fallen past reset
    stop = STOP_S + FALL_S
    t, v_l, rst_n = simulate(lambda step: brownout_deck(header, netlist, first, second, load, STOP_S, 1.0, folder / "fall.txt", stop, step), folder, "fall")
    before = t <= STOP_S
    released, _, _ = release(t[before], v_l[before], rst_n[before])
    figures = {"released_before": int(released), "vl_before": float(np.interp(STOP_S, t, v_l))}
    fall = first_fall(t, v_l, rst_n, STOP_S)
    if not released or fall is None:
        print(f"powerup: {'reset never released before the carrier went off' if not released else 'reset did not fall'}; "
              f"V_L reached {np.min(v_l[~before]):.3f} V", flush=True)
        return figures | {"fall_v": 0.0, "released_after": 0}
    figures["fall_v"] = fall[1]
    target = fall[1] - REENTRY_BELOW_V
    below = np.nonzero((t > fall[0]) & (v_l <= target))[0]
    if below.size == 0:
        raise BenchError(f"V_L did not fall to {target:.3f} V within {FALL_S * 1e6:.0f} us of the carrier going off")
    back_at = float(t[below[0]])
    print(f"powerup: reset fell at {fall[1]:.3f} V, {(fall[0] - STOP_S) * 1e6:.2f} us after the carrier went off; "
          f"the {case['reentry_dbm']:g} dBm line returns at {target:.3f} V", flush=True)

    # Again, with the re-entering line
    stop = back_at + AFTER_REENTRY_S
    t, v_l, rst_n = simulate(lambda step: brownout_deck(header, netlist, first, second, load, STOP_S, back_at, folder / "reentry.txt", stop, step),
                             folder, "reentry")
    after = t >= back_at
    again, release_v, _ = release(t, v_l, rst_n, back_at)
    figures |= {"reentry_peak_v": float(np.max(v_l[after])), "released_after": int(again), "vl_end": float(v_l[-1]),
                "drift_mv": drift_mv(t[after], v_l[after])}
    if release_v is not None:
        figures["release_after_v"] = release_v
    return figures


def carrier_gap(case, header, netlist, folder):
    """One power-up along the first line for each gap. The row holds every gap where reset was
    released and V_L stayed above the floor, and at least one gap must be held to it."""
    lines = [rf_run.chain_line(header, netlist, case[key], FREQUENCY, folder, f"line_{key}")[1]
             for key in ("pin_dbm", "gap_dbm", "step_dbm")]
    figures, results = {}, []
    for gap_us in case["gaps_us"]:
        gap_s, name = gap_us * 1e-6, f"gap{gap_us:g}us"
        stop = STOP_S + gap_s + AFTER_GAP_STEP_S
        t, v_l, rst_n = simulate(lambda step: gap_deck(header, netlist, lines, case["load_a"], STOP_S, gap_s, folder / f"{name}.txt", stop, step),
                                 folder, name)
        result = gap_figures(t, v_l, rst_n, STOP_S, STOP_S + gap_s)
        print(f"powerup: {name}: V_L {result['vl_rise_v']:.3f} V when the {case['step_dbm']:g} dBm line arrives, "
              f"RST_N {'high throughout' if result['rst_high'] else 'low after the release'}"
              f"{'' if result['judged'] else ', not judged'}", flush=True)
        results.append(result)
        figures |= {f"{name}_{key}": value for key, value in result.items()}
    return figures | gap_verdict(results)


def carrier_arrival(case, header, netlist, folder):
    """The light case settles at pin_dbm with load_a, the hold case at hold_dbm with the load that
    holds V_L at hold_v; each then loses its load as the step line arrives."""
    step_line = rf_run.chain_line(header, netlist, case["step_dbm"], FREQUENCY, folder, "line_step")[1]
    light_line = rf_run.chain_line(header, netlist, case["pin_dbm"], FREQUENCY, folder, "line_light")[1]
    hold_line = rf_run.chain_line(header, netlist, case["hold_dbm"], FREQUENCY, folder, "line_hold")[1]
    t, (_, amps) = simulate_probes(lambda step: hold_deck(header, netlist, case["hold_v"], folder / "held.txt", step), folder, "held", 2)
    housekeeping_a = held_current(t, amps)
    hold_a = hold_load(hold_line, case["hold_v"], housekeeping_a)
    print(f"powerup: housekeeping draws {housekeeping_a * 1e9:.1f} nA at {case['hold_v']:.3f} V; "
          f"{hold_a * 1e6:.3f} uA holds the {case['hold_dbm']:g} dBm line there", flush=True)
    figures = {"housekeeping_hold_na": housekeeping_a * 1e9, "hold_load_ua": hold_a * 1e6}
    stop = ARRIVAL_SETTLE_S + AFTER_GAP_STEP_S
    for name, line, load in (("light", light_line, case["load_a"]), ("hold", hold_line, hold_a)):
        t, (v_l, _, gate) = simulate_probes(lambda step: arrival_deck(header, netlist, (line, step_line), load, ARRIVAL_SETTLE_S,
                                                                       folder / f"{name}.txt", stop, step), folder, name, 3)
        result = arrival_figures(t, v_l, gate, ARRIVAL_SETTLE_S)
        print(f"powerup: {name}: V_L {result['vl_arrival_v']:.3f} V and G {result['g_arrival_v']:.3f} V when the "
              f"{case['step_dbm']:g} dBm line arrives; peak {result['vl_peak_v']:.3f} V, {result['above_us']:.2f} us above "
              f"{PEAK_LIMIT_V:g} V", flush=True)
        figures |= {f"{name}_{key}": value for key, value in result.items()}
    return figures


def main(bench):
    case = conditions.of(bench)
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"powerup: {bench} at {os.environ.get('SIGNOFF_CORNER', 'tt')}, {case['pin_dbm']:g} dBm, {case['load_a'] * 1e6:g} uA", flush=True)
    if "gaps_us" in case:
        figures = carrier_gap(case, header, netlist, folder)
    elif "hold_v" in case:
        figures = carrier_arrival(case, header, netlist, folder)
    elif "reentry_dbm" in case:
        figures = brownout(case, header, netlist, folder)
    else:
        figures = powerup(case, header, netlist, folder)
    rf_run.print_figures(figures)


if __name__ == "__main__":
    rf_run.command("powerup", main)
