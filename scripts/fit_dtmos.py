#!/usr/bin/env python3
"""Fit the DTMOS diode at each corner"""
import json
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.diode_fit import fit_diode  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
WIDTH_UM = 24.0
OUTPUT = ROOT / "model" / "dtmos_params.json"


def main():
    params = {"generated_by": "scripts/fit_dtmos.py from the dtmos_dc bench (schematic, one diode w=24u l=0.13u ng=4)",
              "width_um": WIDTH_UM, "corners": {}}
    for corner in CORNERS:
        print(f"fit_dtmos: {corner}", flush=True)
        subprocess.run(["signoff", "sim", "signoff/junrect.toml", "dtmos_dc", "--corner", corner], cwd=ROOT, check=True,
                       stdout=subprocess.DEVNULL)
        data = np.loadtxt(ROOT / f"build/signoff/junrect.sim.dtmos_dc/spec/dtmos_dc/{corner}/dtmos_dc.txt")
        voltage, current = data[:, 0], data[:, 1]
        i_s, n_phi_t = fit_diode(voltage, current, WIDTH_UM)
        reverse = float(np.interp(-0.3, voltage, current)) / WIDTH_UM
        params["corners"][corner] = {"i_s_per_um": i_s, "n_phi_t": n_phi_t, "reverse_0v3_per_um": reverse}
        print(f"fit_dtmos: {corner} I_S = {i_s * WIDTH_UM:.3e} A, n phi_t = {n_phi_t * 1e3:.1f} mV", flush=True)
    OUTPUT.write_text(json.dumps(params, indent=2) + "\n")


if __name__ == "__main__":
    main()
