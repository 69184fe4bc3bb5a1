#!/usr/bin/env python3
"""Model against transistors"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from model import design, field, fitter  # noqa: E402
import conditions  # noqa: E402
import rf_run  # noqa: E402
from rf_run import BenchError  # noqa: E402
import post  # noqa: E402

STAGES = rf_run.STAGES

# Tester
TEST_FREQUENCY = design.TEST_FREQUENCY
TEST_PEAK_V = design.TEST_PEAK
METER_OHMS = design.METER_OHMS
METER_FARADS = 10e-12
# SCAN_CLK at the 100 ns that the flow times
SCAN_PERIOD_S = 100e-9
SCAN_EDGE_S = 2e-9
SCAN_SOURCE_OHMS = 50

# Chain's output at 100 MHz, V_L held
HOLD_V = np.round(np.arange(0.25, 1.40, 0.05), 3)
HOLD_SETTLE_CYCLES = 300
HOLD_MEASURE_CYCLES = 100

# State run of each code: the word shifted in with the carrier off and V_L held, then the
# housekeeping settled in test mode: HKOFF takes microseconds to stop it, and the 125 nA IREF
# charges the sink's mirror gates over about 100 us
STATE_STOP_S = 300e-6
STATE_STEP_S = 100e-9

# Sweep runs: each code goes on from its state under the carrier, settles and is measured. V_L
# settles with 20 pF and the meter's 10 pF behind the chain's output resistance, 1.2 Mohm at code 1
# at tt, so over tens of microseconds; each point is taken one Newton step on from the run, along
# the held chain's measured slope, and the step is printed.
SWEEP_POINTS_PER_CYCLE = 20
SWEEP_SETTLE_CYCLES = 50
SWEEP_MEASURE_CYCLES = 100
SWEEP_MAX_CODES = 12
SWEEP_JOBS = 2
WINDOW_V = fitter.WINDOW_V

# Field run at -15 dBm: V_L held either side of the target for the chain's line, then free.
# The match's tank needs a finer step than the chain alone, because Gear at 40 points a cycle damps
# it: held at 1.06 V at tt, the extracted chain took 5.116 uA at 40 points, 5.295 at 160 and 5.299
# at 320. The free runs' C_L dV_L/dt also moves by tens of nA with the step at reltol 1e-4, and
# at 1e-5 their 160 and 320 point runs agree within 3 nA.
FIELD_POINTS_PER_CYCLE = 160
FIELD_RELTOL = 1e-5
FIELD_HOLD_SPAN_V = 0.05
FIELD_SETTLE_CYCLES = 400
FIELD_MEASURE_CYCLES = 100
FIELD_STEPS = 4
FIELD_TOLERANCE_NA = 5.0

# Load: V_L between 1.0 V and 100 mV below the clamp, aimed at the middle
FLOOR_V = 1.0
CLAMP_MARGIN_V = 0.1


def stage_ic(prefix, volts, ratios):
    return [f".ic v({prefix}.n{k})={volts * ratio:.6f}" for k, ratio in zip(range(1, STAGES + 1), ratios)]


def held_chain_deck(header, netlist, holds, data_file):
    """The multiplier on the tester's carrier, one copy for each held V_L."""
    lines = ["multiplier on the test carrier with V_L held", f".include {header}", f".include {netlist}"]
    probes = []
    for index, volts in enumerate(holds):
        lines += [f"vsrc{index} src{index} 0 dc 0 sin(0 {TEST_PEAK_V} {TEST_FREQUENCY:.6g})",
                  f"rsrc{index} src{index} rf{index} 50",
                  f"xmult{index} rf{index} vl{index} 0 multiplier",
                  f"vhold{index} vl{index} 0 dc {volts:.6f}"]
        lines += stage_ic(f"xmult{index}", volts, [k / (STAGES + 1) for k in range(1, STAGES + 1)])
        probes += [f"i(vhold{index})"] + [f"v(xmult{index}.n{k})" for k in range(1, STAGES + 1)]
    period = 1 / TEST_FREQUENCY
    step = period / SWEEP_POINTS_PER_CYCLE
    stop = (HOLD_SETTLE_CYCLES + HOLD_MEASURE_CYCLES) * period + step
    control = [".options method=gear reltol=1e-4", ".control", "set num_threads=1", "set filetype=ascii",
               "save " + " ".join(probes), f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
               f"wrdata {data_file} " + " ".join(probes), ".endc"]
    return "\n".join([*lines, *control, ".end", ""])


def held_chain(header, netlist, folder):
    """Chain current (A, out of V_L) and stage ratios at each held V_L on the test carrier, the
    held values split over SWEEP_JOBS decks side by side."""
    groups = np.array_split(np.arange(len(HOLD_V)), SWEEP_JOBS)

    def run(index):
        holds = HOLD_V[groups[index]]
        data = folder / f"held{index}.txt"
        count, seconds = rf_run.run_ngspice(held_chain_deck(header, netlist, holds, data), folder, f"held{index}")
        t, columns = rf_run.read_data(data, len(holds) * (1 + STAGES))
        print(f"model_agreement: chain held at {len(holds)} V_L on the test carrier ({count} points, {seconds:.1f} s)", flush=True)
        return holds, t, columns

    period = 1 / TEST_FREQUENCY
    start = HOLD_SETTLE_CYCLES * period
    currents, ratios = [], []
    with ThreadPoolExecutor(SWEEP_JOBS) as pool:
        for holds, t, columns in pool.map(run, range(len(groups))):
            for index, volts in enumerate(holds):
                group = columns[index * (1 + STAGES):(index + 1) * (1 + STAGES)]
                # A DC source's current is positive into its plus node, which is V_L
                currents.append(float(np.mean(rf_run.cycle_averages(t, group[0], period, start, HOLD_MEASURE_CYCLES))))
                ratios.append([float(np.mean(rf_run.cycle_averages(t, node, period, start, HOLD_MEASURE_CYCLES))) / volts
                               for node in group[1:]])
    for volts, amps in zip(HOLD_V, currents):
        print(f"model_agreement:   {volts:.3f} V  {amps * 1e9:9.1f} nA", flush=True)
    return np.array(currents), ratios


def sink_deck(header, netlist, codes, data_file):
    """One sink a code on a common V_L, swept in DC."""
    lines = ["sink at each code, V_L swept", f".include {header}", f".include {netlist}", "vvl vl 0 dc 1"]
    probes = []
    for code in codes:
        bits = " ".join(f"b{code}_{k}" for k in range(5))
        lines += [f"iref{code} 0 iref{code} dc {design.SINK_LSB_A:.6g}", f"vs{code} vl vl{code} dc 0",
                  f"xsink{code} vl{code} 0 iref{code} {bits} sink"]
        lines += [f"vb{code}_{k} b{code}_{k} 0 dc {{vtest*{(code >> k) & 1}}}" for k in range(5)]
        probes.append(f"i(vs{code})")
    control = [".control", "set num_threads=1", "set filetype=ascii", f"dc vvl {HOLD_V[0]:.3f} {HOLD_V[-1]:.3f} 0.05",
               f"wrdata {data_file} " + " ".join(probes), ".endc"]
    return "\n".join([*lines, *control, ".end", ""])


def sink_currents(header, netlist, folder, codes):
    """Sink current (A) of each code at each held V_L."""
    data = folder / "sink.txt"
    rf_run.run_ngspice(sink_deck(header, netlist, codes, data), folder, "sink", strict=False)
    volts, columns = rf_run.read_data(data, len(codes))
    if volts.size != HOLD_V.size or np.max(np.abs(volts - HOLD_V)) > 1e-6:
        raise BenchError(f"the sink sweep gave {volts.size} points, expected {HOLD_V.size}")
    return {code: np.asarray(column) for code, column in zip(codes, columns)}


def crossing(chain, load):
    """V_L where the chain's current meets the load, by linear steps between held points, or None
    where they do not meet inside the held range."""
    net = chain - load
    for k in range(len(HOLD_V) - 1):
        if net[k] >= 0 > net[k + 1]:
            return float(HOLD_V[k] + net[k] * (HOLD_V[k + 1] - HOLD_V[k]) / (net[k] - net[k + 1]))
    return None


def pick_codes(presets, limit=SWEEP_MAX_CODES):
    """Codes whose preset lies in the fit window, at most limit of them spread evenly over log
    current, the lightest and heaviest kept."""
    inside = [code for code, volts in sorted(presets.items()) if volts is not None and WINDOW_V[0] <= volts <= WINDOW_V[1]]
    if len(inside) <= limit:
        return inside
    targets = np.geomspace(inside[0], inside[-1], limit)
    chosen = sorted({min(inside, key=lambda code: abs(np.log(code / target))) for target in targets})
    return chosen


def word_bits(code):
    """Update word of a sweep point: hk_off and mux_en set, mux_sel on VL, then the code."""
    return rf_run.scan_word(code, hk_off=1, mux_en=1)


def scan_sources(bits, vtest="{vtest}"):
    """PWL sources for reset, clock, data and load: reset released, the word shifted on rising
    clock edges, and one more edge with SCAN_LOAD high. Returns the lines and the load edge time."""
    period, edge = SCAN_PERIOD_S, SCAN_EDGE_S
    first = 2 * period
    rises = [first + k * period for k in range(len(bits) + 1)]
    clock = ["0 0"]
    for rise in rises:
        clock += [f"{rise:.4e} 0", f"{rise + edge:.4e} {vtest}", f"{rise + period / 2:.4e} {vtest}",
                  f"{rise + period / 2 + edge:.4e} 0"]
    # Data changes on the falling edge before each rising edge
    data, level = ["0 0"], 0
    for rise, bit in zip(rises, bits):
        change = rise - period / 2
        data += [f"{change:.4e} {vtest if level else 0}", f"{change + edge:.4e} {vtest if bit else 0}"]
        level = bit
    load_at = rises[-1]
    load = ["0 0", f"{load_at - period / 2:.4e} 0", f"{load_at - period / 2 + edge:.4e} {vtest}",
            f"{load_at + period / 2:.4e} {vtest}", f"{load_at + period / 2 + edge:.4e} 0"]
    reset = ["0 0", f"{period:.4e} 0", f"{period + edge:.4e} {vtest}"]
    lines = []
    for name, points in (("srstn", reset), ("sclk", clock), ("sin", data), ("sload", load)):
        lines += [f"v{name} {name}_src 0 pwl({' '.join(points)})", f"r{name} {name}_src {name} {SCAN_SOURCE_OHMS}"]
    return lines, load_at + edge


def word_text(code):
    return "".join(str(bit) for bit in word_bits(code))


def sweep_common(header, netlist, vvp, code, preset_word):
    """Tester and IP lines shared by a code's state run and its RF run."""
    args = f'"{vvp}"' + (f' "+word={word_text(code)}"' if preset_word else "")
    return [
        f".include {header}", f".include {netlist}",
        f".include {ROOT / 'spice' / 'junrect.spice'}", f".include {ROOT / 'spice' / 'scan_chain.spice'}",
        f".model scan_chain_vvp d_cosim simulation=\"ivlng\" sim_args=[{args}]",
        "rsrc src rf 50", "vddt vddt_src 0 dc {vtest}", "rddt vddt_src vddt 100",
        f"iref 0 iref dc {design.SINK_LSB_A:.6g}",
        "xdut rf vl 0 rst_n vddt sclk sin sload srstn sout iref atest junrect",
        f"rmeter atest 0 {METER_OHMS:g}", f"cmeter atest 0 {METER_FARADS:g}",
        "crst rst_n 0 10f", "rsout sout 0 1meg", ".options method=gear reltol=1e-4"]


def sweep_state_deck(header, netlist, vvp, code, volts, raw_file):
    """The tester's sequence with the carrier off and V_L held: reset, the word shifted in and
    loaded, then the housekeeping left to settle in test mode."""
    sources, _ = scan_sources(word_bits(code))
    step = STATE_STEP_S
    return "\n".join([
        f"junrect test mode state, code {code}", *sweep_common(header, netlist, vvp, code, False),
        "vsrc src 0 dc 0", *sources, f"vhold vl 0 dc {volts:.6f}",
        ".control", "set num_threads=1", "set filetype=ascii",
        f"tran {step:.3e} {STATE_STOP_S:.6e} {STATE_STOP_S * 0.99:.6e} {step:.3e} uic",
        f"write {raw_file}", ".endc", ".end", ""])


def sweep_state(header, netlist, vvp, folder, code, volts):
    """Node voltages of the IP outside the multiplier at the end of the state run, and the current
    that the IP then draws from the held V_L."""
    name = f"state{code}"
    raw = folder / f"{name}.raw"
    rf_run.run_ngspice(sweep_state_deck(header, netlist, vvp, code, volts, raw), folder, name, strict=False)
    text = raw.read_text()
    state = rf_run.last_point(text)
    nodes = rf_run.state_nodes(state, "v(xdut.", "v(xdut.xcore.xmult.")
    currents = rf_run.last_point(text, "current")
    if not nodes or "i(vhold)" not in currents:
        raise BenchError(f"{raw.name} holds no node of the IP or no current of the held V_L")
    # A DC source's current is positive into its plus node, so the IP's draw is its negative
    return nodes, -currents["i(vhold)"]


def sweep_deck(header, netlist, vvp, code, preset, ratios, state, data_file):
    """The whole IP in test mode at one code under the carrier, going on from its state run with
    the chain holding the loaded word and the scan pins idle."""
    period = 1 / TEST_FREQUENCY
    cycles = SWEEP_SETTLE_CYCLES + SWEEP_MEASURE_CYCLES
    step = period / SWEEP_POINTS_PER_CYCLE
    idle = [f"vsrstn srstn_src 0 dc {{vtest}}", "vsclk sclk_src 0 dc 0", "vsin sin_src 0 dc 0", "vsload sload_src 0 dc 0"]
    idle += [f"r{name} {name}_src {name} {SCAN_SOURCE_OHMS}" for name in ("srstn", "sclk", "sin", "sload")]
    ic = [f".ic v(vl)={preset:.6f} v(atest)={preset:.6f}", *stage_ic("xdut.xcore.xmult", preset, ratios)]
    ic += [f".ic {node}={value:.9g}" for node, value in sorted(state.items()) if node not in ("v(vl)", "v(atest)")]
    lines = [
        f"junrect test sweep, code {code}", *sweep_common(header, netlist, vvp, code, True),
        f"vsrc src 0 dc 0 sin(0 {TEST_PEAK_V} {TEST_FREQUENCY:.6g})", *idle, *ic,
        ".control", "set num_threads=1", "set filetype=ascii", "save v(vl) v(atest)",
        f"tran {step:.4e} {cycles * period + step:.6e} 0 {step:.4e}",
        f"wrdata {data_file} v(vl) v(atest)", ".endc", ".end", ""]
    return "\n".join(lines), cycles


def sweep_point(header, netlist, vvp, folder, code, target, ratios, c_l, chain_at, conductance):
    """One code from its state run at target. The IP's draw there, against the held chain's current
    chain_at(V), moves the preset one Newton step along conductance(V), the slope of the net
    current out of V_L."""
    name = f"sweep{code}"
    state, draw = sweep_state(header, netlist, vvp, folder, code, target)
    preset = target + (chain_at(target) - draw) / conductance(target)
    deck, cycles = sweep_deck(header, netlist, vvp, code, preset, ratios, state, folder / f"{name}.txt")
    count, seconds = rf_run.run_ngspice(deck, folder, name)
    t, (v_l, atest) = rf_run.read_data(folder / f"{name}.txt", 2)
    rf_run.check_start(v_l, preset, name)
    period = 1 / TEST_FREQUENCY
    start = (cycles - SWEEP_MEASURE_CYCLES) * period
    on_pad = rf_run.cycle_averages(t, atest, period, start, SWEEP_MEASURE_CYCLES)
    on_rail = rf_run.cycle_averages(t, v_l, period, start, SWEEP_MEASURE_CYCLES)
    read = float(np.mean(on_pad))
    # The meter's capacitance hangs on V_L through the mux
    imbalance = rf_run.imbalance_na(on_rail, period, c_l + METER_FARADS)
    step = imbalance * 1e-9 / conductance(read)
    figures = {"code": code, "i_l_a": code * design.SINK_LSB_A, "v_l_v": read + step, "read_v": read,
               "rail_v": float(np.mean(on_rail)), "drift_mv": rf_run.drift_mv(on_pad), "step_mv": step * 1e3,
               "imbalance_na": imbalance, "points": count}
    print(f"model_agreement: code {code:2d} draws {draw * 1e9:.1f} nA at {target:.4f} V, preset {preset:.4f} V, "
          f"ATEST {read:.4f} V, V_L {figures['rail_v']:.4f} V, "
          f"drift {figures['drift_mv']:+.2f} mV, imbalance {imbalance:+.1f} nA, point {figures['v_l_v']:.4f} V "
          f"({step * 1e3:+.1f} mV; {count} points, {seconds:.1f} s)", flush=True)
    return figures


def worst(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise BenchError("no value to take the worst of")
    return max(values, key=abs)


def window_summary(points):
    """Points in the fit window, the span of their sink currents, and the worst drift and Newton
    step over every point run. Where no point was run there is no drift or step to print, so
    their rows find no figure."""
    inside = [point for point in points if WINDOW_V[0] <= point["v_l_v"] <= WINDOW_V[1]]
    currents = [point["i_l_a"] for point in inside]
    summary = {"points": len(inside), "span": max(currents) / min(currents) if currents else 0.0}
    if points:
        summary["sweep_drift_mv"] = worst([point["drift_mv"] for point in points])
        summary["sweep_step_mv"] = worst([point["step_mv"] for point in points])
    return summary


def write_sweep(path, points):
    lines = ["# test sweep of model_agreement: code, programmed sink current, V_L on ATEST", "code,i_l_a,v_l_v"]
    lines += [f"{point['code']},{point['i_l_a']:.6e},{point['v_l_v']:.6f}" for point in points]
    path.write_text("\n".join(lines) + "\n")


def field_deck(header, netlist, p_dbm, holds, load, preset, ratios, data_file, cycles):
    """The multiplier behind the match: copies with V_L held, and one with the load and preset."""
    lines = [f"multiplier at {p_dbm:g} dBm", f".include {header}", f".include {netlist}",
             f".include {ROOT / 'spice' / 'lmatch.spice'}"]
    probes = []
    copies = [(f"h{index}", volts) for index, volts in enumerate(holds)]
    if load is not None:
        copies.append(("free", None))
    for name, volts in copies:
        lines += [f"vsrc{name} src{name} 0 dc 0 sin(0 {rf_run.source_peak_v(p_dbm):.6g} 915meg)",
                  f"rsrc{name} src{name} in{name} 50", f"xmatch{name} in{name} rf{name} 0 lmatch",
                  f"xmult{name} rf{name} vl{name} 0 multiplier"]
        if volts is None:
            lines += [f"iload vl{name} 0 dc {load:.6g}", f".ic v(vl{name})={preset:.6f}"]
            lines += stage_ic(f"xmult{name}", preset, ratios)
            probes.append(f"v(vl{name})")
        else:
            lines.append(f"vhold{name} vl{name} 0 dc {volts:.6f}")
            lines += stage_ic(f"xmult{name}", volts, ratios)
            probes.append(f"i(vhold{name})")
    period = 1 / 915e6
    step = period / FIELD_POINTS_PER_CYCLE
    control = [f".options method=gear reltol={FIELD_RELTOL:g}", ".control", "set num_threads=1", "set filetype=ascii",
               "save " + " ".join(probes), f"tran {step:.4e} {cycles * period + step:.6e} 0 {step:.4e}",
               f"wrdata {data_file} " + " ".join(probes), ".endc"]
    return "\n".join([*lines, *control, ".end", ""])


def field_point(header, netlist, folder, p_dbm, target, c_l):
    """Transistors at p_dbm with V_L at target: the chain's line from two held V_L either side
    gives the load, then free runs at that load, preset on the line and moved by Newton steps
    along it, give V_L."""
    period = 1 / 915e6
    cycles = FIELD_SETTLE_CYCLES + FIELD_MEASURE_CYCLES
    holds = (target - FIELD_HOLD_SPAN_V, target + FIELD_HOLD_SPAN_V)
    ratios = [k / (STAGES + 1) for k in range(1, STAGES + 1)]
    data = folder / "field_line.txt"
    rf_run.run_ngspice(field_deck(header, netlist, p_dbm, holds, None, 0, ratios, data, cycles), folder, "field_line")
    t, currents = rf_run.read_data(data, 2)
    start = FIELD_SETTLE_CYCLES * period
    points = [(volts, float(np.mean(rf_run.cycle_averages(t, amps, period, start, FIELD_MEASURE_CYCLES))))
              for volts, amps in zip(holds, currents)]
    volts, ohms = rf_run.line_through(*points)
    load = (volts - target) / ohms
    print(f"model_agreement: chain at {p_dbm:g} dBm gives " + ", ".join(f"{amps * 1e6:.3f} uA at {held:.3f} V" for held, amps in points)
          + f"; {load * 1e6:.3f} uA meets {target:.3f} V", flush=True)
    preset, history = target, []
    for step in range(FIELD_STEPS):
        name = f"field{step}"
        rf_run.run_ngspice(field_deck(header, netlist, p_dbm, (), load, preset, ratios, folder / f"{name}.txt", cycles), folder, name)
        t, (v_l,) = rf_run.read_data(folder / f"{name}.txt", 1)
        rf_run.check_start(v_l, preset, name)
        averages = rf_run.cycle_averages(t, v_l, period, start, FIELD_MEASURE_CYCLES)
        imbalance = rf_run.imbalance_na(averages, period, c_l)
        level, drift = float(np.mean(averages)), rf_run.drift_mv(averages)
        print(f"model_agreement: field run {step} preset {preset:.4f} V, V_L {level:.4f} V, drift {drift:+.2f} mV, "
              f"imbalance {imbalance:+.1f} nA", flush=True)
        history.append((preset, imbalance, level, drift))
        if abs(imbalance) <= FIELD_TOLERANCE_NA:
            break
        # The imbalance falls as the preset rises, along the chain's output resistance
        preset += imbalance * 1e-9 * ohms
    best = min(history, key=lambda run: abs(run[1]))
    return {"load": load, "vl": best[2], "drift_mv": best[3], "imbalance_na": best[1]}


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    cap_corner = os.environ.get("SIGNOFF_CAP", "")
    c_l = rf_run.reservoir_farads(Path(netlist).read_text(), cap_corner)
    print(f"model_agreement at {corner}, C_L = {c_l * 1e12:.2f} pF", flush=True)

    # Chain and sink, then a preset for every code
    chain, ratios = held_chain(header, netlist, folder)
    codes = list(range(1, 32))
    sinks = sink_currents(header, netlist, folder, codes)
    meter = HOLD_V / METER_OHMS
    presets = {code: crossing(chain, sinks[code] + meter) for code in codes}
    chosen = pick_codes(presets)
    inside = sum(1 for volts in presets.values() if volts is not None and WINDOW_V[0] <= volts <= WINDOW_V[1])
    print(f"model_agreement: {inside} codes preset inside {WINDOW_V[0]} to {WINDOW_V[1]} V, running {chosen}", flush=True)

    # Sweep
    vvp = rf_run.compile_scan_chain(folder / "scan_chain.vvp")

    def run(code):
        volts = presets[code]
        nearest = int(np.argmin(np.abs(HOLD_V - volts)))
        net = chain - sinks[code] - meter
        return sweep_point(header, netlist, vvp, folder, code, volts, ratios[nearest], c_l,
                           lambda v: float(np.interp(v, HOLD_V, chain)),
                           lambda v: -float(np.interp(v, HOLD_V[:-1] + 0.025, np.diff(net) / np.diff(HOLD_V))))

    with ThreadPoolExecutor(SWEEP_JOBS) as pool:
        points = list(pool.map(run, chosen))
    sweep = folder / "sweep.csv"
    write_sweep(sweep, points)
    rf_run.print_figures(window_summary(points))

    # Fit; a sweep that the fitter refuses ends the bench with the sweep's figures printed and no
    # model figure, so that the rows of the fit and the model find none
    try:
        fit = fitter.fit_file(sweep)
    except fitter.SweepError as error:
        print(f"model_agreement: the fitter refuses the sweep, so the model is not run: {error}", flush=True)
        return
    print(f"i_s_na = {fit.i_s * 1e9:.6g}")
    print(f"n_phi_t_mv = {fit.n_phi_t * 1e3:.6g}")
    print(f"offset_na = {fit.offset * 1e9:.6g}")
    print(f"fit_rms_mv = {fit.rms * 1e3:.6g}")

    # Transistors at -15 dBm with V_L between 1.0 V and 100 mV below the clamp, then the model at
    # their load
    p_dbm = conditions.of("rf_m15dbm")["pin_dbm"]
    target = (FLOOR_V + design.CLAMP_V - CLAMP_MARGIN_V) / 2
    transistors = field_point(header, netlist, folder, p_dbm, target, c_l)
    model_v = field.predict(p_dbm, transistors["load"], fit.i_s, fit.n_phi_t, corner, housekeeping=0.0).v_l
    print(f"load_ua = {transistors['load'] * 1e6:.6g}")
    print(f"model_vl = {model_v:.6g}")
    print(f"transistor_vl = {transistors['vl']:.6g}")
    print(f"field_drift_mv = {transistors['drift_mv']:.6g}")
    print(f"field_residual_na = {transistors['imbalance_na']:.6g}")
    print(f"vl_error_mv = {(model_v - transistors['vl']) * 1e3:.6g}")

if __name__ == "__main__":
    post.guarded("model_agreement", main, (BenchError, KeyError, ValueError, fitter.SweepError))
