#!/usr/bin/env python3
"""RF bench with a solved preset"""
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import design, presets  # noqa: E402

STAGES = 7
CAP_AREA_F_PER_UM2 = 1.5e-15
CAP_CORNER = {"wcs": 1.1, "bcs": 0.9, "": 1.0, "typ": 1.0}

# Solver and run limits, by count
# The solver stops at half the 10 nA row, because the longer last run still drifts a little
TOLERANCE_NA = 5.0
MAX_STEPS = 10
SETTLE_CYCLES = 400
MEASURE_CYCLES = 100

# Solver runs after the first start from the stage ratios of the run nearest balance, so they
# settle for half as long and fit the slope over fewer cycles
RESETTLE_CYCLES = 200
SLOPE_CYCLES = 60

# The chain's line runs through two points at least this far apart; with one point, or a pair
# whose current does not fall, its slope is that of a diode chain, (STAGES + 1) n phi_t / I
LINE_MIN_SPAN_V = 2e-3
CHAIN_NPHIT_V = 0.035

# Within this imbalance a run that started from the chain's line adds its imbalance to the
# state run's extra current
NEAR_NA = 1000.0
MAX_EXTRA_A = 2e-6
POINTS_PER_CYCLE = 40
MAX_POINTS = 300_000

# Housekeeping state: V_L ramps to the preset with the carrier off, then holds long enough for
# the reference, reset and limiter to settle; its last point starts every RF run
STATE_RAMP_S = 20e-6
STATE_HOLD_S = 480e-6
STATE_WINDOW_S = 10e-6
START_TOLERANCE_V = 2e-3


class BenchError(RuntimeError):
    pass


def cycle_averages(t, v, period, start, count):
    """Mean of v over each of count cycles from start (trapezoidal, on exact cycle edges)."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.size < 2 or np.any(np.diff(t) < 0):
        raise BenchError("waveform has too few points or time runs backwards")
    edges = start + period * np.arange(count + 1)
    if edges[0] < t[0] or edges[-1] > t[-1] * (1 + 1e-9):
        raise BenchError(f"window {edges[0]:.3e}..{edges[-1]:.3e} s lies outside the waveform {t[0]:.3e}..{t[-1]:.3e} s")
    grid = np.union1d(t[(t > edges[0]) & (t < edges[-1])], edges)
    values = np.interp(grid, t, v)
    area = np.concatenate([[0.0], np.cumsum(np.diff(grid) * (values[1:] + values[:-1]) / 2)])
    at_edges = np.interp(edges, grid, area)
    return np.diff(at_edges) / period


def imbalance_na(averages, period, c_l):
    """C_L dV_L/dt in nA, from a least-squares slope through the cycle means."""
    averages = np.asarray(averages, float)
    if averages.size < 3:
        raise BenchError("need at least three cycles for a slope")
    x = np.arange(averages.size) * period
    slope = np.polyfit(x, averages, 1)[0]
    return c_l * slope * 1e9


def drift_mv(averages):
    """Last cycle mean less the first, in mV."""
    averages = np.asarray(averages, float)
    if averages.size < 2:
        raise BenchError("need at least two cycles for a drift")
    return (averages[-1] - averages[0]) * 1e3


def reservoir_farads(netlist_text, cap_corner):
    """Capacitance of the multiplier's kit capacitors on VL, from a schematic or an extracted netlist."""
    body = re.search(r"(?ims)^\.subckt multiplier (\S+) (\S+) (\S+).*?^\.ends", netlist_text)
    if not body:
        raise BenchError("no .subckt multiplier in the netlist")
    vl = body.group(2)
    total = 0.0
    for line in body.group(0).splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].lower().startswith("x") or words[1] != vl or words[3] != "cap_cmim":
            continue
        sizes = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
        if "w" not in sizes or "l" not in sizes:
            raise BenchError(f"cap_cmim without w and l: {line.strip()}")
        area_um2 = spice_number(sizes["w"]) * spice_number(sizes["l"]) * 1e12
        total += area_um2 * spice_number(sizes.get("m", "1")) * CAP_AREA_F_PER_UM2
    if total == 0:
        raise BenchError("the multiplier has no capacitor on VL")
    return total * CAP_CORNER[cap_corner]


def shunt_device(netlist_text):
    """Name of the limiter's widest nMOS from VL to VSS."""
    body = re.search(r"(?ims)^\.subckt limiter (.*?)$(.*?)^\.ends", netlist_text)
    if not body:
        raise BenchError("no .subckt limiter in the netlist")
    ports = body.group(1).split()
    vl, vss = ports[0], ports[1]
    best = None
    for line in body.group(2).splitlines():
        words = line.split()
        if len(words) > 5 and words[5] == "sg13_lv_nmos" and words[1] == vl and words[3] == vss:
            width = float(re.search(r"w=([\d.e+-]+)u", line).group(1))
            if best is None or width > best[0]:
                best = (width, words[0].lower())
    if best is None:
        raise BenchError("no nMOS from VL to VSS in the limiter")
    return best[1]


def chain_output_devices(netlist_text):
    """Fingers of the multiplier's last diode: each pMOS with its gate and one side on VL."""
    body = re.search(r"(?ims)^\.subckt multiplier (.*?)$(.*?)^\.ends", netlist_text)
    if not body:
        raise BenchError("no .subckt multiplier in the netlist")
    vl = body.group(1).split()[1]
    fingers = [words[0].lower() for words in map(str.split, body.group(2).splitlines())
               if len(words) > 5 and words[5] == "sg13_lv_pmos" and words[2] == vl and (words[1] == vl) != (words[3] == vl)]
    if not fingers:
        raise BenchError("the multiplier has no pMOS from its last stage to VL")
    return fingers


def core_path(body):
    """Instance path of junrect_core in a deck that places junrect or junrect_core as xdut."""
    for line in body:
        words = line.split()
        if words and words[0].lower() == "xdut":
            if words[-1].lower() == "junrect_core":
                return "xdut"
            if words[-1].lower() == "junrect":
                return "xdut.xcore"
    raise BenchError("the deck places no junrect or junrect_core as xdut")


def parse_deck(path, overrides):
    """Title, body and parameters of a deck, with .param lines overridden by NAME=VALUE."""
    lines = Path(path).read_text().splitlines()
    body, params, unused = [], {}, dict(overrides)
    for line in lines[1:]:
        if line.strip().lower() == ".end":
            continue
        match = re.match(r"\.param (\w+)=(\S+)$", line.strip())
        if match:
            name = match.group(1)
            params[name] = unused.pop(name, match.group(2))
            line = f".param {name}={params[name]}"
        body.append(line.replace("$ROOT", str(ROOT)))
    if unused:
        raise BenchError(f"the deck has no .param {', '.join(unused)}")
    return lines[0], body, params


def run_ngspice(deck_text, folder, name, strict=True):
    """Run one deck. strict: fail where the operating point falls back to a pseudo-transient,
    which drops every .ic; an op deck without .ic may take that fallback."""
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    started = time.monotonic()
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    seconds = time.monotonic() - started
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?mi)^(error|.*simulation interrupted|.*timestep too small)", done.stdout + done.stderr):
        raise BenchError(f"ngspice failed in {name}; see {folder / (name + '.log')}")
    if strict and "Transient op started" in done.stdout + done.stderr:
        raise BenchError(f"the operating point of {name} did not converge, so its initial state was not applied")
    rows = re.search(r"No\. of Data Rows\s*:\s*(\d+)", done.stdout)
    if not rows:
        raise BenchError(f"ngspice printed no data row count in {name}")
    points = int(rows.group(1))
    if points > MAX_POINTS:
        raise BenchError(f"{name} took {points} time points, over the {MAX_POINTS} limit")
    return points, seconds


def build_deck(title, header, netlist, body, preset, ratios, cycles, period, probes, data_file, state):
    """probes are vector names, or (name, [vector, ...]) for a sum written as name."""
    nodes = [f"v({core_path(body)}.xmult.n{k})" for k in range(1, STAGES + 1)]
    saved, written, sums = [], [], []
    for probe in probes:
        if isinstance(probe, str):
            saved.append(probe)
            written.append(probe)
        else:
            name, terms = probe
            saved += terms
            sums.append(f"let {name} = " + " + ".join(terms))
            written.append(name)
    ic = [f".ic v(vl)={preset:.6f}"] + [f".ic {node}={preset * ratio:.6f}" for node, ratio in zip(nodes, ratios)]
    ic += [f".ic {node}={value:.9g}" for node, value in sorted(state.items()) if node not in nodes]
    step = period / POINTS_PER_CYCLE
    stop = cycles * period + step
    control = [
        ".control", "set num_threads=1", "set filetype=ascii",
        "save v(vl) v(rst_n) " + " ".join(nodes + saved),
        f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        *sums,
        f"wrdata {data_file} v(vl) v(rst_n) " + " ".join(nodes + written),
        ".endc",
    ]
    return "\n".join([title, f".include {header}", f".include {netlist}", *body, *ic, *control, ".end", ""])


def state_deck(title, header, netlist, body, preset, raw_file):
    """Deck that ramps V_L from all nodes at 0 V to the preset with the carrier off, and writes
    the settled state."""
    stop = STATE_RAMP_S + STATE_HOLD_S
    control = [
        ".control", "set num_threads=1", "set filetype=ascii",
        f"tran 1u {stop:.6e} {stop - STATE_WINDOW_S:.6e} 1u uic",
        f"write {raw_file}",
        ".endc",
    ]
    force = f"vstate_vl vl 0 pwl(0 0 {STATE_RAMP_S:.3e} {preset:.6f})"
    return "\n".join([title, f".include {header}", f".include {netlist}", *body, force, *control, ".end", ""])


def line_deck(title, header, netlist, body, nodeset, thevenin, raw_file, extra=0.0):
    """Operating point with the chain's line on V_L, started from a settled state. extra is a
    current into V_L for what the RF runs showed beyond the line."""
    hints = [f".nodeset {node}={value:.9g}" for node, value in sorted(nodeset.items())]
    source = [f"vstate_vl vstate 0 dc {thevenin[0]:.6f}", f"rstate vstate vl {thevenin[1]:.6g}",
              f"istate_extra 0 vl dc {extra:.6g}"]
    control = [".control", "set num_threads=1", "set filetype=ascii", "op", f"write {raw_file}", ".endc"]
    return "\n".join([title, f".include {header}", f".include {netlist}", *body, *source, *hints, *control, ".end", ""])


def last_point(raw_text, kind="voltage"):
    """Values of one kind at the last point of an ASCII raw file, as {"v(node)": volts}."""
    head, _, values = raw_text.partition("Values:")
    count = re.search(r"No\. Variables:\s*(\d+)", head)
    points = re.search(r"No\. Points:\s*(\d+)", head)
    names = re.findall(r"^\s*(\d+)\s+(\S+)\s+(\w+)\s*$", head.split("Variables:")[-1], re.M)
    if not count or not points or not values.strip():
        raise BenchError("the raw file has no variable count, point count or values")
    count, points = int(count.group(1)), int(points.group(1))
    if len(names) != count:
        raise BenchError(f"the raw file lists {len(names)} variables, expected {count}")
    try:
        numbers = [float(word) for word in values.split()]
    except ValueError as error:
        raise BenchError(f"the raw file has a garbled value: {error}") from None
    if len(numbers) != points * (count + 1) or points < 1:
        raise BenchError(f"the raw file has {len(numbers)} numbers, expected {points * (count + 1)}")
    last = numbers[-count:]
    return {name: last[int(index)] for index, name, each in names if each == kind}


def housekeeping_state(title, header, netlist, body, preset, folder, name, thevenin=None, extra=0.0, start=None):
    """Settled voltages of the housekeeping's nodes, V_L, and the current that the state source
    gave. V_L ramps to the preset; with thevenin = (volts, ohms) an operating point with the
    chain's line on V_L follows, so that the limiter settles at its own V_L. The multiplier's
    nodes are left out, because its stage nodes start from the preset's ratios, and
    device-internal nodes (#) take no .ic."""
    prefix, chain = f"v({core_path(body).split('.')[0]}.", f"v({core_path(body)}.xmult."

    def read(raw):
        text = raw.read_text()
        state, currents = last_point(text), last_point(text, "current")
        if "v(vl)" not in state or "i(vstate_vl)" not in currents:
            raise BenchError(f"{raw.name} holds no V_L or no state source current")
        nodes = {node: value for node, value in state.items()
                 if node.startswith(prefix) and not node.startswith(chain) and "#" not in node}
        return nodes, state["v(vl)"], -currents["i(vstate_vl)"]

    # With a line and the last run's state, the operating point starts from that state, so that
    # it stays with the circuit's own branch and does not fall to a state with reset asserted
    if thevenin and start:
        nodes = start
    else:
        raw = folder / f"{name}.raw"
        run_ngspice(state_deck(title, header, netlist, body, preset, raw), folder, name)
        nodes, vl, given = read(raw)
        if abs(vl - preset) > START_TOLERANCE_V:
            raise BenchError(f"{name} did not hold V_L at the preset {preset:.4f} V")
        if not thevenin:
            return nodes, vl, given
    raw = folder / f"{name}_line.raw"
    run_ngspice(line_deck(title, header, netlist, body, nodes, thevenin, raw, extra), folder, f"{name}_line", strict=False)
    return read(raw)


def thevenin_line(points):
    """(volts, ohms) of the chain's line through the last (V_L, chain current) point and the
    latest earlier one at least LINE_MIN_SPAN_V away from it, or None where there is no such pair
    or its current does not fall as V_L rises."""
    if not points:
        raise BenchError("no point for the chain's line")
    v1, i1 = points[-1]
    earlier = [point for point in points[:-1] if abs(point[0] - v1) >= LINE_MIN_SPAN_V]
    if not earlier:
        return None
    v0, i0 = earlier[-1]
    if (i1 - i0) * (v1 - v0) >= 0:
        return None
    ohms = (v1 - v0) / (i0 - i1)
    return v1 + i1 * ohms, ohms


def diode_chain_line(point):
    """(volts, ohms) of a line through one (V_L, chain current) point with a diode chain's slope."""
    volts, amps = point
    if amps <= 0:
        raise BenchError(f"the chain gives no current at {volts:.4f} V ({amps:.3e} A)")
    ohms = (STAGES + 1) * CHAIN_NPHIT_V / amps
    return volts + amps * ohms, ohms


def next_extra(trials):
    """Next extra current from (extra, imbalance) pairs in A: the first adds the imbalance, later
    ones take a secant step through the last two distinct extras, clipped to MAX_EXTRA_A."""
    if not trials:
        raise BenchError("no trial for the extra current")
    extra, imbalance = trials[-1]
    earlier = [trial for trial in trials[:-1] if trial[0] != extra]
    if not earlier or earlier[-1][1] == imbalance:
        guess = extra + imbalance
    else:
        before, then = earlier[-1]
        guess = extra - imbalance * (extra - before) / (imbalance - then)
    return max(-MAX_EXTRA_A, min(MAX_EXTRA_A, guess))


def check_start(v_l, preset, name):
    """A run must start at its preset; ngspice drops .ic where its operating point fails."""
    if abs(v_l[0] - preset) > START_TOLERANCE_V:
        raise BenchError(f"{name} started at V_L = {v_l[0]:.4f} V, not at the preset {preset:.4f} V")


def read_data(path, columns):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * columns:
        raise BenchError(f"{path} has {data.shape} values, expected {columns} columns of pairs")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def spice_number(text):
    """A SPICE value such as 915meg, 2u or -15."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkgt]?)\w*", text.strip().lower())
    if not match:
        raise BenchError(f"not a number: {text}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
    return float(match.group(1)) * scale[match.group(2)]


def solve(deck_path, bench, overrides, tag="", start_offset=0.0, start_v=None):
    """Solve the preset of one RF bench, then measure its last hundred cycles.
    start_offset moves the solver's first preset away from the model's; start_v replaces it."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    netlist_text = Path(netlist).read_text()
    title, body, params = parse_deck(deck_path, overrides)
    quiet_body = parse_deck(deck_path, {**overrides, "pin_dbm": "-300"})[1]
    period = 1.0 / spice_number(params["fc"])
    c_l = reservoir_farads(netlist_text, os.environ.get("SIGNOFF_CAP", ""))
    probe = f"@n.{core_path(body)}.xhk.xlim.{shunt_device(netlist_text)}.nsg13_lv_nmos[ids]"
    # An extracted diode is one device a finger, some with drain and source swapped. PSP gives
    # ids in the direction of the channel current whichever side is named drain, so fingers add.
    chain_probe = ("chain", [f"@n.{core_path(body)}.xmult.{name}.nsg13_lv_pmos[ids]" for name in chain_output_devices(netlist_text)])
    print(f"rf_run: {bench}{tag} at {corner}, C_L = {c_l * 1e12:.2f} pF", flush=True)

    # Solve the preset: each run measures the chain's current at its V_L, and the chain's line
    # through the last two points drives the next state run, in which the housekeeping and the
    # limiter settle at their own V_L
    load = spice_number(params["tag_load"]) + spice_number(params.get("code", "0")) * design.SINK_LSB_A
    start = presets.start(bench, corner, spice_number(params["pin_dbm"]), load)
    first = start + start_offset if start_v is None else start_v
    vl, ratios, line, extra = first, [k / (STAGES + 1) for k in range(1, STAGES + 1)], None, 0.0
    trials = []
    runs, points, total_points, total_seconds = [], [], 0, 0.0
    for step in range(MAX_STEPS):
        name = f"solve{tag}{step}"
        settle = SETTLE_CYCLES if step == 0 else RESETTLE_CYCLES
        state, state_vl, _ = housekeeping_state(title, header, netlist, quiet_body, vl, folder, f"state{tag}{step}", line, extra,
                                                runs[-1][2] if runs else None)
        vl = state_vl if line else vl
        deck = build_deck(title, header, netlist, body, vl, ratios, settle + SLOPE_CYCLES, period, [chain_probe], folder / f"{name}.txt", state)
        count, seconds = run_ngspice(deck, folder, name)
        total_points, total_seconds = total_points + count, total_seconds + seconds
        t, (v_l, _, *stages, diode) = read_data(folder / f"{name}.txt", 3 + STAGES)
        check_start(v_l, vl, name)
        window = cycle_averages(t, v_l, period, settle * period, SLOPE_CYCLES)
        current = imbalance_na(window, period, c_l)
        # PSP gives the diode's forward current as a positive ids
        chain = float(np.mean(cycle_averages(t, diode, period, settle * period, SLOPE_CYCLES)))
        print(f"rf_run: step {step} preset {vl:.4f} V imbalance {current:+.1f} nA, chain {chain * 1e6:.3f} uA at {np.mean(window):.4f} V ({count} points, {seconds:.1f} s)", flush=True)
        end = t >= t[-1] - 20 * period
        runs.append((abs(current), vl, state, [float(np.mean(stage[end]) / np.mean(v_l[end])) for stage in stages]))
        points.append((float(np.mean(window)), chain))

        # Start the next run from the stage ratios of the run nearest balance
        ratios = min(runs, key=lambda run: run[0])[3]
        if abs(current) <= TOLERANCE_NA:
            break
        # Near balance the rest is the limiter's response to ripple, which a DC run lacks; the
        # state run's extra current moves by secant steps on (extra, imbalance)
        if line and abs(current) < NEAR_NA:
            trials.append((extra, current * 1e-9))
            extra = next_extra(trials)
        line = thevenin_line(points) or diode_chain_line(points[-1])
        print(f"rf_run: chain's line {line[0]:.4f} V behind {line[1]:.4g} ohm", flush=True)
    else:
        print(f"rf_run: no preset within {TOLERANCE_NA} nA after {MAX_STEPS} steps", flush=True)
    _, vl, state, ratios = min(runs, key=lambda run: run[0])
    settle = SETTLE_CYCLES

    # Measure the last hundred cycles
    name = f"final{tag}"
    deck = build_deck(title, header, netlist, body, vl, ratios, settle + MEASURE_CYCLES, period, [probe], folder / f"{name}.txt", state)
    count, seconds = run_ngspice(deck, folder, name)
    total_points, total_seconds = total_points + count, total_seconds + seconds
    t, (v_l, rst_n, *rest) = read_data(folder / f"{name}.txt", 3 + STAGES)
    check_start(v_l, vl, name)
    start_time = settle * period
    averages = cycle_averages(t, v_l, period, start_time, MEASURE_CYCLES)
    level = float(np.mean(averages))
    released = bool(np.min(rst_n[t >= start_time]) > 0.5 * level)
    print(f"rf_run: {total_points} time points in {total_seconds:.1f} s, {total_points / total_seconds:.0f} points/s", flush=True)
    return {
        "vl": level,
        "vl_ready": level if released else 0.0,
        "drift_mv": drift_mv(averages),
        "residual_na": imbalance_na(averages, period, c_l),
        "shunt_ua": float(np.mean(cycle_averages(t, rest[-1], period, start_time, MEASURE_CYCLES))) * 1e6,
        "preset_v": vl,
        "model_start_v": start,
        "points": total_points,
        "points_per_s": total_points / total_seconds,
    }


def main(deck_path, bench, overrides):
    # RF_START_OFFSET moves the first preset for the recorded preset check; sign-off leaves it unset
    offset = float(os.environ.get("RF_START_OFFSET", "0"))
    figures = solve(deck_path, bench, overrides, start_offset=offset)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1], sys.argv[2], dict(word.split("=", 1) for word in sys.argv[3:]))
    except BenchError as error:
        print(f"rf_run: {error}", file=sys.stderr)
        sys.exit(1)
