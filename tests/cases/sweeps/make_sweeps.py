#!/usr/bin/env python3
"""Synthesised test sweeps for the fitter"""
import math
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

HERE = Path(__file__).resolve().parent
HEADER = "code,i_l_a,v_l_v"
SINK_LSB_A = 125e-9
METER_OHMS = 10e6
FREQUENCY = 100e6
PUMP_CAPACITANCE = 1e-12

# Diode of Fig. 3 of "Design of very low voltage CMOS rectifier circuits"
I_S = 4.4e-9
N_PHI_T = 45e-3

ALL_CODES = list(range(1, 32))


def diode_drop_free_output(v_p, current, i_s, n_phi_t):
    """One diode's DC output from the cycle-mean balance of eq. (3), by quadrature rather than
    the Bessel function, so that the files check the model instead of repeating it."""
    theta = np.linspace(-math.pi, math.pi, 4096, endpoint=False)
    x = v_p / n_phi_t
    log_mean = x + math.log(np.mean(np.exp(x * (np.cos(theta) - 1))))
    return n_phi_t * (log_mean - math.log(1 + current / i_s))


def chain_reading(i_l, chain, offset):
    """V_L that the meter reads, where the chain also carries the meter's own current and the
    offset, and each coupled node loses I/(f C)."""
    stages, coupling, v_p = chain

    def balance(v_l):
        current = i_l + v_l / METER_OHMS + offset
        drop = (stages // 2) * current / (FREQUENCY * PUMP_CAPACITANCE)
        return stages * diode_drop_free_output(coupling * v_p, current, I_S, N_PHI_T) - drop - v_l

    return brentq(balance, -0.99 * METER_OHMS * (i_l + offset), stages * v_p, xtol=1e-12)


def synthesise(chain, codes=ALL_CODES, offset=0.0, noise_v=0.0, seed=1):
    generator = np.random.default_rng(seed)
    rows = []
    for code in codes:
        i_l = code * SINK_LSB_A
        v_l = chain_reading(i_l, chain, offset) + noise_v * generator.standard_normal()
        rows.append((code, i_l, v_l))
    return rows


def describe(chain, offset=0.0, noise_v=0.0):
    stages, coupling, v_p = chain
    lines = ["# Written by tests/cases/sweeps/make_sweeps.py",
             f"# chain of {stages} diodes, coupling {coupling}, V_P {v_p} V at {FREQUENCY / 1e6:.0f} MHz, "
             f"{PUMP_CAPACITANCE * 1e12:.0f} pF pump capacitors, {METER_OHMS / 1e6:.0f} Mohm meter",
             f"# diode I_S {I_S * 1e9:.1f} nA, nphi_t {N_PHI_T * 1e3:.0f} mV, unmodelled offset {offset * 1e9:.0f} nA"]
    if noise_v:
        lines.append(f"# meter noise {noise_v * 1e3:.1f} mV rms, fixed seed")
    return lines


def write(name, comments, rows, header=HEADER, row_format="{0},{1:.4e},{2:.4f}"):
    text = "\n".join(comments + [header] + [row_format.format(*row) for row in rows]) + "\n"
    (HERE / name).write_text(text)
    print(f"wrote {name} ({len(rows)} point{'' if len(rows) == 1 else 's'})")


def main():
    design_chain = (8, 0.921, 0.4)
    eight = (8, 0.921, 0.48)
    six = (6, 1.0, 0.5)

    # Write the sweeps that the fit must recover
    clean = synthesise(eight)
    write("clean_n8.csv", describe(eight), clean)
    write("offset_20na.csv", describe(eight, 20e-9), synthesise(eight, offset=20e-9))
    six_codes = [1, 2, 3, 4, 6, 8, 12, 16, 20, 24, 28, 31]
    write("noisy_n6.csv", describe(six, 20e-9, 0.2e-3), synthesise(six, six_codes, 20e-9, 0.2e-3))

    # Write the sweeps that the window rules must refuse
    write("narrow.csv", describe(design_chain), synthesise(design_chain))
    write("span_7.csv", describe((8, 0.921, 0.5)), synthesise((8, 0.921, 0.5)))

    # Garble copies of the clean sweep
    garbled = describe(eight)
    with_nan = [(c, i, float("nan") if c == 9 else v) for c, i, v in clean]
    write("nan.csv", garbled + ["# V_L of code 9 is NaN"], with_nan)
    write("swapped_columns.csv", garbled + ["# V_L in the I_L column and I_L in the V_L column"],
          [(c, v, i) for c, i, v in clean], row_format="{0},{1:.4f},{2:.4e}")
    write("millivolts.csv", garbled + ["# V_L in mV"], [(c, i, 1e3 * v) for c, i, v in clean],
          row_format="{0},{1:.4e},{2:.1f}")
    write("one_point.csv", garbled + ["# code 8 alone"], [row for row in clean if row[0] == 8])
    write("rising.csv", garbled + ["# V_L in the reverse order of the codes"],
          [(c, i, v) for (c, i, _), (_, _, v) in zip(clean, clean[::-1])])
    lines = (HERE / "clean_n8.csv").read_text().splitlines()
    lines[0:len(garbled)] = garbled + ["# cut in the row of code 13"]
    cut = next(k for k, line in enumerate(lines) if line.startswith("13,"))
    (HERE / "truncated.csv").write_text("\n".join(lines[:cut] + [lines[cut][:lines[cut].rindex(",")]]))
    print("wrote truncated.csv")
    (HERE / "empty.csv").write_text("")
    print("wrote empty.csv")


if __name__ == "__main__":
    main()
