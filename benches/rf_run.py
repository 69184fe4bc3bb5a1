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
TOLERANCE_NA = 10.0
MAX_STEPS = 10

# Largest secant step; the model's start can lie 0.8 V low at light load
MAX_STEP_V = 0.3
SETTLE_CYCLES = 400
MEASURE_CYCLES = 100

# Solver runs after the first start from the stage ratios the last run ended with, so they
# settle for half as long and fit the slope over fewer cycles
RESETTLE_CYCLES = 200
SLOPE_CYCLES = 60

# Where the limiter regulates, the imbalance is a cliff a few mV wide. Once the root is
# bracketed within this width, the chain is replaced by its Thevenin line for the state run, so
# that the limiter settles at its own V_L and shunt current, and the last run settles longer
CLIFF_V = 20e-3
REGULATING_SETTLE_CYCLES = 1500
LINE_SPAN_V = 20e-3
LINE_MIN_SPAN_V = 5e-3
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


def secant(x0, f0, x1, f1, limit=0.1):
    """Next root estimate, with the step clipped to limit. The imbalance falls as V_L rises, so
    a step against the sign of the imbalance (a flat or noisy run) becomes a full step with it."""
    step = -f1 * (x1 - x0) / (f1 - f0) if f1 != f0 else 0.0
    if step * f1 <= 0:
        step = limit if f1 > 0 else -limit
    return x1 + max(-limit, min(limit, step))


def bracket(history):
    """(preset with positive imbalance, preset with negative imbalance) nearest each other, or None."""
    rising = [x for x, f in history if f > 0]
    falling = [x for x, f in history if f < 0]
    if not rising or not falling:
        return None
    return min(((a, b) for a in rising for b in falling), key=lambda pair: abs(pair[0] - pair[1]))


def next_preset(history, limit=0.1):
    """Next preset from the (preset, imbalance) pairs so far. Secant steps until the imbalance
    changes sign, then regula falsi inside the tightest bracket, bisecting whenever the last two
    points fell on the same side, because the limiter makes the curve a flat run and a cliff."""
    if len(history) < 2:
        raise BenchError("need two points for a step")
    around = bracket(history)
    if not around:
        (x0, f0), (x1, f1) = history[-2], history[-1]
        return secant(x0, f0, x1, f1, limit)
    (xa, xb), imbalance = around, dict(history)
    if (history[-1][1] > 0) == (history[-2][1] > 0):
        return (xa + xb) / 2
    guess = xa - imbalance[xa] * (xb - xa) / (imbalance[xb] - imbalance[xa])

    # Keep the step in the middle half, so that a cliff still shrinks the bracket
    low, high = min(xa, xb), max(xa, xb)
    quarter = (high - low) / 4
    return min(max(guess, low + quarter), high - quarter)


def reservoir_farads(netlist_text, cap_corner):
    """Capacitance of the multiplier's kit capacitors on VL."""
    body = re.search(r"(?ims)^\.subckt multiplier (\S+) (\S+) (\S+).*?^\.ends", netlist_text)
    if not body:
        raise BenchError("no .subckt multiplier in the netlist")
    vl = body.group(2)
    total = 0.0
    for line in body.group(0).splitlines():
        match = re.match(rf"(?i)x\S+\s+{vl}\s+\S+\s+cap_cmim\s+w=(\S+)\s+l=(\S+)", line.strip())
        if match:
            width, length = (float(value) for value in match.groups())
            total += width * length * 1e12 * CAP_AREA_F_PER_UM2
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


def run_ngspice(deck_text, folder, name):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    started = time.monotonic()
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    seconds = time.monotonic() - started
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?mi)^(error|.*simulation interrupted|.*timestep too small)", done.stdout + done.stderr):
        raise BenchError(f"ngspice failed in {name}; see {folder / (name + '.log')}")
    if "Transient op started" in done.stdout + done.stderr:
        raise BenchError(f"the operating point of {name} did not converge, so its initial state was not applied")
    rows = re.search(r"No\. of Data Rows\s*:\s*(\d+)", done.stdout)
    if not rows:
        raise BenchError(f"ngspice printed no data row count in {name}")
    points = int(rows.group(1))
    if points > MAX_POINTS:
        raise BenchError(f"{name} took {points} time points, over the {MAX_POINTS} limit")
    return points, seconds


def build_deck(title, header, netlist, body, preset, ratios, cycles, period, probes, data_file, state):
    nodes = [f"v({core_path(body)}.xmult.n{k})" for k in range(1, STAGES + 1)]
    ic = [f".ic v(vl)={preset:.6f}"] + [f".ic {node}={preset * ratio:.6f}" for node, ratio in zip(nodes, ratios)]
    ic += [f".ic {node}={value:.9g}" for node, value in sorted(state.items()) if node not in nodes]
    step = period / POINTS_PER_CYCLE
    stop = cycles * period + step
    control = [
        ".control", "set num_threads=1", "set filetype=ascii",
        "save v(vl) v(rst_n) " + " ".join(nodes + probes),
        f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        f"wrdata {data_file} v(vl) v(rst_n) " + " ".join(nodes + probes),
        ".endc",
    ]
    return "\n".join([title, f".include {header}", f".include {netlist}", *body, *ic, *control, ".end", ""])


def state_deck(title, header, netlist, body, preset, raw_file, thevenin=None):
    """Deck that ramps V_L from all nodes at 0 V to the preset with the carrier off, and writes
    the settled state.
    With thevenin = (volts, ohms) the chain's Thevenin line drives V_L instead."""
    stop = STATE_RAMP_S + STATE_HOLD_S
    control = [
        ".control", "set num_threads=1", "set filetype=ascii",
        f"tran 1u {stop:.6e} {stop - STATE_WINDOW_S:.6e} 1u uic",
        f"write {raw_file}",
        ".endc",
    ]
    if thevenin:
        force = [f"vstate_vl vstate 0 pwl(0 0 {STATE_RAMP_S:.3e} {thevenin[0]:.6f})", f"rstate vstate vl {thevenin[1]:.6g}"]
    else:
        force = [f"vstate_vl vl 0 pwl(0 0 {STATE_RAMP_S:.3e} {preset:.6f})"]
    return "\n".join([title, f".include {header}", f".include {netlist}", *body, *force, *control, ".end", ""])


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


def housekeeping_state(title, header, netlist, body, preset, folder, name, thevenin=None):
    """Settled voltages of the housekeeping's nodes, V_L, and the current that the state source
    gave. The multiplier's nodes are left out, because its stage nodes start from the preset's
    ratios, and device-internal nodes (#) take no .ic."""
    raw = folder / f"{name}.raw"
    run_ngspice(state_deck(title, header, netlist, body, preset, raw, thevenin), folder, name)
    text = raw.read_text()
    state, currents = last_point(text), last_point(text, "current")
    prefix, chain = f"v({core_path(body).split('.')[0]}.", f"v({core_path(body)}.xmult."
    vl, given = state.get("v(vl)"), currents.get("i(vstate_vl)")
    if vl is None or given is None:
        raise BenchError(f"{name} wrote no V_L or no state source current")
    if not thevenin and abs(vl - preset) > START_TOLERANCE_V:
        raise BenchError(f"{name} did not hold V_L at the preset {preset:.4f} V")
    nodes = {node: value for node, value in state.items()
             if node.startswith(prefix) and not node.startswith(chain) and "#" not in node}
    return nodes, vl, -given


def thevenin_line(points):
    """(volts, ohms) of the line through two (V_L, chain current) points: the one at the highest
    V_L, and the one nearest LINE_SPAN_V below it but at least LINE_MIN_SPAN_V below. None where
    no such pair exists. The chain's current must fall as V_L rises."""
    if not points:
        raise BenchError("no point below the clamp for the chain's Thevenin line")
    v1, i1 = max(points)
    lower = [(v, i) for v, i in points if v <= v1 - LINE_MIN_SPAN_V]
    if not lower:
        return None
    v0, i0 = min(lower, key=lambda point: abs(point[0] - (v1 - LINE_SPAN_V)))
    if i1 >= i0:
        raise BenchError(f"the chain's current does not fall with V_L ({i0:.3e} A at {v0:.4f} V, {i1:.3e} A at {v1:.4f} V)")
    ohms = (v1 - v0) / (i0 - i1)
    return v1 + i1 * ohms, ohms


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


def solve(deck_path, bench, overrides, tag="", start_offset=0.0):
    """Solve the preset of one RF bench, then measure its last hundred cycles.
    start_offset moves the solver's first preset away from the model's."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    netlist_text = Path(netlist).read_text()
    title, body, params = parse_deck(deck_path, overrides)
    quiet_body = parse_deck(deck_path, {**overrides, "pin_dbm": "-300"})[1]
    period = 1.0 / spice_number(params["fc"])
    c_l = reservoir_farads(netlist_text, os.environ.get("SIGNOFF_CAP", ""))
    probe = f"@n.{core_path(body)}.xlim.{shunt_device(netlist_text)}.nsg13_lv_nmos[ids]"
    print(f"rf_run: {bench}{tag} at {corner}, C_L = {c_l * 1e12:.2f} pF", flush=True)

    # Solve the preset
    load = spice_number(params["tag_load"]) + spice_number(params.get("code", "0")) * design.SINK_LSB_A
    start = presets.start(bench, corner, spice_number(params["pin_dbm"]), load)
    vl, ratios = start + start_offset, [k / (STAGES + 1) for k in range(1, STAGES + 1)]
    history, ends, chain_current, total_points, total_seconds = [], {}, {}, 0, 0.0
    for step in range(MAX_STEPS):
        name = f"solve{tag}{step}"
        settle = SETTLE_CYCLES if step == 0 else RESETTLE_CYCLES
        state, _, drawn = housekeeping_state(title, header, netlist, quiet_body, vl, folder, f"state{tag}{step}")
        deck = build_deck(title, header, netlist, body, vl, ratios, settle + SLOPE_CYCLES, period, [], folder / f"{name}.txt", state)
        points, seconds = run_ngspice(deck, folder, name)
        total_points, total_seconds = total_points + points, total_seconds + seconds
        t, (v_l, _, *stages) = read_data(folder / f"{name}.txt", 2 + STAGES)
        check_start(v_l, vl, name)
        current = imbalance_na(cycle_averages(t, v_l, period, settle * period, SLOPE_CYCLES), period, c_l)
        print(f"rf_run: step {step} preset {vl:.4f} V imbalance {current:+.1f} nA ({points} points, {seconds:.1f} s)", flush=True)
        history.append((vl, current))
        chain_current[vl] = current * 1e-9 + drawn
        end = t >= t[-1] - 20 * period
        ends[vl] = [float(np.mean(stage[end]) / np.mean(v_l[end])) for stage in stages]

        # Start the next run from the stage ratios of the run nearest balance
        ratios = ends[min(history, key=lambda pair: abs(pair[1]))[0]]
        if abs(current) <= TOLERANCE_NA:
            break
        around = bracket(history)
        if around and abs(around[0] - around[1]) <= CLIFF_V:
            print(f"rf_run: root bracketed within {CLIFF_V * 1e3:.0f} mV", flush=True)
            break
        if len(history) == 1:
            vl = vl + (0.02 if current > 0 else -0.02)
        else:
            vl = next_preset(history, MAX_STEP_V)
    else:
        print(f"rf_run: no preset within {TOLERANCE_NA} nA after {MAX_STEPS} steps", flush=True)
    best = min(history, key=lambda pair: abs(pair[1]))
    vl, ratios, settle, line = best[0], ends[best[0]], SETTLE_CYCLES, None
    around = bracket(history)
    if abs(best[1]) > TOLERANCE_NA and around and abs(around[0] - around[1]) <= CLIFF_V:
        line, settle = thevenin_line([(x, chain_current[x]) for x, f in history if f > 0]), REGULATING_SETTLE_CYCLES
        if line is None:
            # One more point below the clamp for the chain's line
            extra = around[0] - LINE_SPAN_V
            name = f"solve{tag}_line"
            state, _, drawn = housekeeping_state(title, header, netlist, quiet_body, extra, folder, f"state{tag}_line")
            deck = build_deck(title, header, netlist, body, extra, ratios, RESETTLE_CYCLES + SLOPE_CYCLES, period, [], folder / f"{name}.txt", state)
            points, seconds = run_ngspice(deck, folder, name)
            total_points, total_seconds = total_points + points, total_seconds + seconds
            t, (v_l, *_) = read_data(folder / f"{name}.txt", 2 + STAGES)
            check_start(v_l, extra, name)
            current = imbalance_na(cycle_averages(t, v_l, period, RESETTLE_CYCLES * period, SLOPE_CYCLES), period, c_l)
            print(f"rf_run: line point {extra:.4f} V imbalance {current:+.1f} nA", flush=True)
            chain_current[extra] = current * 1e-9 + drawn
            line = thevenin_line([(x, chain_current[x]) for x in (extra, around[0])])
        if line is None:
            raise BenchError("no pair of points for the chain's Thevenin line")
        print(f"rf_run: the limiter regulates; state from the chain's line, {line[0]:.4f} V behind {line[1]:.4g} ohm", flush=True)

    # Measure the last hundred cycles
    name = f"final{tag}"
    state, state_vl, _ = housekeeping_state(title, header, netlist, quiet_body, vl, folder, f"state_final{tag}", line)
    vl = state_vl if line else vl
    deck = build_deck(title, header, netlist, body, vl, ratios, settle + MEASURE_CYCLES, period, [probe], folder / f"{name}.txt", state)
    points, seconds = run_ngspice(deck, folder, name)
    total_points, total_seconds = total_points + points, total_seconds + seconds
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
