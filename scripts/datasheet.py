#!/usr/bin/env python3
"""Datasheet curves"""
import math
import re
import shutil
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import design, field  # noqa: E402

RECORDS = ROOT / "doc" / "records"
OUT = ROOT / "doc" / "datasheet"
LAYOUT = ROOT / "doc" / "multiplier_layout.png"
SIZE_IN = (6.4, 4.0)
DPI = 100
LIMIT_BYTES = 60_000

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
LOADS = {1e-6: ("1 uA", "tab:blue"), 2e-6: ("2 uA", "tab:orange"), 0.0: ("unloaded", "tab:green")}
METER_OHMS = 10e6
FLOOR_V = 1.0
SPAN_TOP_V = 1.45
EFFICIENCY_DBM = -15

# A clamp step whose V_L still moves more than this over its last tenth is drawn hollow
SETTLED_MV = 0.1


class RecordError(RuntimeError):
    pass


def read_record(name):
    path = RECORDS / name
    if not path.exists():
        raise RecordError(f"{path} is missing; run its make target first")
    lines = path.read_text().splitlines()
    if not lines:
        raise RecordError(f"{path} is empty")
    return lines


def record_commit(lines):
    found = re.search(r"on commit (\w+)", lines[0]) or re.search(r"of commit (\w+)", lines[0])
    return found.group(1) if found else "unknown"


def sections(lines):
    """Lines of each corner, under the record's == CORNER headings."""
    table, corner = {}, None
    for line in lines:
        heading = re.match(r"== (\w+)\s*$", line)
        if heading:
            corner = heading.group(1)
            table[corner] = []
        elif corner:
            table[corner].append(line)
    return table


# Records

def vl_power_points(lines):
    """{load: [(p_dbm, V_L)]} of the transistor points kept, and the counts dropped above 2 V and
    not run."""
    points, dropped, not_run = {load: [] for load in LOADS}, 0, 0
    names = {label: load for load, (label, _) in LOADS.items()}
    for line in lines:
        found = re.match(r"vl_power point (\S+) dBm (1 uA|2 uA|unloaded): (.*)$", line)
        if not found:
            continue
        load = names[found.group(2)]
        level = re.match(r"V_L (\S+) V", found.group(3))
        if level:
            points[load].append((float(found.group(1)), float(level.group(1))))
        elif found.group(3).startswith("dropped"):
            dropped += 1
        elif found.group(3).startswith("not run"):
            not_run += 1
        else:
            raise RecordError(f"garbled vl_power point: {line}")
    if not any(points.values()):
        raise RecordError("the vl_power record holds no point")
    return points, dropped, not_run


def clamp_points(lines):
    """{corner: [(feed, V_L, drift in mV)]}"""
    table = {}
    pattern = re.compile(r"clamp_curve point (\S+) uA: V_L (\S+) V, .*drift (\S+) mV")
    for corner, body in sections(lines).items():
        rows = []
        for line in body:
            found = pattern.match(line)
            if found:
                rows.append((float(found.group(1)) * 1e-6, float(found.group(2)), float(found.group(3))))
        if rows:
            table[corner] = rows
    if not table:
        raise RecordError("the clamp_curve record holds no point")
    return table


def reset_samples(lines):
    table = {}
    pattern = re.compile(r"reset_curve sample (up|down) \S+ us: V_L (\S+) V, RST_N (\S+) V")
    for corner, body in sections(lines).items():
        samples = {"up": [], "down": []}
        for line in body:
            found = pattern.match(line)
            if found:
                samples[found.group(1)].append((float(found.group(2)), float(found.group(3))))
        if samples["up"]:
            table[corner] = {way: np.array(rows) for way, rows in samples.items()}
    if not table:
        raise RecordError("the reset_curve record holds no sample")
    return table


def efficiency_codes(lines):
    rows = []
    for line in lines[1:]:
        found = re.match(r"(\w+) code (\d+) V_L (\S+) V (\S+) %", line.strip())
        if found:
            rows.append((found.group(1), int(found.group(2)), float(found.group(3)), float(found.group(4))))
    if not rows:
        raise RecordError("the efficiency_codes record holds no code")
    return rows


# Model

def multiplier_vl(p_dbm, load, i_s, n_phi_t):
    """Model V_L of the multiplier alone with the meter on V_L, by fixed-point steps on the
    meter's current; inf where the chain runs away."""
    volts = 0.0
    for _ in range(40):
        point = field.predict(p_dbm, load + volts / METER_OHMS, i_s, n_phi_t, "tt", housekeeping=0.0)
        if not math.isfinite(point.v_l):
            return math.inf
        if abs(point.v_l - volts) < 1e-6:
            break
        volts = point.v_l
    return point.v_l


def tag_efficiency_pct(code, i_s, n_phi_t, p_dbm=EFFICIENCY_DBM):
    load = code * design.SINK_LSB_A
    point = field.predict(p_dbm, load, i_s, n_phi_t, "tt")
    volts = min(point.v_l, design.CLAMP_V)
    return 100 * volts * load / (1e-3 * 10 ** (p_dbm / 10))


# Pictures

def save(figure, name):
    path = OUT / name
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    size = path.stat().st_size
    if size > LIMIT_BYTES:
        raise RecordError(f"{path.relative_to(ROOT)} is {size} bytes, over {LIMIT_BYTES}")
    print(f"datasheet: wrote {path.relative_to(ROOT)} ({size} bytes)", flush=True)


def vl_power_figure(i_s, n_phi_t):
    lines = read_record("vl_power.txt")
    points, dropped, not_run = vl_power_points(lines)
    powers = np.linspace(-20, 0, 81)
    figure, axes = plt.subplots(figsize=SIZE_IN)
    for load, (label, colour) in LOADS.items():
        model = [multiplier_vl(p_dbm, load, i_s, n_phi_t) for p_dbm in powers]
        axes.plot(powers, model, color=colour, label=f"{label}, model (DC fit at tt)")
        if points[load]:
            x, y = zip(*points[load])
            axes.plot(x, y, "o", color=colour, label=f"{label}, extracted transistors")
    axes.axhline(design.CLAMP_V, color="k", linestyle="--", linewidth=0.8)
    axes.axhline(FLOOR_V, color="k", linestyle=":", linewidth=0.8)
    axes.text(-5, design.CLAMP_V + 0.03, f"clamp nominal {design.CLAMP_V:.2f} V", fontsize=8)
    axes.text(-5, FLOOR_V + 0.03, f"floor {FLOOR_V:.1f} V", fontsize=8)
    # Leave room for the points at -20 dBm
    axes.set_xlim(-20.5, 0)
    axes.set_ylim(0, 2.5)
    axes.set_xlabel("available power (dBm)")
    axes.set_ylabel("V_L before the limiter (V)")
    axes.set_title(f"Multiplier alone behind the L-match, tt, 10 Mohm meter\n(points: commit {record_commit(lines)}, "
                   f"{dropped} above 2 V dropped, {not_run} below 0.05 V not run)", fontsize=8)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower right")
    save(figure, "vl_power.png")


def efficiency_figure(i_s, n_phi_t):
    lines = read_record("efficiency_codes.txt")
    rows = efficiency_codes(lines)
    codes = np.arange(1, 32)
    figure, axes = plt.subplots(figsize=SIZE_IN)
    axes.plot(codes, [tag_efficiency_pct(code, i_s, n_phi_t) for code in codes], color="tab:blue",
              label=f"model (DC fit at tt), V_L held at {design.CLAMP_V:.2f} V or below")
    axes.plot([row[1] for row in rows], [row[3] for row in rows], "o", color="tab:orange",
              label="whole circuit, extracted multiplier, tt (efficiency bench)")
    axes.axhline(10, color="k", linestyle=":", linewidth=0.8)
    axes.text(1.5, 10.4, "specification 10 %", fontsize=8)
    axes.set_xlim(0, 32)
    axes.set_ylim(0, 20)
    axes.set_xlabel("sink code (125 nA steps)")
    axes.set_ylabel(f"DC output over available power at {EFFICIENCY_DBM} dBm (%)")
    axes.set_title(f"Efficiency against the sink code (points: CI run of commit {record_commit(lines)})", fontsize=8)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper left")
    save(figure, "efficiency_code.png")


def clamp_figure():
    lines = read_record("clamp_curve.txt")
    table = clamp_points(lines)
    figure, axes = plt.subplots(figsize=SIZE_IN)
    for corner in CORNERS:
        if corner not in table:
            continue
        feed, volts, drift = (np.array(column) for column in zip(*table[corner]))
        moving = np.abs(drift) > SETTLED_MV
        axes.semilogx(feed * 1e6, volts, "-", color=COLOURS[corner], label=corner)
        axes.semilogx(feed[~moving] * 1e6, volts[~moving], "o", color=COLOURS[corner], markersize=4)
        axes.semilogx(feed[moving] * 1e6, volts[moving], "o", color=COLOURS[corner], markersize=5, markerfacecolor="white")
    axes.axhline(SPAN_TOP_V, color="k", linestyle="--", linewidth=0.8)
    axes.axhline(FLOOR_V, color="k", linestyle=":", linewidth=0.8)
    axes.text(0.11, SPAN_TOP_V - 0.04, f"{SPAN_TOP_V} V", fontsize=8)
    axes.text(0.11, FLOOR_V + 0.01, f"{FLOOR_V:.1f} V", fontsize=8)
    axes.set_xlabel("DC feed current into V_L (uA)")
    axes.set_ylabel("V_L (V)")
    axes.set_ylim(0.0, 1.5)
    axes.set_title(f"Limiter and reference, schematic, nominal devices (commit {record_commit(lines)}); "
                   f"hollow: moving over {SETTLED_MV} mV", fontsize=8)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8, loc="lower right")
    save(figure, "clamp.png")


def reset_figure():
    lines = read_record("reset_curve.txt")
    table = reset_samples(lines)
    figure, axes = plt.subplots(figsize=SIZE_IN)
    for corner in CORNERS:
        if corner not in table:
            continue
        up, down = table[corner]["up"], table[corner]["down"]
        axes.plot(up[:, 0], up[:, 1], color=COLOURS[corner], label=f"{corner}, rising V_L")
        if down.size:
            axes.plot(down[:, 0], down[:, 1], color=COLOURS[corner], linestyle="--", label=f"{corner}, falling V_L")
    axes.set_xlabel("V_L (V)")
    axes.set_ylabel("RST_N (V)")
    axes.set_xlim(0, 1.5)
    axes.set_ylim(-0.05, 1.5)
    axes.set_title(f"Power-on reset on a 1 ms ramp up and down, schematic, nominal devices (commit {record_commit(lines)})",
                   fontsize=8)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper left")
    save(figure, "reset.png")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    i_s, n_phi_t = design.diode("tt")
    print(f"datasheet: model at tt with I_S {i_s * 1e9:.3f} nA and n phi_t {n_phi_t * 1e3:.2f} mV (DC fit)", flush=True)
    vl_power_figure(i_s, n_phi_t)
    efficiency_figure(i_s, n_phi_t)
    clamp_figure()
    reset_figure()

    # Place the layout picture of make layout-image
    if not LAYOUT.exists():
        raise RecordError(f"{LAYOUT.relative_to(ROOT)} is missing; run make layout-image")
    shutil.copyfile(LAYOUT, OUT / "layout.png")
    print(f"datasheet: copied {LAYOUT.relative_to(ROOT)} to {(OUT / 'layout.png').relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
