#!/usr/bin/env python3
"""Input admittance of the extracted chain"""
import argparse
import cmath
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import design, rectifier  # noqa: E402

FREQUENCY = 915e6
POINTS_PER_CYCLE = 64
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"

# Kit sections and temperature of each corner, as in the sign-off's corner table
CORNERS = {
    "tt": ("mos_tt", "cap_typ", 27),
    "ss_cold": ("mos_ss", "cap_wcs", 0),
    "ff_hot": ("mos_ff", "cap_bcs", 70),
}


class MeasureError(Exception):
    pass


def fundamental(time, signal, frequency):
    """Complex amplitude of the fundamental, as X in Re{X exp(j w t)}, over whole cycles."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 8 or not np.all(np.isfinite(signal)):
        raise MeasureError("waveform is empty, garbled or of unequal lengths")
    cycles = math.floor((time[-1] - time[0]) * frequency + 1e-6)
    if cycles < 1:
        raise MeasureError("waveform holds less than one cycle")
    inside = time <= time[0] + cycles / frequency + 1e-15
    t, x = time[inside], signal[inside]
    phasor = np.exp(-2j * math.pi * frequency * t)
    return 2 * np.trapezoid(x * phasor, t) / (t[-1] - t[0])


def admittance(time, voltage, current, frequency):
    """G and C of a load from its voltage and the current into it."""
    y = fundamental(time, current, frequency) / fundamental(time, voltage, frequency)
    return y.real, y.imag / (2 * math.pi * frequency)


def deck(netlist, corner, amplitude, v_l, cycles, kept, data):
    mos, cap, temp = CORNERS[corner]
    period = 1 / FREQUENCY
    step = period / POINTS_PER_CYCLE
    presets = " ".join(f"v(xdut.n{k})={k * v_l / design.STAGES:.4f}" for k in range(1, design.STAGES))
    return f"""* extracted chain input at {corner}
.lib {MODELS}/models/cornerMOSlv.lib {mos}
.lib {MODELS}/models/cornerCAP.lib {cap}
.temp {temp}
.include {netlist}
vrf rf 0 dc 0 sin(0 {amplitude} {FREQUENCY})
vout vl 0 dc {v_l}
xdut rf vl 0 multiplier
.ic {presets}
.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vrf) i(vout) v(rf) {' '.join(f'v(xdut.n{k})' for k in range(1, design.STAGES))}
tran {step} {cycles * period} {(cycles - kept) * period} {step} uic
linearize
wrdata {data} v(rf) i(vrf) i(vout) {' '.join(f'v(xdut.n{k})' for k in range(1, design.STAGES))}
.endc
.end
"""


def simulate(netlist, corner, amplitude, v_l, cycles, kept):
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        init = [f"osdi {path}" for path in sorted((MODELS / "osdi").glob("*.osdi"))]
        (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "\n".join(init) + "\n")
        data = folder / "chain.txt"
        (folder / "chain.sp").write_text(deck(netlist, corner, amplitude, v_l, cycles, kept, data))
        run = subprocess.run(["ngspice", "-b", "chain.sp"], cwd=folder, capture_output=True, text=True)
        if run.returncode != 0 or not data.exists():
            raise MeasureError(f"ngspice failed at {corner}, {amplitude} V: {run.stdout[-400:]}")
        table = np.loadtxt(data)
    # Columns come in pairs of time and value
    time = table[:, 0]
    rf, source, output = table[:, 1], table[:, 3], table[:, 5]
    stages = [table[:, 2 * k + 5] for k in range(1, design.STAGES)]
    return time, rf, -source, output, stages


def coupling(time, rf, stages):
    """Mean share of the RF swing that appears across each diode."""
    nodes = [np.zeros_like(rf)] + list(stages) + [np.zeros_like(rf)]
    swing = abs(fundamental(time, rf, FREQUENCY))
    across = [abs(fundamental(time, nodes[k + 1] - nodes[k], FREQUENCY)) for k in range(len(nodes) - 1)]
    return float(np.mean(across)) / swing


def measure(netlist, corner, amplitude, v_l, cycles, kept):
    time, rf, current, output, stages = simulate(netlist, corner, amplitude, v_l, cycles, kept)
    conductance, capacitance = admittance(time, rf, current, FREQUENCY)
    share = coupling(time, rf, stages)
    return conductance, capacitance, share, float(np.mean(output))


def diode_conductance(v_rf, share, load, corner):
    i_s, n_phi_t = design.diode(corner)
    power = design.STAGES * rectifier.diode_input_power(share * v_rf, max(load, 0.0), i_s, n_phi_t)
    return power / (v_rf ** 2 / 2)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(ROOT / "build/extracted/multiplier.spice"))
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--vl", type=float, default=1.2)
    parser.add_argument("--amplitudes", type=float, nargs="+", default=[0.20, 0.25, 0.30, 0.35, 0.40])
    parser.add_argument("--cycles", type=int, default=1000)
    parser.add_argument("--kept", type=int, default=40)
    parser.add_argument("--target", type=float, default=2e-6 + design.HOUSEKEEPING_A)
    args = parser.parse_args()
    if not Path(args.netlist).exists():
        raise SystemExit(f"chain_input: no netlist {args.netlist}; run make layout and signoff extract first")

    print(f"chain_input: {Path(args.netlist).relative_to(ROOT) if ROOT in Path(args.netlist).parents else args.netlist}, "
          f"{args.corner}, V_L held at {args.vl} V, ideal RF drive at {FREQUENCY / 1e6:.0f} MHz, "
          f"{args.cycles} cycles from k/8 presets, last {args.kept} measured")
    print(f"{'V_RF (V)':>9} {'I_L (uA)':>9} {'C_in (fF)':>10} {'G_in (uS)':>10} {'R_in (kOhm)':>12} {'coupling':>9} "
          f"{'G_diodes (uS)':>14} {'G_loss (uS)':>12}")
    rows = []
    for amplitude in args.amplitudes:
        conductance, capacitance, share, output = measure(args.netlist, args.corner, amplitude, args.vl, args.cycles, args.kept)
        diodes = diode_conductance(amplitude, share, output, args.corner)
        rows.append((amplitude, output, capacitance, conductance, share, diodes))
        print(f"{amplitude:9.3f} {output * 1e6:9.3f} {capacitance * 1e15:10.1f} {conductance * 1e6:10.2f} "
              f"{1e-3 / conductance:12.2f} {share:9.3f} {diodes * 1e6:14.2f} {(conductance - diodes) * 1e6:12.2f}", flush=True)

    # Interpolate at the operating current
    currents = np.array([row[1] for row in rows])
    if not currents[0] < args.target < currents[-1] or np.any(np.diff(currents) <= 0):
        print(f"chain_input: {args.target * 1e6:.2f} uA lies outside the swept currents, no operating point")
        return 1
    columns = np.array(rows).T
    at = [float(np.interp(args.target, currents, column)) for column in columns]
    print(f"at {args.target * 1e6:.2f} uA: V_RF {at[0]:.3f} V, C_in {at[2] * 1e15:.1f} fF, G_in {at[3] * 1e6:.2f} uS, "
          f"coupling {at[4]:.3f}, loss conductance {(at[3] - at[5]) * 1e6:.2f} uS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
