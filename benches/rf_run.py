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
sys.path.insert(0, str(ROOT / "benches"))
from model import design, presets  # noqa: E402
import conditions  # noqa: E402
import post  # noqa: E402

STAGES = 7
CAP_AREA_F_PER_UM2 = 1.5e-15
CAP_CORNER = {"wcs": 1.1, "bcs": 0.9, "": 1.0, "typ": 1.0}

# Solver and run limits, by count
# The solver stops at half the 10 nA row, because the longer last run still drifts a little.
# Every solver run settles and measures as long as the final run, so that its imbalance is the
# one the final run will show.
TOLERANCE_NA = 5.0
MAX_STEPS = 10
SETTLE_CYCLES = 400
MEASURE_CYCLES = 100

# A step that moves the preset by less than this and the imbalance by less than this has stalled
STALL_V = 0.1e-3
STALL_NA = 1.0

# The chain's line runs through two points at least this far apart; with one point, or a pair
# whose current does not fall, it keeps the slope of the chain's own line
LINE_MIN_SPAN_V = 2e-3

# Within this imbalance a run that started from the chain's line adds its imbalance to the
# state run's extra current
NEAR_NA = 1000.0
MAX_EXTRA_A = 2e-6
POINTS_PER_CYCLE = int(os.environ.get("RF_POINTS_PER_CYCLE", "40"))
MAX_POINTS = 300_000

# Chain's own line: the multiplier behind the match with V_L held at two values
LINE_HOLD_V = (1.0, 1.4)
LINE_POINTS_PER_CYCLE = 20
LINE_SETTLE_CYCLES = 400
LINE_MEASURE_CYCLES = 100

# Housekeeping state: a power-up from every node at 0 V along the chain's line with the carrier
# off; its last point starts every RF run. Where ngspice stops with "timestep too small", as it
# did where the limiter's clamp trips near 10 us, the run is repeated with the next smaller step.
STATE_EDGE_S = 100e-9
STATE_STOP_S = 300e-6
STATE_STEPS_S = (50e-9, 20e-9)
STATE_SETTLED_MV = 2.0
START_TOLERANCE_V = 2e-3

# Carrier step after the final run: envelope edge and length after the step, in cycles. The
# peak comes 0.13 to 0.23 us after the edge, so 2000 cycles (2.2 us) hold it ten times over
STEP_EDGE_CYCLES = 20
STEP_CYCLES = 2000

# RST_N counts as high once it is this far above V_L / 2
HIGH_ABOVE_HALF_V = 0.1


class BenchError(RuntimeError):
    pass


class StepTooSmall(BenchError):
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


def shunt_devices(netlist_text, min_width=2e-6):
    """(name, model) of every nMOS of the limiter from VL to VSS at least min_width wide, lv or hv."""
    body = re.search(r"(?ims)^\.subckt limiter (.*?)$(.*?)^\.ends", netlist_text)
    if not body:
        raise BenchError("no .subckt limiter in the netlist")
    ports = body.group(1).split()
    vl, vss = ports[0].lower(), ports[1].lower()
    found = []
    for line in body.group(2).splitlines():
        words = line.split()
        if len(words) > 5 and words[5].lower() in ("sg13_lv_nmos", "sg13_hv_nmos") and words[1].lower() == vl and words[3].lower() == vss:
            width = re.search(r"(?i)\bw=(\S+)", line)
            if not width:
                raise BenchError(f"no width on the limiter's {words[0]}")
            if spice_number(width.group(1)) >= min_width * (1 - 1e-9):
                found.append((words[0].lower(), words[5].lower()))
    if not found:
        raise BenchError(f"no nMOS of {min_width * 1e6:g} um or wider from VL to VSS in the limiter")
    return found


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


def scan_word(code, hk_off=0, mux_en=0, mux_sel=0):
    """Update word of the scan chain, first bit shifted first: hk_off, mux_en, mux_sel, then the
    sink code MSB first."""
    if not 0 <= code <= 31:
        raise BenchError(f"sink code {code} is outside 0 to 31")
    return [hk_off, mux_en, mux_sel] + [(code >> k) & 1 for k in (4, 3, 2, 1, 0)]


def compile_scan_chain(vvp):
    """The scan chain's RTL with its d_cosim wrapper, compiled by Icarus into vvp."""
    done = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "spice" / "scan_chain_cosim.sv"),
                           str(ROOT / "rtl" / "scan_chain.sv")], capture_output=True, text=True)
    if done.returncode != 0 or not Path(vvp).exists():
        raise BenchError(f"iverilog failed: {done.stderr.strip()}")
    return vvp


def scan_chain_body(body, params, folder, tag):
    """Deck lines with the scan chain's compiled RTL and its word put in for $SCAN_VVP and
    $SCAN_WORD, where the deck has them."""
    if not any("$SCAN_VVP" in line for line in body):
        return body
    vvp = folder / f"scan_chain{tag}.vvp"
    if not vvp.exists():
        compile_scan_chain(vvp)
    word = "".join(map(str, scan_word(int(spice_number(params.get("code", "0"))))))
    return [line.replace("$SCAN_VVP", str(vvp)).replace("$SCAN_WORD", word) for line in body]


def state_nodes(state, prefix, chain):
    """Node voltages of a last point under prefix, less the multiplier's under chain and the
    device-internal ones (#), which take no .ic."""
    return {node: value for node, value in state.items()
            if node.startswith(prefix) and not node.startswith(chain) and "#" not in node}


def run_ngspice(deck_text, folder, name, strict=True):
    """Run one deck. strict: fail where the operating point falls back to a pseudo-transient,
    which drops every .ic; an op deck without .ic may take that fallback."""
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    started = time.monotonic()
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    seconds = time.monotonic() - started
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if re.search(r"(?mi)timestep too small", done.stdout + done.stderr):
        raise StepTooSmall(f"ngspice stopped with timestep too small in {name}; see {folder / (name + '.log')}")
    if done.returncode != 0 or re.search(r"(?mi)^(error|.*simulation interrupted)", done.stdout + done.stderr):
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


def run_smaller(deck_for, steps, folder, name, strict=True):
    """Run the deck that deck_for makes at each largest time step in turn, until one does not stop
    with timestep too small."""
    for step in steps:
        try:
            return run_ngspice(deck_for(step), folder, name, strict)
        except StepTooSmall as error:
            print(f"rf_run: {error}, at steps of {step * 1e9:g} ns", flush=True)
    raise BenchError(f"{name} stopped with timestep too small at every step down to {steps[-1] * 1e9:g} ns")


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


def source_peak_v(p_dbm):
    """Open-circuit peak of the 50 ohm source that gives p_dbm of available power."""
    return 2 * (2 * 50 * 1e-3 * 10 ** (p_dbm / 10)) ** 0.5


def chain_line_deck(header, netlist, p_dbm, frequency, holds, data_file):
    """The multiplier behind the match and the 50 ohm source, one copy for each held V_L, with the
    stage nodes preset at k/8 of V_L."""
    lines = [f"multiplier at {p_dbm:g} dBm with V_L held", f".include {header}", f".include {netlist}",
             f".include {ROOT / 'spice' / 'lmatch.spice'}"]
    for index, volts in enumerate(holds):
        lines += [f"vsrc{index} src{index} 0 dc 0 sin(0 {source_peak_v(p_dbm):.6g} {frequency:.6g})",
                  f"rsrc{index} src{index} in{index} 50",
                  f"xmatch{index} in{index} rf{index} 0 lmatch",
                  f"xmult{index} rf{index} vl{index} 0 multiplier",
                  f"vhold{index} vl{index} 0 dc {volts:.6f}"]
        lines += [f".ic v(xmult{index}.n{k})={volts * k / (STAGES + 1):.6f}" for k in range(1, STAGES + 1)]
    period = 1 / frequency
    step = period / LINE_POINTS_PER_CYCLE
    stop = (LINE_SETTLE_CYCLES + LINE_MEASURE_CYCLES) * period + step
    currents = " ".join(f"i(vhold{index})" for index in range(len(holds)))
    control = [".options method=gear reltol=1e-4", ".control", "set num_threads=1", "set filetype=ascii",
               f"save {currents}", f"tran {step:.4e} {stop:.6e} 0 {step:.4e}", f"wrdata {data_file} {currents}", ".endc"]
    return "\n".join([*lines, *control, ".end", ""])


def line_through(first, second):
    """(volts, ohms) of the line through two (V_L, chain current) points; the current must fall
    as V_L rises."""
    (v0, i0), (v1, i1) = first, second
    if v0 == v1 or (i1 - i0) * (v1 - v0) >= 0:
        raise BenchError(f"the chain's current does not fall from {v0:.3f} V ({i0 * 1e6:.3f} uA) to {v1:.3f} V ({i1 * 1e6:.3f} uA)")
    ohms = (v1 - v0) / (i0 - i1)
    return v0 + i0 * ohms, ohms


def chain_line(header, netlist, p_dbm, frequency, folder, name, holds=LINE_HOLD_V):
    """The chain's own line at p_dbm from a short RF run of the multiplier at each held V_L: the
    points (V_L, mean output current over the last cycles) and (volts, ohms)."""
    data = folder / f"{name}.txt"
    count, seconds = run_ngspice(chain_line_deck(header, netlist, p_dbm, frequency, holds, data), folder, name)
    t, currents = read_data(data, len(holds))
    period = 1 / frequency
    # A DC source's current is positive into its plus node, which is V_L
    points = [(volts, float(np.mean(cycle_averages(t, amps, period, LINE_SETTLE_CYCLES * period, LINE_MEASURE_CYCLES))))
              for volts, amps in zip(holds, currents)]
    line = line_through(*points)
    for volts, amps in points:
        print(f"rf_run: chain at {p_dbm:g} dBm gives {amps * 1e6:.4f} uA at {volts:.3f} V", flush=True)
    print(f"rf_run: chain's line {line[0]:.4f} V behind {line[1]:.5g} ohm ({count} points, {seconds:.1f} s)", flush=True)
    return points, line


def state_deck(title, header, netlist, body, thevenin, extra, raw_file, data_file, step=STATE_STEPS_S[0]):
    """Deck that powers the whole circuit up from every node at 0 V along the chain's line with the
    carrier off, and writes the last part of the run. extra is a current into V_L for what the RF
    runs showed beyond the line."""
    volts, ohms = thevenin
    source = [f"vstate_vl vstate 0 pwl(0 0 {STATE_EDGE_S:.3e} {volts:.6f})", f"rstate vstate vl {ohms:.6g}",
              f"istate_extra 0 vl dc {extra:.6g}"]
    window = STATE_STOP_S * 0.9
    control = [
        ".control", "set num_threads=1", "set filetype=ascii",
        f"tran {step:.3e} {STATE_STOP_S:.6e} {window:.6e} {step:.3e} uic",
        f"wrdata {data_file} v(vl) v(rst_n)",
        f"write {raw_file}",
        ".endc",
    ]
    return "\n".join([title, f".include {header}", f".include {netlist}", *body, *source, *control, ".end", ""])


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


def high(v_l, rst_n):
    """Where RST_N counts as high."""
    return np.asarray(rst_n, float) - 0.5 * np.asarray(v_l, float) > HIGH_ABOVE_HALF_V


def housekeeping_state(title, header, netlist, body, thevenin, folder, name, extra=0.0):
    """Settled voltages of the housekeeping's nodes after a power-up along the chain's line, V_L,
    and whether reset was released at the end. The multiplier's nodes are left out, because its
    stage nodes start from the preset's ratios, and device-internal nodes (#) take no .ic."""
    prefix, chain = f"v({core_path(body).split('.')[0]}.", f"v({core_path(body)}.xmult."
    raw, data = folder / f"{name}.raw", folder / f"{name}.txt"
    run_smaller(lambda step: state_deck(title, header, netlist, body, thevenin, extra, raw, data, step), STATE_STEPS_S, folder, name, strict=False)
    state = last_point(raw.read_text())
    if "v(vl)" not in state or "v(rst_n)" not in state:
        raise BenchError(f"{raw.name} holds no V_L or no RST_N")
    nodes = state_nodes(state, prefix, chain)
    _, (v_l, rst_n) = read_data(data, 2)
    moved = (v_l[-1] - v_l[0]) * 1e3
    released = bool(np.all(high(v_l, rst_n)))
    print(f"rf_run: {name} powered up to {state['v(vl)']:.4f} V along {thevenin[0]:.4f} V behind {thevenin[1]:.5g} ohm"
          f"{f' and {extra * 1e9:+.1f} nA' if extra else ''}, reset {'released' if released else 'asserted'}, "
          f"{moved:+.2f} mV over the last tenth", flush=True)
    if abs(moved) > STATE_SETTLED_MV:
        print(f"rf_run: {name} has not settled within {STATE_SETTLED_MV} mV", flush=True)
    return nodes, state["v(vl)"], released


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


def shifted_line(line, volts, amps):
    """The line with its slope moved to pass through (volts, amps)."""
    return volts + amps * line[1], line[1]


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


def nearest_balance(runs):
    """The run whose imbalance, its first entry, is smallest in magnitude; the first of equals."""
    if not runs:
        raise BenchError("no run to choose from")
    return min(runs, key=lambda run: abs(run[0]))


def stalled(history):
    """The last step moved neither the preset, the imbalance nor the state run's extra current;
    history holds (preset, imbalance in nA, extra in nA) of each run."""
    if len(history) < 2:
        return False
    (before, was, extra_before), (now, imbalance, extra) = history[-2], history[-1]
    return abs(now - before) < STALL_V and abs(imbalance - was) < STALL_NA and abs(extra - extra_before) < STALL_NA


def check_start(v_l, preset, name):
    """A run must start at its preset; ngspice drops .ic where its operating point fails."""
    if abs(v_l[0] - preset) > START_TOLERANCE_V:
        raise BenchError(f"{name} started at V_L = {v_l[0]:.4f} V, not at the preset {preset:.4f} V")


def read_data(path, columns):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path} can't be read: {error}") from None
    if data.ndim != 2 or data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise BenchError(f"{path} has {data.shape} values, expected {columns} columns of pairs")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def spice_number(text):
    """A SPICE value such as 915meg, 2u or -15."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkgt]?)\w*", text.strip().lower())
    if not match:
        raise BenchError(f"not a number: {text}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
    return float(match.group(1)) * scale[match.group(2)]


def window_figures(t, v_l, rst_n, shunt, period, start_time, c_l):
    """Figures of the measured cycles from start_time."""
    averages = cycle_averages(t, v_l, period, start_time, MEASURE_CYCLES)
    inside = (t >= start_time) & (t <= start_time + MEASURE_CYCLES * period)
    level = float(np.mean(averages))
    released = bool(np.all(high(v_l[inside], rst_n[inside])))
    return {
        "vl": level,
        "released": released,
        "drift_mv": drift_mv(averages),
        "residual_na": imbalance_na(averages, period, c_l),
        "shunt_ua": float(np.mean(cycle_averages(t, shunt, period, start_time, MEASURE_CYCLES))) * 1e6,
    }


def step_figures(t, v_l, rst_n, period, step_time):
    """Peak V_L and lowest RST_N from the carrier step on, and where V_L ends."""
    after = t >= step_time
    if not np.any(after) or t[-1] < step_time + 2 * MEASURE_CYCLES * period:
        raise BenchError("the run ends before the carrier step has been followed")
    peak = int(np.argmax(np.where(after, v_l, -np.inf)))
    end = cycle_averages(t, v_l, period, t[-1] - MEASURE_CYCLES * period * (1 + 1e-9), MEASURE_CYCLES)
    return {
        "step_peak_v": float(v_l[peak]),
        "step_peak_at_us": (t[peak] - step_time) * 1e6,
        "step_rst_n_min_v": float(np.min(rst_n[after])),
        "step_rst_high": int(bool(np.all(high(v_l[after], rst_n[after])))),
        "step_end_v": float(np.mean(end)),
        "step_drift_mv": drift_mv(end),
    }


def solve(bench, overrides=None, tag="", start_offset=0.0, start_v=None):
    """Solve the preset of one RF bench, then measure its last hundred cycles.
    start_offset moves the first line so that it meets the load at the model's preset plus the
    offset; start_v puts it there in place of the model's preset."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    netlist_text = Path(netlist).read_text()
    case = conditions.of(bench)
    overrides = {"pin_dbm": f"{case['pin_dbm']:g}", "tag_load": f"{case['load_a']:g}", **(overrides or {})}
    deck_path = ROOT / case["deck"]
    title, body, params = parse_deck(deck_path, overrides)
    quiet = {**overrides, "pin_dbm": "-300", **({"scan_reset": "1"} if "scan_reset" in params else {})}
    quiet_body = scan_chain_body(parse_deck(deck_path, quiet)[1], params, folder, tag)
    body = scan_chain_body(body, params, folder, tag)
    period = 1.0 / spice_number(params["fc"])
    c_l = reservoir_farads(netlist_text, os.environ.get("SIGNOFF_CAP", ""))
    shunts = [f"@n.{core_path(body)}.xhk.xlim.{name}.n{model}[ids]" for name, model in shunt_devices(netlist_text)]
    # An extracted diode is one device a finger, some with drain and source swapped. PSP gives
    # ids in the direction of the channel current whichever side is named drain, so fingers add.
    chain_probe = ("chain", [f"@n.{core_path(body)}.xmult.{name}.nsg13_lv_pmos[ids]" for name in chain_output_devices(netlist_text)])
    probes = [chain_probe, *shunts]
    print(f"rf_run: {bench}{tag} at {corner}, C_L = {c_l * 1e12:.2f} pF, {POINTS_PER_CYCLE} points a cycle", flush=True)

    # Chain's own line, moved for a start away from it
    pin_dbm = spice_number(params["pin_dbm"])
    load = spice_number(params["tag_load"]) + spice_number(params.get("code", "0")) * design.SINK_LSB_A
    _, own_line = chain_line(header, netlist, pin_dbm, 1 / period, folder, f"line{tag}")
    start = presets.start(bench, corner, pin_dbm, load)
    line = own_line
    if start_v is not None or start_offset:
        target = start + start_offset if start_v is None else start_v
        line = shifted_line(own_line, target, load)
        print(f"rf_run: first line moved to meet {load * 1e6:.3f} uA at {target:.4f} V", flush=True)

    # Solve the preset: each state run powers the housekeeping up along the line, each RF run
    # measures the imbalance and the chain's current at its V_L, and the chain's line through the
    # last two points drives the next state run
    ratios, extra = [k / (STAGES + 1) for k in range(1, STAGES + 1)], 0.0
    trials, runs, points, history = [], [], [], []
    total_points, total_seconds = 0, 0.0
    cycles = SETTLE_CYCLES + MEASURE_CYCLES
    for step in range(MAX_STEPS):
        name = f"solve{tag}{step}"
        state, vl, state_released = housekeeping_state(title, header, netlist, quiet_body, line, folder, f"state{tag}{step}", extra)
        deck = build_deck(title, header, netlist, body, vl, ratios, cycles, period, probes, folder / f"{name}.txt", state)
        count, seconds = run_ngspice(deck, folder, name)
        total_points, total_seconds = total_points + count, total_seconds + seconds
        t, columns = read_data(folder / f"{name}.txt", 3 + STAGES + len(shunts))
        v_l, rst_n, stages, diode = columns[0], columns[1], columns[2:2 + STAGES], columns[2 + STAGES]
        shunt = np.sum(columns[3 + STAGES:], axis=0)
        check_start(v_l, vl, name)
        figures = window_figures(t, v_l, rst_n, shunt, period, SETTLE_CYCLES * period, c_l)
        figures["released"] = figures["released"] and state_released
        current = figures["residual_na"]
        # PSP gives the diode's forward current as a positive ids
        chain = float(np.mean(cycle_averages(t, diode, period, SETTLE_CYCLES * period, MEASURE_CYCLES)))
        print(f"rf_run: step {step} preset {vl:.4f} V imbalance {current:+.1f} nA, chain {chain * 1e6:.3f} uA at "
              f"{figures['vl']:.4f} V, shunt {figures['shunt_ua']:.3f} uA ({count} points, {seconds:.1f} s)", flush=True)
        end = t >= t[-1] - 20 * period
        runs.append((abs(current), vl, state, [float(np.mean(stage[end]) / np.mean(v_l[end])) for stage in stages], figures))
        points.append((figures["vl"], chain))
        history.append((vl, current, extra * 1e9))

        # Start the next run from the stage ratios of the run nearest balance
        ratios = nearest_balance(runs)[3]
        if abs(current) <= TOLERANCE_NA:
            break
        if stalled(history):
            print("rf_run: the last step moved neither the preset nor the imbalance", flush=True)
            break
        # Near balance the rest is the limiter's response to ripple, which a DC run lacks; the
        # state run's extra current moves by secant steps on (extra, imbalance)
        if step and abs(current) < NEAR_NA:
            trials.append((extra, current * 1e-9))
            extra = next_extra(trials)
        line = thevenin_line(points) or shifted_line(own_line, *points[-1])
        print(f"rf_run: chain's line {line[0]:.4f} V behind {line[1]:.4g} ohm", flush=True)
    else:
        print(f"rf_run: no preset within {TOLERANCE_NA} nA after {MAX_STEPS} steps", flush=True)
    _, vl, state, ratios, figures = nearest_balance(runs)

    # Carrier step: the run nearest balance again, then the step carrier from its last cycle on
    if "step_dbm" in case:
        step_time = cycles * period
        step_params = {**overrides, "step_dbm": f"{case['step_dbm']:g}", "step_at": f"{step_time:.6e}",
                       "step_edge": f"{STEP_EDGE_CYCLES * period:.6e}"}
        step_body = scan_chain_body(parse_deck(deck_path, step_params)[1], params, folder, tag)
        name = f"final{tag}"
        deck = build_deck(title, header, netlist, step_body, vl, ratios, cycles + STEP_CYCLES, period, probes, folder / f"{name}.txt", state)
        count, seconds = run_ngspice(deck, folder, name)
        total_points, total_seconds = total_points + count, total_seconds + seconds
        t, columns = read_data(folder / f"{name}.txt", 3 + STAGES + len(shunts))
        v_l, rst_n, shunt = columns[0], columns[1], np.sum(columns[3 + STAGES:], axis=0)
        check_start(v_l, vl, name)
        again = window_figures(t, v_l, rst_n, shunt, period, SETTLE_CYCLES * period, c_l)
        again["released"] = again["released"] and figures["released"]
        print(f"rf_run: {name} repeats the run nearest balance at {again['vl']:.4f} V ({figures['vl']:.4f} V before), "
              f"then steps to {case['step_dbm']:g} dBm ({count} points, {seconds:.1f} s)", flush=True)
        figures = {**again, **step_figures(t, v_l, rst_n, period, step_time)}
    print(f"rf_run: {total_points} time points in {total_seconds:.1f} s, {total_points / total_seconds:.0f} points/s", flush=True)
    released = figures.pop("released")
    return {
        "vl": figures["vl"],
        "vl_ready": figures["vl"] if released else 0.0,
        **{key: value for key, value in figures.items() if key != "vl"},
        "preset_v": vl,
        "model_start_v": start,
        "chain_line_v": own_line[0],
        "chain_line_kohm": own_line[1] / 1e3,
        "points": total_points,
        "points_per_s": total_points / total_seconds,
    }


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def command(tool, main):
    """Run main on the bench named on the command line."""
    def run():
        if len(sys.argv) != 2:
            raise BenchError(f"usage: {tool}.py BENCH, with its conditions in benches/conditions.toml")
        main(sys.argv[1])
    post.guarded(tool, run, (BenchError, KeyError, ValueError))


def main(bench):
    # RF_START_OFFSET moves the first line for the recorded preset check; sign-off leaves it unset
    offset = float(os.environ.get("RF_START_OFFSET", "0"))
    print_figures(solve(bench, start_offset=offset))


if __name__ == "__main__":
    command("rf_run", main)
